"""The choice of paths to correlate: in slack order, one an endpoint, unsensitisable paths kept."""

from types import SimpleNamespace

import pytest

from ixcor.path.model import Stage, TimedPath
from ixcor.path.run import choose, first_sensitisable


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
    chosen, unsensitisable, not_chosen = choose(listed, sensitised_unless({"a"}), 3)
    assert names(chosen) == ["b>x", "d>y", "e>z"]
    assert names(path for path, _ in unsensitisable) == ["a>x"]
    assert names(not_chosen) == ["c>x"]


def test_new_launch_registers_first_then_the_rest():
    listed = [path("a", "x", 0.1), path("a", "y", 0.2), path("b", "z", 0.3), path("a", "w", 0.4)]
    assert names(choose(listed, sensitised_unless(set()), 2)[0]) == ["a>x", "b>z"]
    chosen, _, not_chosen = choose(listed, sensitised_unless(set()), 3)
    assert names(chosen) == ["a>x", "a>y", "b>z"]
    assert names(not_chosen) == ["a>w"]


def test_each_path_is_sensitised_once():
    listed = [path("a", "x", 0.1), path("a", "y", 0.2), path("b", "z", 0.3)]
    seen = []

    def sensitised(timed):
        seen.append(names([timed])[0])
        return SimpleNamespace(unsensitisable=timed.capture == "y", reason="no side state")

    chosen, unsensitisable, _ = choose(listed, sensitised, 3)
    assert names(chosen) == ["a>x", "b>z"]
    assert names(path for path, _ in unsensitisable) == ["a>y"]
    assert sorted(seen) == ["a>x", "a>y", "b>z"]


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

    chosen, unsensitisable, not_chosen = choose(listed, sensitised, 2)
    assert names(chosen) == ["a>x", "b>y"] and seen == ["a", "b"]
    assert not unsensitisable and names(not_chosen) == ["c>z"]


def test_no_sensitisable_path_chooses_none():
    listed = [path("a", "x", 0.1), path("b", "y", 0.2)]
    chosen, unsensitisable, _ = choose(listed, sensitised_unless({"a", "b"}), 5)
    assert chosen == [] and len(unsensitisable) == 2


def stage_path(launch: str, capture: str, slack: float, cell: str) -> TimedPath:
    first = path(launch, capture, slack).stages[0]
    stage = Stage(f"{launch}_u", cell, "A", "Y", "rise", "fall", 3e-10, 5e-11, 4e-10, 5e-11, 2e-15)
    return TimedPath(launch, capture, "D", "fall", (first, stage), 4e-10, 1e-9, slack)


@pytest.mark.parametrize("blocked, expected", [({"a"}, "b>y"), ({"b"}, "a>x"), ({"a", "b"}, None)])
def test_first_sensitisable_path_through_a_cell(blocked, expected):
    listed = [stage_path("a", "x", 0.1, "inv_1"), stage_path("b", "y", 0.2, "inv_1")]
    found = first_sensitisable(listed, sensitised_unless(blocked), [])
    assert (names([found])[0] if found else None) == expected


def test_first_sensitisable_path_skips_one_already_run():
    listed = [stage_path("a", "x", 0.1, "inv_1"), stage_path("b", "y", 0.2, "inv_1")]
    done = [stage_path("a", "x", 0.1, "inv_1")]
    assert names([first_sensitisable(listed, sensitised_unless(set()), done)]) == ["b>y"]
