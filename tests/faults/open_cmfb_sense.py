#!/usr/bin/env python3
"""Deliberate test bug: cuts the outp sense gate wire of ota_cmfb in a built GDS.

The outp gate track of the sense row is cut beside its strap, so the gates of MS1o lose the port outp.
"""

import sys
from pathlib import Path

import klayout.db as db

METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL4_TEXT = (50, 25)

# gap cut into the track, um
GAP = 1.0


class NoWire(Exception):
    pass


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.shapes(index)).merged()


def port_strap(layout, cell, net):
    """The Metal3 strap under the net's port label."""
    index = layout.find_layer(*METAL4_TEXT)
    labels = [] if index is None else [shape.text for shape in cell.shapes(index).each(db.Shapes.STexts)
                                       if shape.text.string == net]
    if not labels:
        raise NoWire(f"{cell.name} has no port label {net}")
    point = labels[0].trans.disp
    straps = [polygon for polygon in region(layout, cell, METAL3).each() if polygon.bbox().contains(point)]
    if not straps:
        raise NoWire(f"no Metal3 strap under the label {net}")
    return straps[0].bbox()


def cut_wire(layout, cell, net="outp"):
    """Cut each Metal2 track that leaves the net's strap through a via2, and return the cut boxes."""
    strap = port_strap(layout, cell, net)
    vias = region(layout, cell, VIA2) & db.Region(strap)
    tracks = region(layout, cell, METAL2).interacting(vias)
    if tracks.is_empty():
        raise NoWire(f"no Metal2 track leaves the strap of {net}")
    gap = int(round(GAP / layout.dbu))
    start = strap.right + gap
    # cut only the track itself, so no neighbouring wire is touched
    cuts = db.Region()
    for track in tracks.each():
        box = track.bbox()
        if box.right <= start + gap:
            continue
        cuts += db.Region(db.Box(start, box.bottom, start + gap, box.top)) & db.Region(track)
    if cuts.is_empty():
        raise NoWire(f"the tracks of {net} end at its strap")
    shapes = cell.shapes(layout.find_layer(*METAL2))
    remaining = region(layout, cell, METAL2) - cuts
    shapes.clear()
    shapes.insert(remaining)
    return [polygon.bbox() for polygon in cuts.each()]


def main(argv):
    if len(argv) != 2:
        print("usage: open_cmfb_sense.py GDS", file=sys.stderr)
        return 2
    path = Path(argv[1])

    # read the built cell
    layout = db.Layout(True)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        print(f"open cmfb sense: FAIL cannot read {path}: {str(error).splitlines()[0]}")
        return 1
    cell = layout.cell("ota_cmfb")
    if cell is None:
        print(f"open cmfb sense: FAIL {path} has no cell ota_cmfb")
        return 1

    # cut and write back in place
    try:
        cuts = cut_wire(layout, cell)
    except NoWire as error:
        print(f"open cmfb sense: FAIL nothing to cut: {error}")
        return 1
    layout.write(str(path))
    for box in cuts:
        print(f"open cmfb sense: cut {box.to_dtype(layout.dbu)} um out of the outp track of ota_cmfb in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
