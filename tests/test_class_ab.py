"""Class-AB output model against ngspice."""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from sawless_sizer import corners, network, runner, sizing, tables
from sawless_sizer.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
POINT = ROOT / "tests" / "cases" / "rauch_2m_point.json"
CORNER = "tt_3v3_27"
TOLERANCE = 0.10
LOOP_GM = 1e-3
OUTPUTS = {"output_p": "i(vmop)", "output_n": "i(vmon)"}
NODES = ("v(cp)", "v(cn)", "v(out)", "v(gp)", "v(gn)")


@pytest.fixture(scope="module")
def point():
    return json.loads(POINT.read_text())


@pytest.fixture(scope="module")
def model(point):
    assert (TABLES / "index.json").is_file(), f"{TABLES} is not built, run make tables first"
    design = point["design"]
    table = Tables(TABLES)
    corner = corners.find(CORNER)
    w, flows = sizing.drawn_widths(point), sizing.drawn_flows(point)
    densities = {group: flows[group] / w[group] for group in w}

    # find the operating points and diode stacks of the one corner
    points, voltages = sizing.operating_points(table, design, corner, densities)
    stack = sizing.stacks(table, design, corner, points, densities)

    # take the load current of the swing into the network at f0
    net = network.at_corner(sizing.point_network(point), table.passive(corner.passive, corner.temperature),
                            design["network"]["rmix"], design["network"]["cload"])
    c_f = points["pair"]["cgg"] * w["pair"]
    admittance = abs(network.load(net, c_f, np.array([point["network"]["f0_design"]]))[0])
    load = design["sizing"]["drive_vpp"] / 4 * admittance

    found = sizing.class_ab(stack, corner.vdd, w, flows["cascode_p"], load)
    print(f"\nmodel at {CORNER}: load {load * 1e6:.2f} uA, quiescent {found['quiescent'] * 1e6:.2f} uA, "
          f"off side {found['off_current'] * 1e6:.2f} uA, gate_p {stack['gate_p']:.4f} V, "
          f"gate_n {stack['gate_n']:.4f} V")
    return {"corner": corner, "load": load, "vcm": voltages["vcm"], **found}


def mos(device, scale=1.0):
    return {"device": device["device"], "w": f"{device['finger_w']:.9g}", "l": f"{device['l']:.9g}",
            "m": f"{device['fingers'] * scale:.9g}"}


def deck(point, corner, load, name="class_ab", replace=None):
    """The output stage of one half with a quiescent run and a run at each sign of load."""
    devices = dict(point["devices"])
    for group, device in (replace or {}).items():
        devices[group] = dict(devices[group], device=device)
    quiescent, cascode = devices["output_p"]["current"], devices["cascode_p"]["current"]

    # scale the battery copies by m to keep their density at I_Q
    lines = {group: mos(devices[group]) for group in ("output_p", "output_n", "battery_p", "battery_n")}
    lines["stack_output_p"], lines["stack_output_n"] = lines["output_p"], lines["output_n"]
    for group in ("battery_p", "battery_n"):
        lines[f"stack_{group}"] = mos(devices[group], quiescent / devices[group]["current"])

    runs = [{"name": "quiescent", "load": 0}, {"name": "source", "load": f"{load:.9g}"},
            {"name": "sink", "load": f"{-load:.9g}"}]
    text = tables.TEMPLATES.get_template("class_ab.spice.j2").render(
        corner=corner.process, temperature=f"{corner.temperature:g}", vdd=f"{corner.vdd:g}",
        vcm=f"{point['design']['sizing']['vcm'] * corner.vdd:.9g}", devices=lines,
        quiescent=f"{quiescent:.9g}", cascode=f"{cascode:.9g}", loop_gm=f"{LOOP_GM:g}", runs=runs)
    return runner.Deck(name, text, tuple(f"{run['name']}.txt" for run in runs))


