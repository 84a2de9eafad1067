"""The path correlation report and the gate, on paths written for the tests."""

import math
import re
from dataclasses import replace
from types import SimpleNamespace

import pytest

from ixcor.path.correlate import Correlated, Gate, gate
from ixcor.path.deck import COMBINED, ORIGINAL
from ixcor.path.model import PathError, Stage, TimedPath
from ixcor.path.sdf import SdfCheck
from ixcor.path.simulate import Crossing, DeckResult
from ixcor.reports.paths import (distinct_stage_errors, histogram, histogram_columns, histogram_png, render,
                                 shipped_histogram_png, shipped_plot_name, shipped_stage_errors, stage_errors)

TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
PS = 1e-12
EDGES = ("rise", "fall")
REASON = "stage 2 (u2 A->Y) has no side state for a positive_unate arc"


def timed(name: str, arrivals: list[float], required: float | None = None, offset: float = 0.0,
          kind: str = "setup") -> TimedPath:
    """A path from name_reg/CLK through one inverter a stage, arrivals in ps at each stage output."""
    launch = f"{name}_reg"
    stages = [Stage(launch, "sky130_fd_sc_hd__dfxtp_1", "CLK", "Q", "rise", "rise", offset, 100 * PS,
                    offset + arrivals[0] * PS, 60 * PS, 2e-15)]
    for index, arrival in enumerate(arrivals[1:], start=1):
        before = stages[-1]
        stages.append(Stage(f"{name}_u{index}", "sky130_fd_sc_hd__inv_1", "A", "Y", before.output_edge,
                            EDGES[index % 2], before.arrival, before.slew, offset + arrival * PS, 60 * PS, 2e-15))
    slack = None
    if required is not None:
        slack = required - stages[-1].arrival if kind == "setup" else stages[-1].arrival - required
    return TimedPath(launch, "capture_reg", "D", stages[-1].output_edge, tuple(stages), stages[-1].arrival,
                     required, slack, kind)


def deck_result(path: TimedPath, name: str, arrivals: list[float], kind: str = "reduced",
                stepping: tuple = ()) -> DeckResult:
    """A deck that crossed at arrivals (ps) on the path's nets."""
    crossings = [Crossing(f"{name}_n{index}", stage.output_edge, arrival * PS, 60 * PS)
                 for index, (stage, arrival) in enumerate(zip(path.stages, arrivals))]
    return DeckResult(path.name, crossings, 0.0312, f"{name}_side", 186, 2.5, kind=kind, stepping=stepping)


def result(name: str, spice: list[float], ours: list[float] | None, shipped: list[float], corner: str = TT,
           required: float | None = 1.5e-9, relaxed=(), offset: float = 0.0, kind: str = "setup",
           combined: list[float] | None = None, original: list[float] | None = None) -> Correlated:
    """A correlated path whose reduced deck crossed at spice (ps) and whose extracted decks crossed at combined
    and original (spice where not given). Without ours it is a path of a corner of the shipped Liberty's
    evidence alone."""
    shipped_path = timed(name, shipped, required, offset, kind)
    ours_path = None if ours is None else timed(name, ours, offset=offset, kind=kind)
    deck = deck_result(shipped_path, name, spice)
    sensitisation = SimpleNamespace(unsensitisable=False, reason="", relaxed=list(relaxed),
                                    side_states=[{} for _ in spice])
    evidence = {COMBINED: deck_result(shipped_path, name, spice if combined is None else combined, COMBINED),
                ORIGINAL: deck_result(shipped_path, name, spice if original is None else original, ORIGINAL)}
    return Correlated(corner, shipped_path, ours_path, sensitisation, deck, evidence=evidence,
                      side_order=[[]] + [[{}] for _ in spice[1:]], gated=ours is not None)


def hold(name: str, spice: list[float], ours: list[float], shipped: list[float], corner: str = TT,
         required: float | None = -25 * PS) -> Correlated:
    return result(name, spice, ours, shipped, corner, required, kind="hold")


def unsensitisable(name: str, corner: str = TT, kind: str = "setup") -> Correlated:
    path = timed(name, [300, 450, 600], 1.5e-9, kind=kind)
    sensitisation = SimpleNamespace(unsensitisable=True, reason=REASON, relaxed=[], side_states=[])
    return Correlated(corner, path, None, sensitisation, None)


def scaled(name: str, error: float, corner: str = TT) -> Correlated:
    """A setup path whose whole-path arrival with ixcor's Liberty is error percent from ngspice's 400 ps."""
    last = 400 * (1 + error / 100)
    return result(name, [100, 250, 400], [110, 240, last], [90, 260, 380], corner)


def scaled_hold(name: str, error: float, corner: str = TT) -> Correlated:
    """A hold path whose whole-path arrival with ixcor's Liberty is error percent from ngspice's 360 ps."""
    last = 360 * (1 + error / 100)
    return hold(name, [300, 360], [310, last], [290, 350], corner)


def with_full(path: Correlated, arrivals: list[float], devices: int = 2400, cpu_seconds: float = 40.0,
              cached: bool = False, replaced: list | None = None) -> Correlated:
    """The path with a full-netlist deck that crossed at arrivals (ps), on the reduced deck's nets."""
    crossings = [Crossing(crossing.net, crossing.edge, arrival * PS, 60 * PS)
                 for crossing, arrival in zip(path.deck.crossings, arrivals)]
    path.full = DeckResult(path.deck.path, crossings, 0.0104, None, devices, 0.0 if cached else cpu_seconds,
                           cached, "full")
    path.replaced = replaced if replaced is not None else [[] for _ in path.shipped.stages]
    return path


def choices(corners=(TT, SS), not_chosen: int = 2) -> dict:
    return {corner: {kind: {"listed": 40, "chosen": 5, "rounds": 1, "not_chosen": not_chosen, "covers": {}}
                     for kind in ("setup", "hold")} for corner in corners}


def sdf_check(corner: str, difference: float = 0.0, annotated: int = 412, arcs: int = 412,
              mismatched: int = 0) -> SdfCheck:
    """A round trip whose annotated arrival is difference (s) from the Liberty's 2.222 ns, of whose 4000 compared
    values mismatched differ."""
    return SdfCheck(corner, f"build/paths/{corner}/sdf/ixcor.sdf", "_508_/CLK -> _525_/D", 2.222e-9,
                    2.222e-9 + difference, annotated, arcs, mismatched=mismatched, compared=4000)


def context(**changes) -> dict:
    """The context of a run; the shipped Liberty's corners, the choice and the SDF checks follow the gated corners
    where they are not given."""
    values = {"command": "ixcor path --corners tt_025C_1v80,ss_100C_1v60", "commit": "abc1234", "date": "2026-12-21",
              "corners": [TT, SS], "path_set": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1",
                                                "sky130_fd_sc_hd__xor2_1"],
              "cells": {"sky130_fd_sc_hd__inv_1": 12, "sky130_fd_sc_hd__dfxtp_1": 24},
              "design": "designs/mac.v", "sdc": "designs/mac.sdc", "paths_asked": 6,
              "considered": 40, "per_endpoint": 3, "full": 2, "shipped_when": set()}
    values.update(changes)
    values.setdefault("shipped_corners", list(values["corners"]))
    values.setdefault("choice", choices(values["shipped_corners"]))
    values.setdefault("sdf", [sdf_check(corner) for corner in values["corners"]])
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
    assert path.spice_slack == pytest.approx(1.1e-9, rel=0, abs=1e-16)
    assert path.shipped.slack == pytest.approx(1.12e-9, rel=0, abs=1e-16)

    # a hold path's slack is its arrival less the required time: 350 - (-25) = 375 ps with OpenSTA's arrival
    # and 360 + 25 = 385 ps with ngspice's
    late = hold("h", [300, 360], [310, 370], [290, 350], required=-25 * PS)
    assert late.shipped.slack == pytest.approx(375 * PS, rel=0, abs=1e-16)
    text = render([path, late], Gate(False, ["FAIL tt_025C_1v80: 1 correlated setup paths"]), context(corners=[TT]))
    assert "| 1.120 | 1.100 |" in text
    assert "| 0.375 | 0.385 |" in text


