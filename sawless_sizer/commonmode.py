"""Output common-mode error of the op-amp, from the currents that its mirrors copy.

With both outputs at vcm the two sense pairs hand their loads twice the current of one sink MT, and MP3c
copies the load ML at their width ratio. The summing node of each half needs MP3c to carry the pair
current plus the current of MN5 less that of MP3. What the two differ by, the CMFB must make up by moving
both outputs away from vcm, at the transconductance of the two sense pairs into cmc.

Every current is the current of its mirror's reference diode, scaled by the drawn width ratio and by the
table current at the copy's own VDS over the current at the diode's. MR1, MR7, MR4 and MR12 sit at the VDS
of their references behind their cascodes, and ML at the VSD of MP3 behind MK, so only the tail M0 and the
sinks MT move off their reference MR0. What the tables do not hold, a finger width other than their 5 um,
is left out.
"""

from . import cmfb, network
from .lookup import drain_current
from .tables import TableError


class CommonModeError(Exception):
    pass


def copy_ratio(tables, device, corner, length, vgs, vds):
    """Current of a copy at vds over that of its diode, both at the diode's vgs, per um."""
    data = tables.table(device, corner.process)
    diode = drain_current(data, corner.temperature, length, vgs, vgs, 0.0)
    if diode <= 0:
        raise CommonModeError(f"{corner.name}: {device}: no diode current at VGS = {vgs:.3f} V")
    return drain_current(data, corner.temperature, length, vgs, vds, 0.0) / diode


def currents(point, tables, corner, voltages):
    """Per-half currents (A) of the summing node and of the CMFB sinks at one corner, with the outputs at vcm."""
    design = point["design"]
    tail = design["groups"]["tail"]
    devices, sensing, bias = point["devices"], point["cmfb"]["devices"], point["bias"]["devices"]
    iref = point["bias"]["iref"]
    width = {name: bias[name]["w"] for name in ("MR0", "MR1", "MR4", "MR7", "MR12")}
    for name, value in (*width.items(), ("iref", iref), ("MP3c", devices["source"]["control_w"])):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise CommonModeError(f"{corner.name}: {name} is {value!r} in the design point, not a positive number")
    try:
        # vbt of the reference diode MR0 at its drawn density
        data = tables.table(tail["device"], corner.process)
        density = iref / width["MR0"]
        vgs = voltages["vbt"]
        for _ in range(40):
            step = drain_current(data, corner.temperature, tail["l"], vgs, vgs, 0.0) - density
            if abs(step) < 1e-6 * density:
                break
            slope = (drain_current(data, corner.temperature, tail["l"], vgs + 1e-4, vgs + 1e-4, 0.0)
                     - drain_current(data, corner.temperature, tail["l"], vgs, vgs, 0.0)) / 1e-4
            if not slope > 0:
                raise CommonModeError(f"{corner.name}: the diode MR0 carries no more current above VGS = {vgs:.3f} V")
            vgs -= step / slope
        else:
            raise CommonModeError(f"{corner.name}: the diode MR0 does not settle at {density:.4g} A/um")
        ratio = {name: copy_ratio(tables, tail["device"], corner, tail["l"], vgs, voltages[net])
                 for name, net in (("tail", "tail"), ("cmfb_sink", "cmfb_source"))}
    except TableError as error:
        raise CommonModeError(f"{corner.name}: {error}") from None

    source = devices["source"]
    branch = iref * width["MR1"] / width["MR0"]
    found = {
        "pair": iref * devices["tail"]["w"] / width["MR0"] * ratio["tail"] / 2,
        "source": branch * (source["w"] - source["control_w"]) / width["MR7"],
        "sink": branch * width["MR4"] / width["MR7"] * devices["sink"]["w"] / width["MR12"],
        "cmfb_sink": iref * sensing["cmfb_sink"]["w"] / width["MR0"] * ratio["cmfb_sink"],
        "vbt": vgs,
    }
    found["control"] = found["pair"] + found["sink"] - found["source"]
    found["load"] = found["control"] * sensing["cmfb_load"]["w"] / source["control_w"]
    return found


def output_error(point, tables, corner, voltages, points, passive):
    """Output common mode less vcm (V) at one corner, and the currents it comes from."""
    found = currents(point, tables, corner, voltages)
    resistor = point["cmfb"]["resistor"]
    resistance = network.resistance(passive, resistor["squares"], resistor["w"])
    sensing = point["cmfb"]["devices"]
    w = {"sense": sensing["sense"]["w"], "cmfb_sink": sensing["cmfb_sink"]["w"]}
    gm = 2 * cmfb.sense_gm(points, w, resistance)
    if gm <= 0:
        raise CommonModeError(f"{corner.name}: the sense pairs have no transconductance into cmc")
    found["gm_sense"] = gm
    found["excess"] = found["load"] - 2 * found["cmfb_sink"]
    return found["excess"] / gm, found
