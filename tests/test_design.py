"""Design file and design point checks."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from sawless_sizer import design

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "designs" / "rauch_2m.toml"
POINT = ROOT / "tests" / "cases" / "rauch_2m_point.json"


def edited(tmp_path, old, new):
    text = REFERENCE.read_text()
    assert text.count(old) == 1, f"{old!r} is not a single place in {REFERENCE.name}"
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


def edited_point(tmp_path, section, key, value):
    data = json.loads(POINT.read_text())
    target = data
    for part in section.split(".") if section else ():
        target = target[part]
    assert key in target, f"{section}.{key} is not in {POINT.name}"
    if value is None:
        del target[key]
    else:
        target[key] = value
    path = tmp_path / "edited.json"
    with path.open("w") as handle:
        json.dump(data, handle, indent=1)
    return path


def refused(load, path):
    with pytest.raises(design.DesignError) as caught:
        load(path)
    message = str(caught.value)
    print(message)
    return message


# design file

def test_reference_design_loads():
    values = design.load(REFERENCE)
    assert values["name"] == "rauch_2m"
    assert values["kit"] == "ihp-sg13g2"
    assert values["limits"] == "signoff/rauch_lpf.limits.toml"
    assert values["targets"]["pm_deg"] == 63.0
    assert values["network"]["q"] == pytest.approx(0.7071)
    assert values["sizing"]["corner"] == "ss_3v0_125"
    assert values["groups"]["pair"] == {"device": "sg13_hv_nmos", "l": 2.0, "gm_id": 12.0}
    assert values["groups"]["battery_p"]["share"] == 0.5
    assert values["layout"]["ca_units"] == 4
    assert values["layout"]["pair_rows"] == 2


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    assert refused(design.load, path) == f"{path}: no such design file"


def test_segments_default_to_one_strip(tmp_path):
    path = edited(tmp_path, "r1_segments = 1\nr2_segments = 1\n", "")
    values = design.load(path)
    print(f"without the keys: R1 in {values['network']['r1_segments']}, R2 in {values['network']['r2_segments']} strips")
    assert (values["network"]["r1_segments"], values["network"]["r2_segments"]) == (1, 1)


def test_garbled_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("kit = \"ihp-sg13g2\"\n[targets\npm_deg = 63.0\n")
    assert refused(design.load, path).startswith(f"{path}: not valid TOML")


@pytest.mark.parametrize(
    "old, new, key",
    [
        # top level
        ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit"),
        ('kit = "ihp-sg13g2"\n', "", "kit"),
        ('limits = "signoff/rauch_lpf.limits.toml"\n', "", "limits"),
        ('limits = "signoff/rauch_lpf.limits.toml"', "limits = 1", "limits"),
        # targets
        ("pm_deg = 63.0", "pm_deg = 90.5", "targets.pm_deg"),
        ("pm_deg = 63.0", "pm_deg = 0.0", "targets.pm_deg"),
        ("gm_db = 13.0", "gm_db = 40.5", "targets.gm_db"),
        ("loop_gain_db = 22.0", "loop_gain_db = 60.5", "targets.loop_gain_db"),
        ("noise_nv = 12.0", "noise_nv = 0.0", "targets.noise_nv"),
        ("noise_nv = 12.0", 'noise_nv = "12"', "targets.noise_nv"),
        ("supply_ma = 2.3", "supply_ma = -2.3", "targets.supply_ma"),
        ("ca_over_cp = 1.5", "ca_over_cp = 1.0", "targets.ca_over_cp"),
        ("f0_min_mhz = 1.45", "f0_min_mhz = 2.75", "targets.f0_min_mhz"),
        ("f0_min_mhz = 1.45", "f0_min_mhz = 2.7", "targets.f0_min_mhz"),
        # margins
        ("[margins]\npm_deg = 4.0", "[margins]\npm_deg = 30.5", "margins.pm_deg"),
        ("[margins]\npm_deg = 4.0", "[margins]\npm_deg = -0.5", "margins.pm_deg"),
        ("offset_mv = 0.1", "offset_mv = 1.05", "margins.offset_mv"),
        # network
        ("q = 0.7071", "q = 0.5", "network.q"),
        ("q = 0.7071", "q = 2.05", "network.q"),
        ("f0 = 2.0e6", "f0 = 0.0", "network.f0"),
        ("r2 = 5000.0", 'r2 = "5k"', "network.r2"),
        # sizing choices
        ("vcm = 0.5", "vcm = 0.3", "sizing.vcm"),
        ("vcm = 0.5", "vcm = 0.75", "sizing.vcm"),
        ("source_margin = 0.15", "source_margin = 1.05", "sizing.source_margin"),
        ("drive_vpp = 1.0", "drive_vpp = 4.5", "sizing.drive_vpp"),
        ("wiring_bp = 360.0e-15", "wiring_bp = -1.0e-15", "sizing.wiring_bp"),
        ("wiring_bn = 120.0e-15", "wiring_bn = -1.0e-15", "sizing.wiring_bn"),
        ("wiring_cp = 40.0e-15", "wiring_cp = -1.0e-15", "sizing.wiring_cp"),
        ("wiring_cn = 45.0e-15", "wiring_cn = -1.0e-15", "sizing.wiring_cn"),
        ("wiring_bp = 360.0e-15", "wiring_bp = 1.001e-12", "sizing.wiring_bp"),
        ("wiring_bn = 120.0e-15", "wiring_bn = 1.001e-12", "sizing.wiring_bn"),
        ("wiring_cp = 40.0e-15", "wiring_cp = 1.001e-12", "sizing.wiring_cp"),
        ("wiring_cn = 45.0e-15", "wiring_cn = 1.001e-12", "sizing.wiring_cn"),
        ("wiring_cn = 45.0e-15", 'wiring_cn = "40f"', "sizing.wiring_cn"),
        ('corner = "ss_3v0_125"\n', "", "sizing.corner"),
        ('corner = "ss_3v0_125"', "corner = 125", "sizing.corner"),
        ('corner = "ss_3v0_125"', 'corner = "tt_3v3_m40"', "sizing.corner"),
        ("ca_dummy_width = 3.0", "ca_dummy_width = 2.002", "layout.ca_dummy_width"),
        ("ca_dummy_width = 3.0", "ca_dummy_width = 2.005", "layout.ca_dummy_width"),
        ("resistor_width = 1.0", "resistor_width = 1.005", "layout.resistor_width"),
        ("resistor_step = 0.05", "resistor_step = 0.005", "layout.resistor_step"),
        ("[battery_n]\nl = 0.5\ngm_id = 6.0", "[battery_n]\nl = 0.5\ngm_id = 6.0\nshare = 0.5", "battery_n.share"),
        # device groups
        ("[pair]\nl = 2.0", "[pair]\nl = 2.5", "pair.l"),
        ("[pair]\nl = 2.0", "[pair]\nl = -2.0", "pair.l"),
        ("[output_n]\nl = 0.45", "[output_n]\nl = 0.4", "output_n.l"),
        ("[pair]\nl = 2.0\ngm_id = 12.0", "[pair]\nl = 2.0\ngm_id = 2.95", "pair.gm_id"),
        ("[cascode_n]\nl = 0.5\ngm_id = 12.0", "[cascode_n]\nl = 0.5\ngm_id = 25.5", "cascode_n.gm_id"),
        ("[tail]\nl = 2.0\ngm_id = 8.0", "[tail]\nl = 2.0\ngm_id = true", "tail.gm_id"),
        ("gm_id = 6.0\nshare = 0.5", "gm_id = 6.0\nshare = 0.96", "battery_p.share"),
        ("gm_id = 6.0\nshare = 0.5\n", "gm_id = 6.0\n", "battery_p.share"),
        ("[sense]\nl = 1.0", "[sense]\nl = 1.2", "sense.l"),
        ("[cmfb]\nshare = 0.73", "[cmfb]\nshare = 0.0", "cmfb.share"),
        ("[cmfb]\nshare = 0.73", "[cmfb]\nshare = 0.955", "cmfb.share"),
        ("ratio = 1.0", "ratio = 10.5", "cmfb.ratio"),
        ("ratio = 1.0", 'ratio = "1"', "cmfb.ratio"),
        ("iref = 10.0e-6", "iref = 0.0", "bias.iref"),
        ("branch = 10.0e-6", "branch = 1.5e-3", "bias.branch"),
        ("diode_l = 5.0", "diode_l = 4.0", "bias.diode_l"),
        ("cm_gain_ratio = 0.5", "cm_gain_ratio = 1.05", "targets.cm_gain_ratio"),
        ("headroom_mv = 50.0", "headroom_mv = 0.0", "targets.headroom_mv"),
        # compensation
        ("split_n = 0.5", "split_n = 0.05", "compensation.split_n"),
        ("split_n = 0.5", "split_n = 0.955", "compensation.split_n"),
        ("c_in = 6.0e-12", "c_in = 0.0", "compensation.c_in"),
        ("c_in = 6.0e-12", "c_in = 2.1e-11", "compensation.c_in"),
        ("neutralise = 1.6", "neutralise = 0.0", "compensation.neutralise"),
        ("neutralise = 1.6", "neutralise = 2.01", "compensation.neutralise"),
        # layout choices
        ("finger_max = 5.0", "finger_max = 50.5", "layout.finger_max"),
        ("ca_dummy_width = 3.0", "ca_dummy_width = 1.995", "layout.ca_dummy_width"),
        ("c1_unit = 28.64", "c1_unit = 30.5", "layout.c1_unit"),
        # series strips of the network resistors
        ("r1_segments = 1", "r1_segments = 0", "network.r1_segments"),
        ("r2_segments = 1", "r2_segments = 9", "network.r2_segments"),
        ("r2_segments = 1", 'r2_segments = "two"', "network.r2_segments"),
        ("r2_segments = 1", "r2_segments = 2.0", "network.r2_segments"),
        ("r1_segments = 1", "r1_segments = true", "network.r1_segments"),
        ("resistor_step = 0.05", "resistor_step = 0.0", "layout.resistor_step"),
        ("ca_units = 4", "ca_units = 6", "layout.ca_units"),
        ("ca_units = 4", "ca_units = 0", "layout.ca_units"),
        ("pair_rows = 2", "pair_rows = 3", "layout.pair_rows"),
        ("pair_rows = 2", "pair_rows = 2.0", "layout.pair_rows"),
    ],
)
def test_bad_value_names_file_and_key(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    assert refused(design.load, path).startswith(f"{path}: {key}: ")


@pytest.mark.parametrize(
    "old, new",
    [
        ("pm_deg = 63.0", "pm_deg = 90.0"),
        ("gm_db = 13.0", "gm_db = 40.0"),
        ("[margins]\npm_deg = 4.0", "[margins]\npm_deg = 0.0"),
        ("[margins]\npm_deg = 4.0", "[margins]\npm_deg = 30.0"),
        ("offset_mv = 0.1", "offset_mv = 1.0"),
        ("q = 0.7071", "q = 2.0"),
        ("vcm = 0.5", "vcm = 0.7"),
        ("wiring_bp = 360.0e-15", "wiring_bp = 0.0"),
        ("wiring_bn = 120.0e-15", "wiring_bn = 1.0e-12"),
        ("wiring_cp = 40.0e-15", "wiring_cp = 1.0e-12"),
        ("wiring_cn = 45.0e-15", "wiring_cn = 0.0"),
        ("[pair]\nl = 2.0", "[pair]\nl = 5.0"),
        ("[output_n]\nl = 0.45", "[output_n]\nl = 0.5"),
        ("[pair]\nl = 2.0\ngm_id = 12.0", "[pair]\nl = 2.0\ngm_id = 3.0"),
        ("[cascode_n]\nl = 0.5\ngm_id = 12.0", "[cascode_n]\nl = 0.5\ngm_id = 25.0"),
        ("gm_id = 6.0\nshare = 0.5", "gm_id = 6.0\nshare = 0.95"),
        ("[cmfb]\nshare = 0.73", "[cmfb]\nshare = 0.95"),
        ("ratio = 1.0", "ratio = 10.0"),
        ("split_n = 0.5", "split_n = 0.95"),
        ("finger_max = 5.0", "finger_max = 50.0"),
        ("ca_dummy_width = 3.0", "ca_dummy_width = 2.0"),
        ("ca_dummy_width = 3.0", "ca_dummy_width = 30.0"),
        ("r2_segments = 1", "r2_segments = 8"),
        ("resistor_step = 0.05", "resistor_step = 1.0"),
        ("resistor_step = 0.05", "resistor_step = 0.01"),
        ("ca_units = 4", "ca_units = 8"),
        ("pair_rows = 2", "pair_rows = 4"),
    ],
)
def test_values_at_the_limits_load(tmp_path, old, new):
    design.load(edited(tmp_path, old, new))


@pytest.mark.parametrize(
    "old, new, key",
    [
        ("supply_ma = 2.3\n", "", "targets.supply_ma"),
        ("r2 = 5000.0\n", "", "network.r2"),
        ("[pair]\nl = 2.0\n", "[pair]\n", "pair.l"),
        ("[tail]\nl = 2.0\ngm_id = 8.0\n", "[tail]\nl = 2.0\n", "tail.gm_id"),
        ("swing_vpp = 2.2\n", "", "targets.swing_vpp"),
        ("branch = 10.0e-6\n", "", "bias.branch"),
        ("resistor_width = 1.0\n", "", "layout.resistor_width"),
        ("wiring_bn = 120.0e-15\n", "", "sizing.wiring_bn"),
        ("wiring_cp = 40.0e-15\n", "", "sizing.wiring_cp"),
    ],
)
def test_missing_key(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    assert refused(design.load, path) == f"{path}: {key}: missing"


def test_old_wiring_keys_are_refused(tmp_path):
    old = "wiring_bp = 360.0e-15\nwiring_bn = 120.0e-15\nwiring_cp = 40.0e-15\nwiring_cn = 45.0e-15\n"
    path = edited(tmp_path, old, "wiring_b = 350.0e-15\nwiring_c = 40.0e-15\n")
    assert refused(design.load, path) == f"{path}: sizing.wiring_bp: missing"


@pytest.mark.parametrize(
    "old, section",
    [
        ("[compensation]\nsplit_n = 0.5\n", "compensation"),
        ("[tail]\nl = 2.0\ngm_id = 8.0\n", "tail"),
        ("[cmfb]\nshare = 0.73\nratio = 1.0\n", "cmfb"),
        ("[bias]\niref = 10.0e-6\nbranch = 10.0e-6\n", "bias"),
        ("[sense]\nl = 1.0\ngm_id = 8.0\n", "sense"),
    ],
)
def test_missing_table(tmp_path, old, section):
    path = edited(tmp_path, old, "")
    assert refused(design.load, path).startswith(f"{path}: {section}: missing table")


# design point

def test_committed_point_loads():
    point = design.load_point(POINT)
    assert point["kit"] == "ihp-sg13g2"
    assert point["ota_pair"]["fingers"] == 76
    assert point["ota_pair"]["rows"] == 2
    assert point["ota_pair"]["finger_w"] == pytest.approx(4.93)
    assert point["ota_ca"]["unit_w"] == pytest.approx(7.64)
    assert point["ota_ca"]["units"] == 4
    assert (point["network"]["r1_segments"], point["network"]["r2_segments"]) == (1, 1)


def test_missing_point(tmp_path):
    path = tmp_path / "absent.json"
    assert refused(design.load_point, path).startswith(f"{path}: no such design point")


def test_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"kit": "ihp-sg13g2", "ota_pair": {"w": 278.88,\n')
    assert refused(design.load_point, path).startswith(f"{path}: not valid JSON")


@pytest.mark.parametrize(
    "section, key, value, named",
    [
        ("ota_pair", "w", -278.88, "ota_pair.w"),
        ("ota_pair", "w", 278.882, "ota_pair.w"),
        ("ota_pair", "w", "wide", "ota_pair.w"),
        ("ota_pair", "l", 0.3, "ota_pair.l"),
        ("ota_pair", "l", 0.445, "ota_pair.l"),
        ("ota_pair", "fingers", 53, "ota_pair.fingers"),
        ("ota_pair", "w", 16.52, "ota_pair.fingers"),
        ("ota_pair", "w", 76 * 0.29, "ota_pair.fingers"),
        ("ota_pair", "device", "sg13_hv_nfet", "ota_pair.device"),
        ("ota_ca", "unit_w", 31.0, "ota_ca.unit_w"),
        ("ota_ca", "unit_w", 30.005, "ota_ca.unit_w"),
        ("ota_ca", "unit_l", 9.401, "ota_ca.unit_l"),
        ("ota_ca", "units", 6, "ota_ca.units"),
        ("ota_ca", "dummy_width", 1.5, "ota_ca.dummy_width"),
        ("ota_ca", "dummy_width", 1.995, "ota_ca.dummy_width"),
        ("ota_ca", "device", "sg13_hv_nmos", "ota_ca.device"),
        (None, "kit", "nokit", "kit"),
        # drawn sizes half a step off the 10 nm grid
        ("ota_pair", "w", 76 * 4.935, "ota_pair.fingers"),
        ("devices.pair", "finger_w", 4.935, "devices.pair.finger_w"),
        ("devices.output_n", "l", 0.455, "devices.output_n.l"),
        ("cmfb.devices.cmfb_cascode", "finger_w", 4.995, "cmfb.devices.cmfb_cascode.finger_w"),
        ("bias.devices.MR8", "finger_w", 2.425, "bias.devices.MR8.finger_w"),
        ("ota_ca", "unit_w", 7.295, "ota_ca.unit_w"),
        ("compensation.c_n", "unit_w", 23.865, "compensation.c_n.unit_w"),
        ("compensation.c_in", "unit_l", 22.305, "compensation.c_in.unit_l"),
        ("network.drawn", "c2_unit", [6.005, 6.0], "network.drawn.c2_unit"),
        ("cmfb.resistor", "l", 56.155, "cmfb.resistor.l"),
        ("network.drawn", "r2_squares", 19.205, "network.drawn.r2_squares"),
        # series strips: past either bound, garbled, and a split that leaves a strip off the grid
        ("network.drawn", "r2_segments", 0, "network.drawn.r2_segments"),
        ("network.drawn", "r2_segments", 9, "network.drawn.r2_segments"),
        ("network.drawn", "r1_segments", "one", "network.drawn.r1_segments"),
        ("network.drawn", "r1_segments", 1.0, "network.drawn.r1_segments"),
        ("network.drawn", "r1_segments", None, "network.drawn.r1_segments"),
        ("network.drawn", "r1_segments", 8, "network.drawn.r1_squares"),
    ],
)
def test_bad_point_names_file_and_key(tmp_path, section, key, value, named):
    path = edited_point(tmp_path, section, key, value)
    assert refused(design.load_point, path).startswith(f"{path}: {named}: ")


@pytest.mark.parametrize(
    "section, key, value",
    [
        ("ota_ca", "dummy_width", 2.0),
        ("ota_ca", "unit_w", 30.0),
        ("ota_pair", "l", 0.45),
        ("ota_pair", "w", 22.8),
        # drawn sizes just on the 10 nm grid
        ("ota_pair", "w", 76 * 4.94),
        ("devices.pair", "finger_w", 4.94),
        ("ota_ca", "unit_w", 7.3),
        ("compensation.c_n", "unit_w", 23.87),
        ("network.drawn", "c2_unit", [6.01, 6.0]),
        ("cmfb.resistor", "l", 56.16),
        ("network.drawn", "r2_squares", 19.21),
        ("network.drawn", "r2_segments", 8),
        ("network.drawn", "r2_segments", 1),
    ],
)
def test_point_at_the_limits_loads(tmp_path, section, key, value):
    design.load_point(edited_point(tmp_path, section, key, value))


def test_point_missing_key(tmp_path):
    path = edited_point(tmp_path, "ota_pair", "l", None)
    assert refused(design.load_point, path) == f"{path}: ota_pair.l: missing"


def test_point_missing_table(tmp_path):
    path = edited_point(tmp_path, None, "ota_ca", None)
    assert refused(design.load_point, path).startswith(f"{path}: ota_ca: missing table")


# command line

def test_command_fails_on_a_bad_point(tmp_path):
    path = edited_point(tmp_path, None, "kit", "nokit")
    out = tmp_path / "views"
    done = subprocess.run([sys.executable, "-m", "sawless_sizer.cli", "netlist", str(path), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert f"{path}: kit: unknown kit 'nokit'" in done.stderr
    assert not (out / "ota_pair.spice").exists()
    assert not (out / "ota_ca.spice").exists()
