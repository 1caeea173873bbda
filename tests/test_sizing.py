"""Sizer and prediction against hand calculations and a direct nodal solve."""

import copy
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sawless_sizer import corners, design, kit, loop, network, sizing

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "designs" / "rauch_2m.toml"
JOBS = os.cpu_count() or 1
K_BOLTZMANN = 1.380649e-23


def corner_parts(point, context, name):
    w = sizing.drawn_widths(point)
    drawn = sizing.point_network(point)
    net = sizing.networks(context, drawn)[name]
    c_a, area = sizing.drawn_ca(context, point["ota_ca"], name)
    c2_area = drawn.c2_units * drawn.c2_unit[0] * drawn.c2_unit[1]
    points = context.points[name]
    half = sizing.stage(points, w, c_a, area, c2_area, point["design"])
    return half, net, points["pair"]["cgg"] * w["pair"], points, w


# closed form against the nodal solve (R5, case 3)

@pytest.mark.parametrize("name", ["tt_3v3_27", "ff_3v6_m40", "ss_3v0_125"])
def test_closed_form_against_nodal_solve(point, predicted, name):
    _, context = predicted
    half, net, c_f, _, _ = corner_parts(point, context, name)
    frequency = loop.FREQUENCY
    model, _ = loop.loop_gain(half, network.feedback(net, c_f, frequency), network.load(net, c_f, frequency), frequency)
    closed = loop.margins(frequency, model)
    nodal = loop.margins(frequency, loop.nodal_loop(half, net, c_f, frequency))
    print(f"{name}: fc {closed['fc'] / 1e6:.2f} / {nodal['fc'] / 1e6:.2f} MHz, pm {closed['pm']:.2f} / {nodal['pm']:.2f} deg, "
          f"gm {closed['gm']:.2f} / {nodal['gm']:.2f} dB, closed form / nodal")
    assert closed["fc"] == pytest.approx(nodal["fc"], rel=0.02)
    assert abs(closed["pm"] - nodal["pm"]) < 1.0
    assert abs(closed["gm"] - nodal["gm"]) < 0.5
    assert not nodal["gm_bound"]


# wiring allowance of each node (R22)

WIRING_NODES = {"wiring_bp": "bp", "wiring_bn": "bn", "wiring_cp": "cp", "wiring_cn": "cn"}


@pytest.mark.parametrize("key", list(WIRING_NODES))
def test_each_wiring_key_loads_its_own_node(point, predicted, key):
    _, context = predicted
    name = "tt_3v3_27"
    before, *_ = corner_parts(point, context, name)
    changed = copy.deepcopy(point)
    added = 37e-15
    changed["design"]["sizing"][key] += added
    after, _, _, _, w = corner_parts(changed, context, name)

    # the closed form takes both B nodes into C_B and both C nodes into C_P
    print(f"{key} + 37 fF: C_B {(after.c_b - before.c_b) * 1e15:+.3f} fF, C_P {(after.c_p - before.c_p) * 1e15:+.3f} fF")
    on_b = key.startswith("wiring_b")
    assert after.c_b - before.c_b == pytest.approx(added if on_b else 0.0, abs=1e-20)
    assert after.c_p - before.c_p == pytest.approx(0.0 if on_b else added, abs=1e-20)

    # the half circuit puts each allowance on its own node
    corner_context = copy.copy(context)
    corner_context.design = changed["design"]
    c_a, area = sizing.drawn_ca(context, changed["ota_ca"], name)
    drawn = sizing.point_network(changed)
    half = sizing.half_circuit(corner_context, name, w, c_a, area, drawn.c2_units * drawn.c2_unit[0] * drawn.c2_unit[1],
                               changed["compensation"])
    expected = {node: changed["design"]["sizing"][wiring] for wiring, node in WIRING_NODES.items()}
    print(f"half-circuit wiring {({node: round(value * 1e15, 3) for node, value in half.wiring.items()})} fF")
    assert half.wiring == expected
    assert half.wiring[WIRING_NODES[key]] == pytest.approx(point["design"]["sizing"][key] + added)


# R1 and R3

