"""The per-corner error of a library against the kit's shipped tables, written as Markdown.

The sign-off command leaves a report.json, whose median figure for each corner
and group of cells is the authority, and one reference CSV a corner holding the
library's value and the kit's at every table point. The cells characterised from
Magic-extracted netlists form one group and the others the plain group, each held
to its own bound. This module recomputes each group's median from the CSV so that
a disagreement with the sign-off figure shows, and breaks the error down by cell
and into histograms.
"""

import csv
import glob
import json
import math
import re
import statistics
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
PLAIN_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LIBRARY = "sky130_fd_sc_hd"
GROUPS = ("plain", "extracted")
GROUP_FIGURE = re.compile(r"kit_median_error_(.+)_(plain|extracted)_pct")
SIGNOFF_COUNT = re.compile(r"\bthe median of (\d+) entries\b")
SIGNOFF_FURTHEST = re.compile(r"\b(\S+) is furthest\b")

BIN_WIDTH = 5.0
LAST_EDGE = 100.0
BIN_COUNT = int(LAST_EDGE / BIN_WIDTH) + 1
BAR_WIDTH = 40

# percentage points between the two medians
DISAGREEMENT = 1.0


class ReportError(ValueError):
    pass


@dataclass
class CornerErrors:
    """The entries of one reference CSV, or of one group of its cells when group is set."""
    corner: str
    path: Path
    by_cell: dict[str, list[float]]
    # entries of other tables by (cell, table), and entries with a kit value of zero or less by cell
    other_entries: Counter = field(default_factory=Counter)
    nonpositive_entries: Counter = field(default_factory=Counter)
    group: str | None = None
    # (own - kit) / kit in percent, by cell, arc, timing type and table
    signed: dict[tuple[str, str, str, str], list[float]] = field(default_factory=dict)

    @property
    def errors(self) -> list[float]:
        return [error for errors in self.by_cell.values() for error in errors]

    @property
    def others(self) -> Counter:
        tables: Counter = Counter()
        for (_, table), count in self.other_entries.items():
            tables[table] += count
        return tables

    @property
    def nonpositive(self) -> int:
        return sum(self.nonpositive_entries.values())

    @property
    def cells(self) -> set[str]:
        return set(self.by_cell) | {cell for cell, _ in self.other_entries} | set(self.nonpositive_entries)

    def part(self, group: str, cells: set[str]) -> "CornerErrors":
        return CornerErrors(self.corner, self.path,
                            {cell: errors for cell, errors in self.by_cell.items() if cell in cells},
                            Counter({key: count for key, count in self.other_entries.items() if key[0] in cells}),
                            Counter({cell: count for cell, count in self.nonpositive_entries.items() if cell in cells}),
                            group, {key: values for key, values in self.signed.items() if key[0] in cells})


def full_name(cell: str) -> str:
    prefix = f"{LIBRARY}__"
    return cell if cell.startswith(prefix) else prefix + cell


def split(errors: CornerErrors, extracted: set[str]) -> dict[str, CornerErrors]:
    """The corner's plain and extracted cells, leaving out a group with no cell in the file."""
    cells = {"plain": errors.cells - extracted, "extracted": errors.cells & extracted}
    parts = {group: errors.part(group, cells[group]) for group in GROUPS if cells[group]}
    for group, part in parts.items():
        if not part.by_cell:
            raise ReportError(f"{errors.path} holds no delay or transition entry with a relative error for its "
                              f"{group} cells ({', '.join(sorted(part.cells))})")
    return parts


def relative_error(own: float, kit: float) -> float:
    """|own - kit| / kit in percent."""
    return abs(own - kit) * 100.0 / kit


def corner_name(path: Path) -> str:
    name = Path(path).name
    if not (name.startswith("reference.") and name.endswith(".csv")) or name.count(".") < 2:
        raise ReportError(f"{path} is not named reference.<corner>.csv")
    return name[len("reference."):-len(".csv")]


