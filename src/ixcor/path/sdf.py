"""SDF from ixcor's Liberty: OpenSTA writes it, reads it back with the netlist, and times the worst setup path
with the annotated delays, which must give the Liberty's arrival. In the same run OpenSTA writes the annotated
design's SDF again, and every value of it must be the value of the SDF written from the Liberty alone."""

import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import sta
from .correlate import from_clock
from .model import PathError, TimedPath

# the annotated arrival may differ from the Liberty's by this much, s
ARRIVAL_TOLERANCE = 1e-12

# A value of the rewritten SDF may differ from the Liberty's by one unit of write_sdf's sixth decimal of ns, s.
# OpenSTA keeps a delay read from the SDF as a single-precision float, which from about 4 ns up can print one
# unit away from the text it read.
VALUE_TOLERANCE = Decimal("1e-15")
# mismatched values named in the failures
NAMED = 4

# report_annotated_delay's rows
CELL_ARCS = "cell arcs"
NET_ARCS = ("internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs")
COUNT = re.compile(r"^(\S.*?)\s+(\d+)\s+(\d+)\s+(\d+)$")
TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)$")
RULE = re.compile(r"^-+$")
LISTED = re.compile(r"^ (delay|internal net|primary input net|primary output net)\s+(\S+) -> (\S+)(?: .*)?$")
HEADER = ["Not", "Delay type Total Annotated Annotated"]

# SDF tokens: a backslash escapes the next character of a name
TOKEN = re.compile(r'\s+|(?P<open>\()|(?P<close>\))|(?P<string>"[^"\n]*")|(?P<atom>(?:\\.|[^\s()"\\])+)')
HEADER_ENTRIES = {"SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS",
                  "TEMPERATURE", "TIMESCALE"}
TIMESCALE_TEXT = re.compile(r"^(1|10|100)(us|ns|ps)$")
UNITS = {"us": Decimal("1e-6"), "ns": Decimal("1e-9"), "ps": Decimal("1e-12")}
TRIPLE = re.compile(r"^([^:]*):([^:]*):([^:]*)$")
TRANSITIONS = ("rise", "fall")
POSITIONS = ("min", "typ", "max")


@dataclass
class SdfCheck:
    """One corner's round trip: the SDF, the path timed, and both arrivals from the launch clock's edge."""
    corner: str
    sdf: Path
    path: str  # the timed path's name
    liberty_arrival: float  # s, OpenSTA with the Liberty alone
    annotated_arrival: float  # s, OpenSTA with the SDF read back
    annotated: int  # cell arcs that the SDF annotated
    arcs: int  # cell arcs of the netlist
    net_arcs: int = 0  # net arcs of the netlist, every one annotated with a zero delay
    shared: tuple[str, ...] = ()  # pin pairs of the path that the SDF gives more than one IOPATH
    mismatched: int = 0  # keys whose values differ between the rewritten SDF and the Liberty's, or only one has
    mismatches: tuple[str, ...] = ()  # the first few of them, with both values
    compared: int = 0  # keys of the Liberty's SDF, empty values included

    @property
    def difference(self) -> float:
        return self.annotated_arrival - self.liberty_arrival

    @property
    def passed(self) -> bool:
        return abs(self.difference) <= ARRIVAL_TOLERANCE and self.annotated == self.arcs and self.mismatched == 0

    @property
    def failures(self) -> list[str]:
        """What fails the round trip, in words, empty where it passed."""
        found = []
        if not abs(self.difference) <= ARRIVAL_TOLERANCE:
            found.append(f"the annotated arrival differs from the Liberty's by {self.difference * 1e12:.4f} ps, "
                         f"more than {ARRIVAL_TOLERANCE * 1e12:g} ps")
        if self.annotated != self.arcs:
            found.append(f"the SDF annotated {self.annotated} of {self.arcs} cell arcs")
        if self.mismatched:
            more = ", ..." if self.mismatched > len(self.mismatches) else ""
            found.append(f"OpenSTA's SDF of the annotated design and the Liberty's SDF disagree at {self.mismatched} "
                         f"of {self.compared} keys: {', '.join(self.mismatches)}{more}")
        if found and self.shared:
            found.append(f"the SDF gives more than one IOPATH for {', '.join(self.shared)} on the path, and "
                         "OpenSTA's reader gives every timing group of the pair the values of the last")
        return found

    def reason(self) -> str:
        return "; ".join(self.failures)


