#!/usr/bin/env python3
"""Generates the guard ring rule's test cases as GDS files in a given folder."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests" / "faults"))

from guard_ring_gap import clip, cut_gap, find_ring

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
LAYERS = (ACTIV, GATPOLY, CONT, METAL1, METAL2, PSD, NWELL)

# synthetic ring, um
RING_WIDTH = 0.6
PSD_OVERLAP = 0.03
CONTACT = 0.16
CONTACT_PITCH = 0.36
CONTACT_INSET = 0.07
NWELL_OVER_RING = 0.62

# synthetic rows, um
FINGER_PITCH = 3.0
NMOS_ROW = (-1.0, -1.0, 8.5, 2.0)
PMOS_ROW = (-1.0, 9.0, 8.5, 12.0)
PMOS_Y = 10.0
NEIGHBOUR = 15.0
GAP = 1.0


def damaged_copies(built, folder):
    """Write gap.gds and noring.gds from a built ota_pair.gds."""
    for name in ("gap", "noring"):
        layout = db.Layout(True)
        layout.read(str(built))
        cell = layout.top_cell()
        if name == "gap":
            cut_gap(layout, cell)
        else:
            ring, _, width = find_ring(layout, cell)
            clip(layout, cell, db.Region(ring).sized(width))
        target = folder / f"{name}.gds"
        layout.write(str(target))
        print(f"guard ring cases: wrote {target.name} from {built}")


class Sketch:
    """Shapes of one synthetic cell, in um."""

    def __init__(self, layout, name):
        self.dbu = layout.dbu
        self.cell = layout.create_cell(name)
        self.layer = {spec: layout.layer(*spec) for spec in LAYERS}

    def box(self, spec, box):
        self.cell.shapes(self.layer[spec]).insert(db.DBox(*box))

    def region(self, spec, region):
        self.cell.shapes(self.layer[spec]).insert(region)

    def to_region(self, box):
        return db.Region(db.DBox(*box).to_itype(self.dbu))

    def device(self, x, y=0.0, pmos=False):
        """One finger: Activ with a GatPoly stripe across it, under pSD for a PMOS."""
        self.box(ACTIV, (x, y, x + 1.5, y + 1.0))
        self.box(GATPOLY, (x + 0.6, y - 0.4, x + 0.9, y + 1.4))
        if pmos:
            self.box(PSD, (x - 0.15, y - 0.15, x + 1.65, y + 1.15))

    def row(self, x, count, pmos=False):
        for index in range(count):
            self.device(x + index * FINGER_PITCH, PMOS_Y if pmos else 0.0, pmos)

    def well(self, box):
        self.box(NWELL, box)

    def ring(self, inner, kind="p", gap=0.0, contacted=True, strapped=True, bare_side=None, stub=None):
        """A closed ring around the box inner.

        gap cuts that much out of the right side at mid height, bare_side leaves one side without
        contacts, and stub is an x at which a Metal1 stub crosses the bottom side, with the ring's
        own Metal1 and contacts cleared around it.
        """
        x0, y0, x1, y1 = inner
        w = RING_WIDTH
        sides = {
            "bottom": (x0 - w, y0 - w, x1 + w, y0),
            "top": (x0 - w, y1, x1 + w, y1 + w),
            "left": (x0 - w, y0, x0, y1),
            "right": (x1, y0, x1 + w, y1),
        }
        ring = db.Region()
        for side in sides.values():
            ring += self.to_region(side)
        ring.merge()

        # cut the gap through every ring layer
        if gap:
            middle = (y0 + y1) / 2
            ring -= self.to_region((x1 - w, middle - gap / 2, x1 + 2 * w, middle + gap / 2))

        # draw diffusion, implant and well
        self.region(ACTIV, ring)
        if kind == "p":
            self.region(PSD, ring.sized(round(PSD_OVERLAP / self.dbu)))
        else:
            self.well((x0 - w - NWELL_OVER_RING, y0 - w - NWELL_OVER_RING, x1 + w + NWELL_OVER_RING, y1 + w + NWELL_OVER_RING))

        # keep the ring's own Metal1 and contacts clear of a crossing stub
        keep_out = db.Region()
        if stub is not None:
            keep_out = self.to_region((stub - 0.5, y0 - w - 0.1, stub + 0.5, y0 + 0.1))
            self.box(METAL1, (stub - 0.2, y0 - w - 1.0, stub + 0.2, y0 + 0.5))
        if not contacted:
            return

        # a line of contacts along the middle of each side
        contacts = db.Region()
        for name, (sx0, sy0, sx1, sy1) in sides.items():
            if name == bare_side:
                continue
            along = sx1 - sx0 > sy1 - sy0
            start, end = (sx0, sx1) if along else (sy0, sy1)
            middle = (sy0 + sy1) / 2 if along else (sx0 + sx1) / 2
            position = start + CONTACT_INSET
            while position + CONTACT <= end - CONTACT_INSET:
                if along:
                    contacts += self.to_region((position, middle - CONTACT / 2, position + CONTACT, middle + CONTACT / 2))
                else:
                    contacts += self.to_region((middle - CONTACT / 2, position, middle + CONTACT / 2, position + CONTACT))
                position += CONTACT_PITCH
        self.region(CONT, contacts.inside(ring.sized(-round(CONTACT_INSET / self.dbu))).outside(keep_out))
        if strapped:
            self.region(METAL1, ring - keep_out)


def shifted(box, dx=0.0, dy=0.0):
    x0, y0, x1, y1 = box
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def grown(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def pair_case(sketch, devices, inner, gap=False, contacted=True, strapped=True, small=None, small_strapped=True, bare_side=None):
    """The input pair's cell: two fingers and its ring, with a second ring on request."""
    for x in devices:
        sketch.device(x)
    sketch.ring(inner, gap=4 * RING_WIDTH if gap else 0.0, contacted=contacted, strapped=strapped, bare_side=bare_side)
    if small is not None:
        sketch.ring(small, strapped=small_strapped)


