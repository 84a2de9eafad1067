"""Interpolation, the slowest side state, centre misses and the max-load search."""

import math

import pytest

from ixcor.nldm.characterise import load_at_limit
from ixcor.nldm.tables import bilinear, blame, geometric, insert, midpoints, miss, slowest, slowest_states

# a table whose four corners all differ, on unequal index steps
INDEX_1 = [0.01, 0.05, 0.2]
INDEX_2 = [0.001, 0.004, 0.02]
VALUES = [[1.0, 2.0, 7.0],
          [3.0, 5.0, 11.0],
          [4.0, 9.0, 20.0]]


def test_on_grid():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.05, 0.004) == pytest.approx(5.0)


def test_off_grid_in_both_axes():
    # x = 0.03 is half way from 0.01 to 0.05, y = 0.0025 half way from 0.001 to 0.004
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.03, 0.0025) == pytest.approx((1 + 2 + 3 + 5) / 4)


def test_last_interval():
    # x = 0.15 is two thirds of 0.05..0.2, y = 0.016 three quarters of 0.004..0.02
    u, v = 2 / 3, 0.75
    expected = (1 - u) * (1 - v) * 5 + u * (1 - v) * 9 + (1 - u) * v * 11 + u * v * 20
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.15, 0.016) == pytest.approx(expected)


def test_axes_not_swapped():
    # along index_1 alone the value moves 1 -> 3, along index_2 alone 1 -> 2
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.05, 0.001) == pytest.approx(3.0)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.01, 0.004) == pytest.approx(2.0)


def test_extrapolates_from_last_interval():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.35, 0.02) == pytest.approx(20 + (20 - 11) * 0.15 / 0.15)


def test_slowest_in_both_orders():
    early = [[1.0, 5.0], [2.0, 2.0]]
    late = [[3.0, 4.0], [1.0, 6.0]]
    values, names = slowest({"a": early, "b": late})
    assert values == [[3.0, 5.0], [2.0, 6.0]]
    assert names == [["b", "a"], ["a", "b"]]
    values, names = slowest({"b": late, "a": early})
    assert values == [[3.0, 5.0], [2.0, 6.0]]
    assert names == [["b", "a"], ["a", "b"]]


def test_slowest_garbled():
    with pytest.raises(ValueError):
        slowest({})
    with pytest.raises(ValueError):
        slowest({"a": [[1.0, 2.0]], "b": [[1.0]]})
    with pytest.raises(ValueError):
        slowest({"a": [[float("nan")]]})


def test_miss_just_past_each_allowance():
    # 2.5% of 100 ps is 2.5 ps, more than 1 ps
    assert not miss(102.49e-12, 100e-12, 2.5, 1.0)
    assert miss(102.51e-12, 100e-12, 2.5, 1.0)
    assert miss(97.49e-12, 100e-12, 2.5, 1.0)
    # 2.5% of 20 ps is 0.5 ps, less than 1 ps
    assert not miss(20.99e-12, 20e-12, 2.5, 1.0)
    assert miss(21.01e-12, 20e-12, 2.5, 1.0)


def test_grid_helpers():
    grid = geometric(5e-12, 1.5e-9, 8)
    assert len(grid) == 8 and grid[0] == pytest.approx(5e-12, abs=0) and grid[-1] == pytest.approx(1.5e-9, abs=0)
    assert grid[1] / grid[0] == pytest.approx(grid[-1] / grid[-2])
    assert midpoints([1.0, 3.0, 7.0]) == [2.0, 5.0]
    assert insert([1.0, 3.0], [2.0, 2.0]) == [1.0, 2.0, 3.0]
    with pytest.raises(ValueError):
        geometric(0.0, 1.0, 8)


def test_max_load_interpolates_on_log_axes():
    loads = [1e-15, 1e-14, 1e-13]
    slews = [1e-11, 1e-10, 1e-9]
    assert load_at_limit(loads, slews, 1e-10) == pytest.approx(1e-14, rel=1e-9, abs=0)
    assert load_at_limit(loads, slews, 3.1623e-10) == pytest.approx(3.1623e-14, rel=1e-3, abs=0)


def test_max_load_just_past_the_limit():
    loads = [1e-15, 2e-15, 4e-15]
    slews = [1.0e-9, 1.4999e-9, 1.5001e-9]
    load = load_at_limit(loads, slews, 1.5e-9)
    # the limit sits half way between the two slews on a log axis, so the load is their geometric mean
    assert 2e-15 < load < 4e-15
    assert load == pytest.approx(2.8284e-15, rel=1e-3, abs=0)


def test_max_load_limits_not_reached_or_passed():
    with pytest.raises(ValueError, match="stays under"):
        load_at_limit([1e-15, 2e-15], [1e-10, 2e-10], 1.5e-9)
    with pytest.raises(ValueError, match="already past"):
        load_at_limit([1e-15, 2e-15], [1.6e-9, 2e-9], 1.5e-9)
    with pytest.raises(ValueError):
        load_at_limit([2e-15, 1e-15], [1e-10, 2e-9], 1.5e-9)


