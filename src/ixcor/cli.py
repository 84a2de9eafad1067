"""The ixcor command."""

import argparse
import json
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NoReturn

from .corners import CornerError, corner as corner_of
from .extract import ExtractError, checked_netlist, extract as extract_cell
from .kit import Kit, KitError, transistors
from .liberty.header import HeaderError, read_header
from .liberty.writer import write_liberty
from .nldm.characterise import Characteriser, Settings
from .reports.corners import check_extracted, write_report
from .reports.cpu import cpu_report
from .reports.left_out import left_out_text
from .reports.signoff import ReportError, checkout_commit, git_commit
from .spice.cache import Cache
from .study import study_report
from .spice.pool import JobEnd, JobsFailed, run_all
from .spice.trim import TrimError, devices, trimmed_library

PROJECT = Path(__file__).resolve().parents[2]


class ConfigError(ValueError):
    pass


def read_config(config: Path) -> dict:
    try:
        return tomllib.loads(Path(config).read_text(encoding="utf-8"))
    except OSError as error:
        raise ConfigError(f"cannot read {config}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ConfigError(f"{config} is not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{config} is not valid TOML: {error}") from None


def listed_names(value, config: Path, name: str) -> list[str]:
    if not isinstance(value, list) or not all(isinstance(item, str) and item.strip() for item in value):
        raise ConfigError(f"{config}: {name} is not a list of names")
    if not value:
        raise ConfigError(f"{config}: {name} is empty")
    return [item.strip() for item in value]


def cell_list(config: Path, name: str) -> list[str]:
    data = read_config(config)
    if name not in data:
        raise ConfigError(f"{config} has no cell list {name!r}")
    return listed_names(data[name], config, f"cell list {name!r}")


def corner_list(config: Path, name: str) -> list[str]:
    data = read_config(config)
    corners = data.get("corners", {})
    if not isinstance(corners, dict):
        raise ConfigError(f"{config}: corners is not a table of corner lists")
    if name not in corners:
        raise ConfigError(f"{config} has no corner list {name!r}")
    return listed_names(corners[name], config, f"corner list {name!r}")


def name_list(text: str) -> list[str]:
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"an empty name in {text!r}")
    return names


def optional_names(text: str) -> list[str]:
    return name_list(text) if text.strip() else []


def job_count(text: str) -> int:
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {count}")
    return count


def stem(text: str) -> str:
    if not re.fullmatch(r"[A-Za-z0-9_][A-Za-z0-9_.-]*", text):
        raise argparse.ArgumentTypeError(f"not a name of letters, digits, '_', '.' and '-': {text!r}")
    return text


def source_commit(folder: Path) -> str:
    """HEAD of the checkout holding folder, and whether its tracked files differ from HEAD."""
    return checkout_commit(folder) or "not in a git checkout"


def repeated(names: list[str], what: str) -> None:
    seen = set()
    for name in names:
        if name in seen:
            raise ConfigError(f"{what} {name} is named twice")
        seen.add(name)


def one_line(text) -> str:
    return " ".join(str(text).split())


def stop(message, command: str = "char") -> NoReturn:
    """One line on stderr, then exit with status 1."""
    print(f"ixcor {command}: {one_line(message)}", file=sys.stderr, flush=True)
    raise SystemExit(1)


def os_problem(error: OSError) -> str:
    """The path an OSError names and its cause, as Unix tools print them."""
    if error.filename is None:
        return str(error)
    return f"{error.filename}: {error.strerror or error}"


def progress_line(end: JobEnd) -> str:
    count = f"{end.finished} of {end.total} jobs"
    if end.error is not None:
        cell, corner = end.job
        return f"{cell} {corner}: failed, {count}"
    result = end.result
    return (f"{result.cell.name} {result.corner}: {result.transients} transients, "
            f"{result.cpu_seconds:.1f} CPU s, {count}")


def print_progress(end: JobEnd) -> None:
    # flushed so that a CI log shows each job as it ends
    print(progress_line(end), flush=True)


