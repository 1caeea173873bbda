"""Device rows, their patterns and the cells drawn from them."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from sawless_sizer import design, floorplan, kit, layout, magic, placement
from sawless_sizer.floorplan import Device, Row, RowError
from sawless_sizer.layout import rows

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "tests" / "cases" / "rauch_2m_point.json"
BUILT = ROOT / "build" / "gds"


def mirror_row(pattern="D A B B A D", fingers=(2, 2)):
    devices = {"A": Device("MA", 2.0, "vg", "vg", "vss", fingers[0]),
               "B": Device("MB", 2.0, "vg", "out", "vss", fingers[1])}
    return Row("mirror", "sg13_hv_nmos", 1.0, pattern, devices)


# patterns

def test_pattern_with_a_device_missing_is_refused():
    with pytest.raises(RowError, match="device B is missing"):
        mirror_row("D A A D", (2, 2))


def test_pattern_with_an_unknown_letter_is_refused():
    with pytest.raises(RowError, match="places C, which is no device"):
        mirror_row("D A B C B A D")


@pytest.mark.parametrize("pattern, problem", [
    ("A B B A", "begin and end with a dummy"),
    ("D A B D B A D", "dummy inside the row"),
    ("D A B B D", "places 1"),
    ("", "empty"),
])
def test_malformed_pattern_is_refused(pattern, problem):
    with pytest.raises(RowError, match=problem):
        mirror_row(pattern)


@pytest.mark.parametrize("counts", [{"A": 3, "B": 2}, {"A": 2, "B": 3}, {"A": 1}])
def test_odd_abba_split_is_refused(counts):
    with pytest.raises(placement.PlacementError, match="cannot be split into two mirrored halves"):
        placement.mirrored(counts)


def test_dummy_letter_cannot_name_a_device():
    with pytest.raises(placement.PlacementError, match="cannot name a device"):
        placement.mirrored({"D": 2, "A": 2})


@pytest.mark.parametrize("counts", [{"A": 2, "B": 2}, {"A": 4, "B": 2, "C": 2}, {"A": 2, "B": 2, "C": 4},
                                    {"A": 8, "B": 8, "C": 8, "E": 8}, {"A": 6, "B": 2}, {"A": 2, "B": 6}])
def test_mirrored_devices_share_the_centre(counts):
    core = placement.mirrored(counts)
    print(f"{counts}: {core}")
    assert core == core[::-1]
    centre = (len(core) - 1) / 2
    for mark, count in counts.items():
        places = [index for index, found in enumerate(core) if found == mark]
        assert len(places) == count
        assert sum(places) / count == centre


def test_mirror_pattern_as_written():
    assert placement.mirrored({"A": 2, "B": 2}) == "ABBA"
    assert placement.mirrored({"A": 2, "B": 2, "C": 2}) == "ABCCBA"


def test_row_of_two_lengths_is_refused():
    bias = design.load_point(POINT)["bias"]
    devices = {name: {**spec} for name, spec in bias.items()}
    with pytest.raises(RowError, match="the row holds sg13_hv_nmos of L = 2.0"):
        floorplan._row("mixed", devices, ("MR0", "MR19"))


def test_dummies_take_the_width_of_their_neighbour():
    devices = {"A": Device("MA", 2.0, "vg", "vg", "vss", 2), "B": Device("MB", 3.0, "vg", "out", "vss", 2)}
    row = Row("uneven", "sg13_hv_nmos", 1.0, "D A B B A D", devices)
    assert row.widths() == [2.0, 2.0, 3.0, 3.0, 2.0, 2.0]
    assert row.dummies() == {2.0: 2}
    row = Row("uneven", "sg13_hv_nmos", 1.0, "D D A B B A B D", {**devices, "B": Device("MB", 3.0, "g", "o", "s", 3)})
    assert row.widths() == [2.0, 2.0, 2.0, 3.0, 3.0, 2.0, 3.0, 3.0]
    assert row.dummies() == {2.0: 2, 3.0: 1}


# rows as drawn

def finger_places(lines):
    """Each placed finger as (variable, x, y), in the order of the Tcl."""
    found = []
    for line in lines:
        match = re.match(r"^put \$(\w+) (\S+) (\S+) 0$", line)
        if match:
            found.append((match.group(1), float(match.group(2)), float(match.group(3))))
    return found


def track_nets(lines):
    """Every track as (height, net, x0, x1), from the comments above the tracks and the rectangle below each."""
    found = []
    for line, following in zip(lines, lines[1:]):
        match = re.match(r"^\n# track (\S+) (\S+)$", line)
        if match:
            x0, _, x1, _ = map(float, following.split()[2:6])
            found.append((float(match.group(2)), match.group(1), x0, x1))
    return found


def via_pads(lines):
    pads = []
    for line in lines:
        match = re.match(r"^rect via1 (\S+) (\S+) (\S+) (\S+)$", line)
        if match:
            x0, y0, x1, y1 = map(float, match.groups())
            pads.append(((x0 + x1) / 2, (y0 + y1) / 2))
    return pads


def read_back(floor, sketch, row_list):
    """Net of every finger's gate, drain and source stub, read from the written Tcl."""
    shapes = {shape.variable: shape for shape in floor.fingers.values()}
    places = [place for place in finger_places(sketch.lines) if place[0] in shapes]
    tracks = track_nets(sketch.lines)
    pads = via_pads(sketch.lines)
    rings = {entry["row"]: entry["ring"]["inner"] for entry in floor.rings}
    found = []
    for row in row_list:
        low, high = rings[row.name][1], rings[row.name][3]
        for mark in row.marks:
            variable, cx, cy = places.pop(0)
            if mark == placement.DUMMY:
                continue
            terminals = shapes[variable].terminals
            stubs = {}
            for terminal in ("G", "D", "S"):
                x = cx + (terminals[terminal][0] + terminals[terminal][2]) / 2
                hits = [(y, net) for px, y in pads if abs(px - x) < 0.011 and low < y < high
                        for ty, net, x0, x1 in tracks if abs(ty - y) < 0.006 and x0 <= px <= x1]
                picked = [net for y, net in hits if (y < cy) == (terminal == "G")]
                assert len(picked) == 1, f"{row.name} {mark} at x = {cx}: {terminal} reaches {len(picked)} tracks"
                stubs[terminal] = picked[0]
            found.append((row.name, mark, stubs["G"], stubs["D"], stubs["S"]))
    return found


