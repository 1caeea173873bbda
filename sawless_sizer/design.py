"""Design file loading and checks."""

import json
import tomllib
from pathlib import Path

from . import bias, corners, kit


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
    if grid and not kit.on_size_grid(value):
        _fail(path, name, f"{value} um is not a multiple of the {kit.SIZE_GRID} um grid of drawn sizes")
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
    if not kit.on_size_grid(finger_w):
        _fail(path, f"{section}.fingers", f"a finger of {pair['w']} / {pair['fingers']} um is off the "
              f"{kit.SIZE_GRID} um grid of drawn sizes")
    if finger_w < limits["wmin"]:
        _fail(path, f"{section}.fingers", f"a finger of {finger_w} um is below {limits['wmin']} um")
    pair["finger_w"] = kit.snap_size(finger_w)
    return pair


def _mos(path, table, name):
    """One drawn MOS device of a design point: kit device, length, finger width and finger count."""
    if not isinstance(table, dict):
        _fail(path, name, "missing table")
    device = _device(path, table, name, "mos")
    limits = kit.DEVICES[device]
    found = {"device": device}
    for key in ("l", "finger_w"):
        found[key] = _number(path, table, name, key, grid=True)
    found["fingers"] = _integer(path, table, name, "fingers")
    if found["l"] < limits["lmin"]:
        _fail(path, f"{name}.l", f"{found['l']} um is below the smallest length {limits['lmin']} um")
    if found["finger_w"] < limits["wmin"]:
        _fail(path, f"{name}.finger_w", f"{found['finger_w']} um is below the narrowest finger {limits['wmin']} um")
    return found


def _devices(path, table, name, groups):
    if not isinstance(table, dict):
        _fail(path, name, "missing table")
    return {group: _mos(path, table.get(group), f"{name}.{group}") for group in groups}


def _core(path, data):
    """Every device group of ota_core, with the MP3 fingers that cmc drives."""
    found = _devices(path, data.get("devices"), "devices", CORE_GROUPS)
    source = data["devices"]["source"]
    control = _integer(path, source, "devices.source", "control_fingers")
    if control >= found["source"]["fingers"]:
        _fail(path, "devices.source.control_fingers",
              f"{control} of {found['source']['fingers']} fingers leaves no MP3 finger on vbp")
    found["source"]["control_fingers"] = control
    return found


def _cmfb(path, data):
    """Sense devices, sinks, loads and the degeneration resistor of ota_cmfb."""
    table = _table(path, data, "cmfb")
    found = {"devices": _devices(path, table.get("devices"), "cmfb.devices", CMFB_GROUPS)}
    resistor = table.get("resistor")
    if not isinstance(resistor, dict):
        _fail(path, "cmfb.resistor", "missing table")
    if resistor.get("device") != "rppd":
        _fail(path, "cmfb.resistor.device", f"unknown resistor {resistor.get('device')!r}, the CMFB draws rppd")
    found["resistor"] = {"device": "rppd", "w": _number(path, resistor, "cmfb.resistor", "w", grid=True),
                         "l": _number(path, resistor, "cmfb.resistor", "l", grid=True)}
    return found


def _bias(path, data):
    """Every device of ota_bias with its gate, drain and source nets."""
    table = _table(path, data, "bias")
    devices = table.get("devices")
    if not isinstance(devices, dict):
        _fail(path, "bias.devices", "missing table")
    found = {}
    for name, (_, *nets, _) in bias.DEVICES.items():
        found[name] = _mos(path, devices.get(name), f"bias.devices.{name}")
        for key, net in zip(("gate", "drain", "source"), nets):
            if devices[name].get(key) != net:
                _fail(path, f"bias.devices.{name}.{key}", f"{devices[name].get(key)!r} is not the net {net} of ota_bias")
            found[name][key] = net
    extra = sorted(set(devices) - set(bias.DEVICES))
    if extra:
        _fail(path, "bias.devices", f"unknown devices {', '.join(extra)}")
    return found


