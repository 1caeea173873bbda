"""Guard ring rule tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULE = ROOT / "rules" / "guard_ring.py"
FAULT = ROOT / "tests" / "faults" / "guard_ring_gap.py"
CASES = ROOT / "tests" / "cases" / "guard_ring_cases.py"
BUILT = ROOT / "build" / "gds" / "ota_pair.gds"


def run(*args):
    result = subprocess.run([sys.executable, *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    print(f"$ {' '.join(Path(str(arg)).name for arg in args)}\n{result.stdout}{result.stderr}", end="")
    return result


def built_pair():
    if not BUILT.is_file():
        pytest.fail("build/gds/ota_pair.gds is missing, run make first")
    return BUILT


def assert_fails(result, cell, problem):
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"guard ring: FAIL {cell}: " in result.stdout
    assert problem in result.stdout


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    result = run(CASES, folder, built_pair())
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_built_pair_passes():
    result = run(RULE, built_pair(), "ota_pair")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("guard ring: PASS ota_pair: closed p+ ring")


def test_fault_script_opens_the_ring(tmp_path):
    copy = tmp_path / "ota_pair.gds"
    shutil.copy(built_pair(), copy)
    assert run(FAULT, copy).returncode == 0
    assert_fails(run(RULE, copy), "ota_pair", "is open")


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


@pytest.mark.parametrize("name", ["closed", "inner_left", "inner_right"])
def test_synthetic_closed_ring_passes(cases, name):
    result = run(RULE, cases / f"{name}.gds")
    assert result.returncode == 0, result.stdout
    assert "around 2 gates" in result.stdout


@pytest.mark.parametrize(
    "name, problem",
    [
        ("open", "is open"),
        ("one_gate", "1 of 2 gates lie outside"),
        ("no_gates", "no gates"),
        ("bare", "no contacts"),
        ("unstrapped", "no Metal1 over its contacts"),
        ("split", "1 of 2 gates lie outside"),
    ],
)
def test_synthetic_faults_fail(cases, name, problem):
    assert_fails(run(RULE, cases / f"{name}.gds"), name, problem)


def test_missing_cell_fails(cases):
    assert_fails(run(RULE, cases / "closed.gds", "absent_cell"), "absent_cell", "has no cell absent_cell")


def test_missing_file_fails(tmp_path):
    assert_fails(run(RULE, tmp_path / "absent.gds", "ota_pair"), "ota_pair", "no GDS file")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    assert_fails(run(RULE, garbled, "ota_pair"), "ota_pair", "cannot read")
