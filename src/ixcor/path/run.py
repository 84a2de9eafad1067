"""ixcor path: the datapath mapped once, its worst setup and hold paths at each corner, and their decks.

Each chosen path is run as a reduced deck, in rounds that replace a path whose deck glitched. At a path corner the
first paths of each kind (or all) are run again as full-netlist decks. At a corner of the shipped Liberty's
evidence every correlated path is run again as two decks of extracted cells, one with each model library. The
full-netlist and extracted decks of all corners go in one batch.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from ..corners import corner as corner_of
from ..nldm.characterise import Characteriser, Settings
from ..liberty.header import read_header
from ..spice.cache import Cache
from ..spice.pool import run_all
from ..spice.runner import Runner
from ..spice.trim import channel_lengths, devices, trimmed_library
from . import sta
from .correlate import KINDS, Correlated, pin_capacitances, sdc_timing, shipped_pin_capacitances
from .deck import COMBINED, EXTRACTED, FULL, ORIGINAL, STORAGE, Timing, extracted_deck, full_deck, reduced_deck, \
    replaced_cells
from .mapping import map_datapath
from .model import PathError
from .netlist import read_netlist
from .order import slowest_first
from .sdf import round_trip
from .sensitise import cell_functions, sensitise
from .simulate import DeckError, DeckGlitch, run_deck


# paths tried, one after another, for a cell that no chosen path crosses, where a deck glitches
COVER_TRIES = 3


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
    count: int  # correlated paths of each kind wanted at each corner, one an endpoint
    considered: int  # paths OpenSTA lists at each corner, worst first
    per_endpoint: int  # of those, at most this many an endpoint
    jobs: int
    cache: Cache
    kinds: tuple[str, ...] = KINDS
    full: int | None = None  # full-netlist decks for the first this many paths of each kind, None for all
    shipped_corners: list[str] | None = None  # corners of the shipped Liberty's evidence, None for the path corners
    extracted: dict[str, Path] | None = None  # every path cell's extracted netlist, for the evidence decks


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
    number: int | None = None  # the path's place among the corner's correlated paths of its kind, for the progress

    def __str__(self):
        number = self.index + 1 if self.number is None else self.number
        return (f"{self.corner} {self.deck.path.kind} path {number} ({self.deck.path.name}), "
                f"{self.deck.kind} deck")


@dataclass
class Glitch:
    """A deck that ran and showed a side input or path net that glitches, with the reason."""
    reason: str


@dataclass
class Failure:
    """An extracted deck that gave no figure, with the reason."""
    reason: str


def run_job(job: DeckJob, folder: Path):
    runner = Runner(job.deck.text, folder, f"{job.deck.kind}.{job.corner}.{job.index + 1}", job.cache, job.init)
    try:
        return run_deck(job.deck, runner, job.header, job.vdd, job.max_step)
    except DeckGlitch as error:
        return Glitch(str(error)) if job.deck.kind not in EXTRACTED else Failure(str(error))
    except DeckError as error:
        # an extracted deck is evidence on a path whose plain deck ran, so its failure is reported with it
        if job.deck.kind in EXTRACTED:
            return Failure(str(error))
        raise
    finally:
        runner.close()


def check_registers(views: dict, subckts: dict, netlists: dict) -> None:
    """Every register of the path set is set by .ic on the storage nodes that STORAGE names, which are the
    Magic names of its extracted netlist, so a register without both fails here."""
    for cell, view in views.items():
        if view.ff is None:
            continue
        if cell not in STORAGE:
            raise PathError(f"{cell} is a register whose storage nodes are not known, so a deck cannot set it")
        if cell not in netlists:
            raise PathError(f"{cell} is a register without its extracted netlist, whose storage nodes the decks set")
        text = subckts[cell][1]
        missing = [node for node in STORAGE[cell] if not re.search(rf"(?<!\S){re.escape(node)}(?!\S)", text)]
        if missing:
            raise PathError(f"the netlist of {cell} has no storage node {missing[0]}")


def subckt_of(path: Path) -> tuple[list[str], str]:
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PathError(f"{path} holds no .subckt")
    return match.group(2).split(), text


def choose(listed: list, sensitised, count: int, taken: list = (), excluded: list = ()) -> tuple[list, list, list]:
    """The paths to correlate, the unsensitisable paths found with their results, and the paths not chosen.

    listed is in slack order, worst first, and sensitised gives a path's sensitisation. A chosen path
    needs an endpoint that no chosen or taken path has. A first pass also needs a launch register that no
    chosen or taken path has, so that the chosen paths do not all share one register's first stages, and a
    second pass fills the count from the paths that are left. Taken and excluded paths are not chosen again."""
    results, chosen = {}, []
    endpoints = {f"{path.capture}/{path.capture_pin}" for path in taken}
    launches = {path.launch for path in taken}
    skipped = [id(path) for path in (*taken, *excluded)]

    def take(path, new_launch: bool) -> None:
        endpoint = f"{path.capture}/{path.capture_pin}"
        if len(chosen) == count or endpoint in endpoints or (new_launch and path.launch in launches):
            return
        if id(path) not in results:
            results[id(path)] = sensitised(path)
        if results[id(path)].unsensitisable:
            return
        chosen.append(path)
        endpoints.add(endpoint)
        launches.add(path.launch)

    for new_launch in (True, False):
        for path in listed:
            if id(path) not in skipped and all(path is not other for other in chosen):
                take(path, new_launch)
    order = {id(path): index for index, path in enumerate(listed)}
    chosen.sort(key=lambda path: order[id(path)])
    unsensitisable = [(path, results[id(path)]) for path in listed
                      if id(path) in results and results[id(path)].unsensitisable]
    left = [path for path in listed if id(path) not in skipped and all(path is not other for other in chosen)
            and not (id(path) in results and results[id(path)].unsensitisable)]
    return chosen, unsensitisable, left


def first_sensitisable(listed: list, sensitised, done: list):
    """The first path of listed, in its order, that is not done and can be sensitised, or None."""
    finished = {tuple(path.pins) for path in done}
    for path in listed:
        if tuple(path.pins) not in finished and not sensitised(path).unsensitisable:
            return path
    return None


def unsensitisable_results(corner: str, kind: str, met: list, found: dict, gated: bool = True) -> list[Correlated]:
    """The paths of a kind found unsensitisable, in order of slack, worst first. found maps (kind, pins) to a
    path's sensitisation."""
    return [Correlated(corner, path, None, found[(kind, tuple(path.pins))], gated=gated)
            for path in sorted(met, key=sta.rank)
            if path.kind == kind and found[(kind, tuple(path.pins))].unsensitisable]


