# sawless-sizer build
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN := designs/rauch_2m.toml
POINT := build/design/rauch_2m.json
PREDICTION := build/predict/rauch_2m.csv
CHARACTERISATION := build/characterise/rauch_2m.csv
COMPARISON := build/compare/rauch_2m.csv
# flat netlist of ahuja_ota that signoff run extracts
EXTRACTED_OTA := build/signoff/rauch_lpf/netlists/ahuja_ota.spice
SIZER_SOURCES := $(wildcard sawless_sizer/sizing/*.py) $(wildcard sawless_sizer/network.py sawless_sizer/loop.py sawless_sizer/cmfb.py sawless_sizer/bias.py sawless_sizer/halfcircuit.py sawless_sizer/commonmode.py \
	sawless_sizer/corners.py sawless_sizer/design.py sawless_sizer/lookup.py sawless_sizer/cli.py)
SOURCES := $(wildcard sawless_sizer/*.py sawless_sizer/layout/*.py sawless_sizer/sizing/*.py sawless_sizer/templates/*.j2)
TABLE_SOURCES := $(wildcard sawless_sizer/tables.py sawless_sizer/tablebuild.py sawless_sizer/runner.py sawless_sizer/mismatch.py \
	sawless_sizer/passives.py sawless_sizer/plots.py sawless_sizer/lookup.py sawless_sizer/kit.py \
	sawless_sizer/templates/sweep.spice.j2 sawless_sizer/templates/mismatch.spice.j2 \
	sawless_sizer/templates/passives.spice.j2)
JOBS ?= $(shell nproc)
CELLS := ota_pair ota_ca ota_bias ota_cmfb ota_core ahuja_ota rauch_net
GDS := $(CELLS:%=build/gds/%.gds)
# drawn cells that hold transistors, the ones the guard ring rule judges
RING_CELLS := ota_pair ota_bias ota_cmfb ota_core ahuja_ota

# a design point written before its prediction missed a limit must not count as built
.DELETE_ON_ERROR:

.PHONY: all tables size predict netlist layout characterise compare test guard-ring lvs-klayout wiring bench study-ahuja-zeros study-table-accuracy clean

all: tables size predict netlist layout

# virtual environment with the packages the project imports
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# gm/ID tables, mismatch and passive factors; index.json is written last
tables: build/tables/index.json

build/tables/index.json: $(TABLE_SOURCES) $(VENV)/installed
	$(PY) -m sawless_sizer.cli tables --out build/tables --jobs $(JOBS)

# design point from the design file and the tables
size: $(POINT)

$(POINT): $(DESIGN) build/tables/index.json $(SIZER_SOURCES) signoff/rauch_lpf.limits.toml
	$(PY) -m sawless_sizer.cli size $(DESIGN) --jobs $(JOBS)

# figures of the 21 study corners from the design point
predict: $(PREDICTION)

$(PREDICTION): $(POINT) $(SIZER_SOURCES)
	$(PY) -m sawless_sizer.cli predict $(POINT) --jobs $(JOBS)

# committed views are written on every run, so a stale copy shows in git diff
netlist: $(POINT)
	$(PY) -m sawless_sizer.cli netlist $(POINT)

# benches on the schematics at the 21 study corners, and the comparison with the prediction
characterise: $(CHARACTERISATION)

$(CHARACTERISATION): $(PREDICTION) $(wildcard views/*.spice benches/*) signoff/rauch_lpf.toml \
		signoff/rauch_lpf.limits.toml signoff/pending $(SOURCES)
	$(PY) -m sawless_sizer.cli characterise $(POINT) --jobs $(JOBS)

compare: $(COMPARISON)

$(COMPARISON): $(PREDICTION) $(CHARACTERISATION) signoff/pending $(SOURCES)
	$(PY) -m sawless_sizer.cli compare $(POINT)

layout: $(GDS)

build/gds/%.gds: $(POINT) $(SOURCES)
	$(PY) -m sawless_sizer.cli layout $(POINT) --cell $*

# judges whatever GDS is built, so a damaged copy is never rebuilt first
guard-ring: $(VENV)/installed
	$(PY) rules/guard_ring.py $(foreach cell,$(RING_CELLS),build/gds/$(cell).gds $(cell))

# the kit's KLayout LVS deck on every drawn cell, with the Python that has the klayout module
lvs-klayout:
	@test -n "$(PYTHON_EXE)" || { echo "lvs-klayout: PYTHON_EXE is not set, set it to a Python that can import klayout.db" >&2; exit 1; }
	$(PYTHON_EXE) rules/lvs_klayout.py $(CELLS)

# wiring of nodes B and C read back after signoff run, which fails while that netlist is missing
wiring: $(VENV)/installed
	$(PY) -m sawless_sizer.cli wiring $(POINT) --netlist $(EXTRACTED_OTA) --cell ahuja_ota

test: all
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory guard-ring
	$(MAKE) --no-print-directory lvs-klayout
	$(MAKE) --no-print-directory characterise compare

# wall time and peak memory of size and predict, with all cores and with one
bench: tables
	$(PY) studies/sizer_bench.py --jobs $(JOBS)

# three-node loop model with and without the Ahuja zeros
study-ahuja-zeros: $(VENV)/installed
	$(PY) studies/ahuja_zeros.py

# table lookups against direct ngspice operating points
study-table-accuracy: tables
	$(PY) studies/table_accuracy.py --jobs $(JOBS)

clean:
	rm -rf build
