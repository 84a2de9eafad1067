"""Path correlation at one corner: OpenSTA's worst setup and hold paths against their reduced decks.

The paths are chosen with the shipped Liberty and timed again with ixcor's, pin for pin. Each is
sensitised over two frames, rebuilt as a reduced deck of the cells' own netlists (the registers'
extracted ones), and run once, and a full-netlist deck of the same path measures what the reduction
costs. The gate compares ixcor's whole-path arrival with ngspice's in the reduced deck.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ..liberty.header import read_header
from .deck import COMBINED, ORIGINAL, REDUCED
from .model import PathError, TimedPath

# the specification's bound on whole-path arrival, ixcor's Liberty against ngspice
BOUND_PCT = 10.0
# correlated paths of each kind that each path corner needs
LEAST_PATHS = 5
KINDS = ("setup", "hold")
# the decks that the shipped Liberty is compared with: the plain reduced deck and the two extracted ones
SHIPPED_DECKS = (REDUCED, COMBINED, ORIGINAL)


def input_capacitances(cell, unit: float, where: str) -> dict[str, float]:
    """The input pins of one parsed cell group and their capacitance in farads."""
    name, pins = str(cell.args[0]).strip('"'), {}
    for pin in cell.get_groups("pin"):
        if str(pin.get("direction")).strip('"') != "input":
            continue
        pin_name = str(pin.args[0]).strip('"')
        value = pin.get("capacitance")
        if value is None:
            raise PathError(f"{where}: pin {pin_name} of {name} has no capacitance")
        pins[pin_name] = float(value) * unit
    return pins


def pin_capacitances(lib: Path) -> dict[str, dict[str, float]]:
    """Each cell's input pins and their capacitance in farads, from a Liberty file."""
    header = read_header(lib)
    try:
        library = parse_liberty(Path(lib).read_text())
    except Exception as error:
        raise PathError(f"cannot parse {lib}: {error}") from None
    return {str(cell.args[0]).strip('"'): input_capacitances(cell, header.capacitive_load_unit, str(lib))
            for cell in library.get_groups("cell")}


def shipped_pin_capacitances(kit, cells: list[str], corner: str) -> dict[str, dict[str, float]]:
    """Each cell's input pins and their capacitance in farads, from the kit's shipped Liberty of a corner."""
    path = kit.liberty_path(corner)
    unit = read_header(path).capacitive_load_unit
    return {kit.full_name(cell): input_capacitances(kit.cell_group(cell, corner), unit, str(path)) for cell in cells}


def conditional_arcs(kit, cells: list[str], corner: str) -> set[tuple[str, str, str, str]]:
    """(cell, related pin, pin, timing sense) of every combinational timing group of the shipped Liberty that
    carries a when condition."""
    found = set()
    for cell in cells:
        for pin in kit.cell_group(cell, corner).get_groups("pin"):
            for group in pin.get_groups("timing"):
                if group.get("when") is None:
                    continue
                found.add((kit.full_name(cell), str(group.get("related_pin")).strip('"'), str(pin.args[0]).strip('"'),
                           str(group.get("timing_sense")).strip('"')))
    return found


def sdc_timing(sdc: Path, header) -> tuple[float, float, float]:
    """Clock transition, input transition (s) and output load (F) of the SDC, which states them in the units
    of the Liberty that OpenSTA reads first, here the shipped one whose header is given."""
    text = Path(sdc).read_text()
    values = []
    for pattern, what in ((r"^set_clock_transition\s+(\S+)", "set_clock_transition"),
                          (r"^set_input_transition\s+(\S+)", "set_input_transition"),
                          (r"^set_load\s+(\S+)", "set_load")):
        found = re.findall(pattern, text, re.MULTILINE)
        if len(found) != 1:
            raise PathError(f"{sdc} has {len(found)} {what} lines, and the decks need one")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise PathError(f"{sdc}: {what} {found[0]!r} is not a number") from None
    return values[0] * header.time_unit, values[1] * header.time_unit, values[2] * header.capacitive_load_unit


