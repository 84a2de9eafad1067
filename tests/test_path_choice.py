"""The choice of paths to correlate: in slack order, one an endpoint, unsensitisable paths kept."""

from types import SimpleNamespace

import pytest

from ixcor.path.model import Stage, TimedPath
from ixcor.path.run import choose


def path(launch: str, capture: str, slack: float) -> TimedPath:
    stage = Stage(launch, "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", "rise", "rise", 0.0, 1e-10, 3e-10, 5e-11, 2e-15)
    return TimedPath(launch, capture, "D", "rise", (stage,), 3e-10, 1e-9, slack)


def sensitised_unless(blocked: set[str]):
    def sensitised(timed):
        return SimpleNamespace(unsensitisable=timed.launch in blocked, reason="no side state")
    return sensitised


def names(paths):
    return [f"{timed.launch}>{timed.capture}" for timed in paths]


def test_worst_sensitisable_path_of_each_endpoint():
    listed = [path("a", "x", 0.1), path("b", "x", 0.2), path("c", "x", 0.3), path("d", "y", 0.4),
              path("e", "z", 0.5)]
    chosen, unsensitisable, passed_over = choose(listed, sensitised_unless({"a"}), 3)
    assert names(chosen) == ["b>x", "d>y", "e>z"]
    assert names(path for path, _ in unsensitisable) == ["a>x"]
    assert names(passed_over) == ["c>x"]


@pytest.mark.parametrize("blocked, expected", [({"a"}, ["b>x"]), ({"b"}, ["a>x"])])
def test_unequal_paths_to_one_endpoint_in_both_orders(blocked, expected):
    listed = [path("a", "x", 0.1), path("b", "x", 0.2)]
    chosen, unsensitisable, _ = choose(listed, sensitised_unless(blocked), 2)
    assert names(chosen) == expected
    assert len(unsensitisable) == (1 if "a" in blocked else 0)


def test_choice_ends_at_the_count_and_lists_nothing_after_it():
    listed = [path("a", "x", 0.1), path("b", "y", 0.2), path("c", "z", 0.3)]
    seen = []

    def sensitised(timed):
        seen.append(timed.launch)
        return SimpleNamespace(unsensitisable=False, reason="")

    chosen, unsensitisable, passed_over = choose(listed, sensitised, 2)
    assert names(chosen) == ["a>x", "b>y"] and seen == ["a", "b"]
    assert not unsensitisable and not passed_over


def test_no_sensitisable_path_chooses_none():
    listed = [path("a", "x", 0.1), path("b", "y", 0.2)]
    chosen, unsensitisable, _ = choose(listed, sensitised_unless({"a", "b"}), 5)
    assert chosen == [] and len(unsensitisable) == 2
