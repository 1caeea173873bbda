"""Dense current tables of the CMFB solve against the point-by-point lookup they stand for."""

import csv
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sawless_sizer import cmfb, corners, lookup, network, sizing
from sawless_sizer.lookup import current_curves, drain_current
from sawless_sizer.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
BEFORE = ROOT / "tests" / "cases" / "rauch_2m_predict_before.csv"
BEFORE_POINT = ROOT / "tests" / "cases" / "rauch_2m_point_before.json"
JOBS = os.cpu_count() or 1


def pair_at(point, context, tables, name):
    resistance = network.resistance(context.passives[name], point["cmfb"]["resistor"]["squares"],
                                    point["cmfb"]["resistor"]["w"])
    return cmfb.Pair(tables, point["design"], corners.find(name), sizing.drawn_widths(point), resistance,
                     context.voltages[name])


def test_current_curves_against_drain_current(tables):
    data = tables.table("sg13_hv_nmos", "ss")
    vds = np.array([0.5, 1.3, 0.15, 2.0, 0.12, 3.0, 0.05, 0.1, 3.6, 0.75])
    vsb = np.array([0.3, 0.4, 0.6, 0.0, 1.7, 1.2, 0.2, 0.25, 0.0, 0.5])
    curves = current_curves(data, -40, 1.0, vds, vsb)
    worst = 0.0
    for row, (drain, bulk) in enumerate(zip(vds, vsb)):
        for vgs in (0.3, 0.71, 0.95, 1.2, 2.3):
            expected = drain_current(data, -40, 1.0, vgs, max(drain, 0.1), bulk)
            worst = max(worst, abs(math.exp(np.interp(vgs, data["vgs"], curves[row])) / expected - 1))
    print(f"\nworst relative difference {worst:.2e}")
    assert worst < 1e-9


@pytest.mark.parametrize("name", ["tt_3v3_27", "ss_3v0_m40", "ff_3v6_125"])
def test_dense_tables_against_the_lookup(point, predicted, tables, name):
    # sources from the sinks' triode region to the drain, gates from below threshold to the supply
    _, context = predicted
    pair = pair_at(point, context, tables, name)
    floor = 0.01 * pair._sink_exact(pair.drain)
    worst = {"sense": (0.0,), "sink": (0.0,)}
    for source in np.linspace(0.002, pair.drain - 0.002, 97):
        for gate in np.linspace(0.3, corners.find(name).vdd, 23):
            expected = pair._sense_exact(gate, source)
            if expected > floor:
                worst["sense"] = max(worst["sense"], (abs(pair._sense(gate, source) / expected - 1), gate, source))
        worst["sink"] = max(worst["sink"], (abs(pair._sink(source) / pair._sink_exact(source) - 1), source))
    print(f"\n{name}: worst sense {worst['sense']}, worst sink {worst['sink']}")
    assert worst["sense"][0] < 1e-3
    assert worst["sink"][0] < 1e-3


def test_dense_tables_refuse_a_gate_past_the_grid(point, predicted, tables):
    _, context = predicted
    pair = pair_at(point, context, tables, "tt_3v3_27")
    with pytest.raises(TableError, match=r"VGS = 4\.9 V is outside the table grid"):
        pair._sense(5.0, 0.1)


def test_current_curves_refuse_a_drain_past_the_grid(tables):
    data = tables.table("sg13_hv_pmos", "tt")
    with pytest.raises(TableError, match=r"VDS = 3\.7 V is outside the table grid"):
        current_curves(data, 27, 1.0, np.array([0.5, 3.7]), np.array([0.0, 0.0]))


def test_current_curves_refuse_a_temperature_off_the_grid(tables):
    data = tables.table("sg13_hv_nmos", "tt")
    with pytest.raises(TableError, match="temperature = 85 C is not on the table grid"):
        current_curves(data, 85, 1.0, np.array([0.5]), np.array([0.0]))


# the design point of the old prediction, predicted again as before the dense tables

