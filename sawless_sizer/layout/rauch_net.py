"""Rauch network cell."""

from pathlib import Path

from .. import kit, netlist, placement
from .drawing import PAD, Sketch, _params, probe_device
from .ota_ca import CAP_GAP, CAP_ROW_GAP, TOP_BUS_PITCH, TOP_BUS_WIDTH, TOP_PAD, TOP_VIA_PAD, mim_geometry
from .rows import STRAP_WIDTH, Floor, add_strips

# strips of the resistor row from the top down, as (name, left net, right net)
STRIPS = (("RD1", "vss", "vss"), ("R1p", "xp", "vgp"), ("R2p", "xp", "outp"), ("R2n", "xn", "outn"),
          ("R1n", "xn", "vgn"), ("RD2", "vss", "vss"))

# C1 buses and the gaps around the arrays, um
PLATE_BUS_WIDTH = 2.0
ROW_CLEAR = 2.0
ARRAY_CLEAR = 1.5
CHANNEL_CLEAR = 1.0
JOIN_CLEAR = 1.2
JOIN_WIDTH = 1.0
VIA_GAP = 0.3
TAB_WIDTH = 3.6
GAP_BUS_OFFSET = 0.65

# TopMetal1 reaches 0.42 um past a TopVia1 cut of 0.42 um (TV1.d), beyond the via pad that Magic draws
TOP_METAL_OVER_VIA5 = 0.65


class Stack:
    """Staggered vias from Metal2 up to one metal, the lowest at x and each next one further right."""

    def __init__(self, sketch, upper, x, y):
        self.sketch, self.y = sketch, y
        top = kit.METALS.index(upper)
        self.places = []
        for via in (kit.VIAS[(kit.METALS[index], kit.METALS[index + 1])] for index in range(1, top)):
            size = kit.VIA_PAD[via]
            if self.places:
                last, last_size = self.places[-1][1], kit.VIA_PAD[self.places[-1][0]]
                self.places.append((via, last + (last_size + size) / 2 + VIA_GAP))
            else:
                self.places.append((via, x))

    @property
    def right(self):
        via, x = self.places[-1]
        return x + kit.VIA_PAD[via] / 2

    def draw(self):
        sketch, y = self.sketch, self.y
        for via, x in self.places:
            sketch.pad(via, x, y, kit.VIA_PAD[via])

        # each metal between two vias bridges them, at least as wide as the larger pad
        for index in range(len(self.places) - 1):
            (lower, x0), (upper, x1) = self.places[index], self.places[index + 1]
            metal = kit.METALS[index + 2]
            half = max(kit.VIA_PAD[lower], kit.VIA_PAD[upper]) / 2
            reach = TOP_METAL_OVER_VIA5 if lower == "via5" else kit.VIA_PAD[lower] / 2
            sketch.rect(metal, (x0 - reach, y - half, x1 + kit.VIA_PAD[upper] / 2, y + half))


def _probe(sketch, variable, w, l, folder):
    params = {"w": w, "l": l, "m": 1}
    plate, top, _ = mim_geometry(probe_device("cap_cmim", params, folder)[0])
    sketch.raw(f"set {variable} [devcell sg13g2::cap_cmim {{{_params(params)}}}]")
    return {"plate": plate, "top": top}


def _strip_lengths(network):
    width = network["resistor_width"]
    return {name: kit.snap_size(network[f"{name}_squares"] * width) for name in ("r1", "r2")}


