"""Two-frame sensitisation of a timed path: the input and register values under which the path toggles.

The combinational netlist is copied into a frame before and a frame after the launch clock edge, and only
the launch register changes between them. Every side input of the path is held in both frames and every
path net takes its edge. The frames are encoded as clauses for pycosat, the side states of the stages are
relaxed in rounds from the first candidate of each, and every assignment is simulated again before return.
"""

import heapq
import itertools
import json
from collections.abc import Iterable, Mapping
from dataclasses import dataclass, field
from pathlib import Path

import pycosat

from ixcor import model
from ixcor.kit import Kit, KitError
from ixcor.nldm import arcs

from .model import Netlist, PathError, Stage, TimedPath
from .netlist import read_netlist

EDGES = ("rise", "fall")


def levels(edge: str) -> tuple[bool, bool]:
    """Values before and after an edge."""
    return (False, True) if edge == "rise" else (True, False)


@dataclass
class CellFunction:
    """The logic of one cell. A register's outputs are functions of its ff state alone."""
    name: str
    inputs: tuple[str, ...]  # Liberty order
    outputs: dict[str, arcs.Expression]
    state: str | None = None  # ff state variable, None for a combinational cell
    state_inverted: str | None = None
    clock: str | None = None
    clock_edge: str | None = None  # the clock edge that stores data
    controls: dict[str, bool] = field(default_factory=dict)  # clear or preset pin -> inactive level
    tables: dict[str, list[tuple[tuple[bool, ...], bool]]] = field(default_factory=dict, repr=False, compare=False)

    @property
    def register(self) -> bool:
        return self.state is not None

    def evaluate(self, pin: str, values: dict[str, bool]) -> bool:
        """An output's value from the input values, or from the ff state for a register."""
        if self.register:
            state = values[self.state]
            values = {self.state: state, self.state_inverted: not state}
        return self.outputs[pin].evaluate(values)

    def table(self, pin: str) -> list[tuple[tuple[bool, ...], bool]]:
        """(input values, output value) of every row of a combinational output."""
        if pin not in self.tables:
            rows = itertools.product((False, True), repeat=len(self.inputs))
            self.tables[pin] = [(row, self.evaluate(pin, dict(zip(self.inputs, row)))) for row in rows]
        return self.tables[pin]


@dataclass
class Sensitisation:
    """Values of both frames. States are ff states, launch_before and launch_after the launch pin's values."""
    path: TimedPath
    unsensitisable: bool
    reason: str  # empty where the path is sensitised
    inputs: dict[str, bool]  # every input port net but the clock
    states: dict[str, bool]  # every register but the launch register
    launch_before: bool
    launch_after: bool
    side_states: list[dict[str, bool]]  # per stage, pin -> value, empty for the launch stage
    relaxed: list[int]  # stages whose side state is not their first candidate
    frames: tuple[dict[str, bool], dict[str, bool]]  # net -> value before and after, every net but the clock


# cell logic from the kit

def cell_function(view: model.Cell) -> CellFunction:
    where = f"cell {view.name}"
    inputs = tuple(arcs.input_names(view))
    try:
        outputs = dict(arcs.output_functions(view))
        registered = {pin for pin, function in outputs.items() if arcs.is_register_output(view, pin, function)}
    except (ValueError, NotImplementedError) as error:
        raise PathError(f"{where}: {error}") from None
    if view.ff is None:
        return CellFunction(view.name, inputs, outputs)

    if registered != set(outputs):
        raise PathError(f"{where} has register outputs beside combinational ones")
    try:
        clock, active = arcs.control_pin(view, view.ff.clocked_on, "clocked_on")
        controls = {}
        for text, role in ((view.ff.clear, "clear"), (view.ff.preset, "preset")):
            if text is not None:
                pin, level = arcs.control_pin(view, text, role)
                controls[pin] = not level
    except (ValueError, NotImplementedError) as error:
        raise PathError(f"{where}: {error}") from None
    return CellFunction(view.name, inputs, outputs, view.ff.state, view.ff.state_inverted, clock,
                        "rise" if active else "fall", controls)


