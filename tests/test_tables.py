# ------------------------------------------------------------------
# test_tables.py: table lookup and the refinement rule
# ------------------------------------------------------------------
import pytest

from instateleak.measure import tables

# corners all differ, and the surface is not bilinear, so a wrong weight shows
SLEWS  = [0.01, 0.05, 0.2, 1.0]
LOADS  = [0.001, 0.004, 0.016]
VALUES = [[0.020, 0.035, 0.090],
          [0.028, 0.044, 0.101],
          [0.051, 0.070, 0.130],
          [0.140, 0.162, 0.230]]


def by_hand(i, j, x, y):
    u = (x - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (y - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    low = VALUES[i][j] + v * (VALUES[i][j + 1] - VALUES[i][j])
    high = VALUES[i + 1][j] + v * (VALUES[i + 1][j + 1] - VALUES[i + 1][j])
    return low + u * (high - low)


# ------------------------------------------------------------------
# interpolation
# ------------------------------------------------------------------

def test_grid_points_are_returned_exactly():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert tables.bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j], abs=1e-15)


@pytest.mark.parametrize("i, j, x, y", [
    (0, 0, 0.03, 0.0025),      # first interval of both axes
    (2, 0, 0.7, 0.002),        # last slew interval
    (1, 1, 0.12, 0.013),       # last load interval
    (2, 1, 0.9, 0.015),        # last interval of both axes
])
def test_off_grid_in_both_axes(i, j, x, y):
    assert tables.bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(by_hand(i, j, x, y), rel=1e-12)


def test_axes_are_not_swapped():
    x, y = 0.7, 0.002
    swapped = [list(row) for row in zip(*VALUES)]
    assert tables.bilinear(LOADS, SLEWS, swapped, y, x) == pytest.approx(by_hand(2, 0, x, y), rel=1e-12)


def test_beyond_the_last_point_extrapolates_the_last_interval():
    assert tables.bilinear(SLEWS, LOADS, VALUES, 1.5, 0.016) == pytest.approx(0.230 + 0.5 / 0.8 * (0.230 - 0.130))


@pytest.mark.parametrize("first, second, values", [
    ([0.1], LOADS, [VALUES[0]]),
    ([0.2, 0.1, 0.3, 0.4], LOADS, VALUES),
    (SLEWS, LOADS, VALUES[:3]),
])
def test_garbled_table_fails(first, second, values):
    with pytest.raises(ValueError):
        tables.bilinear(first, second, values, 0.1, 0.002)


# ------------------------------------------------------------------
# refinement rule
# ------------------------------------------------------------------

def test_midpoint_just_inside_and_past_the_share():
    measured = 200e-12
    assert not tables.misses(measured, measured * 1.025)
    assert tables.misses(measured, measured * 1.0251)
    assert tables.misses(measured, measured * 0.9749)


def test_midpoint_just_inside_and_past_the_floor():
    measured = 20e-12
    assert not tables.misses(measured, measured + 1.0e-12)
    assert tables.misses(measured, measured + 1.01e-12)
    assert tables.misses(measured, measured - 1.01e-12)


def test_failing_intervals_gain_a_breakpoint_worst_first():
    index = [1.0, 2.0, 4.0, 8.0, 16.0]
    assert tables.refined(index, [3, 0]) == pytest.approx([1.0, 2 ** 0.5, 2.0, 4.0, 8.0, 128 ** 0.5, 16.0])
    assert tables.refined(index, [3, 0], most=6) == pytest.approx([1.0, 2.0, 4.0, 8.0, 128 ** 0.5, 16.0])
    assert tables.refined(index, [0, 3], most=6) == pytest.approx([1.0, 2 ** 0.5, 2.0, 4.0, 8.0, 16.0])


def test_an_interval_from_zero_is_halved():
    assert tables.refined([0.0, 1.0, 2.0], [0]) == [0.0, 0.5, 1.0, 2.0]


def test_a_grid_at_the_most_points_stops():
    index = [float(value) for value in range(tables.MOST_POINTS)]
    assert tables.refined(index, [0, 1, 2]) == index
    assert len(tables.refined(index[:-1], [0, 1, 2])) == tables.MOST_POINTS
