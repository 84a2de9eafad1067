"""OpenSTA's worst register-to-register setup or hold paths, and the same paths timed again pin for pin.

tcl/paths.tcl writes every report twice, as JSON for the path's structure and as text for the rise and
fall marks that OpenSTA 3.1.0's JSON lacks. The two are joined pin by pin and must agree in pins and in
arrivals to the digits that each prints. The numbers are taken from the text, which prints 6 decimals,
where the JSON prints 4 significant digits whatever -digits says.
"""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .model import PathError, Stage, TimedPath

PROJECT = Path(__file__).resolve().parents[3]
SCRIPT = PROJECT / "tcl" / "paths.tcl"

# the SDF that retime writes again after reading one
REWRITTEN = "rewritten.sdf"

# a hang guard only: the datapath's reports take about a second
STA_TIMEOUT = 300

TROUBLE = re.compile(r"^\s*(Error|Warning)\b")
UNIT = re.compile(r"^\s*(\w+)\s+1([a-zA-Z]+)\s*$")
PREFIX = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
EDGES = {"^": "rise", "v": "fall"}
POINT = re.compile(r"^([\^v]) (\S+) \(([^()\s]+)\)$")
CLOCK = re.compile(r"^clock \S+ \((rise|fall) edge\)$")
SLACK = re.compile(r"^slack \((MET|VIOLATED)\)$")
# description lines that carry nothing the path needs, before its first pin and after its data arrival
LEAD = {"clock network delay (ideal)", "clock network delay (propagated)"}
TAIL = LEAD | {"clock reconvergence pessimism", "library setup time", "library hold time"}
# a setup path is OpenSTA's max path, a hold path its min path
DELAY = {"setup": "max", "hold": "min"}
KIND = {delay: kind for kind, delay in DELAY.items()}
# characters that Tcl or OpenSTA's pin patterns would read as syntax
UNSAFE = re.compile(r"[\s\[\]{}*?\\\"]")


@dataclass
class Point:
    """One pin of a text report, in the report's own units."""
    pin: str
    cell: str
    edge: str
    time: Decimal
    slew: Decimal
    load: Decimal | None  # output pins only


@dataclass
class TextPath:
    startpoint: str
    endpoint: str
    points: list[Point]
    arrival: Decimal
    required: Decimal | None
    slack: Decimal | None
    unconstrained: bool
    delay: str  # max or min


# running OpenSTA

def check_lines(text: str, source: str, only_trouble: bool) -> None:
    """Fails on an Error or Warning line, and with only_trouble False on any line that is not blank."""
    lines = text.splitlines()
    for line in lines:
        if TROUBLE.match(line):
            raise PathError(f"OpenSTA printed in {source}: {line.strip()}")
    if not only_trouble:
        for line in lines:
            if line.strip():
                raise PathError(f"OpenSTA printed an unexpected line in {source}: {line.strip()}")


