"""The choice of paths to correlate: in slack order, one an endpoint, unsensitisable paths kept."""

from types import SimpleNamespace

import pytest

from ixcor.cli import path_progress
from ixcor.path.model import Stage, TimedPath
from ixcor.path.run import DeckJob, Failure, Glitch, choose, first_sensitisable, unsensitisable_results
from ixcor.spice.pool import JobEnd


def path(launch: str, capture: str, slack: float, kind: str = "setup") -> TimedPath:
    stage = Stage(launch, "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", "rise", "rise", 0.0, 1e-10, 3e-10, 5e-11, 2e-15)
    return TimedPath(launch, capture, "D", "rise", (stage,), 3e-10, 1e-9, slack, kind)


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


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_unsensitisable_paths_are_listed_in_order_of_slack(kind):
    """choose() skips a path whose launch register is taken in its first pass without sensitising it, so a worse
    path can be met after a better one; the list is in order of slack whatever the order met."""
    listed = [path("a", "x", 0.10e-9, kind), path("a", "y", 0.20e-9, kind), path("b", "z", 0.30e-9, kind),
              path("c", "w", 0.40e-9, kind)]
    blocked = {id(listed[1]), id(listed[2])}
    met, found = [], {}

    def sensitised(timed):
        key = (timed.kind, tuple(timed.pins))
        if key not in found:
            found[key] = SimpleNamespace(unsensitisable=id(timed) in blocked, reason="no side state")
            met.append(timed)
        return found[key]

    chosen, _, _ = choose(listed, sensitised, 8)
    assert names(chosen) == ["a>x", "c>w"]
    assert names(met) == ["a>x", "b>z", "c>w", "a>y"]
    for order in (met, met[::-1]):
        dropped = unsensitisable_results("tt_025C_1v80", kind, order, found)
        assert [result.shipped.slack for result in dropped] == [0.20e-9, 0.30e-9]


def test_unsensitisable_paths_of_the_other_kind_are_not_listed():
    setup, hold = path("a", "x", 0.1e-9), path("a", "x", 0.2e-9, "hold")
    found = {(timed.kind, tuple(timed.pins)): SimpleNamespace(unsensitisable=True, reason="none")
             for timed in (setup, hold)}
    assert [result.shipped for result in unsensitisable_results("tt_025C_1v80", "hold", [setup, hold], found)] \
        == [hold]


@pytest.mark.parametrize("deck_kind, words", [("full", "fails its path in the gate"),
                                              ("reduced", "another path takes its place")])
def test_progress_of_a_glitched_deck(capsys, deck_kind, words):
    deck = SimpleNamespace(path=path("r_l", "r_c", 1e-9, "hold"), kind=deck_kind)
    job = DeckJob("tt_025C_1v80", 0, deck, None, 1.8, [], None, 1e-11)
    path_progress(JobEnd(job, Glitch("r_l/CLK -> r_c/D: side input s moves 12.0% of the supply"), None, 1, 2))
    line = capsys.readouterr().out
    assert f"{deck_kind} deck" in line and words in line


@pytest.mark.parametrize("deck_kind", ["extracted-combined", "extracted-original"])
def test_progress_of_an_extracted_deck_that_gave_no_figure(capsys, deck_kind):
    """No other path takes the place of an extracted deck's path, and the reason is printed; the path is numbered
    by its place among the corner's paths, not by its place in the batch."""
    deck = SimpleNamespace(path=path("r_l", "r_c", 1e-9), kind=deck_kind)
    job = DeckJob("ff_n40C_1v95", 9, deck, None, 1.95, [], None, 1e-11, 2)
    path_progress(JobEnd(job, Failure("r_l/CLK -> r_c/D: held register h is at 0.9 V at the launch edge"), None,
                         10, 12))
    line = capsys.readouterr().out
    assert line.startswith(f"ff_n40C_1v95 setup path 2 (r_l/CLK -> r_c/D), {deck_kind} deck: gave no figure")
    assert "held register h is at 0.9 V" in line and "another path" not in line
