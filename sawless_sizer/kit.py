"""IHP SG13G2 facts used by the netlist and layout writers."""

import math
import os
from pathlib import Path

NAME = "ihp-sg13g2"

# manufacturing grid, um
GRID = 0.005

# Magic's generators round device sizes to 10 nm, and the kit's KLayout LVS deck compares W exactly,
# so every drawn width, length and MIM side lies on this grid
SIZE_GRID = 0.01

# devices the project may draw, with their kind and smallest sizes in um
DEVICES = {
    "sg13_hv_nmos": {"kind": "mos", "polarity": "n", "lmin": 0.45, "wmin": 0.3},
    "sg13_hv_pmos": {"kind": "mos", "polarity": "p", "lmin": 0.4, "wmin": 0.3},
    "cap_cmim": {"kind": "mim", "smin": 2.0, "smax": 30.0},
    "rppd": {"kind": "res"},
}

# design rules the drawing depends on, um (the kit's rule names in parentheses)
ACTIV_SPACE = 0.21  # Act.b
CONT_SIZE = 0.16  # Cnt.a
CONT_IN_ACTIV = 0.07  # Cnt.c
THICK_OXIDE_SPACE = 0.86  # TGO.e
THICK_OXIDE_OVER_ACTIV = 0.27  # TGO.a

# guard ring of substrate diffusion, um
# Magic's GDS output bridges thick-oxide gaps narrower than TGO.e, so the ring's
# marker merges with the array's as long as the ring stays this close.
RING_WIDTH = 0.6
RING_CONTACT_INSET = 0.1
RING_SPACE = 0.6
NWELL_OVER_RING = 0.62

# GDS layers that the project reads or adds after Magic
GDS = {"GatPoly": (5, 0), "PolyRes": (128, 0), "EXTBlock": (111, 0)}

# EXTBlock over an rppd body and its heads, um; the kit's LVS deck then extracts the drawn length
EXTBLOCK_OVER_RESISTOR = 0.18

# routing layers in Magic's names, lowest first
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7"]
VIAS = {
    ("metal1", "metal2"): "via1",
    ("metal2", "metal3"): "via2",
    ("metal3", "metal4"): "via3",
    ("metal4", "metal5"): "via4",
    ("metal5", "metal6"): "via5",
    ("metal6", "metal7"): "via6",
}

# smallest via pad, um
VIA_PAD = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "via5": 0.9, "via6": 2.2}


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = root / NAME
    if not kit.is_dir():
        raise RuntimeError(f"the kit {NAME} is not under PDK_ROOT ({root})")
    return kit


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / f"{NAME}.magicrc"


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def on_size_grid(value):
    steps = value / SIZE_GRID
    return abs(steps - round(steps)) < 1e-6


def snap_size(value):
    """Nearest device size on the 10 nm grid, halves rounded up as Magic's generators round them."""
    return round(math.floor(value / SIZE_GRID + 0.5 + 1e-9) * SIZE_GRID, 6)
