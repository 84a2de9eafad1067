"""The characteriser's rounds, cases and pickers, on stub measurements with no ngspice."""

import math

import pytest

from ixcor.corners import corner
from ixcor.kit import Kit
from ixcor.liberty.header import read_header
from ixcor.nldm.bench import Result
from ixcor.nldm.characterise import (QUANTITIES, Case, Characteriser, Settings, centre_misses, quantities,
                                     refine)
from ixcor.nldm.tables import bilinear, geometric, midpoints, miss

CORNER = "ss_n40C_1v60"
PS = 1e-12
FF = 1e-15


# the rounds loop

def stub(function):
    """simulate() for refine: every quantity follows function(slew, load)."""
    calls = []

    def simulate(axis_1, axis_2):
        calls.append((list(axis_1), list(axis_2)))
        table = [[function(slew, load) for load in axis_2] for slew in axis_1]
        return {name: table for name in QUANTITIES}

    simulate.calls = calls
    return simulate


def start():
    return geometric(5 * PS, 1500 * PS, 8), geometric(0.5 * FF, 100 * FF, 8)


def centres_within(refined, function, settings):
    for slew in midpoints(refined.index_1):
        for load in midpoints(refined.index_2):
            estimate = bilinear(refined.index_1, refined.index_2, refined.tables["cell_rise"], slew, load)
            if miss(estimate, function(slew, load), settings.half_bound_pct, settings.half_bound_ps):
                return False
    return True


def curved_load(slew, load):
    return 200 * PS + 0.1 * slew + 300 * PS * (load / (100 * FF)) ** 2


def curved_slew(slew, load):
    return 100 * PS + 300 * PS * (slew / (1500 * PS)) ** 2 + 2e3 * load


def curved_both(slew, load):
    return 100 * PS + 300 * PS * (slew / (1500 * PS)) ** 2 + 300 * PS * (load / (100 * FF)) ** 2


@pytest.mark.parametrize("function, slew_grows, load_grows", [
    (curved_load, False, True), (curved_slew, True, False), (curved_both, True, True),
], ids=["load", "slew", "both"])
def test_rounds_go_on_until_the_centres_meet(function, slew_grows, load_grows):
    settings = Settings()
    index_1, index_2 = start()
    refined = refine(index_1, index_2, stub(function), settings)
    assert (len(refined.index_1) > len(index_1), len(refined.index_2) > len(index_2)) == (slew_grows, load_grows)
    assert refined.rounds >= 1 and not refined.missed
    assert centres_within(refined, function, settings)


def test_plane_needs_no_round():
    index_1, index_2 = start()
    refined = refine(index_1, index_2, stub(lambda slew, load: 50 * PS + 0.3 * slew + 4e3 * load), Settings())
    assert (refined.index_1, refined.index_2, refined.rounds, refined.missed) == (index_1, index_2, 0, False)


def test_step_still_misses_after_the_last_round():
    # a step in delay between grid values stays under no bilinear bound however often its interval is halved
    def step(slew, load):
        return 100 * PS + (100 * PS if load > 7 * FF else 0.0) + 0.1 * slew

    settings = Settings()
    simulate = stub(step)
    refined = refine(*start(), simulate, settings)
    assert refined.missed
    assert refined.rounds == settings.rounds
    assert len(simulate.calls) == 2 * (settings.rounds + 1)
    assert refined.worst_centre_pct > settings.half_bound_pct


def test_worst_centre_in_both_orders():
    settings = Settings()
    index_1, index_2 = [1 * PS, 3 * PS, 5 * PS], [1 * FF, 3 * FF, 5 * FF]
    tables = {name: [[100 * PS] * 3 for _ in range(3)] for name in QUANTITIES}
    for first, second in ((1.05, 1.03), (1.03, 1.05)):
        centres = {name: [[100 * PS * first, 100 * PS], [100 * PS, 100 * PS * second]] for name in QUANTITIES}
        _, _, worst = centre_misses(index_1, index_2, tables, centres, settings)
        assert worst == pytest.approx(100 * (1 - 1 / 1.05), rel=1e-9)


# a bench that answers from formulas

