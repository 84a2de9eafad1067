"""The max_capacitance ladder when its top load settles long after the slew limit."""

import re
from dataclasses import replace

import pytest

from ixcor.kit import Kit
from ixcor.liberty.header import read_header
from ixcor.nldm.arcs import cell_arcs
from ixcor.nldm.bench import Event, Result, Unsettled
from ixcor.nldm.characterise import Characteriser, Settings
from ixcor.spice.cache import Cache
from ixcor.spice.trim import devices, trimmed_library

CORNER = "ss_n40C_1v60"
NS = 1e-9
FF = 1e-15


# the window on a stub bench

class SlowBench:
    """Settles only in a stop time of at least `needed` seconds, and records every stop it is given."""

    slots = 2

    def __init__(self, needed: float):
        self.needed = needed
        self.stops = []

    def transient(self, waveforms, loads, events: list[Event], stop: float, *rest, **options):
        self.stops.append(stop)
        if stop < self.needed:
            raise Unsettled(f"Y of copy 7 does not fall cleanly on A rise: stop {stop:.3g} s")
        return [Result([0.0] * len(loads), [k * 0.1 * NS for k in range(len(loads))]) for _ in events], {}


def stubbed(needed: float, settings: Settings = Settings()) -> tuple[Characteriser, SlowBench]:
    kit = Kit()
    bench = SlowBench(needed)
    characteriser = Characteriser(kit.cell_view("nor4_1", CORNER), None, read_header(kit.liberty_path(CORNER)),
                                  bench, settings)
    return characteriser, bench


def first_arc(characteriser):
    arc = next(arc for arc in cell_arcs(characteriser.view) if arc.related_pin == "A")
    return arc, characteriser.cases(arc)[0]


def test_a_ladder_that_settles_runs_once_a_bench():
    characteriser, bench = stubbed(0.0)
    arc, case = first_arc(characteriser)
    slews = characteriser.ladder_slews(arc, case, [FF * k for k in range(1, 9)], 8 * NS)
    # four benches of two loads, each given slews 0 and 0.1 ns by the stub
    assert slews == pytest.approx([0.0, 0.1 * NS] * 4)
    assert len(bench.stops) == 4


def test_the_window_doubles_until_the_ladder_settles():
    characteriser, bench = stubbed(0.0)
    arc, case = first_arc(characteriser)
    characteriser.ladder_slews(arc, case, [FF], 8 * NS)
    once = bench.stops[0]

    characteriser, bench = stubbed(once + 1e-12)
    characteriser.ladder_slews(arc, case, [FF], 8 * NS)
    assert len(bench.stops) == 2
    # two windows of 8 ns and then of 16 ns follow the ramps
    assert bench.stops[1] - bench.stops[0] == pytest.approx(2 * 8 * NS)


def test_a_ladder_that_never_settles_fails_after_its_last_try():
    characteriser, bench = stubbed(1.0)
    arc, case = first_arc(characteriser)
    with pytest.raises(Unsettled, match=r"in windows of up to 32 ns after 3 runs"):
        characteriser.ladder_slews(arc, case, [FF], 8 * NS)
    assert len(bench.stops) == 3


def test_no_second_try_when_none_is_allowed():
    characteriser, bench = stubbed(1.0, replace(Settings(), settle_tries=0))
    arc, case = first_arc(characteriser)
    with pytest.raises(Unsettled, match=r"after 1 runs"):
        characteriser.ladder_slews(arc, case, [FF], 8 * NS)
    assert len(bench.stops) == 1


# nor4_1 A in ngspice: a 4.4 ns slew at 50 fF that needs about 9.5 ns to settle, against a first window of 8 ns

@pytest.fixture(scope="module")
def nor4(tmp_path_factory):
    kit = Kit()
    folder = tmp_path_factory.mktemp("nor4")
    models = trimmed_library(kit.models_lib(), devices(kit.subckt("nor4_1")[1]), folder / "models")

    def build(settings):
        return Characteriser.from_kit(kit, "nor4_1", CORNER, folder, Cache(None), settings, models)
    return build


def arcs_of_a(characteriser):
    return [arc for arc in cell_arcs(characteriser.view) if arc.related_pin == "A"]


def test_nor4_fails_in_one_fixed_window(nor4):
    characteriser = nor4(replace(Settings(), settle_tries=0))
    try:
        with pytest.raises(Unsettled, match="does not (rise|fall) cleanly"):
            characteriser.max_load(arcs_of_a(characteriser))
    finally:
        characteriser.bench.close()


def test_nor4_limit_lies_inside_the_ladder(nor4):
    characteriser = nor4(Settings())
    try:
        load = characteriser.max_load(arcs_of_a(characteriser))
    finally:
        characteriser.bench.close()

    # inside the first ladder, and within a factor of two of the kit's own max_capacitance at this corner
    print(f"nor4_1 max_capacitance at {CORNER}: {load / FF:.2f} fF, the kit's {shipped_max_capacitance('nor4_1') / FF:.2f} fF")
    assert 0.5 * FF < load < 50 * FF
    assert 0.5 < load / shipped_max_capacitance("nor4_1") < 2, load


def shipped_max_capacitance(cell: str) -> float:
    """The single output's max_capacitance in the kit's Liberty at CORNER, in farads (its unit is 1 pF)."""
    text = Kit().liberty_path(CORNER).read_text()
    start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    match = re.compile(r"max_capacitance : ([0-9.eE+-]+);").search(text, start)
    assert 'capacitive_load_unit(1.0000000000, "pf");' in text
    return float(match.group(1)) * 1e-12


# bench widths

@pytest.mark.parametrize("transistors, sizes", [(2, (1, 2, 4, 8)), (4, (1, 2, 4)), (7, (1, 2, 4)), (8, (1, 2)),
                                                (15, (1, 2)), (16, (1,)), (30, (1,)), (31, (1,))])
def test_a_bench_holds_at_most_thirty_transistors(transistors, sizes):
    assert Settings().bench_sizes(transistors) == sizes
