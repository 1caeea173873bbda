"""Netlists against the built layout scripts."""

import copy
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sawless_sizer import design, kit, netlist, placement
from sawless_sizer.cli import CELLS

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


def script_ports(path, cell):
    # a cell that holds others draws them first in the same script, so read only its own part
    text = path.read_text()
    text = text[text.rindex(f"load {cell} -force"):]
    pins = re.findall(r"^pin (\S+) \S+ (\d+) ", text, re.M)
    return [name for name, _ in sorted(pins, key=lambda pin: int(pin[1]))]


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_port_order_matches_layout_labels(cell, point):
    script = ROOT / "build" / "layout" / f"{cell}.tcl"
    assert script.exists(), f"{script} is missing, run make first"
    text = netlist.render(cell, point, SOURCE)
    print(f"{cell}: {subckt_ports(text, cell)}")
    assert subckt_ports(text, cell) == script_ports(script, cell)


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


# cells of the whole op-amp and the network

CASE = ROOT / "tests" / "cases" / "rauch_2m_point.json"
ELEMENT = re.compile(r"^([A-Za-z]\S*)\s+(.*)$")


def elements(text):
    """(name, nodes, model) of every element line inside the subcircuit."""
    found = []
    for line in text.splitlines():
        if not line or line.startswith(("*", ".")):
            continue
        name, rest = ELEMENT.match(line).groups()
        words = [word for word in rest.split() if "=" not in word]
        found.append((name, words[:-1], words[-1]))
    return found


@pytest.fixture(scope="module")
def case():
    return design.load_point(CASE)


@pytest.mark.parametrize("cell", sorted(netlist.PORTS))
def test_every_element_is_a_kit_device_or_a_cell(cell, case):
    text = netlist.render(cell, case, SOURCE)
    assert subckt_ports(text, cell) == netlist.PORTS[cell]
    for name, nodes, model in elements(text):
        print(f"{cell}: {name} {model} {' '.join(nodes)}")
        assert name[0] in "Xx", f"{cell}: {name} is not a subcircuit instance, so it is an ideal element"
        assert model in kit.DEVICES or model in netlist.PORTS, f"{cell}: {name} is a {model}"
        if model in netlist.PORTS:
            assert len(nodes) == len(netlist.PORTS[model]), f"{cell}: {name} gives {model} {len(nodes)} nodes"
        elif kit.DEVICES[model]["kind"] == "mos":
            bulk = "vdd" if kit.DEVICES[model]["polarity"] == "p" else "vss"
            assert len(nodes) == 4 and nodes[3] == bulk, f"{cell}: {name} has its bulk on {nodes[3:]}"


def test_core_widths_add_up(case):
    text = netlist.render("ota_core", case, SOURCE)
    widths = {}
    for line in text.splitlines():
        found = re.match(r"^X(M\w+?)([ab]?) .* w=([\d.]+)u l=([\d.]+)u ng=1 m=(\d+)$", line)
        if found:
            name = found.group(1)
            widths[name] = widths.get(name, 0.0) + float(found.group(3)) * int(found.group(5))
    print(f"ota_core widths of both halves: {widths}")
    devices = case["devices"]
    source = devices["source"]
    assert widths["MP3"] + widths["MP3c"] == pytest.approx(2 * source["finger_w"] * source["fingers"])
    assert widths["MP3c"] == pytest.approx(2 * source["finger_w"] * source["control_fingers"])
    for name, group in (("MXp", "cascode_p"), ("MXn", "cascode_n"), ("MN5", "sink"), ("MBp", "battery_p"),
                        ("MBn", "battery_n"), ("MOp", "output_p"), ("MOn", "output_n")):
        assert widths[name] == pytest.approx(2 * devices[group]["finger_w"] * devices[group]["fingers"]), name
    assert widths["M0"] == pytest.approx(devices["tail"]["finger_w"] * devices["tail"]["fingers"])


