"""Magic Tcl writer for the op-amp's central cells."""

import re
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from . import kit, magic, placement

TEMPLATES = Environment(loader=PackageLoader("sawless_sizer", "templates"), undefined=StrictUndefined, keep_trailing_newline=True)

# routing pitches, um
BUS_WIDTH = 0.6
BUS_PITCH = 1.2
STRAP_WIDTH = 0.8
STRAP_PITCH = 1.6
STUB_WIDTH = 0.4
PAD = 0.4
FINGER_GAP = 0.42

# ring diffusion and contact types in Magic, p+ ties the substrate and n+ an n-well
RING_TYPES = {"p": ("hvpsd", "hvpsc"), "n": ("hvnsd", "hvnsc")}


def fmt(value):
    return f"{kit.snap(value):.3f}"


class Sketch:
    """Tcl commands of one cell, with coordinates in um."""

    def __init__(self, cell, design_path):
        self.cell = cell
        self.lines = [TEMPLATES.get_template("prologue.tcl.j2").render(cell=cell, design=design_path)]
        self.ports = []

    def comment(self, text):
        self.lines.append(f"\n# {text}")

    def raw(self, text):
        self.lines.append(text)

    def rect(self, layer, box):
        x0, y0, x1, y1 = box
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle {box} in {self.cell}")
        self.lines.append(f"rect {layer} {fmt(x0)} {fmt(y0)} {fmt(x1)} {fmt(y1)}")

    def pad(self, via, x, y, size=PAD):
        half = size / 2
        self.rect(via, (x - half, y - half, x + half, y + half))

    def put(self, variable, x, y, orient="0"):
        self.lines.append(f"put ${variable} {fmt(x)} {fmt(y)} {orient}")

    def pin(self, name, layer, box):
        self.ports.append(name)
        x0, y0, x1, y1 = box
        self.lines.append(f"pin {name} {layer} {len(self.ports)} {fmt(x0)} {fmt(y0)} {fmt(x1)} {fmt(y1)}")

    def bus(self, layer, y, x0, x1, width=BUS_WIDTH):
        """Horizontal wire centred on y."""
        box = (x0, y - width / 2, x1, y + width / 2)
        self.rect(layer, box)
        return box

    def strap(self, layer, x, y0, y1, width=STRAP_WIDTH):
        """Vertical wire centred on x."""
        box = (x - width / 2, y0, x + width / 2, y1)
        self.rect(layer, box)
        return box

    def ladder(self, lower, upper, box, step=1.0):
        """Staggered vias from metal lower up to metal upper inside box, with every metal between."""
        first, last = kit.METALS.index(lower), kit.METALS.index(upper)
        for metal in kit.METALS[first + 1 : last]:
            self.rect(metal, box)
        x = box[0] + step
        y = (box[1] + box[3]) / 2
        for index in range(first, last):
            via = kit.VIAS[(kit.METALS[index], kit.METALS[index + 1])]
            for _ in range(2):
                self.pad(via, x, y, kit.VIA_PAD[via])
                x += step

    def row(self, variable, xs, y, flip=False):
        """One row of cells centred at xs and y, flipped upside down on request."""
        for x in xs:
            self.put(variable, x, y, "v" if flip else "0")

    def guard_ring(self, ring, polarity):
        """Closed substrate ring with contacts and metal1, n+ rings sit in an n-well."""
        diffusion, contact = RING_TYPES[polarity]
        inset = kit.RING_CONTACT_INSET
        if polarity == "n":
            x0, y0, x1, y1 = ring["outer"]
            self.rect("nwell", (x0 - kit.NWELL_OVER_RING, y0 - kit.NWELL_OVER_RING, x1 + kit.NWELL_OVER_RING, y1 + kit.NWELL_OVER_RING))
        for side in ring["sides"]:
            self.rect(diffusion, side)
        for x0, y0, x1, y1 in ring["sides"]:
            self.rect(contact, (x0 + inset, y0 + inset, x1 - inset, y1 - inset))
        for side in ring["sides"]:
            self.rect("metal1", side)

    def text(self, gds_path):
        tail = [
            "\n# write the cell",
            "select top cell",
            "save " + self.cell,
            f"gds write {gds_path}",
            "quit -noprompt",
        ]
        return "\n".join(self.lines + tail) + "\n"