class StubBench:
    """Delay and slew from delay(event, first, slew, load, levels) and slew_of(...), charges from charge(...).

    first is True for the edge that starts from the DC operating point.
    """

    simulated = 0
    cached = 0
    slots = 8

    def __init__(self, delay, slew_of, charge=None, levels_at_event=False):
        self.delay = delay
        self.slew_of = slew_of
        self.charge = charge
        self.levels_at_event = levels_at_event

    def transient(self, waveforms, loads, events, stop, charge_pins=(), max_step=None):
        levels = {pin: initial for pin, (initial, _, _) in waveforms.items()}
        results = []
        for event in events:
            if self.levels_at_event:
                levels = {pin: ([initial] + [level for at, level in steps if at < event.start])[-1]
                          for pin, (initial, steps, _) in waveforms.items()}
            _, steps, ramp = waveforms[event.pin]
            ramp_time = ramp if not isinstance(ramp, tuple) else ramp[0 if event.pin_edge == "rise" else 1]
            slew = ramp_time * 0.6
            first = math.isclose(event.start, steps[0][0])
            results.append(Result([self.delay(event, first, slew, load, levels) for load in loads],
                                  [self.slew_of(event, first, slew, load, levels) for load in loads]))
        charges = {f"q{k}": self.charge(pin, k, levels) for k, (pin, _, _) in enumerate(charge_pins)}
        return results, charges

    def cpu_seconds(self):
        return 0.0

    def close(self):
        pass


def characteriser(cell, bench):
    kit = Kit()
    return Characteriser(kit.cell_view(cell, CORNER), corner(CORNER), read_header(kit.liberty_path(CORNER)),
                         bench, Settings())


def plane_delay(event, first, slew, load, levels):
    return 20 * PS + 0.2 * slew + 3e3 * load


def proportional_slew(rise, fall):
    """Output slew proportional to load, rise * load for a rising output and fall * load for a falling one."""
    def slew_of(event, first, slew, load, levels):
        return (rise if event.output_edge == "rise" else fall) * load
    return slew_of


def test_max_load_takes_the_slower_edge_in_both_orders():
    # 1.5 ns is reached at 100 fF by a slope of 15000 s/F and at 80 fF by 18750 s/F
    for rise, fall in ((15000.0, 18750.0), (18750.0, 15000.0)):
        cell = characteriser("inv_1", StubBench(plane_delay, proportional_slew(rise, fall)))
        arcs = [arc for arc in cell_arcs_of(cell)]
        assert cell.max_load(arcs) == pytest.approx(80 * FF, rel=1e-6)


def test_max_load_takes_the_least_over_cases_in_both_orders():
    # the case whose related pin starts high is slower in one run and faster in the other
    for high_factor in (1.25, 0.8):
        def slew_of(event, first, slew, load, levels, high_factor=high_factor):
            return 15000.0 * load * (high_factor if levels["A"] else 1.0)

        cell = characteriser("inv_1", StubBench(plane_delay, slew_of))
        expected = 100 * FF / max(high_factor, 1.0)
        assert cell.max_load(cell_arcs_of(cell)) == pytest.approx(expected, rel=1e-6)


def cell_arcs_of(cell):
    from ixcor.nldm.arcs import cell_arcs
    return cell_arcs(cell.view)


def test_tables_take_the_slower_history_for_each_edge():
    # from DC a rising input is 3% slower, and a falling input 2% faster, than right after the opposite edge
    def delay(event, first, slew, load, levels):
        base = plane_delay(event, first, slew, load, levels)
        if event.pin_edge == "rise":
            return base * (1.03 if first else 1.0)
        return base * (0.98 if first else 1.0)

    cell = characteriser("inv_1", StubBench(delay, proportional_slew(10000.0, 10000.0),
                                            charge=lambda pin, k, levels: (-1) ** (k + 1) * 2 * FF))
    arc = cell_arcs_of(cell)[0]
    result = cell.arc_tables(arc, 100 * FF)
    # the case that starts with a rising input holds both slower edges
    assert result.cases == [Case(0, "rise")]
    slew, load = result.index_1[3], result.index_2[5]
    base = plane_delay(None, True, slew, load, {})
    # inv_1 is negative_unate, so a rising input gives cell_fall
    assert result.tables["cell_fall"][3][5] == pytest.approx(base * 1.03, rel=1e-12, abs=0)
    assert result.tables["cell_rise"][3][5] == pytest.approx(base, rel=1e-12, abs=0)


def test_screening_keeps_both_histories_of_one_state():
    # each case starts one edge from DC, so with either history slower both cases are slowest somewhere
    for factor in (1.01, 0.99):
        def delay(event, first, slew, load, levels, factor=factor):
            return plane_delay(event, first, slew, load, levels) * (factor if first else 1.0)

        cell = characteriser("inv_1", StubBench(delay, proportional_slew(10000.0, 10000.0)))
        arc = cell_arcs_of(cell)[0]
        assert cell.screen(arc, *start()) == [Case(0, "fall"), Case(0, "rise")]


