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
PSD = (14, 0)

# synthetic ring, um
RING_WIDTH = 0.6
PSD_OVERLAP = 0.03
CONTACT = 0.16
CONTACT_PITCH = 0.36
CONTACT_INSET = 0.07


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


def draw_device(cell, layer, x):
    """One NMOS finger: Activ with a GatPoly stripe across it."""
    cell.shapes(layer[ACTIV]).insert(db.DBox(x, 0.0, x + 1.5, 1.0))
    cell.shapes(layer[GATPOLY]).insert(db.DBox(x + 0.6, -0.4, x + 0.9, 1.4))


def draw_ring(cell, layer, inner, gap=False, contacted=True, strapped=True):
    """A p+ ring around the box inner, optionally cut on its right side."""
    dbu = cell.layout().dbu
    x0, y0, x1, y1 = inner
    w = RING_WIDTH
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w), (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    ring = db.Region()
    for side in sides:
        ring.insert(db.DBox(*side).to_itype(dbu))
    ring.merge()
    if gap:
        middle = (y0 + y1) / 2
        ring -= db.Region(db.DBox(x1 - w, middle - 2 * w, x1 + 2 * w, middle + 2 * w).to_itype(dbu))

    # draw diffusion and implant
    cell.shapes(layer[ACTIV]).insert(ring)
    cell.shapes(layer[PSD]).insert(ring.sized(round(PSD_OVERLAP / dbu)))
    if not contacted:
        return

    # lay contacts on a grid and keep those well inside the ring
    grid = db.Region()
    count_x = int((x1 - x0 + 2 * w) / CONTACT_PITCH) + 1
    count_y = int((y1 - y0 + 2 * w) / CONTACT_PITCH) + 1
    for i in range(count_x):
        for j in range(count_y):
            x = x0 - w + i * CONTACT_PITCH
            y = y0 - w + j * CONTACT_PITCH
            grid.insert(db.DBox(x, y, x + CONTACT, y + CONTACT).to_itype(dbu))
    cell.shapes(layer[CONT]).insert(grid.inside(ring.sized(-round(CONTACT_INSET / dbu))))
    if strapped:
        cell.shapes(layer[METAL1]).insert(ring)


def synthetic(folder):
    """Write the small cells drawn without Magic."""
    cases = {
        "closed": {"devices": [0.0, 3.0], "inner": (-1.0, -1.0, 5.5, 2.0)},
        "open": {"devices": [0.0, 3.0], "inner": (-1.0, -1.0, 5.5, 2.0), "gap": True},
        "one_gate": {"devices": [0.0, 3.0], "inner": (-1.0, -1.0, 2.1, 2.0)},
        "no_gates": {"devices": [], "inner": (-1.0, -1.0, 5.5, 2.0)},
        "bare": {"devices": [0.0, 3.0], "inner": (-1.0, -1.0, 5.5, 2.0), "contacted": False},
        "unstrapped": {"devices": [0.0, 3.0], "inner": (-1.0, -1.0, 5.5, 2.0), "strapped": False},
        "inner_left": {"devices": [0.0, 3.0], "inner": (-3.0, -3.0, 7.5, 4.0), "small": (-0.9, -0.9, 2.1, 1.9)},
        "inner_right": {"devices": [0.0, 3.0], "inner": (-3.0, -3.0, 7.5, 4.0), "small": (2.1, -0.9, 5.4, 1.9)},
        "split": {"devices": [0.0, 6.0], "inner": (-0.9, -0.9, 1.9, 1.9), "small": (5.1, -0.9, 7.9, 1.9)},
    }
    for name, case in cases.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        layer = {spec: layout.layer(*spec) for spec in (ACTIV, GATPOLY, CONT, METAL1, PSD)}
        for x in case["devices"]:
            draw_device(cell, layer, x)
        draw_ring(cell, layer, case["inner"], case.get("gap", False), case.get("contacted", True), case.get("strapped", True))

        # a second, smaller ring tests which loop the rule picks
        if "small" in case:
            draw_ring(cell, layer, case["small"])
        target = folder / f"{name}.gds"
        layout.write(str(target))
        print(f"guard ring cases: wrote {target.name}")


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