def _params(values):
    return " ".join(f"{key} {value}" for key, value in values.items())


def probe_device(device, params, folder):
    """Generate one device in Magic and return its outline and terminals."""
    folder = Path(folder)
    script = folder / f"probe_{device}.tcl"
    folder.mkdir(parents=True, exist_ok=True)
    script.write_text(TEMPLATES.get_template("probe.tcl.j2").render(device=device, params=_params(params)))
    output = magic.run(script, folder, f"probe_{device}.out")
    found = re.search(r"^PROBE_CELL (\S+)", output, re.M)
    if not found:
        raise magic.MagicError(f"the probe of {device} printed no cell name")
    rects, labels = magic.read_mag(folder / f"{found.group(1)}.mag")
    return rects, labels


def _union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def mos_geometry(rects, labels):
    """Outline and metal2 terminals of a one-finger MOS cell from the kit's generator."""
    outline = _union([box for boxes in rects.values() for box in boxes])
    metal2 = rects.get("metal2", []) + rects.get("via1", [])
    terminals = {}
    for label in labels:
        x = label["box"][0]
        if label["text"] in ("S", "D"):
            hits = [b for b in metal2 if b[0] <= x <= b[2]]
            if hits:
                terminals[label["text"]] = _union(hits)
    bars = [b for b in metal2 if b[0] <= 0 <= b[2] and b[2] - b[0] > b[3] - b[1]]
    if not bars or "S" not in terminals or "D" not in terminals:
        raise magic.MagicError("the probed device has no metal2 gate bar or source and drain strips")
    terminals["G"] = _union(bars)
    return outline, terminals


def _buses(names, start, direction):
    """Centre lines of horizontal buses, the first nearest to start."""
    return [(name, start + direction * (BUS_WIDTH / 2 + 0.5 + index * BUS_PITCH)) for index, name in enumerate(names)]


def _stub(sketch, terminal, cx, cy, flip, target, width=None):
    """Metal2 from a device terminal to a via2 on the bus at height target."""
    x0, y0, x1, y1 = terminal
    low, high = (cy - y1, cy - y0) if flip else (cy + y0, cy + y1)
    mid = cx + (x0 + x1) / 2
    half = (x1 - x0) / 2 if width is None else width / 2
    low = min(low, target - PAD / 2)
    high = max(high, target + PAD / 2)
    sketch.rect("metal2", (mid - half, low, mid + half, high))
    sketch.pad("via2", mid, target)