def expected(row_list):
    return [(row.name, mark, row.devices[mark].gate, row.devices[mark].drain, row.devices[mark].source)
            for row in row_list for mark in row.marks if mark != placement.DUMMY]


def test_stubs_of_a_small_row_reach_their_nets(tmp_path):
    sketch = layout.Sketch("row_test", "build/design/rauch_2m.json")
    floor = rows.Floor(sketch, tmp_path)
    row = Row("mirror", "sg13_hv_pmos", 1.0, "D A B C C B A D",
              {"A": Device("MA", 2.0, "g", "g", "vdd", 2), "B": Device("MB", 2.0, "g", "o1", "vdd", 2),
               "C": Device("MC", 2.0, "g", "o2", "s", 2)})
    floor.add_row(row)
    floor.finish(["g", "o1", "o2", "vdd"])
    found = read_back(floor, sketch, [row])
    print("\n".join(" ".join(entry) for entry in found))
    assert found == expected([row])


@pytest.mark.parametrize("cell", ["ota_bias", "ota_cmfb", "ota_core"])
def test_stubs_of_the_cells_reach_their_nets(tmp_path, cell):
    point = design.load_point(POINT)
    if cell == "ota_bias":
        sketch, info = layout.draw_bias(point["bias"], str(POINT), tmp_path)
    elif cell == "ota_cmfb":
        sketch, info = layout.draw_cmfb(point["cmfb"], str(POINT), tmp_path)
    else:
        sketch, info = layout.draw_core(point, str(POINT), tmp_path)
    found = read_back(info["floor"], sketch, info["rows"])
    print(f"{cell}: {len(found)} fingers read back in {len(info['rows'])} rows")
    assert found == expected(info["rows"])