@dataclass
class Work:
    """One job of char, a cell at a corner in a worker's folder, as an object that pickles for a process pool."""

    kit: Kit
    cache: Cache
    settings: Settings
    models: dict[str, Path]
    netlists: dict[str, Path]
    section: str | None
    init: list[str] | None

    def __call__(self, job, folder):
        cell, corner = job
        return Characteriser.from_kit(self.kit, cell, corner, folder, self.cache, self.settings, self.models[cell],
                                      netlist=self.netlists.get(cell), section=self.section, init=self.init).run()


def char(args) -> int:
    # every cell and corner is checked before the first job, so a run that cannot finish simulates nothing
    try:
        cells = args.cells or cell_list(args.config, args.set)
        corners = args.corners or corner_list(args.config, args.corner_set)
        kit = Kit()
        repeated([kit.full_name(cell) for cell in cells], "cell")
        repeated(corners, "corner")

        headers = {}
        for corner in corners:
            corner_of(corner)
            headers[corner] = read_header(kit.liberty_path(corner))

        views = {(kit.full_name(cell), corner): kit.cell_view(cell, corner) for corner in corners for cell in cells}

        # the cells whose benches include a Magic netlist, each checked against the kit's again
        extracted = args.extracted if args.extracted is not None else optional_list(args.config, "extracted")
        for name in extracted:
            kit.subckt(name)
        left_out = left_out_list(Path(args.left_out), corners, kit, extracted) if args.left_out else {}
        netlists = {kit.full_name(cell): extracted_netlist(kit, cell, Path(args.netlists))
                    for cell in cells if kit.full_name(cell) in {kit.full_name(name) for name in extracted}}
        init = init_commands(Path(args.init)) if args.init else None

        # one trimmed model library for each set of devices, next to the cache that its path keys; each section
        # the decks load must define the devices, where ngspice would only say that it found no such section
        out = Path(args.out)
        model_folder = (Path(args.cache).parent if args.cache else out) / "models"
        sections = [args.section] if args.section else list(dict.fromkeys(corner_of(c).process for c in corners))
        model_folder.mkdir(parents=True, exist_ok=True)
        libraries, models = {}, {}
        for cell in cells:
            wanted = frozenset(devices(kit.subckt(cell)[1]))
            if wanted not in libraries:
                libraries[wanted] = trimmed_library(Path(args.models) if args.models else kit.models_lib(), wanted,
                                                    model_folder, used=sections)
            models[kit.full_name(cell)] = libraries[wanted]

        # every folder, so that a place that cannot be written stops the run before its first job
        cache = Cache(None if args.no_cache else Path(args.cache) if args.cache else out / "cache")
        lib_folders = {corner: Path(args.lib_dir) if args.lib_dir else out / "lib" / corner for corner in corners}
        folders = [out / "runs", *lib_folders.values(), *(out / "measure" / corner for corner in corners)]
        if args.candidates:
            folders += [Path(args.candidates) / corner for corner in corners]
        for folder in folders:
            folder.mkdir(parents=True, exist_ok=True)
    except (ConfigError, KitError, CornerError, HeaderError, TrimError, ExtractError) as error:
        stop(error)
    except OSError as error:
        stop(os_problem(error))

    settings = Settings()
    # the header names what was built, not how many workers built it, so rebuilt files compare equal
    command = f"ixcor char --cells {','.join(cells)} --corners {','.join(corners)} --name {args.name}"
    if netlists:
        command += f" --extracted {','.join(short_name(kit, name) for name in netlists)} --netlists {args.netlists}"
    if args.section:
        command += f" --section {args.section}"
    if args.init:
        command += f" --init {args.init}"
    if args.models:
        command += f" --models {args.models}"
    commit = source_commit(PROJECT)

    # the cells with most transistors take longest, so they start first and the pool does not end on one of them
    jobs = [(kit.full_name(cell), corner) for corner in corners for cell in cells]
    if not args.candidates:
        jobs = [job for job in jobs if job not in left_out]
    jobs.sort(key=lambda job: -transistors(kit.subckt(job[0])[1]))

    order = {kit.full_name(cell): index for index, cell in enumerate(cells)}

    work = Work(kit, cache, settings, models, netlists, args.section, init)
    try:
        results = run_all(jobs, work, out / "runs", workers=args.jobs, progress=print_progress)
    except JobsFailed as failed:
        for (cell, corner), error in failed.failures:
            print(f"ixcor char: {cell} {corner} failed: {type(error).__name__}: {one_line(error)}",
                  file=sys.stderr, flush=True)
        stop(f"{len(failed.failures)} of {len(jobs)} jobs failed, so no Liberty was written")

    try:
        for corner in corners:
            kept, missed, listed = [], [], []
            for cell in cells:
                job = (kit.full_name(cell), corner)
                result = next((r for r in results if r.corner == corner and r.cell.name == job[0]), None)
                if job in left_out:
                    listed.append((job[0], result))
                elif result is None:
                    raise RuntimeError(f"no result for {job[0]} at {corner}, which is not left out")
                else:
                    (missed if result.missed else kept).append(result)
            path = lib_folders[corner] / f"{args.name}_{corner}.lib"
            write_liberty(path, f"{args.name}_{kit.library}__{corner}", headers[corner], [r.cell for r in kept],
                          command, commit)
            if args.candidates:
                # every cell that characterised cleanly, for a run that measures the listed cells again
                candidates = Path(args.candidates) / corner / f"{args.name}_{corner}.lib"
                cells_in = kept + [result for _, result in listed if not result.missed]
                write_liberty(candidates, f"{args.name}_{kit.library}__{corner}", headers[corner],
                              [r.cell for r in sorted(cells_in, key=lambda r: order[r.cell.name])], command, commit)

            measure = out / "measure" / corner
            for result in kept + missed + [result for _, result in listed if result is not None]:
                summary = {
                    "cell": result.cell.name, "corner": corner, "written": result in kept,
                    "transients": result.transients, "cached": result.cached,
                    "seconds": round(result.seconds, 2), "cpu_seconds": round(result.cpu_seconds, 2),
                    "arcs": [{"related_pin": a.arc.related_pin, "output": a.arc.output,
                              "timing_sense": a.arc.timing_sense, "timing_type": a.arc.timing_type,
                              "grid": [len(a.index_1), len(a.index_2)], "rounds": a.rounds,
                              "side_states": [a.arc.side_states[k] for k in a.selected],
                              "cases": [{"side_state": a.arc.side_states[case.state], "first_edge": case.first_edge}
                                        for case in a.cases],
                              "worst_centre_error_pct": round(a.worst_centre_pct, 2), "missed": a.missed}
                             for a in result.arcs]}
                (measure / f"{result.cell.name}.json").write_text(json.dumps(summary, indent=1) + "\n")
            for result in missed:
                worst = max(a.worst_centre_pct for a in result.missed)
                print(f"left out: {result.cell.name} at {corner}, centre check misses by {worst:.1f}% "
                      f"after {Settings.rounds} rounds", file=sys.stderr)
            for name, _ in listed:
                print(f"left out: {name} at {corner}, its median error is {left_out[(name, corner)]:.2f}% "
                      f"against the kit's tables ({args.left_out})", file=sys.stderr)
            print(f"{path}: {len(kept)} cells written, {len(missed) + len(listed)} left out")
    except OSError as error:
        stop(os_problem(error))
    return 0


