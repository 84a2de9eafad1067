"""The path correlation report and the gate, on hand-made paths."""

import math
import re
from types import SimpleNamespace

import pytest

from ixcor.path.correlate import Correlated, Gate, gate
from ixcor.path.model import PathError, Stage, TimedPath
from ixcor.path.simulate import Crossing, DeckResult
from ixcor.reports.paths import distinct_stage_errors, histogram, histogram_png, render, stage_errors

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
PS = 1e-12
EDGES = ("rise", "fall")
REASON = "stage 2 (u2 A->Y) has no side state for a positive_unate arc"


def timed(name: str, arrivals: list[float], required: float | None = None, offset: float = 0.0) -> TimedPath:
    """A path from name_reg/CLK through one inverter a stage, arrivals in ps at each stage output."""
    launch = f"{name}_reg"
    stages = [Stage(launch, "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", "rise", "rise", offset, 100 * PS,
                    offset + arrivals[0] * PS, 60 * PS, 2e-15)]
    for index, arrival in enumerate(arrivals[1:], start=1):
        before = stages[-1]
        stages.append(Stage(f"{name}_u{index}", "sky130_fd_sc_hd__inv_1", "A", "Y", before.output_edge,
                            EDGES[index % 2], before.arrival, before.slew, offset + arrival * PS, 60 * PS, 2e-15))
    slack = None if required is None else required - stages[-1].arrival
    return TimedPath(launch, "capture_reg", "D", stages[-1].output_edge, tuple(stages), stages[-1].arrival,
                     required, slack)


def result(name: str, spice: list[float], ours: list[float], shipped: list[float], corner: str = TT,
           required: float | None = 1.5e-9, relaxed=(), offset: float = 0.0) -> Correlated:
    shipped_path = timed(name, shipped, required, offset)
    ours_path = timed(name, ours, offset=offset)
    crossings = [Crossing(f"{name}_n{index}", stage.output_edge, arrival * PS, 60 * PS)
                 for index, (stage, arrival) in enumerate(zip(shipped_path.stages, spice))]
    deck = DeckResult(shipped_path.name, crossings, 0.0312, f"{name}_side", 186, 2.5)
    sensitisation = SimpleNamespace(unsensitisable=False, reason="", relaxed=list(relaxed),
                                    side_states=[{} for _ in spice])
    return Correlated(corner, shipped_path, ours_path, sensitisation, deck)


def unsensitisable(name: str, corner: str = TT) -> Correlated:
    path = timed(name, [300, 450, 600], 1.5e-9)
    sensitisation = SimpleNamespace(unsensitisable=True, reason=REASON, relaxed=[], side_states=[])
    return Correlated(corner, path, None, sensitisation, None)


def scaled(name: str, error: float, corner: str = TT) -> Correlated:
    """A path whose whole-path arrival with ixcor's Liberty is error percent from ngspice's 400 ps."""
    last = 400 * (1 + error / 100)
    return result(name, [100, 250, 400], [110, 240, last], [90, 260, 380], corner)


def context(**changes) -> dict:
    values = {"command": "ixcor path --corners tt_025C_1v80,ss_100C_1v60", "commit": "abc1234", "date": "2026-12-21",
              "corners": [TT, SS], "path_set": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1",
                                                "sky130_fd_sc_hd__xor2_1"],
              "cells": {"sky130_fd_sc_hd__inv_1": 12, "sky130_fd_sc_hd__dfxtp_1": 24},
              "design": "designs/mac.v", "sdc": "designs/mac.sdc", "cpu_seconds": 25.0, "paths_asked": 6,
              "considered": 40, "per_endpoint": 3,
              "choice": {TT: {"listed": 40, "not_chosen": 2, "chosen": 6}, SS: {"listed": 40, "not_chosen": 0,
                                                                                "chosen": 6}}}
    values.update(changes)
    return values


def counts(lines: list[str]) -> dict[str, int]:
    found = {}
    for line in lines:
        match = re.match(r"^\s*(.+ %)\s+(\d+)(?:\s+(#+))?$", line)
        assert match, line
        found[match.group(1)] = int(match.group(2))
    return found


