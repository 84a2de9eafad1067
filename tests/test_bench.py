"""The clean-edge rule of the bench and its load count."""

import pytest

from ixcor.nldm.bench import Bench, Event, check_clean
from ixcor.spice.session import SpiceError

RISE = Event("A", "fall", "Y", "rise", 1e-10, 5e-9)
FALL = Event("A", "rise", "Y", "fall", 1e-10, 5e-9)


def test_clean_edges_pass():
    check_clean(RISE, 0, 0.0, 1.8, 1.8)
    check_clean(FALL, 0, 1.8, 0.0, 1.8)
    check_clean(RISE, 0, 0.179, 1.621, 1.8)


def test_just_past_ten_percent_fails():
    with pytest.raises(SpiceError, match="before"):
        check_clean(RISE, 0, 0.181, 1.8, 1.8)
    with pytest.raises(SpiceError):
        check_clean(RISE, 0, 0.0, 1.619, 1.8)
    with pytest.raises(SpiceError):
        check_clean(FALL, 0, 1.619, 0.0, 1.8)
    with pytest.raises(SpiceError):
        check_clean(FALL, 0, 1.8, 0.181, 1.8)


def test_wrong_direction_fails():
    with pytest.raises(SpiceError):
        check_clean(RISE, 0, 1.8, 0.0, 1.8)


def test_load_count_limits():
    bench = Bench(runner=None, header=None, vdd=1.8, slots=8, outputs=["Y"])
    with pytest.raises(ValueError):
        bench.transient({}, [], [], 1e-9)
    with pytest.raises(ValueError):
        bench.transient({}, [1e-15] * 9, [], 1e-9)