def cell_functions(views: Mapping[str, model.Cell]) -> dict[str, CellFunction]:
    """views maps each cell name, as the netlist gives it, to its kit cell_view."""
    return {name: cell_function(views[name]) for name in sorted(views)}


def kit_views(cells: Iterable[str], corner: str, kit: Kit | None = None) -> dict[str, model.Cell]:
    try:
        kit = kit or Kit()
        return {name: kit.cell_view(name, corner) for name in sorted(set(cells))}
    except KitError as error:
        raise PathError(str(error)) from None


def pin_directions(views: Mapping[str, model.Cell]) -> dict[str, dict[str, str]]:
    directions = {}
    for name, view in views.items():
        for pin in view.pins:
            if pin.direction not in ("input", "output"):
                raise PathError(f"pin {pin.name} of {name} is {pin.direction}, not input or output")
        directions[name] = {pin.name: pin.direction for pin in view.pins}
    return directions


def read_design(path: Path, corner: str, kit: Kit | None = None) -> tuple[Netlist, dict[str, CellFunction]]:
    """A Yosys JSON netlist and the logic of its cells, from the kit's Liberty of a corner."""
    try:
        modules = json.loads(Path(path).read_text())["modules"]
        cells = {cell["type"] for module in modules.values() for cell in module.get("cells", {}).values()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise PathError(f"cannot read the cells of {path}: {error!r}") from None

    # Yosys's own cells are left for read_netlist to refuse
    views = kit_views((cell for cell in cells if not str(cell).startswith("$")), corner, kit)
    netlist = read_netlist(path, pin_directions(views))
    return netlist, cell_functions(views)


# the netlist as logic

@dataclass
class Circuit:
    netlist: Netlist
    functions: dict[str, CellFunction]
    registers: list[str]
    logic: list[str]  # combinational instances, each after the drivers of its inputs
    clocks: set[str]  # nets of register clock pins
    controls: dict[str, bool]  # net of a clear or preset pin -> inactive level
    nets: list[str]  # every net but the clocks

    def function(self, instance: str) -> CellFunction:
        return self.functions[self.netlist.instances[instance].cell]

    def net(self, instance: str, pin: str) -> str:
        pins = self.netlist.instances[instance].pins
        if pin not in pins:
            raise PathError(f"pin {pin} of {instance} is not connected")
        return pins[pin]


def circuit(netlist: Netlist, functions: Mapping[str, CellFunction]) -> Circuit:
    netlist.index()
    registers, combinational, clocks, controls, nets = [], [], set(), {}, set(netlist.inputs)
    for name in sorted(netlist.instances):
        instance = netlist.instances[name]
        if instance.cell not in functions:
            raise PathError(f"instance {name} is a {instance.cell}, whose logic is not known")
        function = functions[instance.cell]
        for pin in function.inputs:
            if pin not in instance.pins:
                raise PathError(f"input {pin} of {name} ({instance.cell}) is not connected")
        for pin in instance.pins:
            if pin not in function.inputs and pin not in function.outputs:
                raise PathError(f"{instance.cell} has no logic for pin {pin} (instance {name})")
        nets |= set(instance.pins.values())
        if not function.register:
            combinational.append(name)
            continue
        registers.append(name)
        clocks.add(instance.pins[function.clock])
        for pin, level in function.controls.items():
            net = instance.pins[pin]
            if controls.setdefault(net, level) != level:
                raise PathError(f"net {net} is a clear or preset active at both levels")

    # the clock reaches register clock pins and nothing else
    for net in sorted(clocks):
        if net not in netlist.inputs:
            raise PathError(f"net {net} reaches a register clock pin but is not an input port")
        for name, pin in netlist.loads(net):
            function = functions[netlist.instances[name].cell]
            if not function.register or pin != function.clock:
                raise PathError(f"clock net {net} feeds logic at {name}/{pin}")
        if net in controls:
            raise PathError(f"clock net {net} is a clear or preset")

    # combinational order
    waiting, users = {}, {}
    for name in combinational:
        instance = netlist.instances[name]
        sources = set()
        for pin in functions[instance.cell].inputs:
            driver = netlist.driver(instance.pins[pin])
            if driver is not None and not functions[netlist.instances[driver[0]].cell].register:
                sources.add(driver[0])
        waiting[name] = len(sources)
        for source in sorted(sources):
            users.setdefault(source, []).append(name)
    ready = [name for name in combinational if waiting[name] == 0]
    heapq.heapify(ready)
    logic = []
    while ready:
        name = heapq.heappop(ready)
        logic.append(name)
        for user in users.get(name, []):
            waiting[user] -= 1
            if waiting[user] == 0:
                heapq.heappush(ready, user)
    if len(logic) != len(combinational):
        looped = sorted(name for name in combinational if waiting[name] > 0)
        raise PathError(f"combinational loop through {', '.join(looped[:4])}")

    return Circuit(netlist, dict(functions), registers, logic, clocks, controls, sorted(nets - clocks))


def path_nets(circuit: Circuit, path: TimedPath) -> list[tuple[str, str]]:
    """(net, edge) of the launch pin and of every stage output, checked against the netlist."""
    netlist = circuit.netlist
    if not path.stages:
        raise PathError(f"{path.name} has no stage")
    for name in (path.launch, path.capture):
        if name not in netlist.instances:
            raise PathError(f"{path.name}: the netlist has no instance {name}")

    launch = path.stages[0]
    function = circuit.function(path.launch)
    if launch.instance != path.launch or not function.register:
        raise PathError(f"{path.name}: the first stage is not the launch register")
    if launch.input_pin != function.clock or launch.input_edge != function.clock_edge:
        raise PathError(f"{path.name}: the launch stage starts at {launch.input_pin} {launch.input_edge}, "
                        f"not {function.clock} {function.clock_edge}")
    if launch.output_pin not in function.outputs:
        raise PathError(f"{path.name}: {launch.cell} has no output {launch.output_pin}")
    if not circuit.function(path.capture).register or path.capture_pin not in circuit.function(path.capture).inputs:
        raise PathError(f"{path.name}: {path.capture}/{path.capture_pin} is not a register input")

    nets = []
    previous = None
    for index, stage in enumerate(path.stages):
        where = f"{path.name}, stage {index} ({stage.instance})"
        if stage.input_edge not in EDGES or stage.output_edge not in EDGES:
            raise PathError(f"{where}: edges {stage.input_edge} and {stage.output_edge} are not rise or fall")
        if stage.instance not in netlist.instances:
            raise PathError(f"{where}: the netlist has no instance {stage.instance}")
        if netlist.instances[stage.instance].cell != stage.cell:
            raise PathError(f"{where} is a {stage.cell}, the netlist says {netlist.instances[stage.instance].cell}")
        function = circuit.function(stage.instance)
        if index > 0:
            if function.register:
                raise PathError(f"{where} is a register inside the path")
            if stage.input_pin not in function.inputs or stage.output_pin not in function.outputs:
                raise PathError(f"{where}: {stage.cell} has no arc {stage.input_pin} to {stage.output_pin}")
            if circuit.net(stage.instance, stage.input_pin) != previous[0] or stage.input_edge != previous[1]:
                raise PathError(f"{where} does not continue from the stage before it")
        previous = (circuit.net(stage.instance, stage.output_pin), stage.output_edge)
        nets.append(previous)
    if circuit.net(path.capture, path.capture_pin) != previous[0] or path.end_edge != previous[1]:
        raise PathError(f"{path.name}: the last stage does not end at {path.capture}/{path.capture_pin} "
                        f"{path.end_edge}")
    return nets


def side_pins(circuit: Circuit, stage: Stage) -> list[str]:
    return [pin for pin in circuit.function(stage.instance).inputs if pin != stage.input_pin]


def stage_side_states(circuit: Circuit, stage: Stage) -> list[dict[str, bool]]:
    """Side states of the stage's own sense, in arcs.side_states order."""
    function = circuit.function(stage.instance)
    found = arcs.side_states(function.outputs[stage.output_pin], stage.input_pin, list(function.inputs))
    return found.get(stage.sense, [])


def default_candidates(netlist: Netlist, functions: Mapping[str, CellFunction],
                       path: TimedPath) -> list[list[dict[str, bool]]]:
    logic = circuit(netlist, functions)
    path_nets(logic, path)
    return [[]] + [stage_side_states(logic, stage) for stage in path.stages[1:]]


# clauses

class Encoding:
    """One variable a net and frame, shared by both frames where the net cannot move."""

    def __init__(self, circuit: Circuit, path: TimedPath, held: set[str]):
        self.circuit = circuit
        netlist = circuit.netlist
        launch = circuit.function(path.launch)

        # nets the launch register reaches
        moving = set()
        front = [netlist.instances[path.launch].pins[pin] for pin in launch.outputs
                 if pin in netlist.instances[path.launch].pins]
        while front:
            net = front.pop()
            if net in moving:
                continue
            moving.add(net)
            for name, _ in netlist.loads(net):
                function = circuit.function(name)
                if not function.register:
                    front += [netlist.instances[name].pins[pin] for pin in function.outputs
                              if pin in netlist.instances[name].pins]
        moving -= held

        self.variables: dict[tuple, int] = {}
        for net in circuit.nets:
            frames = (0, 1) if net in moving else (None,)
            for frame in frames:
                self.variables[("net", net, frame)] = len(self.variables) + 1
        for name in circuit.registers:
            frames = (0, 1) if name == path.launch else (None,)
            for frame in frames:
                self.variables[("state", name, frame)] = len(self.variables) + 1

    def variable(self, kind: str, name: str, frame: int) -> int:
        return self.variables.get((kind, name, None)) or self.variables[(kind, name, frame)]

    def literal(self, kind: str, name: str, frame: int, value: bool) -> int:
        variable = self.variable(kind, name, frame)
        return variable if value else -variable

    def base(self, path: TimedPath) -> set[tuple[int, ...]]:
        """The cells of both frames, the launch register's toggle and the controls held inactive."""
        circuit, netlist = self.circuit, self.circuit.netlist
        clauses = set()
        for frame in (0, 1):
            # combinational truth tables
            for name in circuit.logic:
                function = circuit.function(name)
                pins = netlist.instances[name].pins
                inputs = [self.variable("net", pins[pin], frame) for pin in function.inputs]
                for output in function.outputs:
                    if output not in pins:
                        continue
                    variable = self.variable("net", pins[output], frame)
                    for row, value in function.table(output):
                        clause = [-term if level else term for term, level in zip(inputs, row)]
                        clause.append(variable if value else -variable)
                        clauses.add(tidy(clause))

            # register outputs from their states
            for name in circuit.registers:
                function = circuit.function(name)
                pins = netlist.instances[name].pins
                for output in function.outputs:
                    if output not in pins:
                        continue
                    for state in (False, True):
                        value = function.evaluate(output, {function.state: state})
                        clauses.add(tidy([self.literal("state", name, frame, not state),
                                          self.literal("net", pins[output], frame, value)]))

            for net, level in circuit.controls.items():
                clauses.add((self.literal("net", net, frame, level),))

        before, after = self.variable("state", path.launch, 0), self.variable("state", path.launch, 1)
        clauses.add(tidy([before, after]))
        clauses.add(tidy([-before, -after]))
        return clauses

    def edge(self, net: str, edge: str) -> set[tuple[int, ...]]:
        return {(self.literal("net", net, frame, value),) for frame, value in enumerate(levels(edge))}

    def allowed(self, circuit: Circuit, stage: Stage, states: list[dict[str, bool]]) -> set[tuple[int, ...]]:
        """Clauses that leave the side pins of a stage only the given states."""
        pins = side_pins(circuit, stage)
        clauses = set()
        for values in itertools.product((False, True), repeat=len(pins)):
            state = dict(zip(pins, values))
            if state not in states:
                clauses.add(tidy([self.literal("net", circuit.net(stage.instance, pin), 0, not value)
                                  for pin, value in state.items()]))
        return clauses


def tidy(clause: list[int]) -> tuple[int, ...]:
    return tuple(sorted(set(clause), key=lambda literal: (abs(literal), literal)))


def solve(encoding: Encoding, clauses: set[tuple[int, ...]]) -> dict[int, bool] | None:
    # pycosat's answer depends on clause order, so the clauses go in sorted
    answer = pycosat.solve(sorted(clauses), vars=len(encoding.variables))
    if answer == "UNSAT":
        return None
    if not isinstance(answer, list):
        raise PathError(f"pycosat answered {answer!r}")
    return {abs(literal): literal > 0 for literal in answer}


# sensitisation

def sensitise(netlist: Netlist, functions: Mapping[str, CellFunction], path: TimedPath,
              candidates: list[list[dict[str, bool]]] | None = None) -> Sensitisation:
    """candidates holds, for each stage, the side states it may take, slowest first (empty for the launch)."""
    logic = circuit(netlist, functions)
    nets = path_nets(logic, path)
    launch_before, launch_after = levels(path.stages[0].output_edge)
    if candidates is None:
        candidates = [[]] + [stage_side_states(logic, stage) for stage in path.stages[1:]]
    check_candidates(logic, path, candidates)

    def unsensitisable(reason: str) -> Sensitisation:
        return Sensitisation(path, True, reason, {}, {}, launch_before, launch_after, [], [], ({}, {}))

    for index, stage in enumerate(path.stages[1:], 1):
        if not candidates[index]:
            return unsensitisable(f"stage {index} ({describe(stage)}) has no side state for a {stage.sense} arc")

    held = {logic.net(stage.instance, pin) for stage in path.stages[1:] for pin in side_pins(logic, stage)}
    encoding = Encoding(logic, path, held)
    fixed = encoding.base(path)
    for net, edge in nets:
        fixed |= encoding.edge(net, edge)

    def allowed(count: int) -> set[tuple[int, ...]]:
        clauses = set()
        for index, stage in enumerate(path.stages[1:], 1):
            clauses |= encoding.allowed(logic, stage, candidates[index][:count])
        return clauses

    # rounds
    answer = None
    for step in range(max(len(states) for states in candidates)):
        clauses = fixed | allowed(step + 1)
        answer = solve(encoding, clauses)
        if answer is not None:
            break
    if answer is None:
        return unsensitisable(diagnose(logic, path, nets, candidates))

    # Within the round taken, each stage in turn is narrowed to the earliest candidate that still has an
    # assignment, so a stage is reported relaxed only where the stages before it leave it no other choice.
    for index, stage in enumerate(path.stages[1:], 1):
        taken = chosen(encoding, logic, stage, candidates[index], answer)
        for earlier in range(taken):
            narrowed = solve(encoding, clauses | units(encoding, logic, stage, candidates[index][earlier]))
            if narrowed is not None:
                answer, taken = narrowed, earlier
                break
        clauses |= units(encoding, logic, stage, candidates[index][taken])

    result = decode(encoding, logic, path, candidates, answer)
    check(netlist, functions, result)
    return result


def check_candidates(circuit: Circuit, path: TimedPath, candidates: list[list[dict[str, bool]]]) -> None:
    if len(candidates) != len(path.stages):
        raise PathError(f"{path.name}: {len(candidates)} candidate lists for {len(path.stages)} stages")
    if candidates[0]:
        raise PathError(f"{path.name}: the launch stage has side state candidates")
    for index, stage in enumerate(path.stages[1:], 1):
        valid = stage_side_states(circuit, stage)
        for state in candidates[index]:
            if state not in valid:
                raise PathError(f"{path.name}: {state} is not a side state of {describe(stage)} "
                                f"for a {stage.sense} arc")
        if len({tuple(sorted(state.items())) for state in candidates[index]}) != len(candidates[index]):
            raise PathError(f"{path.name}: stage {index} ({describe(stage)}) lists a side state twice")


def describe(stage: Stage) -> str:
    return f"{stage.instance} {stage.input_pin} to {stage.output_pin}"


def units(encoding: Encoding, circuit: Circuit, stage: Stage, state: dict[str, bool]) -> set[tuple[int, ...]]:
    return {(encoding.literal("net", circuit.net(stage.instance, pin), 0, value),) for pin, value in state.items()}


def chosen(encoding: Encoding, circuit: Circuit, stage: Stage, states: list[dict[str, bool]],
           answer: dict[int, bool]) -> int:
    state = {pin: answer[encoding.variable("net", circuit.net(stage.instance, pin), 0)]
             for pin in side_pins(circuit, stage)}
    return states.index(state)


def diagnose(circuit: Circuit, path: TimedPath, nets: list[tuple[str, str]],
             candidates: list[list[dict[str, bool]]]) -> str:
    """The first stage that has no assignment together with the stages before it."""

    def feasible(count: int) -> bool:
        stages = path.stages[1:count]
        held = {circuit.net(stage.instance, pin) for stage in stages for pin in side_pins(circuit, stage)}
        encoding = Encoding(circuit, path, held)
        clauses = encoding.base(path)
        for index, stage in enumerate(path.stages[:count]):
            clauses |= encoding.edge(*nets[index])
            if index > 0:
                clauses |= encoding.allowed(circuit, stage, candidates[index])
        return solve(encoding, clauses) is not None

    # a longer prefix only adds clauses, so the first one without an assignment is found by bisection
    low, high = 0, len(path.stages)
    if feasible(high):
        raise PathError(f"{path.name}: no assignment in any round, but one with every candidate")
    while high - low > 1:
        middle = (low + high) // 2
        if feasible(middle):
            low = middle
        else:
            high = middle
    if high == 1:
        return f"the launch register {path.launch} cannot toggle with its clear and preset inactive"
    stage = path.stages[high - 1]
    return (f"no assignment gives stage {high - 1} ({describe(stage)}) its edges with a side state of its "
            f"sense while the stages before it are sensitised and their side inputs held")


def decode(encoding: Encoding, circuit: Circuit, path: TimedPath, candidates: list[list[dict[str, bool]]],
           answer: dict[int, bool]) -> Sensitisation:
    netlist = circuit.netlist
    before = {net: answer[encoding.variable("net", net, 0)] for net in circuit.nets}
    after = {net: answer[encoding.variable("net", net, 1)] for net in circuit.nets}
    inputs = {net: before[net] for net in netlist.inputs if net not in circuit.clocks}
    states = {name: answer[encoding.variable("state", name, 0)] for name in circuit.registers if name != path.launch}
    launch_net = circuit.net(path.launch, path.stages[0].output_pin)

    side_states, relaxed = [{}], []
    for index, stage in enumerate(path.stages[1:], 1):
        side_states.append({pin: before[circuit.net(stage.instance, pin)] for pin in side_pins(circuit, stage)})
        if candidates[index].index(side_states[-1]) > 0:
            relaxed.append(index)
    return Sensitisation(path, False, "", inputs, states, before[launch_net], after[launch_net], side_states,
                         relaxed, (before, after))


# check by simulation

def simulate(circuit: Circuit, inputs: dict[str, bool], states: dict[str, bool]) -> dict[str, bool]:
    netlist = circuit.netlist
    values = dict(inputs)
    for name in circuit.registers:
        function = circuit.function(name)
        for pin, net in netlist.instances[name].pins.items():
            if pin in function.outputs:
                values[net] = function.evaluate(pin, {function.state: states[name]})
    for name in circuit.logic:
        function = circuit.function(name)
        pins = netlist.instances[name].pins
        row = {pin: values[pins[pin]] for pin in function.inputs}
        for pin in function.outputs:
            if pin in pins:
                values[pins[pin]] = function.evaluate(pin, row)
    return values


def check(netlist: Netlist, functions: Mapping[str, CellFunction], result: Sensitisation) -> None:
    """Simulate both frames of an assignment and fail unless exactly the path moves as it should."""
    path = result.path
    if result.unsensitisable:
        if not result.reason:
            raise PathError(f"{path.name} is unsensitisable with no reason given")
        return
    logic = circuit(netlist, functions)
    nets = path_nets(logic, path)
    name = path.name

    expected = {net for net in netlist.inputs if net not in logic.clocks}
    if set(result.inputs) != expected:
        raise PathError(f"{name}: the assignment gives inputs {sorted(set(result.inputs) ^ expected)[:4]} wrongly")
    expected = set(logic.registers) - {path.launch}
    if set(result.states) != expected:
        wrong = sorted(set(result.states) ^ expected)[:4]
        raise PathError(f"{name}: the assignment gives register states {wrong} wrongly")

    # launch state from the launch pin's values
    launch = logic.function(path.launch)
    launch_pin = path.stages[0].output_pin
    frames = []
    for value in (result.launch_before, result.launch_after):
        states = [state for state in (False, True) if launch.evaluate(launch_pin, {launch.state: state}) == value]
        if len(states) != 1:
            raise PathError(f"{name}: no single state of {path.launch} gives {launch_pin} {int(value)}")
        frames.append(simulate(logic, dict(result.inputs), {**result.states, path.launch: states[0]}))

    for frame, (simulated, reported) in enumerate(zip(frames, result.frames)):
        if set(simulated) != set(reported):
            raise PathError(f"{name}: frame {frame} names nets {sorted(set(simulated) ^ set(reported))[:4]} wrongly")
        differ = sorted(net for net in simulated if simulated[net] != reported[net])
        if differ:
            net = differ[0]
            raise PathError(f"{name}: frame {frame} gives {net} {int(reported[net])}, simulation {int(simulated[net])}")
        for net, level in logic.controls.items():
            if simulated[net] != level:
                raise PathError(f"{name}: clear or preset net {net} is active in frame {frame}")

    # path edges and held side inputs
    before, after = frames
    for net, edge in nets:
        if (before[net], after[net]) != levels(edge):
            raise PathError(f"{name}: net {net} goes {int(before[net])} to {int(after[net])}, not {edge}")
    if (before[nets[0][0]], after[nets[0][0]]) != (result.launch_before, result.launch_after):
        raise PathError(f"{name}: the launch values are not those of net {nets[0][0]}")
    if len(result.side_states) != len(path.stages) or result.side_states[0]:
        raise PathError(f"{name}: side states are not given one a stage")
    for index, stage in enumerate(path.stages[1:], 1):
        state = {}
        for pin in side_pins(logic, stage):
            net = logic.net(stage.instance, pin)
            if before[net] != after[net]:
                raise PathError(f"{name}: side input {stage.instance}/{pin} moves")
            state[pin] = before[net]
        if state != result.side_states[index]:
            raise PathError(f"{name}: stage {index} side state is {result.side_states[index]}, simulation {state}")
        if state not in stage_side_states(logic, stage):
            raise PathError(f"{name}: {state} does not sensitise {describe(stage)} for a {stage.sense} arc")