def test_network_values(case):
    text = netlist.render("rauch_net", case, SOURCE)
    drawn = case["network"]
    r1 = re.search(r"^XR1p xp vgp vss rppd w=([\d.]+)u l=([\d.]+)u", text, re.M)
    r2 = re.search(r"^XR2n xn outn vss rppd w=([\d.]+)u l=([\d.]+)u", text, re.M)
    assert float(r1.group(2)) / float(r1.group(1)) == pytest.approx(drawn["r1_squares"])
    assert float(r2.group(2)) / float(r2.group(1)) == pytest.approx(drawn["r2_squares"])

    # C1 turned both ways between the inputs, C2 with its top plate on the op-amp input
    c1 = re.findall(r"^XC1\w (x\w) (x\w) cap_cmim .* m=(\d+)$", text, re.M)
    print(f"rauch_net C1: {c1}")
    assert {tuple(plates) for *plates, _ in c1} == {("xp", "xn"), ("xn", "xp")}
    assert sum(int(count) for *_, count in c1) == drawn["c1_units"]
    assert re.search(rf"^XC2p vgp outp cap_cmim .* m={drawn['c2_units']}$", text, re.M)


def test_network_dummies_are_tied_to_vss(case):
    text = netlist.render("rauch_net", case, SOURCE)
    drawn = case["network"]
    strips = re.findall(r"^XRD\d vss vss vss rppd w=([\d.]+)u l=([\d.]+)u b=0 m=1$", text, re.M)
    print(f"rauch_net dummy strips: {strips}")
    assert strips == [(f"{drawn['resistor_width']:g}", f"{drawn['r1_squares'] * drawn['resistor_width']:g}")] * 2

    # the ring of narrow units around the two C2 columns of each half
    w, l = drawn["c2_unit"]
    columns = drawn["c2_units"]
    rings = re.findall(r"^XCD(\w+) vss vss cap_cmim w=([\d.]+)u l=([\d.]+)u m=(\d+)$", text, re.M)
    print(f"rauch_net dummy units: {rings}")
    assert rings == [("side", "3", f"{l:g}", "4"), ("edge", f"{w:g}", "3", str(2 * columns)), ("corner", "3", "3", "4")]


def test_odd_c2_count_is_refused(case):
    point = copy.deepcopy(case)
    point["network"]["c2_units"] = 3
    with pytest.raises(placement.PlacementError, match="C2 of 3 units per half cannot fill columns") as error:
        netlist.render("rauch_net", point, SOURCE)
    print(error.value)


@pytest.mark.parametrize("r1_segments, r2_segments", [(1, 2), (2, 3), (3, 1)])
def test_segments_are_written_as_drawn(case, r1_segments, r2_segments):
    point = copy.deepcopy(case)
    drawn = point["network"]
    drawn.update(r1_segments=r1_segments, r2_segments=r2_segments, r1_squares=33.3, r2_squares=19.2)
    text = netlist.render("rauch_net", point, SOURCE)
    for out in ("p", "n"):
        for name, end, squares, count in (("R1", "vg", 33.3, r1_segments), ("R2", "out", 19.2, r2_segments)):
            strips = re.findall(rf"^X{name}{out}(_\d+)? (\S+) (\S+) vss rppd w=1u l=([\d.]+)u b=0 m=1$", text, re.M)
            print(f"{name}{out} in {count}: {strips}")
            assert len(strips) == count
            if count == 1:
                assert strips[0][1:3] == (f"x{out}", f"{end}{out}")
            else:
                inner = [f"{name.lower()}{out}_{index}" for index in range(1, count)]
                assert [strip[0] for strip in strips] == [f"_{index}" for index in range(1, count + 1)]
                assert [strip[1] for strip in strips] == [f"x{out}", *inner]
                assert [strip[2] for strip in strips] == [*inner, f"{end}{out}"]
            assert {strip[3] for strip in strips} == {f"{kit.snap_size(squares / count):g}"}
            assert sum(float(strip[3]) for strip in strips) == pytest.approx(squares)

    # the CDL keeps every strip as an element of the same name
    circuit = netlist.cdl(text)
    assert len(re.findall(r"^RR[12][pn]", circuit, re.M)) == 2 * (r1_segments + r2_segments)


def missing_lines(cell, case, patterns):
    text = netlist.render(cell, case, SOURCE)
    return [pattern for pattern in patterns if not re.search(pattern, text, re.M)]


