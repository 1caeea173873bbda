"""Ahuja zeros study against hand calculations."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ahuja_zeros", ROOT / "studies" / "ahuja_zeros.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

GM_MX = 2.6 * study.GM1
GM_OUT = 6e-3
C_P = study.C_A / 1.5


def test_dc_gain_matches_hand_value():
    gain = study.loop_gain(GM_MX, GM_OUT, C_P)
    hand = study.BETA * study.GM1 * GM_OUT / (study.G_C * study.G_L)
    print(f"dc loop gain {abs(gain[0]):.4g}, hand {hand:.4g}")
    assert abs(gain[0]) == pytest.approx(hand, rel=1e-3)
    assert abs(np.angle(gain[0])) < np.radians(1)


def test_gain_margin_follows_the_estimate():
    fc, pm, gm = study.margins(study.loop_gain(GM_MX, GM_OUT, C_P))
    _, _, gm_plain = study.margins(study.loop_gain(GM_MX, GM_OUT, C_P, numerator=False))
    estimate = 20 * np.log10(GM_MX / (2 * np.pi * fc * (study.C_A + study.C_B)))
    print(f"fc {fc / 1e6:.0f} MHz, gain margin {gm:.1f} dB, without zeros {gm_plain:.1f} dB, estimate {estimate:.1f} dB")

    # crossover near beta times the unity-gain frequency gm1/(2 pi C_A)
    assert fc == pytest.approx(study.BETA * study.GM1 / (2 * np.pi * study.C_A), rel=0.1)
    assert abs(gm - estimate) < 1.0
    assert 3.0 < gm_plain - gm < 4.0


def test_margins_refuse_a_gain_that_never_crosses():
    with pytest.raises(RuntimeError, match="never crosses"):
        study.margins(np.full(study.FREQUENCY.shape, 10.0 + 0j))