def from_clock(path: TimedPath, arrival: float) -> float:
    """An OpenSTA arrival measured from the launch clock's arrival at the register's CLK pin, as ngspice's are."""
    return arrival - path.stages[0].input_arrival


def error_pct(timer: float, spice: float) -> float:
    """Signed error of a timer's figure against ngspice's, in percent of ngspice's."""
    if not spice > 0:
        raise PathError(f"ngspice's figure {spice!r} is not positive")
    return 100.0 * (timer - spice) / spice


def verdict(error: float, bound: float = BOUND_PCT) -> str:
    """A path's verdict for an error in percent: within the bound, or over it."""
    if error != error:
        raise PathError("an error that is not a number has no verdict")
    return "within" if abs(error) <= bound else "over"


@dataclass(frozen=True)
class ShippedStage:
    """The shipped Liberty's arrival at one stage output against one deck's."""
    pin: str
    edge: str
    shipped: float  # s, from the launch clock's arrival at CLK
    spice: float  # s, the deck's crossing
    delay_pct: float  # the stage's delay (from the stage before) with the shipped Liberty against the deck's, %


@dataclass(frozen=True)
class StageDifference:
    """The reduced deck's crossing at one stage output against the full-netlist deck's."""
    net: str
    edge: str
    reduced: float  # arrival in the reduced deck, s
    full: float  # arrival in the full deck, s
    delay_pct: float  # the stage's delay (from the stage before) in the reduced deck against the full, %

    @property
    def difference(self) -> float:
        return self.reduced - self.full

    @property
    def percent(self) -> float:
        """The arrival's difference in percent of the full deck's arrival."""
        return 100.0 * (self.reduced - self.full) / self.full


def deck_differences(reduced, full) -> list[StageDifference]:
    """Stage by stage, the reduced deck's crossings against the full deck's, which must measure the same nets
    and edges in the same order."""
    if (reduced.kind, full.kind) != ("reduced", "full"):
        raise PathError(f"{reduced.path}: a {reduced.kind} deck's result was given as the reduced deck's and a "
                        f"{full.kind} deck's as the full deck's")
    if reduced.path != full.path:
        raise PathError(f"the reduced deck is of {reduced.path} and the full deck of {full.path}")
    if len(reduced.crossings) != len(full.crossings):
        raise PathError(f"{reduced.path}: the reduced deck measured {len(reduced.crossings)} crossings and the full "
                        f"deck {len(full.crossings)}")
    rows = []
    for index, (ours, whole) in enumerate(zip(reduced.crossings, full.crossings)):
        if (ours.net, ours.edge) != (whole.net, whole.edge):
            raise PathError(f"{reduced.path}: crossing {index} is {ours.net} ({ours.edge}) in the reduced deck and "
                            f"{whole.net} ({whole.edge}) in the full deck")
        before = (0.0, 0.0) if index == 0 else (reduced.crossings[index - 1].arrival, full.crossings[index - 1].arrival)
        delay_reduced, delay_full = ours.arrival - before[0], whole.arrival - before[1]
        if not (delay_full > 0 and whole.arrival > 0):
            raise PathError(f"{reduced.path}: the full deck's delay to {whole.net} is {delay_full * 1e12:.3g} ps, "
                            "not positive")
        rows.append(StageDifference(ours.net, ours.edge, ours.arrival, whole.arrival,
                                    100.0 * (delay_reduced - delay_full) / delay_full))
    return rows