PAIR = {
    "closed": lambda s: pair_case(s, [0.0, 3.0], (-1.0, -1.0, 5.5, 2.0)),
    "open": lambda s: pair_case(s, [0.0, 3.0], (-1.0, -1.0, 5.5, 2.0), gap=True),
    "one_gate": lambda s: pair_case(s, [0.0, 3.0], (-1.0, -1.0, 2.1, 2.0)),
    "no_gates": lambda s: pair_case(s, [], (-1.0, -1.0, 5.5, 2.0)),
    "bare": lambda s: pair_case(s, [0.0, 3.0], (-1.0, -1.0, 5.5, 2.0), contacted=False),
    "unstrapped": lambda s: pair_case(s, [0.0, 3.0], (-1.0, -1.0, 5.5, 2.0), strapped=False),
    "bare_right": lambda s: pair_case(s, [0.0, 3.0], (-1.0, -1.0, 5.5, 2.0), bare_side="right"),
    "inner_left": lambda s: pair_case(s, [0.0, 3.0], (-3.0, -3.0, 7.5, 4.0), small=(-0.9, -0.9, 2.1, 1.9)),
    "inner_right": lambda s: pair_case(s, [0.0, 3.0], (-3.0, -3.0, 7.5, 4.0), small=(2.1, -0.9, 5.4, 1.9)),
    "split": lambda s: pair_case(s, [0.0, 6.0], (-0.9, -0.9, 1.9, 1.9), small=(5.1, -0.9, 7.9, 1.9)),
    "strapped_inner": lambda s: pair_case(s, [0.0, 3.0], (-1.0, -1.0, 5.5, 2.0), small=(-3.0, -3.0, 7.5, 4.0), small_strapped=False),
    "strapped_outer": lambda s: pair_case(s, [0.0, 3.0], (-1.0, -1.0, 5.5, 2.0), strapped=False, small=(-3.0, -3.0, 7.5, 4.0)),
}


def pair_with_open_well(sketch):
    pair_case(sketch, [0.0, 3.0], (-1.0, -1.0, 5.5, 2.0))
    sketch.row(0.0, 3, pmos=True)
    sketch.ring(PMOS_ROW, kind="n", gap=GAP)


def nmos_rows(sketch, open_side):
    """Two NMOS rows side by side, one of them with a gap in its ring."""
    for index, side in enumerate(("left", "right")):
        sketch.row(index * NEIGHBOUR, 3)
        sketch.ring(shifted(NMOS_ROW, index * NEIGHBOUR), gap=GAP if side == open_side else 0.0)


def nmos_unequal(sketch, small_side):
    """Two NMOS rows in rings of unequal size."""
    for index, side in enumerate(("left", "right")):
        sketch.row(index * NEIGHBOUR, 3)
        sketch.ring(shifted(NMOS_ROW, index * NEIGHBOUR) if side == small_side else grown(shifted(NMOS_ROW, index * NEIGHBOUR), 2.0))


