"""Planted faults half_ca and quarter_pair"""

import json
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from sawless_sizer import design, kit, layout, magic, netlist, placement

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
HALF_CA = FAULTS / "half_ca.py"
QUARTER_PAIR = FAULTS / "quarter_pair.patch"
POINT = ROOT / "tests" / "cases" / "rauch_2m_point.json"
BUILT = ROOT / "build" / "gds"
MIM = (36, 0)
VMIM = (129, 0)
GATE_POLY = (5, 0)
ACTIV = (1, 0)


def built(cell):
    path = BUILT / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"build/gds/{cell}.gds is missing, run make first")
    return path


def plant(path):
    result = subprocess.run([sys.executable, str(HALF_CA), str(path)], cwd=ROOT, capture_output=True, text=True)
    print(f"$ half_ca.py {Path(path).name}\n{result.stdout}{result.stderr}", end="")
    return result


def region(cells, cell, spec):
    index = cells.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def capacitors(path, parent="ota_ca"):
    """MIM area, Vmim count and cell of every cap_cmim placed in parent, by placement, in database units."""
    found = db.Layout(True)
    found.read(str(path))
    cell = found.cell(parent)
    for inst in [inst for inst in cell.each_inst() if inst.is_regular_array()]:
        inst.explode()
    units = {}
    for inst in cell.each_inst():
        child = inst.cell
        if not child.name.startswith("cap_cmim"):
            continue
        mim = region(found, child, MIM)
        vias = region(found, child, VMIM)
        assert (vias - mim).is_empty(), f"a Vmim of {child.name} lies outside its MIM"
        units[(inst.trans.disp.x, inst.trans.disp.y)] = {"area": mim.area(), "vias": vias.count(), "cell": child.name}
    return units


def ring_and_core(units):
    xs = [x for x, _ in units]
    ys = [y for _, y in units]
    core = {key for key in units if min(xs) < key[0] < max(xs) and min(ys) < key[1] < max(ys)}
    return set(units) - core, core


def clean_ca():
    return design.load_point(POINT)["ota_ca"]


# half_ca on the built ota_ca

def test_half_ca_says_it_is_a_test_bug():
    assert HALF_CA.read_text().splitlines()[1].startswith('"""Deliberate test bug')


def test_half_ca_halves_the_core_units(tmp_path):
    copy = tmp_path / "ota_ca.gds"
    shutil.copy(built("ota_ca"), copy)
    before = capacitors(copy)
    result = plant(copy)
    assert result.returncode == 0
    after = capacitors(copy)

    # count 4 capacitors of ca units inside the ring of narrow dummies
    ca = clean_ca()
    dummies = sum(placement.ca_dummies(placement.ca_columns(ca["units"])).values())
    ring, core = ring_and_core(before)
    assert len(core) == 4 * ca["units"]
    assert len(ring) == dummies
    assert set(after) == set(before)
    unit_area = round(ca["unit_w"] * ca["unit_l"] / 1e-6)
    for key in core:
        assert before[key]["area"] == unit_area
        assert 2 * after[key]["area"] == before[key]["area"]
        assert 0 < after[key]["vias"] < before[key]["vias"]
    for key in ring:
        assert after[key] == before[key]
    print(f"core unit MIM {before[min(core)]['area'] * 1e-6:.5f} to {after[min(core)]['area'] * 1e-6:.5f} um2, "
          f"{len(ring)} dummies unchanged")
    assert f"{len(core)} core units of" in result.stdout
    assert f"{len(ring)} dummies of the ring untouched" in result.stdout

    # check that the unplaced original is gone, leaving one top cell
    found = db.Layout()
    found.read(str(copy))
    assert [cell.name for cell in found.top_cells()] == ["ota_ca"]