def test_correlated_gives_a_hold_path_its_ngspice_slack():
    late = hold("h", [300, 360], [310, 370], [290, 350], required=-25 * PS)
    assert late.spice_slack == pytest.approx(385 * PS, rel=0, abs=1e-16)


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

def setups(corner: str) -> list[Correlated]:
    short = corner[:2]
    return [result(f"{short}{index}", [100, 250, 400], [111, 241, 422 + index], [90, 260, 380], corner,
                   relaxed=[2] if index == 0 else []) for index in range(5)]


def holds(corner: str) -> list[Correlated]:
    short = corner[:2]
    return [hold(f"{short}h{index}", [300, 360], [306, 370 + index], [290, 350], corner) for index in range(5)]


def corner_results(corner: str) -> list[Correlated]:
    short = corner[:2]
    return (setups(corner) + [unsensitisable(f"{short}x", corner)] + holds(corner)
            + [unsensitisable(f"{short}y", corner, "hold")])


def test_render_holds_every_section():
    results = corner_results(TT) + corner_results(SS)
    # full decks: tt0 at 100, 248 and 395 ps; ssh0 at 298 and 357 ps, from the cache
    with_full(results[0], [100, 248, 395])
    with_full(results[12 + 6], [298, 357], cached=True)
    verdict = gate(results, [TT, SS])
    assert verdict.passed
    plot = "build/reports/paths.tt_025C_1v80.setup.png"
    text = render(results, verdict, context(full=1, plots={(TT, "setup"): plot}))

    assert text.startswith("Generated by `ixcor path --corners tt_025C_1v80,ss_100C_1v60` for the design "
                           "`designs/mac.v` with the constraints `designs/mac.sdc`.")
    assert "The gate passed." in text
    assert len(verdict.lines) == 4
    for line in verdict.lines:
        assert line in text
    assert "commit abc1234" in text
    assert "the 40 worst setup paths (its max paths) and the 40 worst hold paths (its min paths, from " \
           "`report_checks -path_delay min`) between registers with the kit's shipped Liberty" in text
    assert ("measured from the launch clock's threshold crossing at the register's CLK pin, in the deck and in "
            "OpenSTA alike, so a hold path's arrival is short and mostly the launch register's CLK to Q.") in text
    assert "needs at least 5 correlated paths of each kind at each gated corner" in text
    assert "ixcor's registers have neither setup nor hold time yet" in text
    # twenty reduced decks of 2.5 CPU seconds, and two full decks of which one came from the cache
    assert "The 20 reduced decks took 50.0 CPU seconds of ngspice in all." in text
    assert "The 40 extracted decks took 100.0 CPU seconds of ngspice in all." in text
    assert ("The 2 full-netlist decks took 40.0 CPU seconds of ngspice in all, and the values of 1 of them came "
            "from the cache.") in text
    assert "Each correlated path was also timed again pin for pin with ixcor's Liberty." in text
    assert "`unbuilt:paths:own-slack`" in text
    assert "reported and not gated" in text
    assert "unbuilt:paths:shipped-extracted" not in text
    assert "against the two decks of extracted cells" in text
    assert "from the kit's plain netlists for the combinational cells and the Magic netlists for the registers" in text

    assert "# Path set and netlist" in text
    assert "| sky130_fd_sc_hd__inv_1 | 12 |" in text
    assert "| sky130_fd_sc_hd__xor2_1 | 0 |" in text
    assert "The netlist holds no instance of sky130_fd_sc_hd__xor2_1." in text

    paths, full = text.split("# Reduced deck against the full netlist")
    for corner, short in ((TT, "tt"), (SS, "ss")):
        assert f"## {corner}" in paths
        assert paths.index(f"### Setup paths at {corner}") < paths.index(f"### Hold paths at {corner}")
        not_chosen = 2
        for kind in ("setup", "hold"):
            assert (f"OpenSTA listed 40 {kind} paths. 1 path was found unsensitisable, 0 decks glitched, 5 paths "
                    f"were correlated (fewer than the 6 asked for), and {not_chosen} paths were not chosen (") in paths
        assert f"Every cell of the netlist lies on a correlated setup path at {corner}." in paths
        assert f"| `{short}x_reg/CLK -> capture_reg/D` | rise | 3 | 0.900 | {REASON} |" in paths
        # a hold path's slack is its arrival less the required time, 0.6 - 1.5 ns
        assert f"| `{short}y_reg/CLK -> capture_reg/D` | rise | 3 | -0.900 | {REASON} |" in paths
        for index in range(5):
            assert f"#### {corner}, setup, `{short}{index}_reg/CLK -> capture_reg/D`" in paths
            assert f"#### {corner}, hold, `{short}h{index}_reg/CLK -> capture_reg/D`" in paths
    assert paths.count("| Path | Stages | ngspice (ns) |") == 4
    assert paths.count("with ixcor's Liberty are counted below, over 15 distinct stages.") == 2
    assert paths.count("with ixcor's Liberty are counted below, over 10 distinct stages.") == 2
    assert paths.count("| Pin | Edge | Shipped (ps) | reduced (ps) | Delay error (%) | extracted-combined (ps) "
                       "| Delay error (%) | extracted-original (ps) | Delay error (%) | ixcor (ps) | ixcor error (ps) "
                       "| ixcor error (%) |") == 20
    assert (f"The per-stage delay errors of the setup paths at {TT} with ixcor's Liberty are counted below, over 15 "
            f"distinct stages. `{plot}` draws the counts.") in paths
    assert (f"The per-stage delay errors of the hold paths at {TT} with ixcor's Liberty are counted below, over 10 "
            "distinct stages.\n") in paths

    # tt0: whole path +5.5 % with ixcor's, slack 1.120 and 1.100 ns, stage 2 relaxed
    assert ("| `tt0_reg/CLK -> capture_reg/D` | 3 | 0.400 | 0.422 | +5.50 | 1.120 | 1.100 | 2 "
            "| 3.1 | `tt0_side` | 186 | 2.5 |") in paths
    # tth0: 370 against 360 ps is +2.78 %; hold slack 350 + 25 and 360 + 25 ps
    assert ("| `tth0_reg/CLK -> capture_reg/D` | 2 | 0.360 | 0.370 | +2.78 | 0.375 | 0.385 | none "
            "| 3.1 | `tth0_side` | 186 | 2.5 |") in paths
    # its last stage: shipped 380 ps, every deck 400 ps, stage delays 120 against 150 ps (-20 %), ixcor 422 ps
    # (+22 ps, +5.5 %)
    assert ("| `tt0_u2/Y` | rise | 380.0 | 400.0 | -20.00 | 400.0 | -20.00 | 400.0 | -20.00 | 422.0 | +22.00 "
            "| +5.50 |") in paths
    # ixcor's stage errors of +11 %, -13.33 % and 20.67 % to 23.33 % in the five setup paths of tt
    block = paths.split("over 15 distinct stages.")[1].split("```text")[1].split("```")[0]
    found = counts(block.strip().splitlines())
    assert (found["10 to 12 %"], found["-14 to -12 %"], found["above 20 %"]) == (5, 5, 5)

    assert ("The first correlated path of each kind at each corner, in the order of this report, was run as a "
            "full-netlist deck too.") in full
    assert "is measured and printed here, and it is not gated" in full
    assert "a side input moves more than 10 % of the supply from its held value" in full
    assert "A difference is the reduced deck's figure less the full deck's, and its percent is of the full deck's" \
           in full
    # tt0: 400 against 395 ps is +5 ps and +1.27 %; stage delays 150 against 148 and 147 ps, the larger +2.04 %
    assert ("| `tt0_reg/CLK -> capture_reg/D` | setup | 3 | 0.400 | 0.395 | +5.00 | +1.27 | +2.04 | 186 | 2400 "
            "| 2.5 | 40.0 |") in full
    assert ("The largest whole-path difference at tt_025C_1v80 is +5.00 ps (+1.27 %), on the setup path "
            "`tt0_reg/CLK -> capture_reg/D`.") in full
    # ssh0: 360 against 357 ps is +3 ps and +0.84 %; stage delays 300 against 298 and 60 against 59 ps
    assert ("| `ssh0_reg/CLK -> capture_reg/D` | hold | 2 | 0.360 | 0.357 | +3.00 | +0.84 | +1.69 | 186 | 2400 "
            "| 2.5 | cached |") in full
    assert "No full-netlist deck failed its path at tt_025C_1v80." in full
    assert full.count("| Pin | Edge | Reduced (ps) | Full (ps) |") == 2
    assert "### ss_100C_1v60, hold, `ssh0_reg/CLK -> capture_reg/D`, reduced against full" in full