def corners(args) -> int:
    # the commit is read before the report changes the checkout
    source = f"{args.report} of the run at commit {git_commit() or 'unknown'}"
    try:
        if args.extracted is not None:
            extracted, given = args.extracted, "--extracted"
        else:
            extracted, given = optional_list(Path(args.config), "extracted"), f"the extracted list of {args.config}"
        check_extracted(Path(args.signoff), extracted, given)

        written = write_report(Path(args.report), args.reference, Path(args.out), args.bound,
                               written_path=args.written, extracted=extracted,
                               extracted_bound=args.extracted_bound, plain_path=args.plain)
        if args.left_out:
            command = "ixcor " + " ".join(shlex.quote(word) for word in args.words)
            Path(args.left_out).write_text(left_out_text(written, args.bound, command, source, extracted,
                                                         args.extracted_bound))
    except (ReportError, ConfigError) as error:
        raise SystemExit(f"ixcor corners: {one_line(error)}") from None
    print(f"{args.out}: {', '.join(errors.corner for errors in written)} against the kit's tables")
    return 0


def optional_list(config: Path, name: str) -> list[str]:
    data = read_config(config)
    return listed_names(data[name], config, f"cell list {name!r}") if name in data else []


def short_name(kit, name: str) -> str:
    return name.removeprefix(f"{kit.library}__")


