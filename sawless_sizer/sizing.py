"""Sizing of the Rauch network and the op-amp's differential path."""

import dataclasses
import math
import multiprocessing
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bias, cmfb, commonmode, corners, halfcircuit, kit, loop, network
from .passives import RESISTOR_W
from .tables import TableError

# metal5 area capacitance to substrate of the kit's Magic extraction rules, F/um2,
# which loads the cap_cmim bottom plate
BOTTOM_PLATE = 7.136e-18

# device names of one half, by group
NAMES = {
    "pair": "M1", "tail": "M0", "source": "MP3", "cascode_p": "MXp", "cascode_n": "MXn", "sink": "MN5",
    "battery_p": "MBp", "battery_n": "MBn", "output_p": "MOp", "output_n": "MOn",
    "sense": "MS", "cmfb_sink": "MT", "cmfb_load": "ML", "cmfb_cascode": "MK",
}

# CMFB devices that copy the geometry and current density of a core group
COPIES = {"cmfb_sink": "tail", "cmfb_load": "source", "cmfb_cascode": "cascode_p"}

# groups of ota_core
CORE = ("pair", "tail", "source", "cascode_p", "cascode_n", "sink", "battery_p", "battery_n", "output_p", "output_n")


class SizingError(Exception):
    pass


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

def control_fingers(design, fingers_source):
    """Fingers of MP3 that cmc drives: the share of the design file nearest a whole finger, one at least and one
    fewer than all."""
    return min(fingers_source - 1, max(1, round(design["cmfb"]["share"] * fingers_source)))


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
    return kit.snap(side)


# small-signal values of one half

def stage(points, w, c_a, c_a_area, c2_area, design):
    """The Ahuja loop values of one half: node A the output, B the cascode sources, C the output gates."""
    p = points
    wiring_b, wiring_c = design["sizing"]["wiring_b"], design["sizing"]["wiring_c"]

    def value(group, key):
        return p[group][key] * w[group]

    gm_mx = sum(value(group, "gm") + value(group, "gmb") for group in ("cascode_p", "cascode_n"))
    c_b = (value("cascode_p", "cgs") + value("cascode_p", "csb") + value("source", "cdd") + value("pair", "cdd")
           + value("cascode_n", "cgs") + value("cascode_n", "csb") + value("sink", "cdd") + 2 * wiring_b)
    c_p = (value("cascode_p", "cdd") + value("cascode_n", "cdd") + value("output_p", "cgg") + value("output_n", "cgg")
           + value("battery_p", "cgs") + value("battery_p", "csb") + value("battery_p", "cdd")
           + value("battery_n", "cgs") + value("battery_n", "csb") + value("battery_n", "cdd") + 2 * wiring_c)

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
    wiring = {"bp": design["sizing"]["wiring_b"], "bn": design["sizing"]["wiring_b"],
              "cp": design["sizing"]["wiring_c"], "cn": design["sizing"]["wiring_c"]}
    found = None
    if common:
        bias_w, _ = bias_widths(design, context.densities)
        found = {device: (context.bias[name][device], bias_w[device], gate, drain, source)
                 for device, (_, gate, drain, source, _) in bias.DEVICES.items()}
    return halfcircuit.build(context.points[name], widths, c_a, design["compensation"]["split_n"], r_s,
                             BOTTOM_PLATE * (c_a_area + c2_area), found, wiring, c_in, c_n)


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


# prediction of one corner

def corner_figures(design, corner, points, w, net, c_a, c_a_area, c2_area, pelgrom, circuit, c_f,
                   frequency=loop.FREQUENCY):
    """Loop figures of one corner from the half circuit, and noise, offset and filter figures from the closed form."""
    lengths = {group: spec["l"] for group, spec in design["groups"].items()}
    half = stage(points, w, c_a, c_a_area, c2_area, design)
    beta = network.feedback(net, c_f, frequency)
    load = network.load(net, c_f, frequency)
    _, model = loop.loop_gain(half, beta, load, frequency)
    found = loop.margins(halfcircuit.FREQUENCY, halfcircuit.differential_loop(circuit, net, halfcircuit.FREQUENCY))
    density, shares = noise(points, w)

    f0, q = network.natural(net)
    ratio = gds_ratio(points, w)
    return {
        "corner": corner.name, "fc_mhz": found["fc"] / 1e6, "pm_deg": found["pm"], "gm_db": found["gm"],
        "gm_bound": found["gm_bound"], "loop_gain_db": found["gain_db"],
        "noise_nv": density * 1e9, "offset_mv": offset(points, w, lengths, pelgrom) * 1e3,
        "f0_mhz": network.corner_3db(net, impedance=lambda f: halfcircuit.transimpedance(circuit, net, f)) / 1e6,
        "f0_natural_mhz": f0 / 1e6, "q": q,
        "zt_kohm": abs(halfcircuit.transimpedance(circuit, net, np.array([0.0]))[0]) / 1e3,
        "ca_over_cp": c_a / half.c_p, "gm_gds_mx": ratio,
        "p2_from": "C_A/C_P" if c_a / half.c_p <= ratio else "gm_MX/gds_MX",
        "beta_2meg": float(abs(network.feedback(net, c_f, np.array([2e6]))[0])),
        "gbw_mhz": half.gm1 / (2 * np.pi * c_a) / 1e6,
        "p2_mhz": model["p2"] / (2 * np.pi * 1e6), "p3_mhz": model["p3"] / (2 * np.pi * 1e6),
        "zero_mhz": model["zero"] / (2 * np.pi * 1e6), "a0_db": 20 * np.log10(model["a0"]),
        "gm1_ms": half.gm1 * 1e3, "gm_mx_ms": half.gm_mx * 1e3, "gm_out_ms": half.gm_out * 1e3,
        "c_a_pf": c_a * 1e12, "c_b_pf": half.c_b * 1e12, "c_p_pf": half.c_p * 1e12, "c_f_pf": c_f * 1e12,
        "c_l_pf": model["c_l"] * 1e12,
        "noise_pair": shares["pair"], "noise_source": shares["source"], "noise_sink": shares["sink"],
        "gm3_gm1": points["source"]["gm"] * w["source"] / half.gm1,
        "gm5_gm1": points["sink"]["gm"] * w["sink"] / half.gm1,
    }


