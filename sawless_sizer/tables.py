"""gm/ID tables of the HV devices."""

import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np
from jinja2 import Environment, PackageLoader, StrictUndefined

TEMPLATES = Environment(loader=PackageLoader("sawless_sizer", "templates"), undefined=StrictUndefined,
                        keep_trailing_newline=True)

# stored quantities; currents, conductances and capacitances are per um of width
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "csb", "cdb", "vth", "vdsat",
              "cdg", "cds", "csg", "csd", "css", "cgso", "cgdo", "cgbo")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "csb", "cdb",
             "cdg", "cds", "csg", "csd", "css", "cgso", "cgdo", "cgbo")
NOISE = ("thermal", "flicker")

CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


class TableError(Exception):
    pass


@dataclass
class Grid:
    devices: dict = field(default_factory=lambda: {
        "sg13_hv_nmos": {"polarity": "n", "lengths": (0.45, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0)},
        "sg13_hv_pmos": {"polarity": "p", "lengths": (0.4, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0)},
    })
    corners: tuple = CORNERS
    temperatures: tuple = (-40, 27, 125)
    vgs_step: float = 0.025
    vgs_stop: float = 3.6
    vds: tuple = (0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 3.6)
    vsb: tuple = (0.0, 0.25, 0.5, 1.0, 1.5)
    noise_vgs_step: float = 0.1
    frequency: float = 1e6
    finger_w: float = 5.0
    mismatch_sizes: tuple = ((1.0, 1.0), (4.0, 2.0), (10.0, 5.0))
    mismatch_samples: int = 200
    mismatch_seed: int = 7001
    mismatch_vgs: float = 1.5
    mismatch_vds: float = 0.1
    passive_corners: tuple = PASSIVE_CORNERS
    passive_temperatures: tuple = (-40, 27, 125)

    @property
    def vgs(self):
        return _steps(self.vgs_stop, self.vgs_step)

    @property
    def noise_vgs(self):
        return _steps(self.vgs_stop, self.noise_vgs_step)


def _steps(stop, step):
    count = round(stop / step)
    if abs(count * step - stop) > 1e-9:
        raise TableError(f"a VGS step of {step} V does not divide {stop} V")
    return np.round(np.arange(count + 1) * step, 9)


def load_grid(path):
    """A grid file overrides the default grid key by key."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such grid file") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not valid TOML ({error})") from None
    names = {item.name for item in fields(Grid)}
    for key in data:
        if key not in names:
            raise TableError(f"{path}: unknown key {key!r}")
    grid = Grid()
    for key, value in data.items():
        if key == "devices":
            for name, device in value.items():
                if device.get("polarity") not in ("n", "p") or not device.get("lengths"):
                    raise TableError(f"{path}: devices.{name} needs a polarity of n or p and a list of lengths")
            value = {name: {"polarity": device["polarity"], "lengths": tuple(device["lengths"])}
                     for name, device in value.items()}
        elif key == "mismatch_sizes":
            value = tuple(tuple(size) for size in value)
        elif isinstance(value, list):
            value = tuple(value)
        setattr(grid, key, value)
    for key in ("temperatures", "vds", "vsb", "passive_temperatures"):
        values = getattr(grid, key)
        if list(values) != sorted(set(values)):
            raise TableError(f"{path}: {key} must rise strictly")
    return grid


def read_number(text, where):
    """A finite number printed by ngspice, or a TableError that says where."""
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise TableError(f"{where}: ngspice printed {text!r}")
    return value


def temperature_name(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"