def test_render_shows_a_failed_gate_and_a_corner_with_fewer_paths():
    results = setups(TT)[:4] + [unsensitisable("ttx")]
    verdict = gate(results, [TT])
    text = render(results, verdict, context(corners=[TT]))
    assert "The gate failed." in text
    assert "FAIL tt_025C_1v80: 4 correlated setup paths, fewer than 5" in text
    assert "FAIL tt_025C_1v80: 0 correlated hold paths, fewer than 5" in text
    assert "4 paths were correlated (fewer than the 6 asked for)" in text
    assert "No hold path was correlated at tt_025C_1v80." in text
    assert "No path at tt_025C_1v80 has a full-netlist deck." in text
    assert "No full-netlist deck gave a result." in text


def test_render_fails_on_missing_or_garbled_input():
    results = corner_results(TT)
    verdict = gate(results, [TT])
    with pytest.raises(PathError, match="lacks sdc"):
        render(results, verdict, {key: value for key, value in context(corners=[TT]).items() if key != "sdc"})
    with pytest.raises(PathError, match="no path results"):
        render([], verdict, context(corners=[TT]))
    with pytest.raises(PathError, match="which the run does not name"):
        render(results, verdict, context(corners=[SS]))
    with pytest.raises(PathError, match="6 setup paths correlated at"):
        render(results + [scaled("extra", 1.0)], verdict, context(corners=[TT], paths_asked=5))
    with pytest.raises(PathError, match="6 hold paths correlated at"):
        render(results + [scaled_hold("extra", 1.0)], verdict, context(corners=[TT], paths_asked=5))
    with pytest.raises(PathError, match="no choice of setup paths at"):
        render(results, verdict, context(corners=[TT], choice={}))
    with pytest.raises(PathError, match="not by corner"):
        render(results, verdict, context(corners=[TT], choice=None))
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
    assert late.spice_slack == pytest.approx(on_time.spice_slack - 30 * PS, rel=0, abs=1e-16)
    assert ("| `late_u2/Y` | rise | 380.0 | 400.0 | -20.00 | 400.0 | -20.00 | 400.0 | -20.00 | 420.0 | +20.00 "
            "| +5.00 |") in render(
        results + [late], gate(results + [late], [TT]), context(corners=[TT]))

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


def test_render_needs_a_choice_of_every_kind_and_a_known_kind():
    results = corner_results(TT)
    verdict = gate(results, [TT])
    choice = choices([TT])
    del choice[TT]["hold"]
    with pytest.raises(PathError, match="no choice of hold paths at tt_025C_1v80"):
        render(results, verdict, context(corners=[TT], choice=choice))
    choice = choices([TT])
    del choice[TT]["setup"]["rounds"]
    with pytest.raises(PathError, match="choice of setup paths at tt_025C_1v80 lacks rounds"):
        render(results, verdict, context(corners=[TT], choice=choice))
    choice = choices([TT])
    choice[TT]["hold"]["covers"] = {"sky130_fd_sc_hd__inv_1": None}
    with pytest.raises(PathError, match="only setup paths have"):
        render(results, verdict, context(corners=[TT], choice=choice))
    covered = corner_results(TT)
    covered[6].cover = "sky130_fd_sc_hd__inv_1"
    with pytest.raises(PathError, match="chosen for a cell, which only setup paths are"):
        render(covered, verdict, context(corners=[TT]))
    with pytest.raises(PathError, match="a kind the run did not ask for"):
        render(results, verdict, context(corners=[TT], kinds=("setup",)))
    with pytest.raises(PathError, match="neither setup nor hold"):
        render(results, verdict, context(corners=[TT], kinds=("setup", "hold", "recovery")))

    # a run of setup paths alone needs no choice of hold paths
    only = setups(TT)
    choice = {TT: {"setup": choices([TT])[TT]["setup"]}}
    text = render(only, gate(only, [TT], kinds=("setup",)), context(corners=[TT], kinds=("setup",), choice=choice))
    assert "### Hold paths" not in text
    assert "the 40 worst setup paths (its max paths) between registers" in text


# the reduced deck against the full netlist

def test_a_stage_that_differs_by_more_than_one_percent_names_its_replaced_cells():
    path = result("p", [100, 250, 400, 550], [110, 240, 420, 560], [90, 260, 380, 540])
    replaced = [[],
                [("_12_", "sky130_fd_sc_hd__inv_1", "capacitor")],
                [("_13_", "sky130_fd_sc_hd__nand2_1", "ideal source"), ("_14_", "sky130_fd_sc_hd__inv_1", "capacitor")],
                [("_15_", "sky130_fd_sc_hd__inv_1", "capacitor")]]
    # stage delays of the full deck 101.2, 148.53, 148.50 and 150 ps against the reduced deck's 100, 150, 150 and
    # 150 ps: -1.19 % (past 1 %, nothing replaced), +0.99 % (inside), +1.01 % (past) and 0
    with_full(path, [101.2, 249.73, 398.23, 548.23], replaced=replaced)
    text = render([path], gate([path], [TT]), context(corners=[TT]))
    assert "| `p_reg/Q` | rise | 100.0 | 101.2 | -1.20 | -1.19 | -1.19 | none |" in text
    assert "| `p_u1/Y` | fall | 250.0 | 249.7 | +0.27 | +0.11 | +0.99 |  |" in text
    assert ("| `p_u2/Y` | rise | 400.0 | 398.2 | +1.77 | +0.44 | +1.01 | `_13_` (sky130_fd_sc_hd__nand2_1, ideal "
            "source), `_14_` (sky130_fd_sc_hd__inv_1, capacitor) |") in text
    assert "| `p_u3/Y` | fall | 550.0 | 548.2 | +1.77 | +0.32 | +0.00 |  |" in text
    assert "_12_" not in text and "_15_" not in text
    # the largest stage delay difference is stage 0's, by absolute value
    assert "| `p_reg/CLK -> capture_reg/D` | setup | 4 | 0.550 | 0.548 | +1.77 | +0.32 | -1.19 |" in text


def test_a_stage_difference_against_a_hand_calculation():
    path = with_full(hold("d", [300, 1234.5], [310, 1240], [290, 1220]), [300, 1230.0])
    last = path.differences()[-1]
    # 1234.5 - 1230.0 = +4.5 ps, 4.5 / 1230.0 = +0.366 %; stage delays 934.5 and 930.0 ps, 4.5 / 930.0 = +0.484 %
    assert last.difference == pytest.approx(4.5 * PS, rel=0, abs=1e-18)
    assert last.percent == pytest.approx(0.366, abs=5e-4)
    assert last.delay_pct == pytest.approx(0.484, abs=5e-4)
    text = render([path], gate([path], [TT]), context(corners=[TT]))
    assert "| `d_u1/Y` | fall | 1234.5 | 1230.0 | +4.50 | +0.37 | +0.48 |  |" in text


@pytest.mark.parametrize("first, second, worst", [(3.0, -7.0, "b"), (-7.0, 3.0, "a"), (7.0, -3.0, "a"),
                                                  (-3.0, 7.0, "b")])