def prediction_rows(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return {row["corner"]: row for row in csv.DictReader(lines)}


def before():
    return prediction_rows(BEFORE)


@pytest.fixture(scope="module")
def predicted_before(tmp_path_factory):
    # The point of the old prediction lies off the 10 nm grid of drawn sizes, which only the netlist and layout
    # steps refuse, so it goes through the same reader and writer as `sawless-sizer predict`.
    folder = tmp_path_factory.mktemp("before")
    out = folder / "rauch_2m.csv"

    # The point predates the wiring allowance of each node, so its copy puts wiring_b on both B nodes and wiring_c
    # on both C nodes, as the sizer of its day did.
    point = json.loads(BEFORE_POINT.read_text())
    wiring = point["design"]["sizing"]
    wiring_b, wiring_c = wiring.pop("wiring_b"), wiring.pop("wiring_c")
    wiring.update(wiring_bp=wiring_b, wiring_bn=wiring_b, wiring_cp=wiring_c, wiring_cn=wiring_c)
    copy = folder / BEFORE_POINT.name
    copy.write_text(json.dumps(point, indent=1))

    print(f"\npredicting {BEFORE_POINT.name} at the 21 study corners")
    done = subprocess.run([sys.executable, "-m", "sawless_sizer.cli", "predict", str(copy), "--out", str(out),
                           "--jobs", str(JOBS)], capture_output=True, text=True, cwd=ROOT)
    print(done.stderr.strip())
    assert done.returncode == 0, f"predict of {BEFORE_POINT.name} failed"
    return prediction_rows(out)


def differences(row, reference):
    """Figures that moved by more than 0.1 %, or 0.01 in dB and degrees."""
    found = []
    for key, text in reference.items():
        try:
            old = float(text)
        except ValueError:
            continue
        new = float(row[key])
        if key.endswith(("_db", "_deg")):
            moved = abs(new - old) > 0.01
        else:
            moved = abs(new - old) > 1e-3 * abs(old) + 1e-9
        if moved:
            found.append((key, old, new))
    return found


STEP_CORNERS = {
    "fs_3v6_125": "The vcm-side sense device sits at VSB = 0.874 V, 1 mV under 0.875 V, where the quadratic across "
                  "the VSB lines of the tables moves to other lines and the lookup steps. The gain at vcm is a "
                  "difference of currents 20 mV apart that straddles the step, so it moves with where exactly the "
                  "solve lands beside it, and cm_gain_ratio comes out 0.35 % higher than with the point-by-point "
                  "lookup.",
}


@pytest.mark.parametrize("name", [
    name if name not in STEP_CORNERS else pytest.param(name, marks=pytest.mark.xfail(strict=True,
                                                                                     reason=STEP_CORNERS[name]))
    for name in [corner.name for corner in corners.study()]])
def test_prediction_as_before_the_dense_tables(predicted_before, name):
    moved = differences(predicted_before[name], before()[name])
    print(f"\n{name}: " + (", ".join(f"{key} {old:.6g} -> {new:.6g}" for key, old, new in moved) or "no figure moved"))
    assert moved == []


def test_differences_catch_a_figure_just_past_its_tolerance():
    reference = {"corner": "a", "pm_deg": "60.0", "idd_ma": "1.0", "headroom_device": "MK"}
    assert differences({"pm_deg": 60.009, "idd_ma": 1.0009, "headroom_device": "MR8"}, reference) == []
    assert differences({"pm_deg": 60.011, "idd_ma": 1.0, "headroom_device": "MK"}, reference) == [("pm_deg", 60.0, 60.011)]
    assert differences({"pm_deg": 60.0, "idd_ma": 0.9989, "headroom_device": "MK"}, reference) == [("idd_ma", 1.0, 0.9989)]


# the faster lookup paths against the ones they replace

@pytest.mark.parametrize("device, process, temperature, length, vds, vsb", [
    ("sg13_hv_nmos", "ss", -40, 1.0, 0.5, 0.3), ("sg13_hv_pmos", "ff", 125, 0.4, 1.3, 0.0),
    ("sg13_hv_nmos", "tt", 27, 2.0, 0.1, 1.5), ("sg13_hv_pmos", "sf", -40, 1.0, 0.33, 0.12)])
def test_stacked_curve_against_one_quantity_at_a_time(tables, monkeypatch, device, process, temperature, length,
                                                      vds, vsb):
    fast = tables.curve(device, process, temperature, length, vds, vsb)
    monkeypatch.setattr(lookup, "_uniform", lambda grid: False)
    slow = tables.curve(device, process, temperature, length, vds, vsb)
    worst = max(float(np.max(np.abs(fast[key] - slow[key]) / np.maximum(np.abs(slow[key]), 1e-30)))
                for key in slow if key not in ("vgs", "noise_vgs", "gm_id"))
    print(f"\n{device} {process} {temperature} C: worst relative difference {worst:.2e}")
    assert worst < 1e-9


@pytest.mark.parametrize("given", [{"id_w": 1e-8}, {"id_w": 2e-6}, {"id_w": 1.5e-5}, {"gm_id": 6.0}, {"gm_id": 20.0}])
def test_point_meets_its_density_or_gm_id(tables, given):
    # the direct solve in the log blend must land where bisection would, on the target itself
    found = tables.point("sg13_hv_nmos", "ss", 125, 1.0, 0.6, 0.2, **given)
    key, target = next(iter(given.items()))
    value = found["id_w"] if key == "id_w" else found["gm_id"]
    print(f"\n{key} {target:g}: VGS {found['vgs']:.6f} V gives {value:.9g}")
    assert value == pytest.approx(target, rel=1e-9)


def test_current_curves_refuse_an_uneven_grid(tables):
    data = dict(tables.table("sg13_hv_nmos", "tt"))
    grid = data["vgs"].astype(float).copy()
    grid[10] += 0.005
    data["vgs"] = grid
    with pytest.raises(TableError, match="VGS grid of the tables is not uniform"):
        current_curves(data, 27, 1.0, np.array([0.5]), np.array([0.0]))
