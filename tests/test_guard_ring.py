"""Guard ring rule tests"""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POINT_FILE = ROOT / "build" / "design" / "rauch_2m.json"
RULE = ROOT / "rules" / "guard_ring.py"
FAULT = ROOT / "tests" / "faults" / "guard_ring_gap.py"
CASES = ROOT / "tests" / "cases" / "guard_ring_cases.py"
BUILT = ROOT / "build" / "gds"


def run(*args):
    result = subprocess.run([sys.executable, *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    print(f"$ {' '.join(Path(str(arg)).name for arg in args)}\n{result.stdout}{result.stderr}", end="")
    return result


def built(cell):
    path = BUILT / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"build/gds/{cell}.gds is missing, run make first")
    return path


def built_pair():
    return built("ota_pair")


def assert_fails(result, cell, problem):
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"guard ring: FAIL {cell}: " in result.stdout
    assert problem in result.stdout


def assert_passes(result, cell, summary):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith(f"guard ring: PASS {cell}: ")
    assert summary in result.stdout


def example_x(result):
    """The x of the gate that a failure names."""
    found = re.search(r"one at \((-?[\d.]+), (-?[\d.]+)\) um", result.stdout)
    assert found, result.stdout
    return float(found.group(1))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    result = run(CASES, folder, built_pair())
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


# the input pair


def test_built_pair_passes():
    result = run(RULE, built_pair(), "ota_pair")
    assert_passes(result, "ota_pair", "closed p+ ring")


def test_fault_script_opens_the_ring(tmp_path):
    copy = tmp_path / "ota_pair.gds"
    shutil.copy(built_pair(), copy)
    assert run(FAULT, copy).returncode == 0
    result = run(RULE, copy)
    assert_fails(result, "ota_pair", "is open")
    assert "guard ring: FAIL ota_pair: the p+ ring around the input pair is open" in result.stdout
    # every finger of the pair and its dummies, two per row
    pair = json.loads(POINT_FILE.read_text())["ota_pair"]
    gates = 2 * pair["fingers"] + 2 * pair["rows"]
    assert f"{gates} of {gates} gates lie outside a closed ring, one at (" in result.stdout


def test_fault_script_needs_a_ring(cases):
    copy = cases / "noring_again.gds"
    shutil.copy(cases / "noring.gds", copy)
    result = run(FAULT, copy)
    assert result.returncode == 1
    assert "no closed p+ ring" in result.stdout


@pytest.mark.parametrize(
    "name, problem",
    [("gap", "is open"), ("noring", "no p+ guard ring")],
)
def test_damaged_pair_fails(cases, name, problem):
    assert_fails(run(RULE, cases / f"{name}.gds", "ota_pair"), "ota_pair", problem)


@pytest.mark.parametrize("name", ["closed", "inner_left", "inner_right", "strapped_inner", "strapped_outer"])
def test_synthetic_closed_ring_passes(cases, name):
    assert_passes(run(RULE, cases / f"pair_{name}.gds"), "ota_pair", "around 2 gates")


@pytest.mark.parametrize(
    "name, problem",
    [
        ("open", "is open"),
        ("one_gate", "1 of 2 gates lie outside the p+ ring around the input pair, one at (3.75, 0.50) um"),
        ("no_gates", "no gates"),
        ("bare", "no contacts"),
        ("unstrapped", "no Metal1 over its contacts"),
        ("bare_right", "the p+ ring around the input pair has no contacts under Metal1 on its right side"),
        ("split", "1 of 2 gates lie outside"),
        ("with_open_well", "3 of 3 PMOS gates lie outside a closed n+ ring in their n-well"),
    ],
)
def test_synthetic_faults_fail(cases, name, problem):
    assert_fails(run(RULE, cases / f"pair_{name}.gds"), "ota_pair", problem)


# NMOS rows in p+ rings


@pytest.mark.parametrize(
    "name, summary",
    [
        ("nmos_closed", "1 closed p+ ring around 3 NMOS gates"),
        ("nmos_rows", "2 closed p+ rings around 6 NMOS gates"),
        ("nmos_unequal_left", "2 closed p+ rings around 6 NMOS gates"),
        ("nmos_unequal_right", "2 closed p+ rings around 6 NMOS gates"),
        ("nmos_nested_left", "1 closed p+ ring around 3 NMOS gates"),
        ("nmos_nested_right", "1 closed p+ ring around 3 NMOS gates"),
        ("nmos_crossed", "1 closed p+ ring around 3 NMOS gates"),
    ],
)
def test_nmos_rings_pass(cases, name, summary):
    assert_passes(run(RULE, cases / f"{name}.gds"), name, summary)


@pytest.mark.parametrize(
    "name, problem",
    [
        ("nmos_gap", "3 of 3 NMOS gates lie outside a closed p+ ring, one at (0.75, 0.50) um where its p+ ring is open"),
        ("nmos_none", "3 of 3 NMOS gates lie outside a closed p+ ring, one at (0.75, 0.50) um where it has no p+ ring"),
        ("nmos_nested_gap", "3 of 3 NMOS gates lie outside a closed p+ ring, one at (0.75, 0.50) um where its p+ ring is open"),
        ("nmos_shared", "3 of 6 NMOS gates lie outside a closed p+ ring, one at (15.75, 0.50) um where the closed p+ ring around it also holds other p+ rings"),
        ("nmos_poly_across", "4 of 4 NMOS gates lie outside a closed p+ ring"),
        ("nmos_bare", "the p+ ring from (-1.60, -1.60) to (9.10, 2.60) um around 3 NMOS gates has no contacts"),
        ("nmos_unstrapped", "around 3 NMOS gates has no Metal1 over its contacts"),
        ("nmos_bare_top", "around 3 NMOS gates has no contacts under Metal1 on its top side"),
        ("mixed_nmos_gap", "3 of 3 NMOS gates lie outside a closed p+ ring"),
    ],
)
def test_nmos_faults_fail(cases, name, problem):
    assert_fails(run(RULE, cases / f"{name}.gds"), name, problem)


@pytest.mark.parametrize("name, left", [("nmos_rows_left_open", True), ("nmos_rows_right_open", False)])
def test_open_nmos_ring_named_in_either_order(cases, name, left):
    result = run(RULE, cases / f"{name}.gds")
    assert_fails(result, name, "3 of 6 NMOS gates lie outside a closed p+ ring")
    assert (example_x(result) < 10.0) == left


# PMOS wells in n+ rings


@pytest.mark.parametrize(
    "name, summary",
    [
        ("pmos_closed", "1 closed n+ ring around 3 PMOS gates in 1 n-well"),
        ("pmos_wells", "2 closed n+ rings around 6 PMOS gates in 2 n-wells"),
        ("pmos_rings_left", "1 closed n+ ring around 3 PMOS gates in 1 n-well"),
        ("pmos_rings_right", "1 closed n+ ring around 3 PMOS gates in 1 n-well"),
        ("pmos_nested_inner", "1 closed n+ ring around 3 PMOS gates in 1 n-well"),
        ("pmos_nested_outer", "1 closed n+ ring around 3 PMOS gates in 1 n-well"),
        ("mixed", "1 closed p+ ring around 3 NMOS gates, 1 closed n+ ring around 3 PMOS gates in 1 n-well"),
    ],
)
def test_pmos_rings_pass(cases, name, summary):
    assert_passes(run(RULE, cases / f"{name}.gds"), name, summary)


@pytest.mark.parametrize(
    "name, problem",
    [
        ("pmos_gap", "3 of 3 PMOS gates lie outside a closed n+ ring in their n-well, one at (0.75, 10.50) um where the n+ ring of its n-well is open"),
        ("pmos_none", "3 of 3 PMOS gates lie outside a closed n+ ring in their n-well, one at (0.75, 10.50) um where its n-well has no n+ ring"),
        ("pmos_in_pplus", "3 of 3 PMOS gates lie outside a closed n+ ring in their n-well, one at (0.75, 10.50) um where its n-well has no n+ ring"),
        ("pmos_outside", "1 of 3 PMOS gates lie outside a closed n+ ring in their n-well, one at (7.75, 10.50) um outside the hole"),
        ("pmos_straddle", "1 of 4 gates straddle an n-well edge, one at (3.75, 13.55) um"),
        ("pmos_unstrapped", "the n+ ring from (-1.60, 8.40) to (9.10, 12.60) um around 3 PMOS gates has no Metal1 over its contacts"),
        ("pmos_bare_left", "around 3 PMOS gates has no contacts under Metal1 on its left side"),
        ("pmos_rings_big_unstrapped", "the n+ ring from (-3.10, 6.90) to (10.60, 14.10) um around 3 PMOS gates has no Metal1"),
        ("mixed_pmos_gap", "3 of 3 PMOS gates lie outside a closed n+ ring in their n-well"),
    ],
)
def test_pmos_faults_fail(cases, name, problem):
    assert_fails(run(RULE, cases / f"{name}.gds"), name, problem)


@pytest.mark.parametrize("name, left", [("pmos_wells_left_bare", True), ("pmos_wells_right_bare", False)])
def test_bare_well_named_in_either_order(cases, name, left):
    result = run(RULE, cases / f"{name}.gds")
    assert_fails(result, name, "3 of 6 PMOS gates lie outside a closed n+ ring in their n-well")
    assert "where its n-well has no n+ ring" in result.stdout
    assert (example_x(result) < 10.0) == left


# several cells in one run


@pytest.mark.parametrize("order", [1, -1])
def test_one_line_per_cell_and_any_failure_fails(cases, order):
    targets = [(cases / "pair_closed.gds", "ota_pair"), (cases / "nmos_gap.gds", "nmos_gap"), (cases / "mixed.gds", "mixed")][::order]
    result = run(RULE, *[item for target in targets for item in target])
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert sum(line.startswith("guard ring: PASS ") for line in lines) == 2
    assert "guard ring: FAIL nmos_gap: 3 of 3 NMOS gates" in result.stdout


def test_every_cell_passing_passes(cases):
    result = run(RULE, cases / "pair_closed.gds", "ota_pair", cases / "mixed.gds", "mixed", cases / "two_cells.gds", "nmos_closed")
    assert result.returncode == 0, result.stdout
    assert len(result.stdout.splitlines()) == 3


def test_two_cells_of_one_file(cases):
    result = run(RULE, cases / "two_cells.gds", "nmos_closed", cases / "two_cells.gds", "pmos_gap")
    assert result.returncode == 1
    assert "guard ring: PASS nmos_closed: " in result.stdout
    assert "guard ring: FAIL pmos_gap: 3 of 3 PMOS gates" in result.stdout


def test_unnamed_cell_of_two_fails(cases):
    assert_fails(run(RULE, cases / "two_cells.gds"), "two_cells.gds", "has 2 top cells")


def test_missing_file_does_not_hide_the_rest(tmp_path):
    result = run(RULE, tmp_path / "ota_bias.gds", "ota_bias", built_pair(), "ota_pair")
    assert_fails(result, "ota_bias", "no GDS file")
    assert "guard ring: PASS ota_pair: " in result.stdout


def test_odd_arguments_are_refused(cases):
    result = run(RULE, cases / "pair_closed.gds", "ota_pair", cases / "mixed.gds")
    assert result.returncode == 2
    assert "usage" in result.stderr


@pytest.mark.parametrize("cell", ["ota_ca", "rauch_net"])
def test_built_cell_without_gates_fails(cell):
    assert_fails(run(RULE, built(cell), cell), cell, "no gates")


def test_make_target_judges_the_ring_cells():
    built_pair()
    result = subprocess.run(["make", "--no-print-directory", "-s", "guard-ring"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "guard ring: PASS ota_pair: " in result.stdout


def test_make_target_fails_on_a_cell_without_gates():
    built("ota_ca")
    result = subprocess.run(
        ["make", "--no-print-directory", "-s", "guard-ring", "RING_CELLS=ota_pair ota_ca"], cwd=ROOT, capture_output=True, text=True
    )
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "guard ring: PASS ota_pair: " in result.stdout
    assert "guard ring: FAIL ota_ca: no gates" in result.stdout


# unreadable input


def test_missing_cell_fails(cases):
    assert_fails(run(RULE, cases / "pair_closed.gds", "absent_cell"), "absent_cell", "has no cell absent_cell")


def test_missing_file_fails(tmp_path):
    assert_fails(run(RULE, tmp_path / "absent.gds", "ota_pair"), "ota_pair", "no GDS file")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    assert_fails(run(RULE, garbled, "ota_pair"), "ota_pair", "cannot read")


@pytest.mark.parametrize("size", [0, 20000])
def test_cut_short_file_fails(tmp_path, size):
    short = tmp_path / "short.gds"
    short.write_bytes(built_pair().read_bytes()[:size])
    assert_fails(run(RULE, short, "ota_pair"), "ota_pair", "cannot read")


def cut_ring_side(path, cell, polarity):
    """Cut a 1 um gap into the right side of the first ring of one polarity among the cell's own shapes."""
    import klayout.db as db

    layout = db.Layout(True)
    layout.read(str(path))
    top = layout.cell(cell)
    activ = db.Region(top.shapes(layout.find_layer(1, 0))).merged()
    psd = db.Region(top.shapes(layout.find_layer(14, 0)))
    well = db.Region(top.shapes(layout.find_layer(31, 0)))
    rings = (activ & psd) - well if polarity == "p" else (activ & well) - psd
    loops = sorted((polygon for polygon in rings.merged().each() if polygon.holes()), key=lambda p: p.bbox().bottom)
    box = loops[0].bbox()
    gap = int(round(1.0 / layout.dbu))
    middle = box.center().y
    cut = db.Region(db.Box(box.right - 2 * gap, middle - gap // 2, box.right + gap, middle + gap // 2))
    for spec in ((1, 0), (14, 0), (6, 0), (8, 0)):
        index = layout.find_layer(*spec)
        if index is None:
            continue
        shapes = top.shapes(index)
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    layout.write(str(path))


@pytest.mark.parametrize("cell, polarity, problem", [
    ("ota_bias", "p", "NMOS"), ("ota_bias", "n", "PMOS"), ("ota_cmfb", "p", "NMOS"), ("ota_cmfb", "n", "PMOS"),
])
def test_gap_in_a_built_row_ring_fails(tmp_path, cell, polarity, problem):
    copy = tmp_path / f"{cell}.gds"
    shutil.copy(built(cell), copy)
    cut_ring_side(copy, cell, polarity)
    result = run(RULE, copy, cell)
    assert_fails(result, cell, problem)


@pytest.mark.parametrize("cell", ["ota_bias", "ota_cmfb"])
def test_built_rows_pass(cell):
    result = run(RULE, built(cell), cell)
    assert_passes(result, cell, "closed n+ rings around")
