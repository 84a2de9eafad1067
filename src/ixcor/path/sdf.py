"""SDF from ixcor's Liberty: OpenSTA writes it, reads it back with the netlist, and times the worst setup path
with the annotated delays, which must give the Liberty's arrival."""

import re
from dataclasses import dataclass
from pathlib import Path

from . import sta
from .correlate import from_clock
from .model import PathError, TimedPath

# the annotated arrival may differ from the Liberty's by this much, s
ARRIVAL_TOLERANCE = 1e-12

# report_annotated_delay's rows
CELL_ARCS = "cell arcs"
NET_ARCS = ("internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs")
COUNT = re.compile(r"^(\S.*?)\s+(\d+)\s+(\d+)\s+(\d+)$")
TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)$")
RULE = re.compile(r"^-+$")
LISTED = re.compile(r"^ (delay|internal net|primary input net|primary output net)\s+(\S+) -> (\S+)(?: .*)?$")
HEADER = ["Not", "Delay type Total Annotated Annotated"]

# the SDF lines that write_sdf puts one a line
INSTANCE = re.compile(r"^\s*\(INSTANCE\s*(\S*?)\)\s*$")
IOPATH = re.compile(r"^\s*\(IOPATH\s+(\S+)\s+(\S+)\s")
STARTS_INTERCONNECT = re.compile(r"^\s*\(INTERCONNECT\b")
INTERCONNECT = re.compile(r"^\s*\(INTERCONNECT\s+(\S+)\s+(\S+)\s+(.*)\)\s*$")
COND = re.compile(r"^\s*\(COND\b")
TIMESCALE = re.compile(r"^\s*\(TIMESCALE\s+(1|10|100)\s*(us|ns|ps)\)\s*$")
SCALE = {"us": 1e-6, "ns": 1e-9, "ps": 1e-12}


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

    @property
    def difference(self) -> float:
        return self.annotated_arrival - self.liberty_arrival

    @property
    def passed(self) -> bool:
        return abs(self.difference) <= ARRIVAL_TOLERANCE and self.annotated == self.arcs

    @property
    def failures(self) -> list[str]:
        """What fails the round trip, in words, empty where it passed."""
        found = []
        if not abs(self.difference) <= ARRIVAL_TOLERANCE:
            found.append(f"the annotated arrival differs from the Liberty's by {self.difference * 1e12:.4f} ps, "
                         f"more than {ARRIVAL_TOLERANCE * 1e12:g} ps")
        if self.annotated != self.arcs:
            found.append(f"the SDF annotated {self.annotated} of {self.arcs} cell arcs")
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


# SDF

def interconnect_delay(text: str) -> float:
    """The largest absolute INTERCONNECT delay of an SDF that write_sdf wrote, in seconds."""
    scales = [TIMESCALE.match(line) for line in text.splitlines() if TIMESCALE.match(line)]
    if len(scales) != 1:
        raise PathError(f"the SDF gives {len(scales)} TIMESCALE lines, not one")
    scale = int(scales[0].group(1)) * SCALE[scales[0].group(2)]
    largest = 0.0
    for line in text.splitlines():
        if not STARTS_INTERCONNECT.match(line):
            continue
        match = INTERCONNECT.match(line)
        if not match:
            raise PathError(f"unparsed INTERCONNECT line in the SDF: {line.strip()!r}")
        values = re.findall(r"\(([^()]*)\)", match.group(3))
        if not values:
            raise PathError(f"an INTERCONNECT of the SDF gives no delay: {line.strip()!r}")
        for triple in values:
            for token in triple.split(":"):
                if not token:
                    continue
                try:
                    value = float(token)
                except ValueError:
                    raise PathError(f"not a number in the SDF: {line.strip()!r}") from None
                largest = max(largest, abs(value) * scale)
    return largest


