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


@pytest.mark.parametrize("key", ["r1_segments", "r2_segments"])
def test_network_layout_draws_single_strips_only(tmp_path, key):
    network = dict(design.load_point(ROOT / "tests" / "cases" / "rauch_2m_point.json")["network"])
    network[key] = 2
    with pytest.raises(placement.PlacementError, match="draws R1 and R2 as single strips") as error:
        layout.draw_net(network, "tests/cases/rauch_2m_point.json", tmp_path)
    print(error.value)
