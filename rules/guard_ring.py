#!/usr/bin/env python3
"""Guard ring rule"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)

# cells whose NMOS gates all share one ring, the input pair's
PAIR_CELLS = ("ota_pair",)


class RingError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"cannot read {path} as GDS: {str(error).splitlines()[0]}")
    return layout


def find_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RingError(f"{path} has no cell {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path} has {len(tops)} top cells, name the one to check")
    return tops[0]


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


def hull_area(polygon):
    return db.Polygon(list(polygon.each_point_hull())).area()


def um(value, layout):
    return f"{value * layout.dbu:.2f}"


def at(box, layout):
    centre = box.center()
    return f"({um(centre.x, layout)}, {um(centre.y, layout)}) um"


def span(box, layout):
    return f"from ({um(box.left, layout)}, {um(box.bottom, layout)}) to ({um(box.right, layout)}, {um(box.top, layout)}) um"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


class Cell:
    """Flat layers of one cell and the regions the rule works on."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.name = cell.name
        self.layer = {spec: flat(layout, cell, spec) for spec in (ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL)}
        nwell = self.layer[NWELL].merged()
        self.wells = nwell
        self.gates = (self.layer[GATPOLY] & self.layer[ACTIV]).merged()
        self.nmos = self.gates.outside(nwell)
        self.pmos = self.gates.inside(nwell)
        self.straddling = self.gates.not_inside(nwell).not_outside(nwell)

        # poly across a ring splits its diffusion, so it never closes one
        diffusion = self.layer[ACTIV] - self.layer[GATPOLY]
        self.pplus = ((diffusion & self.layer[PSD]) - nwell).merged()
        self.nplus = ((diffusion & nwell) - self.layer[PSD]).merged()

    def at(self, box):
        return at(box, self.layout)

    def span(self, box):
        return span(box, self.layout)

    def first(self, gates):
        """The lowest gate of the leftmost column, so a report names the same one every run."""
        return min((gate.bbox() for gate in gates), key=lambda box: (box.left, box.bottom))

    def contacts(self, ring):
        """Contacts under Metal1 on the ring and what is missing, None when it has them on all four sides."""
        contacts = self.layer[CONT].inside(db.Region(ring))
        if contacts.is_empty():
            return 0, "has no contacts"
        strapped = contacts.inside(self.layer[METAL1])
        if strapped.is_empty():
            return 0, "has no Metal1 over its contacts"

        # a side is the part of the ring beside that edge of its hole, without the corners,
        # so contacts in a corner never stand in for a bare side
        outer = ring.bbox()
        inner = hole_of(ring).bbox()
        sides = {
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
            "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": db.Box(inner.left, inner.top, inner.right, outer.top),
        }
        for side, band in sides.items():
            if strapped.overlapping(db.Region(band)).is_empty():
                return strapped.count(), f"has no contacts under Metal1 on its {side} side"
        return strapped.count(), None


def check_pair(cell):
    """The input pair and its dummies in one closed p+ ring, as the pair cell draws them."""
    gates = cell.nmos
    total = gates.count()
    if gates.is_empty():
        raise RingError("no NMOS gates (GatPoly over Activ outside NWell) for the input pair")
    if cell.pplus.is_empty():
        raise RingError("no p+ guard ring (Activ in pSD outside NWell) around the input pair")
    loops = [polygon for polygon in cell.pplus.each() if polygon.holes() > 0]
    if not loops:
        example = cell.at(cell.first(gates.each()))
        raise RingError(f"the p+ ring around the input pair is open, {total} of {total} gates lie outside a closed ring, one at {example}")

    # fewest gates outside, then a ring with its contacts, then the smaller one
    choices = []
    for polygon in loops:
        outside = gates.not_inside(hole_of(polygon))
        strapped, problem = cell.contacts(polygon)
        choices.append((outside.count(), problem is not None, hull_area(polygon), polygon, outside, strapped, problem))
    missed, _, _, ring, outside, strapped, problem = min(choices, key=lambda choice: choice[:3])
    if missed:
        example = cell.at(cell.first(outside.each()))
        raise RingError(f"{missed} of {total} gates lie outside the p+ ring around the input pair, one at {example}")
    if problem:
        raise RingError(f"the p+ ring around the input pair {problem}")

    outer = ring.bbox()
    inner = hole_of(ring).bbox()
    layout = cell.layout
    return (
        f"closed p+ ring {um(outer.width(), layout)} x {um(outer.height(), layout)} um "
        f"(hole {um(inner.width(), layout)} x {um(inner.height(), layout)} um) around {total} gates, "
        f"{strapped} contacts under Metal1"
    )


