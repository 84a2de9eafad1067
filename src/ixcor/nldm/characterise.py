"""NLDM delay and slew tables, output load limits and pin capacitance of one cell at one corner.

Every number comes from transients of the cell's transistor netlist in one ngspice
session. Side states are screened at the grid's corners and centre, the slowest ones
run the whole grid, and each table cell's centre is checked against a fresh run,
with index values inserted where bilinear interpolation misses by more than half
the bound. An arc that still misses after the last round is reported, with its error,
and its cell is left out of the written library.
"""

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import model
from ..corners import corner as corner_of
from ..liberty.header import read_header
from ..spice.cache import Cache
from ..spice.deck import cell_deck
from ..spice.runner import Runner
from .arcs import Arc, cell_arcs
from .bench import Bench, Event, other
from .tables import bilinear, blame, geometric, insert, midpoints, miss, slowest, slowest_states

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass
class Settings:
    slew_first: float = 5e-12
    slew_last: float = 1.5e-9
    points: int = 8
    load_first: float = 0.5e-15
    rounds: int = 3
    half_bound_pct: float = 2.5
    half_bound_ps: float = 1.0
    slots: int = 8
    capacitance_slew: float = 100e-12
    data_slew: float = 50e-12
    ladder: tuple[float, float] = (0.5e-15, 50e-15)


@dataclass
class ArcResult:
    arc: Arc
    index_1: list[float]
    index_2: list[float]
    tables: dict[str, list[list[float]]]
    selected: list[int]
    rounds: int
    worst_centre_pct: float
    missed: bool


@dataclass
class CellResult:
    cell: model.Cell
    corner: str
    arcs: list[ArcResult]
    transients: int = 0
    cached: int = 0
    seconds: float = 0.0
    cpu_seconds: float = 0.0
    notes: list[str] = field(default_factory=list)

    @property
    def missed(self) -> list[ArcResult]:
        return [result for result in self.arcs if result.missed]


def load_at_limit(loads: list[float], slews: list[float], limit: float) -> float:
    """The load at which the output slew first reaches the limit, interpolated on log axes."""
    if len(loads) != len(slews) or len(loads) < 2:
        raise ValueError("the load search needs two or more loads, each with a slew")
    if any(b <= a for a, b in zip(loads, loads[1:])):
        raise ValueError("the load search needs loads in rising order")
    if slews[0] >= limit:
        raise ValueError(f"the output slew is {slews[0]:.4g} s at the least load, already past the limit {limit:.4g} s")
    for (l0, s0), (l1, s1) in zip(zip(loads, slews), zip(loads[1:], slews[1:])):
        if s1 >= limit:
            u = (math.log(limit) - math.log(s0)) / (math.log(s1) - math.log(s0))
            return math.exp(math.log(l0) + u * (math.log(l1) - math.log(l0)))
    raise ValueError(f"the output slew stays under the limit {limit:.4g} s up to {loads[-1]:.4g} F")


