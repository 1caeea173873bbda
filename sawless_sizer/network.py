"""Rauch network sizing and transfer functions."""

import math
import numbers
from dataclasses import dataclass, replace
from typing import NamedTuple

import numpy as np

from .passives import RESISTOR_W


@dataclass(frozen=True)
class Network:
    """One half of the Rauch network in ohm and farad.

    c1 is the half-circuit capacitance to ground. The capacitor drawn between
    X+ and X- is c1 / 2, because a differential capacitor looks twice as large
    to each half.
    """

    r1: float
    r2: float
    c1: float
    c2: float
    rmix: float
    cload: float


@dataclass(frozen=True)
class Drawn:
    """Drawn counts of the network: rppd squares and cap_cmim units.

    c1_units counts the differential capacitor between X+ and X-, worth c1 / 2
    in half-circuit terms. A unit is (w, l) in um. A resistor is drawn as
    r1_segments or r2_segments equal strips in series, and its squares are
    those of all its strips together.
    """

    r1_squares: float
    r2_squares: float
    resistor_width: float
    c1_units: int
    c1_unit: tuple
    c2_units: int
    c2_unit: tuple
    r1_segments: int = 1
    r2_segments: int = 1


class Centring(NamedTuple):
    """Centred design. low and high are (-3 dB frequency in Hz, corner name)."""

    f0: float
    drawn: Drawn
    network: Network
    low: tuple
    high: tuple


HALF_POWER = 1 / np.sqrt(2)
# search a log grid around the natural frequency for the -3 dB crossing
SEARCH_DECADES = 2.0
SEARCH_POINTS = 4001
BISECTIONS = 80
CENTRING_STEPS = 30
CENTRING_TOLERANCE = 1e-10


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(float(value)):
        raise ValueError(f"The {what} must be a finite number, and {value!r} is not.")
    return float(value)


def _positive(value, what):
    number = _number(value, what)
    if number <= 0:
        raise ValueError(f"The {what} must be positive, and {value!r} is not.")
    return number


def _frequencies(frequency):
    try:
        values = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"The frequencies must be finite numbers, and {frequency!r} are not.") from None
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("The frequencies must be finite and not negative.")
    return values


def _mixer(network, frequency):
    # Open rmix at exactly 0 Hz and nowhere else, because its DC block carries no DC current
    # but is taken as a short at every signal frequency, as in the formula for G.
    return np.where(frequency > 0, 1 / network.rmix, 0.0)


def ideal(f0, q, r2, rmix, c2):
    """R1 (ohm) and the half-circuit c1 (F) that give f0 (Hz) and Q with an ideal op-amp."""
    f0 = _positive(f0, "natural frequency")
    q = _positive(q, "quality factor")
    r2 = _positive(r2, "resistance R2")
    rmix = _positive(rmix, "mixer resistance")
    c2 = _positive(c2, "capacitance C2")
    omega = 2 * np.pi * f0

    # solve Q w0 C2 R2 (R1 G) = 1, where R1 G is linear in R1
    product = q * omega * c2 * r2
    if product >= 1:
        raise ValueError(f"No positive R1 gives Q = {q:g} at f0 = {f0:g} Hz with R2 = {r2:g} ohm and "
                         f"C2 = {c2:g} F, because Q w0 C2 R2 = {product:.4g} is not below 1.")
    r1 = (1 / product - 1) / (1 / rmix + 1 / r2)
    c1 = 1 / (omega**2 * c2 * r1 * r2)
    return float(r1), float(c1)


def natural(network):
    """Natural frequency (Hz) and Q with an ideal op-amp."""
    conductance = 1 / network.rmix + 1 / network.r1 + 1 / network.r2
    f0 = 1 / (2 * np.pi * np.sqrt(network.c1 * network.c2 * network.r1 * network.r2))
    q = np.sqrt(network.c1 / (network.c2 * network.r1 * network.r2)) / conductance
    return float(f0), float(q)


