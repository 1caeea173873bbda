"""Sizing flow of the branch currents and C_A."""

import math

import numpy as np

from .. import halfcircuit, kit, loop, network
from .checks import check_startup, worst
from .common import SizingError
from .equations import control_share, half_circuit, unit_side, widths
from .prediction import (Context, cm_rows, cmfb_large_signal, drawn_ca, input_capacitance, loop_rows, networks,
                         startup_rows)


def least_good(good, low, high, count):
    """Least value between low and high (which must be good) at which good holds, by geometric bisection."""
    for _ in range(count):
        middle = math.sqrt(low * high)
        if good(middle):
            high = middle
        else:
            low = middle
    return high


# network and capacitors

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
                              layout["resistor_width"], layout["resistor_step"],
                              (net["r1_segments"], net["r2_segments"]))
    except ValueError as error:
        raise SizingError(f"{design['path']}: network: {error}") from None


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


# branch currents

def _cascode_current(context, w_pair, pair_current, ca, nets, margin_trim):
    """Least cascode current whose gm_MX/(2 pi fc (C_A + C_B)) meets the gain margin target at every corner."""
    design, densities = context.design, context.densities
    factor = 10 ** (context.aims["gm_db"] / 20) * margin_trim
    wiring = design["sizing"]["wiring_bp"] + design["sizing"]["wiring_bn"]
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
            return least_good(good, grid[index - 1], quiescent, 10), "phase margin"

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
        low = least_good(good, low, high, 30)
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