@pytest.mark.parametrize("name", ["ff_3v6_125", "ss_3v0_m40"])
def test_sizer_runs_at_the_grid_edges(tables, name):
    values = design.load(REFERENCE)
    values["sizing"]["corner"] = name
    context, centring, result, w, flows = sizing.size_design(values, tables, log=lambda line: None, jobs=JOBS)
    print(f"sized at {name}: pair {flows['pair'] * 1e6:.1f} uA, cascode {flows['cascode_p'] * 1e6:.1f} uA, "
          f"output {flows['output_p'] * 1e6:.1f} uA, C_A {result['c_a_typ'] * 1e12:.3f} pF")
    assert context.sizing_corner.name == name
    assert all(width > 0 for width in w.values())


def test_ca_over_cp_at_every_corner(predicted, point):
    rows, _ = predicted
    least = sizing.worst(list(rows.values()), "ca_over_cp", "min")
    print(f"least C_A/C_P {least['ca_over_cp']:.3f} at {least['corner']}")
    assert len(rows) == 21
    assert least["ca_over_cp"] >= point["design"]["targets"]["ca_over_cp"]


def test_prediction_meets_every_target(predicted, point):
    rows, _ = predicted
    found = sizing.margins(list(rows.values()), point["design"]["targets"])
    for key, (margin, corner) in found.items():
        print(f"{key}: {margin:+.3f} at {corner}")
    assert all(margin >= 0 for margin, _ in found.values())


# noise, offset and transimpedance by hand

def test_noise_against_a_hand_sum(point, predicted):
    rows, context = predicted
    name = "ss_3v0_125"
    _, _, _, points, w = corner_parts(point, context, name)

    # each device's gate noise times its gain to the input, both halves
    pair, source, sink = points["pair"], points["source"], points["sink"]
    gm1 = pair["gm"] * w["pair"]
    s1 = (pair["noise_thermal"] + pair["noise_flicker"]) / w["pair"]
    s3 = (source["noise_thermal"] + source["noise_flicker"]) / w["source"]
    s5 = (sink["noise_thermal"] + sink["noise_flicker"]) / w["sink"]
    g3 = source["gm"] * w["source"] / gm1
    g5 = sink["gm"] * w["sink"] / gm1
    hand = math.sqrt(2 * s1 + 2 * s3 * g3**2 + 2 * s5 * g5**2)
    print(f"{name}: predicted {rows[name]['noise_nv']:.3f} nV/rtHz, hand sum {hand * 1e9:.3f} nV/rtHz")
    assert rows[name]["noise_nv"] == pytest.approx(hand * 1e9, rel=1e-6)

    # the pair's thermal part sits near 4kT gamma/gm with gamma between 0.5 and 1.5
    kt = K_BOLTZMANN * (125 + 273.15)
    gamma = pair["noise_thermal"] / w["pair"] * gm1 / (4 * kt)
    print(f"pair gamma {gamma:.3f}")
    assert 0.5 < gamma < 1.5


def test_offset_against_a_hand_sum(point, predicted, tables):
    rows, context = predicted
    name = "tt_3v3_27"
    _, _, _, points, w = corner_parts(point, context, name)
    lengths = {group: spec["l"] for group, spec in point["design"]["groups"].items()}
    gm1 = points["pair"]["gm"] * w["pair"]
    total = 0.0
    for group in ("pair", "source", "sink"):
        coefficients = tables.pelgrom(point["design"]["groups"][group]["device"])
        area = w[group] * lengths[group]
        threshold = coefficients["avt"] / math.sqrt(area)
        current = coefficients["abeta"] / math.sqrt(area) / points[group]["gm_id"]
        gain = points[group]["gm"] * w[group] / gm1
        total += 2 * (threshold**2 + current**2) * gain**2
    print(f"{name}: predicted {rows[name]['offset_mv']:.4f} mV, hand {math.sqrt(total) * 1e3:.4f} mV")
    assert rows[name]["offset_mv"] == pytest.approx(math.sqrt(total) * 1e3, rel=1e-6)