# sizing flow

_WORK = {}


def _corner_work(name):
    design, tables, densities = _WORK["arguments"]
    corner = corners.find(name)
    points, voltages = operating_points(tables, design, corner, densities)
    stack = stacks(tables, design, corner, points, densities)
    return name, points, voltages, stack, bias_points(tables, design, corner, voltages, stack, densities)


def _map_corners(design, tables, densities, study, jobs):
    """Operating points and stacks of every corner, in worker processes when jobs > 1."""
    names = [corner.name for corner in study]
    _WORK["arguments"] = (design, tables, densities)
    if jobs <= 1:
        return [_corner_work(name) for name in names]

    # load the tables once, so every forked worker shares them
    for spec in design["groups"].values():
        for corner in study:
            tables.table(spec["device"], corner.process)
    with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        return list(pool.map(_corner_work, names))


class Context:
    """Everything of one design that does not depend on the branch currents."""

    def __init__(self, design, tables, densities=None, jobs=1):
        self.design = design
        self.tables = tables
        self.jobs = jobs
        try:
            self.sizing_corner = corners.find(design["sizing"]["corner"])
        except ValueError as error:
            raise SizingError(f"{design['path']}: sizing.corner: {error}") from None
        self.corners = corners.study()
        width = design["layout"]["resistor_width"]
        if width != RESISTOR_W:
            raise SizingError(f"{design['path']}: layout.resistor_width: the rppd tables are fitted on strips of "
                              f"{RESISTOR_W:g} um, so the resistors must be drawn at that width, not {width:g} um")

        # current densities at the sizing corner, then every corner at them
        if densities is None:
            points, voltages = operating_points(tables, design, self.sizing_corner)
            densities = {group: point["id_w"] for group, point in points.items()}
            densities.update(cascode_bias(tables, design, self.sizing_corner, voltages))
        self.densities = densities
        self.points, self.voltages, self.stacks, self.bias, self.passives = {}, {}, {}, {}, {}
        for name, points, voltages, stack, found in _map_corners(design, tables, densities, self.corners, jobs):
            self.points[name], self.voltages[name], self.stacks[name], self.bias[name] = points, voltages, stack, found
        for corner in self.corners:
            self.passives[corner.name] = tables.passive(corner.passive, corner.temperature)
        self.typ = tables.passive("typ", 27)
        targets, margins = design["targets"], design["margins"]
        self.aims = dict(targets)
        for key, sense in (("pm_deg", 1), ("gm_db", 1), ("loop_gain_db", 1), ("noise_nv", -1), ("offset_mv", -1)):
            self.aims[key] = targets[key] + sense * margins[key]
        self.pelgrom = {group: tables.pelgrom(design["groups"][group]["device"]) for group in ("pair", "source", "sink")}


def size_network(context, correction=1.0):
    """Network whose -3 dB spread is centred in the target window, moved up by correction for the op-amp."""
    design = context.design
    net, targets, layout = design["network"], design["targets"], design["layout"]
    passives = [(corner.name, context.passives[corner.name]) for corner in context.corners]
    try:
        return network.centre(targets["f0_min_mhz"] * 1e6 * correction, targets["f0_max_mhz"] * 1e6 * correction,
                              net["q"], net["r2"],
                              net["rmix"], net["cload"], net["c2"], passives, context.typ,
                              (layout["c1_unit"], layout["c1_unit"]), (layout["c2_unit"], layout["c2_unit"]),
                              layout["resistor_width"], layout["resistor_step"])
    except ValueError as error:
        raise SizingError(f"{design['path']}: network: {error}") from None


def networks(context, drawn):
    net = context.design["network"]
    return {name: network.at_corner(drawn, passive, net["rmix"], net["cload"])
            for name, passive in context.passives.items()}


def ca_layout(context, c_a):
    """Units and unit side of the four C_A capacitors for C_A per output at typ."""
    layout, split = context.design["layout"], context.design["compensation"]["split_n"]
    units = layout["ca_units"]
    side = unit_side(c_a * max(split, 1 - split), units, context.typ)
    if side > kit.DEVICES["cap_cmim"]["smax"]:
        raise SizingError(f"C_A of {c_a * 1e12:.3f} pF needs units of {side:.2f} um, above the largest cap_cmim; "
                          f"raise layout.ca_units above {units}")
    if side < kit.DEVICES["cap_cmim"]["smin"]:
        raise SizingError(f"C_A of {c_a * 1e12:.3f} pF needs units of {side:.2f} um, below the smallest cap_cmim; "
                          f"lower layout.ca_units below {units}")
    return {"units": units, "unit_w": side, "unit_l": side}


def neutralising(context, w_pair):
    """Neutralising capacitance (F) from each input to the pair drain of the other half.

    It cancels the part compensation.neutralise of the gate-drain transcapacitance and overlap of the input device
    at the sizing corner, whose feedforward into node B otherwise adds a right-half-plane zero near the loop's
    crossover.
    """
    point = context.points[context.sizing_corner.name]["pair"]
    return context.design["compensation"]["neutralise"] * (point["cdg"] + point["cgdo"]) * w_pair