def run_sta(environment: dict[str, str], folder: Path, outputs: list[str], timeout: float | None = None) -> None:
    """tcl/paths.tcl in OpenSTA, which must print nothing and write every file in outputs."""
    timeout = STA_TIMEOUT if timeout is None else timeout
    sta = shutil.which("sta")
    if sta is None:
        raise PathError("sta (OpenSTA) is not on PATH")
    if not SCRIPT.is_file():
        raise PathError(f"{SCRIPT} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    # an IXCOR_SDF left in the caller's environment would be read by every run
    variables = dict(os.environ, IXCOR_SDF="", IXCOR_OUT=str(folder.resolve()))
    variables.update(environment)
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=variables,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PathError(f"sta ran for more than {timeout:g} s on {SCRIPT.name} and was stopped") from None

    check_lines(done.stdout, "its output", only_trouble=True)
    check_lines(done.stderr, "its error output", only_trouble=True)
    if done.returncode != 0:
        raise PathError(f"sta stopped with exit status {done.returncode}")
    check_lines(done.stdout, "its output", only_trouble=False)
    check_lines(done.stderr, "its error output", only_trouble=False)

    # a report redirected to a file takes OpenSTA's warnings with it
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise PathError(f"sta wrote no {path}")
        check_lines(path.read_text(), name, only_trouble=True)


# units

def read_units(text: str) -> dict[str, Decimal]:
    """Seconds a time unit and farads a capacitance unit of the text report, from report_units."""
    scales = {}
    for line in text.splitlines():
        match = UNIT.match(line)
        if match:
            scales[match.group(1)] = match.group(2)
    units = {}
    for quantity, symbol in (("time", "s"), ("capacitance", "F")):
        if quantity not in scales:
            raise PathError(f"report_units gives no {quantity} unit")
        unit = scales[quantity]
        prefix = unit[:-1]
        if not unit.endswith(symbol) or prefix not in PREFIX:
            raise PathError(f"report_units gives the {quantity} unit 1{unit}, which is not read here")
        units[quantity] = Decimal(1).scaleb(PREFIX[prefix])
    return units


# text report

def number(token: str, line: str) -> Decimal:
    try:
        value = Decimal(token)
    except InvalidOperation:
        raise PathError(f"not a number in the text report: {line.strip()!r}") from None
    if not value.is_finite():
        raise PathError(f"not a finite number in the text report: {line.strip()!r}")
    return value


def columns(header: str) -> tuple[dict[int, str], int]:
    """Right edges of the number columns, and where the descriptions start, from the column header."""
    if "Description" not in header:
        raise PathError(f"the text report's column header has no Description: {header.strip()!r}")
    edges = {match.end(): match.group(0) for match in re.finditer(r"\S+", header[:header.index("Description")])}
    if "Time" not in edges.values():
        raise PathError(f"the text report's column header has no Time: {header.strip()!r}")
    return edges, max(edges)


def split_line(line: str, edges: dict[int, str], start: int) -> tuple[dict[str, Decimal], str]:
    """Numbers by column name, and the description."""
    values = {}
    for match in re.finditer(r"\S+", line[:start]):
        if match.end() not in edges:
            raise PathError(f"a number of the text report is out of its columns: {line.strip()!r}")
        values[edges[match.end()]] = number(match.group(0), line)
    return values, line[start:].strip()


def parse_block(lines: list[str]) -> TextPath:
    """One path of the text report, from its Startpoint line to the line before the next."""
    head = {}
    position = 0
    for key in ("Startpoint", "Endpoint", "Path Group", "Path Type"):
        while position < len(lines) and not lines[position].strip():
            position += 1
        if position == len(lines) or not lines[position].startswith(f"{key}: "):
            raise PathError(f"the text report lacks the {key} line of a path")
        head[key] = lines[position][len(key) + 2:].strip()
        position += 1
    if head["Path Type"] not in KIND:
        raise PathError(f"the text report gives a {head['Path Type']} path from {head['Startpoint']}, "
                        "not a max or min path")
    while position < len(lines) and not lines[position].strip():
        position += 1
    if position == len(lines) or not lines[position].lstrip().startswith("Fanout"):
        raise PathError(f"the text report has no column header for the path from {head['Startpoint']}")
    edges, start = columns(lines[position])
    position += 1
    if position == len(lines) or set(lines[position].strip()) != {"-"}:
        raise PathError(f"the text report has no rule under the column header for the path from {head['Startpoint']}")
    position += 1

    # data path
    points: list[Point] = []
    arrival = None
    while position < len(lines):
        line = lines[position]
        position += 1
        values, description = split_line(line, edges, start)
        if description == "data arrival time":
            arrival = values.get("Time")
            break
        match = POINT.match(description)
        if match:
            if "Time" not in values or "Slew" not in values:
                raise PathError(f"a pin of the text report lacks its time or slew: {line.strip()!r}")
            points.append(Point(match.group(2), match.group(3), EDGES[match.group(1)], values["Time"],
                                values["Slew"], values.get("Cap")))
        elif points or not (CLOCK.match(description) or description in LEAD):
            raise PathError(f"unparsed line in the data path of the text report: {line.strip()!r}")
    if arrival is None:
        raise PathError(f"the text report gives no data arrival time for the path from {head['Startpoint']}")

    # required time and slack
    required = slack = None
    unconstrained = False
    for line in lines[position:]:
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        if line.strip() == "(Path is unconstrained)":
            unconstrained = True
            continue
        values, description = split_line(line, edges, start)
        if description == "data required time" and "Time" in values:
            if required is not None and values["Time"] != required:
                raise PathError(f"the text report gives two required times: {line.strip()!r}")
            required = values["Time"]
        elif description == "data arrival time" and "Time" in values:
            if values["Time"] != -arrival:
                raise PathError(f"the text report subtracts another arrival than its own: {line.strip()!r}")
        elif SLACK.match(description) and "Time" in values and slack is None:
            slack = values["Time"]
        elif not (description in TAIL or CLOCK.match(description) or POINT.match(description)):
            raise PathError(f"unparsed line after the data path of the text report: {line.strip()!r}")
    if unconstrained and (required is not None or slack is not None):
        raise PathError(f"the text report calls the path from {head['Startpoint']} unconstrained and gives a slack")
    if not unconstrained and (required is None or slack is None):
        raise PathError(f"the text report gives no required time or slack for the path from {head['Startpoint']}")
    return TextPath(head["Startpoint"].split()[0], head["Endpoint"].split()[0], points, arrival, required, slack,
                    unconstrained, head["Path Type"])


def parse_text(text: str) -> list[TextPath]:
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Startpoint:")]
    before = [line.strip() for line in lines[:starts[0] if starts else len(lines)] if line.strip()]
    if not starts:
        if before == ["No paths found."]:
            return []
        raise PathError("the text report holds no path and does not say that none was found")
    if before:
        raise PathError(f"unparsed line before the first path of the text report: {before[0]!r}")
    ends = starts[1:] + [len(lines)]
    return [parse_block(lines[begin:end]) for begin, end in zip(starts, ends)]


# JSON report

def is_number(value) -> bool:
    return isinstance(value, (Decimal, int)) and not isinstance(value, bool) and Decimal(value).is_finite()


def parse_json(text: str) -> list[dict]:
    """The checks of a JSON report, numbers kept as printed."""
    try:
        data = json.loads(text, parse_float=Decimal)
    except json.JSONDecodeError as error:
        raise PathError(f"the JSON report is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), list):
        raise PathError("the JSON report has no list of checks")
    for check in data["checks"]:
        if not isinstance(check, dict):
            raise PathError("a check of the JSON report is not an object")
        if check.get("type") not in ("check", "unconstrained"):
            raise PathError(f"a check of the JSON report has the type {check.get('type')!r}")
        if check.get("path_type") not in KIND:
            raise PathError(f"a check of the JSON report has the path type {check.get('path_type')!r}, "
                            "not max or min")
        for section in ("source_clock_path", "source_path"):
            if not isinstance(check.get(section), list) or not check[section]:
                raise PathError(f"a check of the JSON report has no {section}")
        for point in [check["source_clock_path"][-1]] + check["source_path"]:
            if not isinstance(point, dict):
                raise PathError("a point of the JSON report is not an object")
            for key in ("instance", "cell", "pin"):
                if not isinstance(point.get(key), str) or not point[key]:
                    raise PathError(f"a point of the JSON report has no {key}: {point}")
            for key in ("arrival", "slew"):
                if not is_number(point.get(key)):
                    raise PathError(f"{point['pin']} in the JSON report has no {key}")
            if "capacitance" in point and not is_number(point["capacitance"]):
                raise PathError(f"{point['pin']} in the JSON report has a load that is not a number")
    return data["checks"]


def json_step(value: Decimal | int) -> Decimal:
    """Last printed digit's unit of a JSON number. The JSON prints %.3e, which writes 0 for zero alone."""
    value = Decimal(value)
    return Decimal(0) if value == 0 else Decimal(1).scaleb(value.as_tuple().exponent)


def agree(json_value: Decimal | int, text_value: Decimal, scale: Decimal) -> bool:
    """Whether the JSON's number (SI units) and the text's (report units) can be roundings of one value."""
    limit = (json_step(json_value) + Decimal(1).scaleb(text_value.as_tuple().exponent) * scale) / 2
    return abs(Decimal(json_value) - text_value * scale) <= limit


# joining

def join(check: dict, text: TextPath, units: dict[str, Decimal]) -> TimedPath:
    """One TimedPath from a check of the JSON report and the same path in the text report."""
    time, load = units["time"], units["capacitance"]
    clock = check["source_clock_path"][-1]
    points = [clock] + check["source_path"]
    where = f"the path from {clock['pin']} to {points[-1]['pin']}"
    if len(text.points) != len(points):
        pins = {point.pin for point in text.points}
        missing = [point["pin"] for point in points if point["pin"] not in pins]
        raise PathError(f"{where} has {len(points)} pins in the JSON report and {len(text.points)} in the text"
                        + (f", which lacks {missing[0]}" if missing else ""))

    for index, (point, row) in enumerate(zip(points, text.points)):
        if point["pin"] != row.pin or point["cell"] != row.cell:
            raise PathError(f"{where} has {point['pin']} ({point['cell']}) in the JSON report where the text has "
                            f"{row.pin} ({row.cell})")
        if not point["pin"].startswith(point["instance"] + "/"):
            raise PathError(f"{point['pin']} in the JSON report is not a pin of its instance {point['instance']}")
        if not agree(point["arrival"], row.time, time):
            raise PathError(f"{where}: arrival at {row.pin} is {point['arrival']} s in the JSON report and "
                            f"{row.time} in the text")
        # the JSON prints slew 0 at the launch clock pin
        if index and not agree(point["slew"], row.slew, time):
            raise PathError(f"{where}: slew at {row.pin} is {point['slew']} s in the JSON report and "
                            f"{row.slew} in the text")
        capacitance = point.get("capacitance")
        if (capacitance is None) != (row.load is None):
            raise PathError(f"{where}: {row.pin} has a load in one report and none in the other")
        if capacitance is not None and not agree(capacitance, row.load, load):
            raise PathError(f"{where}: load at {row.pin} is {capacitance} F in the JSON report and "
                            f"{row.load} in the text")

    launch = check["source_path"][0]["instance"]
    capture = points[-1]["instance"]
    if clock["instance"] != launch:
        raise PathError(f"{where} is launched by {launch} but clocked at {clock['pin']}")
    if check.get("startpoint") != check["source_path"][0]["pin"] or check.get("endpoint") != points[-1]["pin"]:
        raise PathError(f"{where} has the startpoint {check.get('startpoint')} and endpoint {check.get('endpoint')}")
    if text.startpoint != launch or text.endpoint not in (capture, points[-1]["pin"]):
        raise PathError(f"{where} runs from {text.startpoint} to {text.endpoint} in the text report")
    if check["path_type"] != text.delay:
        raise PathError(f"{where} is a {check['path_type']} path in the JSON report and a {text.delay} path in "
                        "the text")
    if len(points) % 2 == 0 or len(points) < 3:
        raise PathError(f"{where} has {len(points)} pins, which are not input and output pairs and a capture pin")

    def seconds(value: Decimal) -> float:
        return float(value * time)

    stages = []
    for index in range(0, len(points) - 1, 2):
        source, target = points[index], points[index + 1]
        start, end = text.points[index], text.points[index + 1]
        if source["instance"] != target["instance"]:
            raise PathError(f"{where}: {source['pin']} and {target['pin']} are not an input and output of one instance")
        if start.load is not None or end.load is None:
            raise PathError(f"{where}: {source['pin']} to {target['pin']} is not an input pin to an output pin")
        stages.append(Stage(
            instance=source["instance"], cell=source["cell"],
            input_pin=source["pin"].rsplit("/", 1)[1], output_pin=target["pin"].rsplit("/", 1)[1],
            input_edge=start.edge, output_edge=end.edge,
            input_arrival=seconds(start.time), input_slew=seconds(start.slew),
            arrival=seconds(end.time), slew=seconds(end.slew), load=float(end.load * load)))
    last = text.points[-1]
    if last.load is not None:
        raise PathError(f"{where} ends at an output pin")
    if last.time != text.arrival:
        raise PathError(f"{where} arrives at {last.time} at its last pin and {text.arrival} by the text's summary")

    if check["type"] == "unconstrained":
        if not text.unconstrained:
            raise PathError(f"{where} is unconstrained in the JSON report and not in the text")
        required = slack = None
    else:
        if text.unconstrained:
            raise PathError(f"{where} is unconstrained in the text report and not in the JSON")
        for key, value in (("data_arrival_time", text.arrival), ("required_time", text.required),
                           ("slack", text.slack)):
            if not is_number(check.get(key)):
                raise PathError(f"{where} has no {key} in the JSON report")
            if not agree(check[key], value, time):
                raise PathError(f"{where}: {key} is {check[key]} s in the JSON report and {value} in the text")
        required, slack = seconds(text.required), seconds(text.slack)

    return TimedPath(launch=launch, capture=capture, capture_pin=points[-1]["pin"].rsplit("/", 1)[1],
                     end_edge=last.edge, stages=tuple(stages), arrival=seconds(last.time),
                     required=required, slack=slack, kind=KIND[text.delay])


def check_kind(kind: str) -> None:
    if kind not in DELAY:
        raise PathError(f"a path of kind {kind!r}, which is neither setup nor hold")


def parse_reports(json_text: str, report_text: str, units_text: str, kind: str = "setup") -> list[TimedPath]:
    """Every path of one report_checks, in OpenSTA's order, each of the kind asked for."""
    check_kind(kind)
    units = read_units(units_text)
    checks = parse_json(json_text)
    texts = parse_text(report_text)
    if len(checks) != len(texts):
        raise PathError(f"the JSON report holds {len(checks)} paths and the text report {len(texts)}")
    paths = [join(check, text, units) for check, text in zip(checks, texts)]
    for path in paths:
        if path.kind != kind:
            raise PathError(f"{path.name} is a {DELAY[path.kind]} path where {DELAY[kind]} paths were asked for")
    return paths


def read_reports(folder: Path, name: str, kind: str = "setup") -> list[TimedPath]:
    folder = Path(folder)
    try:
        texts = [(folder / file).read_text() for file in (f"{name}.json", f"{name}.txt", "units.txt")]
    except OSError as error:
        raise PathError(f"cannot read an OpenSTA report: {error}") from None
    return parse_reports(*texts, kind=kind)


# choice

def check_count(count: int) -> None:
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PathError(f"the number of paths must be a whole number of at least 1, not {count!r}")


def worst_paths(paths: list[TimedPath], count: int, per_endpoint: int = 1) -> list[TimedPath]:
    """The count worst paths by slack, at most per_endpoint an endpoint. Ties go to the later arrival for setup
    paths and to the earlier for hold paths, then to the pins and edges."""
    check_count(count)
    check_count(per_endpoint)
    kinds = {path.kind for path in paths}
    if len(kinds) > 1:
        raise PathError("setup and hold paths cannot be ranked together")
    for path in paths:
        check_kind(path.kind)
        if path.slack is None:
            raise PathError(f"{path.name} is unconstrained, so it has no slack to rank by")
    chosen, endpoints = [], {}
    for path in sorted(paths, key=rank):
        endpoint = f"{path.capture}/{path.capture_pin}"
        if endpoints.get(endpoint, 0) < per_endpoint:
            endpoints[endpoint] = endpoints.get(endpoint, 0) + 1
            chosen.append(path)
    return chosen[:count]


def rank(path: TimedPath):
    """A path's place among paths of its kind, worst first: by slack, then by the later arrival for a setup path
    and the earlier for a hold path, then by the pins and edges."""
    later = -path.arrival if path.kind == "setup" else path.arrival
    return (path.slack, later, path.name,
            [(stage.instance, stage.output_pin, stage.output_edge) for stage in path.stages])


def compare_pins(path: TimedPath, timed: TimedPath) -> None:
    """Fails unless timed runs through exactly the pins and edges of path."""
    wanted, got = path.pins, timed.pins
    for (pin, edge), (other_pin, other_edge) in zip(wanted, got):
        if (pin, edge) != (other_pin, other_edge):
            raise PathError(f"{path.name} timed again differs first at {pin} ({edge}), "
                            f"where it has {other_pin} ({other_edge})")
    if len(wanted) != len(got):
        pin, edge = wanted[len(got)] if len(wanted) > len(got) else got[len(wanted)]
        raise PathError(f"{path.name} timed again differs first at {pin} ({edge}), which only one of them has")


def design(netlist_v: Path, top: str, liberty: Path, sdc: Path) -> dict[str, str]:
    for label, path in (("netlist", netlist_v), ("Liberty", liberty), ("SDC", sdc)):
        if not Path(path).is_file():
            raise PathError(f"the {label} {path} is missing")
    return {"IXCOR_NETLIST": str(Path(netlist_v).resolve()), "IXCOR_TOP": top,
            "IXCOR_LIBERTY": str(Path(liberty).resolve()), "IXCOR_SDC": str(Path(sdc).resolve())}


def select(netlist_v: Path, top: str, liberty: Path, sdc: Path, folder: Path, count: int,
           per_endpoint: int = 1, through_cell: str | None = None, kind: str = "setup",
           none_found: bool = False) -> list[TimedPath]:
    """The count worst register-to-register paths of a kind that OpenSTA finds with liberty, at most
    per_endpoint an endpoint, and where through_cell is given only those through an output of one of its
    instances. Finding none fails, unless none_found allows it."""
    check_count(count)
    check_count(per_endpoint)
    check_kind(kind)
    if through_cell is not None and UNSAFE.search(through_cell):
        raise PathError(f"the cell name {through_cell!r} cannot be passed to OpenSTA")
    environment = design(netlist_v, top, liberty, sdc) | {"IXCOR_MODE": "select", "IXCOR_COUNT": str(count),
                                                          "IXCOR_PER_ENDPOINT": str(per_endpoint),
                                                          "IXCOR_THROUGH_CELL": through_cell or "",
                                                          "IXCOR_DELAY": DELAY[kind]}
    run_sta(environment, folder, ["units.txt", "select.json", "select.txt"])
    paths = read_reports(folder, "select", kind)
    if not paths and none_found:
        return []
    if not paths:
        raise PathError(f"OpenSTA found no register-to-register path in {netlist_v}"
                        + (f" through {through_cell}" if through_cell else ""))
    if through_cell is not None:
        for path in paths:
            # a register's output starts the path, as its launch stage
            if not any(stage.cell == through_cell for stage in path.stages):
                raise PathError(f"OpenSTA gave {path.name}, which runs through no {through_cell}")
    return worst_paths(paths, count, per_endpoint)


def write_sdf(netlist_v: Path, top: str, liberty: Path, sdc: Path, folder: Path) -> Path:
    """folder/<top>.sdf, the design's cell and net delays that OpenSTA computes with liberty."""
    if UNSAFE.search(top):
        raise PathError(f"the top module name {top!r} cannot be passed to OpenSTA")
    folder = Path(folder)
    sdf = folder / f"{top}.sdf"
    environment = design(netlist_v, top, liberty, sdc) | {"IXCOR_MODE": "sdf", "IXCOR_SDF": str(sdf.resolve())}
    run_sta(environment, folder, [sdf.name])
    return sdf


def retime(netlist_v: Path, top: str, liberty: Path, sdc: Path, folder: Path,
           paths: list[TimedPath], sdf: Path | None = None) -> list[TimedPath]:
    """Each path timed again with liberty through exactly its own pins and edges, as a path of its own kind.
    Where sdf is given, OpenSTA reads it after the SDC and writes folder/annotated.txt, its report of the
    annotated delays, and folder/rewritten.sdf, the annotated design's delays written with the options of
    write_sdf."""
    if not paths:
        raise PathError("no path was given to time again")
    kinds = {path.kind for path in paths}
    if len(kinds) > 1:
        raise PathError("setup and hold paths cannot be timed again in one run")
    kind = kinds.pop()
    check_kind(kind)
    lines = []
    for path in paths:
        for pin, edge in path.pins:
            if UNSAFE.search(pin) or edge not in ("rise", "fall"):
                raise PathError(f"{path.name}: the pin {pin!r} ({edge}) cannot be passed to OpenSTA")
        lines.append(" ".join(f"{pin} {edge}" for pin, edge in path.pins))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    through = folder / "through.txt"
    through.write_text("\n".join(lines) + "\n")

    environment = design(netlist_v, top, liberty, sdc) | {"IXCOR_MODE": "retime", "IXCOR_DELAY": DELAY[kind],
                                                          "IXCOR_THROUGH": str(through.resolve())}
    reports = [f"path{index}.{kind}" for index in range(1, len(paths) + 1) for kind in ("json", "txt")]
    if sdf is not None:
        if not Path(sdf).is_file():
            raise PathError(f"the SDF {sdf} is missing")
        environment["IXCOR_SDF"] = str(Path(sdf).resolve())
        reports += ["annotated.txt", REWRITTEN]
    run_sta(environment, folder, ["units.txt"] + reports)

    timed = []
    for index, path in enumerate(paths, start=1):
        found = read_reports(folder, f"path{index}", kind)
        if len(found) != 1:
            raise PathError(f"OpenSTA found {len(found)} paths through the pins of {path.name}, not one")
        compare_pins(path, found[0])
        timed.append(found[0])
    return timed
