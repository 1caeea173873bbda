"""Layout writer helpers and the built cells' labels."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from sawless_sizer import design, kit, layout, netlist, placement
from sawless_sizer.cli import CELLS

ROOT = Path(__file__).resolve().parents[1]

# IHP SG13G2 metal layers that carry labels, as (layer, datatype)
LABEL_LAYERS = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)}


def painted(sketch, layer):
    boxes = []
    for line in sketch.lines:
        found = re.match(rf"^rect {layer} (\S+) (\S+) (\S+) (\S+)$", line)
        if found:
            boxes.append(tuple(float(value) for value in found.groups()))
    return boxes


@pytest.mark.parametrize("polarity, diffusion, well", [("p", "hvpsd", False), ("n", "hvnsd", True)])
def test_guard_ring_layers(polarity, diffusion, well):
    ring = placement.ring((0.0, 0.0, 10.0, 5.0))
    sketch = layout.Sketch("ring_test", "build/design/rauch_2m.json")
    sketch.guard_ring(ring, polarity)
    assert painted(sketch, diffusion) == [pytest.approx(side) for side in ring["sides"]]
    assert len(painted(sketch, "metal1")) == 4
    wells = painted(sketch, "nwell")
    if not well:
        assert wells == []
        return

    # the n-well reaches past the ring on every side
    ox0, oy0, ox1, oy1 = ring["outer"]
    margin = kit.NWELL_OVER_RING
    assert wells == [pytest.approx((ox0 - margin, oy0 - margin, ox1 + margin, oy1 + margin))]


def test_empty_rectangle_is_refused():
    sketch = layout.Sketch("empty_test", "build/design/rauch_2m.json")
    with pytest.raises(ValueError, match="empty metal2 rectangle"):
        sketch.rect("metal2", (1.0, 1.0, 1.0, 2.0))


def test_coordinates_land_on_the_grid():
    assert layout.fmt(1.0024) == "1.000"
    assert layout.fmt(1.0026) == "1.005"
    assert kit.on_grid(float(layout.fmt(3.14159)))


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_built_labels_are_the_ports(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.exists(), f"{gds} is missing, run make first"
    cells = db.Layout()
    cells.read(str(gds))
    top = cells.cell(cell)
    assert top is not None, f"{gds} has no cell {cell}"

    # top-level texts on metal only
    found = set()
    for index in cells.layer_indexes():
        info = cells.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            assert (info.layer, info.datatype) in LABEL_LAYERS, f"{shape.text.string} is on {info}, not on a metal"
            found.add(shape.text.string)
    print(f"{cell}: {sorted(found)}")
    assert found == set(netlist.PORTS[cell])


def test_old_cell_view_is_not_reused(tmp_path):
    stale = tmp_path / "layout" / "stale_test.mag"
    stale.parent.mkdir()
    stale.write_text("magic\ntech ihp-sg13g2\nmagscale 1 2\n<< metal3 >>\nrect 20000 20000 20400 20400\n<< end >>\n")
    sketch = layout.Sketch("stale_test", "build/design/rauch_2m.json")
    sketch.rect("metal2", (0.0, 0.0, 1.0, 1.0))
    gds = layout.write_cell(sketch, tmp_path / "layout", tmp_path / "gds")
    cells = db.Layout()
    cells.read(str(gds))
    box = cells.cell("stale_test").dbbox()
    print(f"stale_test spans {box}")
    assert box == db.DBox(0, 0, 1, 1)


def test_ladder_steps_through_every_metal():
    sketch = layout.Sketch("ladder_test", "build/design/rauch_2m.json")
    sketch.ladder("metal1", "metal4", (0.0, 0.0, 8.0, 0.6))
    for metal in ("metal2", "metal3"):
        assert painted(sketch, metal) == [pytest.approx((0.0, 0.0, 8.0, 0.6))]
    assert painted(sketch, "metal4") == []

    # two pads of each via, left to right and inside the box
    centres = []
    for via in ("via1", "via2", "via3"):
        pads = painted(sketch, via)
        assert len(pads) == 2
        centres += [(pad[0] + pad[2]) / 2 for pad in pads]
    assert centres == sorted(centres)
    assert centres[-1] + kit.VIA_PAD["via3"] / 2 <= 8.0


def test_row_flips_on_request():
    sketch = layout.Sketch("row_test", "build/design/rauch_2m.json")
    sketch.row("finger", [0.0, 3.1], 5.0)
    sketch.row("finger", [0.0, 3.1], 15.0, flip=True)
    placed = [line for line in sketch.lines if line.startswith("put ")]
    assert placed == ["put $finger 0.000 5.000 0", "put $finger 3.100 5.000 0", "put $finger 0.000 15.000 v", "put $finger 3.100 15.000 v"]


@pytest.mark.parametrize("length, fits", [(4.0, False), (6.25, False), (6.3, True)])
def test_top_buses_need_long_enough_units(tmp_path, length, fits):
    ca = {"device": "cap_cmim", "unit_w": 9.4, "unit_l": length, "units": 4, "dummy_width": 3.0}
    if fits:
        sketch, _ = layout.draw_ca(ca, "build/design/rauch_2m.json", tmp_path)
        assert len(painted(sketch, "via6")) == 8
        return
    with pytest.raises(placement.PlacementError, match="use longer units"):
        layout.draw_ca(ca, "build/design/rauch_2m.json", tmp_path)


def test_stair_steps_down_from_the_top_metal():
    from sawless_sizer.layout.ota_core import STAIR_PAD, stair

    sketch = layout.Sketch("stair_test", "build/design/rauch_2m.json")
    end = stair(sketch, 0.0, 0.0, "metal7", "metal3", -1)
    centres = {}
    for via in ("via6", "via5", "via4", "via3"):
        pads = painted(sketch, via)
        assert len(pads) == 1
        centres[via] = (pads[0][0] + pads[0][2]) / 2
        assert pads[0][2] - pads[0][0] == pytest.approx(STAIR_PAD[via])
    print(centres, end)
    assert centres["via6"] == 0.0 and centres["via6"] > centres["via5"] > centres["via4"] > centres["via3"] == end

    # every metal between two vias covers both, and the top metals keep their least width
    for metal, (upper, lower) in {"metal6": ("via6", "via5"), "metal5": ("via5", "via4"),
                                  "metal4": ("via4", "via3")}.items():
        (box,) = painted(sketch, metal)
        assert box[0] < centres[lower] and centres[upper] < box[2]
    for metal, least in (("metal6", 1.64), ("metal7", 2.0)):
        (box,) = painted(sketch, metal)
        assert min(box[2] - box[0], box[3] - box[1]) >= least


def test_hierarchy_draws_each_cell_once_below_its_parent():
    design_path = "build/design/rauch_2m.json"
    pair = layout.Sketch("ota_pair", design_path)
    ca = layout.Sketch("ota_ca", design_path)
    core = layout.Sketch("ota_core", design_path, children=[pair, ca])
    top = layout.Sketch("ahuja_ota", design_path, children=[core, pair])
    assert [sketch.cell for sketch in top.cells()] == ["ota_pair", "ota_ca", "ota_core", "ahuja_ota"]

    # one prologue, a load for every cell and a save of each child before its parent
    text = top.text("out.gds")
    assert text.count("random seed 1") == 1
    loads = re.findall(r"^load (\S+) -force$", text, re.M)
    saves = re.findall(r"^save (\S+)$", text, re.M)
    assert loads == ["ota_pair", "ota_ca", "ota_core", "ahuja_ota"]
    assert saves == loads


def test_extblock_goes_into_the_cell_of_the_resistor(tmp_path):
    cells = db.Layout()
    cells.dbu = 0.001
    strip = cells.create_cell("strip")
    strip.shapes(cells.layer(*kit.GDS["PolyRes"])).insert(db.Box(0, 0, 20000, 1000))
    strip.shapes(cells.layer(*kit.GDS["GatPoly"])).insert(db.Box(-430, 0, 0, 1000))
    middle = cells.create_cell("middle")
    middle.insert(db.CellInstArray(strip.cell_index(), db.Trans(0, 0)))
    top = cells.create_cell("top")
    top.insert(db.CellInstArray(middle.cell_index(), db.Trans(5000, 0)))
    top.insert(db.CellInstArray(middle.cell_index(), db.Trans(5000, 9000)))
    path = tmp_path / "top.gds"
    cells.write(str(path))
    assert layout.drawing.add_extblock(path, "top") == 1

    # only the strip's cell holds EXTBlock, so both placements of it carry one
    found = db.Layout()
    found.read(str(path))
    index = found.find_layer(*kit.GDS["EXTBlock"])
    owners = {cell.name for cell in found.each_cell() if not cell.shapes(index).is_empty()}
    assert owners == {"strip"}
    assert db.Region(found.cell("top").begin_shapes_rec(index)).count() == 2


@pytest.mark.parametrize("order", [0, 1])
def test_band_wires_of_two_nets_that_meet_are_found(order):
    from sawless_sizer.layout.ahuja_ota import _crossing

    up = {"net": "vbt", "x": 0.0, "box": (-0.25, -10.0, 0.25, 2.2)}
    down = {"net": "vbp", "x": 0.0, "box": (-0.25, 1.8, 0.25, 12.0)}
    apart = {"net": "vbp", "x": 0.0, "box": (-0.25, 2.7, 0.25, 12.0)}
    same = {"net": "vbt", "x": 0.0, "box": (-0.25, 1.8, 0.25, 12.0)}
    pairs = [(up, down), (up, apart), (up, same)]
    found = [_crossing([first, second][::1 - 2 * order]) for first, second in pairs]
    assert found == [True, False, False]


@pytest.mark.parametrize("key", ["r1_segments", "r2_segments"])
def test_network_layout_draws_single_strips_only(tmp_path, key):
    network = dict(design.load_point(ROOT / "tests" / "cases" / "rauch_2m_point.json")["network"])
    network[key] = 2
    with pytest.raises(placement.PlacementError, match="draws R1 and R2 as single strips") as error:
        layout.draw_net(network, "tests/cases/rauch_2m_point.json", tmp_path)
    print(error.value)