def draw_net(network, design_path, folder):
    segments = (network["r1_segments"], network["r2_segments"])
    if segments != (1, 1):
        raise placement.PlacementError(f"rauch_net draws R1 and R2 as single strips, and the design point asks for "
                                       f"{segments[0]} and {segments[1]} segments")
    probes = Path(folder) / "probe"
    sketch = Sketch("rauch_net", design_path)
    floor = Floor(sketch, folder)

    # draw the resistor row, a dummy strip as long as R1 at each end
    sketch.comment("strip cells")
    lengths = _strip_lengths(network)
    strip_lengths = [lengths["r2" if name.startswith("R2") else "r1"] for name, _, _ in STRIPS]
    ring = add_strips(floor, "R1 and R2", [(left, right) for _, left, right in STRIPS],
                      network["resistor_width"], strip_lengths)
    join_x = ring["outer"][0] + PAD / 2

    # probe the cap_cmim cells
    sketch.comment("capacitor cells")
    c1 = _probe(sketch, "c1unit", *network["c1_unit"], probes)
    c2w, c2l = network["c2_unit"]
    narrow = placement.NET_DUMMY_WIDTH
    c2 = {kind: _probe(sketch, f"c2{kind}", w, l, probes)
          for kind, (w, l) in {"unit": (c2w, c2l), "side": (narrow, c2l), "edge": (c2w, narrow),
                               "corner": (narrow, narrow)}.items()}

    # place the C2 core in two rows above the resistor ring, in its ring of narrow dummies
    plate, top = c2["unit"]["plate"], c2["unit"]["top"]
    side, edge, corner = c2["side"]["plate"], c2["edge"]["plate"], c2["corner"]["plate"]
    columns = placement.c2_columns(network["c2_units"])
    left = Stack(sketch, "metal7", join_x, 0.0).right + ARRAY_CLEAR - corner[0]
    pitch_x = plate[2] - plate[0] + CAP_GAP
    first_x = left + side[2] + CAP_GAP - plate[0]
    xs = [first_x + index * pitch_x for index in range(len(columns))]
    bottom = ring["outer"][3] + ROW_CLEAR - corner[1]
    core_y0 = bottom + edge[3] + CAP_GAP - plate[1]
    core_y = [core_y0, core_y0 + plate[3] - plate[1] + CAP_ROW_GAP]
    right = xs[-1] + plate[2] + CAP_GAP - side[0]
    upper = core_y[1] + plate[3] + CAP_GAP - edge[1]
    middle = (core_y[0] + core_y[1]) / 2

    sketch.comment("C2 units and their dummy ring")
    for y in core_y:
        sketch.row("c2unit", xs, y)
        sketch.row("c2side", [left, right], y)
    for y in (bottom, upper):
        sketch.row("c2edge", xs, y)
        sketch.row("c2corner", [left, right], y)
    for x in xs:
        sketch.rect("metal5", (x + plate[0], core_y[0] + plate[1], x + plate[2], core_y[1] + plate[3]))
        sketch.rect("metal6", (x + top[0], core_y[0] + top[1], x + top[2], core_y[1] + top[3]))
    for layer, key in (("metal5", "plate"), ("metal6", "top")):
        box = c2["corner"][key]
        sketch.rect(layer, (left + box[0], bottom + box[1], right + box[2], bottom + box[3]))
        sketch.rect(layer, (left + box[0], upper + box[1], right + box[2], upper + box[3]))
        sketch.rect(layer, (left + box[0], bottom + box[1], left + box[2], upper + box[3]))
        sketch.rect(layer, (right + box[0], bottom + box[1], right + box[2], upper + box[3]))

    # bus the C2 bottom plates on Metal4 in the row gap and the top plates on Metal7, out to the left
    sketch.comment("C2 buses")
    nets = {"P": ("outp", "vgp"), "N": ("outn", "vgn")}
    plate_bus = {"outp": middle - GAP_BUS_OFFSET, "outn": middle + GAP_BUS_OFFSET}
    top_bus = {"vgp": middle - TOP_BUS_PITCH / 2, "vgn": middle + TOP_BUS_PITCH / 2}
    joins = []
    for net, y in plate_bus.items():
        stack = Stack(sketch, "metal4", join_x, y)
        sketch.bus("metal4", y, stack.places[-1][1] - PAD / 2, xs[-1] + PAD / 2)
        joins.append((net, stack))
    for net, y in top_bus.items():
        stack = Stack(sketch, "metal7", join_x, y)
        sketch.bus("metal7", y, stack.places[-1][1] - TOP_PAD / 2, xs[-1] + plate[2], TOP_BUS_WIDTH)
        joins.append((net, stack))
    for x, mark in zip(xs, columns):
        bottom_net, top_net = nets[mark]
        sketch.pad("via4", x, plate_bus[bottom_net])
        sketch.pad("via6", x, top_bus[top_net], TOP_PAD)

    # tie the dummy plates together in a tab left of the ring and on to vss
    sketch.comment("C2 dummy tab")
    box = c2["corner"]["plate"]
    tab_y = bottom + (box[1] + box[3]) / 2
    tab = (left + box[0] - TAB_WIDTH, bottom + box[1], left + box[0], bottom + box[3])
    sketch.rect("metal5", (tab[0], tab[1], left + box[0] + 0.5, tab[3]))
    sketch.rect("metal6", (tab[0], tab[1], left + c2["corner"]["top"][0], tab[3]))
    sketch.pad("via5", tab[0] + 0.4 + TOP_VIA_PAD / 2, tab_y, TOP_VIA_PAD)
    stack = Stack(sketch, "metal5", join_x, tab_y)
    sketch.bus("metal5", tab_y, stack.places[-1][1] - PAD / 2, tab[0] + 0.5, 1.0)
    joins.append(("vss", stack))

    # stack C1 in columns, its bottom plate buses below and above them
    units = network["c1_units"]
    c1_columns = placement.c1_columns(units)
    plate, top = c1["plate"], c1["top"]
    pitch_x = plate[2] - plate[0] + CAP_GAP
    pitch_y = plate[3] - plate[1] + CAP_GAP
    low_bus = ring["outer"][1] - CAP_GAP - PLATE_BUS_WIDTH / 2
    row_y = low_bus + PLATE_BUS_WIDTH / 2 + CAP_GAP - plate[1]
    tallest = max(height for _, height in c1_columns)
    high_bus = row_y + (tallest - 1) * pitch_y + plate[3] + CAP_GAP + PLATE_BUS_WIDTH / 2
    for net, y in (("xp", low_bus), ("xn", high_bus)):
        joins.append((net, Stack(sketch, "metal5", join_x, y)))

    # join every part to the channel of straps on a Metal2 track
    for net, stack in joins:
        floor.track(net, stack.y, join_x - PAD / 2, join_x + PAD / 2)
    straps = floor.finish(netlist.PORTS["rauch_net"])
    sketch.comment("joins to the channel")
    for _, stack in joins:
        stack.draw()

    # place C1 left of its inner joins, which stand clear of the MIM and of the channel
    via6 = min(straps.values()) - STRAP_WIDTH / 2 - CHANNEL_CLEAR - TOP_PAD / 2
    via5 = via6 - TOP_PAD / 2 - VIA_GAP - TOP_METAL_OVER_VIA5
    last_x = via5 - JOIN_WIDTH / 2 - JOIN_CLEAR - plate[2]
    xs = [last_x - (len(c1_columns) - 1 - index) * pitch_x for index in range(len(c1_columns))]
    sketch.comment(f"C1, {units} units of {network['c1_unit'][0]:g} um in columns {''.join(o for o, _ in c1_columns)}")
    for x, (orientation, height) in zip(xs, c1_columns):
        ys = [row_y + index * pitch_y for index in range(height)]
        for y in ys:
            sketch.put("c1unit", x, y)
        sketch.rect("metal5", (x + plate[0], ys[0] + plate[1], x + plate[2], ys[-1] + plate[3]))
        sketch.rect("metal6", (x + top[0], ys[0] + top[1], x + top[2], ys[-1] + top[3]))
        if orientation == "a":
            sketch.rect("metal5", (x + plate[0], ys[-1] + plate[3], x + plate[2], high_bus))
        else:
            sketch.rect("metal5", (x + plate[0], low_bus, x + plate[2], ys[0] + plate[1]))

    # bus the C1 bottom plates on Metal5 and the top plates on Metal7 across the lowest row
    sketch.comment("C1 buses")
    c1_left = xs[0] + plate[0]
    ends = {stack.y: stack.right for net, stack in joins if net in ("xp", "xn")}
    for y in (low_bus, high_bus):
        sketch.bus("metal5", y, c1_left, ends[y], PLATE_BUS_WIDTH)
    top_bus = {"xp": row_y - TOP_BUS_PITCH / 2, "xn": row_y + TOP_BUS_PITCH / 2}
    for net, y in top_bus.items():
        sketch.bus("metal7", y, c1_left, via6 + TOP_PAD / 2, TOP_BUS_WIDTH)
    for x, (orientation, _) in zip(xs, c1_columns):
        sketch.pad("via6", x, top_bus["xp" if orientation == "a" else "xn"], TOP_PAD)

    # join each bottom plate bus to its top plate bus right of the array
    sketch.comment("C1 inner joins")
    half = kit.VIA_PAD["via5"] / 2
    for net, (y0, y1) in (("xp", (low_bus, top_bus["xp"])), ("xn", (top_bus["xn"], high_bus))):
        y = top_bus[net]
        sketch.strap("metal5", via5, y0 - half, y1 + half, JOIN_WIDTH)
        sketch.pad("via5", via5, y, kit.VIA_PAD["via5"])
        sketch.pad("via6", via6, y, TOP_PAD)
        sketch.rect("metal6", (via5 - TOP_METAL_OVER_VIA5, y - TOP_PAD / 2, via6 + TOP_PAD / 2, y + TOP_PAD / 2))

    return sketch, {"c1_columns": c1_columns, "c2_columns": columns, "ring": ring, "straps": straps,
                    "ports": sketch.ports}