def nmos_nested(sketch, inner_side, gap=0.0):
    """An NMOS row in its own ring, beside an empty stretch, inside an outer ring."""
    x = 0.0 if inner_side == "left" else NEIGHBOUR
    sketch.row(x, 3)
    sketch.ring(shifted(NMOS_ROW, x), gap=gap)
    sketch.ring(grown((NMOS_ROW[0], NMOS_ROW[1], NMOS_ROW[2] + NEIGHBOUR, NMOS_ROW[3]), 3.0))


def nmos_shared(sketch):
    """One NMOS row in its own ring, the other only in the outer ring around both."""
    sketch.row(0.0, 3)
    sketch.row(NEIGHBOUR, 3)
    sketch.ring(NMOS_ROW)
    sketch.ring(grown((NMOS_ROW[0], NMOS_ROW[1], NMOS_ROW[2] + NEIGHBOUR, NMOS_ROW[3]), 3.0))


def nmos_crossed(sketch):
    """An NMOS row whose ring is crossed by a Metal2 track and a Metal1 stub."""
    sketch.row(0.0, 3)
    sketch.ring(NMOS_ROW, stub=3.75)
    sketch.box(METAL2, (-3.0, 0.3, 11.0, 0.7))


def nmos_poly_across(sketch):
    """An NMOS row whose ring's right side a GatPoly line crosses."""
    sketch.row(0.0, 3)
    sketch.ring(NMOS_ROW)
    sketch.box(GATPOLY, (NMOS_ROW[2] - 0.5, 0.3, NMOS_ROW[2] + 1.5, 0.6))


def pmos_rows(sketch, bad_side):
    """Two PMOS wells side by side, one of them without an n+ ring."""
    for index, side in enumerate(("left", "right")):
        sketch.row(index * NEIGHBOUR, 3, pmos=True)
        inner = shifted(PMOS_ROW, index * NEIGHBOUR)
        if side == bad_side:
            sketch.well(grown(inner, RING_WIDTH + NWELL_OVER_RING))
        else:
            sketch.ring(inner, kind="n")


def pmos_two_rings(sketch, small_side, strapped_big=True):
    """One PMOS well with a large n+ ring round the row and a small one round an end finger."""
    sketch.row(0.0, 3, pmos=True)
    sketch.ring(grown(PMOS_ROW, 1.5), kind="n", strapped=strapped_big)
    x = 0.0 if small_side == "left" else 2 * FINGER_PITCH
    sketch.ring((x - 0.4, PMOS_Y - 0.6, x + 1.9, PMOS_Y + 1.6), kind="n")


def pmos_nested(sketch, strapped_side):
    """One PMOS well with two nested n+ rings round the whole row, one of them without Metal1."""
    sketch.row(0.0, 3, pmos=True)
    sketch.ring(PMOS_ROW, kind="n", strapped=strapped_side == "inner")
    sketch.ring(grown(PMOS_ROW, 1.5), kind="n", strapped=strapped_side == "outer")


def pmos_outside(sketch):
    """A PMOS row whose third finger sits in the well beyond its n+ ring."""
    sketch.row(0.0, 2, pmos=True)
    sketch.device(7.0, PMOS_Y, pmos=True)
    sketch.ring((-1.0, 9.0, 5.5, 12.0), kind="n")
    sketch.well((-2.22, 7.78, 9.5, 13.22))


def pmos_straddle(sketch):
    """A PMOS row in its ring, with one more finger across the well's top edge."""
    sketch.row(0.0, 3, pmos=True)
    sketch.ring(PMOS_ROW, kind="n")
    outer = grown(PMOS_ROW, RING_WIDTH + NWELL_OVER_RING)
    sketch.device(FINGER_PITCH, outer[3] - 0.17, pmos=True)


def pmos_in_pplus(sketch):
    """A PMOS well with no n+ ring, inside a p+ ring."""
    outer = grown(PMOS_ROW, RING_WIDTH + NWELL_OVER_RING)
    sketch.row(0.0, 3, pmos=True)
    sketch.well(outer)
    sketch.ring(grown(outer, 1.0))


def mixed(sketch, pmos_gap=0.0, nmos_gap=0.0):
    """An NMOS row in its p+ ring below a PMOS row in its n-well and n+ ring."""
    sketch.row(0.0, 3)
    sketch.ring(NMOS_ROW, gap=nmos_gap)
    sketch.row(0.0, 3, pmos=True)
    sketch.ring(PMOS_ROW, kind="n", gap=pmos_gap)


