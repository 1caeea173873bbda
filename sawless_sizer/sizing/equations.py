"""Stage equations of one op-amp half."""

import math

import numpy as np

from .. import bias, halfcircuit, kit, loop, network
from ..tables import TableError
from .common import COPIES, NAMES, SizingError, fingers


# metal5 area capacitance to substrate of the kit's Magic extraction rules, F/um2,
# which loads the cap_cmim bottom plate
BOTTOM_PLATE = 7.136e-18


# operating points

def _point(tables, design, group, corner, vds, vsb, density, name=None):
    spec = design["groups"][group]
    name = name or f"{NAMES[group]} ({group})"
    try:
        if density is None:
            return tables.point(spec["device"], corner.process, corner.temperature, spec["l"], vds, vsb,
                                gm_id=spec["gm_id"])
        return tables.point(spec["device"], corner.process, corner.temperature, spec["l"], vds, vsb, id_w=density)
    except TableError as error:
        raise SizingError(f"{corner.name}: {name}: {error}") from None


def operating_points(tables, design, corner, densities=None):
    """Per-um points of every group of one half and of the CMFB, at the quiescent node voltages of one corner.

    Without densities every group sits at its gm/ID of the design file, which fixes the current
    densities at the sizing corner, and MP3 and MN5 sit at their saturation voltage plus margin. With
    densities (A/um) the same devices are found at another corner, where the cascode bias diodes place
    MP3 and MN5.
    """
    sizing = design["sizing"]
    vdd = corner.vdd
    vcm = sizing["vcm"] * vdd
    points = {}

    def density(group):
        return points[group]["id_w"] if densities is None else densities[group]

    def look(group, vds, vsb=0.0):
        return _point(tables, design, group, corner, vds, vsb, None if densities is None else densities[group])

    # output devices at the common mode
    points["output_n"], points["output_p"] = look("output_n", vcm), look("output_p", vdd - vcm)
    vgs_on, vsg_op = points["output_n"]["vgs"], points["output_p"]["vgs"]

    if densities is None or "cascode_bias_p" not in densities:
        # source and sink at their saturation voltage plus margin
        for group, margin in (("source", sizing["source_margin"]), ("sink", sizing["sink_margin"])):
            first = look(group, 0.5)
            points[group] = look(group, first["vdsat"] + margin)
            points[group] = look(group, points[group]["vdsat"] + margin)
        vsd3, vds5 = points["source"]["vds"], points["sink"]["vds"]
        points["cascode_p"] = look("cascode_p", vsg_op - vsd3, vsd3)
        points["cascode_n"] = look("cascode_n", vgs_on - vds5, vds5)
        vbpc = vdd - vsd3 - points["cascode_p"]["vgs"]
        vbnc = vds5 + points["cascode_n"]["vgs"]
    else:
        # cascodes follow their bias diodes, which leaves the rest to MP3 and MN5
        vbpc = vdd - _diode(tables, design, "cascode_bias_p", corner, densities["cascode_bias_p"], name="MR9 (cascode_bias_p)")
        vbnc = _diode(tables, design, "cascode_bias_n", corner, densities["cascode_bias_n"], name="MR14 (cascode_bias_n)")
        vsd3, vds5 = 0.4, 0.4
        for _ in range(6):
            points["cascode_p"] = look("cascode_p", vsg_op - vsd3, vsd3)
            points["cascode_n"] = look("cascode_n", vgs_on - vds5, vds5)
            vsd3 = vdd - vbpc - points["cascode_p"]["vgs"]
            vds5 = vbnc - points["cascode_n"]["vgs"]
            for label, value in (("MP3", vsd3), ("MN5", vds5)):
                if value < 0.1:
                    raise SizingError(f"{corner.name}: the cascode bias leaves {label} {value:.3f} V, under the 0.1 V "
                                      f"of the tables")
        points["cascode_p"] = look("cascode_p", vsg_op - vsd3, vsd3)
        points["cascode_n"] = look("cascode_n", vgs_on - vds5, vds5)
        points["source"], points["sink"] = look("source", vsd3), look("sink", vds5)

    # floating battery between the output gates
    battery = vdd - vsg_op - vgs_on
    points["battery_p"] = look("battery_p", battery, vsg_op)
    points["battery_n"] = look("battery_n", battery, vgs_on)

    # pair and tail, with the body effect of the tail voltage
    node_b = vdd - vsd3
    tail = max(0.1, vcm - 1.0)
    for _ in range(4):
        points["pair"] = look("pair", node_b - tail, tail)
        tail = vcm - points["pair"]["vgs"]
        if tail < 0.1:
            raise SizingError(f"{corner.name}: the pair leaves {tail:.3f} V across its tail, under the 0.1 V of the tables")
    points["pair"] = look("pair", node_b - tail, tail)
    points["tail"] = look("tail", tail)

    # CMFB sense pairs at the common mode, over their sinks and under their loads. Each load ML is a copy of MP3
    # whose gate is its cmc net and whose drain reaches cmc through MK, a copy of MXp on vbpc, so ML sits at the
    # VSD of MP3 and MP3c copies its current at their width ratio.
    vbt = _diode(tables, design, "tail", corner, density("tail"), name="MR0 (tail bias)")
    drain = vdd - points["source"]["vgs"]
    source = max(0.1, vcm - 1.0)
    for _ in range(4):
        points["sense"] = look("sense", drain - source, source)
        source = vcm - points["sense"]["vgs"]
        if source < 0.1:
            raise SizingError(f"{corner.name}: the CMFB sense pairs leave {source:.3f} V across their sinks, under "
                              f"the 0.1 V of the tables")
    points["sense"] = look("sense", drain - source, source)
    for group, vds, vsb in (("cmfb_sink", source, 0.0), ("cmfb_load", vsd3, 0.0),
                            ("cmfb_cascode", vdd - vsd3 - drain, vsd3)):
        copy = COPIES[group]
        if vds < 0.1:
            raise SizingError(f"{corner.name}: {NAMES[group]} ({group}) is left {vds:.3f} V, under the 0.1 V of the "
                              f"tables")
        points[group] = _point(tables, design, copy, corner, vds, vsb, density(copy), name=f"{NAMES[group]} ({group})")

    voltages = {"vdd": vdd, "vcm": vcm, "tail": tail, "bp": node_b, "bn": vds5, "cp": vdd - vsg_op, "cn": vgs_on,
                "vbt": vbt, "vbp": vdd - points["source"]["vgs"], "vbpc": vbpc, "vbn": points["sink"]["vgs"],
                "vbnc": vbnc, "cmfb_drain": drain, "cmfb_source": source}
    return points, voltages