def test_pmos_fingers_follow_the_diffusion(tmp_path):
    sketch = layout.Sketch("pitch_test", "build/design/rauch_2m.json")
    floor = rows.Floor(sketch, tmp_path)
    row = Row("loads", "sg13_hv_pmos", 1.0, "D A A D", {"A": Device("MA", 4.92, "g", "d", "vdd", 2)})
    floor.add_row(row)
    xs = [x for _, x, _ in finger_places(sketch.lines)]
    pitches = {round(b - a, 3) for a, b in zip(xs, xs[1:])}
    print(f"PMOS pitch at L = 1 um: {pitches}")
    assert pitches == {2.1}


def test_ring_of_a_pmos_row_sits_in_its_well(tmp_path):
    sketch = layout.Sketch("well_test", "build/design/rauch_2m.json")
    floor = rows.Floor(sketch, tmp_path)
    row = Row("loads", "sg13_hv_pmos", 1.0, "D A A D", {"A": Device("MA", 4.92, "g", "d", "vdd", 2)})
    ring = floor.add_row(row)
    wells = [tuple(map(float, line.split()[2:])) for line in sketch.lines if line.startswith("rect nwell ")]
    ox0, oy0, ox1, oy1 = ring["outer"]
    margin = kit.NWELL_OVER_RING
    assert wells == [pytest.approx((ox0 - margin, oy0 - margin, ox1 + margin, oy1 + margin))]
    assert [line for line in sketch.lines if line.startswith("rect hvnsd ")]


def test_rows_keep_the_well_spacing():
    # two n-wells keep NW.b1 (1.8 um), an n-well keeps 0.62 um from a p+ ring
    margin = kit.NWELL_OVER_RING
    assert rows.ROW_GAP[("p", "p")] - 2 * margin >= 1.8
    assert rows.ROW_GAP[("n", "p")] - margin >= 0.62
    assert rows.ROW_GAP[("p", "n")] - margin >= 0.62


def test_port_that_reaches_no_row_is_refused(tmp_path):
    sketch = layout.Sketch("port_test", "build/design/rauch_2m.json")
    floor = rows.Floor(sketch, tmp_path)
    floor.add_row(mirror_row())
    with pytest.raises(placement.PlacementError, match="the ports nowhere reach no row"):
        floor.finish(["vg", "out", "vss", "nowhere"])


# resistors

def resistor_layers(path):
    cells = db.Layout()
    cells.read(str(path))
    top = cells.cell(Path(path).stem)
    assert top is not None, f"{path} has no cell {Path(path).stem}"

    def flat(spec):
        index = cells.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    return cells, flat(kit.GDS["PolyRes"]), flat(kit.GDS["EXTBlock"]), flat(kit.GDS["GatPoly"])


def test_built_cmfb_has_extblock_over_both_strips():
    gds = BUILT / "ota_cmfb.gds"
    assert gds.is_file(), f"{gds} is missing, run make first"
    cells, bodies, blocks, poly = resistor_layers(gds)
    print(f"{bodies.count()} rppd bodies, {blocks.count()} EXTBlock shapes")
    assert bodies.count() == 2
    assert blocks.count() == 2
    heads = poly.interacting(bodies.sized(1))
    assert ((bodies + heads) - blocks).is_empty()

    # each body as long as the netlist's strip
    length = design.load_point(ROOT / "build" / "design" / "rauch_2m.json")["cmfb"]["resistor"]["l"]
    for body in bodies.each():
        box = body.bbox().to_dtype(cells.dbu)
        assert max(box.width(), box.height()) == pytest.approx(length, abs=0.001)


def test_built_network_strips_are_mirrored_in_one_row():
    gds = BUILT / "rauch_net.gds"
    assert gds.is_file(), f"{gds} is missing, run make first"
    cells, bodies, blocks, poly = resistor_layers(gds)
    print(f"{bodies.count()} rppd bodies, {blocks.count()} EXTBlock shapes")
    assert bodies.count() == blocks.count() == 6
    assert ((bodies + poly.interacting(bodies.sized(1))) - blocks).is_empty()

    # from the top down: dummy, R1p, R2p, R2n, R1n, dummy, left ends aligned
    network = design.load_point(ROOT / "build" / "design" / "rauch_2m.json")["network"]
    r1, r2 = (network[f"{name}_squares"] * network["resistor_width"] for name in ("r1", "r2"))
    boxes = sorted((body.bbox().to_dtype(cells.dbu) for body in bodies.each()), key=lambda box: -box.center().y)
    lengths = [box.width() for box in boxes]
    print("strip lengths from the top down: " + ", ".join(f"{length:.2f}" for length in lengths))
    assert lengths == pytest.approx([r1, r1, r2, r2, r1, r1], abs=0.001)
    assert {round(box.left, 3) for box in boxes} == {round(boxes[0].left, 3)}
    middle = (boxes[0].center().y + boxes[-1].center().y) / 2
    for upper, lower in zip(boxes, reversed(boxes)):
        assert upper.center().y - middle == pytest.approx(middle - lower.center().y, abs=0.001)


