"""Common-centroid and guard ring geometry."""

import pytest

from sawless_sizer import kit, placement


@pytest.mark.parametrize("fingers, rows", [(4, 2), (8, 2), (12, 2), (8, 4), (16, 4)])
def test_centroids_coincide(fingers, rows):
    print(f"pattern of {fingers} fingers in {rows} rows")
    pattern = placement.common_centroid(fingers, rows)
    assert placement.centroid(pattern, "A") == placement.centroid(pattern, "B")
    for line in pattern:
        assert line.count("A") == line.count("B") == fingers // rows
        assert line[0] == line[-1] == placement.DUMMY
        assert placement.DUMMY not in line[1:-1]


def test_rows_are_mirrored():
    pattern = placement.common_centroid(8, 2)
    assert pattern == ["DABBAABBAD", "DBAABBAABD"]


@pytest.mark.parametrize("fingers, rows", [(7, 2), (6, 2), (2, 2), (8, 3), (8, 1)])
def test_uncentrable_pattern_is_refused(fingers, rows):
    with pytest.raises(placement.PlacementError, match="cannot be"):
        placement.common_centroid(fingers, rows)


def test_centroid_needs_the_symbol():
    with pytest.raises(placement.PlacementError):
        placement.centroid(["DABBAD"], "C")


def test_ca_columns_are_centred():
    for units in (4, 8, 12):
        columns = placement.ca_columns(units)
        centre = (len(columns) - 1) / 2
        for mark in "ABCD":
            places = [index for index, found in enumerate(columns) if found == mark]
            assert len(places) == units // 2
            assert sum(places) / len(places) == centre


@pytest.mark.parametrize("units", [0, 2, 6, 10])
def test_ca_columns_refuse_odd_counts(units):
    with pytest.raises(placement.PlacementError):
        placement.ca_columns(units)


@pytest.mark.parametrize("units", [2, 3, 7, 30, 31, 61])
def test_c1_columns_split_the_units_both_ways(units):
    columns = placement.c1_columns(units)
    print(f"C1 of {units} units: {columns}")
    counts = {orientation: sum(height for found, height in columns if found == orientation) for orientation in "ab"}
    assert counts == {"a": units - units // 2, "b": units // 2}
    assert [orientation for orientation, _ in columns] == ["a", "b"] * (len(columns) // 2)
    assert all(1 <= height <= placement.C1_ROWS for _, height in columns)


def test_c1_columns_of_the_design_fill_three_rows():
    assert placement.c1_columns(30) == [("a", 3), ("b", 3)] * 5


def test_c1_of_one_unit_is_refused():
    with pytest.raises(placement.PlacementError, match="cannot be turned both ways"):
        placement.c1_columns(1)


def test_c2_columns_are_mirrored():
    assert placement.c2_columns(2) == "PN"
    assert placement.c2_columns(6) == "PPPNNN"


@pytest.mark.parametrize("units", [0, 1, 3])
def test_c2_columns_refuse_odd_counts(units):
    with pytest.raises(placement.PlacementError, match="choose a layout.c2_unit"):
        placement.c2_columns(units)


def test_ring_is_closed_and_spaced():
    array = (0.0, 0.0, 30.58, 21.4)
    ring = placement.ring(array)
    ox0, oy0, ox1, oy1 = ring["outer"]
    ix0, iy0, ix1, iy1 = ring["inner"]

    # spacing to the array on every side
    assert ix0 == pytest.approx(array[0] - kit.RING_SPACE)
    assert iy0 == pytest.approx(array[1] - kit.RING_SPACE)
    assert ix1 == pytest.approx(array[2] + kit.RING_SPACE)
    assert iy1 == pytest.approx(array[3] + kit.RING_SPACE)
    assert ox1 - ix1 == pytest.approx(kit.RING_WIDTH)

    # sides meet at every corner, so the ring is one closed loop
    bottom, top, left, right = ring["sides"]
    for side in (left, right):
        assert side[1] <= bottom[1] and side[3] >= top[3]
    for side in (bottom, top):
        assert side[0] <= left[0] and side[2] >= right[2]
    for side in ring["sides"]:
        assert all(kit.on_grid(value) for value in side)


def test_ring_keeps_the_kit_rules():
    assert kit.RING_SPACE >= kit.ACTIV_SPACE
    assert kit.RING_WIDTH - 2 * kit.RING_CONTACT_INSET >= kit.CONT_SIZE + 2 * kit.CONT_IN_ACTIV
    assert kit.RING_SPACE - 2 * kit.THICK_OXIDE_OVER_ACTIV < kit.THICK_OXIDE_SPACE


def test_ring_refuses_an_empty_box():
    with pytest.raises(placement.PlacementError):
        placement.ring((1.0, 1.0, 1.0, 5.0))