def check_nmos(cell):
    """Every NMOS gate in the hole of its own closed p+ ring, the innermost one around it."""
    problems = []
    total = cell.nmos.count()
    loops = sorted((polygon for polygon in cell.pplus.each() if polygon.holes() > 0), key=hull_area)
    open_pieces = [polygon.bbox() for polygon in cell.pplus.each() if polygon.holes() == 0]

    # innermost first, so an outer ring never claims a row that has its own
    remaining = cell.nmos
    rings = []
    shared = db.Region()
    for polygon in loops:
        hole = hole_of(polygon)
        held = remaining.inside(hole)
        if held.is_empty():
            continue
        remaining = remaining.not_inside(hole)
        if (cell.pplus & hole).is_empty():
            rings.append((polygon, held))
        else:
            shared += held

    # report one stray gate with what is wrong around it
    stray = list(remaining.each()) + list(shared.each())
    if stray:
        box = cell.first(stray)
        if any(piece.contains(box.center()) for piece in open_pieces):
            reason = "where its p+ ring is open"
        elif not shared.interacting(db.Region(box)).is_empty():
            reason = "where the closed p+ ring around it also holds other p+ rings"
        else:
            reason = "where it has no p+ ring"
        problems.append(f"{len(stray)} of {total} NMOS gates lie outside a closed p+ ring, one at {cell.at(box)} {reason}")

    strapped = 0
    for polygon, held in rings:
        count, problem = cell.contacts(polygon)
        strapped += count
        if problem:
            problems.append(f"the p+ ring {cell.span(polygon.bbox())} around {plural(held.count(), 'NMOS gate')} {problem}")
    return problems, f"{plural(len(rings), 'closed p+ ring')} around {plural(total, 'NMOS gate')}", strapped


def check_pmos(cell):
    """Every n-well with PMOS gates holds a closed n+ ring around all of them."""
    problems = []
    total = cell.pmos.count()
    stray = []
    rings = 0
    strapped = 0
    wells = 0
    for well in cell.wells.each():
        area = db.Region(well)
        gates = cell.pmos.inside(area)
        if gates.is_empty():
            continue
        wells += 1
        diffusion = cell.nplus & area
        loops = [polygon for polygon in diffusion.each() if polygon.holes() > 0]
        if diffusion.is_empty():
            stray += [(gate, "where its n-well has no n+ ring") for gate in gates.each()]
            continue
        if not loops:
            stray += [(gate, "where the n+ ring of its n-well is open") for gate in gates.each()]
            continue

        # fewest gates outside, then a ring with its contacts, then the smaller one
        choices = []
        for polygon in loops:
            outside = gates.not_inside(hole_of(polygon))
            count, problem = cell.contacts(polygon)
            choices.append((outside.count(), problem is not None, hull_area(polygon), polygon, outside, count, problem))
        _, _, _, ring, outside, count, problem = min(choices, key=lambda choice: choice[:3])
        stray += [(gate, "outside the hole of the n+ ring of its n-well") for gate in outside.each()]
        rings += 1
        strapped += count
        if problem:
            problems.append(f"the n+ ring {cell.span(ring.bbox())} around {plural(gates.count() - outside.count(), 'PMOS gate')} {problem}")

    if stray:
        box = cell.first(gate for gate, _ in stray)
        reason = next(reason for gate, reason in stray if gate.bbox() == box)
        problems.insert(0, f"{len(stray)} of {total} PMOS gates lie outside a closed n+ ring in their n-well, one at {cell.at(box)} {reason}")
    summary = f"{plural(rings, 'closed n+ ring')} around {plural(total, 'PMOS gate')} in {plural(wells, 'n-well')}"
    return problems, summary, strapped


def check(layout, cell):
    """Return a one-line summary of the cell's rings, or raise RingError."""
    cell = Cell(layout, cell)
    if cell.gates.is_empty():
        raise RingError("no gates (GatPoly over Activ) in the cell")
    problems = []
    if not cell.straddling.is_empty():
        example = cell.at(cell.first(cell.straddling.each()))
        problems.append(f"{cell.straddling.count()} of {cell.gates.count()} gates straddle an n-well edge, one at {example}")

    # the pair cell keeps its own message, which the planted gap fault expects
    if cell.name in PAIR_CELLS:
        try:
            summary = check_pair(cell)
        except RingError as error:
            problems.insert(0, str(error))
            summary = ""
        if not cell.pmos.is_empty():
            found, pmos, _ = check_pmos(cell)
            problems += found
            summary += f", {pmos}"
        if problems:
            raise RingError("; ".join(problems))
        return summary

    found, nmos, nmos_strapped = check_nmos(cell) if not cell.nmos.is_empty() else ([], "", 0)
    problems += found
    found, pmos, pmos_strapped = check_pmos(cell) if not cell.pmos.is_empty() else ([], "", 0)
    problems += found
    if problems:
        raise RingError("; ".join(problems))
    parts = [part for part in (nmos, pmos) if part]
    return f"{', '.join(parts)}, {nmos_strapped + pmos_strapped} contacts under Metal1"


def targets(arguments):
    """GDS and cell name pairs from the command line, a lone GDS checks its only top cell."""
    if len(arguments) == 1:
        return [(arguments[0], None)]
    if len(arguments) >= 2 and len(arguments) % 2 == 0:
        return list(zip(arguments[0::2], arguments[1::2]))
    return None


def main(argv):
    pairs = targets(argv[1:])
    if pairs is None:
        print("usage: guard_ring.py GDS [CELL] | guard_ring.py GDS CELL [GDS CELL ...]", file=sys.stderr)
        return 2

    # read each file once, and judge every cell even after one fails
    layouts = {}
    failed = 0
    for path, name in pairs:
        label = name or Path(path).name
        try:
            if path not in layouts:
                try:
                    layouts[path] = read(path)
                except RingError as error:
                    layouts[path] = error
            if isinstance(layouts[path], RingError):
                raise layouts[path]
            cell = find_cell(layouts[path], path, name)
            label = cell.name
            summary = check(layouts[path], cell)
        except RingError as error:
            print(f"guard ring: FAIL {label}: {error}")
            failed += 1
            continue
        print(f"guard ring: PASS {label}: {summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
