"""The per-corner error of a library against the kit's shipped tables, written as Markdown.

The sign-off command leaves a report.json, whose median figure for each corner and group of cells is
the authority, and one reference CSV a corner holding the library's value and the kit's at every
table point. The cells characterised from Magic-extracted netlists form one group and the others the
plain group, each held to its own bound. This module recomputes each group's median from the CSV so
that a disagreement with the sign-off figure shows, and breaks the error down by cell and into histograms.
"""

import glob
import re
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .signoff import (
    DISAGREEMENT, GROUPS, PLAIN_TABLES, CornerErrors, ReportError, cell_medians, check_bounds, config_extracted,
    figure_corners, figure_name, full_name, git_commit, has_figure, median_error, own_median, read_reference,
    read_signoff, signoff_count, signoff_median, signoff_text, verdict,
)

SIGNOFF_FURTHEST = re.compile(r"\b(\S+) is furthest\b")

BIN_WIDTH = 5.0
LAST_EDGE = 100.0
BIN_COUNT = int(LAST_EDGE / BIN_WIDTH) + 1
BAR_WIDTH = 40


def plural(count: int, one: str, many: str) -> str:
    return f"{count} {one}" if count == 1 else f"{count} {many}"


def percent(value: float | None) -> str:
    return "not in the library" if value is None else f"{value:.2f}"


# histograms

