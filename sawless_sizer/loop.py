"""Ahuja loop gain and margins"""

from dataclasses import dataclass

import numpy as np

# 1 kHz to 10 GHz, 200 points per decade
FREQUENCY = np.logspace(3, 10, 1401)


@dataclass(frozen=True)
class Stage:
    """One half of the op-amp at one corner, in siemens and farad.

    c_out_own and g_out_own belong to the op-amp alone (drains, bottom plates
    at node A), without the network and without C_A.
    """

    gm1: float
    gm_mx: float
    gm_out: float
    c_a: float
    c_b: float
    c_p: float
    g_c: float
    c_out_own: float
    g_out_own: float


@dataclass(frozen=True)
class Control:
    """Degrauwe CMFB amplifier shared by both halves, in siemens and farad.

    gm_sense is the output-side sense current of both pairs per volt of output
    common mode. c_cmc holds every capacitance at cmc, both MP3c gates included.
    gm_control and c_sense belong to one half.
    """

    gm_sense: float
    g_diode: float
    c_cmc: float
    gm_control: float
    c_sense: float


def closed_form(stage, c_l, g_l):
    c_out = c_l + stage.c_a

    # s coefficient of the determinant, divided by gm_MX
    linear = (
        stage.gm_out * stage.c_a
        + stage.g_c * c_out
        + g_l * stage.c_p
        + stage.g_c * g_l * (stage.c_a + stage.c_b) / stage.gm_mx
    )
    return {
        "a0": stage.gm1 * stage.gm_out / (stage.g_c * g_l),
        "p1": stage.g_c * g_l / linear,
        "p2": stage.gm_out * stage.c_a / (stage.c_p * c_out),
        "p3": stage.gm_mx * c_out / (c_l * stage.c_a + stage.c_b * c_out),
        "zero": np.sqrt(stage.gm_mx * stage.gm_out / (stage.c_a * stage.c_p)),
        "c_out": c_out,
        "c_a_over_c_p": stage.c_a / stage.c_p,
        "c_l": c_l,
        "g_l": g_l,
    }


def opamp_gain(model, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    dominant = model["a0"] / (1 + s / model["p1"])
    numerator = 1 - (s / model["zero"]) ** 2
    pair = 1 + s / model["p2"] + s**2 / (model["p2"] * model["p3"])
    return dominant * numerator / pair


def crossover_estimate(stage, beta_high):
    return beta_high * stage.gm1 / (2 * np.pi * stage.c_a)


def effective_load(stage, load, frequency, at):
    frequency = np.asarray(frequency, dtype=float)
    load = np.asarray(load, dtype=complex)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"The load is asked for at {at:.4g} Hz, outside the grid of {frequency[0]:.4g} to {frequency[-1]:.4g} Hz.")

    # interpolate conductance and capacitance in log f
    position = np.log10(at)
    grid = np.log10(frequency)
    conductance = np.interp(position, grid, load.real)
    capacitance = np.interp(position, grid, load.imag / (2 * np.pi * frequency))
    return stage.c_out_own + capacitance, stage.g_out_own + conductance


def loop_gain(stage, beta, load, frequency):
    beta = np.asarray(beta, dtype=complex)
    at = crossover_estimate(stage, abs(beta[-1]))
    c_l, g_l = effective_load(stage, load, frequency, at)
    model = closed_form(stage, c_l, g_l)
    return opamp_gain(model, frequency) * beta, model


def _stamper(matrix):
    """Stamp of an admittance between two nodes, or from one node to ground."""
    def stamp(first, second, admittance):
        matrix[:, first, first] += admittance
        if second is not None:
            matrix[:, second, second] += admittance
            matrix[:, first, second] -= admittance
            matrix[:, second, first] -= admittance
    return stamp


def _opamp_half(matrix, stamp, stage, s):
    """Nodes A, B and C (indices 0, 1, 2) of one op-amp half."""
    a, b, c = range(3)
    stamp(a, None, stage.g_out_own + s * stage.c_out_own)
    stamp(a, b, s * stage.c_a)
    stamp(b, None, s * stage.c_b)
    stamp(c, None, stage.g_c + s * stage.c_p)
    matrix[:, b, b] += stage.gm_mx
    matrix[:, c, b] -= stage.gm_mx
    matrix[:, a, c] += stage.gm_out


