"""Study and sign-off corners."""

from dataclasses import dataclass

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    passive: str


def name(process, vdd, temperature):
    volts = f"{vdd:.1f}".replace(".", "v")
    degrees = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
    return f"{process}_{volts}_{degrees}"


def corner(process, vdd, temperature, passive=None):
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}, the study holds {', '.join(PROCESSES)}")
    return Corner(name(process, vdd, temperature), process, float(vdd), float(temperature), passive or PASSIVE[process])


def study():
    """The 21 corners of the sizer's study: every process at both supplies and temperature ends, and tt at 3.3 V, 27 C."""
    found = [corner("tt", 3.3, 27)]
    for process in PROCESSES:
        for vdd in (3.0, 3.6):
            for temperature in (-40, 125):
                found.append(corner(process, vdd, temperature))
    return found


def find(name_or_corner):
    if isinstance(name_or_corner, Corner):
        return name_or_corner
    for item in study():
        if item.name == name_or_corner:
            return item
    raise ValueError(f"{name_or_corner!r} is not a study corner")