def bin_index(error: float) -> int:
    """Bins are closed below and open above, except that 100 % itself falls in the 95 to 100 % bin."""
    if error > LAST_EDGE:
        return BIN_COUNT - 1
    return min(int(error // BIN_WIDTH), BIN_COUNT - 2)


def histogram(errors: list[float]) -> list[int]:
    counts = [0] * BIN_COUNT
    for error in errors:
        counts[bin_index(error)] += 1
    return counts


def bin_labels() -> list[str]:
    labels = [f"{low * BIN_WIDTH:g} to {(low + 1) * BIN_WIDTH:g} %" for low in range(BIN_COUNT - 1)]
    return labels + [f"over {LAST_EDGE:g} %"]


def text_histogram(counts: list[int]) -> str:
    """One line a bin, the largest bin drawn BAR_WIDTH wide and any other non-empty bin at least one wide."""
    largest = max(counts)
    labels = bin_labels()
    width = max(len(label) for label in labels)
    lines = []
    for label, count in zip(labels, counts):
        length = 0 if count == 0 else max(1, round(count * BAR_WIDTH / largest))
        lines.append(f"{label:>{width}}  {'#' * length:<{BAR_WIDTH}}  {count}")
    return "\n".join(lines)


def write_png(path: Path, corner: str, counts: list[int]) -> None:
    figure = Figure(figsize=(9, 4.5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    positions = range(len(counts))
    axes.bar(positions, counts, color="#4c72b0")
    axes.set_xticks(list(positions), bin_labels(), rotation=60, ha="right", fontsize=8)
    axes.set_xlabel("error against the kit")
    axes.set_ylabel("entries")
    axes.set_title(f"Per-entry error against the kit at {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# the groups and their checks against report.json

def check_extracted(config: Path, extracted, source: str) -> None:
    """The cells given as extracted are those that the sign-off configuration gives an extracted netlist."""
    given = {full_name(cell) for cell in extracted}
    configured = config_extracted(config)
    sentences = []
    if given - configured:
        names = sorted(given - configured)
        sentences.append(f"{source} names {', '.join(names)} as extracted, but the sign-off configuration {config} "
                         f"gives {'it' if len(names) == 1 else 'them'} no extracted netlist.")
    if configured - given:
        names = sorted(configured - given)
        sentences.append(f"{config} gives {', '.join(names)} an extracted netlist, but {source} does not name "
                         f"{'it' if len(names) == 1 else 'them'} as extracted.")
    if sentences:
        raise ReportError(" ".join(sentences))


def split(errors: CornerErrors, extracted: set[str]) -> dict[str, CornerErrors]:
    """The corner's plain and extracted cells, leaving out a group with no cell in the file."""
    cells = {"plain": errors.cells - extracted, "extracted": errors.cells & extracted}
    parts = {group: errors.part(group, cells[group]) for group in GROUPS if cells[group]}
    for group, part in parts.items():
        if not part.by_cell:
            raise ReportError(f"{errors.path} holds no delay or transition entry with a relative error for its "
                              f"{group} cells ({', '.join(sorted(part.cells))})")
    return parts


def check_groups(report: dict, path: Path, errors: CornerErrors, parts: dict[str, CornerErrors],
                 extracted: set[str]) -> None:
    """A group has a figure in report.json exactly when the corner's CSV holds cells of it."""
    for group in GROUPS:
        name = figure_name(errors.corner, group)
        held = has_figure(report, path, errors.corner, group)
        if group in parts and not held:
            cells = sorted(parts[group].cells)
            raise ReportError(f"{path} has no figure {name}, but {errors.path} holds "
                              f"{plural(len(cells), f'{group} cell', f'{group} cells')} ({', '.join(cells)})")
        if held and group not in parts:
            given = ", ".join(sorted(extracted)) or "none"
            raise ReportError(f"{path} has figure {name}, but {errors.path} holds no {group} cell "
                              f"(the cells given as extracted are {given})")


def check_counts(path: Path, parts: dict[str, dict[str, CornerErrors]], counts: dict[tuple[str, str], int]) -> None:
    """The sign-off count of each group is ixcor's, with or without the entries whose kit value is zero or less.
    A cell put in the other group than the sign-off command's shows as a count that differs."""
    for (corner, group), count in counts.items():
        part = parts[corner][group]
        if count not in (len(part.errors), len(part.errors) + part.nonpositive):
            raise ReportError(f"{path} takes the median of {count} {group} entries at {corner}, but the "
                              f"reference CSV holds {len(part.errors)} delay and transition entries of the "
                              f"{group} cells" + (f" ({part.nonpositive} more with a kit value of zero or less)"
                                                  if part.nonpositive else "")
                              + "; the cells given as extracted may not be the sign-off configuration's")


def check_furthest(text: str, path: Path, errors: CornerErrors) -> None:
    """The cell that the sign-off sentence names as furthest is one of the group's cells in the CSV."""
    found = SIGNOFF_FURTHEST.search(text)
    if not found:
        raise ReportError(f"{path} names no furthest cell (\"CELL is furthest\") for {errors.corner}/{errors.group}, "
                          "so its grouping of the cells cannot be checked")
    if found.group(1) not in errors.cells:
        raise ReportError(f"{path} names {found.group(1)} as the furthest of the {errors.group} cells at "
                          f"{errors.corner}, but {errors.path} holds no {errors.group} cell of that name, "
                          "so the sign-off command groups the cells otherwise (see --extracted)")


def written_medians(path: Path, report: dict, parts: dict[str, dict[str, CornerErrors]],
                    above: dict[tuple[str, str], int]) -> dict[tuple[str, str], str]:
    """The written libraries' sign-off medians by corner and group, as table entries. A group may lack a
    figure only where the candidates hold none of its cells or every one of them is above its bound."""
    entries = {}
    for corner, groups in parts.items():
        for group in GROUPS:
            name = figure_name(corner, group)
            if has_figure(report, path, corner, group):
                if group not in groups:
                    raise ReportError(f"{path} has figure {name}, but the candidates hold no {group} cell at {corner}")
                entries[(corner, group)] = f"{signoff_median(report, path, corner, group):.2f}"
            elif group not in groups:
                entries[(corner, group)] = "no cell"
            else:
                within = len(groups[group].by_cell) - above[(corner, group)]
                if within:
                    raise ReportError(f"{path} has no figure {name}, although "
                                      f"{plural(within, f'{group} cell is', f'{group} cells are')} within the bound "
                                      f"at {corner} and so belong in the written library")
                entries[(corner, group)] = "all left out"
    return entries


def plain_registers(path: Path, corners: list[str], registers: list[str]) -> tuple[str, dict]:
    """The verdict of the report of the registers from the kit's plain netlists, and each register's median
    error by corner from the reference CSVs beside it, or None where a CSV holds no entry of the register."""
    if not registers:
        raise ReportError(f"{path} is to be compared with the extracted registers, but no cell is given as extracted")
    report = read_signoff(path)
    folder = Path(path).parent / "models"
    medians = {}
    for corner in corners:
        csv_path = folder / f"reference.{corner}.csv"
        if not csv_path.is_file():
            raise ReportError(f"{path} has no reference CSV for {corner}: {csv_path} is missing")
        errors = read_reference(csv_path)
        if has_figure(report, path, corner, "extracted"):
            raise ReportError(f"{path} has figure {figure_name(corner, 'extracted')}, so its cells at {corner} "
                              "are not all from the kit's plain netlists")
        signoff_median(report, path, corner, "plain")
        for register in registers:
            medians[(register, corner)] = own_median(errors, register)
    return verdict(report, path), medians


# what the report shows, read in full before any line is made

@dataclass
class Written:
    """The sign-off report of the libraries written without the cells above their bound."""
    path: Path
    verdict: str
    medians: dict[tuple[str, str], str]


@dataclass
class PlainRegisters:
    """The sign-off report of the extracted registers characterised from the kit's plain netlists."""
    path: Path
    verdict: str
    plain: dict[tuple[str, str], float | None]
    extracted: dict[tuple[str, str], float | None]


@dataclass
class Reading:
    """The candidates' report and CSVs split into groups and checked, with the other reports given."""
    report_path: Path
    verdict: str
    corners: list[CornerErrors]
    bounds: dict[str, float]
    registers: list[str]
    parts: dict[str, dict[str, CornerErrors]]
    signoff: dict[tuple[str, str], float]
    texts: dict[tuple[str, str], str]
    counts: dict[tuple[str, str], int]
    ours: dict[tuple[str, str], float]
    cells: dict[tuple[str, str], list[tuple[str, float, int]]]
    above: dict[tuple[str, str], int]
    unlisted: list[str]
    written: Written | None
    plain: PlainRegisters | None

    @property
    def pairs(self) -> list[tuple[str, str]]:
        return [(corner, group) for corner, groups in self.parts.items() for group in groups]

    @property
    def present(self) -> list[str]:
        return [group for group in GROUPS if any(group in groups for groups in self.parts.values())]


def read_all(report_path: Path, report: dict, corners: list[CornerErrors], bounds: dict[str, float],
             extracted: set[str], written: tuple[Path, dict] | None, plain: Path | None) -> Reading:
    parts = {errors.corner: split(errors, extracted) for errors in corners}
    for errors in corners:
        check_groups(report, report_path, errors, parts[errors.corner], extracted)
    pairs = [(corner, group) for corner, groups in parts.items() for group in groups]
    signoff = {(corner, group): signoff_median(report, report_path, corner, group) for corner, group in pairs}
    texts = {(corner, group): signoff_text(report, report_path, corner, group) for corner, group in pairs}
    counts = {(corner, group): signoff_count(texts[(corner, group)], report_path, corner, group)
              for corner, group in pairs}
    check_counts(report_path, parts, counts)
    for corner, group in pairs:
        check_furthest(texts[(corner, group)], report_path, parts[corner][group])
    signoff_verdict = verdict(report, report_path)

    ours = {(corner, group): median_error(parts[corner][group]) for corner, group in pairs}
    cells = {(corner, group): cell_medians(parts[corner][group]) for corner, group in pairs}
    above = {pair: sum(1 for _, median, _ in rows if median > bounds[pair[1]]) for pair, rows in cells.items()}

    written_libraries = None
    if written is not None:
        written_path, written_report = written
        medians = written_medians(written_path, written_report, parts, above)
        written_libraries = Written(written_path, verdict(written_report, written_path), medians)
    registers = sorted(extracted)
    plain_libraries = None
    if plain is not None:
        plain_verdict, plain_values = plain_registers(plain, list(parts), registers)
        extracted_values = {(register, errors.corner): own_median(errors, register)
                            for register in registers for errors in corners}
        plain_libraries = PlainRegisters(plain, plain_verdict, plain_values, extracted_values)
    unlisted = [corner for corner in figure_corners(report, report_path) if corner not in parts]
    return Reading(report_path, signoff_verdict, corners, bounds, registers, parts, signoff, texts, counts, ours,
                   cells, above, unlisted, written_libraries, plain_libraries)


# the Markdown, a function a section

def nonpositive_line(errors: CornerErrors, count: int) -> str:
    """How the sign-off median treats the entries whose kit value is zero or less, worked out from the counts.
    check_counts has already refused a count other than ixcor's, with or without those entries."""
    counted = len(errors.errors)
    nonpositive = errors.nonpositive
    one = nonpositive == 1
    line = (f"Among the {errors.group} cells, {plural(nonpositive, 'delay entry has', 'delay entries have')} "
            f"a kit value of zero or less, where no relative error exists, and {'is' if one else 'are'} left out "
            "of ixcor's figures.")
    if count == counted + nonpositive:
        these = "this one" if one else f"these {nonpositive}"
        return (f"{line} The sign-off median includes {'it' if one else 'them'}: its {count} entries are "
                f"the {counted} counted here plus {these}.")
    return (f"{line} The sign-off median leaves {'it' if one else 'them'} out: its {count} entries are "
            f"the {counted} counted here.")


def opening_lines(reading: Reading, commit: str | None, date: str) -> list[str]:
    """The reports read and their verdicts, the written libraries' first where they are given."""
    if commit is None:
        made = f"Written on {date} (UTC). The commit is unknown, because `git rev-parse --short HEAD` failed."
    else:
        made = f"Written on {date} (UTC) at commit {commit}."
    written = reading.written
    if written is None:
        return [f"Generated by `ixcor corners` from the sign-off report `{reading.report_path}`.", "",
                f"{made} The sign-off verdict is {reading.verdict}.", ""]
    return [f"Generated by `ixcor corners` from the sign-off report `{written.path}` of the written libraries "
            f"and `{reading.report_path}` of the candidates.", "",
            f"{made} The sign-off verdict of the written libraries is {written.verdict}. That of the candidates, "
            f"which also hold the cells above their bound, is {reading.verdict}.", ""]


def method_lines(reading: Reading) -> list[str]:
    bounds = reading.bounds
    lines = [
        "# Error against the kit's shipped tables",
        "",
        "An entry's error is `|own - kit| / kit` in percent, where own is the library under test "
        "and kit is the shipped table at the same point. ixcor's median covers the delay and "
        f"transition tables ({', '.join(PLAIN_TABLES)}). Entries of any other table are counted "
        "apart and left out of every figure. The sign-off median is the figure in report.json "
        "and is the authority.",
        "",
    ]
    if "extracted" in reading.present:
        lines += [f"The cells are judged in two groups. The extracted cells are those given to `ixcor corners` "
                  f"as characterised from netlists that Magic extracted ({', '.join(reading.registers)}), and each is "
                  f"held to a median error of {bounds['extracted']:g} %. The plain cells are characterised from the "
                  f"kit's netlists and are held to {bounds['plain']:g} %. Each group has its own sign-off median, "
                  "and a cell is above the bound when its median error exceeds its group's bound.", ""]
    else:
        lines += ["Every cell here is a plain cell, characterised from the kit's netlist, and is above the bound "
                  f"when its median error exceeds {bounds['plain']:g} %.", ""]
    return lines


def median_lines(reading: Reading) -> list[str]:
    lines = [
        "| Corner | Group | Sign-off median (%) | ixcor median (%) | Entries | Other entries | Bound (%) "
        "| Cells above bound |",
        "|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    for corner, group in reading.pairs:
        errors = reading.parts[corner][group]
        pair = (corner, group)
        lines.append(f"| {corner} | {group} | {reading.signoff[pair]:.2f} | {reading.ours[pair]:.2f} "
                     f"| {len(errors.errors)} | {sum(errors.others.values())} | {reading.bounds[group]:g} "
                     f"| {reading.above[pair]} of {len(reading.cells[pair])} |")
    lines.append("")
    return lines


def disagreement_lines(reading: Reading) -> list[str]:
    signoff, ours = reading.signoff, reading.ours
    differ = [pair for pair in reading.pairs if abs(signoff[pair] - ours[pair]) > DISAGREEMENT]
    lines = [f"At {corner} the sign-off median of the {group} cells, {signoff[(corner, group)]:.2f} %, "
             f"and ixcor's, {ours[(corner, group)]:.2f} %, differ by "
             f"{abs(signoff[(corner, group)] - ours[(corner, group)]):.2f} percentage points."
             for corner, group in differ]
    if not differ:
        lines.append(f"The two medians agree within {DISAGREEMENT:g} percentage point for every corner and group.")
    lines.append("")
    return lines


def written_lines(reading: Reading) -> list[str]:
    written = reading.written
    if written is None:
        return []
    present = reading.present
    lines = [f"The libraries written without the cells that are above their bound are judged in "
             f"`{written.path}`, whose verdict is {written.verdict}. Their sign-off medians are these.", "",
             "| Corner | " + " | ".join(f"{group.capitalize()} (%)" for group in present) + " |",
             "|---|" + "---:|" * len(present)]
    lines += [f"| {corner} | " + " | ".join(written.medians[(corner, group)] for group in present) + " |"
              for corner in reading.parts]
    lines.append("")
    return lines


def unlisted_lines(reading: Reading) -> list[str]:
    lines = []
    for corner in reading.unlisted:
        lines += [f"report.json also holds a median for {corner}, but no reference CSV was given for it, "
                  "so it is not in this report.", ""]
    return lines


def histogram_lines(reading: Reading) -> list[str]:
    together = ("Each corner has one histogram, over the entries of both groups together. "
                if len(reading.present) > 1 else "")
    return [
        f"{together}In each histogram a bin holds the errors from its lower edge up to but not including its upper "
        f"edge, except that the last {BIN_WIDTH:g} % bin also holds exactly {LAST_EDGE:g} %. "
        f"The largest bin is drawn {BAR_WIDTH} characters wide and any other non-empty bin at least one.",
        "",
    ]


def corner_lines(reading: Reading, errors: CornerErrors, plot: Path) -> list[str]:
    corner = errors.corner
    groups = reading.parts[corner]
    lines = [f"## {corner}", ""]
    lines += [f"For the {group} cells the sign-off command says \"{reading.texts[(corner, group)]}\"."
              for group in groups]
    entries = plural(len(errors.errors), "delay or transition entry", "delay and transition entries")
    lines += ["", f"`{errors.path}` holds {entries} over {plural(len(errors.by_cell), 'cell', 'cells')}."]
    if errors.others:
        listed = ", ".join(f"{table} {count}" for table, count in sorted(errors.others.items()))
        lines.append(f"It also holds {sum(errors.others.values())} entries of other tables ({listed}), "
                     "which are left out of these figures.")
    else:
        lines.append("It holds no entries of other tables.")
    for group, part in groups.items():
        if part.nonpositive:
            lines.append(nonpositive_line(part, reading.counts[(corner, group)]))
    for group in groups:
        count = reading.above[(corner, group)]
        cells = plural(len(reading.cells[(corner, group)]), f'{group} cell', f'{group} cells')
        lines.append(f"{count} of {cells} {'has' if count == 1 else 'have'} a median error above the bound of "
                     f"{reading.bounds[group]:g} %.")
    return lines + cell_table_lines(reading, corner) + [
        "",
        f"The histogram below counts the per-entry errors, and `{plot}` draws the same counts.",
        "",
        "```text",
        text_histogram(histogram(errors.errors)),
        "```",
        "",
    ]


def cell_table_lines(reading: Reading, corner: str) -> list[str]:
    groups = reading.parts[corner]
    rows = sorted(((cell, group, median, entries) for group in groups
                   for cell, median, entries in reading.cells[(corner, group)]), key=lambda row: (-row[2], row[0]))
    lines = [
        "",
        "| Cell | Group | Median error (%) | Entries | Above bound |",
        "|---|---|---:|---:|---|",
    ]
    for cell, group, median, entries in rows:
        mark = "yes" if median > reading.bounds[group] else "no"
        lines.append(f"| {cell} | {group} | {median:.2f} | {entries} | {mark} |")
    return lines


def register_lines(reading: Reading) -> list[str]:
    plain = reading.plain
    if plain is None:
        return []
    lines = [
        "## Registers, plain and extracted",
        "",
        "Each register's own median error is given once from the kit's plain netlist, as judged in "
        f"`{plain.path}`, whose verdict is {plain.verdict}, and once from its extracted netlist, as judged above. "
        f"The plain medians are read from `{Path(plain.path).parent / 'models'}`. A register that a corner's "
        "CSV does not hold is marked as not in the library.",
        "",
        "| Register | Corner | Plain (%) | Extracted (%) |",
        "|---|---|---:|---:|",
    ]
    for register in reading.registers:
        for corner in reading.parts:
            lines.append(f"| {register} | {corner} | {percent(plain.plain[(register, corner)])} "
                         f"| {percent(plain.extracted[(register, corner)])} |")
    lines += [f"| Bound | every corner | {reading.bounds['plain']:g} | {reading.bounds['extracted']:g} |", ""]
    return lines


def render(report_path: Path, report: dict, corners: list[CornerErrors], bounds: dict[str, float],
           extracted: set[str], commit: str | None, date: str, plots: dict[str, Path],
           written: tuple[Path, dict] | None = None, plain: Path | None = None) -> str:
    """The Markdown text. Every value it needs from the reports and CSVs is read before any line is made.

    written, where given, is the sign-off report of the libraries written without the left-out cells, and
    plain that of the extracted registers characterised from the kit's plain netlists.
    """
    reading = read_all(report_path, report, corners, bounds, extracted, written, plain)
    lines = opening_lines(reading, commit, date) + method_lines(reading) + median_lines(reading)
    lines += disagreement_lines(reading) + written_lines(reading) + unlisted_lines(reading)
    lines += histogram_lines(reading)
    for errors in corners:
        lines += corner_lines(reading, errors, plots[errors.corner])
    lines += register_lines(reading)
    return "\n".join(lines)


# the command

def reference_paths(patterns: list[str]) -> list[Path]:
    paths = []
    for pattern in patterns:
        found = sorted(glob.glob(pattern))
        if not found:
            raise ReportError(f"no file matches {pattern}")
        paths += [Path(name) for name in found]
    return paths


def write_report(report_path: Path, patterns: list[str], out: Path, bound: float = 25.0,
                 plots: Path = Path("build/reports"), written_path: Path | None = None, extracted=(),
                 extracted_bound: float = 10.0, plain_path: Path | None = None) -> list[CornerErrors]:
    """Read everything, then write the Markdown to out and one PNG a corner under plots. extracted names the
    cells characterised from Magic-extracted netlists, by short or full name."""
    bounds = check_bounds(bound, extracted_bound)
    report_path = Path(report_path)
    report = read_signoff(report_path)
    written = None if written_path is None else (Path(written_path), read_signoff(Path(written_path)))

    corners = [read_reference(path) for path in reference_paths(patterns)]
    seen: dict[str, Path] = {}
    for errors in corners:
        if errors.corner in seen:
            raise ReportError(f"corner {errors.corner} is in both {seen[errors.corner]} and {errors.path}")
        seen[errors.corner] = errors.path
    corners.sort(key=lambda errors: errors.corner)

    plot_paths = {errors.corner: Path(plots) / f"corners.{errors.corner}.png" for errors in corners}
    date = datetime.now(timezone.utc).date().isoformat()
    text = render(report_path, report, corners, bounds, {full_name(cell) for cell in extracted}, git_commit(), date,
                  plot_paths, written, None if plain_path is None else Path(plain_path))

    Path(plots).mkdir(parents=True, exist_ok=True)
    for errors in corners:
        write_png(plot_paths[errors.corner], errors.corner, histogram(errors.errors))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    return corners