def correlate(setup: Setup, progress=None) -> tuple[list[Correlated], dict]:
    """Every path reported at every corner, and what the run used: the netlist, its Verilog, the choice, the
    corners of the shipped Liberty's evidence and the SDF checks."""
    # ngspice, Yosys and OpenSTA each run in a folder of their own, so every path they read is absolute
    kit, out = setup.kit, Path(setup.out).resolve()
    settings = Settings()
    for kind in setup.kinds:
        if kind not in KINDS:
            raise PathError(f"paths of kind {kind!r} were asked for, which is neither setup nor hold")
    if setup.full is not None and (isinstance(setup.full, bool) or not isinstance(setup.full, int) or setup.full < 0):
        raise PathError(f"the number of full-netlist decks of each kind must be a whole number, not {setup.full!r}")
    shipped_corners = list(setup.corners if setup.shipped_corners is None else setup.shipped_corners)
    # the path corners first, then the corners of the evidence alone
    corners = list(dict.fromkeys(list(setup.corners) + shipped_corners))
    if shipped_corners:
        missing = [cell for cell in setup.cells if cell not in (setup.extracted or {})]
        if missing:
            raise PathError(f"the shipped Liberty's evidence needs every path cell extracted, and {missing[0]} is not")

    # one netlist, mapped with the first corner's shipped Liberty
    verilog, json_netlist = map_datapath(setup.design, setup.top, kit.liberty_path(setup.corners[0]),
                                         setup.cells, out / "map")
    views = {cell: kit.cell_view(cell, setup.corners[0]) for cell in setup.cells}
    directions = {cell: {pin.name: pin.direction for pin in view.pins} for cell, view in views.items()}
    netlist = read_netlist(json_netlist, directions, setup.top)
    functions = cell_functions(views)

    # cell netlists: the kit's, and the registers' extracted ones; in the evidence decks every cell's extracted one
    subckts = {}
    for cell in setup.cells:
        subckts[cell] = subckt_of(setup.netlists[cell]) if cell in setup.netlists else setup.kit.subckt(cell)
    check_registers(views, subckts, setup.netlists)
    include = out / "cells.spice"
    include.write_text("* cell netlists of the path decks, written by ixcor path\n"
                       + "".join(subckts[cell][1] for cell in setup.cells))
    sections = list(dict.fromkeys(corner_of(name).process for name in corners))
    models = library_for(kit, "combined", subckts.values(), out / "models", sections)

    extracted, libraries = {}, {}
    if shipped_corners:
        extracted = {cell: subckt_of(setup.extracted[cell]) for cell in setup.cells}
        check_registers(views, extracted, setup.extracted)
        extracted_include = out / "cells.extracted.spice"
        extracted_include.write_text("* extracted cell netlists of the evidence decks, written by ixcor path\n"
                                     + "".join(extracted[cell][1] for cell in setup.cells))
        evidence_sections = list(dict.fromkeys(corner_of(name).process for name in shipped_corners))
        libraries = {COMBINED: library_for(kit, "combined", extracted.values(), out / "models", evidence_sections),
                     ORIGINAL: library_for(kit, "original", extracted.values(), out / "models", evidence_sections)}
        inits = {COMBINED: kit.spice_init("combined"), ORIGINAL: kit.spice_init("original")}
    clock_slew, input_slew, output_load = sdc_timing(setup.sdc, read_header(kit.liberty_path(setup.corners[0])))
    timing = Timing(clock_slew, input_slew, output_load)

    results, choice, late_batch, checks = [], {}, [], []
    for corner_name in corners:
        corner = corner_of(corner_name)
        gated = corner_name in setup.corners
        header = read_header(kit.liberty_path(corner_name))
        shipped_caps = shipped_pin_capacitances(kit, setup.cells, corner_name)
        # outside cells load a plain deck with ixcor's pin capacitance where its library holds every cell
        caps = pin_capacitances(setup.libs[corner_name]) if gated else shipped_caps
        found_once, met, decks = {}, [], [0]
        choice[corner_name] = {}
        here = []

        def sensitised(path):
            key = (path.kind, tuple(path.pins))
            if key not in found_once:
                found_once[key] = sensitise(netlist, functions, path)
                met.append(path)
            return found_once[key]

        for kind in setup.kinds:
            listed = sta.select(verilog, setup.top, kit.liberty_path(corner_name), setup.sdc,
                                out / corner_name / f"select.{kind}", setup.considered, setup.per_endpoint, kind=kind)
            accepted, glitched, rounds = [], [], 0

            def run_round(chosen: list, cover: str | None = None) -> None:
                nonlocal rounds
                rounds += 1
                batch = build_decks(setup, corner_name, corner, header, chosen, caps, netlist, functions, models,
                                    include, subckts, timing, settings, verilog,
                                    out / corner_name / f"retime.{kind}.{rounds}", decks[0], gated)
                decks[0] += len(batch)
                outcomes = run_all([job for _, job in batch], run_job, out / "runs", setup.jobs, progress=progress)
                for (result, _), outcome in zip(batch, outcomes):
                    result.cover = cover
                    if isinstance(outcome, Glitch):
                        result.glitch = outcome.reason
                        glitched.append(result)
                    else:
                        result.deck = outcome
                        accepted.append(result)

            # rounds: a deck whose side input or path net glitches does not time the path's own event, so its
            # path is reported with the glitch and another path is chosen in its place
            while len(accepted) < setup.count:
                chosen, _, _ = choose(listed, sensitised, setup.count - len(accepted),
                                      taken=[result.shipped for result in accepted],
                                      excluded=[result.shipped for result in glitched])
                if not chosen:
                    break
                run_round(chosen)
            not_chosen = len([path for path in listed if not ((kind, tuple(path.pins)) in found_once and
                                                              found_once[(kind, tuple(path.pins))].unsensitisable)]) \
                - len(accepted) - len(glitched)

            # each cell of the netlist that no correlated setup path runs through gets the worst sensitisable
            # setup path through one of its instances, so that the gate judges its tables too
            covers = {}
            if kind == "setup" and gated:
                present = {instance.cell for instance in netlist.instances.values()}
                for cell in setup.cells:
                    crossed = {stage.cell for result in accepted for stage in result.ours.stages}
                    if cell not in present or cell in crossed:
                        continue
                    # a cell with no register-to-register path through it is named in the report as found
                    # without one
                    through = sta.select(verilog, setup.top, kit.liberty_path(corner_name), setup.sdc,
                                         out / corner_name / f"select.{cell}", setup.considered, setup.per_endpoint,
                                         through_cell=cell, none_found=True)
                    covers[cell] = None
                    for _ in range(COVER_TRIES):
                        path = first_sensitisable(through, sensitised,
                                                  [result.shipped for result in accepted + glitched])
                        if path is None:
                            break
                        run_round([path], cell)
                        if accepted and accepted[-1].shipped is path:
                            covers[cell] = path.name
                            break

            # the SDF of ixcor's Liberty times the shipped Liberty's worst setup path with its annotated delays
            if kind == "setup" and gated:
                checks.append(round_trip(verilog, setup.top, setup.libs[corner_name], setup.sdc,
                                         out / corner_name / "sdf", listed[0], corner_name))

            unsensitisable = unsensitisable_results(corner_name, kind, met, found_once, gated)
            order = {tuple(path.pins): index for index, path in enumerate(met) if path.kind == kind}
            here += unsensitisable + glitched + sorted(accepted, key=lambda result: order[tuple(result.shipped.pins)])
            choice[corner_name][kind] = {"listed": len(listed), "chosen": len(accepted), "rounds": rounds,
                                         "not_chosen": not_chosen, "covers": covers}

        # full-netlist decks of the first correlated paths of each kind, in report order
        for kind in setup.kinds if gated else ():
            ready = [result for result in here if result.kind == kind and result.correlated]
            for number, result in enumerate(ready if setup.full is None else ready[:setup.full], start=1):
                deck = full_deck(netlist, result.ours, result.sensitisation, corner, header, timing, str(models),
                                 str(include), subckts, caps, settings.method, settings.reltol)
                late_batch.append((result, DeckJob(corner_name, len(late_batch), deck, header, corner.vdd,
                                                   kit.spice_init(), setup.cache, settings.max_step, number)))

        # the same paths with every cell extracted, once with each model library
        if corner_name in shipped_corners:
            for path_kind in setup.kinds:
                ready = [result for result in here if result.kind == path_kind and result.correlated]
                for number, result in enumerate(ready, start=1):
                    for kind in EXTRACTED:
                        deck = extracted_deck(kind, netlist, result.ours or result.shipped, result.sensitisation,
                                              corner, header, timing, str(libraries[kind]), str(extracted_include),
                                              extracted, shipped_caps, settings.method, settings.reltol)
                        late_batch.append((result, DeckJob(corner_name, len(late_batch), deck, header, corner.vdd,
                                                           inits[kind], setup.cache, settings.max_step, number)))
        results += here

    # the full-netlist decks first, the longest first, so that the workers finish together
    late_batch.sort(key=lambda item: (item[1].deck.kind != FULL, -item[1].deck.stop, item[1].index))
    if late_batch:
        outcomes = run_all([job for _, job in late_batch], run_job, out / "runs", setup.jobs, progress=progress)
        for (result, job), outcome in zip(late_batch, outcomes):
            kind = job.deck.kind
            if kind == FULL and isinstance(outcome, Glitch):
                result.full_failure = outcome.reason
            elif kind == FULL:
                result.full = outcome
            elif isinstance(outcome, Failure):
                result.evidence_failure[kind] = outcome.reason
            else:
                result.evidence[kind] = outcome
    return results, {"netlist": netlist, "verilog": verilog, "choice": choice, "shipped_corners": shipped_corners,
                     "sdf": checks}