def extracted_netlist(kit, cell: str, folder: Path, capacitance_only: bool = False) -> Path:
    """FOLDER/<cell>.spice as `ixcor extract` wrote it, its devices and ports checked against the kit's, and with
    capacitance_only extracted without resistance."""
    name = kit.full_name(cell)
    path = folder / f"{name}.spice"
    if not path.is_file():
        raise ConfigError(f"the extracted netlist of {name} is missing: {path} (run ixcor extract --out {folder})")
    checked_netlist(kit, name, path, capacitance_only)
    return path.resolve()


def init_commands(path: Path) -> list[str]:
    try:
        lines = [line.strip() for line in path.read_text().splitlines()]
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror or error}") from None
    return [line for line in lines if line and not line.startswith("*")]


def extract(args) -> int:
    kit = Kit()
    try:
        if args.cells:
            cells = args.cells
        elif args.set:
            cells = cell_list(args.config, args.set)
        else:
            cells = optional_list(args.config, "extracted")
        if not cells:
            raise ConfigError(f"{args.config} names no extracted cell and neither --cells nor --set is given")
        for cell in cells:
            path = extract_cell(kit, cell, Path(args.out), resistance=args.resistance)
            print(f"{path}: {path.read_text().splitlines()[3].lstrip('* ')}", flush=True)
    except (ConfigError, KitError, ExtractError) as error:
        raise SystemExit(f"ixcor extract: {one_line(error)}") from None
    return 0


def left_out_list(path: Path, corners: list[str], kit, extracted: list[str]) -> dict[tuple[str, str], float]:
    """(cell, corner) to its median error, for the named corners, from a list that ixcor corners wrote
    for the same extracted cells as this run's."""
    data = read_config(path)
    bounds = data.pop("bounds", None)
    if not isinstance(bounds, dict):
        raise ConfigError(f"{path} has no [bounds] table naming the groups it was made for")
    for group in ("plain", "extracted"):
        value = bounds.get(group)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise ConfigError(f"{path}: [bounds] {group} is not a positive percentage: {value!r}")
    listed = bounds.get("extracted_cells")
    if not isinstance(listed, list) or not all(isinstance(name, str) for name in listed):
        raise ConfigError(f"{path}: [bounds] extracted_cells is not a list of cell names")
    ours = sorted({kit.full_name(name) for name in extracted})
    if sorted({kit.full_name(name) for name in listed}) != ours:
        raise ConfigError(f"{path} was made with {', '.join(sorted(listed)) or 'no cell'} extracted, but this run "
                          f"extracts {', '.join(ours) or 'no cell'} (run make flight again)")
    found = {}
    for corner, cells in data.items():
        if not isinstance(cells, dict):
            raise ConfigError(f"{path}: {corner} is not a table of cells and median errors")
        try:
            corner_of(corner)
        except CornerError as error:
            raise ConfigError(f"{path}: {error}") from None
        for cell, median in cells.items():
            if isinstance(median, bool) or not isinstance(median, (int, float)) or not median > 0:
                raise ConfigError(f"{path}: {corner} {cell} has no positive median error: {median!r}")
            try:
                kit.subckt(cell)
            except KitError as error:
                raise ConfigError(f"{path}: {error}") from None
            if corner in corners:
                found[(kit.full_name(cell), corner)] = float(median)
    return found