def test_the_largest_whole_path_difference_in_both_orders(first, second, worst):
    pair = [with_full(result("a", [100, 250, 400], [110, 240, 420], [90, 260, 380]), [100, 250, 400 - first]),
            with_full(result("b", [100, 250, 400], [110, 240, 420], [90, 260, 380]), [100, 250, 400 - second])]
    difference = first if worst == "a" else second
    for ordered in (pair, list(reversed(pair))):
        text = render(ordered, gate(ordered, [TT]), context(corners=[TT]))
        assert (f"The largest whole-path difference at tt_025C_1v80 is {difference:+.2f} ps "
                f"({100 * difference / (400 - difference):+.2f} %), on the setup path `{worst}_reg/CLK -> "
                "capture_reg/D`.") in text


def test_a_cached_deck_is_printed_as_cached():
    path = with_full(result("c", [100, 250, 400], [110, 240, 420], [90, 260, 380]), [100, 250, 398])
    path.deck.cached, path.deck.cpu_seconds = True, 0.0
    other = result("o", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    text = render([path, other], gate([path, other], [TT]), context(corners=[TT]))
    assert "| `c_side` | 186 | cached |" in text
    assert "| `o_side` | 186 | 2.5 |" in text
    assert "| 186 | 2400 | cached | 40.0 |" in text
    assert "| 0.0 |" not in text
    assert "The 2 reduced decks took 2.5 CPU seconds of ngspice in all, and the values of 1 of them came from the " \
           "cache." in text
    assert "The 1 full-netlist deck took 40.0 CPU seconds of ngspice in all." in text
    path.full.cached, path.full.cpu_seconds = True, 0.0
    text = render([path, other], gate([path, other], [TT]), context(corners=[TT]))
    assert "| 186 | 2400 | cached | cached |" in text
    assert ("The values of the 1 full-netlist deck came from the cache, so ngspice spent no CPU time on it."
            in text)


def test_a_failed_full_deck_is_listed_and_fails_the_gate():
    reason = "tth0_reg/CLK -> capture_reg/D: side input n7 moves 12.0% of the supply from its held value"
    results = setups(TT) + holds(TT)
    results[5].full_failure = reason
    verdict = gate(results, [TT])
    assert not verdict.passed
    assert f"FAIL tt_025C_1v80 hold full-netlist deck: {reason}" in verdict.lines
    text = render(results, verdict, context(corners=[TT]))
    assert "The full-netlist decks of these paths at tt_025C_1v80 failed them." in text
    assert f"| `tth0_reg/CLK -> capture_reg/D` | hold | {reason} |" in text
    assert "1 more full-netlist deck failed its path." in text


def test_render_fails_on_a_garbled_full_deck():
    def path(name: str = "f") -> Correlated:
        return with_full(result(name, [100, 250, 400], [110, 240, 420], [90, 260, 380]), [100, 248, 395])

    def fails(paths: list, match: str, **changes) -> None:
        with pytest.raises(PathError, match=match):
            render(paths, gate(paths, [TT]), context(corners=[TT], **changes))

    other = path()
    other.full.crossings[1].net = "elsewhere"
    fails([other], "crossing 1 is f_n1 \\(fall\\) in the reduced deck and elsewhere \\(fall\\) in the full deck")
    short = path()
    short.full.crossings.pop()
    fails([short], "the reduced deck measured 3 crossings and the full deck 2")
    both = path()
    both.full_failure = "net f_n1 crosses its threshold back"
    fails([both], "both a full-netlist deck and a failure")
    lacking = path()
    lacking.deck = None
    fails([lacking], "has a full-netlist deck but no reduced deck")
    failed_without = result("g", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    failed_without.deck, failed_without.glitch = None, "side input s moves 52.0% of the supply"
    failed_without.full_failure = "side input s moves 12.0% of the supply"
    fails([failed_without], "has a full-netlist deck but no reduced deck")
    reduced_kind = path()
    reduced_kind.full.kind = "reduced"
    fails([reduced_kind], "a reduced deck's result was given as the reduced deck's and a reduced deck's as the full")
    unnamed = path()
    unnamed.replaced = []
    fails([unnamed], "its replaced cells are given for 0")
    unknown_role = path()
    unknown_role.replaced = [[], [("_7_", "sky130_fd_sc_hd__inv_1", "resistor")], []]
    fails([unknown_role], "a replaced cell is given as")

    # a cell in both roles, as deck.replaced_cells names it
    both_roles = path()
    both_roles.replaced = [[], [("_7_", "sky130_fd_sc_hd__dfxtp_1", "capacitor and ideal source")], []]
    text = render([both_roles], gate([both_roles], [TT]), context(corners=[TT]))
    assert "`_7_` (sky130_fd_sc_hd__dfxtp_1, capacitor and ideal source)" in text

    with pytest.raises(PathError, match="lacks full"):
        render([path()], gate([path()], [TT]), {key: value for key, value in context(corners=[TT]).items()
                                                if key != "full"})
    for garbled in ("some", -1, True, 1.5):
        fails([path()], "neither all nor a whole number", full=garbled)

    # more full decks of one kind at one corner than the run allows, a failed one counted too
    two = [path("f"), path("g")]
    fails(two, "2 setup paths at tt_025C_1v80 have full-netlist decks, where the run allows 1", full=1)
    render(two, gate(two, [TT]), context(corners=[TT], full=2))
    failed = result("h", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    failed.full_failure = "net h_n2 crosses its threshold back"
    fails([failed], "1 setup paths at tt_025C_1v80 have full-netlist decks, where the run allows 0", full=0)
    one_each = [path("f"), with_full(scaled_hold("k", 1.0), [300, 355])]
    assert "| hold | 2 |" in render(one_each, gate(one_each, [TT]), context(corners=[TT], full=1))


# the gate

def test_gate_a_path_just_past_the_bound_fails_and_just_inside_passes():
    within = [scaled(f"p{index}", 1.0) for index in range(4)]

    past = gate(within + [scaled("edge", 10.01)], [TT], kinds=("setup",))
    assert not past.passed
    assert any(line.startswith("FAIL tt_025C_1v80 setup edge_reg/CLK -> capture_reg/D: whole-path arrival +10.01%")
               for line in past.lines)

    inside = gate(within + [scaled("edge", 9.99)], [TT], kinds=("setup",))
    assert inside.passed
    assert inside.lines == ["PASS tt_025C_1v80: 5 correlated setup paths, worst +9.99% "
                            "(edge_reg/CLK -> capture_reg/D)"]

    negative = gate(within + [scaled("edge", -10.01)], [TT], kinds=("setup",))
    assert not negative.passed


def test_gate_a_hold_path_just_past_the_bound_fails_and_just_inside_passes():
    setup = [scaled(f"p{index}", 1.0) for index in range(5)]
    within = [scaled_hold(f"h{index}", 1.0) for index in range(4)]

    past = gate(setup + within + [scaled_hold("edge", 10.01)], [TT])
    assert not past.passed
    assert any(line.startswith("FAIL tt_025C_1v80 hold edge_reg/CLK -> capture_reg/D: whole-path arrival +10.01%")
               for line in past.lines)
    assert "PASS tt_025C_1v80: 5 correlated setup paths, worst +1.00% (p0_reg/CLK -> capture_reg/D)" in past.lines

    inside = gate(setup + within + [scaled_hold("edge", 9.99)], [TT])
    assert inside.passed
    assert inside.lines == ["PASS tt_025C_1v80: 5 correlated setup paths, worst +1.00% (p0_reg/CLK -> capture_reg/D)",
                            "PASS tt_025C_1v80: 5 correlated hold paths, worst +9.99% (edge_reg/CLK -> capture_reg/D)"]

    assert not gate(setup + within + [scaled_hold("edge", -10.01)], [TT]).passed


def test_gate_a_corner_with_four_correlated_paths_fails():
    four = [scaled(f"p{index}", 1.0) for index in range(4)] + [unsensitisable("x")]
    five = [scaled(f"p{index}", 1.0) for index in range(5)]
    verdict = gate(four + [scaled(f"q{index}", 1.0, SS) for index in range(5)], [TT, SS], kinds=("setup",))
    assert not verdict.passed
    assert "FAIL tt_025C_1v80: 4 correlated setup paths, fewer than 5" in verdict.lines
    assert any(line.startswith("PASS ss_100C_1v60: 5") for line in verdict.lines)
    assert gate(five, [TT], kinds=("setup",)).passed
    assert not gate(five, [TT, SS], kinds=("setup",)).passed


def test_gate_four_hold_paths_fail_beside_five_setup_paths_and_five_pass():
    setup = [scaled(f"p{index}", 1.0) for index in range(5)]
    four = [scaled_hold(f"h{index}", 1.0) for index in range(4)] + [unsensitisable("y", kind="hold")]
    verdict = gate(setup + four, [TT])
    assert not verdict.passed
    assert "FAIL tt_025C_1v80: 4 correlated hold paths, fewer than 5" in verdict.lines
    assert any(line.startswith("PASS tt_025C_1v80: 5 correlated setup paths") for line in verdict.lines)

    five = setup + [scaled_hold(f"h{index}", 1.0) for index in range(5)]
    assert gate(five, [TT]).passed
    assert not gate(setup, [TT]).passed


@pytest.mark.parametrize("first, second, worst", [(3.0, -7.0, "b"), (-7.0, 3.0, "a"), (7.0, -3.0, "a"),
                                                  (-3.0, 7.0, "b")])
def test_gate_names_the_worst_path_in_both_orders(first, second, worst):
    others = [scaled(f"p{index}", 1.0) for index in range(3)]
    pair = [scaled("a", first), scaled("b", second)]
    error = first if worst == "a" else second
    for ordered in (others + pair, list(reversed(pair)) + others):
        verdict = gate(ordered, [TT], kinds=("setup",))
        assert verdict.passed
        assert verdict.lines == [f"PASS tt_025C_1v80: 5 correlated setup paths, worst {error:+.2f}% "
                                 f"({worst}_reg/CLK -> capture_reg/D)"]


@pytest.mark.parametrize("first, second, worst", [(3.0, -7.0, "b"), (-7.0, 3.0, "a"), (7.0, -3.0, "a"),
                                                  (-3.0, 7.0, "b")])
def test_gate_names_the_worst_hold_path_in_both_orders(first, second, worst):
    setup = [scaled(f"p{index}", 1.0) for index in range(5)]
    others = [scaled_hold(f"h{index}", 1.0) for index in range(3)]
    pair = [scaled_hold("a", first), scaled_hold("b", second)]
    error = first if worst == "a" else second
    for ordered in (setup + others + pair, list(reversed(pair)) + others + setup):
        verdict = gate(ordered, [TT])
        assert verdict.passed
        assert verdict.lines[1] == (f"PASS tt_025C_1v80: 5 correlated hold paths, worst {error:+.2f}% "
                                    f"({worst}_reg/CLK -> capture_reg/D)")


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
    glitched.deck, glitched.evidence = None, {}
    glitched.glitch = "g_reg/CLK -> capture_reg/D: side input s moves 52.0% of the supply"
    results = corner_results(TT) + [glitched]
    verdict = gate(results, [TT])
    assert verdict.lines[0].startswith("PASS tt_025C_1v80: 5 correlated setup paths")
    text = render(results, verdict, context(corners=[TT]))
    assert "40 setup paths. 1 path was found unsensitisable, 1 deck glitched, 5 paths were correlated" in text
    assert "40 hold paths. 1 path was found unsensitisable, 0 decks glitched, 5 paths were correlated" in text
    assert f"| `g_reg/CLK -> capture_reg/D` | rise | 3 | {glitched.glitch} |" in text
    both = result("h", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    both.glitch = "a reason"
    with pytest.raises(PathError, match="both a deck and a glitch"):
        render(corner_results(TT) + [both], verdict, context(corners=[TT]))


def test_a_path_chosen_for_a_cell_is_named_and_counted_apart():
    results = corner_results(TT)
    extra = result("c", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    extra.cover = "sky130_fd_sc_hd__inv_1"
    choice = choices([TT])
    choice[TT]["setup"]["covers"] = {"sky130_fd_sc_hd__inv_1": extra.shipped.name, "sky130_fd_sc_hd__or2_1": None}
    text = render(results + [extra], gate(results + [extra], [TT]), context(corners=[TT], paths_asked=5,
                                                                             choice=choice))
    assert ("was correlated too. These are sky130_fd_sc_hd__inv_1 (`c_reg/CLK -> capture_reg/D`), "
            "sky130_fd_sc_hd__or2_1 (no path found).") in text
    # the path chosen for a cell does not count against the paths asked for, and another one does
    with pytest.raises(PathError, match="6 setup paths correlated at"):
        extra.cover = None
        render(results + [extra], gate(results + [extra], [TT]), context(corners=[TT], paths_asked=5, choice=choice))


def test_a_cell_of_the_netlist_that_no_path_crosses_is_named():
    results = corner_results(TT)
    cells = {"sky130_fd_sc_hd__inv_1": 12, "sky130_fd_sc_hd__dfxtp_1": 24, "sky130_fd_sc_hd__xor2_1": 3}
    text = render(results, gate(results, [TT]), context(corners=[TT], cells=cells))
    assert ("No correlated setup path at tt_025C_1v80 runs through sky130_fd_sc_hd__xor2_1, so the gate's setup "
            "paths do not judge its tables there.") in text


def test_gate_fails_on_a_full_deck_failure_of_a_path_without_a_reduced_deck():
    results = setups(TT) + holds(TT)
    lone = unsensitisable("u", kind="hold")
    lone.full_failure = "ttu/CLK -> capture_reg/D: side input n3 moves 11.0% of the supply from its held value"
    verdict = gate(results + [lone], [TT])
    assert not verdict.passed
    assert f"FAIL tt_025C_1v80 hold full-netlist deck: {lone.full_failure}" in verdict.lines


def test_gate_without_paths_needs_none_where_none_are_asked_for():
    verdict = gate([], [TT], kinds=("hold",), least=0)
    assert verdict.passed and verdict.lines == ["PASS tt_025C_1v80: no correlated hold paths, and none needed"]
    assert not gate([], [TT], kinds=("hold",)).passed


# the shipped Liberty against three decks

SHIPPED_HEADER = ("| Path | Stages | Shipped (ns) | reduced (ns) | Error (%) | Verdict | extracted-combined (ns) "
                  "| Error (%) | Verdict | extracted-original (ns) | Error (%) | Verdict | Stepping |")


def evidence_only(corner: str = SS) -> list[Correlated]:
    """Setup and hold paths of a corner of the shipped Liberty's evidence alone, with no timing of ixcor's."""
    short = corner[:2]
    return ([result(f"{short}e{index}", [100, 250, 400], None, [90, 260, 380], corner) for index in range(2)]
            + [unsensitisable(f"{short}x", corner)]
            + [result(f"{short}f{index}", [300, 360], None, [290, 350], corner, kind="hold") for index in range(2)])


def shipped_part(text: str) -> str:
    return text.split("# The shipped Liberty against three decks")[1].split("# SDF from ixcor's Liberty")[0]


@pytest.mark.parametrize("last, error, word", [(440.04, "+10.01", "over"), (439.96, "+9.99", "within"),
                                               (359.96, "-10.01", "over"), (360.04, "-9.99", "within")])
def test_the_shipped_verdict_just_past_and_just_inside_the_bound(last, error, word):
    path = result("v", [100, 250, 400], [110, 240, 420], [90, 260, last])
    text = render([path], gate([path], [TT]), context(corners=[TT]))
    assert SHIPPED_HEADER in text
    assert (f"| `v_reg/CLK -> capture_reg/D` | 3 | {last / 1000:.3f} | 0.400 | {error} | {word} | 0.400 | {error} "
            f"| {word} | 0.400 | {error} | {word} | none |") in text
    over = 1 if word == "over" else 0
    assert f"| tt_025C_1v80 | extracted-original | 1 | {error} | {over} | 0 | none | 0 | 0 |" in text


@pytest.mark.parametrize("combined, original", [(399.96, 400.04), (400.04, 399.96)])
def test_each_deck_kind_has_its_own_verdict_in_both_orders(combined, original):
    # 440 against 399.96 ps is +10.01 %, against 400.04 ps +9.99 %
    path = result("m", [100, 250, 400.4], [110, 240, 420], [90, 260, 440], combined=[100, 250, combined],
                  original=[100, 250, original])
    text = render([path], gate([path], [TT]), context(corners=[TT]))
    cells = {399.96: "0.400 | +10.01 | over", 400.04: "0.400 | +9.99 | within"}
    assert (f"| `m_reg/CLK -> capture_reg/D` | 3 | 0.440 | 0.400 | +9.89 | within | {cells[combined]} "
            f"| {cells[original]} | none |") in text
    assert f"| tt_025C_1v80 | extracted-combined | 1 | {cells[combined].split(' | ')[1]} | " \
           f"{1 if combined == 399.96 else 0} |" in text


@pytest.mark.parametrize("first, second", [(-3.0, 7.0), (7.0, -3.0)])
def test_the_summary_gives_the_least_and_greatest_error_in_both_orders(first, second):
    pair = [result(name, [100, 250, 400], [110, 240, 420], [90, 260, 400 * (1 + error / 100)])
            for name, error in (("a", first), ("b", second))]
    text = render(pair, gate(pair, [TT]), context(corners=[TT]))
    assert "| tt_025C_1v80 | reduced | 2 | -3.00 to +7.00 | 0 | 0 | none | 0 | 0 |" in text


def test_a_corner_of_the_evidence_alone_has_no_columns_of_ixcor():
    gated = setups(TT)
    others = evidence_only(SS)
    text = render(gated + others, gate(gated, [TT]), context(corners=[TT], shipped_corners=[TT, SS]))
    paths = text.split("# Paths by corner")[1].split("# The shipped Liberty against three decks")[0]
    evidence = paths.split(f"\n## {SS}\n")[1]

    assert "At the gated corner tt_025C_1v80, each correlated path was also timed again pin for pin" in text
    assert "At each of the corners tt_025C_1v80 and ss_100C_1v60, OpenSTA listed" in text
    assert (f"At {SS} the paths were chosen and run for the shipped Liberty's figures alone, so they are not timed "
            "with ixcor's Liberty, not gated and not run as full-netlist decks.") in evidence
    assert "OpenSTA listed 40 setup paths. 1 path was found unsensitisable, 0 decks glitched, 2 paths were" in evidence
    assert "ixcor" not in evidence.replace("ixcor's Liberty, not gated", "")
    assert "| `ssx_reg/CLK -> capture_reg/D` | rise | 3 | 0.900 |" in evidence
    assert ("| `sse0_reg/CLK -> capture_reg/D` | 3 | 0.400 | 1.120 | 1.100 | none | 3.1 | `sse0_side` | 186 | 2.5 |"
            in evidence)
    assert evidence.count("| Pin | Edge | Shipped (ps) | reduced (ps) | Delay error (%) | extracted-combined (ps) "
                          "| Delay error (%) | extracted-original (ps) | Delay error (%) |\n") == 4
    assert "| `sse0_u2/Y` | rise | 380.0 | 400.0 | -20.00 | 400.0 | -20.00 | 400.0 | -20.00 |\n" in evidence
    assert "Every cell of the netlist lies" not in evidence and "distinct stages" not in evidence

    shipped = shipped_part(text)
    assert ("from ixcor's Liberty in the reduced decks at the gated corner tt_025C_1v80, and from the shipped Liberty "
            "in the reduced decks at the other corners and in every extracted deck") in shipped
    assert f"## {SS}" in shipped
    assert ("| `ssf0_reg/CLK -> capture_reg/D` | 2 | 0.350 | 0.360 | -2.78 | within | 0.360 | -2.78 | within | 0.360 "
            "| -2.78 | within | none |") in shipped
    assert "| ss_100C_1v60 | reduced | 2 | -5.00 | 0 | 2 | -2.78 | 0 | 0 |" in shipped
    # the SDF and the full decks at the gated corner alone
    sdf, full = text.split("# SDF from ixcor's Liberty")[1].split("# Reduced deck against the full netlist")
    assert SS not in sdf and TT in sdf
    assert f"## {SS}" not in full


def test_a_gated_corner_or_path_out_of_place_fails():
    gated = setups(TT)
    others = evidence_only(SS)
    verdict = gate(gated, [TT])

    def fails(paths: list, match: str, **changes) -> None:
        values = {"corners": [TT], "shipped_corners": [TT, SS]} | changes
        with pytest.raises(PathError, match=match):
            render(paths, verdict, context(**values))

    fails(gated + others, "the gated corner ss_100C_1v60 is not among the shipped Liberty's corners",
          corners=[TT, SS], shipped_corners=[TT], sdf=[sdf_check(TT), sdf_check(SS)])
    fails(gated + others, "which the run does not name", shipped_corners=[TT])
    fails(gated, "OpenSTA listed 80 paths at ss_100C_1v60, and none of them has a result")
    fails(gated + others, "has a choice of paths at ff_n40C_1v95, a corner the run does not name",
          choice=choices([TT, SS, "ff_n40C_1v95"]))
    fails(gated + others, "names a corner of the shipped Liberty twice", shipped_corners=[TT, SS, SS])

    timed_there = evidence_only(SS)
    timed_there[0].ours = timed("sse0", [110, 240, 420])
    fails(gated + timed_there, "is timed with ixcor's Liberty at a corner of the shipped Liberty's evidence alone")
    timed_there[0].gated = True
    fails(gated + timed_there, "is gated, and ss_100C_1v60 is a corner of the shipped Liberty's evidence alone")
    untimed_here = setups(TT)
    untimed_here[0].ours, untimed_here[0].gated = None, False
    fails(untimed_here + others, "is not gated, and tt_025C_1v80 is a gated corner")
    untimed_here[0].gated = True
    fails(untimed_here + others, "has a deck but no timing with ixcor's Liberty")
    full_there = evidence_only(SS)
    with_full(full_there[0], [100, 250, 400])
    fails(gated + full_there, "has a full-netlist deck at a corner of the shipped Liberty's evidence alone")
    covered = choices([TT, SS])
    covered[SS]["setup"]["covers"] = {"sky130_fd_sc_hd__inv_1": None}
    fails(gated + others, "which only a gated corner has", choice=covered)


def test_a_failed_extracted_deck_is_listed_with_its_reason_and_no_number():
    reason = "ngspice: timestep too small at 1.234e-09 s"
    path = result("f", [100, 250, 400], [110, 240, 420], [90, 260, 380], original=[101, 251, 777])
    del path.evidence[ORIGINAL]
    path.evidence_failure[ORIGINAL] = reason
    other = result("o", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    text = render([path, other], gate([path, other], [TT]), context(corners=[TT]))
    shipped = shipped_part(text)
    assert ("| `f_reg/CLK -> capture_reg/D` | 3 | 0.380 | 0.400 | -5.00 | within | 0.400 | -5.00 | within | failed "
            "| | | none |") in shipped
    assert "These decks of setup paths at tt_025C_1v80 gave no figure." in shipped
    assert f"| `f_reg/CLK -> capture_reg/D` | extracted-original | {reason} |" in shipped
    assert "| tt_025C_1v80 | extracted-original | 1 | -5.00 | 0 | 0 | none | 0 | 1 |" in shipped
    assert "| `f_u2/Y` | rise | 380.0 | 400.0 | -20.00 | 400.0 | -20.00 | failed | | 420.0 | +20.00 | +5.00 |" in text
    assert "0.777" not in text and "777.0" not in text
    assert "1 more extracted deck gave no figure." in text
    # the other deck's stage errors are counted over one path fewer
    assert "over 6, 6 and 3 distinct stages" in shipped


def test_an_extracted_deck_that_is_garbled_or_missing_fails():
    def fails(path: Correlated, match: str) -> None:
        with pytest.raises(PathError, match=match):
            render([path], gate([path], [TT]), context(corners=[TT]))

    def path() -> Correlated:
        return result("g", [100, 250, 400], [110, 240, 420], [90, 260, 380])

    both = path()
    both.evidence_failure[COMBINED] = "no convergence"
    fails(both, "has both a extracted-combined deck and a failure of it")
    neither = path()
    del neither.evidence[ORIGINAL]
    fails(neither, "has neither a extracted-original deck nor a failure of it")
    reasonless = path()
    del reasonless.evidence[ORIGINAL]
    reasonless.evidence_failure[ORIGINAL] = " "
    fails(reasonless, "failed with no reason given")
    swapped = path()
    swapped.evidence[COMBINED].kind = ORIGINAL
    fails(swapped, "its extracted-combined deck's result comes from a extracted-original deck")
    unknown = path()
    unknown.evidence["extracted-rc"] = unknown.evidence[COMBINED]
    fails(unknown, "'extracted-rc' is not one of the extracted deck kinds")
    short = path()
    short.evidence[COMBINED].crossings.pop()
    fails(short, "3 stages with the shipped Liberty and 2 crossings in the extracted-combined deck")
    stepless = path()
    stepless.evidence[COMBINED].stepping = "gmin stepping"
    fails(stepless, "gives its stepping as 'gmin stepping'")
    glitched = path()
    glitched.deck, glitched.glitch = None, "side input s moves 52.0% of the supply"
    fails(glitched, "has extracted decks but no reduced deck")


def test_the_stepping_of_any_deck_is_named():
    path = result("s", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    path.deck.stepping = ("gmin stepping",)
    path.evidence[ORIGINAL].stepping = ("gmin stepping", "source stepping")
    other = result("o", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    text = render([path, other], gate([path, other], [TT]), context(corners=[TT]))
    assert ("| -5.00 | within | gmin stepping (reduced, extracted-original), source stepping (extracted-original) |"
            in text)
    assert "| `o_reg/CLK -> capture_reg/D` | 3 | 0.380 | 0.400 | -5.00 | within |" in text
    assert text.count("| within | none |") == 1


STATES = [{"A1": True, "A2": False}, {"A1": False, "A2": True}, {"A1": False, "A2": False}]


def with_sides(path: Correlated, used: int) -> Correlated:
    """The path with its second stage's arc of three side states, the used one at index used of the order."""
    path.side_order = [[], [{}], list(STATES)]
    path.sensitisation.side_states = [{}, {}, dict(STATES[used])]
    return path


def test_the_side_state_used_is_named_with_its_rank():
    first = with_sides(result("p", [100, 250, 400], [110, 240, 420], [90, 260, 380]), 1)
    second = with_sides(result("q", [100, 250, 400], [110, 240, 420], [90, 260, 380]), 0)
    plain = result("r", [100, 250, 400], [110, 240, 420], [90, 260, 380])
    paths = [first, second, plain]
    text = render(paths, gate(paths, [TT]), context(corners=[TT]))
    assert "| `p_u2/Y` | rise | `A1=0 A2=1`, 2nd of 3 | 380.0 |" in text
    assert "| `q_u2/Y` | rise | `A1=1 A2=0`, 1st of 3 | 380.0 |" in text
    assert "| `p_u1/Y` | fall |  | 260.0 |" in text
    # a path whose arcs have one side state each has no side state column
    assert "| `r_u2/Y` | rise | 380.0 | 400.0 |" in text
    assert ("More than one side state sensitises the negative_unate arc of sky130_fd_sc_hd__inv_1 from A to Y on "
            "these paths, and the run found that the shipped Liberty gives it without `when`, so one of its tables "
            "stands for every side state of such an arc. In ngspice such a stage takes the slowest side state that "
            "the path allows, as ixcor's tables do") in text

    # the arc with when in the shipped Liberty, named by its timing sense or as non_unate
    for sense in ("negative_unate", "non_unate"):
        arcs = {("sky130_fd_sc_hd__inv_1", "A", "Y", sense), ("sky130_fd_sc_hd__nand2_1", "A", "Y", "negative_unate")}
        text = render(paths, gate(paths, [TT]), context(corners=[TT], shipped_when=arcs))
        assert ("More than one side state sensitises the negative_unate arc of sky130_fd_sc_hd__inv_1 from A to Y on "
                "these paths, and the run found that the shipped Liberty gives it with `when`.") in text
    text = render(paths, gate(paths, [TT]),
                  context(corners=[TT], shipped_when={("sky130_fd_sc_hd__inv_1", "A", "Y", "positive_unate")}))
    assert "gives it without `when`" in text

    # two arcs of three side states, one of them with when: a hold path through a nand2_1 from A to Y
    other = hold("h", [300, 360], [310, 370], [290, 350])
    launch, stage = other.shipped.stages
    other.shipped = replace(other.shipped, stages=(launch, replace(stage, cell="sky130_fd_sc_hd__nand2_1")))
    other.side_order = [[], list(STATES)]
    other.sensitisation.side_states = [{}, dict(STATES[2])]
    paths.append(other)
    text = render(paths, gate(paths, [TT]),
                  context(corners=[TT], shipped_when={("sky130_fd_sc_hd__inv_1", "A", "Y", "negative_unate")}))
    assert ("More than one side state sensitises 2 arcs on these paths. The run found that the shipped Liberty gives "
            "the negative_unate arc of sky130_fd_sc_hd__inv_1 from A to Y with `when`, and the other 1 without "
            "it.") in text
    assert "| `h_u1/Y` | fall | `A1=0 A2=0`, 3rd of 3 | 350.0 |" in text
    text = render(paths, gate(paths, [TT]), context(corners=[TT]))
    assert ("the run found that the shipped Liberty gives each without `when`") in text


def test_a_side_state_out_of_its_order_fails():
    def fails(path: Correlated, match: str, **changes) -> None:
        with pytest.raises(PathError, match=match):
            render([path], gate([path], [TT]), context(corners=[TT], **changes))

    def path() -> Correlated:
        return with_sides(result("p", [100, 250, 400], [110, 240, 420], [90, 260, 380]), 1)

    stray = path()
    stray.sensitisation.side_states[2] = {"A1": True, "A2": True}
    fails(stray, "the side state A1=1 A2=1 of stage 2 is not among its arc's side states")
    short = path()
    short.side_order = short.side_order[:2]
    fails(short, "its side states are given for 3 and their order for 2")
    launch = path()
    launch.side_order[0] = [{}]
    fails(launch, "the launch stage is given a side state")
    empty = path()
    empty.side_order[1] = []
    fails(empty, "stage 1 has no side state in its arc's order")
    twice = path()
    twice.side_order[2] = STATES + [dict(STATES[0])]
    fails(twice, "has the side state A1=1 A2=0 twice")
    for garbled in ([("sky130_fd_sc_hd__inv_1", "A", "Y")], {("sky130_fd_sc_hd__inv_1", "A", "Y", "unate")},
                    {("sky130_fd_sc_hd__inv_1", "", "Y", "negative_unate")}):
        fails(path(), "arcs with when|an arc with when", shipped_when=garbled)


def histogram_column_counts(block: str) -> dict[str, tuple[int, ...]]:
    found = {}
    for line in block.strip().splitlines()[1:]:
        match = re.match(r"^\s*(.+ %)((?:\s+\d+(?:\s+#+)?)+)$", line)
        assert match, line
        found[match.group(1)] = tuple(int(count) for count in re.findall(r"(?<![#\d])\d+", match.group(2)))
    return found


def test_a_histogram_per_corner_and_deck_kind(tmp_path):
    # shipped stage delays 90, 170 and 120 ps against the reduced deck's 95, 155 and 155 (-5.26, +9.68 and
    # -22.58 %), the extracted-combined deck's 110, 155 and 145 (-18.18, +9.68 and -17.24 %) and the
    # extracted-original deck's 102, 148 and 95 (-11.76, +14.86 and +26.32 %)
    def path(name: str, corner: str) -> Correlated:
        return result(name, [95, 250, 405], [110, 240, 420], [90, 260, 380], corner,
                      combined=[110, 265, 410], original=[102, 250, 345])

    # a hold path through the same stages, given first, whose reduced deck's last stage is 165 ps
    shared = result("a", [95, 250, 415], [110, 240, 420], [90, 260, 380], kind="hold")
    results = [shared, path("a", TT), path("b", SS)]
    plots = {(TT, deck): f"build/paths/{shipped_plot_name(TT, deck)}" for deck in ("reduced", COMBINED)}
    text = render(results[1:], gate(results[1:], [TT, SS], kinds=("setup",)),
                  context(shipped_plots=plots, kinds=("setup",)))
    shipped = shipped_part(text)
    assert shipped.count("### Stage delay errors") == 2
    assert ("The shipped Liberty's stage delay errors at tt_025C_1v80 against the reduced, extracted-combined and "
            "extracted-original decks are counted below, over 3, 3 and 3 distinct stages. They are drawn in "
            "`build/paths/shipped.tt_025C_1v80.reduced.png` and "
            "`build/paths/shipped.tt_025C_1v80.extracted-combined.png`.") in shipped
    block = shipped.split(f"## {TT}")[1].split("```text")[1].split("```")[0]
    assert block.splitlines()[1].split() == ["reduced", "extracted-combined", "extracted-original"]
    found = histogram_column_counts(block)
    assert len(found) == 22
    expected = {"-6 to -4 %": (1, 0, 0), "8 to 10 %": (1, 1, 0), "below -20 %": (1, 0, 0),
                "-20 to -18 %": (0, 1, 0), "-18 to -16 %": (0, 1, 0), "-12 to -10 %": (0, 0, 1),
                "14 to 16 %": (0, 0, 1), "above 20 %": (0, 0, 1)}
    for label, row in found.items():
        assert row == expected.get(label, (0, 0, 0)), label
    assert shipped_stage_errors(results, TT, COMBINED) == pytest.approx([-2000 / 110, 1500 / 155, -2500 / 145],
                                                                        abs=1e-9)
    # a stage that a setup and a hold path share is counted once, from the setup path
    assert shipped_stage_errors(results, TT, "reduced") == pytest.approx([-500 / 95, 1500 / 155, -3500 / 155],
                                                                         abs=1e-9)
    assert shipped_stage_errors(results[:1], TT, "reduced")[2] == pytest.approx(-4500 / 165, abs=1e-9)
    assert len(shipped_stage_errors(results, SS, ORIGINAL)) == 3

    png = tmp_path / shipped_plot_name(SS, ORIGINAL)
    assert png.name == "shipped.ss_100C_1v60.extracted-original.png"
    shipped_histogram_png(shipped_stage_errors(results, SS, ORIGINAL), SS, ORIGINAL, png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(PathError, match="no errors"):
        shipped_histogram_png([], SS, ORIGINAL, tmp_path / "empty.png")
    with pytest.raises(PathError, match="not a deck kind"):
        shipped_plot_name(SS, "full")


def test_histogram_columns_bars_and_garbled_input():
    lines = histogram_columns({"one": [1.0] * 40 + [3.0], "two": [-30.0]})
    assert lines[0].split() == ["one", "two"]
    assert re.search(r" 0 to 2 %   40  #{20}\s+0$", lines[12])
    assert re.search(r" 2 to 4 %    1  #\s+0$", lines[13])
    assert re.search(r"^ below -20 %\s+0\s+1  #{20}$", lines[1])
    with pytest.raises(PathError, match="no errors"):
        histogram_columns({})
    with pytest.raises(PathError, match="no errors"):
        histogram_columns({"one": [1.0], "two": []})
    with pytest.raises(PathError, match="cannot be counted"):
        histogram_columns({"one": [math.inf]})


# the SDF round trip

@pytest.mark.parametrize("difference, annotated, mismatched, check", [
    (0.999e-12, 412, 0, "PASS"), (-0.999e-12, 412, 0, "PASS"), (1.001e-12, 412, 0, "FAIL (over 1 ps)"),
    (-1.001e-12, 412, 0, "FAIL (over 1 ps)"), (0.0, 411, 0, "FAIL (1 not annotated)"),
    (0.0, 412, 1, "FAIL (1 values differ)"), (2e-12, 400, 3, "FAIL (over 1 ps, 12 not annotated, 3 values differ)")])
def test_the_sdf_section_passes_and_fails(difference, annotated, mismatched, check):
    paths = corner_results(TT) + corner_results(SS)
    sdf = [sdf_check(TT), sdf_check(SS, difference, annotated, mismatched=mismatched)]
    text = render(paths, gate(paths, [TT, SS]), context(sdf=sdf))
    section = text.split("# SDF from ixcor's Liberty")[1].split("# Reduced deck")[0]
    assert "| tt_025C_1v80 | `build/paths/tt_025C_1v80/sdf/ixcor.sdf` | `_508_/CLK -> _525_/D` | 2.222000 | 2.222000 " \
           "| +0.000 | 412 of 412 | 0 of 4000 | PASS |" in section
    annotated_ns = f"{(2.222e-9 + difference) * 1e9:.6f}"
    assert (f"| ss_100C_1v60 | `build/paths/ss_100C_1v60/sdf/ixcor.sdf` | `_508_/CLK -> _525_/D` | 2.222000 "
            f"| {annotated_ns} | {difference * 1e12:+.3f} | {annotated} of 412 | {mismatched} of 4000 "
            f"| {check} |") in section
    if check == "PASS":
        assert "The check passed at every gated corner." in section
    else:
        assert "The check failed at ss_100C_1v60." in section


def test_a_missing_or_garbled_sdf_check_fails():
    paths = corner_results(TT) + corner_results(SS)
    verdict = gate(paths, [TT, SS])

    def fails(match: str, sdf: list) -> None:
        with pytest.raises(PathError, match=match):
            render(paths, verdict, context(sdf=sdf))

    fails("no SDF check at ss_100C_1v60", [sdf_check(TT)])
    fails("the SDF check at tt_025C_1v80 stands twice", [sdf_check(TT), sdf_check(TT), sdf_check(SS)])
    fails("an SDF check is at ff_n40C_1v95, which is not a gated corner",
          [sdf_check(TT), sdf_check(SS), sdf_check("ff_n40C_1v95")])
    fails("annotated 413 of 412 arcs", [sdf_check(TT), sdf_check(SS, annotated=413)])
    fails("annotated 0 of 0 arcs", [sdf_check(TT), sdf_check(SS, annotated=0, arcs=0)])
    fails("found 4001 of 4000 values differing", [sdf_check(TT), sdf_check(SS, mismatched=4001)])
    broken = sdf_check(SS)
    broken.annotated_arrival = math.nan
    fails("not a positive time", [sdf_check(TT), broken])
    fails("not as a list", None)
    # a run of hold paths alone has no SDF check
    holds_only = holds(TT)
    choice = {TT: {"hold": choices([TT])[TT]["hold"]}}
    text = render(holds_only, gate(holds_only, [TT], kinds=("hold",)),
                  context(corners=[TT], kinds=("hold",), choice=choice, sdf=[]))
    assert "No setup paths were asked for, so no SDF round trip was run." in text


@pytest.mark.parametrize("key", ["shipped_corners", "sdf", "shipped_when", "corners", "choice"])
def test_a_missing_context_key_fails(key):
    paths = corner_results(TT)
    values = {name: value for name, value in context(corners=[TT]).items() if name != key}
    with pytest.raises(PathError, match=f"lacks {key}"):
        render(paths, gate(paths, [TT]), values)
