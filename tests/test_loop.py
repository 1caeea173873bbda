"""Ahuja loop model checks"""

import numpy as np
import pytest

from sawless_sizer import loop
from sawless_sizer.network import Network, cm_load

NETWORK = Network(r1=8.5e3, r2=5e3, c1=74e-12, c2=2e-12, rmix=1e3, cload=1e-12)
C_F = 0.3e-12
GM1 = 1.2e-3
C_A = 1.2e-12
C_F_CM = 0.1e-12


def stage(gm_mx_ratio=4.5, gm_out=10e-3, c_a_over_c_p=2.0):
    return loop.Stage(
        gm1=GM1,
        gm_mx=gm_mx_ratio * GM1,
        gm_out=gm_out,
        c_a=C_A,
        c_b=0.35e-12,
        c_p=C_A / c_a_over_c_p,
        g_c=1 / 2e6,
        c_out_own=0.3e-12,
        g_out_own=1 / 50e3,
    )


def control(gm_sense=85e-6):
    return loop.Control(gm_sense=gm_sense, g_diode=0.8e-3, c_cmc=1.4e-12, gm_control=0.8e-3, c_sense=50e-15)


def network_solve(network, c_f, frequency):
    """Feedback factor vV/vA and the admittance at A, from nodes X and V with 1 V at A."""
    s = 2j * np.pi * frequency
    matrix = np.zeros((s.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = 1 / network.rmix + s * network.c1 + 1 / network.r1 + 1 / network.r2
    matrix[:, 0, 1] = -1 / network.r1
    matrix[:, 1, 0] = -1 / network.r1
    matrix[:, 1, 1] = 1 / network.r1 + s * (network.c2 + c_f)
    current = np.zeros((s.size, 2, 1), dtype=complex)
    current[:, 0, 0] = 1 / network.r2
    current[:, 1, 0] = s * network.c2
    v_x, v_v = np.linalg.solve(matrix, current)[:, :, 0].T
    load = (1 - v_x) / network.r2 + s * network.c2 * (1 - v_v) + s * network.cload
    return v_v, load


def opamp_alone(stage, frequency):
    """Gain vA/v_in of the op-amp half with only its own load, from nodes A, B and C."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    matrix = np.zeros((s.size, 3, 3), dtype=complex)
    matrix[:, 0, 0] = stage.g_out_own + s * (stage.c_out_own + stage.c_a)
    matrix[:, 0, 1] = -s * stage.c_a
    matrix[:, 0, 2] = stage.gm_out
    matrix[:, 1, 0] = -s * stage.c_a
    matrix[:, 1, 1] = stage.gm_mx + s * (stage.c_a + stage.c_b)
    matrix[:, 2, 1] = -stage.gm_mx
    matrix[:, 2, 2] = stage.g_c + s * stage.c_p
    current = np.zeros((s.size, 3, 1), dtype=complex)
    current[:, 1, 0] = stage.gm1
    return np.linalg.solve(matrix, current)[:, 0, 0]


def show(label, result):
    print(
        f"{label:>12}: fc {result['fc'] / 1e6:8.3f} MHz, pm {result['pm']:6.2f} deg, "
        f"gm {result['gm']:6.2f} dB, gain at 2 MHz {result['gain_db']:6.2f} dB"
    )


@pytest.mark.parametrize(
    "gm_mx_ratio, gm_out, c_a_over_c_p",
    [(4.5, 10e-3, 2.0), (3.0, 6e-3, 1.5), (6.0, 15e-3, 4.0)],
    ids=["typical", "slow", "fast"],
)
def test_closed_form_follows_the_nodal_solve(gm_mx_ratio, gm_out, c_a_over_c_p):
    half = stage(gm_mx_ratio, gm_out, c_a_over_c_p)
    beta, load = network_solve(NETWORK, C_F, loop.FREQUENCY)
    closed, model = loop.loop_gain(half, beta, load, loop.FREQUENCY)
    expected = loop.margins(loop.FREQUENCY, loop.nodal_loop(half, NETWORK, C_F, loop.FREQUENCY))
    found = loop.margins(loop.FREQUENCY, closed)

    # compare margins
    print(f"\ngm_MX {gm_mx_ratio} gm1, gm_OUT {gm_out * 1e3:g} mS, C_A/C_P {c_a_over_c_p}")
    print(f"load at {loop.crossover_estimate(half, abs(beta[-1])) / 1e6:.1f} MHz: C_L {model['c_l'] * 1e12:.3f} pF, G_L {model['g_l'] * 1e6:.1f} uS")
    show("closed form", found)
    show("nodal", expected)
    gaps = (found["fc"] / expected["fc"] - 1, found["pm"] - expected["pm"], found["gm"] - expected["gm"])
    print(f"{'gap':>12}: fc {100 * gaps[0]:+.2f} %, pm {gaps[1]:+.2f} deg, gm {gaps[2]:+.2f} dB")
    assert not found["gm_bound"] and not expected["gm_bound"]
    assert abs(gaps[0]) < 0.02
    assert abs(gaps[1]) < 1.0
    assert abs(gaps[2]) < 0.5


def analytic(frequency, unity, poles):
    s = 2j * np.pi * frequency
    gain = 2 * np.pi * unity / s
    for pole in poles:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def crossover(unity, poles):
    """Solve u prod(1 + u/p^2) = wu^2 for u = f^2."""
    polynomial = np.poly1d([1.0, 0.0])
    for pole in poles:
        polynomial = polynomial * np.poly1d([1 / pole**2, 1.0])
    roots = (polynomial - unity**2).roots
    real = roots[(abs(roots.imag) < 1e-9 * abs(roots)) & (roots.real > 0)].real
    return np.sqrt(real[0])


def test_margins_of_an_integrator_and_one_pole():
    unity, pole = 100e6, 200e6
    result = loop.margins(loop.FREQUENCY, analytic(loop.FREQUENCY, unity, [pole]))
    fc = crossover(unity, [pole])
    pm = 90 - np.degrees(np.arctan(fc / pole))
    gm = -20 * np.log10(abs(analytic(loop.FREQUENCY[-1:], unity, [pole])[0]))

    # compare with hand values
    print(f"\nfc {result['fc'] / 1e6:.4f} MHz, hand {fc / 1e6:.4f} MHz")
    print(f"pm {result['pm']:.4f} deg, hand {pm:.4f} deg")
    print(f"gm {result['gm']:.4f} dB (bound {result['gm_bound']}), hand {gm:.4f} dB at the top of the grid")
    assert result["fc"] == pytest.approx(fc, rel=1e-3)
    assert abs(result["pm"] - pm) < 0.1
    assert result["gm_bound"]
    assert abs(result["gm"] - gm) < 0.05


def test_margins_of_an_integrator_and_two_poles():
    unity, poles = 100e6, [300e6, 600e6]
    result = loop.margins(loop.FREQUENCY, analytic(loop.FREQUENCY, unity, poles))
    fc = crossover(unity, poles)
    pm = 90 - sum(np.degrees(np.arctan(fc / pole)) for pole in poles)

    # the two poles add 90 degrees at their geometric mean
    turn = np.sqrt(poles[0] * poles[1])
    gm = 20 * np.log10(turn / unity) + sum(10 * np.log10(1 + (turn / pole) ** 2) for pole in poles)

    print(f"\nfc {result['fc'] / 1e6:.4f} MHz, hand {fc / 1e6:.4f} MHz")
    print(f"pm {result['pm']:.4f} deg, hand {pm:.4f} deg")
    print(f"gm {result['gm']:.4f} dB at -180 deg, hand {gm:.4f} dB at {turn / 1e6:.1f} MHz")
    assert result["fc"] == pytest.approx(fc, rel=1e-3)
    assert abs(result["pm"] - pm) < 0.1
    assert not result["gm_bound"]
    assert abs(result["gm"] - gm) < 0.05


def test_gain_at_two_megahertz():
    unity, poles = 100e6, [300e6, 600e6]
    result = loop.margins(loop.FREQUENCY, analytic(loop.FREQUENCY, unity, poles), at=2e6)
    hand = 20 * np.log10(abs(analytic(np.array([2e6]), unity, poles)[0]))
    print(f"\ngain at 2 MHz {result['gain_db']:.4f} dB, hand {hand:.4f} dB")
    assert abs(result["gain_db"] - hand) < 0.01


def with_nan(gain):
    gain = gain.copy()
    gain[gain.size // 2] = np.nan
    return gain


@pytest.mark.parametrize(
    "frequency, gain, message",
    [
        (loop.FREQUENCY, np.full(loop.FREQUENCY.size, 10.0 + 0j), "never falls through unity"),
        (loop.FREQUENCY, analytic(loop.FREQUENCY[:-1], 100e6, []), "equal length"),
        (np.array([]), np.array([], dtype=complex), "empty"),
        (loop.FREQUENCY, with_nan(analytic(loop.FREQUENCY, 100e6, [])), "NaN"),
    ],
    ids=["never crosses", "unequal", "empty", "nan"],
)
def test_margins_refuse(frequency, gain, message):
    with pytest.raises(ValueError, match=message) as caught:
        loop.margins(frequency, gain)
    print(f"\nrefused: {caught.value}")


def test_unity_gain_product_and_third_pole():
    half = stage()
    beta, load = network_solve(NETWORK, C_F, loop.FREQUENCY)
    _, model = loop.loop_gain(half, beta, load, loop.FREQUENCY)
    product = model["p1"] * model["a0"]
    c_l, c_out = model["c_l"], model["c_out"]
    p3 = half.gm_mx * c_out / (c_l * half.c_a + half.c_b * c_out)
    print(f"\np1 A0 {product:.4g} rad/s, gm1/C_A {GM1 / C_A:.4g} rad/s")
    print(f"p3 {model['p3']:.4g} rad/s, hand {p3:.4g} rad/s")
    assert product == pytest.approx(GM1 / C_A, rel=0.02)
    assert model["p3"] == pytest.approx(p3, rel=1e-12)


def test_dc_gain_without_the_network():
    half = stage()
    c_l, g_l = loop.effective_load(half, np.zeros(loop.FREQUENCY.size), loop.FREQUENCY, 100e6)
    model = loop.closed_form(half, c_l, g_l)
    closed = loop.opamp_gain(model, [0.0])[0]
    nodal = opamp_alone(half, [0.0])[0]

    # the nodal gain is inverting, the closed form carries the sign in the feedback
    print(f"\nDC gain: closed form {closed.real:.5g}, nodal {-nodal.real:.5g}")
    assert closed.real == pytest.approx(-nodal.real, rel=0.01)
    assert abs(closed.imag) < 1e-9 * abs(closed)


@pytest.mark.parametrize(
    "gm_mx_ratio, gm_out, c_a_over_c_p, gm_sense",
    [
        pytest.param(4.5, 10e-3, 2.0, 85e-6, id="typical"),
        pytest.param(3.0, 6e-3, 1.5, 60e-6, id="slow"),
        pytest.param(6.0, 15e-3, 4.0, 110e-6, id="fast"),
    ],
)
def test_cm_closed_form_follows_the_nodal_solve(gm_mx_ratio, gm_out, c_a_over_c_p, gm_sense):
    half = stage(gm_mx_ratio, gm_out, c_a_over_c_p)
    cmfb = control(gm_sense)
    load = cm_load(NETWORK, C_F_CM, loop.FREQUENCY)
    closed, model = loop.cm_loop_gain(half, cmfb, load, loop.FREQUENCY)
    expected = loop.margins(loop.FREQUENCY, loop.cm_nodal_loop(half, cmfb, NETWORK, C_F_CM, loop.FREQUENCY))
    found = loop.margins(loop.FREQUENCY, closed)

    # compare margins
    print(f"\ngm_MX {gm_mx_ratio} gm1, gm_OUT {gm_out * 1e3:g} mS, C_A/C_P {c_a_over_c_p}, gm_sense {gm_sense * 1e6:g} uS")
    print(f"load at {loop.cm_crossover_estimate(half, cmfb) / 1e6:.1f} MHz: C_L {model['c_l'] * 1e12:.3f} pF, G_L {model['g_l'] * 1e6:.1f} uS, "
          f"at -180 degrees C_L {model['c_l_high'] * 1e12:.3f} pF")
    show("closed form", found)
    show("nodal", expected)
    gaps = (found["fc"] / expected["fc"] - 1, found["pm"] - expected["pm"], found["gm"] - expected["gm"])
    print(f"{'gap':>12}: fc {100 * gaps[0]:+.2f} %, pm {gaps[1]:+.2f} deg, gm {gaps[2]:+.2f} dB")
    assert abs(gaps[0]) < 0.02
    assert abs(gaps[1]) < 1.0
    assert not found["gm_bound"] and not expected["gm_bound"]
    assert abs(gaps[2]) < 0.5


def test_cm_load_by_hand():
    frequency = np.array([1e3, 2e6, 30e6, 1e9])
    s = 2j * np.pi * frequency
    found = cm_load(NETWORK, C_F_CM, frequency)

    # turn the C2, R2, R1 triangle round A, V and X into a star
    z_av, z_ax, z_vx = 1 / (s * NETWORK.c2), NETWORK.r2, NETWORK.r1
    total = z_av + z_ax + z_vx
    z_a, z_v, z_x = z_av * z_ax / total, z_av * z_vx / total, z_ax * z_vx / total

    # hang c_f below V and rmix below X
    leg_v = z_v + 1 / (s * C_F_CM)
    leg_x = z_x + NETWORK.rmix
    hand = 1 / (z_a + leg_v * leg_x / (leg_v + leg_x)) + s * NETWORK.cload

    for point, value, reference in zip(frequency, found, hand):
        print(f"\n{point / 1e6:10.3f} MHz: {value.real * 1e6:9.3f} {value.imag * 1e6:+10.3f}j uS, hand {reference.real * 1e6:9.3f} {reference.imag * 1e6:+10.3f}j uS", end="")
    print()
    assert np.allclose(found, hand, rtol=1e-9, atol=0)


def test_cm_dc_loop_gain_by_hand():
    half, cmfb = stage(), control()
    frequency = np.logspace(-2, 10, 2401)
    load = cm_load(NETWORK, C_F_CM, frequency)
    closed, model = loop.cm_loop_gain(half, cmfb, load, frequency)
    nodal = loop.cm_nodal_loop(half, cmfb, NETWORK, C_F_CM, frequency)
    sense = cmfb.gm_sense * cmfb.gm_control / cmfb.g_diode

    # the closed form carries G_L from the crossover
    hand = half.gm_out / (half.g_c * model["g_l"]) * sense
    print(f"\nclosed form at {frequency[0]:g} Hz {closed[0].real:.6g}, t0 {model['t0']:.6g}, hand {hand:.6g} with G_L {model['g_l'] * 1e6:.2f} uS")
    assert model["t0"] == pytest.approx(hand, rel=1e-12)
    assert closed[0].real == pytest.approx(hand, rel=1e-6)
    assert abs(closed[0].imag) < 1e-3 * hand

    # the nodal solve carries G_L from low frequency
    g_l = half.g_out_own + load[0].real
    hand = half.gm_out / (half.g_c * g_l) * sense
    print(f"nodal at {frequency[0]:g} Hz {nodal[0].real:.6g}, hand {hand:.6g} with G_L {g_l * 1e6:.2f} uS")
    assert nodal[0].real == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize(
    "frequency, edge",
    [(np.logspace(3, 6, 601), -1), (np.logspace(8, 10, 401), 0)],
    ids=["above", "below"],
)
def test_cm_crossover_estimate_outside_the_grid_is_clamped(frequency, edge):
    half, cmfb = stage(), control()
    load = cm_load(NETWORK, C_F_CM, frequency)
    _, model = loop.cm_loop_gain(half, cmfb, load, frequency)
    estimate = loop.cm_crossover_estimate(half, cmfb)

    # expect the load taken at the nearer grid edge
    c_l, g_l = loop.effective_load(half, load + 2j * np.pi * frequency * cmfb.c_sense, frequency, frequency[edge])
    print(f"\nestimate {estimate / 1e6:.2f} MHz, grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
          f"C_L {model['c_l'] * 1e12:.3f} pF, G_L {model['g_l'] * 1e6:.2f} uS")
    assert not frequency[0] <= estimate <= frequency[-1]
    assert model["c_l"] == pytest.approx(c_l, rel=1e-12)
    assert model["g_l"] == pytest.approx(g_l, rel=1e-12)


@pytest.mark.parametrize(
    "c_f, frequency, message",
    [
        (-0.1e-12, loop.FREQUENCY, "must not be negative"),
        (float("nan"), loop.FREQUENCY, "finite number"),
        (C_F_CM, [-1.0, 1e3], "not negative"),
    ],
    ids=["negative c_f", "nan c_f", "negative frequency"],
)
def test_cm_load_refuses(c_f, frequency, message):
    with pytest.raises(ValueError, match=message) as caught:
        cm_load(NETWORK, c_f, frequency)
    print(f"\nrefused: {caught.value}")


@pytest.mark.parametrize("lead", [1e-9, -1e-9], ids=["phase_starts_at_plus_180", "phase_starts_at_minus_180"])
def test_margins_of_a_return_ratio_negative_at_dc(lead):
    # a negative integrator and one pole, turned into (-360, 0] at the crossover whichever way the phase starts
    unity, pole = 100e6, 200e6
    gain = -analytic(loop.FREQUENCY, unity, [pole]) * np.exp(1j * lead)
    result = loop.margins(loop.FREQUENCY, gain)
    fc = crossover(unity, [pole])
    pm = -90 - np.degrees(np.arctan(fc / pole))
    print(f"\npm {result['pm']:.4f} deg, hand {pm:.4f} deg, fc {result['fc'] / 1e6:.4f} MHz")
    assert result["fc"] == pytest.approx(fc, rel=1e-3)
    assert abs(result["pm"] - pm) < 0.1