def test_transimpedance_and_unity_gain(point, predicted):
    rows, context = predicted
    name = "tt_3v3_27"
    half, net, _, _, _ = corner_parts(point, context, name)
    row = rows[name]
    a0 = 10 ** (row["a0_db"] / 20)
    print(f"{name}: zt {row['zt_kohm']:.4f} kOhm, R2/(1 + 1/A0) {net.r2 / (1 + 1 / a0) / 1e3:.4f} kOhm, "
          f"GBW {row['gbw_mhz']:.1f} MHz, gm1/(2 pi C_A) {half.gm1 / (2 * np.pi * half.c_a) / 1e6:.1f} MHz")
    # zt comes from the half circuit, whose DC gain agrees with A0 of the closed form to six digits
    assert row["zt_kohm"] == pytest.approx(net.r2 / (1 + 1 / a0) / 1e3, rel=1e-6)
    assert row["gbw_mhz"] == pytest.approx(half.gm1 / (2 * np.pi * half.c_a) / 1e6, rel=1e-9)

    # Loop gain at 2 MHz near GBW |beta| / 2 MHz. The load conductance at the output adds
    # C_P G_L/gm_OUT to C_A in the dominant pole, so the model lies up to 1 dB under the estimate.
    hand = 20 * math.log10(row["gbw_mhz"] * row["beta_2meg"] / 2.0)
    print(f"{name}: loop gain {row['loop_gain_db']:.2f} dB, GBW |beta| / 2 MHz {hand:.2f} dB")
    assert -1.0 < row["loop_gain_db"] - hand < 0.0


# picks of the worst

def test_worst_picks_in_both_orders():
    rows = [{"corner": "a", "pm_deg": 60.0}, {"corner": "b", "pm_deg": 70.0}]
    for order in (rows, rows[::-1]):
        assert sizing.worst(order, "pm_deg", "min")["corner"] == "a"
        assert sizing.worst(order, "pm_deg", "max")["corner"] == "b"


@pytest.mark.parametrize("value", [None, float("nan"), "60", True])
def test_worst_refuses_a_garbled_figure(value):
    rows = [{"corner": "a", "pm_deg": 60.0}, {"corner": "b", "pm_deg": value}]
    with pytest.raises(sizing.SizingError, match="b: pm_deg"):
        sizing.worst(rows, "pm_deg", "min")


def test_worst_refuses_no_corners():
    with pytest.raises(sizing.SizingError, match="no corners"):
        sizing.worst([], "pm_deg", "min")


MARGIN_KEYS = ("loop_gain_db", "pm_deg", "gm_db", "noise_nv", "offset_mv", "f0_mhz", "ca_over_cp", "pm_cm_deg",
               "gm_cm_db", "idd_ma", "swing_vpp", "cm_gain_ratio", "headroom_mv", "vocm_mv")
MARGIN_TARGETS = {"loop_gain_db": 22, "pm_deg": 63, "gm_db": 13, "noise_nv": 17, "offset_mv": 1.55,
                  "f0_min_mhz": 1.45, "f0_max_mhz": 2.7, "ca_over_cp": 1.5, "supply_ma": 2.3, "swing_vpp": 2.2,
                  "cm_gain_ratio": 0.5, "headroom_mv": 50, "vocm_mv": 30}


def rows_for_margins(first, second):
    return [dict({"corner": "a"}, **dict(zip(MARGIN_KEYS, first))), dict({"corner": "b"}, **dict(zip(MARGIN_KEYS, second)))]


def test_margins_pick_the_least_in_both_orders():
    rows = rows_for_margins((23, 70, 14, 16, 1.2, 1.50, 2.0, 66, 20, 1.2, 4.0, 0.9, 80, 12),
                            (25, 64, 15, 15, 1.4, 2.69, 1.6, 70, 18, 1.4, 3.0, 0.8, 90, -25))
    for order in (rows, rows[::-1]):
        found = sizing.margins(order, MARGIN_TARGETS)
        print(found)
        assert found["loop_gain_db"] == (pytest.approx(1.0), "a")
        assert found["pm_deg"] == (pytest.approx(1.0), "b")
        assert found["noise_nv"] == (pytest.approx(1.0), "a")
        assert found["offset_mv"] == (pytest.approx(0.15), "b")
        assert found["f0_mhz"] == (pytest.approx(0.01), "b")
        assert found["ca_over_cp"] == (pytest.approx(0.1), "b")
        assert found["pm_cm_deg"] == (pytest.approx(3.0), "a")
        assert found["gm_cm_db"] == (pytest.approx(5.0), "b")
        assert found["idd_ma"] == (pytest.approx(0.9), "b")
        assert found["swing_vpp"] == (pytest.approx(0.8), "b")
        assert found["cm_gain_ratio"] == (pytest.approx(0.3), "b")
        assert found["headroom_mv"] == (pytest.approx(30), "a")
        assert found["vocm_mv"] == (pytest.approx(5), "b")