def nodal_loop(stage, network, c_f, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    a, b, _, x, v = range(5)
    matrix = np.zeros((s.size, 5, 5), dtype=complex)
    stamp = _stamper(matrix)
    _opamp_half(matrix, stamp, stage, s)

    # Rauch network and input capacitance
    stamp(x, None, 1 / network.rmix + s * network.c1)
    stamp(x, v, 1 / network.r1)
    stamp(x, a, 1 / network.r2)
    stamp(a, v, s * network.c2)
    stamp(a, None, s * network.cload)
    stamp(v, None, s * c_f)

    # inject the pair current of a 1 V test signal
    current = np.zeros((s.size, 5, 1), dtype=complex)
    current[:, b, 0] = stage.gm1
    voltage = np.linalg.solve(matrix, current)[:, :, 0]
    return -voltage[:, v]


def cm_crossover_estimate(stage, control):
    return control.gm_control * control.gm_sense / (control.g_diode * 2 * np.pi * stage.c_a)


def cm_loop_gain(stage, control, load, frequency):
    """Common-mode loop gain, broken at the MP3c gates, and the model behind it."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency

    # take the load, sense gates included, near the crossover
    load = np.asarray(load, dtype=complex) + s * control.c_sense
    at = float(np.clip(cm_crossover_estimate(stage, control), frequency[0], frequency[-1]))
    c_l, g_l = effective_load(stage, load, frequency, at)
    model = closed_form(stage, c_l, g_l)
    sense = control.gm_sense * control.gm_control / control.g_diode
    model["p_cmc"] = control.g_diode / control.c_cmc
    model["t0"] = model["a0"] / stage.gm1 * sense

    def chain(model):
        return opamp_gain(model, frequency) / stage.gm1 * sense / (1 + s / model["p_cmc"])

    # Above the crossover C2 turns into a short onto R1 and rmix, so the load's capacitance falls by
    # about a quarter by the -180 degree point. p2 and p3 take the load there.
    gain = chain(model)
    for _ in range(2):
        phase = np.degrees(np.unwrap(np.angle(gain)))
        turns = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
        if not turns.size:
            break
        high, _ = effective_load(stage, load, frequency, float(frequency[turns[0]]))
        upper = closed_form(stage, high, g_l)
        model.update({key: upper[key] for key in ("p2", "p3", "zero")})
        model["c_l_high"] = high
        gain = chain(model)
    return gain, model


def cm_nodal_loop(stage, control, network, c_f, frequency):
    """Common-mode loop gain of one half and the shared node cmc, from a direct solve."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    a, b, _, x, v, cmc = range(6)
    matrix = np.zeros((s.size, 6, 6), dtype=complex)
    stamp = _stamper(matrix)
    _opamp_half(matrix, stamp, stage, s)

    # Rauch network in common mode, without C1
    stamp(x, None, 1 / network.rmix)
    stamp(x, v, 1 / network.r1)
    stamp(x, a, 1 / network.r2)
    stamp(a, v, s * network.c2)
    stamp(a, None, s * (network.cload + control.c_sense))
    stamp(v, None, s * c_f)

    # sense pairs draw from the diode at cmc
    stamp(cmc, None, control.g_diode + s * control.c_cmc)
    matrix[:, cmc, a] += control.gm_sense

    # raise the MP3c gates by 1 V, which cuts their current into node B
    current = np.zeros((s.size, 6, 1), dtype=complex)
    current[:, b, 0] = -control.gm_control
    voltage = np.linalg.solve(matrix, current)[:, :, 0]
    return -voltage[:, cmc]


def through(grid, values, index, target):
    step = (target - values[index]) / (values[index + 1] - values[index])
    return grid[index] + step * (grid[index + 1] - grid[index])


def margins(frequency, loop, at=2e6):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)

    # check the arrays
    if frequency.ndim != 1 or loop.ndim != 1 or frequency.size != loop.size:
        raise ValueError(f"The frequency grid holds {frequency.size} points and the loop gain {loop.size}, but both must be flat arrays of equal length.")
    if frequency.size == 0:
        raise ValueError("The frequency grid and the loop gain are empty.")
    if frequency.size < 2:
        raise ValueError("The loop gain needs at least two frequency points to locate a crossover.")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise ValueError("The frequency grid or the loop gain holds a NaN or an infinite value.")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("The frequency grid must be positive and strictly increasing.")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"The gain is asked for at {at:.4g} Hz, outside the grid of {frequency[0]:.4g} to {frequency[-1]:.4g} Hz.")

    grid = np.log10(frequency)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # locate the crossover
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if falls.size == 0:
        raise ValueError("The loop gain never falls through unity on the grid, so it has no crossover and no margins.")
    index = falls[0]
    crossover = through(grid, level, index, 0.0)

    # Turn the phase by whole turns into (-360, 0] at the crossover, as the loop benches do, because a
    # return ratio that is negative at DC starts near -180 deg.
    phase_fc = np.interp(crossover, grid[index : index + 2], phase[index : index + 2])
    phase = phase + 360 * np.floor(-phase_fc / 360)
    pm = 180 + np.interp(crossover, grid[index : index + 2], phase[index : index + 2])

    # locate the first -180 degree crossing above it
    turns = index + np.flatnonzero((phase[index:-1] > -180) & (phase[index + 1 :] <= -180))
    turns = [turn for turn in turns if through(grid, phase, turn, -180.0) >= crossover]
    if turns:
        turn = through(grid, phase, turns[0], -180.0)
        gm = -float(np.interp(turn, grid, level))
    else:
        gm = -float(level[-1])

    return {
        "fc": float(10**crossover),
        "pm": float(pm),
        "gm": gm,
        "gm_bound": not turns,
        "gain_db": float(np.interp(np.log10(at), grid, level)),
    }