@dataclass
class Correlated:
    """One path at one corner. An unsensitisable path has no timing with ixcor's Liberty and no deck, and a
    path whose deck glitched has the glitch in place of a deck."""
    corner: str
    shipped: TimedPath
    ours: TimedPath | None
    sensitisation: object
    deck: object | None = None
    glitch: str | None = None
    cover: str | None = None  # the cell it was chosen to run through, where no other chosen path did
    full: object | None = None  # the full-netlist deck's result, where one was run
    full_failure: str | None = None  # why the full-netlist deck failed the path, where it did
    replaced: list = field(default_factory=list)  # per stage, (instance, cell, how) the reduced deck replaced
    evidence: dict = field(default_factory=dict)  # extracted deck kind -> its result
    evidence_failure: dict = field(default_factory=dict)  # extracted deck kind -> why it gave no figure
    side_order: list = field(default_factory=list)  # per stage, its arc's side states slowest first ([] at launch)
    gated: bool = True  # False at a corner where only the shipped Liberty's evidence runs

    @property
    def correlated(self) -> bool:
        return self.deck is not None

    @property
    def kind(self) -> str:
        return self.shipped.kind

    def differences(self) -> list[StageDifference]:
        if self.deck is None or self.full is None:
            raise PathError(f"{self.corner} {self.shipped.name} lacks its reduced or its full-netlist deck")
        return deck_differences(self.deck, self.full)

    def stage_rows(self) -> list[tuple[str, str, float, float, float]]:
        """(pin, edge, shipped arrival, ixcor arrival, ngspice arrival) at every stage output."""
        if not len(self.shipped.stages) == len(self.ours.stages) == len(self.deck.crossings):
            raise PathError(f"{self.corner} {self.shipped.name}: {len(self.shipped.stages)} stages with the shipped "
                            f"Liberty, {len(self.ours.stages)} with ixcor's and {len(self.deck.crossings)} crossings")
        rows = []
        for shipped, ours, crossing in zip(self.shipped.stages, self.ours.stages, self.deck.crossings):
            rows.append((f"{shipped.instance}/{shipped.output_pin}", shipped.output_edge,
                         from_clock(self.shipped, shipped.arrival), from_clock(self.ours, ours.arrival),
                         crossing.arrival))
        return rows

    def deck_of(self, kind: str):
        """The result of the plain reduced deck or of an extracted deck, None where that deck gave none."""
        if kind not in SHIPPED_DECKS:
            raise PathError(f"{kind!r} is not a deck kind that the shipped Liberty is compared with")
        return self.deck if kind == REDUCED else self.evidence.get(kind)

    def shipped_stages(self, kind: str) -> list[ShippedStage]:
        """Stage by stage, the shipped Liberty's arrival against the deck's of one kind."""
        deck = self.deck_of(kind)
        if deck is None:
            raise PathError(f"{self.corner} {self.shipped.name} has no {kind} deck result")
        if len(self.shipped.stages) != len(deck.crossings):
            raise PathError(f"{self.corner} {self.shipped.name}: {len(self.shipped.stages)} stages with the shipped "
                            f"Liberty and {len(deck.crossings)} crossings in the {kind} deck")
        rows, before = [], (0.0, 0.0)
        for stage, crossing in zip(self.shipped.stages, deck.crossings):
            pin = f"{stage.instance}/{stage.output_pin}"
            if (self.deck.crossings[len(rows)].net, self.deck.crossings[len(rows)].edge) != (crossing.net,
                                                                                         crossing.edge):
                raise PathError(f"{self.corner} {self.shipped.name}: the {kind} deck measured {crossing.net} "
                                f"({crossing.edge}) where the reduced deck measured another net or edge")
            if stage.output_edge != crossing.edge:
                raise PathError(f"{self.corner} {self.shipped.name}: {pin} is {stage.output_edge} with the shipped "
                                f"Liberty and {crossing.edge} in the {kind} deck")
            shipped = from_clock(self.shipped, stage.arrival)
            delay_shipped, delay_spice = shipped - before[0], crossing.arrival - before[1]
            if not delay_spice > 0:
                raise PathError(f"{self.corner} {self.shipped.name}: the {kind} deck's delay to {pin} is "
                                f"{delay_spice * 1e12:.3g} ps, not positive")
            rows.append(ShippedStage(pin, stage.output_edge, shipped, crossing.arrival,
                                     100.0 * (delay_shipped - delay_spice) / delay_spice))
            before = (shipped, crossing.arrival)
        return rows

    def shipped_error(self, kind: str) -> float:
        """The shipped Liberty's whole-path arrival against one deck kind's, in %."""
        deck = self.deck_of(kind)
        if deck is None:
            raise PathError(f"{self.corner} {self.shipped.name} has no {kind} deck result")
        return error_pct(from_clock(self.shipped, self.shipped.arrival), deck.crossings[-1].arrival)

    @property
    def spice_arrival(self) -> float:
        return self.deck.crossings[-1].arrival

    @property
    def error_ours(self) -> float:
        return error_pct(from_clock(self.ours, self.ours.arrival), self.spice_arrival)

    @property
    def error_shipped(self) -> float:
        return error_pct(from_clock(self.shipped, self.shipped.arrival), self.spice_arrival)

    @property
    def spice_slack(self) -> float | None:
        """ngspice's arrival against the shipped Liberty's required time: the required time less the arrival for
        a setup path, the arrival less the required time for a hold path."""
        if self.shipped.required is None:
            return None
        arrival = self.spice_arrival + self.shipped.stages[0].input_arrival
        if self.kind == "hold":
            return arrival - self.shipped.required
        return self.shipped.required - arrival