def test_off_current_and_startup_margins_in_both_orders():
    rows = [{"corner": "a", "off_current_ua": 12.0, "startup_ua": 3.0, "startup_high_ua": 40.0},
            {"corner": "b", "off_current_ua": 9.5, "startup_ua": 5.0, "startup_high_ua": 30.0}]
    targets = dict(MARGIN_TARGETS, loop_gain_db=0, pm_deg=0, gm_db=0, noise_nv=100, offset_mv=100, f0_min_mhz=0,
                   f0_max_mhz=100, ca_over_cp=0, supply_ma=100, swing_vpp=0, cm_gain_ratio=0, headroom_mv=0)
    for order in (rows, rows[::-1]):
        full = [dict(row, **{key: 1 for key in MARGIN_KEYS}) for row in order]
        found = sizing.margins(full, targets, 10e-6)
        print(found["off_current_ua"], found["startup_ua"], found["startup_high_ua"])
        assert found["off_current_ua"] == (pytest.approx(-0.5), "b")
        assert found["startup_ua"] == (pytest.approx(3.0), "a")
        assert found["startup_high_ua"] == (pytest.approx(30.0), "b")


def test_misses_just_past_each_limit():
    specification = [("pm_dm", "loop.pm_deg", 55, None), ("noise", "noise.vn_1meg_nv", None, 20),
                     ("f0", "ac.f0_mhz", 1.4, 2.8), ("supply", "supply.idd_ma", None, 2.5),
                     ("pm_cm", "cmloop.pm_deg", 55, None), ("gm_cm", "cmloop.gm_db", 10, None),
                     ("swing", "swing.vout_pp", 2, None), ("psrr", "psrr.psrr_db", 40, None)]
    base = {"pm_deg": 55.01, "noise_nv": 19.99, "f0_mhz": 2.0, "idd_ma": 2.49, "pm_cm_deg": 55.01,
            "gm_cm_db": 10.01, "swing_vpp": 2.01}
    for key, value, name in (("pm_deg", 54.99, "pm_dm"), ("noise_nv", 20.01, "noise"), ("f0_mhz", 2.81, "f0"),
                             ("f0_mhz", 1.39, "f0"), ("idd_ma", 2.51, "supply"), ("pm_cm_deg", 54.99, "pm_cm"),
                             ("gm_cm_db", 9.99, "gm_cm"), ("swing_vpp", 1.99, "swing")):
        rows = [dict(base, corner="a"), dict(base, corner="b", **{key: value})]
        for order in (rows, rows[::-1]):
            missed, unjudged = sizing.misses(order, specification)
            print(missed)
            assert [(entry[0], entry[2]) for entry in missed] == [(name, "b")]
            assert unjudged == ["psrr"]
    assert sizing.misses([dict(base, corner="a")], specification) == ([], ["psrr"])


def test_limits_file_is_read(tmp_path):
    found = sizing.limits(ROOT / "signoff" / "rauch_lpf.limits.toml")
    names = [row[0] for row in found]
    print(names)
    assert "pm_dm" in names and "psrr" not in names
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.limits(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 1\n")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.limits(garbled)
    text = (ROOT / "signoff" / "rauch_lpf.limits.toml").read_text()
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace("max = 20\n", 'max = "20"\n'))
    with pytest.raises(sizing.SizingError, match="noise.max is '20', not a number"):
        sizing.limits(bad)
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = \"analog\"\n")
    with pytest.raises(sizing.SizingError, match="no binding"):
        sizing.limits(empty)


