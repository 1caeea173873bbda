"""Op-amp core cell."""

from .. import floorplan, kit, netlist
from .drawing import PAD, Sketch, _params, probe_device
from .ota_ca import draw_ca, mim_geometry
from .ota_pair import draw_pair
from .rows import TRACK_PITCH, Floor

# spacing of the blocks and routing levels, um
BLOCK_GAP = 2.0
LEVEL_START = 1.0
SLOT = 8.0
SIDE_MARGIN = 2.0
CAP_SPACE = 2.0
RISE = 1.5
ISLAND_RISE = 2.2
BUS_VIA_STEP = 3.2

# pads of a stair of vias, the metal around them and the least metal width, um
STAIR_PAD = {"via2": 0.4, "via3": 0.4, "via4": 0.4, "via5": 1.2, "via6": 2.2}
STAIR_SPACE = 0.6
METAL_OVER = {"metal2": 0.0, "metal3": 0.0, "metal4": 0.05, "metal5": 0.05, "metal6": 0.2, "metal7": 0.1}
METAL_MIN = {"metal6": 1.8, "metal7": 2.4}

# nets of the b half, strapped on the right
RIGHT = ("bpn", "bnn", "cpn", "cnn", "outn", "inn")

# Straps nearest the rows, an empty place between any two of them, so that node B of one half couples
# neither to the other node B nor to the input through the channel, and both halves see the same neighbours.
LEFT_ORDER = ("inp", None, "outp", None, "bpp", None, "bnp", None)
RIGHT_ORDER = ("inn", None, "outn", None, "bpn", None, "bnn")

# Node C joins four neighbouring rows only, so its straps stand beside them and its tracks stay short
LOCAL = ("cpp", "cnp", "cpn", "cnn")

# rows below the pair, and rows above the capacitors from the bottom up, node C's rows together in the middle
BELOW = ("sinks",)
ABOVE = ("cascodes_n", "outputs_n", "outputs_p", "cascodes_p", "sources")


