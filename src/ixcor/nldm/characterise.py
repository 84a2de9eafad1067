"""NLDM delay and slew tables, output load limits and pin capacitance of one cell at one corner.

Every number comes from transients of the cell's transistor netlist, on benches of
1 to 8 copies with one ngspice session each, fewer for a larger cell. Each side state is
run with either input edge first, so every edge is seen both from the DC operating point
and right after the opposite edge, and the cases that are slowest at the grid's corners
and centre, to within a small margin, are carried into the whole grid.
"""

import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable, NamedTuple

from .. import model
from ..corners import corner as corner_of
from ..kit import transistors
from ..liberty.header import read_header
from ..spice.cache import Cache
from ..spice.deck import cell_deck
from ..spice.runner import Runner
from .arcs import Arc, cell_arcs, conditions, control_pin
from .bench import Bench, Event, Unsettled, other
from .tables import bilinear, blame, geometric, insert, midpoints, miss, slowest, slowest_states

QUANTITIES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
EDGES = ("rise", "fall")
REGISTER_TYPES = ("rising_edge", "falling_edge")
CONTROL_TYPES = ("clear", "preset")


def quantities(arc: Arc) -> tuple[str, ...]:
    """Tables of an arc: a clear or preset arc moves its output one way only."""
    if arc.timing_type in CONTROL_TYPES:
        edges = set(arc.output_edges)
        return tuple(name for name in QUANTITIES if any(edge in name for edge in edges))
    return QUANTITIES


@dataclass
class Settings:
    slew_first: float = 5e-12
    slew_last: float = 1.5e-9
    points: int = 8
    load_first: float = 0.5e-15
    rounds: int = 3
    half_bound_pct: float = 2.5
    half_bound_ps: float = 1.0
    # a case that a carried case comes within this of at every screening point is not carried
    screen_margin_pct: float = 0.1
    screen_margin_ps: float = 0.05
    benches: tuple[int, ...] = (1, 2, 4, 8)
    # a bench steps every copy at the pace of its fastest output, so a large cell costs least CPU per load
    # on narrow benches, and a small one on wide benches that spread each transient's fixed cost
    bench_transistors: int = 30
    method: str = "trap"
    reltol: float = 5e-4
    max_step: float = 200e-12
    capacitance_slew: float = 100e-12
    capacitance_step: float = 2e-12
    data_slew: float = 50e-12
    ladder: tuple[float, float] = (0.5e-15, 50e-15)
    ladder_points: int = 8
    # max_capacitance ladders: settling after the ramp in multiples of the slew limit, and the
    # second ladder's span either side of its guess
    ladder_window: float = 4.0
    bracket: float = 1.25
    bracket_window: float = 6.0
    bracket_tries: int = 3
    # a ladder whose slowest copy has not settled runs again with its window doubled, this many times
    settle_tries: int = 2

    def bench_sizes(self, transistors: int) -> tuple[int, ...]:
        """The benches of a cell: those holding at most bench_transistors of its transistors, and one copy."""
        return tuple(copies for copies in self.benches if copies == 1 or copies * transistors <= self.bench_transistors)


class Case(NamedTuple):
    """A side state and the related pin's first edge.

    The first edge starts from the DC operating point and the second follows it,
    so floating internal nodes meet each edge once settled and once as the opposite
    edge left them.
    """

    state: int
    first_edge: str


@dataclass
class Refined:
    index_1: list[float]
    index_2: list[float]
    tables: dict[str, list[list[float]]]
    rounds: int
    worst_centre_pct: float
    missed: bool


@dataclass
class ArcResult:
    arc: Arc
    index_1: list[float]
    index_2: list[float]
    tables: dict[str, list[list[float]]]
    cases: list[Case]
    rounds: int
    worst_centre_pct: float
    missed: bool

    @property
    def selected(self) -> list[int]:
        """Side states of the chosen cases."""
        return sorted({case.state for case in self.cases})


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
    for (low_load, low_slew), (high_load, high_slew) in zip(zip(loads, slews), zip(loads[1:], slews[1:])):
        if high_slew >= limit:
            fraction = (math.log(limit) - math.log(low_slew)) / (math.log(high_slew) - math.log(low_slew))
            return math.exp(math.log(low_load) + fraction * (math.log(high_load) - math.log(low_load)))
    raise ValueError(f"the output slew stays under the limit {limit:.4g} s up to {loads[-1]:.4g} F")


