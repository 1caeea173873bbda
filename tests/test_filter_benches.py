"""Filter benches: ac, swing, psrr and hd3."""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from sawless_sizer import bench, network, sizing

from decks import splice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
VIEWS = ROOT / "views"
CORNER = "tt_3v3_27"
RMIX = 1000.0
CLOAD = 1e-12

# 1 dB compression as an amplitude ratio
ONE_DB = 10 ** (-1 / 20)


def spliced(name, case, folder):
    return splice(BENCHES / f"{name}.spice", case, folder)


def run(path, folder, expect, **parameters):
    return bench.run(path, CORNER, VIEWS, folder, root=ROOT, expect=expect, parameters=parameters, seed=1)


def log(folder, path):
    return (Path(folder) / f"{Path(path).stem}_{CORNER}" / "ngspice.log").read_text()


@pytest.fixture(scope="module")
def typical(point, tables):
    """Network of the design point with the rounded R1, R2, C1 and C2 at typ and 27 C."""
    return network.at_corner(sizing.point_network(point), tables.passive("typ", 27), RMIX, CLOAD)


# filter figures against the hand formulas

def test_zt_against_r2(tmp_path, typical):
    found = run(BENCHES / "ac.spice", tmp_path, ("zt_kohm", "f0_mhz"))
    zt = network.dc_transimpedance(typical) / 1e3
    print(f"\nac at {CORNER}: zt {found['zt_kohm']:.4f} kOhm against R2 = {zt:.4f} kOhm")
    assert found["zt_kohm"] == pytest.approx(zt, rel=0.03)


def test_f0_against_hand_formula(tmp_path, typical):
    found = run(BENCHES / "ac.spice", tmp_path, ("zt_kohm", "f0_mhz"))
    f0, q = network.natural(typical)
    ideal_3db = network.corner_3db(typical) / 1e6
    print(f"\nac at {CORNER}: f0 {found['f0_mhz']:.4f} MHz against {ideal_3db:.4f} MHz with an ideal op-amp "
          f"(natural {f0 / 1e6:.4f} MHz, Q {q:.3f})")

    # The DC loop gain is near 80 dB, so the measured zt is the kit's R2. Scale R1 by the same factor to
    # split the f0 error into the resistors' share and the op-amp's finite gain.
    zt = network.dc_transimpedance(typical) / 1e3
    scale = found["zt_kohm"] / zt
    rescaled = network.corner_3db(replace(typical, r1=typical.r1 * scale, r2=typical.r2 * scale)) / 1e6
    print(f"the kit's rppd reads {100 * (scale - 1):+.2f} % off the table, which moves the ideal f0 to "
          f"{rescaled:.4f} MHz, and the op-amp's finite gain takes the other "
          f"{100 * (found['f0_mhz'] / rescaled - 1):+.2f} %")
    assert found["f0_mhz"] == pytest.approx(ideal_3db, rel=0.03)


def test_f0_against_the_prediction_with_the_op_amp_model(tmp_path, predicted):
    found = run(BENCHES / "ac.spice", tmp_path, ("zt_kohm", "f0_mhz"))
    rows, _ = predicted
    expected = rows[CORNER]["f0_mhz"]
    print(f"\nac at {CORNER}: f0 {found['f0_mhz']:.4f} MHz against {expected:.4f} MHz predicted with the "
          f"op-amp model, {100 * (found['f0_mhz'] / expected - 1):+.2f} %")
    assert found["f0_mhz"] == pytest.approx(expected, rel=0.03)


def test_psrr_signal_gain_against_hand(tmp_path, typical):
    found = run(BENCHES / "psrr.spice", tmp_path, ("signal_db", "supply_db", "psrr_db"))

    # source behind rmix, so the gain is the half circuit's Zt over rmix
    expected = 20 * math.log10(abs(network.transimpedance(typical, np.array([1e6]))[0]) / RMIX)
    print(f"\npsrr at {CORNER}: signal gain {found['signal_db']:.3f} dB against {expected:.3f} dB by hand, "
          f"supply gain {found['supply_db']:.2f} dB, psrr {found['psrr_db']:.2f} dB")
    assert abs(found["signal_db"] - expected) < 0.26