def translate(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def stair(sketch, x, y, upper, lower, direction):
    """Vias from metal upper down to metal lower, stepping along x from x, and the x of the last via."""
    layers = kit.METALS[kit.METALS.index(lower): kit.METALS.index(upper) + 1][::-1]
    vias = [kit.VIAS[(layers[index + 1], layers[index])] for index in range(len(layers) - 1)]
    xs = [x]
    for before, after in zip(vias, vias[1:]):
        xs.append(xs[-1] + direction * (STAIR_PAD[before] / 2 + STAIR_SPACE + STAIR_PAD[after] / 2))

    # each metal spans the vias above and below it
    for index, metal in enumerate(layers):
        touching = [position for position in (index - 1, index) if 0 <= position < len(vias)]
        half = max(STAIR_PAD[vias[position]] for position in touching) / 2 + METAL_OVER[metal]
        half = max(half, METAL_MIN.get(metal, 0.0) / 2)
        low = min(xs[position] for position in touching)
        high = max(xs[position] for position in touching)
        sketch.rect(metal, (low - half, y - half, high + half, y + half))
    for via, position in zip(vias, xs):
        sketch.pad(via, position, y, STAIR_PAD[via])
    return xs[-1]


def draw_core(point, design_path, folder):
    pair_sketch, pair = draw_pair(point["ota_pair"], design_path, folder)
    ca_sketch, ca = draw_ca(point["ota_ca"], design_path, folder)
    sketch = Sketch("ota_core", design_path, children=[pair_sketch, ca_sketch])
    floor = Floor(sketch, folder, right=RIGHT, partner=floorplan.CORE_PARTNERS)
    rows = {row.name: row for row in floorplan.core_rows(point["devices"])}
    sketch.comment("finger cells")
    for row in rows.values():
        for width in sorted(set(row.widths())):
            floor.finger(row.device, width, row.l)
    rings = []

    # sinks and tail below the pair
    for name in BELOW:
        rings.append(floor.add_row(rows[name], centre=0.0))

    # input pair on the centre line, its pins up to the first routing levels
    sketch.comment("input pair")
    box = pair["box"]
    dx, dy = -(box[0] + box[2]) / 2, floor.base("n") - box[1]
    sketch.raw(f"put ota_pair {dx:.3f} {dy:.3f}")
    ring = pair["ring"]
    floor.tabs.append({"net": "vss", "box": translate(ring["sides"][0], dx, dy), "left": ring["outer"][0] + dx})
    pair_box = translate(box, dx, dy)
    floor.block(pair_box)
    start = pair_box[3] + LEVEL_START
    levels = {"bpp": start, "bpn": start, "inp": start + TRACK_PITCH, "inn": start + TRACK_PITCH,
              "tail": start + 2 * TRACK_PITCH}
    for name, strap in pair["straps"]:
        net = {"dp": "bpp", "dn": "bpn"}.get(name, name)
        x0, _, x1, top = translate(strap, dx, dy)
        if name == "tail" and x0 > 0:
            continue
        middle = (x0 + x1) / 2
        y = levels[net]
        sketch.rect("metal4", (x0, top - PAD, x1, y + PAD / 2))
        sketch.pad("via3", middle, y)
        sketch.pad("via2", middle, y)
        floor.track(net, y, middle - PAD / 2, middle + PAD / 2)
    band = max(levels.values()) + BLOCK_GAP

    # Ahuja capacitors on the centre line above the pair
    sketch.comment("Ahuja capacitors")
    box = ca["box"]
    cx, cy = -(box[0] + box[2]) / 2, band - box[1]
    sketch.raw(f"put ota_ca {cx:.3f} {cy:.3f}")
    ca_box = translate(box, cx, cy)
    middle = ca["middle"] + cy
    buses = {name: translate(bus, cx, cy) for name, bus in ca["buses"].items()}
    ring = ca["ring"]
    floor.tabs.append({"net": "vss", "box": translate(ring["sides"][0], cx, cy), "left": ring["outer"][0] + cx})

    # neutralising and input capacitor units
    compensation = point["compensation"]
    shapes = {}
    for kind in ("c_n", "c_in"):
        unit = compensation[kind]
        params = {"w": unit["unit_w"], "l": unit["unit_l"], "m": 1}
        plate, top, _ = mim_geometry(probe_device(unit["device"], params, floor.folder)[0])
        shapes[kind] = {"plate": plate, "top": top, "units": unit["units"]}
        sketch.raw(f"set {kind} [devcell sg13g2::{unit['device']} {{{_params(params)}}}]")
    side = 3 * SLOT + SIDE_MARGIN
    drops = []
    for direction, half in ((-1, "left"), (1, "right")):
        drops += _side(sketch, floor, direction, ca_box, buses, middle, shapes, side)
    band_top = max([ca_box[3]] + [drop["y"] for drop in drops]) + BLOCK_GAP

    # routing levels above the capacitors, b-half nets sharing the height of their a-half partner
    order = ("bpp", "bnp", "outp", "inp", "inn")
    heights = {net: band_top + index * TRACK_PITCH for index, net in enumerate(order)}
    for net, partner in floorplan.CORE_PARTNERS.items():
        if partner in heights and net not in heights:
            heights[net] = heights[partner]
    spans = {}
    for drop in drops:
        y = heights[drop["net"]]
        sketch.rect("metal3", (drop["x"] - PAD / 2, drop["y"] - PAD / 2, drop["x"] + PAD / 2, y + PAD / 2))
        sketch.pad("via2", drop["x"], y)
        low, high = spans.get(drop["net"], (drop["x"], drop["x"]))
        spans[drop["net"]] = (min(low, drop["x"]), max(high, drop["x"]))
    for net, (low, high) in spans.items():
        floor.track(net, heights[net], low - PAD / 2, high + PAD / 2)
    outer = max(abs(drop["x"]) for drop in drops) + 2.0
    floor.block((min(-outer, ca_box[0]), ca_box[1], max(outer, ca_box[2]), max(heights.values()) + BLOCK_GAP))

    # cascode, battery and output rows, then the sources
    for name in ABOVE:
        rings.append(floor.add_row(rows[name], centre=0.0))
    floor.finish(netlist.PORTS["ota_core"], LEFT_ORDER, RIGHT_ORDER, LOCAL)
    return sketch, {"rows": [rows[name] for name in BELOW + ABOVE], "rings": rings, "floor": floor,
                    "ports": sketch.ports}


def _side(sketch, floor, direction, ca_box, buses, middle, shapes, side):
    """One side of the capacitor band: the stairs of ota_ca's buses, C_N and the C_IN units. Returns the drops."""
    left = direction < 0
    out, nodes, other = ("outp", ("bnp", "bpp"), "bpn") if left else ("outn", ("bnn", "bpn"), "bpp")
    cross, own = ("inp", "inn") if left else ("inn", "inp")
    edge = ca_box[0] if left else ca_box[2]
    drops = []
    sketch.comment(f"capacitor band, {'left' if left else 'right'} side")

    # output bus of ota_ca down to metal3 in the first slot
    bus = buses[out]
    x = edge + direction * SLOT / 2
    y = (bus[1] + bus[3]) / 2
    sketch.rect("metal4", (min(edge, x) - PAD / 2, bus[1], max(edge, x) + PAD / 2, bus[3]))
    sketch.pad("via3", x, y)
    drops.append({"net": out, "x": x, "y": y})

    # node B buses of ota_ca down to metal3 in the next slots
    for slot, net in enumerate(nodes, 1):
        bus = buses[net]
        y = (bus[1] + bus[3]) / 2
        x = edge + direction * (slot * SLOT + STAIR_PAD["via6"] / 2)
        sketch.rect("metal7", (min(edge, x) - 1.2, bus[1], max(edge, x) + 1.2, bus[3]))
        drops.append({"net": net, "x": stair(sketch, x, y, "metal7", "metal3", direction), "y": y})

    # C_N of the other half's node B, its top plate under that half's bus carried across
    plate, top = shapes["c_n"]["plate"], shapes["c_n"]["top"]
    x_cn = edge - side - plate[2] if left else edge + side - plate[0]
    sketch.put("c_n", x_cn, middle)
    top_box = translate(top, x_cn, middle)
    sketch.rect("metal6", top_box)
    bus = buses[other]
    far = top_box[0] + 1.2 if left else top_box[2] - 1.2
    sketch.rect("metal7", (min(far, edge) - 1.2, bus[1], max(far, edge) + 1.2, bus[3]))
    x = top_box[0] + 2.0
    while x + 1.1 <= top_box[2] - 0.9:
        sketch.pad("via6", x, (bus[1] + bus[3]) / 2, STAIR_PAD["via6"])
        x += BUS_VIA_STEP

    # bottom plate of C_N, the input of this side, up past the plate and down to metal3
    plate_box = translate(plate, x_cn, middle)
    x = plate_box[0] + 3.0 if left else plate_box[2] - 3.0
    drops.append(_bottom_drop(sketch, plate_box, x, direction, cross))

    # C_IN units beyond C_N, plates joined, bottom plate on this side's input and top plate on the other
    plate, top = shapes["c_in"]["plate"], shapes["c_in"]["top"]
    width = plate[2] - plate[0]
    edge_cn = plate_box[0] if left else plate_box[2]
    xs = []
    for index in range(shapes["c_in"]["units"]):
        offset = CAP_SPACE + index * (width + CAP_SPACE)
        xs.append(edge_cn - offset - plate[2] if left else edge_cn + offset - plate[0])
    for x in xs:
        sketch.put("c_in", x, middle)
    plates = [translate(plate, x, middle) for x in xs]
    tops = [translate(top, x, middle) for x in xs]
    joined_plate = (min(b[0] for b in plates), plates[0][1], max(b[2] for b in plates), plates[0][3])
    joined_top = (min(b[0] for b in tops), tops[0][1], max(b[2] for b in tops), tops[0][3])
    sketch.rect("metal5", joined_plate)
    sketch.rect("metal6", joined_top)

    # bottom plate near C_N, top plate at the far end
    near = joined_plate[2] - 3.0 if left else joined_plate[0] + 3.0
    drops.append(_bottom_drop(sketch, joined_plate, near, direction, cross))
    x = joined_top[0] + 2.0 if left else joined_top[2] - 2.0
    island = joined_plate[3] + ISLAND_RISE
    sketch.rect("metal6", (x - 0.9, joined_top[1] + 1.0, x + 0.9, island + 0.9))
    end = stair(sketch, x, island, "metal6", "metal3", -direction)
    drops.append({"net": own, "x": end, "y": island})
    return drops


def _bottom_drop(sketch, plate_box, x, direction, net):
    """Metal5 from a bottom plate's upper edge to a stair down to metal3 above it."""
    y = plate_box[3] + RISE
    sketch.rect("metal5", (x - 0.3, plate_box[3] - 0.5, x + 0.3, y))
    end = stair(sketch, x, y, "metal5", "metal3", direction)
    return {"net": net, "x": end, "y": y}
