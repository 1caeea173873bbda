"""Design file checks."""

import subprocess
import sys
from pathlib import Path

import pytest

from sawless_sizer import design

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "designs" / "rauch_2m.toml"


def edited(tmp_path, old, new):
    text = REFERENCE.read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


def test_reference_design_loads():
    point = design.load(REFERENCE)
    assert point["ota_pair"]["finger_w"] == pytest.approx(6.25)
    assert point["ota_ca"]["units"] == 4


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(design.DesignError, match="absent.toml: no such design file"):
        design.load(path)


def test_garbled_toml(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("kit = \"ihp-sg13g2\"\n[ota_pair\nw = 50\n")
    with pytest.raises(design.DesignError, match="garbled.toml: not valid TOML"):
        design.load(path)


@pytest.mark.parametrize(
    "old, new, key",
    [
        ("w = 50.0", "w = -50.0", "ota_pair.w"),
        ("w = 50.0", "w = 50.002", "ota_pair.w"),
        ("l = 2.0", "l = 0.3", "ota_pair.l"),
        ("w = 50.0", 'w = "wide"', "ota_pair.w"),
        ("fingers = 8", "fingers = 7", "ota_pair.fingers"),
        ("unit_w = 9.4", "unit_w = 31.0", "ota_ca.unit_w"),
        ("unit_l = 9.4", "unit_l = 9.401", "ota_ca.unit_l"),
        ("units = 4", "units = 6", "ota_ca.units"),
        ("dummy_width = 3.0", "dummy_width = 1.5", "ota_ca.dummy_width"),
        ("dummy_width = 3.0", "dummy_width = 1.995", "ota_ca.dummy_width"),
        ("unit_w = 9.4", "unit_w = 30.005", "ota_ca.unit_w"),
        ("l = 2.0", "l = 0.445", "ota_pair.l"),
        ("w = 50.0", "w = 2.36", "ota_pair.fingers"),
        ('device = "sg13_hv_nmos"', 'device = "sg13_hv_nfet"', "ota_pair.device"),
        ('device = "cap_cmim"', 'device = "sg13_hv_nmos"', "ota_ca.device"),
        ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit"),
    ],
)
def test_bad_value_names_file_and_key(tmp_path, old, new, key):
    path = edited(tmp_path, old, new)
    with pytest.raises(design.DesignError) as caught:
        design.load(path)
    message = str(caught.value)
    print(message)
    assert message.startswith(f"{path}: {key}: ")


@pytest.mark.parametrize(
    "old, new",
    [
        ("dummy_width = 3.0", "dummy_width = 2.0"),
        ("unit_w = 9.4", "unit_w = 30.0"),
        ("l = 2.0", "l = 0.45"),
        ("w = 50.0", "w = 2.4"),
    ],
)
def test_values_at_the_limits_load(tmp_path, old, new):
    design.load(edited(tmp_path, old, new))


def test_missing_key(tmp_path):
    path = edited(tmp_path, "l = 2.0\n", "")
    with pytest.raises(design.DesignError, match="ota_pair.l: missing"):
        design.load(path)


def test_command_fails_on_a_bad_design(tmp_path):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    done = subprocess.run([sys.executable, "-m", "sawless_sizer.cli", "netlist", str(path), "--out", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "kit: unknown kit 'nokit'" in done.stderr
    assert not (tmp_path / "ota_pair.spice").exists()
