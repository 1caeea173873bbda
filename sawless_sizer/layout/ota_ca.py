"""Ahuja capacitor array cell."""

from pathlib import Path

from .. import placement
from .drawing import Sketch, _params, _union, probe_device

# capacitor array, um
CAP_GAP = 0.8
CAP_ROW_GAP = 2.6
TOP_BUS_WIDTH = 2.4
TOP_BUS_PITCH = 4.6
TOP_PAD = 2.2
TOP_VIA_PAD = 1.2
TAB_WIDTH = 10.0
TAB_HEIGHT = 3.2


def mim_geometry(rects):
    plate = _union(rects["metal5"])
    top = _union(rects["mimcapcontact"])
    mim = _union(rects["mimcap"] + rects["mimcapcontact"])
    return plate, top, mim


def draw_ca(ca, design_path, folder):
    probes = Path(folder) / "probe"
    sizes = {
        "unit": (ca["unit_w"], ca["unit_l"]),
        "side": (ca["dummy_width"], ca["unit_l"]),
        "edge": (ca["unit_w"], ca["dummy_width"]),
        "corner": (ca["dummy_width"], ca["dummy_width"]),
    }
    shapes = {}
    for kind, (w, l) in sizes.items():
        plate, top, _ = mim_geometry(probe_device(ca["device"], {"w": w, "l": l, "m": 1}, probes)[0])
        shapes[kind] = {"params": {"w": w, "l": l, "m": 1}, "plate": plate, "top": top}
    plate, top = shapes["unit"]["plate"], shapes["unit"]["top"]
    side, edge = shapes["side"]["plate"], shapes["edge"]["plate"]
    columns = placement.ca_columns(ca["units"])

    sketch = Sketch("ota_ca", design_path)
    sketch.comment("unit and dummy cells")
    for kind, shape in shapes.items():
        sketch.raw(f"set {kind} [devcell sg13g2::{ca['device']} {{{_params(shape['params'])}}}]")

    # Unit centres in two core rows. The dummy ring is made of narrow units, which
    # give every core unit a MIM neighbour on each side in less area than full units.
    pitch_x = plate[2] - plate[0] + CAP_GAP
    xs = [index * pitch_x for index in range(len(columns))]
    core_y = [0.0, plate[3] - plate[1] + CAP_ROW_GAP]
    left = xs[0] + plate[0] - CAP_GAP - side[2]
    right = xs[-1] + plate[2] + CAP_GAP - side[0]
    bottom = core_y[0] + plate[1] - CAP_GAP - edge[3]
    upper = core_y[1] + plate[3] + CAP_GAP - edge[1]
    middle = (core_y[0] + core_y[1]) / 2
    sketch.comment("units")
    for y in core_y:
        sketch.row("unit", xs, y)
        sketch.row("side", [left, right], y)
    for y in (bottom, upper):
        sketch.row("edge", xs, y)
        sketch.row("corner", [left, right], y)

    # merge each core column into one plate of each kind
    sketch.comment("core columns")
    for x in xs:
        sketch.rect("metal5", (x + plate[0], core_y[0] + plate[1], x + plate[2], core_y[1] + plate[3]))
        sketch.rect("metal6", (x + top[0], core_y[0] + top[1], x + top[2], core_y[1] + top[3]))

    # dummy ring, plates merged along the ring
    sketch.comment("dummy ring")
    for layer, key in (("metal5", "plate"), ("metal6", "top")):
        corner = shapes["corner"][key]
        sketch.rect(layer, (left + corner[0], bottom + corner[1], right + corner[2], bottom + corner[3]))
        sketch.rect(layer, (left + corner[0], upper + corner[1], right + corner[2], upper + corner[3]))
        sketch.rect(layer, (left + corner[0], bottom + corner[1], left + corner[2], upper + corner[3]))
        sketch.rect(layer, (right + corner[0], bottom + corner[1], right + corner[2], upper + corner[3]))

    # tie the dummy plates together in a tab below the ring
    corner = shapes["corner"]
    edge_x0 = left + corner["plate"][0]
    tab = (edge_x0, bottom + corner["plate"][1] - TAB_HEIGHT, edge_x0 + TAB_WIDTH, bottom + corner["plate"][1])
    sketch.rect("metal5", (tab[0], tab[1], tab[2], bottom + corner["plate"][1] + 0.5))
    sketch.rect("metal6", (tab[0], tab[1], tab[2], bottom + corner["top"][1]))
    step = TOP_VIA_PAD + 1.0
    x = tab[0] + 1.0 + TOP_VIA_PAD / 2
    while x + TOP_VIA_PAD / 2 <= tab[2] - 1.0:
        sketch.pad("via5", x, tab[1] + 1.0 + TOP_VIA_PAD / 2, TOP_VIA_PAD)
        x += step

    # bottom plates on metal4 in the gap between the core rows
    sketch.comment("bottom plate buses")
    bus_x0 = left + corner["plate"][0] - 3.0
    bus_x1 = right + corner["plate"][2] + 3.0
    plate_bus = {"outp": middle - 0.65, "outn": middle + 0.65}
    plate_boxes = {name: sketch.bus("metal4", y, bus_x0, bus_x1) for name, y in plate_bus.items()}
    for x, mark in zip(xs, columns):
        sketch.pad("via4", x, plate_bus[placement.CA_NETS[mark][0]])

    # top plates on metal7 across the core
    sketch.comment("top plate buses")

    # Outer buses carry the PMOS cascode nodes and inner ones the NMOS nodes,
    # so the two halves see the same neighbouring buses.
    names = ["bpp", "bnp", "bnn", "bpn"]
    top_bus = {name: middle + (index - 1.5) * TOP_BUS_PITCH for index, name in enumerate(names)}
    reach = (core_y[0] + top[1], core_y[1] + top[3])
    if min(top_bus.values()) - TOP_PAD / 2 < reach[0] or max(top_bus.values()) + TOP_PAD / 2 > reach[1]:
        raise placement.PlacementError(
            f"the four top plate buses need {3 * TOP_BUS_PITCH + TOP_PAD:.1f} um of top plate across the two rows, "
            f"units of {ca['unit_l']} um give {reach[1] - reach[0]:.1f} um, use longer units"
        )
    top_boxes = {name: sketch.bus("metal7", y, bus_x0, bus_x1, TOP_BUS_WIDTH) for name, y in top_bus.items()}
    for x, mark in zip(xs, columns):
        sketch.pad("via6", x, top_bus[placement.CA_NETS[mark][1]], TOP_PAD)

    # substrate ring around the array, tied to the dummy plates under the tab
    sketch.comment("substrate ring")
    ring = placement.ring((edge_x0, tab[1], right + corner["plate"][2], upper + corner["plate"][3]), space=1.0)
    sketch.guard_ring(ring, "p")
    strip = ring["sides"][0]
    sketch.rect("metal5", (tab[0], strip[1], tab[2], tab[1] + 0.5))
    sketch.ladder("metal1", "metal5", (tab[0], strip[1], tab[2], strip[3]))

    # ports
    sketch.comment("ports")
    for name in ("outp", "outn"):
        sketch.pin(name, "metal4", plate_boxes[name])
    for name in ("bpp", "bnp", "bpn", "bnn"):
        sketch.pin(name, "metal7", top_boxes[name])
    sketch.pin("vss", "metal5", (tab[0], tab[1], tab[2], tab[1] + 1.0 + TOP_VIA_PAD + 1.0))
    buses = {**plate_boxes, **top_boxes}
    box = (min(bus_x0, ring["outer"][0]), ring["outer"][1], max(bus_x1, ring["outer"][2]), ring["outer"][3])
    return sketch, {"columns": columns, "ports": sketch.ports, "buses": buses, "ring": ring, "middle": middle,
                    "box": box}
