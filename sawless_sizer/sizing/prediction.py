"""Prediction of a design at the study corners."""

import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import numpy as np

from .. import bias, cmfb, commonmode, corners, halfcircuit, loop, network
from ..passives import RESISTOR_W
from .common import NAMES, SizingError
from .drawing import drawn_flows, drawn_widths, point_densities, point_network
from .equations import (_point, bias_points, cascode_bias, class_ab, compensation_at, gds_ratio, half_circuit,
                        noise, offset, operating_points, stacks, stage)


# corners of one design

# The forked workers read their arguments from here, so the dict is filled before each pool starts and
# is never rebound.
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


def networks(context, drawn):
    net = context.design["network"]
    return {name: network.at_corner(drawn, passive, net["rmix"], net["cload"])
            for name, passive in context.passives.items()}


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


def each_corner(context, work):
    """work(corner) of every study corner, in threads, because NumPy's solver runs outside the interpreter lock."""
    if context.jobs <= 1:
        return [work(corner) for corner in context.corners]
    with ThreadPoolExecutor(max_workers=context.jobs) as pool:
        return list(pool.map(work, context.corners))


# differential figures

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


# common-mode loop and CMFB range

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


# output, supply and headroom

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