def study(args) -> int:
    command = "ixcor " + " ".join(shlex.quote(word) for word in args.words)
    try:
        text = study_report([Path(path) for path in args.reports], command)
    except ReportError as error:
        raise SystemExit(f"ixcor study: {one_line(error)}") from None
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"{args.out}: {len(args.reports)} variants")
    return 0


def cpu(args) -> int:
    command = "ixcor " + " ".join(shlex.quote(word) for word in args.words)
    try:
        corners = args.corners or (corner_list(Path(args.config), args.corner_set) if args.corner_set else None)
        text = cpu_report(Path(args.measure), command, corners)
    except (ReportError, ConfigError) as error:
        raise SystemExit(f"ixcor cpu: {one_line(error)}") from None
    Path(args.out).write_text(text)
    return 0


def path(args) -> int:
    """Path correlation; the one-line stops come before Yosys runs."""
    from .path import correlate as correlation
    from .path.mapping import path_set
    from .path.model import PathError
    from .path.run import Setup, correlate
    from .reports.paths import (distinct_stage_errors, histogram_png, render, shipped_histogram_png,
                                shipped_plot_name, shipped_stage_errors)

    try:
        kit = Kit()
        corners = args.corners or corner_list(args.config, args.corner_set)
        mapping = [kit.full_name(cell) for cell in cell_list(args.config, "mapping")]
        extracted = optional_list(args.config, "extracted")
        registers = [cell for cell in mapping if kit.cell_view(cell, corners[0]).ff is not None]
        left_out = left_out_list(Path(args.left_out), corners, kit, extracted)
        cells = path_set(mapping, registers, corners, left_out)
        print(f"path set at {', '.join(corners)}: {', '.join(short_name(kit, cell) for cell in cells)}")
        libs = {corner: Path(args.lib_dir) / f"ixcor_{corner}.lib" for corner in corners}
        for corner, lib in libs.items():
            if not lib.is_file():
                raise ConfigError(f"ixcor's library for {corner} is missing: {lib}")
        netlists = {kit.full_name(cell): extracted_netlist(kit, cell, Path(args.netlists), capacitance_only=True)
                    for cell in extracted if kit.full_name(cell) in cells}
        shipped_corners = corners if args.shipped_corners is None else args.shipped_corners
        repeated(shipped_corners, "the shipped corner")
        for corner in shipped_corners:
            corner_of(corner)
            kit.liberty_path(corner)
        # the report sets each path's figures with ixcor's Liberty beside the shipped Liberty's
        for corner in corners:
            if corner not in shipped_corners:
                raise ConfigError(f"--shipped-corners leaves out the path corner {corner}, where the shipped "
                                  "Liberty's evidence runs beside the gate")
        every = {cell: extracted_netlist(kit, cell, Path(args.netlists), capacitance_only=True)
                 for cell in cells} if shipped_corners else {}
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        cache = Cache(Path(args.cache) if args.cache else out / "cache")
        kinds = tuple(dict.fromkeys(args.kinds))
        for kind in kinds:
            if kind not in correlation.KINDS:
                raise ConfigError(f"--kinds names {kind!r}, which is neither setup nor hold")
        full = None if args.full == "all" else args.full
        setup = Setup(kit, Path(args.design), args.top, Path(args.sdc), corners, cells, libs, netlists, out,
                      args.count, args.considered, args.per_endpoint, args.jobs or 0, cache, kinds, full,
                      shipped_corners, every)
        conditional = set().union(*(correlation.conditional_arcs(kit, cells, corner) for corner in shipped_corners))
        results, used = correlate(setup, progress=path_progress)
    except (ConfigError, KitError, CornerError, HeaderError, PathError, TrimError, ExtractError) as error:
        stop(error, "path")
    except JobsFailed as error:
        stop(f"{len(error.failures)} path decks failed; first: {error.failures[0][0]}: {one_line(error.failures[0][1])}",
             "path")
    except OSError as error:
        stop(os_problem(error), "path")

    try:
        verdict = correlation.gate([result for result in results if result.gated], corners, kinds)
    except PathError as error:
        stop(error, "path")
    for line in verdict.lines:
        print(line, flush=True)

    # the evidence decks and the SDF must each give their figure, though the shipped Liberty's errors are not gated
    failures = 0
    for check in used["sdf"]:
        failures += not check.passed
        print(f"{'PASS' if check.passed else 'FAIL'} {check.corner} SDF: {check.path} "
              f"{check.annotated_arrival * 1e9:.6f} ns annotated, {check.liberty_arrival * 1e9:.6f} ns from the "
              f"Liberty, {check.difference * 1e12:+.3f} ps, {check.annotated} of {check.arcs} cell arcs annotated, "
              f"{check.mismatched} of {check.compared} values differing"
              + (f"; {check.reason()}" if not check.passed else ""), flush=True)
    for result in results:
        for deck_kind, reason in sorted(result.evidence_failure.items()):
            failures += 1
            print(f"FAIL {result.corner} {result.kind} {deck_kind} deck of {result.shipped.name}: {reason}", flush=True)
    counts = {}
    for instance in used["netlist"].instances.values():
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    command = "ixcor " + " ".join(shlex.quote(word) for word in args.words)
    context = {"command": command, "commit": source_commit(PROJECT), "date": args.date or today(),
               "corners": corners, "path_set": cells, "cells": counts, "design": args.design, "sdc": args.sdc,
               "paths_asked": args.count, "considered": args.considered, "per_endpoint": args.per_endpoint,
               "choice": used["choice"], "kinds": kinds, "full": args.full,
               "shipped_corners": used["shipped_corners"], "sdf": used["sdf"], "shipped_when": conditional}
    try:
        report = Path(args.report) if args.report else out / "paths.md"
        report.parent.mkdir(parents=True, exist_ok=True)
        plots = {(corner, kind): out / f"histogram.{corner}.{kind}.png" for corner in corners for kind in kinds}
        shipped_plots = {(corner, deck): out / shipped_plot_name(corner, deck)
                         for corner in used["shipped_corners"] for deck in correlation.SHIPPED_DECKS}
        report.write_text(render(results, verdict, context | {"plots": plots, "shipped_plots": shipped_plots}))
        for (corner, deck), plot in shipped_plots.items():
            errors = shipped_stage_errors(results, corner, deck)
            if errors:
                shipped_histogram_png(errors, corner, deck, plot)
        for (corner, kind), plot in plots.items():
            here = [result for result in results if result.corner == corner and result.kind == kind
                    and result.correlated]
            if here:
                errors = {library: distinct_stage_errors(here, library) for library in ("ixcor", "shipped")}
                histogram_png(errors, f"per-stage delay error of {kind} paths at {corner}", plot)
    except PathError as error:
        stop(error, "path")
    except OSError as error:
        stop(os_problem(error), "path")
    print(f"{report}: {len(results)} paths, gate {'passed' if verdict.passed else 'FAILED'}"
          + (f", {failures} evidence decks or SDF checks failed" if failures else ""))
    return 0 if verdict.passed and not failures else 1