def draw_compensation(context, c_n):
    """cap_cmim units of one neutralising capacitor and of each half of the input capacitor, at typ.

    The input capacitor is drawn between the inputs as two halves turned opposite ways, like C1, so its
    half-circuit value is four times the capacitance of one half.
    """
    largest = network.unit_capacitance(context.typ, kit.DEVICES["cap_cmim"]["smax"], kit.DEVICES["cap_cmim"]["smax"])
    found = {}
    for name, capacitance in (("c_n", c_n), ("c_in", context.design["compensation"]["c_in"] / 4)):
        units = max(1, math.ceil(capacitance / largest))
        side = unit_side(capacitance, units, context.typ)
        found[name] = {"device": "cap_cmim", "units": units, "unit_w": side, "unit_l": side}
    return found


def compensation_at(context, comp, corner_name):
    """Half-circuit input capacitance and neutralising capacitance (F) of the drawn units at one corner."""
    passive = context.passives[corner_name]
    c_in = 4 * comp["c_in"]["units"] * network.unit_capacitance(passive, comp["c_in"]["unit_w"], comp["c_in"]["unit_l"])
    c_n = comp["c_n"]["units"] * network.unit_capacitance(passive, comp["c_n"]["unit_w"], comp["c_n"]["unit_l"])
    return c_in, c_n


def input_capacitance(context, comp, corner_name, w_pair, common=False):
    """Capacitance (F) that the op-amp puts at each input node of the network.

    The neutralising capacitor ends on node B, which is near AC ground. In common mode the pair's gate-source
    capacitance rides on its tail and the differential input capacitor carries no current.
    """
    pair = context.points[corner_name]["pair"]
    c_in, c_n = compensation_at(context, comp, corner_name)
    if common:
        return (pair["cgg"] - pair["cgs"]) * w_pair + c_n
    return pair["cgg"] * w_pair + c_in + c_n


def drawn_ca(context, ca, corner_name):
    """C_A per output (F) and its plate area (um2) at one corner, split on the two cascode sources."""
    area = 2 * ca["units"] * ca["unit_w"] * ca["unit_l"]
    capacitance = 2 * ca["units"] * network.unit_capacitance(context.passives[corner_name], ca["unit_w"], ca["unit_l"])
    return capacitance, area


def evaluate(context, drawn, ca, w, flows, frequency=loop.FREQUENCY, control_w=0.0, squares=None):
    """Figures of every study corner for one set of widths."""
    nets = networks(context, drawn)
    c2_area = drawn.c2_units * drawn.c2_unit[0] * drawn.c2_unit[1]

    def work(corner):
        c_a, area = drawn_ca(context, ca, corner.name)
        circuit = half_circuit(context, corner.name, w, c_a, area, c2_area, ca["compensation"], control_w, squares)
        c_f = input_capacitance(context, ca["compensation"], corner.name, w["pair"])
        return corner_figures(context.design, corner, context.points[corner.name], w, nets[corner.name], c_a,
                              area, c2_area, context.pelgrom, circuit, c_f, frequency)
    return each_corner(context, work)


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


def each_corner(context, work):
    """work(corner) of every study corner, in threads, because NumPy's solver runs outside the interpreter lock."""
    if context.jobs <= 1:
        return [work(corner) for corner in context.corners]
    with ThreadPoolExecutor(max_workers=context.jobs) as pool:
        return list(pool.map(work, context.corners))


def loop_rows(context, nets, ca, w, cache):
    """Loop margins and C_A/C_P at every corner, without the filter figures."""
    def work(corner):
        points = context.points[corner.name]
        c_a, area = drawn_ca(context, ca, corner.name)
        half = stage(points, w, c_a, area, cache["c2_area"], context.design)
        circuit = half_circuit(context, corner.name, w, c_a, area, cache["c2_area"], ca["compensation"])
        found = loop.margins(halfcircuit.FREQUENCY,
                             halfcircuit.differential_loop(circuit, nets[corner.name], halfcircuit.FREQUENCY))
        density, _ = noise(points, w)
        return {"corner": corner.name, "pm_deg": found["pm"], "gm_db": found["gm"],
                "loop_gain_db": found["gain_db"], "ca_over_cp": c_a / half.c_p, "noise_nv": density * 1e9,
                "offset_mv": offset(points, w, {g: s["l"] for g, s in context.design["groups"].items()},
                                    context.pelgrom) * 1e3}
    return each_corner(context, work)


def _cascode_current(context, w_pair, pair_current, ca, nets, margin_trim):
    """Least cascode current whose gm_MX/(2 pi fc (C_A + C_B)) meets the gain margin target at every corner."""
    design, densities = context.design, context.densities
    factor = 10 ** (context.aims["gm_db"] / 20) * margin_trim
    wiring = 2 * design["sizing"]["wiring_b"]
    need, binding = 0.0, None
    for corner in context.corners:
        p = context.points[corner.name]
        c_a, _ = drawn_ca(context, ca, corner.name)
        c_f = input_capacitance(context, ca["compensation"], corner.name, w_pair)
        beta_high = abs(network.feedback(nets[corner.name], c_f, np.array([loop.FREQUENCY[-1]]))[0])
        fc = beta_high * p["pair"]["gm"] * w_pair / (2 * np.pi * c_a)
        k = factor * 2 * np.pi * fc

        # gm_MX and C_B per ampere of cascode current
        g = sum((p[group]["gm"] + p[group]["gmb"]) / densities[group] for group in ("cascode_p", "cascode_n"))
        b = (sum((p[group]["cgs"] + p[group]["csb"]) / densities[group] for group in ("cascode_p", "cascode_n"))
             + p["source"]["cdd"] / densities["source"] + p["sink"]["cdd"] / densities["sink"])
        b0 = p["pair"]["cdd"] * w_pair + p["source"]["cdd"] * pair_current / densities["source"] + wiring
        if g <= k * b:
            raise SizingError(f"{corner.name}: the cascodes at their gm/ID add C_B faster than gm_MX and cannot reach "
                              f"the {context.aims['gm_db']:g} dB gain margin; raise their gm/ID or shorten them")
        current = k * (c_a + b0) / (g - k * b)
        if current > need:
            need, binding = current, corner.name

    # the cascodes carry at least their floor, a part of the pair current
    floor = design["sizing"]["cascode_floor"] * pair_current
    if need < floor:
        return floor, "floor"
    return need, binding