def library_for(kit, library: str, cells, folder: Path, sections: list[str]) -> Path:
    """One of the kit's model libraries trimmed to the devices and channel lengths of the cell netlists.

    ngspice copies every bin of a device's models for each instance, so the library keeps only the bins the
    cells' channel lengths can select, which a deck of the whole netlist needs to load in reasonable memory."""
    texts = [text for _, text in cells]
    wanted = set().union(*(devices(text) for text in texts))
    lengths = {}
    for text in texts:
        for device, used in channel_lengths(text).items():
            lengths.setdefault(device, set()).update(used)
    return trimmed_library(kit.models_lib(library), wanted, folder, used=sections, lengths=lengths)


def build_decks(setup, corner_name, corner, header, chosen, caps, netlist, functions, models, include, subckts,
                timing, settings, verilog, folder, first: int, gated: bool = True) -> list:
    """Each chosen path timed with ixcor's Liberty where the corner is a path corner, sensitised with its side
    states slowest first, and its reduced deck. The paths are all of one kind. At a corner of the shipped
    Liberty's evidence alone the deck is built on the shipped Liberty's timing."""
    kit, out = setup.kit, Path(setup.out).resolve()
    ours = sta.retime(verilog, setup.top, setup.libs[corner_name], setup.sdc, folder, chosen) if gated else chosen
    characterisers, batch = {}, []

    def characteriser(cell):
        if cell not in characterisers:
            characterisers[cell] = Characteriser.from_kit(kit, cell, corner_name, out / "order", setup.cache,
                                                          settings, models=models)
        return characterisers[cell]

    try:
        for shipped, timed in zip(chosen, ours):
            candidates = [[]] + [slowest_first(characteriser(stage.cell), stage) for stage in timed.stages[1:]]
            found = sensitise(netlist, functions, timed, candidates)
            if found.unsensitisable:
                raise PathError(f"{timed.name} at {corner_name} was sensitised with every side state allowed, "
                                f"but not with them in order of delay: {found.reason}")
            result = Correlated(corner_name, shipped, timed if gated else None, found, side_order=candidates,
                                gated=gated)
            deck = reduced_deck(netlist, timed, found, corner, header, timing, str(models), str(include),
                                subckts, caps, settings.method, settings.reltol)
            result.replaced = replaced_cells(netlist, timed, deck.kept)
            batch.append((result, DeckJob(corner_name, first + len(batch), deck, header, corner.vdd, kit.spice_init(),
                                          setup.cache, settings.max_step)))
    finally:
        for used in characterisers.values():
            used.bench.close()
    return batch