def test_half_ca_keeps_units_that_other_cells_place(tmp_path):
    # place ota_ca two levels down, and its unit cell in ota_core too, as a C_N unit of the same size would be
    nested = db.Layout()
    nested.read(str(built("ota_ca")))
    ca = nested.cell("ota_ca")
    unit = max((inst.cell for inst in ca.each_inst()), key=lambda cell: region(nested, cell, MIM).area())
    core = nested.create_cell("ota_core")
    core.insert(db.CellInstArray(ca.cell_index(), db.Trans(0, 0)))
    core.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, -40000)))
    top = nested.create_cell("ahuja_ota")
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(0, 0)))
    path = tmp_path / "ahuja_ota.gds"
    nested.write(str(path))
    full = region(nested, unit, MIM).area()

    result = plant(path)
    assert result.returncode == 0
    assert f"{unit.name} kept for its other placements" in result.stdout
    beside = capacitors(path, "ota_core")
    assert [entry["area"] for entry in beside.values()] == [full]
    assert [entry["cell"] for entry in beside.values()] == [unit.name]
    inside = capacitors(path)
    _, halved = ring_and_core(inside)
    assert {inside[key]["area"] for key in halved} == {full // 2}
    assert {inside[key]["cell"] for key in halved} == {f"{unit.name}_half_ca"}


def extracted(gds, folder):
    """Sizes of every cap_cmim cell that Magic extracts from ota_ca, and the cell and nets of each placement."""
    folder.mkdir(parents=True)
    script = folder / "extract.tcl"
    script.write_text(f"gds read {gds.resolve()}\nload ota_ca\nselect top cell\nextract all\next2spice lvs\n"
                      "ext2spice -o ota_ca_extracted.spice\nquit -noprompt\n")
    magic.run(script, folder, "extract.out")
    text = (folder / "ota_ca_extracted.spice").read_text()
    sizes = {name: (float(w), float(l)) for name, l, w in
             re.findall(r"^\.subckt (\S+) C1 C2\nX0 C1 C2 cap_cmim l=(\S+)u w=(\S+)u$", text, re.M)}
    placed = re.findall(r"^X\S+ (\S+) (\S+) (cap_cmim\S*)$", text, re.M)
    return sizes, placed


def test_half_ca_extracts_units_of_half_the_area(tmp_path):
    copy = tmp_path / "ota_ca.gds"
    shutil.copy(built("ota_ca"), copy)
    sizes, placed = extracted(copy, tmp_path / "before")
    assert plant(copy).returncode == 0
    halved, moved = extracted(copy, tmp_path / "after")

    # compare nets and sizes, of which only the core units' area may change
    ca = clean_ca()
    unit = (ca["unit_w"], ca["unit_l"])
    before = Counter((top, bottom, sizes[name]) for top, bottom, name in placed)
    after = Counter((top, bottom, halved[name]) for top, bottom, name in moved)
    print(f"extracted before: {sorted(before.items())}\nextracted after: {sorted(after.items())}")
    assert sum(count for key, count in before.items() if key[2] == unit) == 4 * ca["units"]
    new = {key[2] for key in after} - {key[2] for key in before}
    assert len(new) == 1
    half = new.pop()
    assert half[0] * half[1] == pytest.approx(unit[0] * unit[1] / 2, abs=1e-6)
    assert unit not in {key[2] for key in after}
    restored = Counter()
    for (top, bottom, size), count in after.items():
        restored[(top, bottom, unit if size == half else size)] += count
    assert restored == before


def test_half_ca_reaches_units_placed_as_an_array(tmp_path):
    # replace the lower core row by one array of the unit cell
    found = db.Layout(True)
    found.read(str(built("ota_ca")))
    cell = found.cell("ota_ca")
    unit = next(inst.cell_index for inst in cell.each_inst() if inst.trans.disp == db.Vector(0, 0))
    row = sorted((inst for inst in cell.each_inst() if inst.trans.disp.y == 0 and inst.cell_index == unit),
                 key=lambda inst: inst.trans.disp.x)
    pitch = row[1].trans.disp.x - row[0].trans.disp.x
    for inst in row:
        inst.delete()
    cell.insert(db.CellInstArray(unit, db.Trans(0, 0), db.Vector(pitch, 0), db.Vector(0, 0), len(row), 1))
    path = tmp_path / "ota_ca.gds"
    found.write(str(path))
    written = db.Layout()
    written.read(str(path))
    assert sum(inst.is_regular_array() for inst in written.cell("ota_ca").each_inst()) == 1
    before = capacitors(path)

    result = plant(path)
    assert result.returncode == 0
    after = capacitors(path)
    _, core = ring_and_core(before)
    print(f"{len(row)} units in one array, {len(core)} core units in all")
    assert len(core) == 4 * clean_ca()["units"]
    assert all(2 * after[key]["area"] == before[key]["area"] for key in core)


def only_the_ring(path):
    found = db.Layout(True)
    found.read(str(built("ota_ca")))
    cell = found.cell("ota_ca")
    placed = [(inst, inst.cell.bbox().transformed(inst.cplx_trans).center()) for inst in cell.each_inst()]
    xs = [centre.x for _, centre in placed]
    ys = [centre.y for _, centre in placed]
    for inst, centre in placed:
        if min(xs) < centre.x < max(xs) and min(ys) < centre.y < max(ys):
            inst.delete()
    found.write(str(path))


def no_capacitors(path):
    found = db.Layout(True)
    found.read(str(built("ota_ca")))
    cell = found.cell("ota_ca")
    for inst in list(cell.each_inst()):
        inst.delete()
    found.write(str(path))


@pytest.mark.parametrize("make, problem", [
    (lambda path: path.write_bytes(b"not a layout"), "cannot read"),
    (None, "cannot read"),
    (lambda path: shutil.copy(built("ota_pair"), path), "no cell ota_ca"),
    (only_the_ring, "no core unit is left to halve"),
    (no_capacitors, "ota_ca places no cap_cmim cell"),
], ids=["garbled", "missing", "no_ota_ca", "ring_only", "no_capacitors"])
def test_half_ca_refuses(tmp_path, make, problem):
    path = tmp_path / "ota_ca.gds"
    if make is not None:
        make(path)
    content = path.read_bytes() if path.exists() else None
    result = plant(path)
    assert result.returncode == 1
    assert "half ca: FAIL" in result.stdout
    assert problem in result.stdout
    assert (path.read_bytes() if path.exists() else None) == content


# quarter_pair on a copy of the design point

def patched(folder):
    folder = Path(folder)
    copy = folder / "tests" / "cases" / POINT.name
    copy.parent.mkdir(parents=True)
    shutil.copy(POINT, copy)
    command = ["patch", "-p1", "--quiet", "-i", str(QUARTER_PAIR)]
    dry = subprocess.run([*command, "--dry-run"], cwd=folder, capture_output=True, text=True)
    assert dry.returncode == 0, dry.stdout + dry.stderr
    subprocess.run(command, cwd=folder, check=True)
    return copy


def changed(old, new, prefix=""):
    """Dotted keys whose values differ between two JSON trees."""
    if isinstance(old, dict) and isinstance(new, dict):
        keys = sorted(set(old) | set(new))
        return [key for name in keys for key in changed(old.get(name), new.get(name), f"{prefix}{name}.")]
    return [] if old == new else [prefix.rstrip(".")]


def test_quarter_pair_says_it_is_a_test_bug():
    assert QUARTER_PAIR.read_text().startswith("Deliberate test bug")


def test_quarter_pair_changes_only_the_pair_width(tmp_path):
    copy = patched(tmp_path)
    old, new = json.loads(POINT.read_text()), json.loads(copy.read_text())
    print(f"changed keys: {changed(old, new)}, ota_pair.w {old['ota_pair']['w']} to {new['ota_pair']['w']} um")
    assert changed(old, new) == ["ota_pair.w"]

    # check a quarter of each finger, snapped to the grid, in as many fingers and rows
    clean, quarter = design.load_point(POINT)["ota_pair"], design.load_point(copy)["ota_pair"]
    assert quarter["finger_w"] == kit.snap_size(clean["finger_w"] / 4)
    assert (quarter["fingers"], quarter["rows"]) == (clean["fingers"], clean["rows"])
    assert quarter["w"] / clean["w"] == pytest.approx(0.25, abs=0.005)


def test_quarter_pair_netlist_has_the_quarter_width(tmp_path):
    copy = patched(tmp_path / "fault")
    netlist.write(design.load_point(copy), copy, tmp_path / "fault" / "views")
    netlist.write(design.load_point(POINT), copy, tmp_path / "clean" / "views")
    clean = design.load_point(POINT)["ota_pair"]
    width = kit.snap_size(clean["finger_w"] / 4)

    text = (tmp_path / "fault" / "views" / "ota_pair.spice").read_text()
    devices = re.findall(r"^XM(1a|1b|D) .* w=(\S+)u l=\S+ ng=1 m=(\d+)$", text, re.M)
    print(f"ota_pair devices (name, w, m): {devices}")
    assert [(name, float(w)) for name, w, _ in devices] == [("1a", width), ("1b", width), ("D", width)]
    assert [int(count) for _, _, count in devices[:2]] == [clean["fingers"]] * 2

    # check that every other view is the clean one
    differ = [path.name for path in sorted((tmp_path / "fault" / "views").iterdir())
              if path.read_text() != (tmp_path / "clean" / "views" / path.name).read_text()]
    assert differ == ["ahuja_ota.cdl", "ota_core.cdl", "ota_pair.cdl", "ota_pair.spice", "rauch_lpf.cdl"]


def test_quarter_pair_layout_has_the_quarter_width(tmp_path):
    copy = patched(tmp_path / "fault")
    pair = design.load_point(copy)["ota_pair"]
    sketch, _ = layout.draw_pair(pair, copy, tmp_path / "layout")
    gds = layout.write_cell(sketch, tmp_path / "layout", tmp_path / "gds")
    found = db.Layout()
    found.read(str(gds))
    gates = region(found, found.cell("ota_pair"), GATE_POLY) & region(found, found.cell("ota_pair"), ACTIV)
    sizes = Counter(tuple(sorted((round(box.width() * found.dbu, 3), round(box.height() * found.dbu, 3))))
                    for box in (polygon.bbox() for polygon in gates.each()))
    print(f"gates (W, L) in um: {dict(sizes)}")
    dummies = placement.pair_dummies(placement.common_centroid(pair["fingers"], pair["rows"]))
    assert sizes == {tuple(sorted((pair["finger_w"], pair["l"]))): 2 * pair["fingers"] + dummies}
