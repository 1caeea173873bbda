"""Loop benches and their margin measurement."""

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from sawless_sizer import bench

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
CASES = ROOT / "tests" / "cases"
PREDICTION = ROOT / "build" / "predict" / "rauch_2m.csv"
CORNER = "tt_3v3_27"
MARGINS = ("fc_mhz", "pm_deg", "gm_db")


def run(deck, folder, **options):
    values = bench.run(deck, CORNER, VIEWS, folder, root=ROOT, **options)
    print(f"{Path(deck).name}: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
    return values


# transistor loop, Tian probe against an LC break

@pytest.mark.xfail(strict=True, reason=(
    "On the design point re-sized for the wiring allowance of R22 the LC break reads 10.49 dB of loop gain at "
    "2 MHz, 8.70 MHz of crossover and -15.69 dB of gain margin at tt_3v3_27, against 24.52 dB, 53.57 MHz and "
    "18.46 dB of the Tian probe, which the half circuit follows within 2.2 dB (sawless-sizer compare). The same "
    "deck on the netlists of the point before gave the gain margin 0.71 dB above the Tian probe (19.11 against "
    "18.40 dB), with phase margin, crossover and loop gain in agreement. The replica's far-end op-amp runs open "
    "loop, so its input, which C_N ties to its node B, loads the replica network differently from the op-amp "
    "inputs of the closed loop; why the re-sized netlists move the replica this far is not known."))
def test_tian_probe_against_lc_break(tmp_path):
    tian = run(ROOT / "benches" / "loop.spice", tmp_path, expect=MARGINS + ("gain_2meg_db",))
    broken = run(CASES / "loop_lc.spice", tmp_path, expect=MARGINS + ("gain_2meg_db",))
    assert tian["pm_deg"] == pytest.approx(broken["pm_deg"], abs=1.0)
    assert tian["fc_mhz"] == pytest.approx(broken["fc_mhz"], rel=0.02)
    assert tian["gm_db"] == pytest.approx(broken["gm_db"], abs=0.5)
    assert tian["gain_2meg_db"] == pytest.approx(broken["gain_2meg_db"], abs=0.1)


@pytest.mark.xfail(strict=True, reason=(
    "With the CMFB loads under their cascodes and MR3 and MR6 cascoded the supply bench gives 1.420 mA at tt_3v3_27 "
    "against 1.511 mA predicted, 6.4 % high: the output devices carry 339 uA against the 384 uA of the translinear "
    "estimate of the battery stacks (op bench)"))
def test_supply_against_the_branch_sum(tmp_path):
    lines = PREDICTION.read_text().splitlines()
    rows = {row["corner"]: row for row in csv.DictReader(line for line in lines if not line.startswith("#"))}
    predicted = float(rows[CORNER]["idd_ma"])
    simulated = run(ROOT / "benches" / "supply.spice", tmp_path, expect=("idd_ma",))["idd_ma"]
    print(f"supply at {CORNER}: bench {simulated:.4f} mA, branch sum of the prediction {predicted:.4f} mA")
    assert simulated == pytest.approx(predicted, rel=0.03)


# margins of ideal loops, against the same loop by hand

def cap(frequency):
    return 1 / (2 * math.pi * 1e3 * frequency)


def loop(gain, poles, zero=None):
    """Loop gain of margins_loop.spice by hand: poles as (Hz, +1 for the left half plane, -1 for the right)."""
    def value(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        t = gain * np.ones_like(s)
        for frequency, side in poles:
            t = t / (1 + side * s / (2 * math.pi * frequency))
        if zero:
            t = t * (1 + s / (2 * math.pi * zero))**2
        return t
    return value


def parameters(gain, poles, zero=None):
    found = {"gain": gain}
    for index, (frequency, side) in enumerate(poles, start=1):
        found[f"c{index}"] = cap(frequency)
        if index == 1:
            found["r1"] = 1000 * side
    if zero:
        found["tz"] = 1 / (2 * math.pi * zero)
    return found


def by_hand(value, stop=10e9):
    """Unity-gain frequency (MHz), phase margin and gain margin of a loop gain, the gain margin None when the
    phase stays above -180 deg up to stop."""
    f = np.logspace(0, math.log10(stop), 400001)
    t = value(f)
    magnitude = np.abs(t)
    k = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    fc = math.exp(np.interp(0.0, [-math.log(magnitude[k]), -math.log(magnitude[k + 1])], [math.log(f[k]), math.log(f[k + 1])]))

    # phase in (-360, 0] at the unity-gain frequency
    at_fc = math.degrees(np.angle(value([fc])[0]))
    anchor = at_fc if at_fc <= 0 else at_fc - 360
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase += 360 * round((anchor - np.interp(fc, f, phase)) / 360)

    # first fall through -180 deg above it
    above = np.nonzero((f[:-1] >= fc) & (phase[:-1] > -180) & (phase[1:] <= -180))[0]
    gm = None if not above.size else -20 * math.log10(abs(value([f[above[0]]])[0]))
    return fc / 1e6, 180 + anchor, gm


def margins(tmp_path, gain, poles, zero=None, expect=MARGINS):
    return run(CASES / "margins_loop.spice", tmp_path, parameters=parameters(gain, poles, zero), expect=expect)


def check(found, hand):
    fc, pm, gm = hand
    print(f"by hand: fc {fc:.4g} MHz, pm {pm:.4g} deg, gm {gm if gm is None else round(gm, 3)} dB")
    assert found["fc_mhz"] == pytest.approx(fc, rel=2e-3)
    assert found["pm_deg"] == pytest.approx(pm, abs=0.05)
    if gm is not None:
        assert found["gm_db"] == pytest.approx(gm, abs=0.05)


def test_three_poles(tmp_path):
    poles = [(1e3, 1), (20e6, 1), (100e6, 1)]
    check(margins(tmp_path, 1e4, poles), by_hand(loop(1e4, poles)))


def test_gain_margin_is_taken_above_unity_gain(tmp_path):
    # The phase falls through -180 deg near 2 kHz, rises back over the double zero and falls again above fc.
    poles = [(1e3, 1), (1e3, 1), (1e3, 1), (200e6, 1), (2e9, 1)]
    hand = by_hand(loop(1e9, poles, 100e3), 10e9)
    found = margins(tmp_path, 1e9, poles, 100e3)
    check(found, hand)

    # check the early fall, where the margin would be far below zero
    f = np.logspace(0, 5, 5001)
    phase = np.degrees(np.unwrap(np.angle(loop(1e9, poles, 100e3)(f))))
    early = f[np.nonzero(phase <= -180)[0][0]]
    print(f"by hand: the phase first falls through -180 deg at {early / 1e3:.2f} kHz")
    assert early < 1e4 and found["gm_db"] > 10


def test_loop_negative_at_dc(tmp_path):
    # a right half plane pole, as the return ratio in cmc shows, turns the phase up from -180 deg
    poles = [(1e3, -1), (100e6, 1), (1e9, 1)]
    hand = by_hand(loop(-1e5, poles))
    check(margins(tmp_path, -1e5, poles), hand)
    assert 0 < hand[1] < 90


def test_phase_above_minus_180_gives_a_lower_bound(tmp_path):
    poles = [(1e3, 1), (100e6, 1)]
    found = margins(tmp_path, 1e3, poles)
    check(found, by_hand(loop(1e3, poles)))
    at_end = -20 * math.log10(abs(loop(1e3, poles)([10e9])[0]))
    print(f"gain margin at 10 GHz by hand {at_end:.3f} dB")
    assert found["gm_db"] == pytest.approx(at_end, abs=0.05)
    log = (tmp_path / "margins_loop_tt_3v3_27" / "ngspice.log").read_text()
    assert "gm_db is only a lower bound" in log


@pytest.mark.parametrize("pole, crosses", [(9.5e9, True), (10.5e9, False)])
def test_crossing_just_inside_and_past_the_last_frequency(tmp_path, pole, crosses):
    poles = [(1e3, 1), (pole, 1), (pole, 1)]
    found = margins(tmp_path, 1e6, poles)
    hand = by_hand(loop(1e6, poles))
    check(found, hand)
    log = (tmp_path / "margins_loop_tt_3v3_27" / "ngspice.log").read_text()
    assert ("gm_db is only a lower bound" in log) is not crosses
    assert (hand[2] is not None) is crosses


def test_loop_gain_under_unity_gives_no_margins(tmp_path):
    with pytest.raises(bench.BenchError, match="printed no fc_mhz, pm_deg, gm_db"):
        margins(tmp_path, 0.5, [(1e3, 1)])
    log = (tmp_path / "margins_loop_tt_3v3_27" / "ngspice.log").read_text()
    assert "never falls through 0 dB" in log


def test_missing_loop_gain_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        run(CASES / "margins_no_loop.spice", tmp_path, expect=MARGINS)