def _segments(path, table, section, key, default=None):
    """Series strips of one network resistor, a whole number within SEGMENTS."""
    name = f"{section}.{key}"
    if key not in table:
        if default is None:
            _fail(path, name, "missing")
        return default
    value = table[key]
    low, high = SEGMENTS
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        _fail(path, name, f"must be a whole number of series strips from {low} to {high}, not {value!r}")
    return value


def _network(path, data):
    """Drawn rppd squares and cap_cmim units of the Rauch network."""
    name = "network.drawn"
    table = _table(path, data, "network").get("drawn")
    if not isinstance(table, dict):
        _fail(path, name, "missing table")
    found = {key: _number(path, table, name, key) for key in ("r1_squares", "r2_squares")}
    found["resistor_width"] = _number(path, table, name, "resistor_width", grid=True)
    for resistor in ("r1", "r2"):
        key = f"{resistor}_segments"
        found[key] = _segments(path, table, name, key)
        length = found[f"{resistor}_squares"] * found["resistor_width"] / found[key]
        if not kit.on_size_grid(length):
            _fail(path, f"{name}.{resistor}_squares", f"a strip of {length:.6g} um is not a multiple of the "
                  f"{kit.SIZE_GRID} um grid of drawn sizes")
    for key in ("c1_units", "c2_units"):
        found[key] = _integer(path, table, name, key)
    limits = kit.DEVICES["cap_cmim"]
    for key in ("c1_unit", "c2_unit"):
        unit = table.get(key)
        if not isinstance(unit, list) or len(unit) != 2:
            _fail(path, f"{name}.{key}", f"must be the unit's width and length in um, not {unit!r}")
        for side in unit:
            if isinstance(side, bool) or not isinstance(side, (int, float)) or not kit.on_size_grid(side) \
                    or not limits["smin"] <= side <= limits["smax"]:
                _fail(path, f"{name}.{key}", f"{side!r} um is not a cap_cmim side on the grid from "
                      f"{limits['smin']} to {limits['smax']} um")
        found[key] = (float(unit[0]), float(unit[1]))
    return found


def _compensation(path, data):
    """Neutralising and input capacitors, each as units of one cap_cmim unit size."""
    found = {}
    for name in ("c_n", "c_in"):
        section = f"compensation.{name}"
        table = data.get("compensation", {}).get(name) if isinstance(data.get("compensation"), dict) else None
        if not isinstance(table, dict):
            _fail(path, section, "missing table")
        values = {"device": _device(path, table, section, "mim")}
        for key in ("unit_w", "unit_l"):
            values[key] = _number(path, table, section, key, grid=True)
            limits = kit.DEVICES[values["device"]]
            if not limits["smin"] <= values[key] <= limits["smax"]:
                _fail(path, f"{section}.{key}", f"{values[key]} um is outside {limits['smin']} to {limits['smax']} um")
        values["units"] = _integer(path, table, section, "units")
        found[name] = values
    return found


def _ca(path, data):
    section = "ota_ca"
    ca, limits = _section(path, data, section, "mim", ("unit_w", "unit_l", "dummy_width"), ("units",))
    for key in ("unit_w", "unit_l", "dummy_width"):
        if not limits["smin"] <= ca[key] <= limits["smax"]:
            _fail(path, f"{section}.{key}", f"{ca[key]} um is outside {limits['smin']} to {limits['smax']} um")
    if ca["units"] % 4:
        _fail(path, f"{section}.units", f"{ca['units']} units per capacitor cannot be centred in two rows, use a multiple of 4")
    return ca


# design file sections, each key with its (low, high) bound, None for no bound
TARGETS = {
    "pm_deg": (0.0, 90.0), "gm_db": (0.0, 40.0), "loop_gain_db": (0.0, 60.0), "noise_nv": (0.0, None),
    "offset_mv": (0.0, None), "supply_ma": (0.0, None), "f0_min_mhz": (0.0, None), "f0_max_mhz": (0.0, None),
    "ca_over_cp": (1.0, None), "cm_gain_ratio": (0.0, 1.0), "headroom_mv": (0.0, None), "swing_vpp": (0.0, None),
    "vocm_mv": (0.0, None),
}
MARGINS = {"pm_deg": (0.0, 30.0), "gm_db": (0.0, 10.0), "loop_gain_db": (0.0, 10.0), "noise_nv": (0.0, 10.0),
           "offset_mv": (0.0, 1.0)}