def test_blame_splits_the_curved_axis():
    index = [1.0, 2.0, 3.0, 4.0]
    # curved along index_1 only
    along_1 = [[x * x + y for y in index] for x in index]
    assert blame(index, index, along_1, 1, 1) == (True, False)
    # curved along index_2 only, the same table transposed
    along_2 = [[x + y * y for y in index] for x in index]
    assert blame(index, index, along_2, 1, 1) == (False, True)
    # equal curvature splits both
    both = [[x * x + y * y for y in index] for x in index]
    assert blame(index, index, both, 1, 1) == (True, True)
    # a plane has no curvature, so both are split
    plane = [[x + 2 * y for y in index] for x in index]
    assert blame(index, index, plane, 1, 1) == (True, True)


def test_blame_in_last_interval():
    index = [1.0, 2.0, 4.0]
    values = [[x * x * x + y for y in index] for x in index]
    assert blame(index, index, values, 1, 1) == (True, False)


def test_slowest_states_in_both_orders():
    # state 0 is slowest in the first quantity, state 2 in the second, state 1 never
    measured = {0: [5.0, 1.0], 1: [4.0, 2.0], 2: [3.0, 3.0]}
    assert slowest_states(measured) == [0, 2]
    assert slowest_states(dict(reversed(list(measured.items())))) == [0, 2]
    assert slowest_states({0: [1.0, 1.0], 1: [2.0, 2.0]}) == [1]
    assert slowest_states({1: [2.0, 2.0], 0: [1.0, 1.0]}) == [1]


def test_slowest_states_garbled():
    with pytest.raises(ValueError):
        slowest_states({})
    with pytest.raises(ValueError):
        slowest_states({0: [1.0], 1: [1.0, 2.0]})


@pytest.mark.parametrize("index, new", [
    ([1.0, 2.0], [1.0 + 0.98e-9]),
    ([1.0 + 0.98e-9, 2.0], [1.0]),
    ([1.0, 2.0], [1.0 - 0.98e-9]),
    ([1.0 - 0.98e-9, 2.0], [1.0]),
    ([2.0], [1.0, 1.0 + 0.98e-9]),
])
def test_insert_too_close(index, new):
    with pytest.raises(ValueError, match="too close"):
        insert(index, new)


@pytest.mark.parametrize("index, new", [
    ([1.0, 2.0], [1.0 + 1.02e-9]),
    ([1.0 + 1.02e-9, 2.0], [1.0]),
    ([1.0, 2.0], [1.0 - 1.02e-9]),
    ([1.0 - 1.02e-9, 2.0], [1.0]),
    ([2.0], [1.0, 1.0 + 1.02e-9]),
])
def test_insert_just_far_enough(index, new):
    assert insert(index, new) == sorted(index + new)


def test_slowest_states_within_the_margin():
    # state 1 leads by 0.05% at the first place and state 2 by 0.2% at the second
    measured = {0: [100.0, 100.0], 1: [100.05, 99.0], 2: [99.0, 100.2]}
    assert slowest_states(measured) == [1, 2]
    # state 0 comes within the margin where state 1 leads, but the slower of the two is kept
    assert slowest_states(measured, 0.1) == [1, 2]
    assert slowest_states(dict(reversed(list(measured.items()))), 0.1) == [1, 2]
    # state 0 within the margin at both places stands for both others
    assert slowest_states({0: [100.0, 100.0], 1: [100.05, 99.0], 2: [99.0, 100.08]}, 0.1) == [0]
    # just past the margin both leaders stay
    assert slowest_states({0: [100.0, 100.2], 1: [100.11, 99.0]}, 0.1) == [0, 1]
    assert slowest_states({1: [100.11, 99.0], 0: [100.0, 100.2]}, 0.1) == [0, 1]


def test_slowest_states_margin_in_picoseconds():
    # 0.04 ps apart at 10 ps is 0.4%, inside a 0.05 ps margin
    ps = 1e-12
    measured = {0: [10.0 * ps, 20.0 * ps], 1: [10.04 * ps, 19.0 * ps]}
    assert slowest_states(measured, 0.1, 0.05) == [0]
    assert slowest_states({0: [10.0 * ps, 20.0 * ps], 1: [10.06 * ps, 19.0 * ps]}, 0.1, 0.05) == [0, 1]


def test_slowest_states_negative_margin_fails():
    with pytest.raises(ValueError):
        slowest_states({0: [1.0]}, -0.1)


@pytest.mark.parametrize("index, new", [
    ([1.0, 2.0], [math.nan]),
    ([1.0, math.nan], [2.0]),
    ([1.0, 2.0], [math.inf]),
    ([-math.inf, 2.0], [1.0]),
])
def test_insert_refuses_a_value_that_is_not_finite(index, new):
    with pytest.raises(ValueError, match=r"index value (nan|inf|-inf) is not finite"):
        insert(index, new)