def cascode_bias(tables, design, corner, voltages):
    """Densities (A/um) of the two cascode bias diodes, so they place MP3 and MN5 as the sizing corner has them."""
    found = {}
    for group, vgs in (("cascode_bias_p", voltages["vdd"] - voltages["vbpc"]), ("cascode_bias_n", voltages["vbnc"])):
        spec = design["groups"][group]
        try:
            point = tables.point(spec["device"], corner.process, corner.temperature, spec["l"], vgs, 0.0, vgs=vgs)
        except TableError as error:
            raise SizingError(f"{corner.name}: {group}: {error}") from None
        found[group] = point["id_w"]
    return found


def bias_points(tables, design, corner, voltages, stack, densities):
    """Per-um points of every ota_bias device at one corner."""
    node = bias.nets(voltages, stack)
    points = {}
    for name, (group, *_rest) in bias.DEVICES.items():
        polarity = kit.DEVICES[design["groups"][group]["device"]]["polarity"]
        vds, vsb = bias.terminals(name, node, polarity)
        points[name] = _point(tables, design, group, corner, vds, vsb, densities[group], name=f"{name} ({group})")
    return points


# currents and widths

# The CMFB load ML copies MP3c at the CMFB ratio in a row of mirrored halves, so it is drawn in an even count
LOAD_STEP = 2


