"""Cells, pins and timing tables as ixcor holds them between measurement and Liberty.

Every quantity is in SI units (seconds, farads, square micrometres for area).
The Liberty writer converts to the units of the header it is given.
"""

from dataclasses import dataclass, field


@dataclass
class Table:
    """A delay or slew table over input_net_transition and total_output_net_capacitance."""

    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def __post_init__(self):
        if len(self.values) != len(self.index_1):
            raise ValueError(f"table has {len(self.values)} rows for {len(self.index_1)} index_1 values")
        for row in self.values:
            if len(row) != len(self.index_2):
                raise ValueError(f"table row has {len(row)} values for {len(self.index_2)} index_2 values")


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    cell_rise: Table | None = None
    rise_transition: Table | None = None
    cell_fall: Table | None = None
    fall_transition: Table | None = None
    when: str | None = None
    sdf_cond: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    clock: bool = False
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    timing: list[TimingArc] = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class FlipFlop:
    """A Liberty ff group: state variables and their next-state logic."""

    state: str
    state_inverted: str
    clocked_on: str
    next_state: str
    clear: str | None = None
    preset: str | None = None


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list[PgPin]
    pins: list[Pin]
    ff: FlipFlop | None = None

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KeyError(f"{self.name} has no pin {name}")
