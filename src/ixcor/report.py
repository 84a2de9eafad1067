"""The per-corner error of a library against the kit's shipped tables, written as Markdown.

The sign-off command leaves a report.json, whose median figure for each corner
is the authority, and one reference CSV a corner holding the library's value
and the kit's at every table point. This module recomputes the median from the
CSV so that a disagreement with the sign-off figure shows, and breaks the error
down by cell and into histograms.
"""

import csv
import glob
import json
import math
import re
import statistics
import subprocess
from collections import Counter
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
PLAIN_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PLAIN_FIGURE = re.compile(r"kit_median_error_(.+)_plain_pct")
SIGNOFF_COUNT = re.compile(r"\bthe median of (\d+) entries\b")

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
    corner: str
    path: Path
    by_cell: dict[str, list[float]]
    others: Counter
    nonpositive: int = 0

    @property
    def errors(self) -> list[float]:
        return [error for errors in self.by_cell.values() for error in errors]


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
    """Per-entry errors of the delay and transition tables, by cell, and a count of the other tables."""
    path = Path(path)
    corner = corner_name(path)
    by_cell: dict[str, list[float]] = {}
    others: Counter = Counter()
    nonpositive = 0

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

            table = row["table"].strip()
            if table not in PLAIN_TABLES:
                others[table] += 1
                continue
            # the kit's tables hold negative delays at slow inputs and light loads, where no relative error exists
            if kit <= 0:
                nonpositive += 1
                continue
            by_cell.setdefault(row["cell"].strip(), []).append(relative_error(own, kit))

    if not by_cell and not others and not nonpositive:
        raise ReportError(f"{path} holds no entries")
    if not by_cell:
        raise ReportError(f"{path} holds no delay or transition entries")
    return CornerErrors(corner, path, by_cell, others, nonpositive)


def median_error(errors: CornerErrors) -> float:
    return statistics.median(errors.errors)


def cell_medians(errors: CornerErrors) -> list[tuple[str, float, int]]:
    """(cell, median error, entries), greatest error first, ties by name."""
    rows = [(cell, statistics.median(values), len(values)) for cell, values in errors.by_cell.items()]
    return sorted(rows, key=lambda row: (-row[1], row[0]))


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


def plain_figure_name(corner: str) -> str:
    return f"kit_median_error_{corner}_plain_pct"


def signoff_median(report: dict, path: Path, corner: str) -> float:
    name = plain_figure_name(corner)
    value = figures(report, path).get(name)
    if value is None:
        raise ReportError(f"{path} has no figure {name}, so corner {corner} cannot be compared")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} has figure {name} = {value!r}, which is not a number")
    return float(value)


