"""Path correlation at one corner: OpenSTA's worst setup paths against their reduced decks.

The paths are chosen with the shipped Liberty and timed again with ixcor's, pin for pin. Each is
sensitised over two frames, rebuilt as a reduced deck of the cells' own netlists (the registers'
extracted ones), and run once. The gate compares ixcor's whole-path arrival with ngspice's.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from ..liberty.header import read_header
from .model import PathError, TimedPath

# the specification's bound on whole-path arrival, ixcor's Liberty against ngspice
BOUND_PCT = 10.0
# correlated setup paths that each path corner needs
LEAST_PATHS = 5


def pin_capacitances(lib: Path) -> dict[str, dict[str, float]]:
    """Each cell's input pins and their capacitance in farads, from a Liberty file."""
    header = read_header(lib)
    try:
        library = parse_liberty(Path(lib).read_text())
    except Exception as error:
        raise PathError(f"cannot parse {lib}: {error}") from None
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        pins = {}
        for pin in cell.get_groups("pin"):
            if str(pin.get("direction")).strip('"') != "input":
                continue
            pin_name = str(pin.args[0]).strip('"')
            value = pin.get("capacitance")
            if value is None:
                raise PathError(f"{lib}: pin {pin_name} of {name} has no capacitance")
            pins[pin_name] = float(value) * header.capacitive_load_unit
        found[name] = pins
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

    @property
    def correlated(self) -> bool:
        return self.deck is not None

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
        if self.shipped.required is None:
            return None
        return self.shipped.required - (self.spice_arrival + self.shipped.stages[0].input_arrival)


@dataclass
class Gate:
    passed: bool
    lines: list[str] = field(default_factory=list)


def gate(results: list[Correlated], corners: list[str], bound: float = BOUND_PCT,
         least: int = LEAST_PATHS) -> Gate:
    """Every correlated path within bound in whole-path arrival with ixcor's Liberty, and at least
    `least` correlated paths at every corner."""
    lines, passed = [], True
    seen = set()
    for result in results:
        key = (result.corner, tuple(result.shipped.pins))
        if result.corner not in corners:
            raise PathError(f"{result.shipped.name} is at {result.corner}, which the gate was not given")
        if key in seen:
            raise PathError(f"{result.shipped.name} stands twice at {result.corner}")
        seen.add(key)
    for corner in corners:
        here = [result for result in results if result.corner == corner and result.correlated]
        if len(here) < least:
            passed = False
            lines.append(f"FAIL {corner}: {len(here)} correlated setup paths, fewer than {least}")
        for result in here:
            error = result.error_ours
            if abs(error) > bound:
                passed = False
                lines.append(f"FAIL {corner} {result.shipped.name}: whole-path arrival {error:+.2f}% "
                             f"from ngspice, over {bound:g}%")
        if here and all(abs(result.error_ours) <= bound for result in here) and len(here) >= least:
            worst = min(here, key=lambda result: (-abs(result.error_ours), result.shipped.name))
            lines.append(f"PASS {corner}: {len(here)} correlated setup paths, worst {worst.error_ours:+.2f}% "
                         f"({worst.shipped.name})")
    return Gate(passed, lines)
