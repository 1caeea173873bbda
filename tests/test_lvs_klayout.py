"""KLayout LVS check of the drawn cells"""

import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from sawless_sizer.cli import CELLS

ROOT = Path(__file__).resolve().parents[1]
RULE = ROOT / "rules" / "lvs_klayout.py"
GDS = ROOT / "build" / "gds"
VIEWS = ROOT / "views"

spec = importlib.util.spec_from_file_location("lvs_klayout", RULE)
lvs_klayout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvs_klayout)


def python_exe():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set, the KLayout LVS deck needs a Python with the klayout module")
    return python


def built(cell):
    gds = GDS / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"build/gds/{cell}.gds is missing, run make first")
    return gds


def run(*args, gds=GDS, views=VIEWS, runs):
    command = [python_exe(), str(RULE), "--gds", str(gds), "--views", str(views), "--runs", str(runs), *map(str, args)]
    print(f"$ lvs_klayout.py --gds {Path(gds).name} --views {Path(views).name} {' '.join(map(str, args))}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    return result


def verdict(result, cell):
    found = re.search(rf"^lvs klayout: (PASS|FAIL) {cell}: (.*)$", result.stdout, re.M)
    assert found, f"no verdict line for {cell}"
    return found.groups()


def copy_cell(cell, folder, gds=True):
    """A cell's built GDS and committed CDL in a folder of their own."""
    folder.mkdir(parents=True, exist_ok=True)
    if gds:
        shutil.copy(built(cell), folder / f"{cell}.gds")
    shutil.copy(VIEWS / f"{cell}.cdl", folder / f"{cell}.cdl")
    return folder


@pytest.fixture(scope="module")
def built_runs(tmp_path_factory):
    runs = tmp_path_factory.mktemp("lvs_klayout_built")
    for cell in CELLS:
        built(cell)
    return run(*CELLS, runs=runs), runs


# the built cells

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(built_runs, cell):
    result, _ = built_runs
    state, summary = verdict(result, cell)
    assert state == "PASS", summary
    assert re.match(r"\d+ devices and \d+ nets matched \(run_lvs.py [\d.]+ s\)$", summary)


def test_built_cells_make_the_check_pass(built_runs):
    result, _ = built_runs
    assert result.returncode == 0


def test_make_checks_the_drawn_cells():
    found = re.search(r"^CELLS := (.+)$", (ROOT / "Makefile").read_text(), re.M)
    assert found, "no CELLS in the Makefile"
    print(f"Makefile CELLS: {found.group(1)}")
    assert found.group(1).split() == list(CELLS)


# damaged inputs

def test_finger_width_moved_by_10_nm_fails(tmp_path):
    folder = copy_cell("ota_pair", tmp_path / "moved")
    path = folder / "ota_pair.cdl"
    text = path.read_text()
    found = re.search(r"^MM1a .* w=([\d.]+)u l=([\d.]+)u ng=1 m=(\d+)$", text, re.M)
    assert found, "no MM1a line in views/ota_pair.cdl"
    width, length, fingers = float(found.group(1)), float(found.group(2)), int(found.group(3))
    moved = round(width + 0.01, 3)
    print(f"MM1a finger {width:g} um moved to {moved:g} um")
    path.write_text(text.replace(found.group(0), found.group(0).replace(f"w={found.group(1)}u", f"w={moved:g}u")))

    result = run("ota_pair", gds=folder, views=folder, runs=tmp_path / "runs")
    state, reason = verdict(result, "ota_pair")
    assert result.returncode == 1
    assert state == "FAIL"
    assert (f"schematic devices with no layout partner: sg13_hv_nmos M1A (L={length:g}, W={fingers * moved:g});"
            in reason)


@pytest.mark.parametrize("cell", ["ota_pair", "ota_ca", "rauch_net"])
def test_device_removed_from_the_layout_fails(tmp_path, cell):
    folder = copy_cell(cell, tmp_path / "removed")
    layout = db.Layout()
    layout.read(str(folder / f"{cell}.gds"))
    top = layout.cell(cell)
    instances = list(top.each_inst())
    assert instances, f"{cell} has no device instances"
    victim = instances[len(instances) // 2]
    print(f"removing {victim.cell.name} at {victim.trans} from {cell}, {len(instances)} instances")
    victim.delete()
    layout.write(str(folder / f"{cell}.gds"))

    result = run(cell, gds=folder, views=folder, runs=tmp_path / "runs")
    state, reason = verdict(result, cell)
    assert result.returncode == 1
    assert state == "FAIL"
    assert "devices" in reason


def test_cell_without_devices_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("metal_only")
    metal, label = layout.layer(8, 0), layout.layer(8, 25)
    for index, name in enumerate(("a", "b")):
        cell.shapes(metal).insert(db.Box(0, index * 2000, 5000, index * 2000 + 500))
        cell.shapes(label).insert(db.Text(name, db.Trans(1000, index * 2000 + 250)))
    layout.write(str(tmp_path / "metal_only.gds"))
    (tmp_path / "metal_only.cdl").write_text("* metal only\n.subckt metal_only a b\n.ends metal_only\n")

    result = run("metal_only", gds=tmp_path, views=tmp_path, runs=tmp_path / "runs")
    assert result.returncode == 1
    state, reason = verdict(result, "metal_only")
    assert state == "FAIL"
    assert reason.startswith("no devices were extracted from the layout")


def test_missing_gds_fails(tmp_path):
    folder = copy_cell("ota_ca", tmp_path / "cdl_only", gds=False)
    result = run("ota_ca", gds=folder, views=folder, runs=tmp_path / "runs")
    assert result.returncode == 1
    assert verdict(result, "ota_ca") == ("FAIL", f"no GDS {folder / 'ota_ca.gds'}")


def test_missing_cdl_fails(tmp_path):
    folder = tmp_path / "gds_only"
    folder.mkdir()
    shutil.copy(built("ota_ca"), folder)
    result = run("ota_ca", gds=folder, views=folder, runs=tmp_path / "runs")
    assert result.returncode == 1
    assert verdict(result, "ota_ca") == ("FAIL", f"no CDL {folder / 'ota_ca.cdl'}")


def test_garbled_gds_fails(tmp_path):
    folder = copy_cell("ota_ca", tmp_path / "garbled", gds=False)
    (folder / "ota_ca.gds").write_text("not a GDS stream\n")
    result = run("ota_ca", gds=folder, views=folder, runs=tmp_path / "runs")
    state, reason = verdict(result, "ota_ca")
    assert result.returncode == 1
    assert state == "FAIL"
    assert reason.startswith("run_lvs.py exited with ")


def test_run_past_its_time_fails(tmp_path):
    folder = copy_cell("ota_ca", tmp_path / "slow")
    result = run("--timeout", "0.5", "ota_ca", gds=folder, views=folder, runs=tmp_path / "runs")
    assert result.returncode == 1
    assert verdict(result, "ota_ca") == ("FAIL", "run_lvs.py timed out after 0.5 s")


# the report on its own

def refused(report, log, cell="ota_ca"):
    with pytest.raises(lvs_klayout.LvsError) as error:
        lvs_klayout.judge(report, log, cell)
    print(f"refused: {error.value}")
    return str(error.value)


def test_missing_report_fails(tmp_path):
    assert refused(tmp_path / "ota_ca.lvsdb", tmp_path / "ota_ca.log") == "the run wrote no report ota_ca.lvsdb"


def test_empty_report_fails(tmp_path):
    (tmp_path / "ota_ca.lvsdb").write_text("")
    assert refused(tmp_path / "ota_ca.lvsdb", tmp_path / "ota_ca.log") == "the report ota_ca.lvsdb is empty"


def test_garbled_report_fails(tmp_path):
    (tmp_path / "ota_ca.lvsdb").write_text("#%lvsdb-klayout\nJ(\n W(ota_ca\n")
    assert refused(tmp_path / "ota_ca.lvsdb", tmp_path / "ota_ca.log").startswith("cannot read the report ota_ca.lvsdb: ")


def test_report_of_a_passing_run_passes(built_runs):
    _, runs = built_runs
    match = lvs_klayout.judge(runs / "ota_ca" / "ota_ca.lvsdb", runs / "ota_ca" / "ota_ca.log", "ota_ca")
    print(f"ota_ca: {match}")
    assert match.devices > 0 and match.nets > 0


def test_report_of_another_cell_fails(built_runs):
    _, runs = built_runs
    reason = refused(runs / "ota_ca" / "ota_ca.lvsdb", runs / "ota_ca" / "ota_ca.log", "ota_pair")
    assert reason == "the report compares no layout circuit ota_pair"


@pytest.mark.parametrize("log", ["", "INFO : nothing said\n", "ERROR : Netlists don't match\n"])
def test_matching_report_needs_the_deck_verdict(built_runs, tmp_path, log):
    _, runs = built_runs
    shutil.copy(runs / "ota_ca" / "ota_ca.lvsdb", tmp_path)
    (tmp_path / "ota_ca.log").write_text(log + ("INFO : Congratulations! Netlists match.\n" if "ERROR" in log else ""))
    reason = refused(tmp_path / "ota_ca.lvsdb", tmp_path / "ota_ca.log")
    assert reason == "the report matches but the deck's log ota_ca.log does not say that the netlists match"


def test_error_message_in_report_fails(built_runs, tmp_path):
    _, runs = built_runs
    text = (runs / "ota_ca" / "ota_ca.lvsdb").read_text()
    assert text.rstrip().endswith(")")
    marked = re.sub(r"(\n X\(ota_ca OTA_CA 1\n)", r"\1  L(\n   M(E B('Port mismatch \\'$5\\' vs. \\'BNN\\''))\n  )\n", text)
    assert marked != text, "no circuit pair ota_ca in the report"
    (tmp_path / "ota_ca.lvsdb").write_text(marked)
    shutil.copy(runs / "ota_ca" / "ota_ca.log", tmp_path)
    assert refused(tmp_path / "ota_ca.lvsdb", tmp_path / "ota_ca.log") == "the deck's errors: Port mismatch '$5' vs. 'BNN'"


# resistors as the deck extracts them

def test_deck_extracts_both_cmfb_strips_at_their_length(built_runs):
    from sawless_sizer import design

    _, runs = built_runs
    report = runs / "ota_cmfb" / "ota_cmfb.lvsdb"
    assert report.is_file(), f"the run wrote no {report.name}"
    lvsdb = db.LayoutVsSchematic()
    lvsdb.read(str(report))
    circuit = lvsdb.netlist().circuit_by_name("ota_cmfb")
    assert circuit is not None, "no ota_cmfb among the extracted circuits"
    strips = [device for device in circuit.each_device() if device.device_class().name.lower() == "rppd"]
    lengths = sorted(device.parameter("l") for device in strips)
    length = design.load_point(ROOT / "build" / "design" / "rauch_2m.json")["cmfb"]["resistor"]["l"]
    print(f"extracted rppd lengths {lengths} um against {length} um in the design point")
    assert len(strips) == 2
    assert lengths == pytest.approx([length, length], abs=0.001)


def test_deck_extracts_the_network_as_drawn(built_runs):
    from sawless_sizer import design

    _, runs = built_runs
    report = runs / "rauch_net" / "rauch_net.lvsdb"
    assert report.is_file(), f"the run wrote no {report.name}"
    lvsdb = db.LayoutVsSchematic()
    lvsdb.read(str(report))
    circuit = lvsdb.netlist().circuit_by_name("rauch_net")
    assert circuit is not None, "no rauch_net among the extracted circuits"

    def nets(device):
        return tuple(device.net_for_terminal(terminal.id()).name for terminal in device.device_class().terminal_definitions())

    found = {}
    for device in circuit.each_device():
        parameters = ("l", "m") if device.device_class().name.lower() == "rppd" else ("m",)
        found[nets(device)] = tuple(round(device.parameter(name), 3) for name in parameters)
    print("\n".join(f"{' '.join(key)}: {value}" for key, value in sorted(found.items())))

    # the dummy strips at both ends are parallel, so the deck joins them
    network = design.load_point(ROOT / "build" / "design" / "rauch_2m.json")["network"]
    r1, r2 = (round(network[f"{name}_squares"] * network["resistor_width"], 3) for name in ("r1", "r2"))
    units = network["c1_units"]
    assert found[("xp", "vgp", "vss")] == found[("xn", "vgn", "vss")] == (r1, 1)
    assert found[("xp", "outp", "vss")] == found[("xn", "outn", "vss")] == (r2, 1)
    assert found[("vss", "vss", "vss")] == (r1, 2)
    assert found[("xp", "xn")] == (units - units // 2,) and found[("xn", "xp")] == (units // 2,)
    assert found[("vgp", "outp")] == found[("vgn", "outn")] == (network["c2_units"],)


@pytest.mark.parametrize("dummies", [r"^RRD\d ", r"^CCD\w+ "])
def test_network_dummies_left_out_of_the_cdl_fail(tmp_path, dummies):
    folder = copy_cell("rauch_net", tmp_path / "undummied")
    path = folder / "rauch_net.cdl"
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not re.match(dummies, line)]
    print(f"{len(lines) - len(kept)} dummy lines left out of rauch_net.cdl")
    assert len(kept) < len(lines)
    path.write_text("".join(kept))

    result = run("rauch_net", gds=folder, views=folder, runs=tmp_path / "runs")
    state, reason = verdict(result, "rauch_net")
    assert result.returncode == 1
    assert state == "FAIL"
    assert "layout devices with no schematic partner" in reason


# the planted fault open_cmfb_sense

FAULT = ROOT / "tests" / "faults" / "open_cmfb_sense.py"


def plant(path):
    result = subprocess.run([python_exe(), str(FAULT), str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    return result


def test_open_cmfb_sense_fails_this_check_too(tmp_path):
    folder = copy_cell("ota_cmfb", tmp_path / "cut")
    assert plant(folder / "ota_cmfb.gds").returncode == 0
    result = run("ota_cmfb", gds=folder, views=folder, runs=tmp_path / "runs")
    state, reason = verdict(result, "ota_cmfb")
    assert result.returncode == 1
    assert state == "FAIL"


def test_open_cmfb_sense_needs_the_outp_label(tmp_path):
    path = tmp_path / "ota_cmfb.gds"
    layout = db.Layout()
    layout.read(str(built("ota_cmfb")))
    top = layout.cell("ota_cmfb")
    texts = top.shapes(layout.find_layer(50, 25))
    for shape in [shape for shape in texts.each(db.Shapes.STexts) if shape.text.string == "outp"]:
        texts.erase(shape)
    layout.write(str(path))
    result = plant(path)
    assert result.returncode == 1
    assert "has no port label outp" in result.stdout


@pytest.mark.parametrize("content, problem", [(b"not a layout", "cannot read"), (None, "has no cell ota_cmfb")])
def test_open_cmfb_sense_refuses_other_files(tmp_path, content, problem):
    path = tmp_path / "ota_cmfb.gds"
    if content is None:
        layout = db.Layout()
        layout.create_cell("other")
        layout.write(str(path))
    else:
        path.write_bytes(content)
    result = plant(path)
    assert result.returncode == 1
    assert problem in result.stdout