def signoff_text(report: dict, path: Path, corner: str) -> str:
    """The sign-off command's own sentence on the corner's plain-netlist error."""
    try:
        items = report["checks"]["reference"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{path} has no checks.reference.items") from None
    name = f"{corner}/plain"
    for item in items:
        if isinstance(item, dict) and item.get("name") == name:
            text = item.get("text")
            if not isinstance(text, str) or not text.strip():
                raise ReportError(f"{path} has no text for reference item {name}")
            return text.strip()
    raise ReportError(f"{path} has no reference item {name}")


def signoff_count(text: str, path: Path, corner: str) -> int:
    """The entry count in the sign-off command's sentence ("the median of N entries")."""
    counts = {int(count) for count in SIGNOFF_COUNT.findall(text)}
    if not counts:
        raise ReportError(f"{path} gives no entry count (\"the median of N entries\") for {corner}/plain, "
                          "so how it counts the entries with a kit value of zero or less cannot be worked out")
    if len(counts) > 1:
        raise ReportError(f"{path} gives more than one entry count for {corner}/plain: "
                          f"{', '.join(str(count) for count in sorted(counts))}")
    return counts.pop()


def nonpositive_line(errors: CornerErrors, count: int) -> str:
    """How the sign-off median treats the entries whose kit value is zero or less, worked out from the counts."""
    counted = len(errors.errors)
    nonpositive = errors.nonpositive
    one = nonpositive == 1
    line = (f"{plural(nonpositive, 'delay entry has', 'delay entries have')} a kit value of zero or less, "
            f"where no relative error exists, and {'is' if one else 'are'} left out of ixcor's figures.")
    these = "this one" if one else f"these {nonpositive}"
    if count == counted + nonpositive:
        return (f"{line} The sign-off median includes {'it' if one else 'them'}: its {count} entries are "
                f"the {counted} counted here plus {these}.")
    if count == counted:
        return (f"{line} The sign-off median leaves {'it' if one else 'them'} out: its {count} entries are "
                f"the {counted} counted here.")
    return (f"{line} The counts differ: the sign-off median is of {count} entries, where ixcor counts "
            f"{counted}, or {counted + nonpositive} with {these}.")


def verdict(report: dict, path: Path) -> str:
    value = report.get("verdict")
    if not isinstance(value, str) or not value.strip():
        raise ReportError(f"{path} has no verdict")
    return value.strip()


def figure_corners(report: dict, path: Path) -> list[str]:
    """Corners with a plain median figure in report.json."""
    found = (PLAIN_FIGURE.fullmatch(name) for name in figures(report, path))
    return sorted(match.group(1) for match in found if match)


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


def render(report_path: Path, report: dict, corners: list[CornerErrors], bound: float,
           commit: str | None, date: str, plots: dict[str, Path], written: tuple[Path, dict] | None = None) -> str:
    """The Markdown text. Every value it needs from report.json is read before any line is made.

    written, where given, is the sign-off report of the libraries written without the left-out cells.
    """
    if written is not None:
        written_path, written_report = written
        written_medians = {errors.corner: signoff_median(written_report, written_path, errors.corner)
                           for errors in corners}
        written_verdict = verdict(written_report, written_path)
    signoff = {errors.corner: signoff_median(report, report_path, errors.corner) for errors in corners}
    texts = {errors.corner: signoff_text(report, report_path, errors.corner) for errors in corners}
    counts = {errors.corner: signoff_count(texts[errors.corner], report_path, errors.corner)
              for errors in corners if errors.nonpositive}
    signoff_verdict = verdict(report, report_path)
    cells = {errors.corner: cell_medians(errors) for errors in corners}
    ours = {errors.corner: median_error(errors) for errors in corners}
    above = {corner: sum(1 for _, median, _ in rows if median > bound) for corner, rows in cells.items()}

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
        f"and is the authority. A cell is above the bound when its median error exceeds {bound:g} %.",
        "",
        "| Corner | Sign-off median (%) | ixcor median (%) | Entries | Other entries | Bound (%) | Cells above bound |",
        "|---|---:|---:|---:|---:|---:|---:|",
    ]
    for errors in corners:
        corner = errors.corner
        lines.append(f"| {corner} | {signoff[corner]:.2f} | {ours[corner]:.2f} | {len(errors.errors)} "
                     f"| {sum(errors.others.values())} | {bound:g} | {above[corner]} of {len(cells[corner])} |")
    lines.append("")

    differ = [corner for corner in signoff if abs(signoff[corner] - ours[corner]) > DISAGREEMENT]
    for corner in differ:
        lines.append(f"At {corner} the sign-off median of {signoff[corner]:.2f} % and ixcor's median of "
                     f"{ours[corner]:.2f} % differ by {abs(signoff[corner] - ours[corner]):.2f} percentage points.")
    if not differ:
        lines.append(f"The two medians agree within {DISAGREEMENT:g} percentage point at every corner.")
    lines.append("")
    if written is not None:
        lines += [f"The libraries written without the cells that are above the bound are judged in "
                  f"`{written_path}`, whose verdict is {written_verdict}. Their sign-off medians are these.", "",
                  "| Corner | Sign-off median of the written library (%) |", "|---|---:|"]
        lines += [f"| {corner} | {median:.2f} |" for corner, median in written_medians.items()]
        lines.append("")
    unlisted = [corner for corner in figure_corners(report, report_path) if corner not in signoff]
    for corner in unlisted:
        lines += [f"report.json also holds a median for {corner}, but no reference CSV was given for it, "
                  "so it is not in this report.", ""]

    lines += [
        "In each histogram a bin holds the errors from its lower edge up to but not including its upper "
        f"edge, except that the last {BIN_WIDTH:g} % bin also holds exactly {LAST_EDGE:g} %. "
        f"The largest bin is drawn {BAR_WIDTH} characters wide and any other non-empty bin at least one.",
        "",
    ]

    for errors in corners:
        corner = errors.corner
        rows = cells[corner]
        lines += [
            f"## {corner}",
            "",
            f"The sign-off command says \"{texts[corner]}\".",
            "",
            f"`{errors.path}` holds {plural(len(errors.errors), 'delay or transition entry', 'delay and transition entries')} "
            f"over {plural(len(rows), 'cell', 'cells')}.",
        ]
        if errors.others:
            listed = ", ".join(f"{table} {count}" for table, count in sorted(errors.others.items()))
            lines.append(f"It also holds {sum(errors.others.values())} entries of other tables ({listed}), "
                         "which are left out of these figures.")
        else:
            lines.append("It holds no entries of other tables.")
        if errors.nonpositive:
            lines.append(nonpositive_line(errors, counts[corner]))
        lines += [
            f"{above[corner]} of {plural(len(rows), 'cell', 'cells')} {'has' if above[corner] == 1 else 'have'} "
            f"a median error above the bound of {bound:g} %.",
            "",
            "| Cell | Median error (%) | Entries | Above bound |",
            "|---|---:|---:|---|",
        ]
        for cell, median, count in rows:
            lines.append(f"| {cell} | {median:.2f} | {count} | {'yes' if median > bound else 'no'} |")
        lines += [
            "",
            f"The histogram below counts the per-entry errors, and `{plots[corner]}` draws the same counts.",
            "",
            "```text",
            text_histogram(histogram(errors.errors)),
            "```",
            "",
        ]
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


def write_report(report_path: Path, patterns: list[str], out: Path, bound: float = 25.0,
                 plots: Path = Path("build/reports"), written_path: Path | None = None) -> list[CornerErrors]:
    """Read everything, then write the Markdown to out and one PNG a corner under plots."""
    if not bound > 0:
        raise ReportError(f"the bound must be a positive percentage, not {bound}")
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
    text = render(report_path, report, corners, bound, git_commit(), date, plot_paths, written)

    Path(plots).mkdir(parents=True, exist_ok=True)
    for errors in corners:
        write_png(plot_paths[errors.corner], errors.corner, histogram(errors.errors))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    return corners


def left_out_text(corners: list[CornerErrors], bound: float, command: str, source: str) -> str:
    """TOML of the cells whose own median error exceeds the bound, a table a corner."""
    if not bound > 0:
        raise ReportError(f"the bound must be a positive percentage, not {bound}")
    lines = [f"# Generated by `{command}` from {source}.",
             f"# Each cell below has a median error over {bound:g}% against the kit's tables at that corner,",
             "# and `ixcor char --left-out` leaves it out of the Liberty written there."]
    for errors in sorted(corners, key=lambda errors: errors.corner):
        above = [(cell, median) for cell, median, _ in cell_medians(errors) if median > bound]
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
