"""Whole op-amp cell."""

from .. import netlist, placement
from .drawing import PAD, Sketch
from .ota_bias import draw_bias
from .ota_cmfb import draw_cmfb
from .ota_core import draw_core, translate

# routing band between ota_core and the cells below it, um
CELL_GAP = 4.0
BAND_MARGIN = 2.0
LEVEL_PITCH = 0.8
LEVEL_WIDTH = 0.4
RAIL_WIDTH = 1.2
RAIL_PITCH = 2.0
VERTICAL_SPACE = 0.4
SHIFT_STEP = 0.5
SHIFT_TRIES = 60
RING_SPACE = 2.0

# nets joined in the band, rails last
BAND_NETS = ("outp", "outn", "cmc", "vbt", "vbp", "vbpc", "vbatp", "vbn", "vbnc", "vbatn", "vdd", "vss")


class AhujaError(placement.PlacementError):
    pass


def draw_ahuja(point, design_path, folder):
    core_sketch, core = draw_core(point, design_path, folder)
    cmfb_sketch, cmfb = draw_cmfb(point["cmfb"], design_path, folder)
    bias_sketch, bias = draw_bias(point["bias"], design_path, folder)
    sketch = Sketch("ahuja_ota", design_path, children=[core_sketch, cmfb_sketch, bias_sketch])
    cells = {"ota_core": core, "ota_cmfb": cmfb, "ota_bias": bias}
    boxes = {name: cell["floor"].box() for name, cell in cells.items()}

    # band levels from the top down, the rails wider
    heights, y = {}, 0.0
    for net in BAND_NETS:
        width = RAIL_WIDTH if net in ("vdd", "vss") else LEVEL_WIDTH
        pitch = RAIL_PITCH if net in ("vdd", "vss") else LEVEL_PITCH
        y -= pitch
        heights[net] = (y, width)
    band = -y + BAND_MARGIN

    # ota_core on top, ota_bias and ota_cmfb side by side below the band
    core_box = boxes["ota_core"]
    lower_top = core_box[1] - band - BAND_MARGIN
    heights = {net: (core_box[1] - BAND_MARGIN + offset, width) for net, (offset, width) in heights.items()}
    width = (boxes["ota_bias"][2] - boxes["ota_bias"][0]) + CELL_GAP + (boxes["ota_cmfb"][2] - boxes["ota_cmfb"][0])
    start = (core_box[0] + core_box[2]) / 2 - width / 2
    for attempt in range(SHIFT_TRIES):
        shift = (attempt + 1) // 2 * SHIFT_STEP * (1 if attempt % 2 else -1)
        offsets = {"ota_core": (0.0, 0.0)}
        x = start + shift
        for name in ("ota_bias", "ota_cmfb"):
            box = boxes[name]
            offsets[name] = (x - box[0], lower_top - box[3])
            x += box[2] - box[0] + CELL_GAP
        verticals = _verticals(cells, offsets, heights)
        if not _crossing(verticals):
            break
    else:
        raise AhujaError(f"no placement of ota_bias and ota_cmfb within {SHIFT_TRIES * SHIFT_STEP / 2:.0f} um "
                         "keeps the port wires of the band apart")

    # cells
    sketch.comment("cells")
    for name, (dx, dy) in offsets.items():
        sketch.raw(f"put {name} {dx:.3f} {dy:.3f}")

    # port wires into the band, and the band levels
    sketch.comment("band")
    spans = {}
    for wire in verticals:
        sketch.rect("metal4", wire["box"])
        y, _ = heights[wire["net"]]
        sketch.pad("via3", wire["x"], y)
        low, high = spans.get(wire["net"], (wire["x"], wire["x"]))
        spans[wire["net"]] = (min(low, wire["x"]), max(high, wire["x"]))
    placed = [translate(boxes[name], *offsets[name]) for name in offsets]
    outline = (min(b[0] for b in placed), min(b[1] for b in placed), max(b[2] for b in placed),
               max(b[3] for b in placed))
    ring = placement.ring(outline, space=RING_SPACE)
    spans["vss"] = (ring["inner"][0] - 0.3, spans["vss"][1])
    levels = {}
    for net, (low, high) in spans.items():
        y, width = heights[net]
        levels[net] = sketch.bus("metal3", y, low - PAD / 2, high + PAD / 2, width)

    # outer ring, tied to vss where the vss level meets its left side
    sketch.comment("outer ring")
    sketch.guard_ring(ring, "p")
    y, _ = heights["vss"]
    x = (ring["sides"][2][0] + ring["sides"][2][2]) / 2
    sketch.rect("metal2", (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
    sketch.pad("via2", x, y)
    sketch.pad("via1", x, y)

    # ports on metal in this cell
    sketch.comment("ports")
    sources = {"inp": "ota_core", "inn": "ota_core", "outp": "ota_core", "outn": "ota_core", "vcm": "ota_cmfb",
               "iref": "ota_bias"}
    for net in netlist.PORTS["ahuja_ota"]:
        if net in sources:
            name = sources[net]
            box = translate(cells[name]["floor"].strap_boxes[net], *offsets[name])
            sketch.rect("metal4", box)
            sketch.pin(net, "metal4", box)
        else:
            sketch.pin(net, "metal3", levels[net])
    return sketch, {"ring": ring, "offsets": offsets, "boxes": boxes, "ports": sketch.ports}


def _verticals(cells, offsets, heights):
    """Metal4 from every port strap of a band net to its level, up from the cells below and down from ota_core."""
    wires = []
    for name, cell in cells.items():
        dx, dy = offsets[name]
        for net, strap in cell["floor"].strap_boxes.items():
            if net not in heights:
                continue
            x0, y0, x1, y1 = translate(strap, dx, dy)
            y, _ = heights[net]
            if name == "ota_core":
                box = (x0, y - PAD / 2, x1, y0 + PAD)
            else:
                box = (x0, y1 - PAD, x1, y + PAD / 2)
            wires.append({"net": net, "x": (x0 + x1) / 2, "box": box})
    return wires


def _crossing(wires):
    """True when two wires of different nets come closer than the metal4 space."""
    for index, first in enumerate(wires):
        for second in wires[index + 1:]:
            if first["net"] == second["net"]:
                continue
            a, b = first["box"], second["box"]
            if (a[0] < b[2] + VERTICAL_SPACE and b[0] < a[2] + VERTICAL_SPACE
                    and a[1] < b[3] + VERTICAL_SPACE and b[1] < a[3] + VERTICAL_SPACE):
                return True
    return False
