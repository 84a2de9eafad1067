"""The ixcor command."""

import argparse
import json
import shlex
import sys
import tomllib
from pathlib import Path

from .kit import Kit
from .liberty.header import read_header
from .liberty.writer import write_liberty
from .nldm.characterise import Characteriser, Settings
from .report import ReportError, cpu_report, write_report
from .spice.cache import Cache
from .spice.pool import run_all


def cell_list(config: Path, name: str) -> list[str]:
    data = tomllib.loads(Path(config).read_text())
    if name not in data:
        raise SystemExit(f"{config} has no cell list {name!r}")
    return list(data[name])


def corner_list(config: Path, name: str) -> list[str]:
    data = tomllib.loads(Path(config).read_text())
    corners = data.get("corners", {})
    if name not in corners:
        raise SystemExit(f"{config} has no corner list {name!r}")
    return list(corners[name])


def char(args) -> int:
    kit = Kit()
    cells = args.cells.split(",") if args.cells else cell_list(args.config, args.set)
    corners = args.corners.split(",") if args.corners else corner_list(args.config, args.corner_set)
    out = Path(args.out)
    cache = Cache(None if args.no_cache else out / "cache")
    settings = Settings()
    # the header names what was built, not how many workers built it, so rebuilt files compare equal
    command = f"ixcor char --cells {','.join(cells)} --corners {','.join(corners)}"

    # registers take the longest, so they start first and the pool does not end on one of them
    jobs = [(cell, corner) for corner in corners for cell in cells]
    jobs.sort(key=lambda job: kit.cell_view(job[0], job[1]).ff is None)

    def work(job, folder):
        cell, corner = job
        return Characteriser(kit, cell, corner, folder, cache, settings).run()

    results = run_all(jobs, work, out / "runs", workers=args.jobs)

    for corner in corners:
        header = read_header(kit.liberty_path(corner))
        kept, left_out = [], []
        for cell in cells:
            result = next(r for r in results if r.corner == corner and r.cell.name == kit.full_name(cell))
            (left_out if result.missed else kept).append(result)
        path = out / "lib" / corner / f"ixcor_{corner}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_liberty(path, f"ixcor_sky130_fd_sc_hd__{corner}", header, [r.cell for r in kept], command)

        measure = out / "measure" / corner
        measure.mkdir(parents=True, exist_ok=True)
        for result in kept + left_out:
            summary = {
                "cell": result.cell.name, "corner": corner, "written": result in kept,
                "transients": result.transients, "cached": result.cached,
                "seconds": round(result.seconds, 2), "cpu_seconds": round(result.cpu_seconds, 2),
                "arcs": [{"related_pin": a.arc.related_pin, "output": a.arc.output,
                          "timing_sense": a.arc.timing_sense, "timing_type": a.arc.timing_type,
                          "grid": [len(a.index_1), len(a.index_2)], "rounds": a.rounds,
                          "side_states": [a.arc.side_states[k] for k in a.selected],
                          "worst_centre_error_pct": round(a.worst_centre_pct, 2), "missed": a.missed}
                         for a in result.arcs]}
            (measure / f"{result.cell.name}.json").write_text(json.dumps(summary, indent=1) + "\n")
        for result in left_out:
            worst = max(a.worst_centre_pct for a in result.missed)
            print(f"left out: {result.cell.name} at {corner}, centre check misses by {worst:.1f}% "
                  f"after {Settings.rounds} rounds", file=sys.stderr)
        print(f"{path}: {len(kept)} cells written, {len(left_out)} left out")
    return 0


def corners(args) -> int:
    try:
        written = write_report(Path(args.report), args.reference, Path(args.out), args.bound)
    except ReportError as error:
        raise SystemExit(f"ixcor corners: {error}") from None
    print(f"{args.out}: {', '.join(errors.corner for errors in written)} against the kit's tables")
    return 0


def cpu(args) -> int:
    command = "ixcor " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    try:
        text = cpu_report(Path(args.measure), command, args.corners.split(",") if args.corners else None)
    except ReportError as error:
        raise SystemExit(f"ixcor cpu: {error}") from None
    Path(args.out).write_text(text)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="ixcor")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("char", help="Liberty for a list of cells at a list of corners")
    command.add_argument("--config", default="configs/cells.toml")
    command.add_argument("--set", default="first", help="cell list in the config")
    command.add_argument("--cells", help="comma-separated cells, in place of --set")
    command.add_argument("--corner-set", default="sample", help="corner list in the config")
    command.add_argument("--corners", help="comma-separated corners, in place of --corner-set")
    command.add_argument("--out", default="build")
    command.add_argument("--jobs", type=int)
    command.add_argument("--no-cache", action="store_true")
    command.set_defaults(function=char)

    command = commands.add_parser("corners", help="per-corner error against the kit's shipped tables, as Markdown")
    command.add_argument("--report", required=True, help="the sign-off report.json")
    command.add_argument("--reference", required=True, nargs="+", help="reference CSVs, or a quoted glob")
    command.add_argument("--out", required=True, help="the Markdown file to write")
    command.add_argument("--bound", type=float, default=25.0, help="median error bound in percent")
    command.set_defaults(function=corners)

    command = commands.add_parser("cpu", help="ngspice CPU time per cell and corner, as Markdown")
    command.add_argument("--measure", default="build/measure")
    command.add_argument("--corners", help="comma-separated corners, in place of all")
    command.add_argument("--out", required=True)
    command.set_defaults(function=cpu)

    args = parser.parse_args(argv)
    return args.function(args)


if __name__ == "__main__":
    sys.exit(main())