COMPENSATION = {"split_n": (0.05, 0.95), "c_in": (0.0, 20e-12), "neutralise": (0.0, 2.0)}
NETWORK = {"f0": (0.0, None), "q": (0.5, 2.0), "r2": (0.0, None), "rmix": (0.0, None), "cload": (0.0, None),
           "c2": (0.0, None)}
# series strips of R1 and R2, one when the key is left out
SEGMENTS = (1, 8)
SIZING = {"cascode_floor": (0.0, 10.0), "vcm": (0.3, 0.7), "source_margin": (0.0, 1.0), "sink_margin": (0.0, 1.0),
          "wiring_bp": (None, 1e-12), "wiring_bn": (None, 1e-12), "wiring_cp": (None, 1e-12), "wiring_cn": (None, 1e-12),
          "drive_vpp": (0.0, 4.0), "off_current_min": (None, 1e-3)}
GROUPS = {
    "pair": "sg13_hv_nmos", "tail": "sg13_hv_nmos", "source": "sg13_hv_pmos", "cascode_p": "sg13_hv_pmos",
    "cascode_n": "sg13_hv_nmos", "sink": "sg13_hv_nmos", "battery_p": "sg13_hv_pmos", "battery_n": "sg13_hv_nmos",
    "output_p": "sg13_hv_pmos", "output_n": "sg13_hv_nmos", "sense": "sg13_hv_nmos",
}
CMFB = {"share": (0.0, 0.95), "ratio": (0.1, 10.0)}
BIAS = {"iref": (0.0, 1e-3), "branch": (0.0, 1e-3), "diode_l": (0.0, None)}
# drawn groups of a design point
CORE_GROUPS = ("pair", "tail", "source", "cascode_p", "cascode_n", "sink", "battery_p", "battery_n", "output_p",
               "output_n")
CMFB_GROUPS = ("sense", "cmfb_sink", "cmfb_load", "cmfb_cascode")
# lengths of the gm/ID tables, um
LENGTHS = {"sg13_hv_nmos": (0.45, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0),
           "sg13_hv_pmos": (0.4, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0)}
GM_ID = (3.0, 25.0)
LAYOUT = {"finger_max": (0.3, 50.0), "ca_dummy_width": (2.0, 30.0), "c1_unit": (2.0, 30.0), "c2_unit": (2.0, 30.0),
          "resistor_width": (0.5, 20.0), "resistor_step": (0.005, 1.0)}


def _bounded(path, table, section, key, low, high, strict_low=True):
    value = _number(path, table, section, key, positive=False)
    name = f"{section}.{key}"
    if low is not None and (value <= low if strict_low else value < low):
        _fail(path, name, f"{value:g} is {'not above' if strict_low else 'below'} {low:g}")
    if high is not None and value > high:
        _fail(path, name, f"{value:g} is above {high:g}")
    return value


def _table(path, data, section):
    table = data.get(section)
    if not isinstance(table, dict):
        _fail(path, section, "missing table")
    return table


def _values(path, data, section, keys, inclusive=False, grid=()):
    """Numbers of one section; a lower bound is excluded unless inclusive, and keys in grid lie on the kit grid."""
    table = _table(path, data, section)
    values = {}
    for key, (low, high) in keys.items():
        zero = low is None
        values[key] = _bounded(path, table, section, key, 0.0 if zero else low, high, not (inclusive or zero))
        if key in grid and not kit.on_size_grid(values[key]):
            _fail(path, f"{section}.{key}", f"{values[key]} um is not a multiple of the {kit.SIZE_GRID} um grid "
                  "of drawn sizes")
    return values


def _group(path, data, section, device):
    table = _table(path, data, section)
    length = _number(path, table, section, "l")
    if length not in LENGTHS[device]:
        held = ", ".join(f"{item:g}" for item in LENGTHS[device])
        _fail(path, f"{section}.l", f"{length:g} um is not a length of the {device} tables, which hold {held} um")
    group = {"device": device, "l": length,
             "gm_id": _bounded(path, table, section, "gm_id", GM_ID[0], GM_ID[1], strict_low=False)}
    if "share" in table:
        group["share"] = _bounded(path, table, section, "share", 0.0, 0.95)
    return group