def test_strip_lengths_must_match_the_strips(tmp_path):
    floor = rows.Floor(layout.Sketch("strip_test", "build/design/rauch_2m.json"), tmp_path)
    with pytest.raises(RowError, match="3 lengths for 2 strips"):
        rows.add_strips(floor, "R", [("a", "b"), ("c", "d")], 1.0, [10.0, 20.0, 30.0])


def test_extblock_leaves_a_cell_without_resistors(tmp_path):
    cells = db.Layout()
    top = cells.create_cell("plain")
    top.shapes(cells.layer(*kit.GDS["GatPoly"])).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "plain.gds"
    cells.write(str(path))
    assert layout.drawing.add_extblock(path, "plain") == 0
    _, bodies, blocks, _ = resistor_layers(path)
    assert bodies.is_empty() and blocks.is_empty()


def test_extblock_grows_body_and_heads(tmp_path):
    cells = db.Layout()
    cells.dbu = 0.001
    top = cells.create_cell("strip")
    top.shapes(cells.layer(*kit.GDS["PolyRes"])).insert(db.Box(0, 0, 20000, 1000))
    poly = top.shapes(cells.layer(*kit.GDS["GatPoly"]))
    poly.insert(db.Box(-430, 0, 0, 1000))
    poly.insert(db.Box(20000, 0, 20430, 1000))
    poly.insert(db.Box(30000, 0, 31000, 1000))
    path = tmp_path / "strip.gds"
    cells.write(str(path))
    assert layout.drawing.add_extblock(path, "strip") == 1
    _, _, blocks, _ = resistor_layers(path)
    box = blocks.bbox().to_dtype(0.001)
    print(f"EXTBlock {box}")
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((-0.61, -0.18, 20.61, 1.18))


def test_extblock_needs_its_cell(tmp_path):
    cells = db.Layout()
    cells.create_cell("other")
    path = tmp_path / "other.gds"
    cells.write(str(path))
    with pytest.raises(magic.MagicError, match="has no cell strip"):
        layout.drawing.add_extblock(path, "strip")



def test_core_rows_put_the_a_half_left_and_mirror_the_b_half():
    devices = design.load_point(POINT)["devices"]
    found = floorplan.core_rows(devices)
    assert [row.name for row in found] == ["outputs_n", "cascodes_n", "sinks", "sources", "cascodes_p", "outputs_p"]
    for row in found:
        names = [row.devices[mark].name if mark != placement.DUMMY else "dummy" for mark in row.marks]
        middle = len(names) // 2
        print(row.name, " ".join(names))
        assert names[0] == names[-1] == "dummy"
        assert all(name.endswith("a") or name == "M0" for name in names[1:middle])
        assert all(name.endswith("b") or name == "M0" for name in names[middle:-1])
        assert [name[:-1] for name in names[middle:-1] if name != "M0"] == [
            name[:-1] for name in reversed(names[1:middle]) if name != "M0"]


def test_core_rows_draw_every_finger_of_the_netlist():
    point = design.load_point(POINT)
    text = (ROOT / "views" / "ota_core.spice").read_text()
    drawn = {}
    for row in floorplan.core_rows(point["devices"]):
        for mark in row.marks:
            if mark != placement.DUMMY:
                drawn[row.devices[mark].name] = drawn.get(row.devices[mark].name, 0) + 1
    listed = {match.group(1): int(match.group(2))
              for match in re.finditer(r"^X(M\w+) .* m=(\d+)$", text, re.M) if not match.group(1).startswith("MD")}
    assert drawn == listed