# commands

def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "sawless_sizer.cli", *arguments], capture_output=True, text=True,
                          cwd=ROOT)
    print(done.stdout[-3000:], done.stderr[-2000:])
    return done


def edited(tmp_path, old, new):
    text = REFERENCE.read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


def test_target_out_of_reach_reports_its_shortfall(tmp_path):
    path = edited(tmp_path, "swing_vpp = 2.2", "swing_vpp = 9.0")
    done = run("size", str(path), "--out", str(tmp_path / "point.json"), "--jobs", str(JOBS))
    assert done.returncode == 0
    line = next(line for line in done.stdout.splitlines() if line.startswith("margin: swing_vpp"))
    assert "SHORT" in line and " -" in line


def strict_limits(tmp_path):
    """A copy of the specification's limits with the noise row below the prediction."""
    text = (ROOT / "signoff" / "rauch_lpf.limits.toml").read_text()
    assert "max = 20\n" in text
    path = tmp_path / "strict.limits.toml"
    path.write_text(text.replace("max = 20\n", "max = 10\n"))
    return path


def test_predicted_miss_of_a_limit_fails(tmp_path):
    path = edited(tmp_path, 'limits = "signoff/rauch_lpf.limits.toml"', f'limits = "{strict_limits(tmp_path)}"')
    done = run("size", str(path), "--out", str(tmp_path / "point.json"), "--jobs", str(JOBS))
    assert done.returncode == 1
    assert "limit: noise predicted" in done.stdout and "limit is <= 10" in done.stdout
    assert "rows of the specification are predicted to be missed" in done.stderr


