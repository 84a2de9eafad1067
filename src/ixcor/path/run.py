"""ixcor path: the datapath mapped once, its worst setup paths at each path corner, and their decks."""

import re
from dataclasses import dataclass
from pathlib import Path

from ..corners import corner as corner_of
from ..nldm.characterise import Characteriser, Settings
from ..liberty.header import read_header
from ..spice.cache import Cache
from ..spice.pool import run_all
from ..spice.runner import Runner
from ..spice.trim import devices, trimmed_library
from . import sta
from .correlate import Correlated, pin_capacitances, sdc_timing
from .deck import Timing, reduced_deck
from .mapping import map_datapath
from .model import PathError
from .netlist import read_netlist
from .order import slowest_first
from .sensitise import cell_functions, sensitise
from .simulate import run_deck


@dataclass
class Setup:
    kit: object
    design: Path
    top: str
    sdc: Path
    corners: list[str]
    cells: list[str]  # the path set, full names
    libs: dict[str, Path]  # ixcor's Liberty of each corner
    netlists: dict[str, Path]  # the registers' extracted netlists
    out: Path
    count: int  # correlated paths wanted at each corner, one an endpoint
    considered: int  # paths OpenSTA lists at each corner, worst first
    per_endpoint: int  # of those, at most this many an endpoint
    jobs: int
    cache: Cache


@dataclass
class DeckJob:
    corner: str
    index: int
    deck: object
    header: object
    vdd: float
    init: list[str]
    cache: Cache
    max_step: float

    def __str__(self):
        return f"{self.corner} path {self.index + 1} ({self.deck.path.name})"


def run_job(job: DeckJob, folder: Path):
    runner = Runner(job.deck.text, folder, f"path.{job.corner}.{job.index + 1}", job.cache, job.init)
    try:
        return run_deck(job.deck, runner, job.header, job.vdd, job.max_step)
    finally:
        runner.close()


def subckt_of(path: Path) -> tuple[list[str], str]:
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PathError(f"{path} holds no .subckt")
    return match.group(2).split(), text


def choose(listed: list, sensitised, count: int) -> tuple[list, list, list]:
    """The paths to correlate, the unsensitisable paths met on the way with their results, and the paths passed
    over. listed is in slack order, worst first, and sensitised gives a path's sensitisation. Each endpoint gets
    one correlated path, the worst that can be sensitised, until count are chosen."""
    chosen, unsensitisable, passed_over, covered = [], [], [], set()
    for path in listed:
        if len(chosen) == count:
            break
        endpoint = f"{path.capture}/{path.capture_pin}"
        if endpoint in covered:
            passed_over.append(path)
            continue
        found = sensitised(path)
        if found.unsensitisable:
            unsensitisable.append((path, found))
            continue
        covered.add(endpoint)
        chosen.append(path)
    return chosen, unsensitisable, passed_over


def correlate(setup: Setup, progress=None) -> tuple[list[Correlated], dict]:
    """Every chosen path at every corner, and what the run used (netlist cell counts, deck sizes)."""
    kit, out = setup.kit, Path(setup.out)
    settings = Settings()

    # one netlist, mapped with the first corner's shipped Liberty
    verilog, json_netlist = map_datapath(setup.design, setup.top, kit.liberty_path(setup.corners[0]),
                                         setup.cells, out / "map")
    views = {cell: kit.cell_view(cell, setup.corners[0]) for cell in setup.cells}
    directions = {cell: {pin.name: pin.direction for pin in view.pins} for cell, view in views.items()}
    netlist = read_netlist(json_netlist, directions, setup.top)
    functions = cell_functions(views)

    # cell netlists: the kit's, and the registers' extracted ones
    subckts = {}
    for cell in setup.cells:
        subckts[cell] = subckt_of(setup.netlists[cell]) if cell in setup.netlists else setup.kit.subckt(cell)
    include = out / "cells.spice"
    include.write_text("* cell netlists of the path decks, written by ixcor path\n"
                       + "".join(subckts[cell][1] for cell in setup.cells))
    wanted = set().union(*(devices(text) for _, text in subckts.values()))
    sections = list(dict.fromkeys(corner_of(name).process for name in setup.corners))
    models = trimmed_library(kit.models_lib(), wanted, out / "models", used=sections)
    clock_slew, input_slew, output_load = sdc_timing(setup.sdc)
    timing = Timing(clock_slew, input_slew, output_load)

    results, jobs, choice = [], [], {}
    for corner_name in setup.corners:
        corner = corner_of(corner_name)
        header = read_header(kit.liberty_path(corner_name))
        listed = sta.select(verilog, setup.top, kit.liberty_path(corner_name), setup.sdc,
                            out / corner_name / "select", setup.considered, setup.per_endpoint)

        chosen, unsensitisable, passed_over = choose(listed, lambda path: sensitise(netlist, functions, path),
                                                      setup.count)
        results += [Correlated(corner_name, path, None, found) for path, found in unsensitisable]
        choice[corner_name] = {"listed": len(listed), "passed_over": len(passed_over), "chosen": len(chosen)}
        if not chosen:
            continue

        ours = sta.retime(verilog, setup.top, setup.libs[corner_name], setup.sdc, out / corner_name / "retime", chosen)
        caps = pin_capacitances(setup.libs[corner_name])
        characterisers = {}

        def characteriser(cell):
            if cell not in characterisers:
                characterisers[cell] = Characteriser.from_kit(kit, cell, corner_name, out / "order", setup.cache,
                                                              settings, models=models)
            return characterisers[cell]

        try:
            for index, (shipped, timed) in enumerate(zip(chosen, ours)):
                candidates = [[]] + [slowest_first(characteriser(stage.cell), stage) for stage in timed.stages[1:]]
                found = sensitise(netlist, functions, timed, candidates)
                if found.unsensitisable:
                    raise PathError(f"{timed.name} at {corner_name} was sensitised with every side state allowed, "
                                    f"but not with them in order of delay: {found.reason}")
                result = Correlated(corner_name, shipped, timed, found)
                results.append(result)
                deck = reduced_deck(netlist, timed, found, corner, header, timing, str(models), str(include),
                                    subckts, caps, settings.method, settings.reltol)
                jobs.append((result, DeckJob(corner_name, index, deck, header, corner.vdd, kit.spice_init(),
                                             setup.cache, settings.max_step)))
        finally:
            for used in characterisers.values():
                used.bench.close()

    decks = run_all([job for _, job in jobs], run_job, out / "runs", setup.jobs, progress=progress)
    for (result, _), deck in zip(jobs, decks):
        result.deck = deck
    return results, {"netlist": netlist, "verilog": verilog, "choice": choice}
