"""Timed paths as OpenSTA reports them, and the mapped netlist they run through."""

from dataclasses import dataclass, field


class PathError(ValueError):
    pass


def other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Stage:
    """One arc of a timed path, from an input pin of an instance to its output pin.

    The first stage of a register-to-register path is the launch register's CLK to Q. Times are in
    seconds and loads in farads, as OpenSTA prints them in its JSON report."""
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str  # rise or fall at the input pin
    output_edge: str
    input_arrival: float
    input_slew: float
    arrival: float  # at the output pin
    slew: float
    load: float  # total capacitance on the output net

    @property
    def delay(self) -> float:
        return self.arrival - self.input_arrival

    @property
    def sense(self) -> str:
        """positive_unate where the output moves with the input, negative_unate where against it."""
        return "positive_unate" if self.input_edge == self.output_edge else "negative_unate"


@dataclass(frozen=True)
class TimedPath:
    """A register-to-register setup or hold path: the launch register's CLK to the capture register's data pin."""
    launch: str  # launch register instance
    capture: str  # capture register instance
    capture_pin: str  # D
    end_edge: str  # rise or fall at the capture pin
    stages: tuple[Stage, ...]
    arrival: float  # data arrival at the capture pin
    required: float | None = None  # None where the path is unconstrained
    slack: float | None = None
    kind: str = "setup"  # setup (OpenSTA's max path) or hold (its min path)

    @property
    def name(self) -> str:
        return f"{self.launch}/CLK -> {self.capture}/{self.capture_pin}"

    @property
    def pins(self) -> list[tuple[str, str]]:
        """(instance/pin, edge) from the launch register's CLK to the capture pin, in order."""
        points = [(f"{self.stages[0].instance}/{self.stages[0].input_pin}", self.stages[0].input_edge)]
        for stage in self.stages:
            if stage is not self.stages[0]:
                points.append((f"{stage.instance}/{stage.input_pin}", stage.input_edge))
            points.append((f"{stage.instance}/{stage.output_pin}", stage.output_edge))
        points.append((f"{self.capture}/{self.capture_pin}", self.end_edge))
        return points


@dataclass
class Instance:
    name: str
    cell: str  # full kit name
    pins: dict[str, str]  # pin -> net


@dataclass
class Netlist:
    """A flat mapped netlist. Nets are named by Yosys's public name where it has one."""
    top: str
    instances: dict[str, Instance]
    inputs: list[str]  # nets of the input ports, one a bit
    outputs: list[str]
    directions: dict[str, dict[str, str]] = field(default_factory=dict)  # cell -> pin -> input or output

    def output_pins(self, instance: str) -> list[str]:
        cell = self.instances[instance].cell
        return [pin for pin, direction in self.directions[cell].items() if direction == "output"]

    def input_pins(self, instance: str) -> list[str]:
        cell = self.instances[instance].cell
        return [pin for pin, direction in self.directions[cell].items() if direction == "input"]

    def driver(self, net: str) -> tuple[str, str] | None:
        """(instance, pin) driving a net, or None for an input port."""
        return self._drivers.get(net)

    def loads(self, net: str) -> list[tuple[str, str]]:
        """(instance, pin) of every input pin on a net, in instance order."""
        return list(self._loads.get(net, []))

    def index(self) -> None:
        """Drivers and loads of every net, checked: one driver a net, and every used net driven."""
        drivers: dict[str, tuple[str, str]] = {}
        loads: dict[str, list[tuple[str, str]]] = {}
        for name in sorted(self.instances):
            instance = self.instances[name]
            if instance.cell not in self.directions:
                raise PathError(f"instance {name} is a {instance.cell}, whose pin directions are not known")
            for pin, net in instance.pins.items():
                direction = self.directions[instance.cell].get(pin)
                if direction == "output":
                    if net in drivers or net in self.inputs:
                        raise PathError(f"net {net} has two drivers, {name}/{pin} and another")
                    drivers[net] = (name, pin)
                elif direction == "input":
                    loads.setdefault(net, []).append((name, pin))
                else:
                    raise PathError(f"{instance.cell} has no pin {pin} (instance {name})")
        for net in loads:
            if net not in drivers and net not in self.inputs:
                raise PathError(f"net {net} is loaded by {loads[net][0][0]}/{loads[net][0][1]} but nothing drives it")
        self._drivers = drivers
        self._loads = loads
