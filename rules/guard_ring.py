#!/usr/bin/env python3
"""Input pair guard ring rule"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)


class RingError(Exception):
    pass


def load(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"cannot read {path} as GDS: {str(error).splitlines()[0]}")

    # find the cell
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RingError(f"{path} has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path} has {len(tops)} top cells, name the one to check")
    return layout, tops[0]


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


def um(value, layout):
    return f"{value * layout.dbu:.2f}"


def check(layout, cell):
    """Return a one-line summary of the ring, or raise RingError."""
    layer = {spec: flat(layout, cell, spec) for spec in (ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL)}
    gates = (layer[GATPOLY] & layer[ACTIV]).merged()
    if gates.is_empty():
        raise RingError("no gates (GatPoly over Activ) in the cell")
    plus = ((layer[ACTIV] & layer[PSD]) - layer[NWELL]).merged()
    if plus.is_empty():
        raise RingError("no p+ guard ring (Activ in pSD outside NWell) around the input pair")

    # keep the closed loops
    loops = [polygon for polygon in plus.each() if polygon.holes() > 0]
    if not loops:
        raise RingError("the p+ ring around the input pair is open")

    # pick the loop that leaves the fewest gates outside its hole
    total = gates.count()
    ring, outside = None, total + 1
    for polygon in loops:
        missed = total - gates.inside(hole_of(polygon)).count()
        if missed < outside:
            ring, outside = polygon, missed
    if outside:
        raise RingError(f"{outside} of {total} gates lie outside the p+ ring around the input pair")

    # look for contacts under Metal1 on the ring
    contacts = layer[CONT].inside(db.Region(ring))
    if contacts.is_empty():
        raise RingError("the p+ ring around the input pair has no contacts")
    strapped = contacts.inside(layer[METAL1])
    if strapped.is_empty():
        raise RingError("the p+ ring around the input pair has no Metal1 over its contacts")

    outer = ring.bbox()
    inner = hole_of(ring).bbox()
    return (
        f"closed p+ ring {um(outer.width(), layout)} x {um(outer.height(), layout)} um "
        f"(hole {um(inner.width(), layout)} x {um(inner.height(), layout)} um) around {total} gates, "
        f"{strapped.count()} contacts under Metal1"
    )


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: guard_ring.py GDS [CELL]", file=sys.stderr)
        return 2
    path = argv[1]
    name = argv[2] if len(argv) == 3 else None
    label = name or Path(path).name
    try:
        layout, cell = load(path, name)
        label = cell.name
        summary = check(layout, cell)
    except RingError as error:
        print(f"guard ring: FAIL {label}: {error}")
        return 1
    print(f"guard ring: PASS {label}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