def full_count(text: str):
    """all, or a whole number of at least 0."""
    if text == "all":
        return text
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is neither all nor a whole number") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is below 0")
    return value


def path_progress(end: JobEnd) -> None:
    from .path.deck import EXTRACTED

    count = f"{end.finished} of {end.total} decks"
    if end.error is not None:
        print(f"{end.job}: failed, {count}", flush=True)
    elif not hasattr(end.result, "devices") and end.job.deck.kind == "full":
        print(f"{end.job}: glitched, which fails its path in the gate, {count}", flush=True)
    elif not hasattr(end.result, "devices") and end.job.deck.kind in EXTRACTED:
        print(f"{end.job}: gave no figure, which fails the command once the report is written "
              f"({one_line(end.result.reason)}), {count}", flush=True)
    elif not hasattr(end.result, "devices"):
        print(f"{end.job}: glitched, another path takes its place, {count}", flush=True)
    else:
        cpu = "from the cache" if end.result.cached else f"{end.result.cpu_seconds:.1f} CPU s"
        print(f"{end.job}: {end.result.devices} devices, {cpu}, {count}", flush=True)


def today() -> str:
    import datetime
    return datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ixcor")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("char", help="Liberty for a list of cells at a list of corners")
    command.add_argument("--config", default="configs/cells.toml")
    command.add_argument("--set", default="mapping", help="cell list in the config")
    command.add_argument("--cells", type=name_list, help="comma-separated cells, in place of --set")
    command.add_argument("--corner-set", default="sample", help="corner list in the config")
    command.add_argument("--corners", type=name_list, help="comma-separated corners, in place of --corner-set")
    command.add_argument("--out", default="build", help="runs, measure summaries and OUT/lib/CORNER/ Liberty")
    command.add_argument("--lib-dir", help="one folder for every corner's Liberty, in place of OUT/lib/CORNER/")
    command.add_argument("--name", type=stem, default="ixcor", help="file stem and start of the library name")
    command.add_argument("--jobs", type=job_count, help="workers, one or more; all cores if not given")
    caching = command.add_mutually_exclusive_group()
    caching.add_argument("--cache", help="folder of raw ngspice output; OUT/cache if not given")
    caching.add_argument("--no-cache", action="store_true")
    command.add_argument("--left-out", help="cells to leave out at each corner, as `ixcor corners --left-out` wrote them")
    command.add_argument("--candidates", help="characterise the left-out cells too, and write every cell to "
                                              "CANDIDATES/CORNER/")
    command.add_argument("--extracted", type=optional_names, help="cells characterised from their extracted "
                                                                 "netlists, in place of the config's list ('' for none)")
    command.add_argument("--netlists", default="build/extracted", help="folder of the extracted netlists")
    command.add_argument("--section", choices=("tt", "ss", "ff", "sf", "fs"),
                         help="model section in place of each corner's own, for the neighbouring-sections study")
    command.add_argument("--init", help="ngspice init commands in place of the kit's, for studies")
    command.add_argument("--models", help="device model library in place of the kit's libs.tech/combined one, "
                                          "for studies")
    command.set_defaults(function=char)

    command = commands.add_parser("extract", help="Magic netlists of kit cells, checked against the kit's")
    command.add_argument("--config", default="configs/cells.toml")
    which = command.add_mutually_exclusive_group()
    which.add_argument("--cells", type=name_list, help="comma-separated cells, in place of the config's extracted list")
    which.add_argument("--set", help="a cell list of the config, such as mapping, in place of its extracted list")
    command.add_argument("--out", default="build/extracted")
    command.add_argument("--resistance", action="store_true", help="resistance as well as capacitance")
    command.set_defaults(function=extract)

    command = commands.add_parser("corners", help="per-corner error against the kit's shipped tables, as Markdown")
    command.add_argument("--report", required=True, help="the sign-off report.json")
    command.add_argument("--signoff", required=True, help="the sign-off configuration whose report is given, whose "
                                                          "[[cell]] extracted entries must name the extracted cells")
    command.add_argument("--reference", required=True, nargs="+", help="reference CSVs, or a quoted glob")
    command.add_argument("--out", required=True, help="the Markdown file to write")
    command.add_argument("--bound", type=float, default=25.0, help="median error bound of the plain cells in percent")
    command.add_argument("--extracted-bound", type=float, default=10.0,
                         help="median error bound of the extracted cells in percent")
    command.add_argument("--config", default="configs/cells.toml")
    command.add_argument("--extracted", type=optional_names, help="comma-separated cells characterised from Magic-"
                                                                 "extracted netlists, in place of the config's "
                                                                 "extracted list ('' for none)")
    command.add_argument("--left-out", help="write the cells whose own median error exceeds their group's bound here, "
                                            "as TOML")
    command.add_argument("--written", help="the sign-off report.json of the libraries written without those cells")
    command.add_argument("--plain", help="the sign-off report.json of the extracted registers characterised from the "
                                         "kit's plain netlists, with its reference CSVs under models/ beside it")
    command.set_defaults(function=corners)

    command = commands.add_parser("study", help="the registers' error against the kit's tables in each variant of "
                                                "the extraction study, as Markdown")
    command.add_argument("reports", nargs="+", help="the sign-off report.json of each variant")
    command.add_argument("--out", required=True)
    command.set_defaults(function=study)

    command = commands.add_parser("cpu", help="ngspice CPU time per cell and corner, as Markdown")
    command.add_argument("--measure", default="build/measure")
    where = command.add_mutually_exclusive_group()
    where.add_argument("--corners", type=name_list, help="comma-separated corners, in place of all")
    where.add_argument("--corner-set", help="corner list in the config, in place of all")
    command.add_argument("--config", default="configs/cells.toml")
    command.add_argument("--out", required=True)
    command.set_defaults(function=cpu)

    command = commands.add_parser("path", help="maps the datapath, times its worst setup and hold paths, rebuilds "
                                               "them as reduced and full-netlist ngspice decks and reports")
    command.add_argument("--config", default="configs/cells.toml")
    command.add_argument("--corner-set", default="sample", help="corner list in the config")
    command.add_argument("--corners", type=name_list, help="comma-separated corners, in place of --corner-set")
    command.add_argument("--left-out", default="configs/left_out.toml", help="cells left out at each corner")
    command.add_argument("--design", default="designs/mac.v")
    command.add_argument("--top", default="mac")
    command.add_argument("--sdc", default="designs/mac.sdc")
    command.add_argument("--lib-dir", default="lib", help="folder of ixcor's libraries, ixcor_CORNER.lib")
    command.add_argument("--netlists", default="build/extracted", help="folder of the extracted netlists")
    command.add_argument("--kinds", type=name_list, default=["setup", "hold"], help="comma-separated kinds of path, "
                                                                                 "setup and hold")
    command.add_argument("--count", type=job_count, default=8,
                         help="correlated paths of each kind at each corner, the worst that can be sensitised, one an "
                              "endpoint")
    command.add_argument("--considered", type=job_count, default=120, help="worst paths of each kind that OpenSTA "
                                                                          "lists at each corner for the choice")
    command.add_argument("--full", type=full_count, default="all", help="full-netlist decks for the first N "
                                                                        "correlated paths of each kind at each corner, "
                                                                        "or all")
    command.add_argument("--per-endpoint", type=job_count, default=5, help="of those, at most this many an endpoint")
    command.add_argument("--shipped-corners", type=name_list,
                         help="comma-separated corners of the shipped Liberty's evidence, decks of extracted cells "
                              "with both model libraries; the path corners if not given, which it must hold, and a "
                              "corner that is not a path corner runs the evidence alone")
    command.add_argument("--jobs", type=job_count, help="workers, one or more; all cores if not given")
    command.add_argument("--cache", help="folder of raw ngspice output; OUT/cache if not given")
    command.add_argument("--out", default="build/paths")
    command.add_argument("--report", help="the Markdown report; OUT/paths.md if not given")
    command.add_argument("--date", help="the run's date in the report, today if not given")
    command.set_defaults(function=path)

    words = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(words)
    args.words = words
    return args.function(args)


if __name__ == "__main__":
    sys.exit(main())