# errors

def test_whole_path_and_stage_errors_against_a_hand_calculation():
    path = result("a", [100, 250, 400], [110, 240, 420], [90, 260, 380])

    # (420 - 400) / 400 and (380 - 400) / 400
    assert path.error_ours == pytest.approx(5.0, rel=1e-9)
    assert path.error_shipped == pytest.approx(-5.0, rel=1e-9)

    # stage delays 100, 150, 150 ps in ngspice; 110, 130, 180 with ixcor's; 90, 170, 120 with the shipped
    assert stage_errors(path, "ixcor") == pytest.approx([10.0, -40 / 3, 20.0], rel=1e-9)
    assert stage_errors(path, "shipped") == pytest.approx([-10.0, 40 / 3, -20.0], rel=1e-9)


def test_ngspice_slack_against_a_hand_calculation():
    path = result("a", [100, 250, 400], [110, 240, 420], [90, 260, 380], required=1.5e-9)
    assert path.spice_slack == pytest.approx(1.1e-9, rel=1e-9)
    assert path.shipped.slack == pytest.approx(1.12e-9, rel=1e-9)
    assert "| 1.120 | 1.100 |" in render([path], Gate(False, ["FAIL tt_025C_1v80: 1 correlated setup paths"]),
                                         context(corners=[TT]))