def number(text: str, path: Path, line: int, column: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path} line {line} has {column} {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path} line {line} has {column} {text!r}, which is not a finite number")
    return value


def read_reference(path: Path) -> CornerErrors:
    """Per-entry errors of the delay and transition tables, by cell, and counts of the other entries."""
    path = Path(path)
    corner = corner_name(path)
    by_cell: dict[str, list[float]] = {}
    others: Counter = Counter()
    nonpositive: Counter = Counter()
    signed: dict[tuple[str, str, str, str], list[float]] = {}

    try:
        handle = open(path, newline="", encoding="utf-8")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise ReportError(f"{path} is empty")
        missing = [column for column in COLUMNS if column not in reader.fieldnames]
        if missing:
            raise ReportError(f"{path} has no column {', '.join(missing)}")

        for row in reader:
            line = reader.line_num
            if None in row:
                raise ReportError(f"{path} line {line} has more fields than the header")
            empty = [column for column in COLUMNS if row[column] is None or not row[column].strip()]
            if empty:
                raise ReportError(f"{path} line {line} has no value for {', '.join(empty)}")
            own = number(row["own_ps"], path, line, "own_ps")
            kit = number(row["kit_ps"], path, line, "kit_ps")

            cell = row["cell"].strip()
            table = row["table"].strip()
            if table not in PLAIN_TABLES:
                others[(cell, table)] += 1
                continue
            # the kit's tables hold negative delays at slow inputs and light loads, where no relative error exists
            if kit <= 0:
                nonpositive[cell] += 1
                continue
            by_cell.setdefault(cell, []).append(relative_error(own, kit))
            key = (cell, row["arc"].strip(), row["timing_type"].strip(), table)
            signed.setdefault(key, []).append((own - kit) * 100.0 / kit)

    if not by_cell and not others and not nonpositive:
        raise ReportError(f"{path} holds no entries")
    if not by_cell:
        raise ReportError(f"{path} holds no delay or transition entries")
    return CornerErrors(corner, path, by_cell, others, nonpositive, signed=signed)


def median_error(errors: CornerErrors) -> float:
    return statistics.median(errors.errors)


def cell_medians(errors: CornerErrors) -> list[tuple[str, float, int]]:
    """(cell, median error, entries), greatest error first, ties by name."""
    rows = [(cell, statistics.median(values), len(values)) for cell, values in errors.by_cell.items()]
    return sorted(rows, key=lambda row: (-row[1], row[0]))


def own_median(errors: CornerErrors, cell: str) -> float | None:
    """The cell's median error, or None when the file holds no entry of it."""
    if cell not in errors.cells:
        return None
    if cell not in errors.by_cell:
        raise ReportError(f"{errors.path} holds entries of {cell}, but no delay or transition entry with a "
                          "relative error")
    return statistics.median(errors.by_cell[cell])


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


def read_signoff(path: Path) -> dict:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ReportError(f"cannot read the sign-off report {path}: {error.strerror}") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path} does not hold a JSON object")
    return report


def figures(report: dict, path: Path) -> dict:
    found = report.get("figures")
    if not isinstance(found, dict):
        raise ReportError(f"{path} has no figures section")
    return found


def figure_name(corner: str, group: str = "plain") -> str:
    return f"kit_median_error_{corner}_{group}_pct"


def has_figure(report: dict, path: Path, corner: str, group: str) -> bool:
    return figure_name(corner, group) in figures(report, path)


def signoff_median(report: dict, path: Path, corner: str, group: str = "plain") -> float:
    name = figure_name(corner, group)
    value = figures(report, path).get(name)
    if value is None:
        raise ReportError(f"{path} has no figure {name}, so the {group} cells at {corner} cannot be compared")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} has figure {name} = {value!r}, which is not a number")
    return float(value)


