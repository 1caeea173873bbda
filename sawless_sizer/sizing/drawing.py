"""Drawn devices of a design point."""

from .. import bias, kit, network
from .common import COPIES, CORE, NAMES, SizingError, fingers
from .equations import bias_widths, control_fingers


# Rows of ota_bias and ota_cmfb place every device's fingers in two mirrored halves about the row's centre,
# so each of them is drawn in an even number of fingers
CENTRED = 2


def _draw(design, group, name, w, current, instances, multiple=1, hint="lower its gm/ID"):
    """One drawn device of a group's geometry, with its width, fingers and current."""
    spec = design["groups"][group]
    count, finger = fingers(w, design["layout"]["finger_max"], multiple)
    if finger < kit.DEVICES[spec["device"]]["wmin"]:
        raise SizingError(f"{name} ({group}) needs only {w:.3f} um, under one finger of "
                          f"{kit.DEVICES[spec['device']]['wmin']} um; {hint}")
    return {"name": name, "device": spec["device"], "l": spec["l"], "fingers": count, "finger_w": finger,
            "w": kit.snap(count * finger), "m": count, "instances": instances, "current": current, "sized_w": w}


def draw_devices(design, w, flows):
    """Drawn devices of ota_core, one half each except the tail, and MP3c as fingers of MP3."""
    devices = {}
    for group in CORE:
        multiple = 2 * design["layout"]["pair_rows"] if group == "pair" else 1
        devices[group] = _draw(design, group, NAMES[group], w[group], flows[group], 1 if group == "tail" else 2,
                               multiple)
        devices[group]["gm_id"] = design["groups"][group]["gm_id"]

    # cmc drives the share of MP3 fingers nearest the design file's
    source = devices["source"]
    count = control_fingers(design, source["fingers"])
    source["control_fingers"] = count
    source["control_w"] = kit.snap(count * source["finger_w"])
    return devices


def draw_cmfb(design, w, flows, squares, source):
    """Drawn devices and resistors of ota_cmfb: two sense pairs with their sinks, and two loads with their cascodes.

    Each load ML is drawn in the fingers of MP3, as many as MP3c has over the CMFB ratio, so the two copy each
    other at their finger count.
    """
    devices = {}
    for group, instances in (("sense", 4), ("cmfb_sink", 4), ("cmfb_load", 2), ("cmfb_cascode", 2)):
        devices[group] = _draw(design, COPIES.get(group, group), NAMES[group], w[group], flows[group], instances,
                               CENTRED)
        devices[group]["group"] = group
    count = CENTRED * max(1, round(source["control_fingers"] / design["cmfb"]["ratio"] / CENTRED))
    devices["cmfb_load"].update(fingers=count, m=count, finger_w=source["finger_w"],
                                w=kit.snap(count * source["finger_w"]))
    width = design["layout"]["resistor_width"]
    return {"devices": devices, "resistor": {"device": "rppd", "squares": squares, "w": width,
                                             "l": kit.snap_size(squares * width), "instances": 2},
            "controls": "MP3c", "ratio": design["cmfb"]["ratio"]}


def draw_bias(design, densities):
    """Drawn devices of ota_bias, each with its nets."""
    w, flows = bias_widths(design, densities)
    devices = {}
    for name, (group, gate, drain, source, _) in bias.DEVICES.items():
        devices[name] = _draw(design, group, name, w[name], flows[name], 1, CENTRED, hint="raise bias.branch")
        devices[name].update(group=group, gate=gate, drain=drain, source=source)
    return {"iref": design["bias"]["iref"], "branch": design["bias"]["branch"], "devices": devices,
            "nets": dict(bias.NETS)}


# design point readers

def drawn_widths(point):
    """Widths of the core groups and the CMFB devices of a design point."""
    devices = {**point["devices"], **point["cmfb"]["devices"]}
    return {group: device["w"] for group, device in devices.items()}


def drawn_flows(point):
    devices = {**point["devices"], **point["cmfb"]["devices"]}
    return {group: device["current"] for group, device in devices.items()}


def point_densities(point):
    """Current densities (A/um) of every group of a design point, the cascode bias diodes included."""
    w, flows = drawn_widths(point), drawn_flows(point)
    densities = {group: flows[group] / w[group] for group in w}
    for name, (group, *_rest) in bias.DEVICES.items():
        if group in bias.DIODES:
            device = point["bias"]["devices"][name]
            densities[group] = device["current"] / device["w"]
    return densities


def point_network(point):
    drawn = dict(point["network"]["drawn"])
    drawn["c1_unit"], drawn["c2_unit"] = tuple(drawn["c1_unit"]), tuple(drawn["c2_unit"])
    return network.Drawn(**drawn)