# annotation report

def read_annotation(text: str) -> dict[str, tuple[int, int]]:
    """Total and annotated edges of each row of report_annotated_delay -report_unannotated, checked against its
    sums and its list of unannotated edges."""
    lines = text.splitlines()
    position = 0

    def next_line() -> str:
        nonlocal position
        while position < len(lines) and not lines[position].strip():
            position += 1
        if position == len(lines):
            raise PathError("the annotation report ends before its totals")
        position += 1
        return lines[position - 1]

    for expected in HEADER:
        line = next_line()
        if " ".join(line.split()) != expected:
            raise PathError(f"unparsed line in the annotation report's header: {line.strip()!r}")
    if not RULE.match(next_line().strip()):
        raise PathError("the annotation report has no rule under its header")

    # counts
    rows = {}
    while True:
        line = next_line()
        if RULE.match(line.strip()):
            break
        match = COUNT.match(line.rstrip())
        if not match:
            raise PathError(f"unparsed line in the annotation report's counts: {line.strip()!r}")
        label = match.group(1).strip()
        total, annotated, missing = (int(match.group(index)) for index in (2, 3, 4))
        if label in rows:
            raise PathError(f"the annotation report gives {label} twice")
        if total != annotated + missing:
            raise PathError(f"the annotation report's {label} do not add up: {line.strip()!r}")
        rows[label] = (total, annotated)
    unknown = sorted(set(rows) - {CELL_ARCS, *NET_ARCS})
    if unknown:
        raise PathError(f"the annotation report has a row of {unknown[0]}, which is not read here")
    for label in (CELL_ARCS,) + NET_ARCS:
        if label not in rows:
            raise PathError(f"the annotation report has no row of {label}")
    line = next_line()
    match = TOTAL.match(line.rstrip())
    if not match:
        raise PathError(f"unparsed line in the annotation report's totals: {line.strip()!r}")
    if (int(match.group(1)), int(match.group(2))) != tuple(map(sum, zip(*rows.values()))):
        raise PathError(f"the annotation report's totals are not the sums of its rows: {line.strip()!r}")

    # unannotated edges
    listed = {"cell": 0, "net": 0}
    rest = [line for line in lines[position:] if line.strip()]
    if not rest or rest[0].strip() != "Unannotated Arcs":
        raise PathError("the annotation report has no list of unannotated arcs")
    for line in rest[1:]:
        match = LISTED.match(line.rstrip())
        if not match:
            raise PathError(f"unparsed line in the annotation report's unannotated arcs: {line.strip()!r}")
        listed["cell" if match.group(1) == "delay" else "net"] += 1
    missing = {"cell": rows[CELL_ARCS][0] - rows[CELL_ARCS][1],
               "net": sum(rows[label][0] - rows[label][1] for label in NET_ARCS)}
    if listed != missing:
        raise PathError(f"the annotation report lists {listed['cell']} cell and {listed['net']} net arcs as "
                        f"unannotated where its counts give {missing['cell']} and {missing['net']}")
    return rows


# SDF values

@dataclass
class Node:
    """A parenthesised SDF entry: its atoms and entries, and the line and character it opens at."""
    items: list
    line: int
    start: int

    @property
    def head(self) -> str | None:
        return self.items[0].text if self.items and isinstance(self.items[0], Atom) else None


@dataclass
class Atom:
    text: str
    line: int
    start: int
    end: int


@dataclass(frozen=True)
class Key:
    """Where a value of an SDF sits. The instance is as write_sdf prints it, empty for the design's own CELL, and
    occurrence counts the entries of one instance with the same condition and pins, from 1."""
    instance: str
    condition: str | None
    arc: str  # IOPATH or INTERCONNECT and its two pins
    occurrence: int
    transition: str
    position: str

    def __str__(self) -> str:
        where = self.instance or "(top)"
        condition = f" COND {self.condition}" if self.condition is not None else ""
        again = f" #{self.occurrence}" if self.occurrence > 1 else ""
        return f"{where}{condition} {self.arc}{again} {self.transition} {self.position}"


def unparsed(text: str, line: int, why: str) -> PathError:
    lines = text.splitlines()
    shown = lines[line - 1].strip() if 0 < line <= len(lines) else ""
    return PathError(f"unparsed SDF at line {line} ({why}): {shown!r}")


