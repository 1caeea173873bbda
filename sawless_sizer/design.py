"""Design file loading and checks."""

import tomllib
from pathlib import Path

from . import kit


class DesignError(Exception):
    pass


def _fail(path, key, message):
    raise DesignError(f"{path}: {key}: {message}")


def _number(path, table, section, key, positive=True, grid=False):
    name = f"{section}.{key}"
    if key not in table:
        _fail(path, name, "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path, name, f"must be a number, not {value!r}")
    if positive and value <= 0:
        _fail(path, name, f"must be positive, not {value}")
    if grid and not kit.on_grid(value):
        _fail(path, name, f"{value} um is not a multiple of the {kit.GRID} um grid")
    return float(value)


def _integer(path, table, section, key):
    name = f"{section}.{key}"
    if key not in table:
        _fail(path, name, "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        _fail(path, name, f"must be a positive whole number, not {value!r}")
    return value


def _device(path, table, section, kind):
    name = f"{section}.device"
    if "device" not in table:
        _fail(path, name, "missing")
    device = table["device"]
    if device not in kit.DEVICES:
        _fail(path, name, f"unknown device {device!r} in {kit.NAME}")
    if kit.DEVICES[device]["kind"] != kind:
        _fail(path, name, f"{device} is not a {kind} device")
    return device


def _section(path, data, section, kind, lengths, counts):
    """Device, lengths on the grid and whole counts of one cell's table."""
    table = data.get(section)
    if not isinstance(table, dict):
        _fail(path, section, "missing table")
    values = {"device": _device(path, table, section, kind)}
    for key in lengths:
        values[key] = _number(path, table, section, key, grid=True)
    for key in counts:
        values[key] = _integer(path, table, section, key)
    return values, kit.DEVICES[values["device"]]


def _pair(path, data):
    section = "ota_pair"
    pair, limits = _section(path, data, section, "mos", ("w", "l"), ("fingers", "rows"))
    if pair["l"] < limits["lmin"]:
        _fail(path, f"{section}.l", f"{pair['l']} um is below the smallest length {limits['lmin']} um")
    finger_w = pair["w"] / pair["fingers"]
    if not kit.on_grid(finger_w):
        _fail(path, f"{section}.fingers", f"a finger of {pair['w']} / {pair['fingers']} um is off the grid")
    if finger_w < limits["wmin"]:
        _fail(path, f"{section}.fingers", f"a finger of {finger_w} um is below {limits['wmin']} um")
    pair["finger_w"] = kit.snap(finger_w)
    return pair


def _ca(path, data):
    section = "ota_ca"
    ca, limits = _section(path, data, section, "mim", ("unit_w", "unit_l", "dummy_width"), ("units",))
    for key in ("unit_w", "unit_l", "dummy_width"):
        if not limits["smin"] <= ca[key] <= limits["smax"]:
            _fail(path, f"{section}.{key}", f"{ca[key]} um is outside {limits['smin']} to {limits['smax']} um")
    if ca["units"] % 4:
        _fail(path, f"{section}.units", f"{ca['units']} units per capacitor cannot be centred in two rows, use a multiple of 4")
    return ca


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    # kit
    if "kit" not in data:
        _fail(path, "kit", "missing")
    if data["kit"] != kit.NAME:
        _fail(path, "kit", f"unknown kit {data['kit']!r}, this tool draws for {kit.NAME}")

    return {
        "name": data.get("name", path.stem),
        "kit": data["kit"],
        "ota_pair": _pair(path, data),
        "ota_ca": _ca(path, data),
    }