def test_swing_edges_by_operating_point(tmp_path):
    found = run(BENCHES / "swing.spice", tmp_path, ("zt_dc_kohm", "vout_pp"))
    print(f"\nswing at {CORNER}: vout_pp {found['vout_pp']:.4f} V, small-signal zt {found['zt_dc_kohm']:.4f} kOhm")

    # the small-signal value must match the ac bench's
    ac = run(BENCHES / "ac.spice", tmp_path / "ac", ("zt_kohm",))
    print(f"zt {found['zt_dc_kohm']:.4f} kOhm from the sweep, {ac['zt_kohm']:.4f} kOhm from the ac bench")
    assert found["zt_dc_kohm"] == pytest.approx(ac["zt_kohm"], rel=0.002)

    # At each edge the output is 1 dB below the small-signal line. The filter is symmetric, so each edge
    # holds half the range, and the source current that reaches it is known.
    edge = found["vout_pp"] / 2
    current = edge / (ONE_DB * found["zt_dc_kohm"] * 1e3) / 2
    for sign in (1, -1):
        output = run(CASES / "swing_op.spice", tmp_path / f"op_{sign:+d}", ("vout_v",), idc=sign * current)["vout_v"]
        print(f"operating point at {sign * current * 1e6:+.2f} uA: {output:+.4f} V against {-sign * edge:+.4f} V")
        assert output == pytest.approx(-sign * edge, rel=0.01)


def test_hd3_scales_with_amplitude(tmp_path):
    found = run(BENCHES / "hd3.spice", tmp_path, ("tone_vpp", "hd3_suppression_db"))
    print(f"\nhd3 at {CORNER}: {found['tone_vpp']:.4f} Vpp, third harmonic {found['hd3_suppression_db']:.2f} dB down")
    assert found["tone_vpp"] == pytest.approx(1.0, rel=0.01)

    # A third harmonic that grows as the square of the amplitude moves 12 dB when the tone doubles.
    text = (BENCHES / "hd3.spice").read_text()
    assert text.count("let amplitude = 0.5 /") == 1
    louder = tmp_path / "hd3_louder.spice"
    louder.write_text(text.replace("let amplitude = 0.5 /", "let amplitude = 1.0 /"))
    doubled = run(louder, tmp_path, ("tone_vpp", "hd3_suppression_db"))
    drop = found["hd3_suppression_db"] - doubled["hd3_suppression_db"]
    print(f"at {doubled['tone_vpp']:.4f} Vpp the third harmonic is {doubled['hd3_suppression_db']:.2f} dB down, "
          f"{drop:.2f} dB less")
    assert doubled["tone_vpp"] == pytest.approx(2 * found["tone_vpp"], rel=0.01)
    assert 10 < drop < 14


# ac control block

@pytest.mark.parametrize("q,ratio", [(1 / math.sqrt(2), 1.0), (1.0, math.sqrt(0.5 + math.sqrt(1.25))),
                                     (0.5, math.sqrt(math.sqrt(2) - 1))], ids=["butterworth", "peaking", "damped"])
def test_ac_block_on_second_order(tmp_path, q, ratio):
    path = spliced("ac", "ac_lowpass", tmp_path)
    found = run(path, tmp_path, ("zt_kohm", "f0_mhz"), f0=1e6, q=q, zt=3000)
    print(f"\nQ {q:.4f}: zt {found['zt_kohm']:.5f} kOhm against 3, f0 {found['f0_mhz']:.5f} MHz against {ratio:.5f}")
    assert found["zt_kohm"] == pytest.approx(3.0, rel=1e-4)
    assert found["f0_mhz"] == pytest.approx(ratio, rel=2e-3)