@dataclass
class Gate:
    passed: bool
    lines: list[str] = field(default_factory=list)


def gate(results: list[Correlated], corners: list[str], kinds: tuple[str, ...] = KINDS, bound: float = BOUND_PCT,
         least: int = LEAST_PATHS) -> Gate:
    """Every correlated path within bound in whole-path arrival with ixcor's Liberty, at least `least`
    correlated paths of each kind at every corner, and no path that its full-netlist deck failed."""
    lines, passed = [], True
    seen = set()
    for kind in kinds:
        if kind not in KINDS:
            raise PathError(f"the gate was given paths of kind {kind!r}, which is neither setup nor hold")
    for result in results:
        key = (result.corner, result.kind, tuple(result.shipped.pins))
        if result.corner not in corners:
            raise PathError(f"{result.shipped.name} is at {result.corner}, which the gate was not given")
        if result.kind not in kinds:
            raise PathError(f"{result.shipped.name} is a {result.kind} path, a kind the gate was not given")
        if key in seen:
            raise PathError(f"{result.kind} path {result.shipped.name} stands twice at {result.corner}")
        seen.add(key)
    for corner in corners:
        for kind in kinds:
            here = [result for result in results
                    if result.corner == corner and result.kind == kind and result.correlated]
            failed = False
            if len(here) < least:
                failed = True
                lines.append(f"FAIL {corner}: {len(here)} correlated {kind} paths, fewer than {least}")
            for result in here:
                error = result.error_ours
                if abs(error) > bound:
                    failed = True
                    lines.append(f"FAIL {corner} {kind} {result.shipped.name}: whole-path arrival {error:+.2f}% "
                                 f"from ngspice, over {bound:g}%")
            # the reason names the path
            for result in results:
                if result.corner == corner and result.kind == kind and result.full_failure:
                    failed = True
                    lines.append(f"FAIL {corner} {kind} full-netlist deck: {result.full_failure}")
            if not failed and not here:
                lines.append(f"PASS {corner}: no correlated {kind} paths, and none needed")
            elif not failed:
                worst = min(here, key=lambda result: (-abs(result.error_ours), result.shipped.name))
                lines.append(f"PASS {corner}: {len(here)} correlated {kind} paths, worst {worst.error_ours:+.2f}% "
                             f"({worst.shipped.name})")
            passed = passed and not failed
    return Gate(passed, lines)