def slower_in(slow):
    """delay and slew_of that are 5% slower where the side inputs hold the levels of slow."""
    def factor(levels):
        return 1.05 if all(levels[pin] == level for pin, level in slow.items()) else 1.0

    def delay(event, first, slew, load, levels):
        return plane_delay(event, first, slew, load, levels) * factor(levels)

    def slew_of(event, first, slew, load, levels):
        return 10000.0 * load * factor(levels)

    return delay, slew_of


def test_screening_drops_side_states_that_are_never_slowest_in_both_orders():
    # a21oi_1 B1 has side states A1 A2 = 00, 01 and 10, numbered 0, 1 and 2
    for slow in ({"A1": False, "A2": True}, {"A1": True, "A2": False}):
        cell = characteriser("a21oi_1", StubBench(*slower_in(slow)))
        arc = next(arc for arc in cell_arcs_of(cell) if arc.related_pin == "B1")
        state = arc.side_states.index(slow)
        assert {case.state for case in cell.screen(arc, *start())} == {state}


def charges(rise, fall):
    """Source charge on the pin: negative while charging it on the rising ramp."""
    def charge(pin, k, levels):
        return -rise if k == 0 else fall
    return charge


def test_pin_capacitance_is_charge_over_the_threshold_swing():
    # charge per copy, 0.6 of 1.6 V between the 20% and 80% thresholds
    cell = characteriser("inv_1", StubBench(plane_delay, proportional_slew(10000.0, 10000.0),
                                            charge=charges(0.96 * 2 * FF, 0.96 * 1.5 * FF)))
    rise, fall = cell.capacitance("A", cell_arcs_of(cell))
    assert rise == pytest.approx(2 * FF, rel=1e-12, abs=0)
    assert fall == pytest.approx(1.5 * FF, rel=1e-12, abs=0)


def test_charge_window_follows_the_thresholds():
    cell = characteriser("inv_1", StubBench(plane_delay, proportional_slew(1.0, 1.0)))
    assert cell.charge_window(1e-9, 100 * PS, "rise") == pytest.approx((1.02e-9, 1.08e-9), rel=1e-12, abs=0)
    assert cell.charge_window(1e-9, 100 * PS, "fall") == pytest.approx((1.02e-9, 1.08e-9), rel=1e-12, abs=0)


def test_pin_capacitance_takes_the_greatest_over_side_states_in_both_orders():
    # xnor2_1 A has side states B=0 and B=1
    for high, low in ((3 * FF, 2 * FF), (2 * FF, 3 * FF)):
        def charge(pin, k, levels, high=high, low=low):
            value = 0.96 * (high if levels["B"] else low)
            return -value if k == 0 else value

        cell = characteriser("xnor2_1", StubBench(plane_delay, proportional_slew(1.0, 1.0), charge=charge))
        rise, fall = cell.capacitance("A", cell_arcs_of(cell))
        assert (rise, fall) == (pytest.approx(3 * FF, rel=1e-12, abs=0), pytest.approx(3 * FF, rel=1e-12, abs=0))


def test_pin_capacitance_fails_on_no_charge():
    cell = characteriser("inv_1", StubBench(plane_delay, proportional_slew(1.0, 1.0), charge=charges(0.0, 1 * FF)))
    with pytest.raises(ValueError, match="no charge"):
        cell.capacitance("A", cell_arcs_of(cell))


def test_written_capacitance_is_the_greater_edge_in_both_orders():
    for rise, fall in ((2 * FF, 1.5 * FF), (1.5 * FF, 2 * FF)):
        bench = StubBench(plane_delay, proportional_slew(15000.0, 15000.0),
                          charge=charges(0.96 * rise, 0.96 * fall))
        result = characteriser("inv_1", bench).run()
        pin = result.cell.pin("A")
        assert pin.capacitance == pytest.approx(2 * FF, rel=1e-12, abs=0)
        assert (pin.rise_capacitance, pin.fall_capacitance) == (pytest.approx(rise, rel=1e-12, abs=0),
                                                                pytest.approx(fall, rel=1e-12, abs=0))


# clear arcs