def transimpedance(network, frequency, gain=None):
    """Zt = vA / i at node X per half (ohm, complex and negative at DC).

    gain is None for an ideal op-amp, or the op-amp gain A on the frequency grid, with vA = -A vV.
    The op-amp output is a voltage source here, so cload enters only through the gain.
    """
    frequency = _frequencies(frequency)
    s = 2j * np.pi * frequency
    node_x = _mixer(network, frequency) + s * network.c1 + 1 / network.r1 + 1 / network.r2

    # hold V at ground with an ideal op-amp
    if gain is None:
        return -network.r2 / (1 + s * network.c2 * network.r1 * network.r2 * node_x)

    gain = np.asarray(gain, dtype=complex)
    if gain.shape != frequency.shape:
        raise ValueError(f"The gain holds {gain.shape} values and the frequency grid {frequency.shape}, "
                         "and they must match.")

    # solve nodes X and V with vA = -A vV
    m11 = node_x
    m12 = -1 / network.r1 + gain / network.r2
    m21 = -1 / network.r1
    m22 = 1 / network.r1 + s * network.c2 * (1 + gain)
    determinant = m11 * m22 - m12 * m21
    return -gain / (network.r1 * determinant)


def dc_transimpedance(network, a0=None):
    """Magnitude of Zt at DC (ohm), with rmix blocked."""
    if a0 is None:
        return float(network.r2)
    a0 = _positive(a0, "DC gain")
    return float(network.r2 / (1 + 1 / a0))


def corner_3db(network, gain_function=None, impedance=None):
    """Frequency (Hz) where |Zt| first falls 3 dB below its low-frequency value.

    impedance, a function of the frequency grid, replaces the network's own Zt with the op-amp gain.
    """
    f0, _ = natural(network)
    grid = np.geomspace(f0 * 10**-SEARCH_DECADES, f0 * 10**SEARCH_DECADES, SEARCH_POINTS)

    def magnitude(frequency):
        if impedance is not None:
            return np.abs(impedance(frequency))
        gain = None if gain_function is None else gain_function(frequency)
        return np.abs(transimpedance(network, frequency, gain))

    # take the pass-band level well below f0, where rmix already conducts
    reference = magnitude(np.array([grid[0] * 1e-2]))[0]
    below = magnitude(grid) < HALF_POWER * reference
    if not below.any():
        raise ValueError(f"|Zt| does not fall 3 dB below {reference:.4g} ohm by {grid[-1]:.4g} Hz.")
    first = int(np.argmax(below))
    if first == 0:
        raise ValueError(f"|Zt| is already 3 dB below its low-frequency value at {grid[0]:.4g} Hz.")

    # narrow the crossing on a log scale, 64 intervals a step, to the width that BISECTIONS halvings leave
    low, high = np.log(grid[first - 1]), np.log(grid[first])
    for _ in range(math.ceil(BISECTIONS / 6)):
        points = np.linspace(low, high, 65)
        below = magnitude(np.exp(points[1:-1])) < HALF_POWER * reference
        index = int(np.argmax(below)) if below.any() else 63
        low, high = points[index], points[index + 1]
    return float(np.exp(0.5 * (low + high)))


def _solve_pair(network, c_f, frequency):
    """vX / vA and vV / vA with A driven by a voltage source and c_f from V to ground."""
    c_f = _number(c_f, "op-amp input capacitance")
    if c_f < 0:
        raise ValueError(f"The op-amp input capacitance must not be negative, and {c_f!r} is.")
    frequency = _frequencies(frequency)
    s = 2j * np.pi * frequency

    m11 = _mixer(network, frequency) + s * network.c1 + 1 / network.r1 + 1 / network.r2
    m12 = -1 / network.r1
    m22 = 1 / network.r1 + s * (network.c2 + c_f)
    drive_x = 1 / network.r2
    drive_v = s * network.c2
    determinant = m11 * m22 - m12 * m12
    node_x = (drive_x * m22 - m12 * drive_v) / determinant
    node_v = (m11 * drive_v - m12 * drive_x) / determinant
    return node_x, node_v, s