def centre_misses(index_1, index_2, tables, centres, settings: Settings) -> tuple[list[float], list[float], float]:
    """Index values to insert where a cell's centre misses, and the worst centre error in percent."""
    new_1, new_2, worst = [], [], 0.0
    for name in tables:
        for i, slew in enumerate(midpoints(index_1)):
            for j, load in enumerate(midpoints(index_2)):
                simulated = centres[name][i][j]
                estimate = bilinear(index_1, index_2, tables[name], slew, load)
                # a percentage of an error under the picosecond allowance says nothing near zero delay
                if abs(estimate - simulated) > settings.half_bound_ps * 1e-12:
                    worst = max(worst, abs(estimate - simulated) / abs(simulated) * 100)
                if miss(estimate, simulated, settings.half_bound_pct, settings.half_bound_ps):
                    split_1, split_2 = blame(index_1, index_2, tables[name], i, j)
                    if split_1:
                        new_1.append(slew)
                    if split_2:
                        new_2.append(load)
    return new_1, new_2, worst


def refine(index_1: list[float], index_2: list[float], simulate: Callable, settings: Settings) -> Refined:
    """Check every cell's centre and insert index values until none misses or the rounds run out.

    simulate(index_1, index_2) returns the tables of QUANTITIES over those axes.
    """
    for round_number in range(settings.rounds + 1):
        tables = simulate(index_1, index_2)
        centres = simulate(midpoints(index_1), midpoints(index_2))
        new_1, new_2, worst = centre_misses(index_1, index_2, tables, centres, settings)
        if not new_1 and not new_2:
            return Refined(index_1, index_2, tables, round_number, worst, False)
        if round_number == settings.rounds:
            return Refined(index_1, index_2, tables, round_number, worst, True)
        index_1 = insert(index_1, new_1)
        index_2 = insert(index_2, new_2)
    raise AssertionError("unreachable")


def pin_names(view: model.Cell, direction: str) -> list[str]:
    return [pin.name for pin in view.pins if pin.direction == direction]


