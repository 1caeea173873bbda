"""CDL views for the kit's KLayout LVS deck"""

from pathlib import Path

import pytest

from sawless_sizer import design, netlist

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "build" / "design" / "rauch_2m.json"
SOURCE = "build/design/rauch_2m.json"

SPICE = """* demo, written by `sawless-sizer netlist` from point.json; do not edit
.subckt demo a b c vss
XM1 a b c vss sg13_hv_nmos w=4.94u l=2.0u ng=1 m=4
XMP2 b b vdd vdd sg13_hv_pmos w=3.71u l=1.0u ng=1 m=2
XC1 a b cap_cmim w=7.3u l=7.3u m=4
XRS1 a c vss rppd w=1u l=20u b=0 m=1
xpair a b c c c vss ota_pair
.ends demo
"""


def converted(text):
    result = netlist.cdl(text)
    print(result, end="")
    return result.splitlines()


def refused(text):
    with pytest.raises(netlist.NetlistError) as error:
        netlist.cdl(text)
    print(f"refused: {error.value}")
    return str(error.value)


def test_kit_devices_become_elements():
    lines = converted(SPICE)
    assert lines[0] == "* demo, written by `sawless-sizer netlist` from point.json; do not edit"
    assert lines[2:7] == [
        "MM1 a b c vss sg13_hv_nmos w=4.94u l=2.0u ng=1 m=4",
        "MMP2 b b vdd vdd sg13_hv_pmos w=3.71u l=1.0u ng=1 m=2",
        "CC1 a b cap_cmim w=7.3u l=7.3u m=4",
        "RRS1 a c vss rppd w=1u l=20u b=0 m=1",
        "xpair a b c c c vss ota_pair",
    ]
    assert lines[1] == ".subckt demo a b c vss" and lines[-1] == ".ends demo"


def test_unknown_model_is_refused():
    text = SPICE.replace("ota_pair", "nokit_cell")
    assert refused(text) == "line 7: xpair is a nokit_cell, neither a kit device nor a cell"


def test_parameter_before_nets_is_refused():
    text = SPICE.replace("XC1 a b cap_cmim", "XC1 a w=1u b cap_cmim")
    assert refused(text) == "line 5: cannot read instance XC1"


def test_instance_without_nets_is_refused():
    assert refused("XM1 sg13_hv_nmos w=1u\n") == "line 1: cannot read instance XM1"


def test_continuation_line_is_refused():
    text = SPICE.replace(" ng=1 m=4\n", "\n+ ng=1 m=4\n", 1)
    assert refused(text) == "line 4: continuation lines are not converted"


@pytest.fixture(scope="module")
def point():
    assert POINT.exists(), f"{POINT} is missing, run make first"
    return design.load_point(POINT)


@pytest.fixture(scope="module")
def views(point):
    return netlist.cdl_views({cell: netlist.render(cell, point, SOURCE) for cell in netlist.PORTS})


@pytest.mark.parametrize("cell", sorted(netlist.PORTS))
def test_committed_cdl_is_current(cell, views):
    assert (ROOT / "views" / f"{cell}.cdl").read_text() == views[cell]


@pytest.mark.parametrize("cell, held", [
    ("ota_pair", []),
    ("ota_core", ["ota_pair", "ota_ca"]),
    ("ahuja_ota", ["ota_core", "ota_pair", "ota_ca", "ota_cmfb", "ota_bias"]),
    ("rauch_lpf", ["rauch_net", "ahuja_ota", "ota_core", "ota_pair", "ota_ca", "ota_cmfb", "ota_bias"]),
])
def test_cdl_carries_every_cell_it_holds_once(cell, held, views):
    defined = [line.split()[1] for line in views[cell].splitlines() if line.startswith(".subckt")]
    assert defined == [cell, *held]


def test_cell_without_its_subcircuit_is_refused():
    texts = {"ota_core": ".subckt ota_core a b\nxpair a b ota_pair\n.ends ota_core\n"}
    with pytest.raises(netlist.NetlistError, match="ota_core holds ota_pair, which has no netlist"):
        netlist.cdl_views(texts)


@pytest.mark.parametrize("cell", sorted(netlist.PORTS))
def test_cdl_keeps_every_line_of_the_spice_view(cell):
    spice = (ROOT / "views" / f"{cell}.spice").read_text().splitlines()
    cdl = (ROOT / "views" / f"{cell}.cdl").read_text().splitlines()[:len(spice)]
    assert cdl[-1] == spice[-1]
    for old, new in zip(spice, cdl):
        if old != new:
            assert old[0] in "xX" and new[0] in "MCR" and old[1:] == new[1:], f"{old} became {new}"