def _output_current(context, nets, ca, pair_current, cascode_current, cache):
    """Least quiescent output current that meets the phase margin target with C_A/C_P kept."""
    design = context.design
    targets = context.aims
    share = design["groups"]["battery_p"]["share"]

    def judge(quiescent):
        w, _ = widths({"pair": pair_current, "cascode": cascode_current, "quiescent": quiescent},
                      context.densities, design)
        rows = loop_rows(context, nets, ca, w, cache)
        return worst(rows, "pm_deg", "min"), worst(rows, "ca_over_cp", "min")

    def good(quiescent):
        pm, ratio = judge(quiescent)
        return pm["pm_deg"] >= targets["pm_deg"] and ratio["ca_over_cp"] >= targets["ca_over_cp"]

    # no less than the output current of the swing into R2
    least = design["sizing"]["drive_vpp"] / 4 / design["network"]["r2"]
    grid = np.geomspace(least, 3e-3, 16)
    for index, quiescent in enumerate(grid):
        if good(quiescent):
            if index == 0:
                return quiescent, "swing current"
            low, high = grid[index - 1], quiescent
            for _ in range(10):
                middle = math.sqrt(low * high)
                if good(middle):
                    high = middle
                else:
                    low = middle
            return high, "phase margin"

    # no current meets both, so keep the best phase margin that holds C_A/C_P
    best, best_pm = None, -math.inf
    for quiescent in grid:
        pm, ratio = judge(quiescent)
        if ratio["ca_over_cp"] >= targets["ca_over_cp"] and pm["pm_deg"] > best_pm:
            best, best_pm = quiescent, pm["pm_deg"]
    if best is None:
        raise SizingError(f"no output current from {least * 1e6:.0f} uA up keeps C_A/C_P at "
                          f"{targets['ca_over_cp']:g} or more; C_A is too small against the output gates")
    return best, "phase margin out of reach"


def solve(context, drawn, pair_current, trims, cache):
    """Branch currents and C_A for one pair current."""
    design = context.design
    densities = context.densities
    nets = networks(context, drawn)
    w_pair = pair_current / densities["pair"]

    # C_A from the loop gain at 2 MHz
    comp = draw_compensation(context, neutralising(context, w_pair))
    need = 10 ** (context.aims["loop_gain_db"] / 20) * trims["loop_gain"]
    c_a_typ, ca_corner = math.inf, None
    for corner in context.corners:
        p = context.points[corner.name]
        c_f = input_capacitance(context, comp, corner.name, w_pair)
        beta = abs(network.feedback(nets[corner.name], c_f, np.array([2e6]))[0])
        c_a = p["pair"]["gm"] * w_pair * beta / (2 * np.pi * 2e6 * need)
        c_a *= context.typ["carea"] / context.passives[corner.name]["carea"]
        if c_a < c_a_typ:
            c_a_typ, ca_corner = c_a, corner.name
    ca = ca_layout(context, c_a_typ)
    ca["compensation"] = comp

    cascode, cascode_corner = _cascode_current(context, w_pair, pair_current, ca, nets, trims["gain_margin"])
    quiescent, output_reason = _output_current(context, nets, ca, pair_current, cascode, cache)
    return {"pair": pair_current, "cascode": cascode, "quiescent": quiescent, "ca": ca, "c_a_typ": c_a_typ,
            "ca_corner": ca_corner, "cascode_corner": cascode_corner, "output_reason": output_reason, "nets": nets}


def filter_spread(context, drawn, ca, w):
    """Lowest and highest -3 dB frequency over the corners with the op-amp model, as (Hz, corner)."""
    nets = networks(context, drawn)
    c2_area = drawn.c2_units * drawn.c2_unit[0] * drawn.c2_unit[1]
    found = []
    for corner in context.corners:
        c_a, area = drawn_ca(context, ca, corner.name)
        circuit = half_circuit(context, corner.name, w, c_a, area, c2_area, ca["compensation"])
        net = nets[corner.name]
        found.append((network.corner_3db(net, impedance=lambda f: halfcircuit.transimpedance(circuit, net, f)),
                      corner.name))
    return min(found), max(found)


