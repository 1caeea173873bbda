#!/usr/bin/env python3
"""Deliberate test bug: halves the MIM of every C_A unit of ota_ca in a built GDS.

Each core unit of ota_ca is pointed at a renamed copy of its cap_cmim cell, in which the MIM (36/0) keeps half
its height and only the Vmim (129/0) vias that still fit inside it at the generator's enclosure, so Magic
extracts a cap_cmim of half the area. The narrow dummies of the ring and every placement by another cell keep
the cell as drawn.
"""

import sys
from pathlib import Path

import klayout.db as db

MIM = (36, 0)
VMIM = (129, 0)
DEVICE = "cap_cmim"
CELL = "ota_ca"
SUFFIX = "_half_ca"


class NoUnit(Exception):
    pass


def layer(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        raise NoUnit(f"the layout has no layer {spec[0]}/{spec[1]}")
    return index


def capacitors(layout, cell):
    """Every cap_cmim placement of the cell with its MIM box in the cell's coordinates, arrays exploded."""
    mim = layer(layout, MIM)
    arrays = [inst for inst in cell.each_inst() if inst.is_regular_array()]
    for inst in arrays:
        inst.explode()
    found = []
    for inst in cell.each_inst():
        child = inst.cell
        box = child.bbox_per_layer(mim)
        if child.name.startswith(DEVICE) and not box.empty():
            found.append((inst, box.transformed(inst.cplx_trans)))
    if not found:
        raise NoUnit(f"{cell.name} places no {DEVICE} cell")
    return found


def split(placed):
    """Core units inside the ring of dummies, and the ring: the placements at the outermost x or y."""
    xs = [box.center().x for _, box in placed]
    ys = [box.center().y for _, box in placed]
    core, ring = [], []
    for inst, box in placed:
        centre = box.center()
        inside = min(xs) < centre.x < max(xs) and min(ys) < centre.y < max(ys)
        (core if inside else ring).append(inst)
    if not core:
        raise NoUnit(f"every {DEVICE} of {CELL} sits on the outer ring, so no core unit is left to halve")
    return core, ring


def halve(layout, cell):
    """Cut the cell's one MIM rectangle to half its height and drop the vias that no longer fit."""
    mim_shapes = cell.shapes(layer(layout, MIM))
    mim = db.Region(mim_shapes).merged()
    if mim.count() != 1 or not mim[0].is_box():
        raise NoUnit(f"the MIM of {cell.name} is not one rectangle")
    old = mim.bbox()

    # Keep the lower half so that every edge stays on the grid of the generator.
    if old.height() % 2 == 0:
        new = db.Box(old.left, old.bottom, old.right, old.bottom + old.height() // 2)
    elif old.width() % 2 == 0:
        new = db.Box(old.left, old.bottom, old.left + old.width() // 2, old.top)
    else:
        raise NoUnit(f"the MIM of {cell.name}, {old.to_dtype(layout.dbu)} um, cannot be halved on the database grid")

    # vias at the generator's enclosure
    via_shapes = cell.shapes(layer(layout, VMIM))
    vias = [shape for shape in via_shapes.each() if not shape.is_text()]
    if not vias:
        raise NoUnit(f"{cell.name} has no Vmim")
    enclosure = min(min(box.left - old.left, old.right - box.right, box.bottom - old.bottom, old.top - box.top)
                    for box in (shape.bbox() for shape in vias))
    inner = new.enlarged(-enclosure, -enclosure)
    dropped = [shape for shape in vias if not shape.bbox().inside(inner)]
    if len(dropped) == len(vias):
        raise NoUnit(f"no Vmim of {cell.name} fits inside half of its MIM")
    for shape in dropped:
        via_shapes.erase(shape)

    mim_shapes.clear()
    mim_shapes.insert(new)
    return old, new, len(vias), len(vias) - len(dropped)


def half_ca(layout):
    """Halve the core units of ota_ca and return one line per unit cell changed and one for the ring."""
    cell = layout.cell(CELL)
    if cell is None:
        raise NoUnit(f"no cell {CELL}")
    core, ring = split(capacitors(layout, cell))
    lines = []

    # one renamed copy per unit cell, so other placements keep the drawn one
    originals = {}
    for inst in core:
        originals.setdefault(inst.cell_index, []).append(inst)
    for index, insts in originals.items():
        original = layout.cell(index)
        copy = layout.cell(layout.add_cell(layout.unique_cell_name(original.name + SUFFIX)))
        copy.copy_shapes(original)
        old, new, before, after = halve(layout, copy)
        for inst in insts:
            inst.cell_index = copy.cell_index()
        name = original.name
        if original.parent_cells() == 0:
            original.delete()
            kept = "left unplaced and removed"
        else:
            kept = "kept for its other placements"
        area = layout.dbu ** 2
        lines.append(f"{len(insts)} core units of {name} now place {copy.name}: MIM {old.to_dtype(layout.dbu)} "
                     f"({old.area() * area:.5f} um2) to {new.to_dtype(layout.dbu)} ({new.area() * area:.5f} um2), "
                     f"Vmim {before} to {after}; {name} {kept}")
    names = sorted({inst.cell.name for inst in ring})
    lines.append(f"{len(ring)} dummies of the ring untouched ({', '.join(names) or 'none'})")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: half_ca.py GDS", file=sys.stderr)
        return 2
    path = Path(argv[1])

    # read the built layout
    layout = db.Layout(True)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        print(f"half ca: FAIL cannot read {path}: {str(error).splitlines()[0]}")
        return 1

    # halve and write back in place
    try:
        lines = half_ca(layout)
    except NoUnit as error:
        print(f"half ca: FAIL nothing to halve in {path}: {error}")
        return 1
    layout.write(str(path))
    for line in lines:
        print(f"half ca: {CELL}: {line}")
    print(f"half ca: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