def feedback(network, c_f, frequency):
    """Feedback factor beta = vV / vA, complex."""
    _, node_v, _ = _solve_pair(network, c_f, frequency)
    return node_v


def load(network, c_f, frequency):
    """Admittance (S) seen from the op-amp output A into R2, C2 and cload."""
    node_x, node_v, s = _solve_pair(network, c_f, frequency)
    return (1 - node_x) / network.r2 + s * network.c2 * (1 - node_v) + s * network.cload


def cm_load(network, c_f, frequency):
    """Common-mode admittance (S) seen from A into R2, C2, cload and the chain behind them."""
    # Drop C1, because it is drawn between X+ and X- and carries no common-mode current.
    return load(replace(network, c1=0.0), c_f, frequency)


def unit_capacitance(passive, w, l):
    """Capacitance (F) of one cap_cmim unit of w x l um."""
    return passive["carea"] * w * l + passive["cperim"] * 2 * (w + l)


def segment_count(value):
    """Number of series strips of a resistor, a whole number of at least one."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"The segment count must be a whole number of at least 1, and {value!r} is not.")
    return int(value)


def resistance(passive, squares, width, segments=1):
    """rppd resistance (ohm) of segments strips in series, each strip with both heads scaled to the width.

    rend holds the two heads of one strip, so a resistor in n segments counts n end resistances.
    """
    return passive["rsh"] * squares + segment_count(segments) * passive["rend"] * RESISTOR_W / width


def _nearest(value):
    # Round halves up rather than to the even count, as round() would.
    return int(np.floor(value + 0.5))


def squares(value, passive, width, step, segments=1):
    """Squares of segments equal rppd strips in series, width um wide, that give value ohm.

    Each strip's length lies on a step um grid, so the squares are segments times a whole number of steps.
    """
    value = _positive(value, "resistance")
    width = _positive(width, "resistor width")
    step = _positive(step, "length step")
    count = segment_count(segments)

    # every strip brings its own two heads
    length = (value - count * passive["rend"] * RESISTOR_W / width) / passive["rsh"] * width / count
    steps = _nearest(length / step)
    if steps < 1:
        strips = "an rppd strip" if count == 1 else f"{count} rppd strips in series"
        raise ValueError(f"A resistance of {value!r} ohm is too small for {strips} {width:g} um wide, "
                         f"because beyond the end resistance each strip needs less than half a {step:g} um step.")
    return count * steps * step / width


def units(value, passive, w, l):
    """Whole number of cap_cmim units of w x l um nearest to value farad, at least one."""
    value = _positive(value, "capacitance")
    w = _positive(w, "unit width")
    l = _positive(l, "unit length")
    return max(1, _nearest(value / unit_capacitance(passive, w, l)))


def at_corner(drawn, passive, rmix, cload):
    """Network of the drawn counts at one passive corner and temperature."""
    c1 = 2 * drawn.c1_units * unit_capacitance(passive, *drawn.c1_unit)
    c2 = drawn.c2_units * unit_capacitance(passive, *drawn.c2_unit)
    r1 = resistance(passive, drawn.r1_squares, drawn.resistor_width, drawn.r1_segments)
    r2 = resistance(passive, drawn.r2_squares, drawn.resistor_width, drawn.r2_segments)
    return Network(r1=r1, r2=r2, c1=c1, c2=c2, rmix=rmix, cload=cload)


def _exact_drawn(f0, q, r2, rmix, c2, passive_typ, c1_unit, c2_unit, resistor_width, segments):
    """Fractional counts that meet the design exactly, before rounding."""
    c2_units = c2 / unit_capacitance(passive_typ, *c2_unit)
    r1, c1 = ideal(f0, q, r2, rmix, c2)
    ends = passive_typ["rend"] * RESISTOR_W / resistor_width
    r1_segments, r2_segments = segments
    return Drawn(r1_squares=(r1 - r1_segments * ends) / passive_typ["rsh"],
                 r2_squares=(r2 - r2_segments * ends) / passive_typ["rsh"],
                 resistor_width=resistor_width, c1_units=c1 / 2 / unit_capacitance(passive_typ, *c1_unit),
                 c1_unit=tuple(c1_unit), c2_units=c2_units, c2_unit=tuple(c2_unit),
                 r1_segments=r1_segments, r2_segments=r2_segments)


def draw(f0, q, r2, rmix, cload, c2, passive_typ, c1_unit, c2_unit, resistor_width, step, segments=(1, 1)):
    """Drawn counts for f0 and Q, and the network they give at the typical corner.

    segments holds the series strips of R1 and R2.
    """
    rmix = _positive(rmix, "mixer resistance")
    cload = _number(cload, "load capacitance")
    r1_segments, r2_segments = (segment_count(count) for count in segments)

    # round C2 first, then solve R1 and c1 for it
    c2_units = units(c2, passive_typ, *c2_unit)
    c2_drawn = c2_units * unit_capacitance(passive_typ, *c2_unit)
    r1, c1 = ideal(f0, q, r2, rmix, c2_drawn)

    drawn = Drawn(r1_squares=squares(r1, passive_typ, resistor_width, step, r1_segments),
                  r2_squares=squares(r2, passive_typ, resistor_width, step, r2_segments),
                  resistor_width=float(resistor_width),
                  c1_units=units(c1 / 2, passive_typ, *c1_unit), c1_unit=tuple(c1_unit),
                  c2_units=c2_units, c2_unit=tuple(c2_unit), r1_segments=r1_segments, r2_segments=r2_segments)
    return drawn, at_corner(drawn, passive_typ, rmix, cload)


def extremes(frequencies):
    """Lowest and highest of (name, frequency) pairs as (frequency, name), a tie going to the first name."""
    pairs = [(float(frequency), name) for name, frequency in frequencies]
    if not pairs:
        raise ValueError("The list of passive corners is empty.")
    return min(pairs), min(pairs, key=lambda pair: (-pair[0], pair[1]))


def _spread(drawn, passives, rmix, cload):
    return extremes([(name, corner_3db(at_corner(drawn, passive, rmix, cload))) for name, passive in passives])


def centre(f_low, f_high, q, r2, rmix, cload, c2, passives, typ, c1_unit, c2_unit, resistor_width, step,
           segments=(1, 1)):
    """Design f0 that centres the -3 dB spread over passives, a list of (name, passive) pairs, in f_low..f_high.

    segments holds the series strips of R1 and R2, whose heads the spread counts.
    """
    segments = tuple(segment_count(count) for count in segments)
    f_low = _positive(f_low, "lower window edge")
    f_high = _positive(f_high, "upper window edge")
    if f_high <= f_low:
        raise ValueError(f"The window {f_low:g} to {f_high:g} Hz must have its upper edge above its lower edge.")
    passives = list(passives)
    target = np.sqrt(f_low * f_high)

    # scale f0 by the spread's geometric mean on the unrounded network
    f0 = target
    for _ in range(CENTRING_STEPS):
        exact = _exact_drawn(f0, q, r2, rmix, c2, typ, c1_unit, c2_unit, resistor_width, segments)
        (low, _), (high, _) = _spread(exact, passives, rmix, cload)
        ratio = target / np.sqrt(low * high)
        f0 *= ratio
        if abs(ratio - 1) < CENTRING_TOLERANCE:
            break
    else:
        raise ValueError(f"The -3 dB spread could not be centred on {target:g} Hz in {CENTRING_STEPS} steps.")

    # round the drawing and find its spread
    drawn, network = draw(f0, q, r2, rmix, cload, c2, typ, c1_unit, c2_unit, resistor_width, step, segments)
    low, high = _spread(drawn, passives, rmix, cload)
    return Centring(f0=float(f0), drawn=drawn, network=network, low=low, high=high)