def test_clear_arc_stores_a_one_then_clears_it():
    cell = characteriser("dfrtp_2", StubBench(plane_delay, proportional_slew(1.0, 1.0)))
    clear = next(arc for arc in cell_arcs_of(cell) if arc.timing_type == "clear")
    assert quantities(clear) == ("cell_fall", "fall_transition")
    for state, levels in enumerate(clear.side_states):
        waveforms, events, stop = cell.stimulus(clear, Case(state, "rise"), 100 * PS, 2e-9)
        clock_initial, clock_steps, _ = waveforms["CLK"]
        data_initial, data_steps, _ = waveforms["D"]
        reset_initial, reset_steps, _ = waveforms["RESET_B"]
        [event] = events

        # one rising clock edge with D high stores the 1, and the clock ends at the side state's level
        assert (clock_initial, clock_steps[0][1], clock_steps[-1][1]) == (False, True, levels["CLK"])
        assert data_initial is True
        assert data_steps == ([] if levels["D"] else [(data_steps[0][0], False)])
        # RESET_B falls once, after every other input has moved
        assert reset_initial is True and [level for _, level in reset_steps] == [False]
        others = [t for t, _ in clock_steps + data_steps]
        assert reset_steps[0][0] > max(others)
        assert (event.pin, event.pin_edge, event.output, event.output_edge) == ("RESET_B", "fall", "Q", "fall")
        assert event.start == reset_steps[0][0] and event.end == stop


def test_preset_arc_tables_follow_its_output_edge():
    from ixcor.nldm.arcs import Arc
    preset = Arc("Q", "SET_B", "negative_unate", "preset", [{}], ["rise"])
    assert quantities(preset) == ("cell_rise", "rise_transition")


def test_clear_tables_take_the_slowest_clock_and_data_state_in_both_orders():
    for slow in ({"CLK": False, "D": True}, {"CLK": True, "D": False}):
        cell = characteriser("dfrtp_2", StubBench(*slower_in(slow), levels_at_event=True))
        clear = next(arc for arc in cell_arcs_of(cell) if arc.timing_type == "clear")
        result = cell.arc_tables(clear, 100 * FF)
        assert set(result.tables) == {"cell_fall", "fall_transition"}
        assert [clear.side_states[case.state] for case in result.cases] == [slow]
        slew, load = result.index_1[2], result.index_2[4]
        expected = plane_delay(None, True, slew, load, slow) * 1.05
        assert result.tables["cell_fall"][2][4] == pytest.approx(expected, rel=1e-12, abs=0)


# max_capacitance ladders

def test_max_load_moves_the_second_ladder_until_it_brackets_the_limit():
    # slew grows slowly up to 60 fF and steeply past it, so the first guess from the small loads is far too high
    def slew_of(event, first, slew, load, levels):
        return 5000.0 * load if load < 60 * FF else 5000.0 * 60 * FF + 60000.0 * (load - 60 * FF)

    cell = characteriser("inv_1", StubBench(plane_delay, slew_of))
    # 1.5 ns is reached at 60 fF + 1.2 ns / 60000 s/F = 80 fF
    assert cell.max_load(cell_arcs_of(cell)) == pytest.approx(80 * FF, rel=0.02)


def test_max_load_fails_when_no_ladder_brackets_the_limit():
    # the slew levels off towards 1.2 ns and never reaches 1.5 ns
    def slew_of(event, first, slew, load, levels):
        return 1.2e-9 * (1 - math.exp(-load / (20 * FF)))

    cell = characteriser("inv_1", StubBench(plane_delay, slew_of))
    with pytest.raises(ValueError, match="does not reach the limit"):
        cell.max_load(cell_arcs_of(cell))


def test_max_load_fails_when_the_slew_falls_with_load():
    cell = characteriser("inv_1", StubBench(plane_delay, lambda event, first, slew, load, levels: 1e-9 - 1e4 * load))
    with pytest.raises(ValueError, match="does not grow with load"):
        cell.max_load(cell_arcs_of(cell))


def test_pin_capacitance_runs_a_state_shared_by_two_outputs_once():
    # ha_1 A has B=1 as the side state of both COUT and SUM's positive_unate arc
    seen = []

    def charge(pin, k, levels):
        seen.append(dict(levels))
        return -FF if k == 0 else FF

    cell = characteriser("ha_1", StubBench(plane_delay, proportional_slew(1.0, 1.0), charge=charge))
    cell.capacitance("A", cell_arcs_of(cell))
    runs = [tuple(sorted(levels.items())) for levels in seen[::2]]
    assert len(runs) == len(set(runs)) == 2