def test_iref_enters_the_stack_on_the_tail_diode(case):
    assert missing_lines("ota_bias", case, [
        r"^\.subckt ota_bias iref vbt vbp ", r"^XMR19 iref iref vbt vss sg13_hv_nmos ",
        r"^XMR0 vbt vbt vss vss sg13_hv_nmos ",
        # MR1, MR2 and MR3 cascoded by copies of MR19, so they sit at the VDS of MR0
        r"^XMR1 nvbp vbt vss vss ", r"^XMR20 vbp iref nvbp vss ", r"^XMR3 nbatp vbt vss vss ",
        r"^XMR22 vbatp iref nbatp vss ",
        # MR4 and MR6 cascoded by copies of MXp, so they sit at the VSD of MR7
        r"^XMR4 pvbn vbp vdd vdd ", r"^XMR17 vbn vbpc pvbn vdd ", r"^XMR6 pbatn vbp vdd vdd ",
        r"^XMR23 vbatn vbpc pbatn vdd ",
    ]) == []


def test_cmfb_loads_sit_under_their_cascodes(case):
    assert missing_lines("ota_cmfb", case, [
        r"^\.subckt ota_cmfb outp outn vcm cmc vbt vbpc vdd vss$", r"^XMLc mlc cmc vdd vdd sg13_hv_pmos ",
        r"^XMKc cmc vbpc mlc vdd sg13_hv_pmos ", r"^XMLr mlr cmr vdd vdd sg13_hv_pmos ",
        r"^XMKr cmr vbpc mlr vdd sg13_hv_pmos ",
    ]) == []

    # ML is drawn in the fingers of MP3, as many as MP3c has
    load, source = case["cmfb"]["devices"]["cmfb_load"], case["devices"]["source"]
    assert load["finger_w"] == source["finger_w"] and load["fingers"] == source["control_fingers"]


def test_filter_inverts_at_the_op_amp_inputs(case):
    text = netlist.render("rauch_lpf", case, SOURCE)
    assert re.search(r"^xota vgn vgp outp outn vcm iref vdd vss ahuja_ota$", text, re.M)
    assert re.search(r"^xnet inp inn vgp vgn outp outn vss rauch_net$", text, re.M)


def broken_point(tmp_path, keys, value):
    data = json.loads(CASE.read_text())
    target = data
    for key in keys[:-1]:
        target = target[key]
    if value is None:
        del target[keys[-1]]
    else:
        target[keys[-1]] = value
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(data, indent=1))
    return path


# a size of each cell's own devices, and the message that names it
SIZES = {
    "ota_pair": (("ota_pair", "l"), "ota_pair.l: missing"),
    "ota_ca": (("ota_ca", "unit_w"), "ota_ca.unit_w: missing"),
    "ota_core": (("devices", "sink", "finger_w"), "devices.sink.finger_w: missing"),
    "ota_cmfb": (("cmfb", "resistor", "l"), "cmfb.resistor.l: missing"),
    "ota_bias": (("bias", "devices", "MR12", "fingers"), "bias.devices.MR12.fingers: missing"),
    "rauch_net": (("network", "drawn", "r2_squares"), "network.drawn.r2_squares: missing"),
}
DEVICES = {
    "ota_pair": ("ota_pair", "device"), "ota_ca": ("ota_ca", "device"), "ota_core": ("devices", "output_n", "device"),
    "ota_cmfb": ("cmfb", "devices", "sense", "device"), "ota_bias": ("bias", "devices", "MR9", "device"),
}