def size_design(design, tables, log=print, jobs=1):
    """Branch currents, widths and C_A that meet the design targets at every study corner."""
    context = Context(design, tables, jobs=jobs)
    targets = context.aims

    # the op-amp lowers the -3 dB frequency, so the ideal network is centred higher by that much
    correction = 1.0
    pair_current = 100e-6
    trims = {"loop_gain": 1.0, "gain_margin": 1.0}
    for _ in range(4):
        centring = size_network(context, correction)
        cache = {"c2_area": centring.drawn.c2_units * centring.drawn.c2_unit[0] * centring.drawn.c2_unit[1]}

        # pair current from noise and offset, trims from the closed-form margins
        for iteration in range(20):
            result = solve(context, centring.drawn, pair_current, trims, cache)
            w, flows = widths(result, context.densities, design)
            rows = loop_rows(context, result["nets"], result["ca"], w, cache)
            noise_row, offset_row = worst(rows, "noise_nv", "max"), worst(rows, "offset_mv", "max")
            gain_row, margin_row = worst(rows, "loop_gain_db", "min"), worst(rows, "gm_db", "min")
            scale = max((noise_row["noise_nv"] / targets["noise_nv"])**2,
                        (offset_row["offset_mv"] / targets["offset_mv"])**2)
            gain_short = targets["loop_gain_db"] - gain_row["loop_gain_db"]
            margin_short = targets["gm_db"] - margin_row["gm_db"]
            log(f"size: pass {iteration + 1}: pair {pair_current * 1e6:.1f} uA, cascode {result['cascode'] * 1e6:.1f} uA, "
                f"output {result['quiescent'] * 1e6:.1f} uA, noise {noise_row['noise_nv']:.2f} nV/rtHz, "
                f"loop gain {gain_row['loop_gain_db']:.2f} dB, gain margin {margin_row['gm_db']:.2f} dB")
            # a gain margin above its aim needs no trim while the cascodes sit at their floor
            floored = result["cascode_corner"] == "floor" and margin_short <= 0
            if abs(scale - 1) < 2e-3 and abs(gain_short) < 0.02 and (abs(margin_short) < 0.02 or floored):
                break

            # damped, since C_F moves beta and the cascode current moves the noise back
            pair_current *= scale**0.6
            trims["loop_gain"] *= 10 ** (gain_short / 20)
            if not floored:
                trims["gain_margin"] *= 10 ** (margin_short / 20)

        # centre the spread of the filter with the op-amp
        (low, _), (high, _) = filter_spread(context, centring.drawn, result["ca"], w)
        step = math.sqrt(design["targets"]["f0_min_mhz"] * design["targets"]["f0_max_mhz"] * 1e12 / (low * high))
        log(f"size: -3 dB spread with the op-amp {low / 1e6:.3f} to {high / 1e6:.3f} MHz, network moved by {step:.4f}")
        if abs(step - 1) < 1e-3:
            break
        correction *= step

    # common-mode feedback on the final differential path
    result["cmfb"] = size_cmfb(context, result["nets"], result["ca"], w, flows, cache["c2_area"], log, jobs)
    return context, centring, result, w, flows


# common-mode feedback

def cm_control(points, w, resistance, control_w):
    """CMFB small-signal values of one corner, with MP3c of control_w um in each half.

    MK holds the drain of ML, so cmc sees the gate of ML, the drain of MK and 1/gm of ML.
    """
    load, sense, source = points["cmfb_load"], points["sense"], points["source"]
    return loop.Control(
        gm_sense=2 * cmfb.sense_gm(points, w, resistance),
        g_diode=load["gm"] * w["cmfb_load"],
        c_cmc=(load["cgg"] * w["cmfb_load"] + points["cmfb_cascode"]["cdd"] * w["cmfb_cascode"]
               + 2 * source["cgg"] * control_w + 2 * sense["cdd"] * w["sense"]),
        gm_control=source["gm"] * control_w,
        c_sense=sense["cgg"] * w["sense"])


def cm_rows(context, nets, ca, w, squares, control_w, c2_area, frequency=loop.FREQUENCY):
    """Common-mode loop margins of every corner for a CMFB resistor of squares."""
    width = context.design["layout"]["resistor_width"]

    def work(corner):
        name = corner.name
        points = context.points[name]
        c_a, area = drawn_ca(context, ca, name)
        half = stage(points, w, c_a, area, c2_area, context.design)
        control = cm_control(points, w, network.resistance(context.passives[name], squares, width), control_w)

        c_f = input_capacitance(context, ca["compensation"], name, w["pair"], common=True)
        _, model = loop.cm_loop_gain(half, control, network.cm_load(nets[name], c_f, frequency), frequency)
        circuit = half_circuit(context, name, w, c_a, area, c2_area, ca["compensation"], control_w, squares,
                               common=True)
        found = loop.margins(halfcircuit.FREQUENCY, halfcircuit.common_loop(circuit, nets[name], halfcircuit.FREQUENCY))
        return {"corner": name, "fc_cm_mhz": found["fc"] / 1e6, "pm_cm_deg": found["pm"], "gm_cm_db": found["gm"],
                "gm_cm_bound": found["gm_bound"], "loop_gain_cm_db": found["gain_db"],
                "gm_sense_us": control.gm_sense * 1e6, "p_cmc_mhz": model["p_cmc"] / (2 * np.pi * 1e6),
                "t0_cm_db": 20 * np.log10(model["t0"])}
    return each_corner(context, work)


def _cmfb_work(name):
    design, tables, w, squares, voltages, passives, swing = _WORK["cmfb"]
    corner = corners.find(name)
    resistance = network.resistance(passives[name], squares, design["layout"]["resistor_width"])
    try:
        pair = cmfb.Pair(tables, design, corner, w, resistance, voltages[name])
        found = {"ratio": cmfb.gain_ratio(pair), "range": cmfb.control_range(pair, corner.vdd)}
        if swing:
            limit = min(pair.vcm, corner.vdd - pair.vcm) - 0.1
            found["amplitude"] = cmfb.linear_swing(pair, limit, design["targets"]["cm_gain_ratio"])
        return name, found
    except cmfb.CmfbError as error:
        raise SizingError(f"{error}, with a CMFB resistor of {squares:g} squares") from None


def cmfb_large_signal(context, w, squares, jobs, swing=False):
    """Common-mode gain ratio at +-0.5 V and the sense current range of every corner, by corner name.

    With swing, also the largest amplitude on each output at which the common-mode gain keeps the
    design file's part of its value at vcm.
    """
    names = [corner.name for corner in context.corners]
    _WORK["cmfb"] = (context.design, context.tables, w, squares, context.voltages, context.passives, swing)
    if jobs <= 1:
        found = [_cmfb_work(name) for name in names]
    else:
        with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
            found = list(pool.map(_cmfb_work, names))
    return dict(found)


