"""Margins and limit checks of a prediction."""

import math
import tomllib
from pathlib import Path

from .common import SizingError


def worst(rows, key, sense):
    """Row with the least (sense 'min') or greatest (sense 'max') value of key."""
    if not rows:
        raise SizingError(f"no corners to pick the worst {key} from")
    for row in rows:
        value = row.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizingError(f"{row.get('corner', '?')}: {key} is {value!r}, not a number")
    pick = min if sense == "min" else max
    return pick(rows, key=lambda row: row[key])


# figures of the specification that the prediction covers, and the design target of each
FIGURES = {
    "loop.gain_2meg_db": "loop_gain_db", "loop.pm_deg": "pm_deg", "loop.gm_db": "gm_db",
    "cmloop.pm_deg": "pm_cm_deg", "cmloop.gm_db": "gm_cm_db", "noise.vn_1meg_nv": "noise_nv",
    "supply.idd_ma": "idd_ma", "offset.vos_mv": "offset_mv", "swing.vout_pp": "swing_vpp", "ac.f0_mhz": "f0_mhz",
    "ac.zt_kohm": "zt_kohm",
}


TARGETS = {
    "loop_gain_db": ("loop_gain_db", "min"), "pm_deg": ("pm_deg", "min"), "gm_db": ("gm_db", "min"),
    "pm_cm_deg": ("pm_deg", "min"), "gm_cm_db": ("gm_db", "min"),
    "noise_nv": ("noise_nv", "max"), "offset_mv": ("offset_mv", "max"), "f0_mhz": (("f0_min_mhz", "f0_max_mhz"), "range"),
    "ca_over_cp": ("ca_over_cp", "min"), "idd_ma": ("supply_ma", "max"), "swing_vpp": ("swing_vpp", "min"),
    "cm_gain_ratio": ("cm_gain_ratio", "min"), "headroom_mv": ("headroom_mv", "min"), "vocm_mv": ("vocm_mv", "size"),
}


def limits(path):
    """Binding rows of the specification's limits file, as (name, figure, low, high)."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: the specification's limits file is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    rows = []
    for spec in data.get("spec", []):
        if spec.get("stretch"):
            continue
        if "name" not in spec or "figure" not in spec or not ("min" in spec or "max" in spec):
            raise SizingError(f"{path}: a [[spec]] row lacks its name, figure or limit")
        for key in ("min", "max"):
            value = spec.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise SizingError(f"{path}: {spec['name']}.{key} is {value!r}, not a number")
        rows.append((spec["name"], spec["figure"], spec.get("min"), spec.get("max")))
    if not rows:
        raise SizingError(f"{path}: no binding [[spec]] rows")
    return rows


def margins(rows, targets, off_current_min=None):
    """Least margin to every design target, as {key: (margin, corner)}; positive is met.

    With off_current_min (A) the least off-side output current and the start-up margins at both rails
    are judged as well.
    """
    found = {}
    if off_current_min is not None:
        row = worst(rows, "off_current_ua", "min")
        found["off_current_ua"] = (row["off_current_ua"] - off_current_min * 1e6, row["corner"])
        for key in ("startup_ua", "startup_high_ua"):
            row = worst(rows, key, "min")
            found[key] = (row[key], row["corner"])
    for key, (target, sense) in TARGETS.items():
        if sense == "range":
            low, high = targets[target[0]], targets[target[1]]
            least = worst(rows, "f0_mhz", "min")
            most = worst(rows, "f0_mhz", "max")
            found[key] = min((least["f0_mhz"] - low, least["corner"]), (high - most["f0_mhz"], most["corner"]))
        elif sense == "size":
            least, most = worst(rows, key, "min"), worst(rows, key, "max")
            found[key] = min((targets[target] + least[key], least["corner"]), (targets[target] - most[key], most["corner"]))
        elif sense == "min":
            row = worst(rows, key, "min")
            found[key] = (row[key] - targets[target], row["corner"])
        else:
            row = worst(rows, key, "max")
            found[key] = (targets[target] - row[key], row["corner"])
    return found


def check_headroom(rows, least_mv):
    """Refuse a prediction in which a device keeps less than least_mv over its VDSAT."""
    row = worst(rows, "headroom_mv", "min")
    if row["headroom_mv"] < least_mv:
        raise SizingError(f"headroom: {row['headroom_device']} keeps {row['headroom_mv']:.1f} mV over VDSAT at "
                          f"{row['corner']}, under the {least_mv:g} mV that every device needs")
    return row


def check_startup(rows, share, control_current, pair_current):
    """Refuse a CMFB that cannot release the outputs from either rail."""
    low, high = worst(rows, "startup_ua", "min"), worst(rows, "startup_high_ua", "min")
    if low["startup_ua"] < 0:
        raise SizingError(f"start-up: cmc controls {share:.3f} of MP3 ({control_current * 1e6:.1f} uA per half), "
                          f"which falls {-low['startup_ua']:.1f} uA short of the missing pair current of "
                          f"{pair_current * 1e6:.1f} uA at {low['corner']}; raise cmfb.share")
    if high["startup_high_ua"] < 0:
        raise SizingError(f"start-up: the CMFB cannot raise MP3c above its quiescent current with both outputs at "
                          f"the supply, it falls {-high['startup_high_ua']:.1f} uA short at {high['corner']}")


def misses(rows, specification):
    """Specification rows that the prediction misses, as (name, figure value, corner, limit text), and the
    names of the rows whose figure the prediction does not cover."""
    missed, unjudged = [], []
    for name, figure, low, high in specification:
        key = FIGURES.get(figure)
        if key is None:
            unjudged.append(name)
            continue
        if low is not None:
            row = worst(rows, key, "min")
            if row[key] < low:
                missed.append((name, row[key], row["corner"], f">= {low:g}"))
        if high is not None:
            row = worst(rows, key, "max")
            if row[key] > high:
                missed.append((name, row[key], row["corner"], f"<= {high:g}"))
    return missed, unjudged