def control_fingers(design, fingers_source):
    """Fingers of MP3 that cmc drives: the share of the design file nearest a whole finger, one at least and one
    fewer than all, taken among the counts whose load ML comes to a whole even count at the CMFB ratio.

    An odd MP3c against an even ML would put the mirror from the cmc diode to MP3c off its ratio by a finger.
    """
    aim = design["cmfb"]["share"] * fingers_source
    ratio = design["cmfb"]["ratio"]
    counts = range(1, fingers_source)
    whole = [count for count in counts
             if abs(count / ratio / LOAD_STEP - round(count / ratio / LOAD_STEP)) < 1e-9 and count / ratio >= LOAD_STEP]
    return min(whole or counts, key=lambda count: (abs(count - aim), count))


def control_share(design, w_source):
    """Part of MP3 on cmc as drawn, from the width of MP3 (um)."""
    count, _ = fingers(w_source, design["layout"]["finger_max"])
    return control_fingers(design, count) / count


def widths(currents, densities, design):
    """Device widths (um) of one half and of one CMFB sense device, sink, load and load cascode, from the branch
    currents (A).

    The sense current follows the part of MP3 that cmc drives as drawn, so the sinks of the CMFB hand MP3c the
    current that the summing node needs with the outputs at vcm.
    """
    pair, cascode, quiescent = currents["pair"], currents["cascode"], currents["quiescent"]
    share = design["groups"]["battery_p"]["share"]
    w_source = (pair + cascode) / densities["source"]
    sense = control_share(design, w_source) * (pair + cascode) / design["cmfb"]["ratio"] / 2
    flows = {
        "pair": pair, "tail": 2 * pair, "source": pair + cascode, "cascode_p": cascode, "cascode_n": cascode,
        "sink": cascode, "battery_p": share * cascode, "battery_n": (1 - share) * cascode,
        "output_p": quiescent, "output_n": quiescent, "sense": sense, "cmfb_sink": sense, "cmfb_load": 2 * sense,
        "cmfb_cascode": 2 * sense,
    }
    return {group: flows[group] / densities[group] for group in flows}, flows


def bias_widths(design, densities):
    """Device widths (um) and currents (A) of ota_bias."""
    flows = bias.currents(design["bias"])
    return {name: flows[name] / densities[group] for name, (group, *_rest) in bias.DEVICES.items()}, flows


def unit_side(capacitance, units, passive):
    """Side of a square cap_cmim unit (um, on the grid) so units of it give capacitance."""
    per_unit = capacitance / units
    area, perimeter = passive["carea"], passive["cperim"]
    side = (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * per_unit)) / (2 * area)
    return kit.snap_size(side)


# small-signal values of one half