def shared_pairs(text: str) -> set[tuple[str, str, str]]:
    """(instance, from pin, to pin) that an SDF gives more than one unconditional IOPATH."""
    seen, shared = set(), set()
    instance, conditional = None, False
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if match:
            # write_sdf escapes every character of a name that is not a letter, digit or underscore
            instance = re.sub(r"\\(.)", r"\1", match.group(1))
            continue
        if COND.match(line):
            conditional = True
        match = IOPATH.match(line)
        if match:
            key = (instance, match.group(1), match.group(2))
            if not conditional and key in seen:
                shared.add(key)
            if not conditional:
                seen.add(key)
            conditional = False
    return shared


# round trip

def arrival(path: TimedPath) -> float:
    return from_clock(path, path.arrival)


def round_trip(netlist_v: Path, top: str, liberty: Path, sdc: Path, folder: Path, path: TimedPath,
               corner: str) -> SdfCheck:
    """OpenSTA writes folder/<top>.sdf from liberty, then times path again pin for pin with liberty alone and
    with the SDF read back. OpenSTA's Error or Warning in any run, a missing or unreadable SDF and an
    unparsed annotation report fail with PathError. The arrivals and the counts of cell arcs are returned for
    the caller to judge by SdfCheck.passed.

    write_sdf gives an IOPATH for every cell arc of the netlist and an INTERCONNECT for every net arc.
    report_annotated_delay counts graph edges, one for each Liberty timing group between two pins of an
    instance, and calls an edge annotated when any of its rise and fall arcs took a value from the SDF. Every
    cell edge must be annotated for the check to pass. The netlist carries no parasitics, so a net edge left
    unannotated or an INTERCONNECT delay that is not zero can only come from a broken SDF, and either fails
    with PathError.

    Note that the count cannot tell whether the values were the right ones. A cell with two timing groups
    between one pair of pins (xor2's positive and negative unate arcs from A to X) gets two IOPATHs for that
    pair with no COND, and OpenSTA's reader gives both edges the values of the later one. The arrival
    comparison catches this only where the timed path crosses such a pair in the sense that lost its values,
    and SdfCheck.shared names the pairs of the path.
    """
    folder = Path(folder)
    sdf = sta.write_sdf(netlist_v, top, liberty, sdc, folder)
    return read_back(netlist_v, top, liberty, sdc, folder, path, corner, sdf)


def read_back(netlist_v: Path, top: str, liberty: Path, sdc: Path, folder: Path, path: TimedPath,
              corner: str, sdf: Path) -> SdfCheck:
    """The second half of round_trip, for an SDF already written."""
    folder = Path(folder)
    if not Path(sdf).is_file():
        raise PathError(f"the SDF {sdf} is missing")
    text = Path(sdf).read_text()

    (plain,) = sta.retime(netlist_v, top, liberty, sdc, folder / "liberty", [path])
    (annotated,) = sta.retime(netlist_v, top, liberty, sdc, folder / "annotated", [path], sdf=sdf)
    try:
        report = (folder / "annotated" / "annotated.txt").read_text()
    except OSError as error:
        raise PathError(f"cannot read OpenSTA's annotation report: {error}") from None
    rows = read_annotation(report)

    # nets
    net_arcs, net_annotated = (sum(rows[label][index] for label in NET_ARCS) for index in (0, 1))
    if net_annotated != net_arcs:
        raise PathError(f"the SDF {sdf} annotated {net_annotated} of {net_arcs} net arcs")
    interconnect = interconnect_delay(text)
    if interconnect != 0:
        raise PathError(f"the SDF {sdf} gives an interconnect delay of {interconnect * 1e12:.4f} ps where the "
                        "netlist has no parasitics")

    stages = {(stage.instance, stage.input_pin, stage.output_pin) for stage in path.stages}
    shared = sorted(stages & shared_pairs(text))
    return SdfCheck(corner=corner, sdf=Path(sdf), path=path.name,
                    liberty_arrival=arrival(plain), annotated_arrival=arrival(annotated),
                    annotated=rows[CELL_ARCS][1], arcs=rows[CELL_ARCS][0], net_arcs=net_arcs,
                    shared=tuple(f"{instance}/{source}->{target}" for instance, source, target in shared))