def test_launch_stage_delay_runs_from_the_clock_pin():
    path = result("a", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    shifted = result("a", [100, 250, 400], [110, 240, 420], [90, 260, 380], offset=30 * PS)
    assert stage_errors(shifted, "ixcor") == pytest.approx(stage_errors(path, "ixcor"), rel=1e-9)


def test_a_stage_delay_of_zero_or_less_fails():
    for spice in ([100, 100, 400], [100, 90, 400], [0, 250, 400]):
        with pytest.raises(PathError, match="not positive"):
            stage_errors(result("a", spice, [110, 240, 420], [90, 260, 380]), "ixcor")


def test_stage_errors_need_a_deck_a_known_library_and_one_crossing_a_stage():
    with pytest.raises(PathError, match="no deck"):
        stage_errors(unsensitisable("a"), "ixcor")
    with pytest.raises(PathError, match="not one of"):
        stage_errors(result("a", [100, 250, 400], [110, 240, 420], [90, 260, 380]), "kit")
    short = result("a", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    short.deck.crossings.pop()
    with pytest.raises(PathError, match="3 stages and 2 ngspice crossings"):
        stage_errors(short, "shipped")


# histograms

def test_histogram_bin_edges():
    step = math.nextafter
    values = [step(-18.0, -math.inf), -18.0, step(18.0, -math.inf), 18.0, 20.0, -20.0,
              step(-20.0, -math.inf), step(20.0, math.inf), -35.0, 41.0, 0.0]
    found = counts(histogram(values))
    assert len(found) == 22
    assert found["below -20 %"] == 2
    assert found["-20 to -18 %"] == 2
    assert found["-18 to -16 %"] == 1
    assert found["16 to 18 %"] == 1
    assert found["18 to 20 %"] == 2
    assert found["above 20 %"] == 2
    assert found["0 to 2 %"] == 1
    assert sum(found.values()) == len(values)


def test_histogram_bars():
    lines = histogram([1.0] * 80 + [3.0])
    assert lines[11].endswith(" 80  " + "#" * 40)
    assert lines[12].endswith(" 1  #")
    assert lines[0].endswith(" 0")


def test_histogram_fails_on_empty_or_garbled_input():
    with pytest.raises(PathError, match="no errors"):
        histogram([])
    with pytest.raises(PathError, match="cannot be counted"):
        histogram([1.0, math.nan])
    with pytest.raises(PathError, match="whole number of bins"):
        histogram([1.0], width=3.0, span=20.0)
    with pytest.raises(PathError, match="positive and finite"):
        histogram([1.0], width=0.0)


def test_histogram_png(tmp_path):
    path = tmp_path / "build" / "paths.tt.png"
    histogram_png({"ixcor": [1.0, -3.0, 25.0], "shipped": [-12.0, 4.0]}, "Stage delay error at tt", path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(PathError):
        histogram_png({}, "nothing", tmp_path / "empty.png")
    with pytest.raises(PathError):
        histogram_png({"ixcor": []}, "nothing", tmp_path / "empty.png")


# the report

def corner_results(corner: str) -> list[Correlated]:
    short = corner[:2]
    paths = [result(f"{short}{index}", [100, 250, 400], [111, 241, 422 + index], [90, 260, 380], corner,
                    relaxed=[2] if index == 0 else []) for index in range(5)]
    return paths + [unsensitisable(f"{short}x", corner)]


def test_render_holds_every_section():
    results = corner_results(TT) + corner_results(SS)
    verdict = gate(results, [TT, SS])
    assert verdict.passed
    text = render(results, verdict, context(plots={TT: "build/reports/paths.tt_025C_1v80.png"}))

    assert text.startswith("Generated by `ixcor path --corners tt_025C_1v80,ss_100C_1v60` for the design "
                           "`designs/mac.v` with the constraints `designs/mac.sdc`.")
    assert "The gate passed." in text
    for line in verdict.lines:
        assert line in text
    assert "commit abc1234" in text
    assert "10 decks took 25.0 CPU seconds" in text
    assert "`unbuilt:paths:own-slack`" in text
    assert "reported and not gated" in text
    assert "whose combinational cells lack the parasitics of the netlists the shipped tables were made from" in text

    assert "# Path set and netlist" in text
    assert "| sky130_fd_sc_hd__inv_1 | 12 |" in text
    assert "| sky130_fd_sc_hd__xor2_1 | 0 |" in text
    assert "The netlist holds no instance of sky130_fd_sc_hd__xor2_1." in text

    for corner, short in ((TT, "tt"), (SS, "ss")):
        assert f"## {corner}" in text
        not_chosen = 2 if corner == TT else 0
        assert (f"OpenSTA listed 40 paths. 1 path was found unsensitisable, 0 decks glitched, 5 paths were "
                f"correlated (fewer than the 6 asked for), and {not_chosen} paths were not chosen (") in text
        assert f"Every cell of the netlist lies on a correlated path at {corner}." in text
        assert f"| `{short}x_reg/CLK -> capture_reg/D` | rise | 3 | 0.900 | {REASON} |" in text
        for index in range(5):
            assert f"### {corner}, `{short}{index}_reg/CLK -> capture_reg/D`" in text
    assert text.count("| Path | Stages | ngspice (ns) |") == 2
    assert text.count("With ixcor's Liberty, over 15 distinct stages:") == 2
    assert text.count("With the shipped Liberty, over 15 distinct stages:") == 2
    assert text.count("| Pin | Edge | ngspice (ps) |") == 10
    assert "`build/reports/paths.tt_025C_1v80.png` draws both." in text

    # tt0: whole path +5.5 % with ixcor's, -5 % shipped, slack 1.120 and 1.100 ns, stage 2 relaxed
    assert ("| `tt0_reg/CLK -> capture_reg/D` | 3 | 0.400 | 0.422 | +5.50 | 0.380 | -5.00 | 1.120 | 1.100 | 2 "
            "| 3.1 | `tt0_side` | 186 | 2.5 |") in text
    # its last stage: ngspice 400 ps, ixcor 422 ps (+22 ps, +5.5 %), shipped 380 ps (-20 ps, -5 %)
    assert "| `tt0_u2/Y` | rise | 400.0 | 422.0 | +22.00 | +5.50 | 380.0 | -20.00 | -5.00 |" in text
    # ixcor's stage errors of +11 %, -13.33 % and 20.67 % to 23.33 % in the five paths of tt
    block = text.split("With ixcor's Liberty, over 15 distinct stages:")[1].split("```text")[1].split("```")[0]
    found = counts(block.strip().splitlines())
    assert (found["10 to 12 %"], found["-14 to -12 %"], found["above 20 %"]) == (5, 5, 5)


def test_render_shows_a_failed_gate_and_a_corner_with_fewer_paths():
    results = corner_results(TT)[:4] + [unsensitisable("ttx")]
    verdict = gate(results, [TT])
    text = render(results, verdict, context(corners=[TT]))
    assert "The gate failed." in text
    assert "FAIL tt_025C_1v80: 4 correlated setup paths, fewer than 5" in text
    assert "4 paths were correlated (fewer than the 6 asked for)" in text


def test_render_fails_on_missing_or_garbled_input():
    results = corner_results(TT)
    verdict = gate(results, [TT])
    with pytest.raises(PathError, match="lacks sdc"):
        render(results, verdict, {key: value for key, value in context(corners=[TT]).items() if key != "sdc"})
    with pytest.raises(PathError, match="no path results"):
        render([], verdict, context(corners=[TT]))
    with pytest.raises(PathError, match="which the run does not name"):
        render(results, verdict, context(corners=[SS]))
    with pytest.raises(PathError, match="6 paths correlated at"):
        render(results + [scaled("extra", 1.0)], verdict, context(corners=[TT], paths_asked=5))
    with pytest.raises(PathError, match="no choice of paths at"):
        render(results, verdict, context(corners=[TT], choice={}))
    with pytest.raises(PathError, match="no verdict line"):
        render(results, Gate(True, []), context(corners=[TT]))
    with pytest.raises(PathError, match="passed with a failing line"):
        render(results, Gate(True, ["FAIL tt_025C_1v80: 4 correlated setup paths, fewer than 5"]),
               context(corners=[TT]))
    with pytest.raises(PathError, match="failed without a failing line"):
        render(results, Gate(False, ["PASS tt_025C_1v80: 5 correlated setup paths"]), context(corners=[TT]))

    # OpenSTA's arrivals are taken from the launch clock's arrival at CLK, which is ngspice's zero
    late = result("late", [100, 250, 400], [110, 240, 420], [90, 260, 380], offset=30 * PS)
    on_time = result("on_time", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    assert late.error_ours == pytest.approx(on_time.error_ours) == pytest.approx(5.0)
    assert late.spice_slack == pytest.approx(on_time.spice_slack - 30 * PS)
    assert "| `late_u2/Y` | rise | 400.0 | 420.0 | +20.00 | +5.00 |" in render(
        results[:5] + [late], gate(results[:5] + [late], [TT]), context(corners=[TT]))

    # a sensitised path without its deck, and a path timed through other pins with ixcor's Liberty
    lost = result("lost", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    lost.deck = None
    with pytest.raises(PathError, match="sensitised but lacks a deck"):
        render(results[:5] + [lost], verdict, context(corners=[TT]))
    moved = result("moved", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    moved.ours = timed("other", [110, 240, 420])
    with pytest.raises(PathError, match="other pins or edges"):
        render(results[:5] + [moved], verdict, context(corners=[TT]))

    reasonless = unsensitisable("ttx")
    reasonless.sensitisation.reason = " "
    with pytest.raises(PathError, match="no reason given"):
        render(results[:5] + [reasonless], verdict, context(corners=[TT]))


# the gate

def test_gate_a_path_just_past_the_bound_fails_and_just_inside_passes():
    within = [scaled(f"p{index}", 1.0) for index in range(4)]

    past = gate(within + [scaled("edge", 10.01)], [TT])
    assert not past.passed
    assert any(line.startswith("FAIL tt_025C_1v80 edge_reg/CLK -> capture_reg/D: whole-path arrival +10.01%")
               for line in past.lines)

    inside = gate(within + [scaled("edge", 9.99)], [TT])
    assert inside.passed
    assert inside.lines == ["PASS tt_025C_1v80: 5 correlated setup paths, worst +9.99% "
                            "(edge_reg/CLK -> capture_reg/D)"]

    negative = gate(within + [scaled("edge", -10.01)], [TT])
    assert not negative.passed


def test_gate_a_corner_with_four_correlated_paths_fails():
    four = [scaled(f"p{index}", 1.0) for index in range(4)] + [unsensitisable("x")]
    five = [scaled(f"p{index}", 1.0) for index in range(5)]
    verdict = gate(four + [scaled(f"q{index}", 1.0, SS) for index in range(5)], [TT, SS])
    assert not verdict.passed
    assert "FAIL tt_025C_1v80: 4 correlated setup paths, fewer than 5" in verdict.lines
    assert any(line.startswith("PASS ss_100C_1v60: 5") for line in verdict.lines)
    assert gate(five, [TT]).passed
    assert not gate(five, [TT, SS]).passed


@pytest.mark.parametrize("first, second, worst", [(3.0, -7.0, "b"), (-7.0, 3.0, "a"), (7.0, -3.0, "a"),
                                                  (-3.0, 7.0, "b")])
def test_gate_names_the_worst_path_in_both_orders(first, second, worst):
    others = [scaled(f"p{index}", 1.0) for index in range(3)]
    pair = [scaled("a", first), scaled("b", second)]
    error = first if worst == "a" else second
    for ordered in (others + pair, list(reversed(pair)) + others):
        verdict = gate(ordered, [TT])
        assert verdict.passed
        assert verdict.lines == [f"PASS tt_025C_1v80: 5 correlated setup paths, worst {error:+.2f}% "
                                 f"({worst}_reg/CLK -> capture_reg/D)"]


def test_a_stage_that_two_paths_share_is_counted_once():
    first = result("p", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    second = result("p", [100, 250, 420], [110, 240, 400], [90, 260, 380])
    # the two paths share every stage, so only the first path's errors are counted
    assert distinct_stage_errors([first, second], "ixcor") == stage_errors(first, "ixcor")
    assert distinct_stage_errors([second, first], "ixcor") == stage_errors(second, "ixcor")
    other = result("q", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    assert len(distinct_stage_errors([first, other], "shipped")) == 6


def test_a_glitched_deck_is_listed_and_not_gated():
    glitched = result("g", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    glitched.deck = None
    glitched.glitch = "g_reg/CLK -> capture_reg/D: side input s moves 52.0% of the supply"
    results = corner_results(TT) + [glitched]
    verdict = gate(results, [TT])
    assert verdict.lines[0].startswith("PASS tt_025C_1v80: 5 correlated setup paths")
    text = render(results, verdict, context(corners=[TT]))
    assert "1 path was found unsensitisable, 1 deck glitched, 5 paths were correlated" in text
    assert f"| `g_reg/CLK -> capture_reg/D` | rise | 3 | {glitched.glitch} |" in text
    both = result("h", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    both.glitch = "a reason"
    with pytest.raises(PathError, match="both a deck and a glitch"):
        render(corner_results(TT) + [both], verdict, context(corners=[TT]))


def test_a_path_chosen_for_a_cell_is_named_and_counted_apart():
    results = corner_results(TT)
    extra = result("c", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    extra.cover = "sky130_fd_sc_hd__inv_1"
    choice = {TT: {"listed": 40, "not_chosen": 2, "chosen": 6,
                   "covers": {"sky130_fd_sc_hd__inv_1": extra.shipped.name, "sky130_fd_sc_hd__or2_1": None}}}
    text = render(results + [extra], gate(results + [extra], [TT]), context(corners=[TT], paths_asked=5,
                                                                             choice=choice))
    assert ("was correlated too: sky130_fd_sc_hd__inv_1 (`c_reg/CLK -> capture_reg/D`), sky130_fd_sc_hd__or2_1 "
            "(no path found).") in text
    # the path chosen for a cell does not count against the paths asked for, and another one does
    with pytest.raises(PathError, match="6 paths correlated at"):
        extra.cover = None
        render(results + [extra], gate(results + [extra], [TT]), context(corners=[TT], paths_asked=5, choice=choice))


def test_a_cell_of_the_netlist_that_no_path_crosses_is_named():
    results = corner_results(TT)
    cells = {"sky130_fd_sc_hd__inv_1": 12, "sky130_fd_sc_hd__dfxtp_1": 24, "sky130_fd_sc_hd__xor2_1": 3}
    text = render(results, gate(results, [TT]), context(corners=[TT], cells=cells))
    assert ("No correlated path at tt_025C_1v80 runs through sky130_fd_sc_hd__xor2_1, so the gate does not judge "
            "its tables there.") in text