def test_prediction_of_a_point_fails_on_a_missed_limit(tmp_path, point):
    changed = json.loads(json.dumps(point))
    changed["design"]["limits"] = str(strict_limits(tmp_path))
    path = tmp_path / "point.json"
    path.write_text(json.dumps(changed))
    done = run("predict", str(path), "--out", str(tmp_path / "rows.csv"), "--jobs", str(JOBS))
    assert done.returncode == 1
    assert "limit: noise predicted" in done.stdout
    rows = [line for line in (tmp_path / "rows.csv").read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 22


def test_size_names_a_bad_design_value(tmp_path):
    path = edited(tmp_path, "gm_id = 12.0", "gm_id = \"high\"")
    done = run("size", str(path), "--out", str(tmp_path / "point.json"))
    assert done.returncode == 1
    assert f"{path}: pair.gm_id: must be a number" in done.stderr
    assert not (tmp_path / "point.json").exists()


@pytest.mark.parametrize("width", ["0.99", "1.01", "2.0"])
def test_size_refuses_a_resistor_width_off_the_rppd_fit(tmp_path, width):
    path = edited(tmp_path, "resistor_width = 1.0\n", f"resistor_width = {width}\n")
    done = run("size", str(path), "--out", str(tmp_path / "point.json"))
    assert done.returncode == 1
    assert f"{path}: layout.resistor_width: the rppd tables are fitted on strips of 1 um" in done.stderr
    assert not (tmp_path / "point.json").exists()


@pytest.mark.parametrize("text, message", [(None, "no such design point"), ("{", "not valid JSON"),
                                           ("{}", "design: missing")])
def test_predict_refuses_a_bad_point(tmp_path, text, message):
    path = tmp_path / "point.json"
    if text is not None:
        path.write_text(text)
    done = run("predict", str(path), "--out", str(tmp_path / "rows.csv"))
    assert done.returncode == 1
    assert message in done.stderr


@pytest.mark.parametrize("group, key, value", [("pair", "w", "wide"), ("pair", "current", None), ("output_n", "w", 0)])
def test_predict_refuses_a_garbled_device(tmp_path, point, group, key, value):
    changed = json.loads(json.dumps(point))
    if value is None:
        del changed["devices"][group][key]
    else:
        changed["devices"][group][key] = value
    path = tmp_path / "point.json"
    path.write_text(json.dumps(changed))
    done = run("predict", str(path), "--out", str(tmp_path / "rows.csv"), "--jobs", "1")
    assert done.returncode == 1
    assert "garbled design point" in done.stderr
    assert not (tmp_path / "rows.csv").exists()


def test_predict_refuses_a_point_with_the_old_wiring_keys(tmp_path, point):
    changed = json.loads(json.dumps(point))
    wiring = changed["design"]["sizing"]
    for node in ("bp", "bn", "cp", "cn"):
        del wiring[f"wiring_{node}"]
    wiring["wiring_b"], wiring["wiring_c"] = 20e-15, 20e-15
    path = tmp_path / "point.json"
    path.write_text(json.dumps(changed))
    done = run("predict", str(path), "--out", str(tmp_path / "rows.csv"), "--jobs", "1")
    print(done.stderr)
    assert done.returncode == 1
    assert "garbled design point (KeyError: 'wiring_" in done.stderr
    assert not (tmp_path / "rows.csv").exists()


@pytest.mark.parametrize("section, key, value, message", [
    ("cmfb", None, None, "cmfb: missing"), ("bias", None, None, "bias: missing"),
    ("cmfb", "resistor", None, "garbled design point"), ("bias", "devices", {}, "garbled design point"),
])
def test_predict_refuses_a_point_without_its_cmfb_or_bias(tmp_path, point, section, key, value, message):
    changed = json.loads(json.dumps(point))
    if key is None:
        del changed[section]
    elif value is None:
        del changed[section][key]
    else:
        changed[section][key] = value
    path = tmp_path / "point.json"
    path.write_text(json.dumps(changed))
    done = run("predict", str(path), "--out", str(tmp_path / "rows.csv"), "--jobs", "1")
    print(done.stderr)
    assert done.returncode == 1
    assert message in done.stderr
    assert not (tmp_path / "rows.csv").exists()


def test_unknown_sizing_corner(tables):
    values = design.load(REFERENCE)
    values["sizing"]["corner"] = "tt_3v3_m40"
    with pytest.raises(sizing.SizingError, match="sizing.corner"):
        sizing.size_design(values, tables, log=lambda line: None)


def test_study_has_21_corners():
    names = [corner.name for corner in corners.study()]
    print(names)
    assert len(set(names)) == 21
    assert {"tt_3v3_27", "ss_3v0_125", "ff_3v6_m40", "sf_3v0_125", "fs_3v6_m40"} <= set(names)
    assert corners.find("ss_3v0_125").passive == "wcs"
    assert corners.find("ff_3v6_m40").passive == "bcs"


def test_predict_covers_every_binding_row(tmp_path, point):
    path = tmp_path / "point.json"
    path.write_text(json.dumps(point))
    done = run("predict", str(path), "--out", str(tmp_path / "rows.csv"), "--jobs", str(JOBS))
    assert done.returncode == 0
    assert "limit: not predicted, left to the benches" not in done.stdout


# headroom, fingers, sizes on the grid and C_A units

def test_headroom_picks_the_least_in_both_orders():
    points = {"pair": {"vds": 2.0, "vdsat": 0.2}, "cascode_p": {"vds": 0.30, "vdsat": 0.2}}
    for order in (points, dict(reversed(list(points.items())))):
        least, device = sizing.headroom(order)
        print(least, device)
        assert (least, device) == (pytest.approx(0.1), "MXp")


@pytest.mark.parametrize("points", [{}, {"pair": {"vds": 2.0}}, {"pair": {"vds": float("nan"), "vdsat": 0.2}},
                                    {"pair": {"vds": "2", "vdsat": 0.2}}])
def test_headroom_refuses_a_missing_or_garbled_point(points):
    with pytest.raises(sizing.SizingError):
        sizing.headroom(points)


def test_tail_below_the_tables_is_refused(tables):
    values = design.load(REFERENCE)
    values["sizing"]["vcm"] = 0.3
    with pytest.raises(sizing.SizingError, match="across its tail"):
        sizing.operating_points(tables, values, corners.find("ss_3v0_m40"))


@pytest.mark.parametrize("width, finger_max, multiple, count, finger", [
    (10.0, 5.0, 1, 2, 5.0), (10.005, 5.0, 1, 3, 3.34), (278.88, 5.0, 4, 56, 4.98), (1.0, 5.0, 4, 4, 0.25),
    (4.935, 5.0, 1, 1, 4.94), (335.58, 5.0, 4, 68, 4.94), (335.5, 5.0, 4, 68, 4.93)])
def test_fingers(width, finger_max, multiple, count, finger):
    found = sizing.fingers(width, finger_max, multiple)
    print(width, found)
    assert found == (count, pytest.approx(finger))
    assert kit.on_size_grid(found[1])


# a half step rounds up, as Magic's generators round it
@pytest.mark.parametrize("value, snapped", [
    (4.935, 4.94), (4.925, 4.93), (0.005, 0.01), (23.865, 23.87), (22.305, 22.31), (56.155, 56.16),
    (4.9349, 4.93), (4.9351, 4.94), (4.94, 4.94), (7.3, 7.3), (10.005 / 3, 3.34)])
def test_snap_size_rounds_halves_up(value, snapped):
    found = kit.snap_size(value)
    print(f"{value!r} um -> {found!r} um")
    assert found == pytest.approx(snapped, abs=1e-9)
    assert kit.on_size_grid(found)


@pytest.mark.parametrize("value, on_grid", [(4.94, True), (4.935, False), (56.15, True), (56.155, False),
                                            (0.01, True), (0.005, False), (19.200000000000003, True)])
def test_on_size_grid(value, on_grid):
    assert kit.on_size_grid(value) is on_grid


def test_drawn_finger_of_4_935_um_is_snapped_to_4_94_um():
    values = design.load(REFERENCE)
    w = {group: 100.0 for group in values["groups"]}
    w["pair"] = 68 * 4.935
    devices = sizing.draw_devices(values, w, {group: 1e-4 for group in w})
    pair = devices["pair"]
    print(f"M1: {pair['fingers']} x {pair['finger_w']} um, W {pair['w']} um for {pair['sized_w']:.3f} um")
    assert (pair["fingers"], pair["finger_w"]) == (68, pytest.approx(4.94))
    assert pair["w"] == pytest.approx(68 * 4.94)


def test_drawn_rppd_length_lands_on_the_grid():
    values = design.load(REFERENCE)
    w = {group: 40.0 for group in ("sense", "cmfb_sink", "cmfb_load", "cmfb_cascode")}
    source = {"control_fingers": 28, "finger_w": 4.92}
    drawn = sizing.draw_cmfb(values, w, {group: 1e-4 for group in w}, 56.155, source)
    resistor = drawn["resistor"]
    print(f"R_S: {resistor['squares']} squares of {resistor['w']} um, drawn {resistor['l']} um long")
    assert resistor["l"] == pytest.approx(56.16)
    assert kit.on_size_grid(resistor["l"])


def test_every_drawn_size_of_the_point_is_on_the_grid(point):
    devices = list(point["devices"].values()) + list(point["cmfb"]["devices"].values()) \
        + list(point["bias"]["devices"].values())
    sizes = {f"{device['name']}.{key}": device[key] for device in devices for key in ("l", "finger_w")}
    sizes.update({f"{name}.{key}": point["compensation"][name][key] for name in ("c_n", "c_in")
                  for key in ("unit_w", "unit_l")})
    sizes.update({f"ota_ca.{key}": point["ota_ca"][key] for key in ("unit_w", "unit_l", "dummy_width")})
    sizes["R_S.l"] = point["cmfb"]["resistor"]["l"]
    drawn = point["network"]["drawn"]
    for name in ("r1", "r2"):
        sizes[f"{name}.l"] = drawn[f"{name}_squares"] * drawn["resistor_width"]
    off = {name: value for name, value in sizes.items() if not kit.on_size_grid(value)}
    print(f"{len(sizes)} sizes, off the grid: {off}")
    assert off == {}


def test_bias_and_cmfb_devices_have_even_finger_counts(point):
    devices = dict(point["bias"]["devices"])
    devices.update({device["name"]: device for device in point["cmfb"]["devices"].values()})
    odd = {name: device["fingers"] for name, device in devices.items() if device["fingers"] % 2}
    print(f"{len(devices)} devices, odd finger counts: {odd}")
    assert odd == {}


def test_mim_unit_side_lands_on_the_grid(tables):
    # a capacitance whose exact side is 23.865 um, the C_N unit of the point before the grid
    typ = tables.passive("typ", 27)
    exact = 23.865
    capacitance = typ["carea"] * exact**2 + typ["cperim"] * 4 * exact
    side = sizing.unit_side(capacitance, 1, typ)
    print(f"{capacitance * 1e12:.5f} pF: side {side} um")
    assert side == pytest.approx(23.87)
    assert kit.on_size_grid(side)


def test_device_under_one_finger_is_refused():
    values = design.load(REFERENCE)
    w = {group: 100.0 for group in values["groups"]}
    w["output_n"] = 0.25
    with pytest.raises(sizing.SizingError, match="MOn"):
        sizing.draw_devices(values, w, {group: 1e-4 for group in w})


def test_unit_side_by_hand(tables):
    typ = tables.passive("typ", 27)
    side = sizing.unit_side(0.4e-12, 4, typ)
    hand = 4 * (typ["carea"] * side**2 + typ["cperim"] * 4 * side)
    print(f"side {side} um gives {hand * 1e15:.2f} fF for 400 fF")
    assert hand == pytest.approx(0.4e-12, rel=2e-3)


@pytest.mark.parametrize("c_a, message", [(10.85e-12, "above the largest"), (10.83e-12, None),
                                           (50.0e-15, "below the smallest"), (51.0e-15, None)])
def test_ca_units_just_past_the_kit_range(predicted, c_a, message):
    _, context = predicted
    if message is None:
        found = sizing.ca_layout(context, c_a)
        print(f"{c_a * 1e12:.4f} pF: units of {found['unit_w']} um")
        assert 2.0 <= found["unit_w"] <= 30.0
        return
    with pytest.raises(sizing.SizingError, match=message):
        sizing.ca_layout(context, c_a)


# neutralising and input capacitors

def test_compensation_capacitors_by_hand(point, predicted):
    _, context = predicted
    design = point["design"]
    pair = context.points[design["sizing"]["corner"]]["pair"]
    expected = design["compensation"]["neutralise"] * (pair["cdg"] + pair["cgdo"]) * point["devices"]["pair"]["w"]
    c_in, c_n = sizing.compensation_at(context, point["compensation"], "tt_3v3_27")
    print(f"C_N {c_n * 1e12:.4f} pF against {expected * 1e12:.4f} pF by hand, C_IN {c_in * 1e12:.4f} pF against "
          f"{design['compensation']['c_in'] * 1e12:.4f} pF")
    assert c_n == pytest.approx(expected, rel=0.01)
    assert c_in == pytest.approx(design["compensation"]["c_in"], rel=0.01)

    # the network sees both at each input, and in common mode only C_N and the pair's gate to drain and bulk
    w_pair = point["devices"]["pair"]["w"]
    typical = context.points["tt_3v3_27"]["pair"]
    comp = point["compensation"]
    assert sizing.input_capacitance(context, comp, "tt_3v3_27", w_pair) == pytest.approx(
        typical["cgg"] * w_pair + c_in + c_n)
    assert sizing.input_capacitance(context, comp, "tt_3v3_27", w_pair, common=True) == pytest.approx(
        (typical["cgg"] - typical["cgs"]) * w_pair + c_n)


@pytest.mark.parametrize("fingers, share, ratio, drawn", [
    (47, 0.75, 1.0, 36),  # 35 lies nearest the share, but its load would be 36
    (43, 0.75, 1.0, 32),
    (37, 0.75, 1.0, 28),
    (45, 0.74, 1.0, 34),  # 33.3 is nearer 34 than 32
    (45, 0.72, 1.0, 32),  # 32.4 is nearer 32 than 34
    (47, 0.75, 0.5, 35),  # at half the ratio every count gives an even load
    (2, 0.75, 1.0, 1),  # no even count below all the fingers, so the nearest count stands
])
def test_control_fingers_give_an_even_load(fingers, share, ratio, drawn):
    design = {"cmfb": {"share": share, "ratio": ratio}}
    assert sizing.control_fingers(design, fingers) == drawn