def stage(points, w, c_a, c_a_area, c2_area, design):
    """The Ahuja loop values of one half: node A the output, B the cascode sources, C the output gates."""
    p = points
    sizing = design["sizing"]
    wiring_b, wiring_c = sizing["wiring_bp"] + sizing["wiring_bn"], sizing["wiring_cp"] + sizing["wiring_cn"]

    def value(group, key):
        return p[group][key] * w[group]

    gm_mx = sum(value(group, "gm") + value(group, "gmb") for group in ("cascode_p", "cascode_n"))
    c_b = (value("cascode_p", "cgs") + value("cascode_p", "csb") + value("source", "cdd") + value("pair", "cdd")
           + value("cascode_n", "cgs") + value("cascode_n", "csb") + value("sink", "cdd") + wiring_b)
    c_p = (value("cascode_p", "cdd") + value("cascode_n", "cdd") + value("output_p", "cgg") + value("output_n", "cgg")
           + value("battery_p", "cgs") + value("battery_p", "csb") + value("battery_p", "cdd")
           + value("battery_n", "cgs") + value("battery_n", "csb") + value("battery_n", "cdd") + wiring_c)

    # cascoded node C, both output gates together
    g_cp = (value("cascode_p", "gds") * (value("source", "gds") + value("pair", "gds"))
            / (value("cascode_p", "gm") + value("cascode_p", "gmb") + value("cascode_p", "gds")))
    g_cn = (value("cascode_n", "gds") * value("sink", "gds")
            / (value("cascode_n", "gm") + value("cascode_n", "gmb") + value("cascode_n", "gds")))

    return loop.Stage(
        gm1=value("pair", "gm"), gm_mx=gm_mx, gm_out=value("output_p", "gm") + value("output_n", "gm"),
        c_a=c_a, c_b=c_b, c_p=c_p, g_c=g_cp + g_cn,
        c_out_own=(value("output_p", "cdd") + value("output_n", "cdd") + value("sense", "cgg")
                   + BOTTOM_PLATE * (c_a_area + c2_area)),
        g_out_own=value("output_p", "gds") + value("output_n", "gds"))


def half_circuit(context, name, w, c_a, c_a_area, c2_area, comp, control_w=0.0, squares=None, common=False):
    """Small-signal half circuit of one corner, every device from the tables at its operating point."""
    design = context.design
    c_in, c_n = compensation_at(context, comp, name)
    widths = dict(w)
    widths["source"], widths["control"] = w["source"] - control_w, control_w
    width = design["layout"]["resistor_width"]
    r_s = network.resistance(context.passives[name], squares, width) if squares else math.inf
    wiring = {node: design["sizing"][f"wiring_{node}"] for node in ("bp", "bn", "cp", "cn")}
    found = None
    if common:
        bias_w, _ = bias_widths(design, context.densities)
        found = {device: (context.bias[name][device], bias_w[device], gate, drain, source)
                 for device, (_, gate, drain, source, _) in bias.DEVICES.items()}
    return halfcircuit.build(context.points[name], widths, c_a, design["compensation"]["split_n"], r_s,
                             BOTTOM_PLATE * (c_a_area + c2_area), found, wiring, c_in, c_n)


def compensation_at(context, comp, corner_name):
    """Half-circuit input capacitance and neutralising capacitance (F) of the drawn units at one corner."""
    passive = context.passives[corner_name]
    c_in = 4 * comp["c_in"]["units"] * network.unit_capacitance(passive, comp["c_in"]["unit_w"], comp["c_in"]["unit_l"])
    c_n = comp["c_n"]["units"] * network.unit_capacitance(passive, comp["c_n"]["unit_w"], comp["c_n"]["unit_l"])
    return c_in, c_n


def gds_ratio(points, w):
    """gm_MX/gds_MX of the two cascodes together, the limit of the node-C expression when C_P is small."""
    gm = sum(points[g]["gm"] * w[g] for g in ("cascode_p", "cascode_n"))
    gds = sum(points[g]["gds"] * w[g] for g in ("cascode_p", "cascode_n"))
    return gm / gds


def noise(points, w):
    """Differential input-referred noise density at 1 MHz (V/rtHz) and each stage's share of its power."""
    gm1 = points["pair"]["gm"] * w["pair"]
    parts = {}
    for group in ("pair", "source", "sink"):
        density = (points[group]["noise_thermal"] + points[group]["noise_flicker"]) / w[group]
        gain = points[group]["gm"] * w[group] / gm1
        parts[group] = 2 * density * gain**2
    total = sum(parts.values())
    return math.sqrt(total), {group: part / total for group, part in parts.items()}


def offset(points, w, lengths, pelgrom):
    """Input-referred offset sigma (V) from the Pelgrom coefficients, both halves."""
    gm1 = points["pair"]["gm"] * w["pair"]
    total = 0.0
    for group in ("pair", "source", "sink"):
        coefficients = pelgrom[group]
        area = w[group] * lengths[group]
        gm_id = points[group]["gm_id"]
        gate = (coefficients["avt"]**2 + (coefficients["abeta"] / gm_id)**2) / area
        gain = points[group]["gm"] * w[group] / gm1
        total += 2 * gate * gain**2
    return math.sqrt(total)