class Characteriser:
    """One cell at one corner on a bench of parallel copies; from_kit builds the bench from the kit."""

    def __init__(self, view: model.Cell, corner, header, bench: Bench, settings: Settings):
        self.cell_name = view.name
        self.view = view
        self.corner = corner
        self.header = header
        self.bench = bench
        self.settings = settings
        self.inputs = pin_names(view, "input")
        self.outputs = pin_names(view, "output")
        self.limit = header.default_max_transition
        self.points: dict[tuple, dict[tuple[float, float], dict[str, float]]] = {}

    @classmethod
    def from_kit(cls, kit, cell: str, corner_name: str, folder: Path, cache: Cache, settings: Settings,
                 models: Path | None = None, netlist: Path | None = None, section: str | None = None,
                 init: list[str] | None = None):
        """models is a device library with the kit's sections, by default the kit's whole one. netlist
        is a file holding the cell's subcircuit with the kit's ports, by default the kit's netlist.
        section and init replace the corner's model section and the kit's ngspice init, for studies."""
        name = kit.full_name(cell)
        where = corner_of(corner_name)
        if section is not None:
            where = replace(where, process=section)
        header = read_header(kit.liberty_path(corner_name))
        view = kit.cell_view(name, corner_name)
        inputs, outputs = pin_names(view, "input"), pin_names(view, "output")
        ports, body = kit.subckt(name)
        runners = {}
        for copies in settings.bench_sizes(transistors(body)):
            deck = cell_deck(name, where, ports, inputs, outputs, str(models or kit.models_lib()),
                             str(netlist or kit.netlist_path()), copies, settings.method, settings.reltol)
            runners[copies] = Runner(deck, folder, f"{name}.{corner_name}.{copies}", cache,
                                     kit.spice_init() if init is None else init)
        bench = Bench(runners, header, where.vdd, outputs, settings.load_first, settings.max_step)
        return cls(view, where, header, bench, settings)

    # waveforms and events of one case

    def ramp(self, slew: float, edge: str) -> float:
        return self.header.ramp_time(slew, edge)

    def stimulus(self, arc: Arc, case: Case, slew: float, window: float):
        """Input waveforms, measured events and stop time for one case at one slew."""
        ramps = {"rise": self.ramp(slew, "rise"), "fall": self.ramp(slew, "fall")}
        levels = arc.side_states[case.state]
        start = 100e-12

        if arc.timing_type == "combinational":
            first, second = case.first_edge, other(case.first_edge)
            second_at = start + ramps[first] + window
            stop = second_at + ramps[second] + window
            initial = first == "fall"

            def output_edge(edge):
                return edge if arc.timing_sense == "positive_unate" else other(edge)

            waveforms = {arc.related_pin: (initial, [(start, not initial), (second_at, initial)],
                                           (ramps["rise"], ramps["fall"]))}
            for pin in self.inputs:
                if pin != arc.related_pin:
                    waveforms[pin] = (levels[pin], [], ramps["rise"])
            events = [Event(arc.related_pin, first, arc.output, output_edge(first), start, second_at),
                      Event(arc.related_pin, second, arc.output, output_edge(second), second_at, stop)]
            return waveforms, events, stop

        if arc.timing_type in REGISTER_TYPES:
            return self.register_stimulus(arc, case.state, slew, window)
        if arc.timing_type in CONTROL_TYPES:
            return self.control_stimulus(arc, case.state, slew, window)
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

    def control_stimulus(self, arc: Arc, state: int, slew: float, window: float):
        """A clock edge stores the value that the control then forces away, on one measured edge.

        The side state gives the clock level and the data while the control moves. Data
        that differs from the stored value moves only after the clock edge has settled.
        """
        ff = self.view.ff
        clock, clock_active = control_pin(self.view, ff.clocked_on, "clocked_on")
        clock_idle = not clock_active
        data = ff.next_state.strip()
        levels = dict(arc.side_states[state])
        edge = arc.output_edges[state]
        pin_edge = "rise" if (edge == "rise") == (arc.timing_sense == "positive_unate") else "fall"
        control_active = pin_edge == "rise"
        # clear forces the state to 0, so a 1 is stored first, and preset the other way
        stored = arc.timing_type == "clear"

        clock_ramp = self.ramp(self.settings.data_slew, "rise")
        ramps = (self.ramp(slew, "rise"), self.ramp(slew, "fall"))
        settle = clock_ramp + window
        start = 100e-12
        clock_steps = [(start, not clock_idle)]
        if levels[clock] == clock_idle:
            clock_steps.append((start + settle, clock_idle))
        data_at = start + 2 * settle
        control_at = data_at + clock_ramp + settle
        stop = control_at + max(ramps) + window

        waveforms = {clock: (clock_idle, clock_steps, clock_ramp),
                     arc.related_pin: (not control_active, [(control_at, control_active)], ramps)}
        for pin in self.inputs:
            if pin in waveforms:
                continue
            if pin == data:
                steps = [] if levels[pin] == stored else [(data_at, levels[pin])]
                waveforms[pin] = (stored, steps, clock_ramp)
            else:
                waveforms[pin] = (levels[pin], [], clock_ramp)
        events = [Event(arc.related_pin, pin_edge, arc.output, edge, control_at, stop)]
        return waveforms, events, stop

    # measured points

    def measure(self, arc: Arc, case: Case, points: list[tuple[float, float]], window: float) -> None:
        """Fill in every point not yet simulated for this case, one transient a slew row."""
        store = self.points.setdefault((id(arc), case), {})
        rows: dict[float, list[float]] = {}
        for slew, load in points:
            if (slew, load) not in store:
                rows.setdefault(slew, []).append(load)
        for slew, loads in sorted(rows.items()):
            loads = sorted(set(loads))
            for chunk in range(0, len(loads), self.bench.slots):
                part = loads[chunk:chunk + self.bench.slots]
                waveforms, events, stop = self.stimulus(arc, case, slew, window)
                results, _ = self.bench.transient(waveforms, part, events, stop)
                by_edge = {event.output_edge: result for event, result in zip(events, results)}
                for k, load in enumerate(part):
                    store[(slew, load)] = {f"cell_{edge}": by_edge[edge].delay[k] for edge in by_edge} | \
                        {f"{edge}_transition": by_edge[edge].slew[k] for edge in by_edge}

    def values(self, arc: Arc, case: Case, index_1, index_2) -> dict[str, list[list[float]]]:
        store = self.points[(id(arc), case)]
        return {name: [[store[(slew, load)][name] for load in index_2] for slew in index_1]
                for name in quantities(arc)}

    def window(self) -> float:
        """Settling time after an input ramp, long enough for an output slew at the limit."""
        return 2e-9 + 2 * self.limit

    def cases(self, arc: Arc) -> list[Case]:
        """Cases to simulate; one register state already measures both output edges."""
        if arc.timing_type in REGISTER_TYPES:
            return [Case(0, "rise")]
        if arc.timing_type in CONTROL_TYPES:
            return [Case(state, "rise") for state in range(len(arc.side_states))]
        return [Case(state, first) for state in range(len(arc.side_states)) for first in ("rise", "fall")]

    # max_capacitance

    def max_load(self, arcs: list[Arc]) -> float:
        """The least load, over every arc, case and edge, at which the output slew reaches the limit.

        A first ladder of small loads gives the slope of slew against load. A narrow second
        ladder around the load that the slope points to then brackets the limit, and is
        moved along the slope of its own ends for a few tries if it does not.
        """
        settings = self.settings
        found = []
        for arc in arcs:
            for case in self.cases(arc):
                ladder = geometric(*settings.ladder, settings.ladder_points)
                worst = self.ladder_slews(arc, case, ladder, 2e-9 + settings.ladder_window * self.limit)
                tries = 0
                while not worst[0] < self.limit <= worst[-1]:
                    if tries == settings.bracket_tries:
                        raise ValueError(f"{self.cell_name} output slew does not reach the limit {self.limit:.4g} s "
                                         f"within {ladder[0]:.4g} F to {ladder[-1]:.4g} F after {tries} tries")
                    slope = (worst[-1] - worst[0]) / (ladder[-1] - ladder[0])
                    if slope <= 0:
                        raise ValueError(f"{self.cell_name} output slew does not grow with load")
                    end = -1 if worst[-1] < self.limit else 0
                    guess = ladder[end] + (self.limit - worst[end]) / slope
                    if guess <= 0:
                        raise ValueError(f"{self.cell_name} output slew is past the limit at the least load")
                    ladder = geometric(guess / settings.bracket, guess * settings.bracket, settings.ladder_points)
                    worst = self.ladder_slews(arc, case, ladder, 2e-9 + settings.bracket_window * self.limit)
                    tries += 1
                found.append(load_at_limit(ladder, worst, self.limit))
        return min(found)

    def ladder_slews(self, arc: Arc, case: Case, ladder: list[float], window: float) -> list[float]:
        """The slower output edge's slew at each load of the ladder, one transient a bench of loads."""
        slots = self.bench.slots
        return [slew for chunk in range(0, len(ladder), slots)
                for slew in self.settled_slews(arc, case, ladder[chunk:chunk + slots], window)]

    def settled_slews(self, arc: Arc, case: Case, loads: list[float], window: float) -> list[float]:
        """The slower output edge's slew at each load, in a window long enough for the slowest to settle.

        The first ladder's top load is fixed, so its copy can take far longer than the slew limit to settle.
        A bench that does not settle is run again with its window doubled, so the window follows the
        slowest copy and a bench that settles the first time is simulated as before.
        """
        tries = 0
        while True:
            waveforms, events, stop = self.stimulus(arc, case, self.settings.slew_last, window)
            try:
                results, _ = self.bench.transient(waveforms, loads, events, stop)
            except Unsettled as error:
                if tries == self.settings.settle_tries:
                    raise Unsettled(f"{error}, in windows of up to {window * 1e9:.4g} ns after {tries + 1} runs") \
                        from error
                tries += 1
                window *= 2
            else:
                return [max(result.slew[k] for result in results) for k in range(len(loads))]

    # screening and the full grid

    def screen(self, arc: Arc, index_1, index_2) -> list[Case]:
        """Cases that are slowest, in delay or slew, at a grid corner or the centre."""
        cases = self.cases(arc)
        if len(cases) == 1:
            return cases
        centre = (math.sqrt(index_1[0] * index_1[-1]), math.sqrt(index_2[0] * index_2[-1]))
        points = [(slew, load) for slew in (index_1[0], index_1[-1]) for load in (index_2[0], index_2[-1])] + [centre]
        for case in cases:
            self.measure(arc, case, points, self.window())
        return slowest_states({case: [self.points[(id(arc), case)][point][name]
                                      for point in points for name in quantities(arc)]
                               for case in cases}, self.settings.screen_margin_pct, self.settings.screen_margin_ps)

    def arc_tables(self, arc: Arc, load_last: float) -> ArcResult:
        settings = self.settings
        index_1 = geometric(settings.slew_first, settings.slew_last, settings.points)
        index_2 = geometric(settings.load_first, load_last, settings.points)
        selected = self.screen(arc, index_1, index_2)

        def simulate(axis_1, axis_2):
            points = [(slew, load) for slew in axis_1 for load in axis_2]
            for case in selected:
                self.measure(arc, case, points, self.window())
            return self.slowest_tables(arc, selected, axis_1, axis_2)

        refined = refine(index_1, index_2, simulate, settings)
        return ArcResult(arc, refined.index_1, refined.index_2, refined.tables, selected, refined.rounds,
                         refined.worst_centre_pct, refined.missed)

    def slowest_tables(self, arc: Arc, selected, index_1, index_2) -> dict[str, list[list[float]]]:
        per_case = {case: self.values(arc, case, index_1, index_2) for case in selected}
        return {name: slowest({str(case): per_case[case][name] for case in selected})[0]
                for name in quantities(arc)}

    # pin capacitance

    def charge_window(self, start: float, ramp: float, edge: str) -> tuple[float, float]:
        """Times at which a straight input ramp crosses the slew thresholds, in order."""
        lower, upper = self.header.slew_thresholds(edge)
        if edge == "rise":
            return start + lower * ramp, start + upper * ramp
        return start + (1 - upper) * ramp, start + (1 - lower) * ramp

    def capacitance(self, pin: str, arcs: list[Arc]) -> tuple[float, float]:
        """Charge over swing between the slew thresholds of a rising and a falling ramp.

        Each is the greatest over the pin's side states. Over a whole settled cycle the
        charges of the two edges cancel, so only the transition itself can tell them apart.
        """
        settings = self.settings
        # a state that two outputs' arcs share is run once
        states = [dict(state) for state in dict.fromkeys(tuple(sorted(state.items())) for arc in arcs
                                                          if arc.related_pin == pin for state in arc.side_states)]
        if not states:
            others = [name for name in self.inputs if name != pin]
            states = [{name: bool(code >> k & 1) for k, name in enumerate(others)} for code in range(2 ** len(others))]
        rise_ramp = self.ramp(settings.capacitance_slew, "rise")
        fall_ramp = self.ramp(settings.capacitance_slew, "fall")
        window = 2e-9
        start = 100e-12
        fall_at = start + rise_ramp + window
        stop = fall_at + fall_ramp + window
        windows = [(pin, *self.charge_window(start, rise_ramp, "rise")),
                   (pin, *self.charge_window(fall_at, fall_ramp, "fall"))]
        swings = [(upper - lower) * self.corner.vdd for lower, upper in map(self.header.slew_thresholds, EDGES)]

        rises, falls = [], []
        for levels in states:
            waveforms = {pin: (False, [(start, True), (fall_at, False)], (rise_ramp, fall_ramp))}
            for other_pin in self.inputs:
                if other_pin != pin:
                    waveforms[other_pin] = (levels.get(other_pin, False), [], rise_ramp)
            _, charges = self.bench.transient(waveforms, [settings.load_first], [], stop, charge_pins=windows,
                                              max_step=settings.capacitance_step)

            # the source's current is negative while it charges the pin
            rise = -charges["q0"] / swings[0]
            fall = charges["q1"] / swings[1]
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
                              for name in result.tables}
                    condition = conditions(arc, arcs) or (None, None)
                    pin.timing.append(model.TimingArc(arc.related_pin, arc.timing_sense, arc.timing_type,
                                                      **tables, when=condition[0], sdf_cond=condition[1]))
            for name in self.inputs:
                rise, fall = self.capacitance(name, arcs)
                pin = cell.pin(name)
                pin.rise_capacitance, pin.fall_capacitance = rise, fall
                pin.capacitance = max(rise, fall)
        finally:
            cpu = self.bench.cpu_seconds()
            self.bench.close()
        return CellResult(cell, self.corner.name, results, self.bench.simulated, self.bench.cached,
                          time.monotonic() - began, cpu)