def run_netlist(path, out):
    done = subprocess.run([sys.executable, "-m", "sawless_sizer.cli", "netlist", str(path), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    print(done.stderr.strip())
    return done


@pytest.mark.parametrize("cell", sorted(SIZES))
def test_missing_size_fails(cell, tmp_path):
    keys, message = SIZES[cell]
    path = broken_point(tmp_path, keys, None)
    done = run_netlist(path, tmp_path / "views")
    assert done.returncode == 1
    assert f"{path}: {message}" in done.stderr
    assert not (tmp_path / "views").exists()


@pytest.mark.parametrize("cell", sorted(DEVICES))
def test_nokit_device_fails(cell, tmp_path):
    keys = DEVICES[cell]
    path = broken_point(tmp_path, keys, "nokit")
    done = run_netlist(path, tmp_path / "views")
    assert done.returncode == 1
    assert f"{path}: {'.'.join(keys)}: unknown device 'nokit'" in done.stderr
    assert not (tmp_path / "views").exists()


def test_nokit_resistor_fails(tmp_path):
    path = broken_point(tmp_path, ("cmfb", "resistor", "device"), "nokit")
    done = run_netlist(path, tmp_path / "views")
    assert done.returncode == 1
    assert f"{path}: cmfb.resistor.device: unknown resistor 'nokit'" in done.stderr


# sizes half a step off the 10 nm grid of Magic's generators, and the message that names them
OFF_GRID = {
    "finger": (("devices", "pair", "finger_w"), 4.935, "devices.pair.finger_w: 4.935 um is not a multiple of the "
               "0.01 um grid"),
    "pair_finger": (("ota_pair", "w"), 375.06, "ota_pair.fingers: a finger of 375.06 / 76 um is off the 0.01 um "
                    "grid"),
    "mim_side": (("compensation", "c_n", "unit_w"), 23.865, "compensation.c_n.unit_w: 23.865 um is not a multiple "
                 "of the 0.01 um grid"),
    "ca_side": (("ota_ca", "unit_l"), 7.295, "ota_ca.unit_l: 7.295 um is not a multiple of the 0.01 um grid"),
    "cmfb_resistor": (("cmfb", "resistor", "l"), 56.155, "cmfb.resistor.l: 56.155 um is not a multiple of the "
                      "0.01 um grid"),
    "network_resistor": (("network", "drawn", "r1_squares"), 33.405, "network.drawn.r1_squares: a strip of "
                         "33.405 um is not a multiple of the 0.01 um grid"),
}


@pytest.mark.parametrize("size", sorted(OFF_GRID))
def test_size_off_the_grid_fails(size, tmp_path):
    keys, value, message = OFF_GRID[size]
    path = broken_point(tmp_path, keys, value)
    done = run_netlist(path, tmp_path / "views")
    assert done.returncode == 1
    assert f"{path}: {message}" in done.stderr
    assert not (tmp_path / "views").exists()


def test_finger_on_the_grid_is_drawn(tmp_path):
    data = json.loads(CASE.read_text())
    data["ota_pair"]["w"] = 76 * 4.94
    data["devices"]["pair"]["finger_w"] = 4.94
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(data, indent=1))
    done = run_netlist(path, tmp_path / "views")
    assert done.returncode == 0
    assert sorted(item.stem for item in (tmp_path / "views").glob("*.spice")) == sorted(netlist.PORTS)
    text = (tmp_path / "views" / "ota_pair.spice").read_text()
    widths = re.findall(r"^XM1[ab] .* w=([\d.]+)u l=[\d.]+u ng=1 m=(\d+)$", text, re.M)
    print(f"ota_pair: M1 fingers {widths}")
    assert widths == [("4.94", "76"), ("4.94", "76")]


def test_missing_point_fails(tmp_path):
    path = tmp_path / "absent.json"
    done = run_netlist(path, tmp_path / "views")
    assert done.returncode == 1
    assert f"{path}: no such design point" in done.stderr


def test_device_without_its_fingers_fails(case):
    damaged = dict(case, devices={**case["devices"], "sink": {"device": "sg13_hv_nmos", "l": 2.0}})
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.render("ota_core", damaged, SOURCE)
    print(caught.value)
    assert str(caught.value) == f"{SOURCE}: ota_core: the design point has no fingers"


def test_template_without_a_value_fails(case):
    unit = {key: value for key, value in case["compensation"]["c_n"].items() if key != "unit_w"}
    damaged = dict(case, compensation={**case["compensation"], "c_n": unit})
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.render("ota_core", damaged, SOURCE)
    print(caught.value)
    assert str(caught.value).startswith(f"{SOURCE}: ota_core: ")
    assert "unit_w" in str(caught.value)


def test_unknown_cell_fails(case):
    with pytest.raises(netlist.NetlistError, match="no netlist template for cell nokit_cell"):
        netlist.render("nokit_cell", case, SOURCE)
