"""Magic Tcl drawing helpers shared by the cells."""

import re
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from .. import kit, magic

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

    def __init__(self, cell, design_path, children=()):
        self.cell = cell
        self.lines = [TEMPLATES.get_template("prologue.tcl.j2").render(cell=cell, design=design_path)]
        self.ports = []
        self.children = list(children)

    def cells(self):
        """Sketches of this cell's hierarchy, each once, every child ahead of its parent."""
        found = []
        for child in self.children:
            for sketch in child.cells():
                if sketch.cell not in [seen.cell for seen in found]:
                    found.append(sketch)
        return found + [self]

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
        """The whole script: the cells below this one are drawn first in the same session, and saved."""
        lines = []
        for sketch in self.cells()[:-1]:
            lines += (sketch.lines if not lines else [f"\n# cell {sketch.cell}", f"load {sketch.cell} -force"]
                      + sketch.lines[1:])
            lines.append(f"save {sketch.cell}")
        lines += self.lines if not lines else [f"\n# cell {self.cell}", f"load {self.cell} -force"] + self.lines[1:]
        tail = [
            "\n# write the cell",
            "select top cell",
            "save " + self.cell,
            f"gds write {gds_path}",
            "quit -noprompt",
        ]
        return "\n".join(lines + tail) + "\n"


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


def write_cell(sketch, folder, gds_folder):
    folder = Path(folder)
    gds_folder = Path(gds_folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds_folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{sketch.cell}.tcl"
    gds = (gds_folder / f"{sketch.cell}.gds").resolve()
    script.write_text(sketch.text(gds))

    # Magic's load reads an old CELL.mag from the folder and paints over it, so start clean
    for stale in [folder / f"{cell.cell}.mag" for cell in sketch.cells()] + [gds]:
        if stale.exists():
            stale.unlink()
    magic.run(script, folder, f"{sketch.cell}.out")
    if not gds.exists():
        raise magic.MagicError(f"magic wrote no {gds}")
    add_extblock(gds, sketch.cell)
    return gds


def add_extblock(gds, cell):
    """Cover every rppd body and its poly heads with EXTBlock, which Magic does not write.

    Without it the kit's KLayout LVS deck sees no resistor. The block goes into the cell that holds the body,
    so a cell placed in another keeps its resistors. Returns the number of bodies covered.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if layout.cell(cell) is None:
        raise magic.MagicError(f"{gds} has no cell {cell}")
    grow = int(round(kit.EXTBLOCK_OVER_RESISTOR / layout.dbu))
    count = 0
    for each in layout.each_cell():
        bodies = _region(layout, each, kit.GDS["PolyRes"], False)
        if bodies.is_empty():
            continue
        poly = _region(layout, each, kit.GDS["GatPoly"], False)
        heads = poly.interacting(bodies.sized(1))
        block = (bodies + heads).merged().sized(grow)
        each.shapes(layout.layer(*kit.GDS["EXTBlock"])).insert(block)
        count += bodies.count()
    if count:
        layout.write(str(gds))
    return count


def _region(layout, cell, spec, below=True):
    import klayout.db as db

    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index) if below else cell.shapes(index)).merged()