def signoff_text(report: dict, path: Path, corner: str, group: str = "plain") -> str:
    """The sign-off command's own sentence on the group's error at the corner."""
    try:
        items = report["checks"]["reference"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{path} has no checks.reference.items") from None
    name = f"{corner}/{group}"
    for item in items:
        if isinstance(item, dict) and item.get("name") == name:
            text = item.get("text")
            if not isinstance(text, str) or not text.strip():
                raise ReportError(f"{path} has no text for reference item {name}")
            return text.strip()
    raise ReportError(f"{path} has no reference item {name}")


def signoff_count(text: str, path: Path, corner: str, group: str = "plain") -> int:
    """The entry count in the sign-off command's sentence ("the median of N entries")."""
    counts = {int(count) for count in SIGNOFF_COUNT.findall(text)}
    if not counts:
        raise ReportError(f"{path} gives no entry count (\"the median of N entries\") for {corner}/{group}, "
                          "so its entries cannot be matched with the reference CSV")
    if len(counts) > 1:
        raise ReportError(f"{path} gives more than one entry count for {corner}/{group}: "
                          f"{', '.join(str(count) for count in sorted(counts))}")
    return counts.pop()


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


def nonpositive_line(errors: CornerErrors, count: int) -> str:
    """How the sign-off median treats the entries whose kit value is zero or less, worked out from the counts.
    render has already refused a count other than ixcor's, with or without those entries."""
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


def verdict(report: dict, path: Path) -> str:
    value = report.get("verdict")
    if not isinstance(value, str) or not value.strip():
        raise ReportError(f"{path} has no verdict")
    return value.strip()


def figure_corners(report: dict, path: Path) -> list[str]:
    """Corners with a median figure of either group in report.json."""
    found = (GROUP_FIGURE.fullmatch(name) for name in figures(report, path))
    return sorted({match.group(1) for match in found if match})


def checkout_commit(folder: Path | None = None, short: bool = False) -> str | None:
    """HEAD of the git checkout holding folder (the working folder if None), with " with uncommitted
    changes" when its tracked files differ from HEAD, or None when git cannot tell."""
    where = [] if folder is None else ["-C", str(folder)]
    try:
        head = subprocess.run(["git", *where, "rev-parse", *(["--short"] if short else []), "HEAD"],
                              capture_output=True, text=True)
        status = subprocess.run(["git", *where, "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True)
    except OSError:
        return None
    name = head.stdout.strip()
    if head.returncode != 0 or status.returncode != 0 or not re.fullmatch(r"[0-9a-f]{4,64}", name):
        return None
    return f"{name} with uncommitted changes" if status.stdout.strip() else name


def git_commit() -> str | None:
    return checkout_commit(short=True)


def run_line(commit: str | None, date: str, signoff_verdict: str) -> str:
    if commit is None:
        made = f"Written on {date} (UTC). The commit is unknown, because `git rev-parse --short HEAD` failed."
    else:
        made = f"Written on {date} (UTC) at commit {commit}."
    return f"{made} The sign-off verdict is {signoff_verdict}."


def plural(count: int, one: str, many: str) -> str:
    return f"{count} {one}" if count == 1 else f"{count} {many}"


def percent(value: float | None) -> str:
    return "not in the library" if value is None else f"{value:.2f}"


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


def render(report_path: Path, report: dict, corners: list[CornerErrors], bounds: dict[str, float],
           extracted: set[str], commit: str | None, date: str, plots: dict[str, Path],
           written: tuple[Path, dict] | None = None, plain: Path | None = None) -> str:
    """The Markdown text. Every value it needs from the reports and CSVs is read before any line is made.

    written, where given, is the sign-off report of the libraries written without the left-out cells, and
    plain that of the extracted registers characterised from the kit's plain netlists.
    """
    parts = {errors.corner: split(errors, extracted) for errors in corners}
    for errors in corners:
        check_groups(report, report_path, errors, parts[errors.corner], extracted)
    pairs = [(corner, group) for corner, groups in parts.items() for group in groups]
    signoff = {(corner, group): signoff_median(report, report_path, corner, group) for corner, group in pairs}
    texts = {(corner, group): signoff_text(report, report_path, corner, group) for corner, group in pairs}
    counts = {(corner, group): signoff_count(texts[(corner, group)], report_path, corner, group)
              for corner, group in pairs}
    # a cell put in the other group than the sign-off command's shows as a count that differs
    for (corner, group), count in counts.items():
        part = parts[corner][group]
        if count not in (len(part.errors), len(part.errors) + part.nonpositive):
            raise ReportError(f"{report_path} takes the median of {count} {group} entries at {corner}, but the "
                              f"reference CSV holds {len(part.errors)} delay and transition entries of the "
                              f"{group} cells" + (f" ({part.nonpositive} more with a kit value of zero or less)"
                                                  if part.nonpositive else "")
                              + "; the cells given as extracted may not be the sign-off configuration's")
    for corner, group in pairs:
        check_furthest(texts[(corner, group)], report_path, parts[corner][group])
    signoff_verdict = verdict(report, report_path)
    ours = {(corner, group): median_error(parts[corner][group]) for corner, group in pairs}
    cells = {(corner, group): cell_medians(parts[corner][group]) for corner, group in pairs}
    above = {pair: sum(1 for _, median, _ in rows if median > bounds[pair[1]]) for pair, rows in cells.items()}
    present = [group for group in GROUPS if any(group in groups for groups in parts.values())]
    if written is not None:
        written_path, written_report = written
        written_values = written_medians(written_path, written_report, parts, above)
        written_verdict = verdict(written_report, written_path)
    registers = sorted(extracted)
    if plain is not None:
        plain_verdict, plain_values = plain_registers(plain, list(parts), registers)
        extracted_values = {(register, errors.corner): own_median(errors, register)
                            for register in registers for errors in corners}

    lines = [
        f"Generated by `ixcor corners` from the sign-off report `{report_path}`.",
        "",
        run_line(commit, date, signoff_verdict),
        "",
        "# Error against the kit's shipped tables",
        "",
        "An entry's error is `|own - kit| / kit` in percent, where own is the library under test "
        "and kit is the shipped table at the same point. ixcor's median covers the delay and "
        f"transition tables ({', '.join(PLAIN_TABLES)}). Entries of any other table are counted "
        "apart and left out of every figure. The sign-off median is the figure in report.json "
        "and is the authority.",
        "",
    ]
    if "extracted" in present:
        lines += [f"The cells are judged in two groups. The extracted cells are those given to `ixcor corners` "
                  f"as characterised from netlists that Magic extracted ({', '.join(registers)}), and each is held "
                  f"to a median error of {bounds['extracted']:g} %. The plain cells are characterised from the "
                  f"kit's netlists and are held to {bounds['plain']:g} %. Each group has its own sign-off median, "
                  "and a cell is above the bound when its median error exceeds its group's bound.", ""]
    else:
        lines += ["Every cell here is a plain cell, characterised from the kit's netlist, and is above the bound "
                  f"when its median error exceeds {bounds['plain']:g} %.", ""]
    lines += [
        "| Corner | Group | Sign-off median (%) | ixcor median (%) | Entries | Other entries | Bound (%) "
        "| Cells above bound |",
        "|---|---|---:|---:|---:|---:|---:|---:|",
    ]
    for corner, group in pairs:
        errors = parts[corner][group]
        lines.append(f"| {corner} | {group} | {signoff[(corner, group)]:.2f} | {ours[(corner, group)]:.2f} "
                     f"| {len(errors.errors)} | {sum(errors.others.values())} | {bounds[group]:g} "
                     f"| {above[(corner, group)]} of {len(cells[(corner, group)])} |")
    lines.append("")

    differ = [pair for pair in pairs if abs(signoff[pair] - ours[pair]) > DISAGREEMENT]
    for corner, group in differ:
        lines.append(f"At {corner} the sign-off median of the {group} cells, {signoff[(corner, group)]:.2f} %, "
                     f"and ixcor's, {ours[(corner, group)]:.2f} %, differ by "
                     f"{abs(signoff[(corner, group)] - ours[(corner, group)]):.2f} percentage points.")
    if not differ:
        lines.append(f"The two medians agree within {DISAGREEMENT:g} percentage point for every corner and group.")
    lines.append("")

    if written is not None:
        lines += [f"The libraries written without the cells that are above their bound are judged in "
                  f"`{written_path}`, whose verdict is {written_verdict}. Their sign-off medians are these.", "",
                  "| Corner | " + " | ".join(f"{group.capitalize()} (%)" for group in present) + " |",
                  "|---|" + "---:|" * len(present)]
        lines += [f"| {corner} | " + " | ".join(written_values[(corner, group)] for group in present) + " |"
                  for corner in parts]
        lines.append("")
    unlisted = [corner for corner in figure_corners(report, report_path) if corner not in parts]
    for corner in unlisted:
        lines += [f"report.json also holds a median for {corner}, but no reference CSV was given for it, "
                  "so it is not in this report.", ""]

    together = "Each corner has one histogram, over the entries of both groups together. " if len(present) > 1 else ""
    lines += [
        f"{together}In each histogram a bin holds the errors from its lower edge up to but not including its upper "
        f"edge, except that the last {BIN_WIDTH:g} % bin also holds exactly {LAST_EDGE:g} %. "
        f"The largest bin is drawn {BAR_WIDTH} characters wide and any other non-empty bin at least one.",
        "",
    ]

    for errors in corners:
        corner = errors.corner
        groups = parts[corner]
        lines += [f"## {corner}", ""]
        lines += [f"For the {group} cells the sign-off command says \"{texts[(corner, group)]}\"." for group in groups]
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
                lines.append(nonpositive_line(part, counts[(corner, group)]))
        for group in groups:
            count = above[(corner, group)]
            lines.append(f"{count} of {plural(len(cells[(corner, group)]), f'{group} cell', f'{group} cells')} "
                         f"{'has' if count == 1 else 'have'} a median error above the bound of {bounds[group]:g} %.")
        rows = sorted(((cell, group, median, entries) for group in groups
                       for cell, median, entries in cells[(corner, group)]), key=lambda row: (-row[2], row[0]))
        lines += [
            "",
            "| Cell | Group | Median error (%) | Entries | Above bound |",
            "|---|---|---:|---:|---|",
        ]
        for cell, group, median, entries in rows:
            mark = "yes" if median > bounds[group] else "no"
            lines.append(f"| {cell} | {group} | {median:.2f} | {entries} | {mark} |")
        lines += [
            "",
            f"The histogram below counts the per-entry errors, and `{plots[corner]}` draws the same counts.",
            "",
            "```text",
            text_histogram(histogram(errors.errors)),
            "```",
            "",
        ]

    if plain is not None:
        lines += [
            "## Registers, plain and extracted",
            "",
            "Each register's own median error is given once from the kit's plain netlist, as judged in "
            f"`{plain}`, whose verdict is {plain_verdict}, and once from its extracted netlist, as judged above. "
            f"The plain medians are read from `{Path(plain).parent / 'models'}`. A register that a corner's "
            "CSV does not hold is marked as not in the library.",
            "",
            "| Register | Corner | Plain (%) | Extracted (%) |",
            "|---|---|---:|---:|",
        ]
        for register in registers:
            for corner in parts:
                lines.append(f"| {register} | {corner} | {percent(plain_values[(register, corner)])} "
                             f"| {percent(extracted_values[(register, corner)])} |")
        lines += [f"| Bound | every corner | {bounds['plain']:g} | {bounds['extracted']:g} |", ""]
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


def reference_paths(patterns: list[str]) -> list[Path]:
    paths = []
    for pattern in patterns:
        found = sorted(glob.glob(pattern))
        if not found:
            raise ReportError(f"no file matches {pattern}")
        paths += [Path(name) for name in found]
    return paths


def check_bounds(bound: float, extracted_bound: float) -> dict[str, float]:
    for name, value in (("bound", bound), ("extracted bound", extracted_bound)):
        if not value > 0:
            raise ReportError(f"the {name} must be a positive percentage, not {value}")
    return {"plain": bound, "extracted": extracted_bound}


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


def left_out_text(corners: list[CornerErrors], bound: float, command: str, source: str, extracted=(),
                  extracted_bound: float = 10.0) -> str:
    """TOML of the cells whose own median error exceeds their group's bound, a table a corner."""
    bounds = check_bounds(bound, extracted_bound)
    extracted = {full_name(cell) for cell in extracted}
    names = ", ".join(sorted(extracted)) or "none given"
    lines = [f"# Generated by `{command}` from {source}.",
             "# Each cell below has a median error against the kit's tables at that corner over its group's bound,",
             f"# {bounds['extracted']:g}% for the cells characterised from Magic-extracted netlists ({names})",
             f"# and {bounds['plain']:g}% for the others, and `ixcor char --left-out` leaves it out of the Liberty "
             "written there. [bounds] records the groups, which `ixcor char` holds its own run to.",
             "",
             "[bounds]",
             f"plain = {bounds['plain']:g}",
             f"extracted = {bounds['extracted']:g}",
             "extracted_cells = [" + ", ".join(f'"{cell}"' for cell in sorted(extracted)) + "]"]
    for errors in sorted(corners, key=lambda errors: errors.corner):
        above = [(cell, median) for cell, median, _ in cell_medians(errors)
                 if median > bounds["extracted" if cell in extracted else "plain"]]
        if above:
            lines += ["", f"[{errors.corner}]"] + [f'"{cell}" = {median:.2f}' for cell, median in sorted(above)]
    return "\n".join(lines) + "\n"


def cpu_report(measure: Path, command: str, corners: list[str] | None = None) -> str:
    """CPU seconds of ngspice per cell and corner, from the summaries `ixcor char` writes."""
    summaries = sorted(path for path in Path(measure).glob("*/*.json") if not corners or path.parent.name in corners)
    # a corner's folder may exist and be empty, so a named corner counts only with a summary in it
    found = {path.parent.name for path in summaries}
    missing = [corner for corner in corners or [] if corner not in found]
    if missing:
        raise ReportError(f"no characterisation summaries under {measure} for {', '.join(missing)}")
    if not summaries:
        raise ReportError(f"no characterisation summaries under {measure}")
    rows = []
    for path in summaries:
        try:
            data = json.loads(path.read_text())
            rows.append((data["corner"], data["cell"], float(data["cpu_seconds"]), int(data["transients"]),
                         int(data["cached"]), data["written"]))
        except (KeyError, ValueError, TypeError) as error:
            raise ReportError(f"{path} is not a characterisation summary: {error}") from None
    if any(cached for *_, cached, _ in rows):
        raise ReportError("some runs came from the cache, so their CPU time is not a measurement; "
                          "run `ixcor char` with an empty cache first")

    lines = [f"Generated by `{command}` from the summaries under `{measure}`.", "",
             "| Corner | Cell | ngspice CPU (s) | Transients | Written |", "|---|---|---:|---:|---|"]
    for corner, cell, cpu, transients, _, written in sorted(rows):
        lines.append(f"| {corner} | {cell} | {cpu:.1f} | {transients} | {'yes' if written else 'no'} |")
    total = sum(cpu for _, _, cpu, *_ in rows)
    lines += ["", f"The total is {total:.0f} CPU seconds over {len(rows)} cell and corner jobs.", ""]
    return "\n".join(lines)