def parse_tree(text: str) -> Node:
    """The SDF's one top-level entry as nested Nodes."""
    stack = [Node([], 1, 0)]
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise unparsed(text, line, "a character that no SDF token takes")
        if match.group("open"):
            node = Node([], line, position)
            stack[-1].items.append(node)
            stack.append(node)
        elif match.group("close"):
            if len(stack) == 1:
                raise unparsed(text, line, "a closing parenthesis that closes nothing")
            stack.pop()
        elif match.group("string") or match.group("atom"):
            stack[-1].items.append(Atom(match.group(0), line, position, match.end()))
        line += match.group(0).count("\n")
        position = match.end()
    if len(stack) > 1:
        raise unparsed(text, stack[-1].line, "an entry that is never closed")
    top = stack[0].items
    if not top:
        raise PathError("the SDF is empty")
    if len(top) > 1 or not isinstance(top[0], Node) or top[0].head != "DELAYFILE":
        raise unparsed(text, top[-1].line, "not one DELAYFILE")
    return top[0]


def delay(text: str, node, scale: Decimal) -> list[Decimal | None]:
    """The min, typ and max of one delay in seconds, None where it is empty."""
    if not isinstance(node, Node) or len(node.items) > 1 or any(isinstance(item, Node) for item in node.items):
        raise unparsed(text, node.line, "not a delay")
    if not node.items:
        return [None, None, None]
    match = TRIPLE.match(node.items[0].text)
    if not match:
        raise unparsed(text, node.line, "a delay that is not min:typ:max")
    found = []
    for token in match.groups():
        if not token:
            found.append(None)
            continue
        try:
            value = Decimal(token)
        except InvalidOperation:
            raise unparsed(text, node.line, "not a number") from None
        if not value.is_finite():
            raise unparsed(text, node.line, "not a number")
        found.append(value * scale)
    return found


def read_timescale(text: str, tree: Node) -> Decimal:
    entries = [item for item in tree.items if isinstance(item, Node) and item.head == "TIMESCALE"]
    if len(entries) != 1:
        raise PathError(f"the SDF gives {len(entries)} TIMESCALE entries, not one")
    entry = entries[0]
    match = TIMESCALE_TEXT.match("".join(item.text for item in entry.items[1:] if isinstance(item, Atom)))
    if not match or any(isinstance(item, Node) for item in entry.items):
        raise unparsed(text, entry.line, "not a TIMESCALE of 1, 10 or 100 us, ns or ps")
    return int(match.group(1)) * UNITS[match.group(2)]


def delays(text: str) -> dict[Key, Decimal | None]:
    """Every delay value of an SDF in the layout that write_sdf writes, in seconds and None where it is empty.
    One delay stands for both rise and fall, as write_sdf merges equal ones. An entry that write_sdf does not
    write (TIMINGCHECK, INCREMENT, a port with an edge, more than two delays) fails, as does anything garbled."""
    tree = parse_tree(text)
    scale = read_timescale(text, tree)
    found = {}
    counts = {}

    def add(instance: str, condition: str | None, entry: Node) -> None:
        items = entry.items
        if len(items) < 4 or not all(isinstance(item, Atom) for item in items[1:3]):
            raise unparsed(text, entry.line, f"not an {entry.head} of two pins and its delays")
        if len(items) > 5:
            raise unparsed(text, entry.line, f"{len(items) - 3} delays where write_sdf writes one or two")
        arc = " ".join(item.text for item in items[:3])
        values = [delay(text, node, scale) for node in items[3:]]
        if len(values) == 1:
            values *= 2
        counts[instance, condition, arc] = occurrence = counts.get((instance, condition, arc), 0) + 1
        for transition, triple in zip(TRANSITIONS, values):
            for position, value in zip(POSITIONS, triple):
                found[Key(instance, condition, arc, occurrence, transition, position)] = value

    for cell in tree.items[1:]:
        if isinstance(cell, Node) and cell.head in HEADER_ENTRIES:
            continue
        if not isinstance(cell, Node) or cell.head != "CELL":
            raise unparsed(text, cell.line, "not a header entry or a CELL")
        types = [item for item in cell.items[1:] if isinstance(item, Node) and item.head == "CELLTYPE"]
        names = [item for item in cell.items[1:] if isinstance(item, Node) and item.head == "INSTANCE"]
        if len(types) != 1 or len(names) != 1:
            raise unparsed(text, cell.line, "a CELL without one CELLTYPE and one INSTANCE")
        if len(names[0].items) > 2 or not all(isinstance(item, Atom) for item in names[0].items):
            raise unparsed(text, names[0].line, "not an INSTANCE of one name or none")
        instance = names[0].items[1].text if len(names[0].items) == 2 else ""
        for section in cell.items[1:]:
            if section is types[0] or section is names[0]:
                continue
            if not isinstance(section, Node) or section.head != "DELAY":
                raise unparsed(text, section.line, "not a DELAY, which is all that is compared here")
            for kind in section.items[1:]:
                if not isinstance(kind, Node) or kind.head != "ABSOLUTE":
                    raise unparsed(text, kind.line, "not an ABSOLUTE delay")
                for entry in kind.items[1:]:
                    head = entry.head if isinstance(entry, Node) else None
                    if head in ("IOPATH", "INTERCONNECT"):
                        add(instance, None, entry)
                    elif head == "COND" and len(entry.items) >= 3 and isinstance(entry.items[-1], Node) \
                            and entry.items[-1].head == "IOPATH":
                        # the condition as written, which may hold parentheses of its own
                        condition = " ".join(text[entry.items[0].end:entry.items[-1].start].split())
                        add(instance, condition, entry.items[-1])
                    else:
                        raise unparsed(text, entry.line, "not an IOPATH, a COND of one IOPATH or an INTERCONNECT")
    return found