def test_ac_block_just_past_half_power(tmp_path):
    path = spliced("ac", "ac_shelf", tmp_path)
    level = 10 ** (-3.1 / 20)
    found = run(path, tmp_path, ("zt_kohm", "f0_mhz"), kshelf=level, fz=1e6)
    expected = 1 / math.sqrt(1 / level**2 - 2)
    print(f"\nshelf at -3.1 dB: f0 {found['f0_mhz']:.4f} MHz against {expected:.4f} MHz")
    assert found["zt_kohm"] == pytest.approx(1.0, rel=1e-4)
    assert found["f0_mhz"] == pytest.approx(expected, rel=0.01)


def test_ac_block_just_inside_half_power_fails(tmp_path):
    path = spliced("ac", "ac_shelf", tmp_path)
    with pytest.raises(bench.BenchError, match="printed no f0_mhz") as error:
        run(path, tmp_path, ("zt_kohm", "f0_mhz"), kshelf=10 ** (-2.9 / 20), fz=1e6)
    print(f"\nshelf at -2.9 dB: {error.value}")
    assert "stays within 3 dB" in log(tmp_path, path)


def test_ac_block_without_outputs_fails(tmp_path):
    path = spliced("ac", "ac_no_output", tmp_path)
    with pytest.raises(bench.BenchError) as error:
        run(path, tmp_path, ("zt_kohm", "f0_mhz"))
    print(f"\nno outputs: {error.value}")


# swing control block

def knee_edge(knee, slope):
    """Ideal output (V) where the chord of a knee of the given slope falls 1 dB, and its actual output."""
    ideal = knee * (1 - slope) / (ONE_DB - slope)
    return ideal, ONE_DB * ideal


@pytest.mark.parametrize("high,low", [((2.0, 0.5), (1.5, 0.2)), ((1.5, 0.2), (2.0, 0.5))],
                         ids=["soft_high", "soft_low"])
def test_swing_block_unequal_sides(tmp_path, high, low):
    path = spliced("swing", "swing_knee", tmp_path)
    found = run(path, tmp_path, ("vout_pp",), kneehigh=high[0], slopehigh=high[1], kneelow=low[0], slopelow=low[1])
    expected = knee_edge(*high)[1] + knee_edge(*low)[1]
    print(f"\nknees {high} and {low}: {found['vout_pp']:.4f} Vpp against {expected:.4f} Vpp, "
          f"zt {found['zt_dc_kohm']:.4f} kOhm")
    assert found["zt_dc_kohm"] == pytest.approx(5.0, rel=1e-6)
    assert found["vout_pp"] == pytest.approx(expected, abs=0.01)
    assert "lower bound" not in log(tmp_path, path)


# The chord at the sweep end (5 V ideal) is 0.95 or 1.05 dB down, the other side keeps a known edge.
@pytest.mark.parametrize("side", ["high", "low"])
@pytest.mark.parametrize("end_db", [0.95, 1.05], ids=["inside", "past"])
def test_swing_block_at_the_sweep_end(tmp_path, side, end_db):
    knee, other = 2.0, (1.5, 0.2)
    slope = (5 * 10 ** (-end_db / 20) - knee) / (5 - knee)
    near = {f"knee{side}": knee, f"slope{side}": slope}
    far = "low" if side == "high" else "high"
    near.update({f"knee{far}": other[0], f"slope{far}": other[1]})
    path = spliced("swing", "swing_knee", tmp_path)
    found = run(path, tmp_path, ("vout_pp",), **near)
    text = log(tmp_path, path)

    # inside the window the sweep end counts and is flagged, past it the edge lies just short of the end
    if end_db < 1:
        edge = 5 * 10 ** (-end_db / 20)
        assert f"ends at its {'highest' if side == 'high' else 'lowest'} current inside 1 dB" in text
    else:
        edge = knee_edge(knee, slope)[1]
        assert "lower bound" not in text
    expected = edge + knee_edge(*other)[1]
    print(f"\n{side} side {end_db} dB down at the sweep end: {found['vout_pp']:.4f} Vpp against {expected:.4f} Vpp")
    assert found["vout_pp"] == pytest.approx(expected, abs=0.01)