def simulate(point, model, folder):
    """Printed values of every run, by run name."""
    found = deck(point, model["corner"], model["load"])
    print(f"class_ab: ngspice in {folder}")
    run = runner.run_one(found, folder / found.name, runner.spiceinit())
    values = {}
    for output in found.outputs:
        text = (run / output).read_text()
        values[Path(output).stem] = {match.group(1): float(match.group(2))
                                     for match in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", text, re.M)}
    for name, printed in values.items():
        print(f"  {name}: MOp {printed['i(vmop)'] * 1e6:.2f} uA, MOn {printed['i(vmon)'] * 1e6:.2f} uA, "
              + ", ".join(f"{node} {printed[node]:.4f} V" for node in NODES))
    return values


def test_quiescent_and_off_current_match_ngspice(point, model, tmp_path):
    values = simulate(point, model, tmp_path)

    # check the output held at the common mode, where the model takes its VDS
    for name, printed in values.items():
        assert printed["v(out)"] == pytest.approx(model["vcm"], abs=1e-3), f"{name}: the output left the common mode"

    quiescent = 0.5 * (values["quiescent"]["i(vmop)"] + values["quiescent"]["i(vmon)"])
    off = min(min(values[name][key] for key in OUTPUTS.values()) for name in ("source", "sink"))
    print(f"quiescent: model {model['quiescent'] * 1e6:.2f} uA, ngspice {quiescent * 1e6:.2f} uA, "
          f"{model['quiescent'] / quiescent - 1:+.2%}")
    print(f"off side: model {model['off_current'] * 1e6:.2f} uA, ngspice {off * 1e6:.2f} uA, "
          f"{model['off_current'] / off - 1:+.2%}")
    assert model["quiescent"] == pytest.approx(quiescent, rel=TOLERANCE)
    assert model["off_current"] == pytest.approx(off, rel=TOLERANCE)


@pytest.mark.parametrize("name,side", [("source", "output_n"), ("sink", "output_p")])
def test_off_side_follows_the_load(point, model, tmp_path, name, side):
    # the side is checked in ngspice and the model's least current is held against each run
    values = simulate(point, model, tmp_path)[name]
    currents = {group: values[key] for group, key in OUTPUTS.items()}
    off = min(currents, key=currents.get)
    print(f"{name}: ngspice turns {sizing.NAMES[off]} down to {currents[off] * 1e6:.2f} uA, "
          f"model least {model['off_current'] * 1e6:.2f} uA")
    assert off == side
    assert max(currents.values()) - currents[off] == pytest.approx(model["load"], rel=1e-3)
    assert model["off_current"] == pytest.approx(currents[off], rel=TOLERANCE)


@pytest.mark.xfail(strict=True, reason="near tie: the model's least current is MOp at 360.99 uA, ngspice's is "
                   "MOn at 352.72 uA against MOp at 352.82 uA")
def test_least_off_side_is_the_one_ngspice_finds(point, model, tmp_path):
    values = simulate(point, model, tmp_path)
    sides = [(values["source"][OUTPUTS["output_n"]], "MOn"), (values["sink"][OUTPUTS["output_p"]], "MOp")]
    _, side = min(sides)
    print(f"least off side: model {model['off_side']}, ngspice {side}")
    assert model["off_side"] == side


def test_load_beyond_the_stage_is_refused(point):
    table = Tables(TABLES)
    corner = corners.find(CORNER)
    w, flows = sizing.drawn_widths(point), sizing.drawn_flows(point)
    densities = {group: flows[group] / w[group] for group in w}
    points, _ = sizing.operating_points(table, point["design"], corner, densities)
    stack = sizing.stacks(table, point["design"], corner, points, densities)
    with pytest.raises(sizing.SizingError, match="cannot give"):
        sizing.class_ab(stack, corner.vdd, w, flows["cascode_p"], 0.5)


def test_deck_ngspice_cannot_run_fails(point, model, tmp_path):
    broken = deck(point, model["corner"], model["load"], name="nokit", replace={"output_n": "nokit_nmos"})
    with pytest.raises(runner.RunError) as error:
        runner.run_one(broken, tmp_path / broken.name, runner.spiceinit())
    print(f"class_ab: {error.value}")
    assert "deck nokit" in str(error.value) and "unknown subckt" in str(error.value)
    assert not (tmp_path / broken.name / "quiescent.txt").is_file()
