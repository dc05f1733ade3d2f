import numpy as np
import pytest

from gull_trace.char import grid

PICO = 1e-12

# BILINEAR
XS = [1.0, 2.0, 4.0]
YS = [10.0, 20.0, 40.0]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 7.0, 11.0],
         [5.0, 13.0, 29.0]]


def test_bilinear_last_interval():
    # u = 0.25 on (2, 4), v = 0.75 on (20, 40)
    expected = 0.75 * 0.25 * 7 + 0.25 * 0.25 * 13 + 0.75 * 0.75 * 11 + 0.25 * 0.75 * 29

    assert grid.bilinear(XS, YS, TABLE, 2.5, 35.0) == pytest.approx(expected)
    assert expected == 13.75


def test_bilinear_past_both_upper_ends():
    # u = 1.5 and v = 1.25 on the last intervals, unequal so that a transposed read is caught
    expected = (-0.5) * (-0.25) * 7 + 1.5 * (-0.25) * 13 + (-0.5) * 1.25 * 11 + 1.5 * 1.25 * 29

    assert grid.bilinear(XS, YS, TABLE, 5.0, 45.0) == pytest.approx(expected)
    assert expected == 43.5


def test_bilinear_below_both_lower_ends():
    # u = -0.5 and v = -0.25 on the first intervals
    expected = 1.5 * 1.25 * 1 + (-0.5) * 1.25 * 3 + 1.5 * (-0.25) * 2 + (-0.5) * (-0.25) * 7

    assert grid.bilinear(XS, YS, TABLE, 0.5, 7.5) == pytest.approx(expected)
    assert expected == 0.125


def test_bilinear_last_interval_and_past_end():
    # u = 0.5 on (2, 4), v = 2 on (20, 40)
    expected = 0.5 * (-1) * 7 + 0.5 * (-1) * 13 + 0.5 * 2 * 11 + 0.5 * 2 * 29

    assert grid.bilinear(XS, YS, TABLE, 3.0, 60.0) == pytest.approx(expected)
    assert expected == 30.0


def test_bilinear_on_last_point():
    assert grid.bilinear(XS, YS, TABLE, 4.0, 40.0) == 29.0


# REFINEMENT
SLEWS = [10e-12, 20e-12, 40e-12]
LOADS = [1e-15, 2e-15, 4e-15]
CENTRE = (30e-12, 3e-15)  # centre of the cell (20 ps, 40 ps) by (2 fF, 4 fF)


def plane(slew, load):
    # every point of the 3 by 3 grid differs from its mirror, so a table read across its axes is caught
    return 30e-12 + 0.5 * slew + 12e3 * load + 1e14 * slew * load


def small_plane(slew, load):
    return 10e-12 + 0.2 * slew + 1e3 * load


def bump_height(base, fraction):
    """A bump at CENTRE that the corners cannot see, missing by the fraction of the simulated value."""
    value = base(*CENTRE)
    return fraction * value / (1 - fraction)


def bumped(base, height):
    def value(slew, load):
        # a pyramid over the one cell, which is bilinear inside each quarter of it
        across = max(0.0, 1 - abs(slew - CENTRE[0]) / 10e-12)
        down = max(0.0, 1 - abs(load - CENTRE[1]) / 1e-15)
        return base(slew, load) + height * across * down

    def evaluate(points):
        return [{"cell_rise": value(slew, load)} for slew, load in points]

    return evaluate


def test_centre_missing_past_two_percent_is_split():
    height = bump_height(plane, 0.021)
    assert height > grid.MISS_SECONDS

    found = grid.refine(bumped(plane, height), SLEWS, LOADS, ["cell_rise"])

    assert found.passes == 1
    assert found.slews == [10e-12, 20e-12, 30e-12, 40e-12]
    assert found.loads == [1e-15, 2e-15, 3e-15, 4e-15]
    assert found.misses == []
    assert found.checked == 4 + 8  # (10 ps, 20 ps) by (1 fF, 2 fF) keeps its corners and is not checked again


def test_centre_missing_under_two_percent_is_kept():
    height = bump_height(plane, 0.019)
    assert height > grid.MISS_SECONDS

    found = grid.refine(bumped(plane, height), SLEWS, LOADS, ["cell_rise"])

    assert found.passes == 0
    assert (found.slews, found.loads) == (SLEWS, LOADS)
    assert found.misses == []
    assert found.checked == 4


def test_miss_under_floor_is_kept():
    height = bump_height(small_plane, 0.03)
    assert height < grid.MISS_SECONDS

    found = grid.refine(bumped(small_plane, height), SLEWS, LOADS, ["cell_rise"])

    assert found.passes == 0
    assert (found.slews, found.loads) == (SLEWS, LOADS)
    assert found.misses == []


def test_pass_limit_reports_remaining_misses():
    # The curvature is in slew only, so each half of (10 ps, 50 ps) still misses by +10 ps after one split.
    def evaluate(points):
        return [{"cell_rise": slew ** 2 / 1e-11} for slew, _ in points]

    found = grid.refine(evaluate, [10e-12, 50e-12], [1e-15, 2e-15], ["cell_rise"], passes=1)

    assert found.passes == 1
    assert found.slews == [10e-12, 30e-12, 50e-12]
    assert found.checked == 1 + 4
    assert len(found.misses) == 4
    assert sorted({miss.slew for miss in found.misses}) == [20e-12, 40e-12]

    # interpolated and simulated values in ps at each centre
    by_hand = {20e-12: (50, 40), 40e-12: (170, 160)}
    for miss in found.misses:
        assert miss.figure == "cell_rise"
        assert [miss.table / PICO, miss.simulated / PICO] == pytest.approx(by_hand[miss.slew], rel=1e-9)
        assert miss.error / PICO == pytest.approx(10, rel=1e-9)
        assert miss.error / PICO == pytest.approx((miss.table - miss.simulated) / PICO, rel=1e-9)


def test_grid_table_follows_axes():
    found = grid.refine(bumped(plane, 0.0), SLEWS, LOADS, ["cell_rise"])

    table = found.table("cell_rise")
    expected = np.array([[plane(slew, load) / PICO for load in LOADS] for slew in SLEWS])
    assert table.shape == (3, 3)
    assert table / PICO == pytest.approx(expected, rel=1e-9)
    assert table[2, 0] / PICO == pytest.approx(plane(40e-12, 1e-15) / PICO, rel=1e-9)
    assert table[0, 2] / PICO == pytest.approx(plane(10e-12, 4e-15) / PICO, rel=1e-9)

    # the plane itself must tell the axes apart, or the checks above pass on a transposed table
    assert np.all(np.abs(expected - expected.T)[~np.eye(3, dtype=bool)] > 1)


# WORST MISS
def test_worst_takes_largest_excess_in_either_order():
    wide = grid.Miss("cell_rise", 80e-12, 4e-15, 512e-12, 500e-12)  # 12 ps against a 10 ps bound
    narrow = grid.Miss("cell_fall", 5e-12, 1e-15, 13e-12, 10e-12)  # 3 ps against the 0.8 ps floor

    assert grid.worst([wide, narrow]) is narrow
    assert grid.worst([narrow, wide]) is narrow


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        grid.worst([])
