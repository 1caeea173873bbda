"""Design point of a sized design."""

import dataclasses

from .. import network
from .checks import worst
from .drawing import draw_bias, draw_cmfb, draw_devices
from .equations import gds_ratio, noise, stage
from .prediction import drawn_ca, loop_rows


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