def startup_rows(large, pair_current, control_current, ratio):
    """Start-up margins (uA) at both rails of every corner."""
    rows = []
    for name, found in large.items():
        margin = cmfb.startup(found["range"], pair_current, control_current, ratio)
        rows.append({"corner": name, "startup_ua": margin["low"] * 1e6, "startup_high_ua": margin["high"] * 1e6})
    return rows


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


def size_cmfb(context, nets, ca, w, flows, c2_area, log=print, jobs=1):
    """CMFB resistor from the common-mode margins and the gain at +-0.5 V, then the start-up check."""
    design, aims = context.design, context.aims
    width, step = design["layout"]["resistor_width"], design["layout"]["resistor_step"]
    share, ratio = control_share(design, w["source"]), design["cmfb"]["ratio"]
    control_w = share * w["source"]

    def judge(squares):
        rows = cm_rows(context, nets, ca, w, squares, control_w, c2_area)
        return worst(rows, "pm_cm_deg", "min"), worst(rows, "gm_cm_db", "min")

    def good(squares):
        pm, gm = judge(squares)
        return pm["pm_cm_deg"] >= aims["pm_deg"] and gm["gm_cm_db"] >= aims["gm_db"]

    # least resistor that meets the common-mode margins
    low, high = 1.0, 4000.0
    if not good(high):
        pm, gm = judge(high)
        raise SizingError(f"no CMFB resistor up to {high:g} squares meets the common-mode margins, "
                          f"{pm['pm_cm_deg']:.1f} deg at {pm['corner']} and {gm['gm_cm_db']:.1f} dB at {gm['corner']}; "
                          f"lower cmfb.share or raise cmfb.ratio")
    if not good(low):
        for _ in range(30):
            middle = math.sqrt(low * high)
            if good(middle):
                high = middle
            else:
                low = middle
        low = high
    squares = math.ceil(low * width / step - 1e-9) * step / width
    reason = "common-mode margins"

    # widen the linear range until the gain at +-0.5 V holds
    for _ in range(40):
        large = cmfb_large_signal(context, w, squares, jobs)
        least = worst([{"corner": name, "ratio": found["ratio"]} for name, found in large.items()], "ratio", "min")
        if least["ratio"] >= aims["cm_gain_ratio"]:
            break
        squares = math.ceil(1.1 * squares * width / step) * step / width
        reason = "gain at +-0.5 V"
    else:
        raise SizingError(f"the CMFB keeps only {least['ratio']:.2f} of its gain at +-0.5 V at {least['corner']}")
    pm, gm = judge(squares)
    log(f"size: CMFB resistor {squares:g} squares, bound by the {reason}, common-mode margins "
        f"{pm['pm_cm_deg']:.1f} deg at {pm['corner']} and {gm['gm_cm_db']:.1f} dB at {gm['corner']}, "
        f"gain at +-0.5 V {least['ratio']:.2f} of its value at vcm at {least['corner']}")

    # start-up from either rail
    control_current = share * flows["source"]
    rows = startup_rows(large, flows["pair"], control_current, ratio)
    check_startup(rows, share, control_current, flows["pair"])
    low_row = worst(rows, "startup_ua", "min")
    log(f"size: start-up margin {low_row['startup_ua']:.1f} uA at {low_row['corner']}")
    return {"squares": squares, "reason": reason, "pm_corner": pm["corner"], "ratio_corner": least["corner"]}


# drawing and the design point

def fingers(width, finger_max, multiple=1):
    """Fingers (a whole multiple of multiple) and finger width on the grid for a total width in um."""
    count = multiple * max(1, math.ceil(width / (finger_max * multiple)))
    finger = kit.snap(width / count)
    return count, finger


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
        devices[group] = _draw(design, COPIES.get(group, group), NAMES[group], w[group], flows[group], instances)
        devices[group]["group"] = group
    count = max(1, round(source["control_fingers"] / design["cmfb"]["ratio"]))
    devices["cmfb_load"].update(fingers=count, m=count, finger_w=source["finger_w"],
                                w=kit.snap(count * source["finger_w"]))
    width = design["layout"]["resistor_width"]
    return {"devices": devices, "resistor": {"device": "rppd", "squares": squares, "w": width,
                                             "l": kit.snap(squares * width), "instances": 2},
            "controls": "MP3c", "ratio": design["cmfb"]["ratio"]}


def draw_bias(design, densities):
    """Drawn devices of ota_bias, each with its nets."""
    w, flows = bias_widths(design, densities)
    devices = {}
    for name, (group, gate, drain, source, _) in bias.DEVICES.items():
        devices[name] = _draw(design, group, name, w[name], flows[name], 1, hint="raise bias.branch")
        devices[name].update(group=group, gate=gate, drain=drain, source=source)
    return {"iref": design["bias"]["iref"], "branch": design["bias"]["branch"], "devices": devices,
            "nets": dict(bias.NETS)}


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


def headroom(points):
    """Least VDS - VDSAT over the devices of one corner, as (volts, device name)."""
    if not points:
        raise SizingError("no devices to pick the least headroom from")
    found = []
    for group, point in points.items():
        values = [point.get(key) for key in ("vds", "vdsat")]
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in values):
            raise SizingError(f"{NAMES.get(group, group)}: VDS and VDSAT must be numbers, not {values!r}")
        found.append((values[0] - values[1], NAMES.get(group, group)))
    return min(found)