ROWS = {
    "nmos_closed": lambda s: (s.row(0.0, 3), s.ring(NMOS_ROW)),
    "nmos_gap": lambda s: (s.row(0.0, 3), s.ring(NMOS_ROW, gap=GAP)),
    "nmos_none": lambda s: s.row(0.0, 3),
    "nmos_bare": lambda s: (s.row(0.0, 3), s.ring(NMOS_ROW, contacted=False)),
    "nmos_unstrapped": lambda s: (s.row(0.0, 3), s.ring(NMOS_ROW, strapped=False)),
    "nmos_bare_top": lambda s: (s.row(0.0, 3), s.ring(NMOS_ROW, bare_side="top")),
    "nmos_rows": lambda s: nmos_rows(s, None),
    "nmos_rows_left_open": lambda s: nmos_rows(s, "left"),
    "nmos_rows_right_open": lambda s: nmos_rows(s, "right"),
    "nmos_unequal_left": lambda s: nmos_unequal(s, "left"),
    "nmos_unequal_right": lambda s: nmos_unequal(s, "right"),
    "nmos_nested_left": lambda s: nmos_nested(s, "left"),
    "nmos_nested_right": lambda s: nmos_nested(s, "right"),
    "nmos_nested_gap": lambda s: nmos_nested(s, "left", gap=GAP),
    "nmos_shared": nmos_shared,
    "nmos_crossed": nmos_crossed,
    "nmos_poly_across": nmos_poly_across,
    "pmos_closed": lambda s: (s.row(0.0, 3, pmos=True), s.ring(PMOS_ROW, kind="n")),
    "pmos_gap": lambda s: (s.row(0.0, 3, pmos=True), s.ring(PMOS_ROW, kind="n", gap=GAP)),
    "pmos_none": lambda s: (s.row(0.0, 3, pmos=True), s.well(grown(PMOS_ROW, RING_WIDTH + NWELL_OVER_RING))),
    "pmos_unstrapped": lambda s: (s.row(0.0, 3, pmos=True), s.ring(PMOS_ROW, kind="n", strapped=False)),
    "pmos_bare_left": lambda s: (s.row(0.0, 3, pmos=True), s.ring(PMOS_ROW, kind="n", bare_side="left")),
    "pmos_wells": lambda s: pmos_rows(s, None),
    "pmos_wells_left_bare": lambda s: pmos_rows(s, "left"),
    "pmos_wells_right_bare": lambda s: pmos_rows(s, "right"),
    "pmos_rings_left": lambda s: pmos_two_rings(s, "left"),
    "pmos_rings_right": lambda s: pmos_two_rings(s, "right"),
    "pmos_rings_big_unstrapped": lambda s: pmos_two_rings(s, "left", strapped_big=False),
    "pmos_nested_inner": lambda s: pmos_nested(s, "inner"),
    "pmos_nested_outer": lambda s: pmos_nested(s, "outer"),
    "pmos_outside": pmos_outside,
    "pmos_straddle": pmos_straddle,
    "pmos_in_pplus": pmos_in_pplus,
    "mixed": mixed,
    "mixed_pmos_gap": lambda s: mixed(s, pmos_gap=GAP),
    "mixed_nmos_gap": lambda s: mixed(s, nmos_gap=GAP),
}


def write(folder, file_name, cells):
    """One GDS file holding the named cells, each drawn by its function."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, draw in cells:
        draw(Sketch(layout, name))
    target = folder / file_name
    layout.write(str(target))
    print(f"guard ring cases: wrote {target.name}")


def synthetic(folder):
    """Write the small cells drawn without Magic."""
    # the pair's cases carry its cell name, which selects the one-ring check
    for name, draw in PAIR.items():
        write(folder, f"pair_{name}.gds", [("ota_pair", draw)])
    write(folder, "pair_with_open_well.gds", [("ota_pair", pair_with_open_well)])

    # row cases are named after themselves
    for name, draw in ROWS.items():
        write(folder, f"{name}.gds", [(name, draw)])
    write(folder, "two_cells.gds", [("nmos_closed", ROWS["nmos_closed"]), ("pmos_gap", ROWS["pmos_gap"])])


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: guard_ring_cases.py FOLDER [OTA_PAIR_GDS]", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    built = Path(argv[2] if len(argv) == 3 else "build/gds/ota_pair.gds")

    # keep GDS out of the checkout
    if folder.resolve().is_relative_to(ROOT):
        print(f"guard ring cases: FAIL {folder} is inside the repository, pick a folder outside it")
        return 1
    if not built.is_file():
        print(f"guard ring cases: FAIL no built {built}, run make first")
        return 1

    folder.mkdir(parents=True, exist_ok=True)
    damaged_copies(built, folder)
    synthetic(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
