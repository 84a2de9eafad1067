"""The library-level header of a shipped Liberty file: units, thresholds and operating conditions.

Only the text before the first cell group is parsed, because parsing a whole
13 MB library takes far longer than ixcor needs. The threshold helpers turn
Liberty's percentages and slew derate into the ramps and measurements that
the ngspice runs use.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)
VIOLATION_DELAY_DEGRADE = re.compile(r"violation_delay_degrade_pct\s*:\s*([^;]+);")

# the units that Liberty allows and the writer writes, read and written in lower case as Liberty has them
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}

EDGES = ("rise", "fall")


class HeaderError(ValueError):
    pass


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float
    tree_type: str


@dataclass(frozen=True)
class Header:
    """Library-level attributes; time_unit and capacitive_load_unit are seconds and farads per unit.

    Thresholds are in percent of the swing, as Liberty states them.
    default_max_transition is in seconds.
    """

    library: str
    delay_model: str
    time_unit: float
    capacitive_load_unit: float
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: OperatingConditions
    default_operating_conditions: str
    voltage_map: dict[str, float]
    default_max_transition: float
    violation_delay_degrade_pct: float | None = None

    def input_threshold(self, edge: str) -> float:
        return getattr(self, f"input_threshold_pct_{check_edge(edge)}") / 100

    def output_threshold(self, edge: str) -> float:
        return getattr(self, f"output_threshold_pct_{check_edge(edge)}") / 100

    def slew_thresholds(self, edge: str) -> tuple[float, float]:
        """Lower and upper slew thresholds as fractions of the swing."""
        edge = check_edge(edge)
        lower = getattr(self, f"slew_lower_threshold_pct_{edge}") / 100
        upper = getattr(self, f"slew_upper_threshold_pct_{edge}") / 100
        return lower, upper

    def ramp_time(self, slew_s: float, edge: str) -> float:
        """Full-swing time of a straight ramp whose Liberty slew is slew_s."""
        lower, upper = self.slew_thresholds(edge)
        return slew_s * self.slew_derate_from_library / (upper - lower)

    def slew_from_crossings(self, t_lower_to_upper_s: float, edge: str) -> float:
        """Liberty slew of a measured time between the lower and upper slew thresholds."""
        check_edge(edge)
        return t_lower_to_upper_s / self.slew_derate_from_library


def check_edge(edge: str) -> str:
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return edge


def read_header(path) -> Header:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise HeaderError(f"cannot read Liberty file {path}: {error}") from error

    first_cell = FIRST_CELL.search(text)
    header_text = text[: first_cell.start()] + "\n}\n" if first_cell else text
    try:
        library = parse_liberty(header_text)
    except Exception as error:
        raise HeaderError(f"cannot parse the header of {path}: {error}") from error
    if library.group_name != "library":
        raise HeaderError(f"{path} does not start with a library group")

    def attribute(group, name):
        values = group.get_attributes(name)
        if not values:
            raise HeaderError(f"{path} has no {name} in {group.group_name}")
        if len(values) > 1:
            raise HeaderError(f"{path} has {len(values)} {name} attributes in {group.group_name}")
        return values[0]

    def number(group, name):
        return as_number(attribute(group, name), name, path)

    def string(group, name):
        return as_string(attribute(group, name), name, path)

    def percent(name):
        value = number(library, name)
        if not 0 <= value <= 100:
            raise HeaderError(f"{name} in {path} is {value}, not a percentage")
        return value

    if not library.args:
        raise HeaderError(f"{path} has no library name")
    name = as_string(library.args[0], "library name", path)

    conditions_groups = library.get_groups("operating_conditions")
    if len(conditions_groups) != 1:
        raise HeaderError(f"{path} has {len(conditions_groups)} operating_conditions groups, not one")
    conditions_group = conditions_groups[0]
    if not conditions_group.args:
        raise HeaderError(f"{path} has an operating_conditions group without a name")
    conditions = OperatingConditions(
        name=as_string(conditions_group.args[0], "operating_conditions name", path),
        process=number(conditions_group, "process"),
        voltage=number(conditions_group, "voltage"),
        temperature=number(conditions_group, "temperature"),
        tree_type=string(conditions_group, "tree_type"),
    )

    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise HeaderError(f"{path} has a voltage_map entry that is not (name, volts): {entry}")
        voltage_map[as_string(entry[0], "voltage_map name", path)] = as_number(entry[1], "voltage_map", path)
    if not voltage_map:
        raise HeaderError(f"{path} has no voltage_map")

    time_unit = time_unit_seconds(string(library, "time_unit"), path)

    header = Header(
        library=name,
        delay_model=string(library, "delay_model"),
        time_unit=time_unit,
        capacitive_load_unit=capacitive_load_unit_farads(attribute(library, "capacitive_load_unit"), path),
        voltage_unit=string(library, "voltage_unit"),
        current_unit=string(library, "current_unit"),
        leakage_power_unit=string(library, "leakage_power_unit"),
        pulling_resistance_unit=string(library, "pulling_resistance_unit"),
        input_threshold_pct_rise=percent("input_threshold_pct_rise"),
        input_threshold_pct_fall=percent("input_threshold_pct_fall"),
        output_threshold_pct_rise=percent("output_threshold_pct_rise"),
        output_threshold_pct_fall=percent("output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise=percent("slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall=percent("slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise=percent("slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall=percent("slew_upper_threshold_pct_fall"),
        slew_derate_from_library=number(library, "slew_derate_from_library"),
        nom_voltage=number(library, "nom_voltage"),
        nom_temperature=number(library, "nom_temperature"),
        nom_process=number(library, "nom_process"),
        operating_conditions=conditions,
        default_operating_conditions=string(library, "default_operating_conditions"),
        voltage_map=voltage_map,
        default_max_transition=number(library, "default_max_transition") * time_unit,
        violation_delay_degrade_pct=violation_delay_degrade(text, path),
    )

    for edge in EDGES:
        lower, upper = header.slew_thresholds(edge)
        if not lower < upper:
            raise HeaderError(f"{path} has slew thresholds for {edge} that do not rise: {lower * 100}, {upper * 100}")
    if header.slew_derate_from_library <= 0:
        raise HeaderError(f"slew_derate_from_library in {path} is {header.slew_derate_from_library}")
    return header


def as_number(value, name, path) -> float:
    # bool is an int subclass
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HeaderError(f"{name} in {path} is not a number: {value}")
    return float(value)


def as_string(value, name, path) -> str:
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        return value
    raise HeaderError(f"{name} in {path} is not a string: {value}")


def time_unit_seconds(text: str, path) -> float:
    seconds = TIME_UNITS.get("".join(text.split()))
    if seconds is None:
        raise HeaderError(f"time_unit in {path} is {text!r}, none of {', '.join(TIME_UNITS)}")
    return seconds


def capacitive_load_unit_farads(value, path) -> float:
    if not isinstance(value, list) or len(value) != 2:
        raise HeaderError(f"capacitive_load_unit in {path} is not (number, unit): {value}")
    scale = as_number(value[0], "capacitive_load_unit", path)
    if scale <= 0:
        raise HeaderError(f"capacitive_load_unit in {path} has scale {scale}, not a positive number")
    unit = as_string(value[1], "capacitive_load_unit", path)
    if unit not in CAPACITANCE_UNITS:
        raise HeaderError(f"capacitive_load_unit in {path} has unit {unit!r}, "
                          f"not one of {', '.join(CAPACITANCE_UNITS)}")
    farads = scale * CAPACITANCE_UNITS[unit]
    try:
        capacitive_load_unit_text(farads)
    except ValueError:
        raise HeaderError(f"capacitive_load_unit in {path} is ({scale:g}, {unit}), "
                          "not a whole number of ff or pf from 1 to 999") from None
    return farads


def time_unit_text(seconds: float) -> str:
    for text, scale in TIME_UNITS.items():
        if math.isclose(seconds, scale, rel_tol=1e-9):
            return text
    raise ValueError(f"time_unit of {seconds} s is none of Liberty's {', '.join(TIME_UNITS)}")


def capacitive_load_unit_text(farads: float) -> tuple[str, str]:
    # round() raises on nan and inf
    if math.isfinite(farads):
        for unit, scale in CAPACITANCE_UNITS.items():
            multiple = farads / scale
            whole = round(multiple)
            if 1 <= whole <= 999 and math.isclose(multiple, whole, rel_tol=1e-9):
                return str(whole), unit
    raise ValueError(f"capacitive_load_unit of {farads} F is not a whole number of ff or pf from 1 to 999")


def violation_delay_degrade(text: str, path) -> float | None:
    match = VIOLATION_DELAY_DEGRADE.search(text)
    if not match:
        return None
    return float_or_error(match.group(1).strip().strip('"'), "violation_delay_degrade_pct", path)


def float_or_error(text: str, name, path) -> float:
    try:
        return float(text)
    except ValueError:
        raise HeaderError(f"{name} in {path} is not a number: {text!r}") from None