def _kit(path, data):
    if "kit" not in data:
        _fail(path, "kit", "missing")
    if data["kit"] != kit.NAME:
        _fail(path, "kit", f"unknown kit {data['kit']!r}, this tool draws for {kit.NAME}")


def load(path):
    """Targets, network values and design choices of one design file."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    # kit and limits
    _kit(path, data)
    limits = data.get("limits")
    if not isinstance(limits, str):
        _fail(path, "limits", "missing, give the specification's limits file")

    result = {"name": data.get("name", path.stem), "kit": data["kit"], "path": str(path), "limits": limits,
              "targets": _values(path, data, "targets", TARGETS),
              "margins": _values(path, data, "margins", MARGINS, inclusive=True),
              "network": _values(path, data, "network", NETWORK),
              "sizing": _values(path, data, "sizing", SIZING),
              "groups": {section: _group(path, data, section, device) for section, device in GROUPS.items()},
              "compensation": _values(path, data, "compensation", COMPENSATION),
              "cmfb": _values(path, data, "cmfb", CMFB),
              "bias": _values(path, data, "bias", BIAS),
              "layout": _values(path, data, "layout", LAYOUT, inclusive=True,
                                grid=("ca_dummy_width", "c1_unit", "c2_unit", "resistor_width", "resistor_step"))}
    if result["targets"]["f0_min_mhz"] >= result["targets"]["f0_max_mhz"]:
        _fail(path, "targets.f0_min_mhz", "must be below targets.f0_max_mhz")

    # sizing corner and drawing counts
    sizing = _table(path, data, "sizing")
    if not isinstance(sizing.get("corner"), str):
        _fail(path, "sizing.corner", "missing, give a study corner such as ss_3v0_125")
    try:
        corners.find(sizing["corner"])
    except ValueError as error:
        _fail(path, "sizing.corner", str(error))
    result["sizing"]["corner"] = sizing["corner"]
    table = _table(path, data, "network")
    for key in ("r1_segments", "r2_segments"):
        result["network"][key] = _segments(path, table, "network", key, default=1)
    table = _table(path, data, "layout")
    for key in ("pair_rows", "ca_units"):
        result["layout"][key] = _integer(path, table, "layout", key)
    if result["layout"]["ca_units"] % 4:
        _fail(path, "layout.ca_units", f"{result['layout']['ca_units']} units per capacitor cannot be centred in two rows, use a multiple of 4")
    if result["layout"]["pair_rows"] % 2:
        _fail(path, "layout.pair_rows", f"{result['layout']['pair_rows']} rows cannot be mirrored in pairs, use an even number")
    # cascode bias diodes, at a density that the sizer finds
    length = result["bias"]["diode_l"]
    for group, device in (("cascode_bias_p", GROUPS["cascode_p"]), ("cascode_bias_n", GROUPS["cascode_n"])):
        if length not in LENGTHS[device]:
            held = ", ".join(f"{item:g}" for item in LENGTHS[device])
            _fail(path, "bias.diode_l", f"{length:g} um is not a length of the {device} tables, which hold {held} um")
        result["groups"][group] = {"device": device, "l": length}

    for section, group in result["groups"].items():
        if ("share" in group) != (section == "battery_p"):
            _fail(path, f"{section}.share", "missing, give the part of the cascode current in MBp"
                  if section == "battery_p" else "only battery_p takes a share")
    return result


def load_point(path):
    """The cell sizes of a design point that the netlist and layout steps draw."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design point, run `sawless-sizer size` (make size)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict):
        raise DesignError(f"{path}: not a design point")
    _kit(path, data)
    return {
        "name": data.get("name", path.stem),
        "kit": data["kit"],
        "ota_pair": _pair(path, data),
        "ota_ca": _ca(path, data),
        "compensation": _compensation(path, data),
        "devices": _core(path, data),
        "cmfb": _cmfb(path, data),
        "bias": _bias(path, data),
        "network": _network(path, data),
    }