class Characteriser:
    def __init__(self, kit, cell: str, corner_name: str, folder: Path, cache: Cache, settings: Settings):
        self.kit = kit
        self.cell_name = kit.full_name(cell)
        self.corner = corner_of(corner_name)
        self.settings = settings
        self.header = read_header(kit.liberty_path(corner_name))
        self.view = kit.cell_view(self.cell_name, corner_name)
        self.inputs = [pin.name for pin in self.view.pins if pin.direction == "input"]
        self.outputs = [pin.name for pin in self.view.pins if pin.direction == "output"]
        ports, _ = kit.subckt(self.cell_name)
        deck = cell_deck(self.cell_name, self.corner, ports, self.inputs, self.outputs,
                         str(kit.models_lib()), str(kit.netlist_path()), settings.slots)
        self.runner = Runner(deck, folder, f"{self.cell_name}.{corner_name}", cache)
        self.bench = Bench(self.runner, self.header, self.corner.vdd, settings.slots, self.outputs)
        self.limit = self.header.default_max_transition
        self.points: dict[tuple, dict[tuple[float, float], tuple]] = {}

    # waveforms and events of one arc's side state

    def ramp(self, slew: float, edge: str) -> float:
        return self.header.ramp_time(slew, edge)

    def stimulus(self, arc: Arc, state: int, slew: float, window: float):
        """Input waveforms, measured events and stop time for one side state at one slew."""
        ramp_rise, ramp_fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        levels = arc.side_states[state]
        start = 100e-12

        if arc.timing_type == "combinational":
            fall_at = start + ramp_rise + window
            stop = fall_at + ramp_fall + window
            out_rise = "rise" if arc.timing_sense == "positive_unate" else "fall"
            waveforms = {arc.related_pin: (False, [(start, True), (fall_at, False)], (ramp_rise, ramp_fall))}
            for pin in self.inputs:
                if pin != arc.related_pin:
                    waveforms[pin] = (levels[pin], [], ramp_rise)
            events = [Event(arc.related_pin, "rise", arc.output, out_rise, start, fall_at),
                      Event(arc.related_pin, "fall", arc.output, other(out_rise), fall_at, stop)]
            return waveforms, events, stop

        if arc.timing_type in ("rising_edge", "falling_edge"):
            return self.register_stimulus(arc, state, slew, window)
        raise NotImplementedError(f"{arc.timing_type} arcs are not characterised yet ({self.cell_name})")

    def register_stimulus(self, arc: Arc, state: int, slew: float, window: float):
        """Clock edges that first store the opposite value, then launch the measured one and back."""
        active = "rise" if arc.timing_type == "rising_edge" else "fall"
        idle = active == "fall"
        ramp = (self.ramp(slew, "rise"), self.ramp(slew, "fall"))
        data_ramp = self.ramp(self.settings.data_slew, "rise")
        levels = dict(arc.side_states[state])
        edge = arc.output_edges[state]
        data_pins = [pin for pin in levels if pin != arc.related_pin]

        phase = max(ramp) + window
        clock_steps, times = [], []
        t = 100e-12
        for count in range(3):
            clock_steps.append((t, not idle))
            times.append(t)
            if count < 2:
                clock_steps.append((t + phase, idle))
            t += 2 * phase + data_ramp + 200e-12
        stop = times[-1] + phase

        waveforms = {arc.related_pin: (idle, clock_steps, ramp)}
        for pin in self.inputs:
            if pin == arc.related_pin:
                continue
            if pin in data_pins and pin == self.view.ff.next_state:
                first = levels[pin]
                change = [(times[0] + phase + max(ramp) + 100e-12, first),
                          (times[1] + phase + max(ramp) + 100e-12, not first)]
                waveforms[pin] = (not first, change, data_ramp)
            else:
                waveforms[pin] = (levels.get(pin, False), [], data_ramp)
        events = [Event(arc.related_pin, active, arc.output, edge, times[1], times[2]),
                  Event(arc.related_pin, active, arc.output, other(edge), times[2], stop)]
        return waveforms, events, stop

    # measured points

    def measure(self, arc: Arc, state: int, points: list[tuple[float, float]], window: float) -> None:
        """Fill in every point not yet simulated for this side state, one transient a slew row."""
        store = self.points.setdefault((id(arc), state), {})
        rows: dict[float, list[float]] = {}
        for slew, load in points:
            if (slew, load) not in store:
                rows.setdefault(slew, []).append(load)
        for slew, loads in sorted(rows.items()):
            loads = sorted(set(loads))
            for chunk in range(0, len(loads), self.settings.slots):
                part = loads[chunk:chunk + self.settings.slots]
                waveforms, events, stop = self.stimulus(arc, state, slew, window)
                results, _ = self.bench.transient(waveforms, part, events, stop)
                by_edge = {event.output_edge: result for event, result in zip(events, results)}
                for k, load in enumerate(part):
                    store[(slew, load)] = (by_edge["rise"].delay[k], by_edge["rise"].slew[k],
                                           by_edge["fall"].delay[k], by_edge["fall"].slew[k])

    def values(self, arc: Arc, state: int, index_1, index_2) -> dict[str, list[list[float]]]:
        store = self.points[(id(arc), state)]
        return {name: [[store[(s, l)][q] for l in index_2] for s in index_1]
                for q, name in enumerate(QUANTITIES)}

    def window(self) -> float:
        """Settling time after an input ramp, long enough for an output slew at the limit."""
        return 2e-9 + 2 * self.limit

    def states(self, arc: Arc) -> list[int]:
        """Side states to simulate; one register state already measures both output edges."""
        if arc.timing_type in ("rising_edge", "falling_edge"):
            return [0]
        return list(range(len(arc.side_states)))

    # max_capacitance

    def max_load(self, arcs: list[Arc]) -> float:
        """The least load, over every arc, side state and edge, at which the output slew reaches the limit.

        A first ladder of small loads gives the slope of slew against load, and a second
        ladder around the load that the slope points to brackets the limit itself.
        """
        settings = self.settings
        found = []
        for arc in arcs:
            for state in self.states(arc):
                ladder = geometric(*settings.ladder, settings.slots)
                worst = self.ladder_slews(arc, state, ladder, 2e-9 + 8 * self.limit)
                slope = (worst[-1] - worst[-2]) / (ladder[-1] - ladder[-2])
                if worst[-1] < self.limit:
                    if slope <= 0:
                        raise ValueError(f"{self.cell_name} output slew does not grow with load")
                    guess = ladder[-1] + (self.limit - worst[-1]) / slope
                    ladder = geometric(guess / 2, guess * 2, settings.slots)
                    worst = self.ladder_slews(arc, state, ladder, 2e-9 + 10 * self.limit)
                found.append(load_at_limit(ladder, worst, self.limit))
        return min(found)

    def ladder_slews(self, arc: Arc, state: int, ladder: list[float], window: float) -> list[float]:
        waveforms, events, stop = self.stimulus(arc, state, self.settings.slew_last, window)
        results, _ = self.bench.transient(waveforms, ladder, events, stop)
        return [max(result.slew[k] for result in results) for k in range(len(ladder))]

    # screening and the full grid

    def screen(self, arc: Arc, index_1, index_2) -> list[int]:
        """Side states that are slowest, in delay or slew, at a grid corner or the centre."""
        if len(self.states(arc)) == 1:
            return self.states(arc)
        centre = (math.sqrt(index_1[0] * index_1[-1]), math.sqrt(index_2[0] * index_2[-1]))
        points = [(s, l) for s in (index_1[0], index_1[-1]) for l in (index_2[0], index_2[-1])] + [centre]
        for state in range(len(arc.side_states)):
            self.measure(arc, state, points, self.window())
        return slowest_states({state: [value for point in points for value in self.points[(id(arc), state)][point]]
                               for state in range(len(arc.side_states))})

    def arc_tables(self, arc: Arc, load_last: float) -> ArcResult:
        settings = self.settings
        index_1 = geometric(settings.slew_first, settings.slew_last, settings.points)
        index_2 = geometric(settings.load_first, load_last, settings.points)
        selected = self.screen(arc, index_1, index_2)

        worst = 0.0
        for round_number in range(settings.rounds + 1):
            grid = [(s, l) for s in index_1 for l in index_2]
            centres = [(s, l) for s in midpoints(index_1) for l in midpoints(index_2)]
            for state in selected:
                self.measure(arc, state, grid + centres, self.window())
            tables = self.slowest_tables(arc, selected, index_1, index_2)
            centre_values = self.slowest_tables(arc, selected, midpoints(index_1), midpoints(index_2))

            new_1, new_2, worst = [], [], 0.0
            for name in QUANTITIES:
                for i, s in enumerate(midpoints(index_1)):
                    for j, l in enumerate(midpoints(index_2)):
                        simulated = centre_values[name][i][j]
                        estimate = bilinear(index_1, index_2, tables[name], s, l)
                        # a percentage of an error under the picosecond allowance says nothing near zero delay
                        if abs(estimate - simulated) > settings.half_bound_ps * 1e-12:
                            worst = max(worst, abs(estimate - simulated) / abs(simulated) * 100)
                        if miss(estimate, simulated, settings.half_bound_pct, settings.half_bound_ps):
                            split_1, split_2 = blame(index_1, index_2, tables[name], i, j)
                            if split_1:
                                new_1.append(s)
                            if split_2:
                                new_2.append(l)
            if not new_1:
                return ArcResult(arc, index_1, index_2, tables, selected, round_number, worst, False)
            if round_number == settings.rounds:
                return ArcResult(arc, index_1, index_2, tables, selected, round_number, worst, True)
            index_1 = insert(index_1, new_1)
            index_2 = insert(index_2, new_2)
        raise AssertionError("unreachable")

    def slowest_tables(self, arc: Arc, selected, index_1, index_2) -> dict[str, list[list[float]]]:
        per_state = {state: self.values(arc, state, index_1, index_2) for state in selected}
        return {name: slowest({str(state): per_state[state][name] for state in selected})[0]
                for name in QUANTITIES}

    # pin capacitance

    def capacitance(self, pin: str, arcs: list[Arc]) -> tuple[float, float]:
        """Charge over swing for a rising and a falling ramp, the greatest over the pin's side states."""
        settings = self.settings
        states = [dict(state) for arc in arcs if arc.related_pin == pin for state in arc.side_states]
        if not states:
            others = [p for p in self.inputs if p != pin]
            states = [{p: bool(code >> k & 1) for k, p in enumerate(others)} for code in range(2 ** len(others))]
        rise_ramp = self.ramp(settings.capacitance_slew, "rise")
        fall_ramp = self.ramp(settings.capacitance_slew, "fall")
        window = 2e-9
        start = 100e-12
        fall_at = start + rise_ramp + window
        stop = fall_at + fall_ramp + window

        rises, falls = [], []
        for levels in states:
            waveforms = {pin: (False, [(start, True), (fall_at, False)], (rise_ramp, fall_ramp))}
            for other_pin in self.inputs:
                if other_pin != pin:
                    waveforms[other_pin] = (levels.get(other_pin, False), [], rise_ramp)
            _, charges = self.bench.transient(
                waveforms, [settings.load_first], [], stop,
                charge_pins=[(pin, start, fall_at), (pin, fall_at, stop)])
            scale = settings.slots * self.corner.vdd
            rise, fall = -charges["q0"] / scale, charges["q1"] / scale
            if rise <= 0 or fall <= 0:
                raise ValueError(f"{self.cell_name} pin {pin} drew no charge on a ramp: {rise:.3g} F, {fall:.3g} F")
            rises.append(rise)
            falls.append(fall)
        return max(rises), max(falls)

    # the whole cell

    def run(self) -> CellResult:
        began = time.monotonic()
        arcs = cell_arcs(self.view)
        cell = self.view
        results = []
        try:
            for output in self.outputs:
                own = [arc for arc in arcs if arc.output == output]
                if not own:
                    continue
                load_last = self.max_load(own)
                pin = cell.pin(output)
                pin.max_capacitance = load_last
                for arc in own:
                    result = self.arc_tables(arc, load_last)
                    results.append(result)
                    tables = {name: model.Table(result.index_1, result.index_2, result.tables[name])
                              for name in QUANTITIES}
                    pin.timing.append(model.TimingArc(arc.related_pin, arc.timing_sense, arc.timing_type,
                                                      **tables))
            for name in self.inputs:
                rise, fall = self.capacitance(name, arcs)
                pin = cell.pin(name)
                pin.rise_capacitance, pin.fall_capacitance = rise, fall
                pin.capacitance = max(rise, fall)
        finally:
            cpu = self.runner.session.cpu_seconds() if self.runner.session else 0.0
            self.runner.close()
        return CellResult(cell, self.corner.name, results, self.runner.simulated, self.runner.cached,
                          time.monotonic() - began, cpu)