def swing(tables, design, corner, points, w, quiescent, r2):
    """Differential swing (Vpp) at which the first output device reaches VDS = VDSAT with the DC load of R2.

    The device that drives the load takes the quiescent current plus the current of R2.
    """
    vdd, vcm = corner.vdd, design["sizing"]["vcm"] * corner.vdd

    def clear(amplitude):
        current = quiescent + amplitude / r2
        for group, vds in (("output_p", vdd - vcm - amplitude), ("output_n", vcm - amplitude)):
            if vds < 0.1:
                return False
            if vds < _point(tables, design, group, corner, vds, 0.0, current / w[group])["vdsat"]:
                return False
        return True

    low, high = 0.0, min(vcm, vdd - vcm)
    if not clear(low):
        raise SizingError(f"{corner.name}: an output device is out of saturation at the common mode")
    for _ in range(16):
        middle = 0.5 * (low + high)
        if clear(middle):
            low = middle
        else:
            high = middle
    return 4 * low


def _swing_work(name):
    design, tables, points, w, quiescent, r2 = _WORK["swing"]
    return swing(tables, design, corners.find(name), points[name], w, quiescent[name], r2[name])


def supply(flows, quiescent, design):
    """Supply current (A) of one corner, each branch once, iref included."""
    core = 2 * flows["source"] + 2 * quiescent
    return core + 2 * flows["cmfb_load"] + bias.supply(design["bias"]) + design["bias"]["iref"]


def predict(point, tables, jobs=1):
    """Figures of every study corner from a design point, with no sizing."""
    design = point["design"]
    w, flows = drawn_widths(point), drawn_flows(point)
    context = Context(design, tables, densities=point_densities(point), jobs=jobs)
    drawn = point_network(point)
    ca = dict(point["ota_ca"], compensation=point["compensation"])
    rows = evaluate(context, drawn, ca, w, flows, control_w=point["devices"]["source"]["control_w"],
                    squares=point["cmfb"]["resistor"]["squares"])

    # class-AB output, supply current and headroom of every device
    amplitude = design["sizing"]["drive_vpp"] / 4
    nets = networks(context, drawn)
    quiescent = {}
    for row, corner in zip(rows, context.corners):
        c_f = input_capacitance(context, ca["compensation"], corner.name, w["pair"])
        load = abs(network.load(nets[corner.name], c_f, np.array([point["network"]["f0_design"]]))[0])
        found = class_ab(context.stacks[corner.name], corner.vdd, w, flows["cascode_p"], amplitude * load)
        quiescent[corner.name] = found["quiescent"]
        row["quiescent_ua"] = found["quiescent"] * 1e6
        row["off_current_ua"] = found["off_current"] * 1e6
        row["idd_path_ma"] = 2 * (flows["source"] + found["quiescent"]) * 1e3
        row["idd_ma"] = supply(flows, found["quiescent"], design) * 1e3
        saturated = {name: found for name, found in context.bias[corner.name].items() if name not in bias.LIMITERS}
        least, device = headroom({**context.points[corner.name], **saturated})
        row["headroom_mv"], row["headroom_device"] = least * 1e3, device
        try:
            error, parts = commonmode.output_error(point, tables, corner, context.voltages[corner.name],
                                                   context.points[corner.name], context.passives[corner.name])
        except commonmode.CommonModeError as failure:
            raise SizingError(str(failure)) from None
        row["vocm_mv"], row["cmfb_excess_ua"] = error * 1e3, parts["excess"] * 1e6

    # common-mode loop, CMFB range and start-up
    source = point["devices"]["source"]
    control_w = source["control_w"]
    control_current = flows["source"] * control_w / source["w"]
    squares = point["cmfb"]["resistor"]["squares"]
    c2_area = drawn.c2_units * drawn.c2_unit[0] * drawn.c2_unit[1]
    cm = {row["corner"]: row for row in cm_rows(context, nets, ca, w, squares, control_w, c2_area)}
    large = cmfb_large_signal(context, w, squares, jobs, swing=True)
    startup = {row["corner"]: row for row in startup_rows(large, flows["pair"], control_current,
                                                          control_w / w["cmfb_load"])}
    for row in rows:
        name = row["corner"]
        row.update({key: value for key, value in cm[name].items() if key != "corner"})
        row["cm_gain_ratio"] = large[name]["ratio"]
        row["startup_ua"], row["startup_high_ua"] = startup[name]["startup_ua"], startup[name]["startup_high_ua"]
        row["sense_low_ua"] = large[name]["range"]["low"] * 1e6

    # swing into R2
    _WORK["swing"] = (design, tables, context.points, w, quiescent, {name: net.r2 for name, net in nets.items()})
    names = [row["corner"] for row in rows]
    if jobs <= 1:
        swings = [_swing_work(name) for name in names]
    else:
        with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
            swings = list(pool.map(_swing_work, names))
    for row, value in zip(rows, swings):
        row["swing_output_vpp"] = value
        row["swing_cmfb_vpp"] = 4 * large[row["corner"]]["amplitude"]
        row["swing_vpp"], row["swing_bound"] = swing_bound(value, row["swing_cmfb_vpp"])
    return rows, context


def swing_bound(output, sensing):
    """The smaller of the output devices' and the CMFB's swing (Vpp), and which one it is."""
    return (output, "output") if output <= sensing else (sensing, "CMFB")


def summing_stage(context, w, name):
    """gm3/gm1 and gm5/gm1 with the largest ratio each may take within the noise aim, at one corner.

    At a fixed gm/ID a stage's noise power grows in proportion to its gm, so its limit is its
    ratio scaled by the noise power left over for it.
    """
    points = context.points[name]
    density, shares = noise(points, w)
    aim = (context.aims["noise_nv"] * 1e-9)**2
    total = density**2
    entry = {"stage": "summing", "sets": "W_MP3, W_MN5", "equation": "I3 = I1 + I_MX, I5 = I_MX at their gm/ID",
             "corner": name}
    gm1 = points["pair"]["gm"] * w["pair"]
    for group, label in (("source", "gm3_gm1"), ("sink", "gm5_gm1")):
        ratio = points[group]["gm"] * w[group] / gm1
        own = shares[group] * total
        entry[label] = ratio
        entry[f"{label}_limit"] = ratio * (aim - (total - own)) / own
    return entry