def test_swing_block_with_flat_outputs_fails(tmp_path):
    path = spliced("swing", "swing_flat", tmp_path)
    with pytest.raises(bench.BenchError) as error:
        run(path, tmp_path, ("vout_pp",))
    print(f"\nflat outputs: {error.value}")


# psrr control block

@pytest.mark.parametrize("supplyp,supplyn", [(0.01, 0.1), (0.1, 0.01)], ids=["outp_quiet", "outn_quiet"])
def test_psrr_block_known_gains(tmp_path, supplyp, supplyn):
    path = spliced("psrr", "psrr_gains", tmp_path)
    found = run(path, tmp_path, ("psrr_db",), signal=5.0, supplyp=supplyp, supplyn=supplyn)
    expected = 20 * math.log10(5.0 / supplyp)
    print(f"\nsupply gains {supplyp} and {supplyn}: psrr {found['psrr_db']:.4f} dB against {expected:.4f} dB")
    assert found["signal_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-4)
    assert found["psrr_db"] == pytest.approx(expected, abs=1e-4)


def test_psrr_block_without_supply_gain_fails(tmp_path):
    path = spliced("psrr", "psrr_gains", tmp_path)
    with pytest.raises(bench.BenchError) as error:
        run(path, tmp_path, ("psrr_db",), signal=5.0, supplyp=0.0, supplyn=0.1)
    print(f"\nno supply gain on outp: {error.value}")


# hd3 control block

def rc_pole(frequency):
    return 1 / math.sqrt(1 + (frequency / 2e6) ** 2)


def test_hd3_block_on_cubic(tmp_path):
    path = spliced("hd3", "hd3_cubic", tmp_path)
    linear, cubic = 0.5, 5e-3
    found = run(path, tmp_path, ("tone_vpp", "hd3_suppression_db"), linear=linear, cubic=cubic, square=0.05)

    # The block sizes the tone on the slope at zero, so x peaks at 0.25 V / (a |H|) through the RC pole.
    amplitude = 0.25 / (linear * rc_pole(200e3))
    first = (linear * amplitude + 0.75 * cubic * amplitude**3) * rc_pole(200e3)
    third = 0.25 * cubic * amplitude**3 * rc_pole(600e3)
    expected = 20 * math.log10(first / third)
    rough = 20 * math.log10(4 * linear / (cubic * amplitude**2))
    print(f"\ncubic: {found['hd3_suppression_db']:.3f} dB against {expected:.3f} dB exact, {rough:.3f} dB to first "
          f"order without the pole, {found['tone_vpp']:.4f} Vpp against {4 * first:.4f} Vpp")
    assert found["hd3_suppression_db"] == pytest.approx(expected, abs=0.05)
    assert found["tone_vpp"] == pytest.approx(4 * first, rel=1e-3)


def test_hd3_block_floor(tmp_path):
    path = spliced("hd3", "hd3_cubic", tmp_path)
    found = run(path, tmp_path, ("hd3_suppression_db",), linear=0.5, cubic=0.0, square=0.05)
    print(f"\nlinear with a square term: third harmonic {found['hd3_suppression_db']:.1f} dB down, the floor")
    assert found["hd3_suppression_db"] > 120


def test_hd3_block_without_output_fails(tmp_path):
    path = spliced("hd3", "hd3_cubic", tmp_path)
    with pytest.raises(bench.BenchError) as error:
        run(path, tmp_path, ("hd3_suppression_db",), linear=0.0, cubic=0.0, square=0.0)
    print(f"\nno output: {error.value}")