def draw_pair(pair, design_path, folder):
    device = pair["device"]
    params = {"w": pair["finger_w"], "l": pair["l"], "nf": 1, "m": 1, "guard": 0, "topc": 0, "botc": 1}
    outline, terms = mos_geometry(*probe_device(device, params, Path(folder) / "probe"))
    pattern = placement.common_centroid(pair["fingers"], pair["rows"])
    width = outline[2] - outline[0]
    pitch = width + FINGER_GAP

    sketch = Sketch("ota_pair", design_path)
    sketch.comment("finger cell")
    sketch.raw(f"set finger [devcell sg13g2::{device} {{{_params(params)}}}]")

    # Rows come in pairs, even rows upright with gates below and odd rows flipped
    # with gates above. Both rows list their buses bottom up, so dp lies next to
    # one row and dn next to the other, and the drain stubs and neighbours of dp
    # and dn come out equal.
    sd_names = ["dp", "tail", "dn"]
    gate_names = ["inp", "inn"]
    buses = {}
    centres = []
    y = 0.0
    for row in range(len(pattern)):
        if row % 2 == 0:
            gates = _buses(gate_names, y, 1)
            y = gates[-1][1] + BUS_WIDTH / 2 + 0.5
            centres.append(y - outline[1])
            y = centres[-1] + outline[3]
            sd = _buses(sd_names, y, 1)
            y = sd[-1][1] + BUS_WIDTH / 2
        else:
            sd = _buses(sd_names, y, 1)
            y = sd[-1][1] + BUS_WIDTH / 2 + 0.5
            centres.append(y + outline[3])
            y = centres[-1] - outline[1]
            gates = _buses(gate_names, y, 1)
            y = gates[-1][1] + BUS_WIDTH / 2
        buses[row] = {"gate": gates, "sd": sd}

    # columns
    xs = [index * pitch - outline[0] for index in range(len(pattern[0]))]
    array = (xs[0] + outline[0], centres[0] + outline[1], xs[-1] + outline[2], centres[-1] - outline[1])
    ring = placement.ring(array)

    # straps outside the ring, mirrored left and right, one tail strap on each side
    sides = {"left": ["dp", "inp", "tail"], "right": ["dn", "inn", "tail"]}
    straps = []
    for index, name in enumerate(sides["left"]):
        straps.append((name, ring["outer"][0] - 1.0 - STRAP_WIDTH / 2 - index * STRAP_PITCH))
    for index, name in enumerate(sides["right"]):
        straps.append((name, ring["outer"][2] + 1.0 + STRAP_WIDTH / 2 + index * STRAP_PITCH))
    bus_x0 = min(x for _, x in straps) - STRAP_WIDTH / 2
    bus_x1 = max(x for _, x in straps) + STRAP_WIDTH / 2

    # fingers
    sketch.comment("fingers")
    nets = {"A": ("inp", "dp"), "B": ("inn", "dn")}
    for row, line in enumerate(pattern):
        flip = row % 2 == 1
        cy = centres[row]
        gate_bus = dict(buses[row]["gate"])
        sd_bus = dict(buses[row]["sd"])
        sketch.row("finger", xs, cy, flip)
        for column, mark in enumerate(line):
            cx = xs[column]
            if mark == placement.DUMMY:
                box = (cx + outline[0], cy + outline[1], cx + outline[2], cy + outline[3])
                if column == 0:
                    box = (ring["inner"][0] - 0.1, box[1], box[2], box[3])
                else:
                    box = (box[0], box[1], ring["inner"][2] + 0.1, box[3])
                sketch.rect("metal1", box)
                continue
            gate_net, drain_net = nets[mark]

            # gate stub to its bus
            _stub(sketch, terms["G"], cx, cy, flip, gate_bus[gate_net], STUB_WIDTH)

            # source and drain stubs to their buses
            _stub(sketch, terms["S"], cx, cy, flip, sd_bus["tail"])
            _stub(sketch, terms["D"], cx, cy, flip, sd_bus[drain_net])

    # horizontal buses and vertical straps
    sketch.comment("buses")
    spans = {}
    for row in buses:
        for name, by in buses[row]["gate"] + buses[row]["sd"]:
            sketch.bus("metal3", by, bus_x0, bus_x1)
            for strap, x in straps:
                if strap == name:
                    sketch.pad("via3", x, by)
            low, high = spans.get(name, (by, by))
            spans[name] = (min(low, by), max(high, by))
    sketch.comment("straps")
    boxes = {}
    for name, x in straps:
        low, high = spans[name]
        boxes.setdefault(name, sketch.strap("metal4", x, low - BUS_WIDTH / 2, high + BUS_WIDTH / 2))

    # guard ring
    sketch.comment("guard ring")
    sketch.guard_ring(ring, "p")

    # ports
    sketch.comment("ports")
    for name in ("inp", "inn", "dp", "dn", "tail"):
        sketch.pin(name, "metal4", boxes[name])
    sketch.pin("vss", "metal1", ring["sides"][0])
    return sketch, {"pattern": pattern, "ring": ring, "array": array, "ports": sketch.ports}


def write_cell(sketch, folder, gds_folder):
    folder = Path(folder)
    gds_folder = Path(gds_folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds_folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{sketch.cell}.tcl"
    gds = (gds_folder / f"{sketch.cell}.gds").resolve()
    script.write_text(sketch.text(gds))

    # Magic's load reads an old CELL.mag from the folder and paints over it, so start clean
    for stale in (folder / f"{sketch.cell}.mag", gds):
        if stale.exists():
            stale.unlink()
    magic.run(script, folder, f"{sketch.cell}.out")
    if not gds.exists():
        raise magic.MagicError(f"magic wrote no {gds}")
    return gds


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
    return sketch, {"columns": columns, "ports": sketch.ports}
