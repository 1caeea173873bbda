#!/usr/bin/env python3
"""Deliberate test bug: removes a piece of the input pair's guard ring from a built GDS."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
RING_LAYERS = (ACTIV, PSD, CONT, METAL1)


class NoRing(Exception):
    pass


def local(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def find_ring(layout, cell):
    """The closed p+ ring drawn in the cell itself, its hole and its width, in database units."""
    plus = (local(layout, cell, ACTIV) & local(layout, cell, PSD)).merged()
    loops = [polygon for polygon in plus.each() if polygon.holes() > 0]
    if not loops:
        raise NoRing(f"{cell.name} has no closed p+ ring among its own shapes")
    ring = max(loops, key=lambda polygon: polygon.area())
    outer = ring.bbox()
    hole = (db.Region(db.Polygon(list(ring.each_point_hull()))) - db.Region(ring)).bbox()
    width = min(hole.left - outer.left, outer.right - hole.right, hole.bottom - outer.bottom, outer.top - hole.top)
    return ring, hole, width


def clip(layout, cell, region):
    """Remove region from the cell's own shapes on every ring layer."""
    for spec in RING_LAYERS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        shapes = cell.shapes(index)
        hits = [shape for shape in shapes.each_overlapping(region.bbox()) if not shape.is_text()]
        for shape in hits:
            piece = db.Region(shape.polygon)
            if (piece & region).is_empty():
                continue
            shapes.erase(shape)
            shapes.insert(piece - region)


def cut_gap(layout, cell):
    """Cut the ring across its right side at mid height and return the cut box."""
    ring, hole, width = find_ring(layout, cell)
    outer = ring.bbox()
    middle = outer.center().y
    half = 2 * width

    # reach one ring width past both edges so the pSD overlap goes too
    box = db.Box(hole.right - width, middle - half, outer.right + width, middle + half)
    clip(layout, cell, db.Region(box))
    return box


def main(argv):
    if len(argv) != 2:
        print("usage: guard_ring_gap.py GDS", file=sys.stderr)
        return 2
    path = Path(argv[1])

    # read the built cell
    layout = db.Layout(True)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        print(f"guard ring gap: FAIL cannot read {path}: {str(error).splitlines()[0]}")
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"guard ring gap: FAIL {path} has {len(tops)} top cells")
        return 1
    cell = tops[0]

    # cut and write back in place
    try:
        box = cut_gap(layout, cell)
    except NoRing as error:
        print(f"guard ring gap: FAIL nothing to cut: {error}")
        return 1
    layout.write(str(path))
    print(f"guard ring gap: cut {box.to_dtype(layout.dbu)} um out of the ring of {cell.name} in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