def shown(value: Decimal | None) -> str:
    return "empty" if value is None else f"{float(value) * 1e12:.3f} ps"


def compare(liberty: dict[Key, Decimal | None], rewritten: dict[Key, Decimal | None]) -> list[str]:
    """The keys whose values differ by more than VALUE_TOLERANCE or that only one SDF has, with both values, in
    the order of the Liberty's SDF and then of the rewritten one."""
    found = []
    for key, value in liberty.items():
        if key not in rewritten:
            found.append(f"{key} ({shown(value)} from the Liberty, absent when rewritten)")
            continue
        again = rewritten[key]
        if (value is None) != (again is None) or (value is not None and abs(again - value) > VALUE_TOLERANCE):
            found.append(f"{key} ({shown(value)} from the Liberty, {shown(again)} when rewritten)")
    for key, again in rewritten.items():
        if key not in liberty:
            found.append(f"{key} (absent from the Liberty, {shown(again)} when rewritten)")
    return found


def interconnect_delay(values: dict[Key, Decimal | None]) -> float:
    """The largest absolute INTERCONNECT delay of an SDF's values, in seconds."""
    found = [abs(value) for key, value in values.items() if key.arc.startswith("INTERCONNECT ") and value is not None]
    return float(max(found, default=0))


def shared_pairs(values: dict[Key, Decimal | None]) -> set[tuple[str, str, str]]:
    """(instance, from pin, to pin) that an SDF's values give more than one IOPATH without a condition."""
    shared = set()
    for key in values:
        if key.arc.startswith("IOPATH ") and key.condition is None and key.occurrence > 1:
            # write_sdf escapes every character of a name that is not a letter, digit or underscore
            _, source, target = key.arc.split()
            shared.add((re.sub(r"\\(.)", r"\1", key.instance), source, target))
    return shared


# round trip

def arrival(path: TimedPath) -> float:
    return from_clock(path, path.arrival)


