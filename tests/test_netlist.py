"""Netlists against the built layout scripts."""

import re
from pathlib import Path

import pytest

from sawless_sizer import design, netlist

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "rauch_2m.toml"


def subckt_ports(text, cell):
    found = re.search(rf"^\.subckt {cell} (.+)$", text, re.M)
    assert found, f"no .subckt {cell}"
    return found.group(1).split()


def script_ports(path):
    pins = re.findall(r"^pin (\S+) \S+ (\d+) ", path.read_text(), re.M)
    return [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]


@pytest.mark.parametrize("cell", sorted(netlist.PORTS))
def test_port_order_matches_layout_labels(cell):
    script = ROOT / "build" / "layout" / f"{cell}.tcl"
    assert script.exists(), f"{script} is missing, run make first"
    text = netlist.render(cell, design.load(DESIGN), "designs/rauch_2m.toml")
    print(f"{cell}: {subckt_ports(text, cell)}")
    assert subckt_ports(text, cell) == script_ports(script)


@pytest.mark.parametrize("cell", sorted(netlist.PORTS))
def test_committed_view_is_current(cell):
    text = netlist.render(cell, design.load(DESIGN), "designs/rauch_2m.toml")
    assert (ROOT / "views" / f"{cell}.spice").read_text() == text


def test_pair_sizes_add_up():
    point = design.load(DESIGN)
    text = netlist.render("ota_pair", point, "designs/rauch_2m.toml")
    for device in ("XM1a", "XM1b"):
        found = re.search(rf"^{device} .* w=([\d.]+)u l=([\d.]+)u ng=1 m=(\d+)$", text, re.M)
        assert float(found.group(1)) * int(found.group(3)) == pytest.approx(point["ota_pair"]["w"])
    assert re.search(r"^XMD vss vss vss vss .* m=4$", text, re.M)


def test_capacitor_plates():
    text = netlist.render("ota_ca", design.load(DESIGN), "designs/rauch_2m.toml")

    # top plate first, on the cascode source
    assert re.findall(r"^XCA\d (\S+) (\S+) ", text, re.M) == [("bpp", "outp"), ("bnp", "outp"), ("bpn", "outn"), ("bnn", "outn")]
    # narrow dummies beside the rows, along them and at the corners
    dummies = re.findall(r"^XCD(\w+) vss vss cap_cmim w=([\d.]+)u l=([\d.]+)u m=(\d+)$", text, re.M)
    assert dummies == [("side", "3.0", "9.4", "4"), ("edge", "9.4", "3.0", "16"), ("corner", "3.0", "3.0", "4")]
