"""Readers of what the sign-off command reads and leaves, shared by the reports.

The sign-off command's report.json holds a verdict, a median figure for each corner and group of
cells, and a sentence on each. Its reference CSVs hold the library's value and the kit's at every
table point of a corner. Its configuration's [[cell]] entries name the cells that it simulates from
an extracted netlist, which form the extracted group.
"""

import csv
import json
import math
import re
import statistics
import subprocess
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
PLAIN_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LIBRARY = "sky130_fd_sc_hd"
GROUPS = ("plain", "extracted")
GROUP_FIGURE = re.compile(r"kit_median_error_(.+)_(plain|extracted)_pct")
SIGNOFF_COUNT = re.compile(r"\bthe median of (\d+) entries\b")

# keys that would have the sign-off command simulate a cell from another netlist than the kit's
NETLIST_KEYS = ("layout", "parasitics", "netlist")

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


def check_bounds(bound: float, extracted_bound: float) -> dict[str, float]:
    for name, value in (("bound", bound), ("extracted bound", extracted_bound)):
        if not value > 0:
            raise ReportError(f"the {name} must be a positive percentage, not {value}")
    return {"plain": bound, "extracted": extracted_bound}


# reference CSVs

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


# report.json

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


def figure_corners(report: dict, path: Path) -> list[str]:
    """Corners with a median figure of either group in report.json."""
    found = (GROUP_FIGURE.fullmatch(name) for name in figures(report, path))
    return sorted({match.group(1) for match in found if match})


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


def verdict(report: dict, path: Path) -> str:
    value = report.get("verdict")
    if not isinstance(value, str) or not value.strip():
        raise ReportError(f"{path} has no verdict")
    return value.strip()


# the sign-off configuration

def read_toml(path: Path, included_by: Path | None = None) -> dict:
    name = f"the sign-off configuration {path}" if included_by is None else f"{path} (included by {included_by})"
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ReportError(f"cannot read {name}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise ReportError(f"{name} is not UTF-8 text") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{name} is not valid TOML: {error}") from None


def config_files(path: Path, parent: Path | None = None, including: tuple[Path, ...] = (),
                 found: dict | None = None) -> dict[Path, tuple]:
    """(path, TOML) of the sign-off configuration and of every file it includes, each read once. Include
    paths are taken from the working folder, as the sign-off command takes them."""
    found = {} if found is None else found
    resolved = path.resolve()
    if resolved in including:
        raise ReportError(f"{path} includes itself")
    if resolved in found:
        return found
    data = read_toml(path, parent)
    found[resolved] = (path, data)

    included = data.get("include", [])
    names = [included] if isinstance(included, str) else included
    if not isinstance(names, list) or not all(isinstance(name, str) and name.strip() for name in names):
        raise ReportError(f"{path}: include is not a file name or a list of file names")
    for name in names:
        config_files(Path(name), path, (*including, resolved), found)
    return found


def config_extracted(path: Path) -> set[str]:
    """Full names of the cells that a [[cell]] entry of the sign-off configuration, or of a file it
    includes, gives an extracted netlist."""
    extracted = set()
    for source, data in config_files(Path(path)).values():
        library = data.get("library", {})
        if not isinstance(library, dict):
            raise ReportError(f"{source}: library is not a table")
        for key in ("extracted", *NETLIST_KEYS):
            if key in library:
                raise ReportError(f"{source}: [library] sets {key}, which ixcor reads only from [[cell]] entries")

        entries = data.get("cell", [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise ReportError(f"{source}: cell is not an array of tables ([[cell]])")
        for index, entry in enumerate(entries, 1):
            name = entry.get("name")
            if not isinstance(name, str) or not name.strip():
                raise ReportError(f"{source}: [[cell]] entry {index} has no name")
            netlist = entry.get("extracted", "")
            if not isinstance(netlist, str):
                raise ReportError(f"{source}: [[cell]] {name} has extracted = {netlist!r}, which is not a file name")
            others = [key for key in NETLIST_KEYS if key in entry]
            if others:
                raise ReportError(f"{source}: [[cell]] {name} sets {', '.join(others)}, which ixcor does not read; "
                                  "only extracted names a netlist here")
            # an empty string takes the extracted netlist away, as in the sign-off command
            if netlist.strip():
                extracted.add(full_name(name.strip()))
    return extracted


# the checkout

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
