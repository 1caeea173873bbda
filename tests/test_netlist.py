"""Netlists against the built layout scripts."""

import re
from pathlib import Path

import pytest

from sawless_sizer import design, netlist

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "build" / "design" / "rauch_2m.json"
SOURCE = "build/design/rauch_2m.json"


@pytest.fixture(scope="module")
def point():
    assert POINT.exists(), f"{POINT} is missing, run make first"
    return design.load_point(POINT)


def subckt_ports(text, cell):
    found = re.search(rf"^\.subckt {cell} (.+)$", text, re.M)
    assert found, f"no .subckt {cell}"
    return found.group(1).split()


def script_ports(path):
    pins = re.findall(r"^pin (\S+) \S+ (\d+) ", path.read_text(), re.M)
    return [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]


@pytest.mark.parametrize("cell", sorted(netlist.PORTS))
def test_port_order_matches_layout_labels(cell, point):
    script = ROOT / "build" / "layout" / f"{cell}.tcl"
    assert script.exists(), f"{script} is missing, run make first"
    text = netlist.render(cell, point, SOURCE)
    print(f"{cell}: {subckt_ports(text, cell)}")
    assert subckt_ports(text, cell) == script_ports(script)


@pytest.mark.parametrize("cell", sorted(netlist.PORTS))
def test_committed_view_is_current(cell, point):
    text = netlist.render(cell, point, SOURCE)
    assert (ROOT / "views" / f"{cell}.spice").read_text() == text


def test_pair_sizes_add_up(point):
    pair = point["ota_pair"]
    text = netlist.render("ota_pair", point, SOURCE)
    for device in ("XM1a", "XM1b"):
        found = re.search(rf"^{device} .* w=([\d.]+)u l=([\d.]+)u ng=1 m=(\d+)$", text, re.M)
        assert found, f"no {device}"
        print(f"{device}: {found.group(3)} x {found.group(1)} um")
        assert float(found.group(1)) * int(found.group(3)) == pytest.approx(pair["w"])

    # check one dummy finger at each end of every row
    assert re.search(rf"^XMD vss vss vss vss .* m={2 * pair['rows']}$", text, re.M)


def test_capacitor_plates(point):
    ca = point["ota_ca"]
    text = netlist.render("ota_ca", point, SOURCE)

    # top plate first, on the cascode source
    assert re.findall(r"^XCA\d (\S+) (\S+) ", text, re.M) == [("bpp", "outp"), ("bnp", "outp"), ("bpn", "outn"), ("bnn", "outn")]

    # narrow dummies beside the rows, along them and at the corners
    found = re.findall(r"^XCD(\w+) vss vss cap_cmim w=([\d.]+)u l=([\d.]+)u m=(\d+)$", text, re.M)
    dummies = [(kind, float(w), float(l), int(count)) for kind, w, l, count in found]
    print(f"ota_ca dummies: {dummies}")
    narrow, width, length = ca["dummy_width"], ca["unit_w"], ca["unit_l"]
    columns = 2 * ca["units"]
    assert dummies == [
        ("side", pytest.approx(narrow), pytest.approx(length), 4),
        ("edge", pytest.approx(width), pytest.approx(narrow), 2 * columns),
        ("corner", pytest.approx(narrow), pytest.approx(narrow), 4),
    ]