@pytest.mark.parametrize("first, second", [("bpp", "bpn"), ("bpn", "bpp")])
def test_partner_tracks_that_meet_are_refused(tmp_path, first, second):
    sketch = layout.Sketch("row_test", "build/design/rauch_2m.json")
    floor = rows.Floor(sketch, tmp_path, right=["bpn"], partner={"bpn": "bpp"})
    row = Row("mixed", "sg13_hv_pmos", 1.0, "D A B A B D",
              {"A": Device("MA", 2.0, "g", first, "vdd", 2), "B": Device("MB", 2.0, "g", second, "vdd", 2)})
    with pytest.raises(RowError, match="the tracks of bpn and bpp share a height and overlap"):
        floor.add_row(row)


def test_partner_nets_share_a_height_and_strap_on_their_own_sides(tmp_path):
    sketch = layout.Sketch("row_test", "build/design/rauch_2m.json")
    floor = rows.Floor(sketch, tmp_path, right=["bpn"], partner={"bpn": "bpp"})
    row = Row("halves", "sg13_hv_pmos", 1.0, "D A A B B D",
              {"A": Device("MA", 2.0, "g", "bpp", "vdd", 2), "B": Device("MB", 2.0, "g", "bpn", "vdd", 2)})
    ring = floor.add_row(row, centre=0.0)
    floor.finish(["bpp", "bpn", "g", "vdd"])
    heights = {net: y for y, net, _, _ in track_nets(sketch.lines)}
    print(heights, floor.straps)
    assert heights["bpp"] == heights["bpn"]
    assert ring["outer"][0] == pytest.approx(-ring["outer"][2], abs=0.01)
    assert floor.straps["bpp"] < ring["outer"][0] < ring["outer"][2] < floor.straps["bpn"]
    assert floor.straps["vdd"] < ring["outer"][0]


def halves_floor(tmp_path):
    sketch = layout.Sketch("row_test", "build/design/rauch_2m.json")
    floor = rows.Floor(sketch, tmp_path, right=["bpn", "cpn"], partner={"bpn": "bpp", "cpn": "cpp"})
    row = Row("halves", "sg13_hv_pmos", 1.0, "D A A B B D",
              {"A": Device("MA", 2.0, "cpp", "bpp", "vdd", 2), "B": Device("MB", 2.0, "cpn", "bpn", "vdd", 2)})
    floor.add_row(row, centre=0.0)
    floor.add_row(Row("again", "sg13_hv_pmos", 1.0, "D A A B B D",
                      {"A": Device("MC", 2.0, "vdd", "cpp", "vdd", 2),
                       "B": Device("MD", 2.0, "vdd", "cpn", "vdd", 2)}), centre=0.0)
    return floor


@pytest.mark.parametrize("orders, message", [
    ((["bpp", "nothing"], ()), "the left strap order names nothing, which need no strap"),
    ((["bpn"], ()), "the left strap order names bpn, which belong on the other side"),
    (((), ["bpp"]), "the right strap order names bpp, which belong on the other side"),
])
def test_strap_order_that_names_a_wrong_net_is_refused(tmp_path, orders, message):
    floor = halves_floor(tmp_path)
    with pytest.raises(RowError, match=message):
        floor.finish(["bpp", "bpn", "vdd"], *orders)


@pytest.mark.parametrize("local", [["bpp"], ["nothing"], ["cpp", "cpp"][:1] + ["bpn"]])
def test_local_strap_of_a_port_or_unknown_net_is_refused(tmp_path, local):
    floor = halves_floor(tmp_path)
    with pytest.raises(RowError, match="cannot be strapped locally"):
        floor.finish(["bpp", "bpn", "vdd"], local=local)


def test_local_straps_stand_between_the_rows_and_the_channels(tmp_path):
    floor = halves_floor(tmp_path)
    floor.finish(["bpp", "bpn", "vdd"], ["bpp", None], ["bpn"], local=["cpp", "cpn"])
    rings = [entry["ring"]["outer"] for entry in floor.rings]
    print(floor.straps)
    assert floor.straps["bpp"] < floor.straps["cpp"] < min(ring[0] for ring in rings)
    assert max(ring[2] for ring in rings) < floor.straps["cpn"] < floor.straps["bpn"]
    assert floor.straps["cpp"] == pytest.approx(-floor.straps["cpn"], abs=0.01)