# class-AB output

def _diode(tables, design, group, corner, density, vsb=0.0, name=None):
    """VGS of a diode-connected copy of a group at a density."""
    vgs = 1.0
    for _ in range(3):
        vgs = _point(tables, design, group, corner, vgs, vsb, density, name=name)["vgs"]
    return vgs


def stacks(tables, design, corner, points, densities):
    """Battery gate voltages from diode stacks, and the current curves of the output and battery devices.

    The stacks copy the output and battery devices at their design densities, so the quiescent current
    moves only where VDS differs between a copy and its device.
    """
    spec = design["groups"]
    vdd = corner.vdd
    vgs_on = _diode(tables, design, "output_n", corner, densities["output_n"])
    gate_n = vgs_on + _diode(tables, design, "battery_n", corner, densities["battery_n"], vgs_on)
    vsg_op = _diode(tables, design, "output_p", corner, densities["output_p"])
    gate_p = vdd - vsg_op - _diode(tables, design, "battery_p", corner, densities["battery_p"], vsg_op)

    # current curves at the quiescent VDS and VSB
    curves = {}
    for group in ("output_p", "output_n", "battery_p", "battery_n"):
        p = points[group]
        try:
            curve = tables.curve(spec[group]["device"], corner.process, corner.temperature, spec[group]["l"],
                                 p["vds"], p["vsb"])
        except TableError as error:
            raise SizingError(f"{corner.name}: {NAMES[group]} ({group}): {error}") from None
        curves[group] = {"vgs": curve["vgs"], "log_id": np.log(np.maximum(curve["id"], 1e-30))}
    return {"gate_p": gate_p, "gate_n": gate_n, "diode_p": vdd - vsg_op, "diode_n": vgs_on, "curves": curves}


def _current(curve, width, vgs):
    """Drain current (A) of a device of width um at vgs, from a table curve."""
    grid = curve["vgs"]
    if vgs <= grid[0]:
        return 0.0
    return width * float(np.exp(np.interp(vgs, grid, curve["log_id"])))


def class_ab(stack, vdd, w, cascode, load_current):
    """Quiescent output current, and the least output device current while the output gives +-load_current."""
    curves, gate_p, gate_n = stack["curves"], stack["gate_p"], stack["gate_n"]

    def battery(cp, cn):
        return (_current(curves["battery_p"], w["battery_p"], cp - gate_p)
                + _current(curves["battery_n"], w["battery_n"], gate_n - cn))

    def gate_p_node(cn):
        low, high = cn, vdd
        for _ in range(48):
            middle = 0.5 * (low + high)
            if battery(middle, cn) < cascode:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def settle(load):
        low, high = 0.0, vdd
        for _ in range(48):
            cn = 0.5 * (low + high)
            cp = gate_p_node(cn)
            push = _current(curves["output_p"], w["output_p"], vdd - cp)
            pull = _current(curves["output_n"], w["output_n"], cn)
            if push - pull > load:
                low = cn
            else:
                high = cn

        # a search that ends at a rail has found no operating point
        if abs(push - pull - load) > 0.01 * max(abs(load), cascode):
            raise SizingError(f"the class-AB output cannot give {load * 1e6:.1f} uA with the battery at "
                              f"{cascode * 1e6:.1f} uA, it reaches {(push - pull) * 1e6:.1f} uA")
        return push, pull

    push, pull = settle(0.0)
    sourcing, sinking = settle(load_current), settle(-load_current)
    sides = [(sourcing[1], "MOn"), (sinking[0], "MOp")]
    least, side = min(sides)
    return {"quiescent": 0.5 * (push + pull), "off_current": least, "off_side": side}
