"""Heads of resistors drawn in series segments (finding R21)."""

import math
from pathlib import Path

import pytest

from sawless_sizer import network
from sawless_sizer.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"

F0 = 2e6
Q = 0.7071
R2 = 5e3
RMIX = 1e3
C2 = 2e-12
CLOAD = 1e-12
UNIT = (20.0, 20.0)
WIDTH = 1.0
STEP = 0.05
SQUARES = 19.2


@pytest.fixture(scope="module")
def tables():
    assert (BUILT / "passives.npz").is_file(), f"{BUILT} holds no passive table, run make tables first"
    return Tables(BUILT)


@pytest.fixture(scope="module")
def typ(tables):
    return tables.passive("typ", 27)


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_heads_of_every_segment_are_counted(tables, segments):
    # rppd at wcs and 125 C, the passive corner of ss_3v0_125: 288.403 ohm per square, 63.483 ohm per strip's heads
    hand = 288.403 * SQUARES + segments * 63.483
    found = network.resistance(tables.passive("wcs", 125), SQUARES, WIDTH, segments)
    print(f"{segments} segments of R2 ({SQUARES} squares in all) at wcs 125 C: {found:.1f} ohm, {hand:.1f} ohm by hand")
    assert found == pytest.approx(hand, rel=2e-5)


def test_heads_scale_with_the_width(typ):
    found = network.resistance(typ, 10.0, 2.0, 3)
    hand = typ["rsh"] * 10.0 + 3 * typ["rend"] / 2
    print(f"10 squares of 2 um in 3 segments: {found:.2f} ohm, {hand:.2f} ohm by hand")
    assert found == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_squares_leave_room_for_every_head(typ, segments):
    squares = network.squares(R2, typ, WIDTH, STEP, segments)
    strip = squares * WIDTH / segments
    drawn = network.resistance(typ, squares, WIDTH, segments)
    half_step = typ["rsh"] * STEP / WIDTH / 2
    print(f"{segments} segments: {squares:.2f} squares, strips of {strip:.2f} um, {drawn:.1f} ohm at typ")
    assert strip / STEP == pytest.approx(round(strip / STEP), abs=1e-9)
    assert abs(drawn - R2) <= segments * half_step


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_centred_network_keeps_r2_with_its_heads(tables, typ, segments):
    passives = [(f"{corner} {temperature} C", tables.passive(corner, temperature))
                for corner in ("typ", "bcs", "wcs") for temperature in (-40, 27, 125)]
    result = network.centre(1.45e6, 2.7e6, Q, R2, RMIX, CLOAD, C2, passives, typ, UNIT, UNIT, WIDTH, STEP,
                            segments=(segments, segments))
    drawn = result.drawn
    hot = network.at_corner(drawn, tables.passive("wcs", 125), RMIX, CLOAD)
    print(f"{segments} segments: R2 {drawn.r2_squares:.2f} squares, {result.network.r2:.1f} ohm at typ, "
          f"{hot.r2:.1f} ohm at wcs 125 C")
    assert (drawn.r1_segments, drawn.r2_segments) == (segments, segments)
    assert result.network.r2 == pytest.approx(R2, abs=segments * typ["rsh"] * STEP / 2)
    assert hot.r2 == pytest.approx(tables.passive("wcs", 125)["rsh"] * drawn.r2_squares
                                   + segments * tables.passive("wcs", 125)["rend"], rel=1e-12)


def test_uncounted_heads_raise_r2_past_the_drawing(tables, typ):
    # squares solved for one strip but drawn as three: two more pairs of heads at every corner
    squares = network.squares(R2, typ, WIDTH, STEP)
    passive = tables.passive("wcs", 125)
    single = network.resistance(passive, squares, WIDTH)
    split = network.resistance(passive, squares, WIDTH, 3)
    print(f"R2 of {squares:.2f} squares at wcs 125 C: {single:.1f} ohm as one strip, {split:.1f} ohm as three")
    assert split - single == pytest.approx(2 * passive["rend"], rel=1e-12)


def test_draw_writes_the_segments(typ):
    drawn, typical = network.draw(F0, Q, R2, RMIX, CLOAD, C2, typ, UNIT, UNIT, WIDTH, STEP, segments=(2, 3))
    ends = typ["rend"] * WIDTH
    print(f"R1 {drawn.r1_squares:.2f} squares in 2, R2 {drawn.r2_squares:.2f} squares in 3")
    assert (drawn.r1_segments, drawn.r2_segments) == (2, 3)
    assert typical.r1 == pytest.approx(typ["rsh"] * drawn.r1_squares + 2 * ends, rel=1e-12)
    assert typical.r2 == pytest.approx(typ["rsh"] * drawn.r2_squares + 3 * ends, rel=1e-12)


def test_heads_that_eat_the_resistance_are_refused(typ):
    # eight strips bring 560 ohm of heads at typ, more than the 500 ohm asked for
    with pytest.raises(ValueError, match="too small for 8 rppd strips in series") as error:
        network.squares(500.0, typ, WIDTH, STEP, 8)
    print(error.value)


@pytest.mark.parametrize("value", [0, -1, 1.5, 2.0, True, "2", None])
def test_garbled_segment_count_is_refused(typ, value):
    with pytest.raises(ValueError, match="The segment count must be a whole number of at least 1") as error:
        network.resistance(typ, SQUARES, WIDTH, value)
    print(error.value)
    with pytest.raises(ValueError, match="The segment count"):
        network.draw(F0, Q, R2, RMIX, CLOAD, C2, typ, UNIT, UNIT, WIDTH, STEP, segments=(1, value))


def test_one_segment_is_the_default(typ):
    assert network.resistance(typ, SQUARES, WIDTH) == network.resistance(typ, SQUARES, WIDTH, 1)
    assert math.isclose(network.squares(R2, typ, WIDTH, STEP), network.squares(R2, typ, WIDTH, STEP, 1))