def round_trip(netlist_v: Path, top: str, liberty: Path, sdc: Path, folder: Path, path: TimedPath,
               corner: str) -> SdfCheck:
    """OpenSTA writes folder/<top>.sdf from liberty, then times path again pin for pin with liberty alone and
    with the SDF read back, and in the run that reads it writes the annotated design's SDF again. OpenSTA's
    Error or Warning in any run, a missing or unreadable SDF, an unparsed annotation report and an unparsed
    SDF line fail with PathError. The arrivals, the counts of cell arcs and the values that differ between the
    two SDFs are returned for the caller to judge by SdfCheck.passed.

    write_sdf gives an IOPATH for every cell arc of the netlist and an INTERCONNECT for every net arc.
    report_annotated_delay counts graph edges, one for each Liberty timing group between two pins of an
    instance, and calls an edge annotated when any of its rise and fall arcs took a value from the SDF. Every
    cell edge must be annotated for the check to pass. The netlist carries no parasitics, so a net edge left
    unannotated or an INTERCONNECT delay that is not zero can only come from a broken SDF, and either fails
    with PathError.

    The count cannot tell whether the values were the right ones, and the arrival only covers the timed path.
    The rewritten SDF holds every delay of the design as OpenSTA took it from the SDF, so each of its values
    must be the Liberty's SDF value of the same key (see Key) within VALUE_TOLERANCE. This catches a wrong
    value off the path, a wrong TIMESCALE, and a cell with two timing groups between one pair of pins and no
    COND to tell their IOPATHs apart (xor2's positive and negative unate arcs from A to X with the when and
    sdf_cond taken out), where OpenSTA's reader gives both edges the values of the later IOPATH. SdfCheck.shared
    names such pairs of the path.
    """
    folder = Path(folder)
    sdf = sta.write_sdf(netlist_v, top, liberty, sdc, folder)
    return check_sdf(netlist_v, top, liberty, sdc, folder, path, corner, sdf, sdf)


def read_back(netlist_v: Path, top: str, liberty: Path, sdc: Path, folder: Path, path: TimedPath,
              corner: str, sdf: Path) -> SdfCheck:
    """The second half of round_trip for an SDF from elsewhere, whose rewrite is compared with
    folder/reference/<top>.sdf, written here from liberty alone."""
    folder = Path(folder)
    reference = folder / "reference" / f"{top}.sdf"
    if Path(sdf).resolve() == reference.resolve():
        raise PathError(f"the SDF {sdf} would be overwritten by the SDF from the Liberty")
    if not Path(sdf).is_file():
        raise PathError(f"the SDF {sdf} is missing")
    reference = sta.write_sdf(netlist_v, top, liberty, sdc, folder / "reference")
    return check_sdf(netlist_v, top, liberty, sdc, folder, path, corner, sdf, reference)


def check_sdf(netlist_v: Path, top: str, liberty: Path, sdc: Path, folder: Path, path: TimedPath, corner: str,
              sdf: Path, reference: Path) -> SdfCheck:
    """sdf read back and timed, its rewrite compared with reference, the SDF that write_sdf wrote from
    liberty alone."""
    folder = Path(folder)
    if not Path(sdf).is_file():
        raise PathError(f"the SDF {sdf} is missing")

    # OpenSTA reads the SDF first, so that a garbled one fails on its own error
    (plain,) = sta.retime(netlist_v, top, liberty, sdc, folder / "liberty", [path])
    (annotated,) = sta.retime(netlist_v, top, liberty, sdc, folder / "annotated", [path], sdf=sdf)
    given = delays(Path(sdf).read_text())
    try:
        report = (folder / "annotated" / "annotated.txt").read_text()
    except OSError as error:
        raise PathError(f"cannot read OpenSTA's annotation report: {error}") from None
    rows = read_annotation(report)

    # nets
    net_arcs, net_annotated = (sum(rows[label][index] for label in NET_ARCS) for index in (0, 1))
    if net_annotated != net_arcs:
        raise PathError(f"the SDF {sdf} annotated {net_annotated} of {net_arcs} net arcs")
    interconnect = interconnect_delay(given)
    if interconnect != 0:
        raise PathError(f"the SDF {sdf} gives an interconnect delay of {interconnect * 1e12:.4f} ps where the "
                        "netlist has no parasitics")

    # every value
    expected = delays(Path(reference).read_text())
    if not any(key.arc.startswith("IOPATH ") for key in expected):
        raise PathError(f"the SDF {reference} from the Liberty gives no IOPATH to compare")
    mismatches = compare(expected, delays((folder / "annotated" / sta.REWRITTEN).read_text()))

    stages = {(stage.instance, stage.input_pin, stage.output_pin) for stage in path.stages}
    shared = sorted(stages & shared_pairs(given))
    return SdfCheck(corner=corner, sdf=Path(sdf), path=path.name,
                    liberty_arrival=arrival(plain), annotated_arrival=arrival(annotated),
                    annotated=rows[CELL_ARCS][1], arcs=rows[CELL_ARCS][0], net_arcs=net_arcs,
                    shared=tuple(f"{instance}/{source}->{target}" for instance, source, target in shared),
                    mismatched=len(mismatches), mismatches=tuple(mismatches[:NAMED]), compared=len(expected))