def taken(context, w, ca, name):
    """Which of C_A/C_P and gm_MX/gds_MX is the smaller at one corner."""
    c_a, area = drawn_ca(context, ca, name)
    half = stage(context.points[name], w, c_a, area, 0.0, context.design)
    return "C_A/C_P" if c_a / half.c_p <= gds_ratio(context.points[name], w) else "gm_MX/gds_MX"


def design_point(design, context, centring, result, w, flows):
    """The design point that the netlist, layout and prediction steps read."""
    devices = draw_devices(design, w, flows)
    sensing = draw_cmfb(design, w, flows, result["cmfb"]["squares"], devices["source"])
    pair = devices["pair"]
    ca = dict(result["ca"])
    widths_drawn = {group: device["w"] for group, device in {**devices, **sensing["devices"]}.items()}
    rows = loop_rows(context, result["nets"], ca, widths_drawn,
                     {"c2_area": centring.drawn.c2_units * centring.drawn.c2_unit[0] * centring.drawn.c2_unit[1]})
    noise_row, offset_row = worst(rows, "noise_nv", "max"), worst(rows, "offset_mv", "max")
    pair_reason = "noise" if noise_row["noise_nv"] / context.aims["noise_nv"] >= offset_row["offset_mv"] / context.aims["offset_mv"] else "offset"
    pair_corner = noise_row["corner"] if pair_reason == "noise" else offset_row["corner"]
    stages = [
        {"stage": "network", "sets": "R1, R2, C1, C2",
         "equation": "f0 = 1/(2 pi sqrt(C1 C2 R1 R2)), Q = sqrt(C1/(C2 R1 R2))/G, -3 dB spread centred",
         "corner": f"{centring.low[1]} and {centring.high[1]}"},
        {"stage": "pair", "sets": "I1, W1", "equation":
         "vn^2 = 2 (S1 + (gm3/gm1)^2 S3 + (gm5/gm1)^2 S5)" if pair_reason == "noise" else
         "sigma^2 = 2 sum (gm/gm1)^2 (Avt^2 + (Abeta/(gm/ID))^2)/(WL)",
         "corner": pair_corner, "bound_by": pair_reason},
        {"stage": "compensation", "sets": "C_A", "equation": "C_A = gm1 |beta(2 MHz)|/(2 pi 2 MHz 10^(LG/20))",
         "corner": result["ca_corner"]},
        {"stage": "neutralisation", "sets": "C_N, C_IN", "equation":
         "C_N = k (C_dg + C_gdo) of M1, C_IN from the design file", "corner": context.sizing_corner.name},
        {"stage": "cascodes", "sets": "I_MX, W_MXp, W_MXn", "equation": "gm_MX = 10^(GM/20) 2 pi fc (C_A + C_B)",
         "corner": result["cascode_corner"]},
        summing_stage(context, widths_drawn, noise_row["corner"]),
        {"stage": "output", "sets": "I_Q, W_MOp, W_MOn",
         "equation": "p2 = gm_OUT/(2 pi C_OUT) min(C_A/C_P, gm_MX/gds_MX)",
         "corner": worst(rows, "pm_deg", "min")["corner"], "bound_by": result["output_reason"],
         "taken": taken(context, widths_drawn, ca, worst(rows, "pm_deg", "min")["corner"])},
        {"stage": "battery", "sets": "W_MBp, W_MBn", "equation": "translinear loop of the diode stacks",
         "corner": context.sizing_corner.name},
        {"stage": "cmfb", "sets": "R_S, W_MS, W_MT, W_ML, W_MK", "equation":
         "fc_cm = gm_MP3c/g_ML 2/(R_S + 2/gm_MS)/(2 pi C_A), p_cmc = g_ML/C_cmc",
         "corner": result["cmfb"]["pm_corner"], "bound_by": result["cmfb"]["reason"]},
        {"stage": "bias", "sets": "W_MR0 to W_MR23", "equation":
         "mirrors at the group densities, VSG_MR9 = VSD3 + VSG_MXp, VGS_MR14 = VDS5 + VGS_MXn",
         "corner": context.sizing_corner.name},
    ]
    return {
        "generated_by": f"sawless-sizer size {design['path']}",
        "name": design["name"], "kit": design["kit"], "design": design,
        "sizing_corner": context.sizing_corner.name,
        "network": {"f0_design": centring.f0, "drawn": dataclasses.asdict(centring.drawn),
                    "typ": dataclasses.asdict(centring.network),
                    "f3db_low": list(centring.low), "f3db_high": list(centring.high)},
        "ota_pair": {"device": pair["device"], "w": pair["w"], "l": pair["l"], "fingers": pair["fingers"],
                     "rows": design["layout"]["pair_rows"]},
        "ota_ca": {"device": "cap_cmim", "unit_w": ca["unit_w"], "unit_l": ca["unit_l"], "units": ca["units"],
                   "dummy_width": design["layout"]["ca_dummy_width"], "split_n": design["compensation"]["split_n"],
                   "c_a_typ": drawn_ca(context, ca, "tt_3v3_27")[0]},
        "compensation": {name: {**values, "c_typ": values["units"] * network.unit_capacitance(
                             context.typ, values["unit_w"], values["unit_l"]) * (4 if name == "c_in" else 1)}
                         for name, values in ca["compensation"].items()},
        "devices": devices,
        "cmfb": sensing,
        "bias": draw_bias(design, context.densities),
        "currents": {"pair": result["pair"], "cascode": result["cascode"], "quiescent": result["quiescent"]},
        "voltages": context.voltages[context.sizing_corner.name],
        "densities": context.densities,
        "stages": stages,
    }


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
