"""The clean-edge rule of the bench and its load count."""

import pytest

from ixcor.nldm.bench import Bench, Event, check_clean
from ixcor.spice.session import SpiceError

RISE = Event("A", "fall", "Y", "rise", 1e-10, 5e-9)
FALL = Event("A", "rise", "Y", "fall", 1e-10, 5e-9)


def test_clean_edges_pass():
    check_clean(RISE, 0, 0.0, 1.8, 1.8)
    check_clean(FALL, 0, 1.8, 0.0, 1.8)


# 1% of 1.8 V is 18 mV

def test_just_inside_one_percent_passes():
    check_clean(RISE, 0, 0.0179, 1.7821, 1.8)
    check_clean(FALL, 0, 1.7821, 0.0179, 1.8)


@pytest.mark.parametrize("event, before, after, where", [
    (RISE, 0.0181, 1.8, "before"),
    (RISE, 0.0, 1.7819, "window"),
    (FALL, 1.7819, 0.0, "before"),
    (FALL, 1.8, 0.0181, "window"),
])
def test_just_past_one_percent_fails(event, before, after, where):
    with pytest.raises(SpiceError, match=where):
        check_clean(event, 0, before, after, 1.8)


def test_wrong_direction_fails():
    with pytest.raises(SpiceError):
        check_clean(RISE, 0, 1.8, 0.0, 1.8)


def test_load_count_limits():
    bench = Bench(runners={1: None, 2: None, 4: None, 8: None}, header=None, vdd=1.8, outputs=["Y"],
                  idle_load=0.5e-15, max_step=200e-12)
    with pytest.raises(ValueError):
        bench.transient({}, [], [], 1e-9)
    with pytest.raises(ValueError):
        bench.transient({}, [1e-15] * 9, [], 1e-9)


@pytest.mark.parametrize("count, copies", [(1, 1), (2, 2), (3, 4), (4, 4), (5, 8), (8, 8)])
def test_smallest_bench_that_holds_the_row(count, copies):
    bench = Bench(runners={8: None, 1: None, 4: None, 2: None}, header=None, vdd=1.8, outputs=["Y"],
                  idle_load=0.5e-15, max_step=200e-12)
    assert bench.copies(count) == copies
