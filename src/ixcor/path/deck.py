"""ngspice decks of timed paths: the reduced deck of the path-oriented reduction, and the full-netlist deck.

A reduced deck keeps the launch register, every path cell, every cell that loads a path net, and the
fan-in cone of each side input, and of each other input of those load cells, that the launch register
reaches. Cells outside the deck become
capacitors on the nets they load, and nets the deck does not drive are tied to the rail of their
held value. A full-netlist deck keeps every cell of the netlist at transistor level and ties only the
input ports. In both, only the launch register is clocked, by one edge that launches the path. Every
register starts at its assigned state by .ic on its storage nodes, the launch register at the value before
the launch, and with the clock low its master latch follows D, which an ideal source moves to the new
value well before the edge. The launch register's D net keeps the pin's capacitance.
"""

import re
from dataclasses import dataclass, field

from ..kit import transistors
from ..spice.deck import pwl, render
from .model import Netlist, PathError, TimedPath

# Storage nodes of the extracted registers (Magic names from the kit's layouts), and whether each
# equals Q or its inverse while the clock is low. Both latches' slave nodes are set, so the state
# cannot settle the other way during the operating point.
STORAGE = {
    "sky130_fd_sc_hd__dfxtp_1": {"a_891_413#": True, "a_1059_315#": False},
    "sky130_fd_sc_hd__dfrtp_2": {"a_1108_47#": True, "a_1283_21#": False},
}

CLOCK_PIN = "CLK"
DATA_PIN = "D"
OUTPUT_PIN = "Q"
SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# the launch clock's one edge, and the start of D's move to the value it launches
LAUNCH_EDGE = 4.2e-9
DATA_EDGE = 2.2e-9
# a held register or a path net is in its state when within this fraction of the supply of its rail
HELD = 0.1


@dataclass
class Timing:
    """Ramps and loads that the SDC gives, in seconds and farads."""
    clock_slew: float
    input_slew: float
    output_load: float


REDUCED = "reduced"
FULL = "full"
# decks of the reduced deck's shape with every cell from its Magic netlist, with the kit's combined models and with
# its original libs.tech/ngspice models
COMBINED = "extracted-combined"
ORIGINAL = "extracted-original"
EXTRACTED = (COMBINED, ORIGINAL)
TEMPLATES = {REDUCED: "path.sp", FULL: "full.sp", COMBINED: "path.sp", ORIGINAL: "path.sp"}


@dataclass
class Deck:
    text: str
    path: TimedPath
    kept: list[str]  # instances at transistor level, launch register first
    nodes: dict[str, str]  # net -> deck node
    launch_time: float  # start of the launch clock's ramp
    stop: float
    measured: list[tuple[str, str]]  # (net, edge) from the launch register's Q to the capture pin
    held: dict[str, bool]  # held register instance -> state
    held_nodes: dict[str, str]  # held register instance -> node of its Q
    side_nets: list[tuple[str, bool]]  # side inputs that cells in the deck drive, with their held values
    devices: int
    ramp: float  # the shortest full-swing ramp of its sources
    tied: dict[str, bool] = field(default_factory=dict)  # nets tied to a rail -> value
    kind: str = REDUCED


def node_name(net: str) -> str:
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net).lower()


def is_register(cell: str) -> bool:
    return cell in STORAGE


def fanout_nets(netlist: Netlist, start: str) -> set[str]:
    """Nets that start reaches through combinational cells, start included."""
    reached, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        for instance, _ in netlist.loads(net):
            if is_register(netlist.instances[instance].cell):
                continue
            for pin in netlist.output_pins(instance):
                out = netlist.instances[instance].pins[pin]
                if out not in reached:
                    reached.add(out)
                    frontier.append(out)
    return reached


def cone(netlist: Netlist, net: str, reached: set[str], stop: str) -> set[str]:
    """Combinational instances that drive net through nets the launch reaches, back to the launch net."""
    found, frontier = set(), [net]
    while frontier:
        current = frontier.pop()
        if current == stop or current not in reached:
            continue
        driver = netlist.driver(current)
        if driver is None or driver[0] in found or is_register(netlist.instances[driver[0]].cell):
            continue
        found.add(driver[0])
        frontier += [netlist.instances[driver[0]].pins[pin] for pin in netlist.input_pins(driver[0])]
    return found


def kept_instances(netlist: Netlist, path: TimedPath) -> tuple[list[str], list[tuple[str, str]]]:
    """The deck's instances in a fixed order, and the side inputs (instance, pin) of the path stages."""
    launch = path.launch
    launch_net = netlist.instances[launch].pins[OUTPUT_PIN]
    path_nets = [launch_net] + [netlist.instances[stage.instance].pins[stage.output_pin] for stage in path.stages[1:]]
    path_cells = [stage.instance for stage in path.stages[1:]]

    loads = {instance for net in path_nets for instance, _ in netlist.loads(net)}
    reached = fanout_nets(netlist, launch_net)
    sides, cones = [], set()
    for stage in path.stages[1:]:
        for pin in netlist.input_pins(stage.instance):
            if pin == stage.input_pin:
                continue
            sides.append((stage.instance, pin))
            cones |= cone(netlist, netlist.instances[stage.instance].pins[pin], reached, launch_net)

    # a load cell's other input that follows the launch would be tied to a rail and move
    for name in sorted(loads - set(path_cells)):
        if is_register(netlist.instances[name].cell):
            continue
        for pin in netlist.input_pins(name):
            cones |= cone(netlist, netlist.instances[name].pins[pin], reached, launch_net)

    others = sorted((loads | cones) - set(path_cells) - {launch})
    return [launch] + path_cells + others, sides


def side_inputs(netlist: Netlist, path: TimedPath) -> list[tuple[str, str]]:
    """(instance, pin) of every side input of the path's stages after the launch, in stage order."""
    return [(stage.instance, pin) for stage in path.stages[1:] for pin in netlist.input_pins(stage.instance)
            if pin != stage.input_pin]


def all_instances(netlist: Netlist, path: TimedPath) -> list[str]:
    """Every instance of the netlist: the launch register, the path cells in order, then the rest by name."""
    first = list(dict.fromkeys([path.launch] + [stage.instance for stage in path.stages[1:]]))
    return first + sorted(set(netlist.instances) - set(first))


def reduced_deck(netlist: Netlist, path: TimedPath, sensitisation, corner, header, timing: Timing,
                 models: str, include: str, subckts: dict[str, tuple[list[str], str]],
                 pin_caps: dict[str, dict[str, float]], method: str, reltol: float, kind: str = REDUCED) -> Deck:
    """subckts maps each cell to its ports and text; pin_caps each cell's input pins to their capacitance. kind
    names a deck of this shape with other netlists or models, as extracted_deck gives it."""
    check_path(path, sensitisation)
    kept, sides = kept_instances(netlist, path)
    return build_deck(kind, netlist, path, sensitisation, kept, sides, corner, header, timing, models, include,
                      subckts, pin_caps, method, reltol)


def extracted_deck(kind: str, netlist: Netlist, path: TimedPath, sensitisation, corner, header, timing: Timing,
                   models: str, include: str, subckts: dict[str, tuple[list[str], str]],
                   pin_caps: dict[str, dict[str, float]], method: str, reltol: float) -> Deck:
    """The reduced deck's instances, sources and measurements, with subckts and include holding every cell's
    extracted netlist and models the library of the kind."""
    if kind not in EXTRACTED:
        raise PathError(f"a deck of kind {kind!r} is not one of the extracted kinds {', '.join(EXTRACTED)}")
    return reduced_deck(netlist, path, sensitisation, corner, header, timing, models, include, subckts, pin_caps,
                        method, reltol, kind)


def full_deck(netlist: Netlist, path: TimedPath, sensitisation, corner, header, timing: Timing,
              models: str, include: str, subckts: dict[str, tuple[list[str], str]],
              pin_caps: dict[str, dict[str, float]], method: str, reltol: float) -> Deck:
    """Every cell of the netlist at transistor level, with the reduced deck's assignment, sources and
    measurements; only the launch register's D pin takes a capacitor from pin_caps."""
    check_path(path, sensitisation)
    return build_deck(FULL, netlist, path, sensitisation, all_instances(netlist, path), side_inputs(netlist, path),
                      corner, header, timing, models, include, subckts, pin_caps, method, reltol)


def check_path(path: TimedPath, sensitisation) -> None:
    if path.stages[0].instance != path.launch or path.stages[0].input_pin != CLOCK_PIN:
        raise PathError(f"{path.name}: the first stage is not the launch register's {CLOCK_PIN} to {OUTPUT_PIN}")
    if sensitisation.unsensitisable:
        raise PathError(f"{path.name} is unsensitisable, so it has no deck")


def build_deck(kind: str, netlist: Netlist, path: TimedPath, sensitisation, kept: list[str],
               sides: list[tuple[str, str]], corner, header, timing: Timing, models: str, include: str,
               subckts: dict[str, tuple[list[str], str]], pin_caps: dict[str, dict[str, float]], method: str,
               reltol: float) -> Deck:
    """A deck of the kept instances at transistor level, the launch register first."""
    if kind not in TEMPLATES:
        raise PathError(f"a deck of kind {kind!r}, which is none of {', '.join(TEMPLATES)}")
    if not kept or kept[0] != path.launch:
        raise PathError(f"{path.name}: the deck's first instance is not the launch register")
    vdd = corner.vdd
    before, after = sensitisation.frames
    inside = set(kept)

    # deck nodes of every net that a kept instance touches
    driven = {netlist.instances[name].pins[pin] for name in kept for pin in netlist.output_pins(name)}
    nodes, tied = {}, {}
    for name in kept:
        for pin in netlist.input_pins(name):
            net = netlist.instances[name].pins[pin]
            if pin == CLOCK_PIN and is_register(netlist.instances[name].cell):
                continue
            if net not in driven and not (name == path.launch and pin == DATA_PIN):
                if net not in before or net not in after:
                    raise PathError(f"{path.name}: net {net} has no value in the assignment")
                # a tied net holds one value, which the circuit must hold too
                if before[net] != after[net]:
                    raise PathError(f"{path.name}: net {net} at {name}/{pin} moves with the launch, but no cell "
                                    f"of the deck drives it")
                tied[net] = before[net]
    for net in sorted(driven):
        nodes[net] = node_name(net)
    if len(set(nodes.values())) != len(nodes):
        raise PathError(f"{path.name}: two nets share a deck node name")

    def connection(name: str, pin: str) -> str:
        if pin in SUPPLY:
            return SUPPLY[pin]
        instance = netlist.instances[name]
        net = instance.pins[pin]
        if is_register(instance.cell) and pin == CLOCK_PIN:
            return "clk_launch" if name == path.launch else "vgnd"
        if name == path.launch and pin == DATA_PIN:
            return "d_launch"
        if net in nodes:
            return nodes[net]
        return "vpwr" if tied[net] else "vgnd"

    # instances
    lines, devices = [], 0
    for name in kept:
        instance = netlist.instances[name]
        if instance.cell not in subckts:
            raise PathError(f"{path.name}: no netlist for {instance.cell}")
        ports, text = subckts[instance.cell]
        missing = [port for port in ports if port not in instance.pins and port not in SUPPLY]
        if missing:
            raise PathError(f"{name} ({instance.cell}) leaves ports {missing} unconnected")
        lines.append(f"x{name} {' '.join(connection(name, port) for port in ports)} {instance.cell}")
        devices += transistors(text)

    # capacitors for loads outside the deck, the launch register's D pin, which the source drives, and the SDC
    # load on output ports
    capacitors = []
    for net in sorted(driven):
        load = sum(pin_capacitance(pin_caps, netlist.instances[name].cell, pin)
                   for name, pin in netlist.loads(net)
                   if name not in inside or (name == path.launch and pin == DATA_PIN))
        if net in netlist.outputs:
            load += timing.output_load
        if load > 0:
            capacitors.append(f"c{nodes[net]} {nodes[net]} 0 {load:.6g}")

    # sources
    launch_before, launch_after = sensitisation.launch_before, sensitisation.launch_after
    clock_ramp = header.ramp_time(timing.clock_slew, "rise"), header.ramp_time(timing.clock_slew, "fall")
    data_ramp = header.ramp_time(timing.input_slew, "rise"), header.ramp_time(timing.input_slew, "fall")
    # a clock edge before the launch would only store the .ic value again, at a cost (doc/paths.rst)
    launch_time = LAUNCH_EDGE
    clock = pwl(0, [(launch_time, vdd)], clock_ramp)
    data = pwl(vdd if launch_before else 0, [(DATA_EDGE, vdd if launch_after else 0)], data_ramp)
    sources = [f"vclk_launch clk_launch 0 pwl({clock[1:-1].strip()})", f"vd_launch d_launch 0 pwl({data[1:-1].strip()})"]

    # every register at its state, the launch register at the value before the launch
    held, held_nodes, initial = {}, {}, []
    launch_cell = netlist.instances[path.launch].cell
    for storage, follows in STORAGE[launch_cell].items():
        initial.append(f".ic v(x{path.launch}.{storage})={vdd if launch_before == follows else 0.0:g}")
    for name in kept[1:]:
        cell = netlist.instances[name].cell
        if not is_register(cell):
            continue
        if name not in sensitisation.states:
            raise PathError(f"{path.name}: the assignment gives no state for register {name}")
        state = sensitisation.states[name]
        held[name] = state
        held_nodes[name] = nodes[netlist.instances[name].pins[OUTPUT_PIN]]
        for storage, follows in STORAGE[cell].items():
            level = vdd if state == follows else 0.0
            initial.append(f".ic v(x{name}.{storage})={level:g}")

    measured = [(netlist.instances[path.launch].pins[OUTPUT_PIN], path.stages[0].output_edge)]
    measured += [(netlist.instances[stage.instance].pins[stage.output_pin], stage.output_edge)
                 for stage in path.stages[1:]]
    if measured[-1][1] != path.end_edge:
        raise PathError(f"{path.name}: the last stage ends {measured[-1][1]}, the capture pin {path.end_edge}")
    side_nets = sorted({(netlist.instances[name].pins[pin], after[netlist.instances[name].pins[pin]])
                        for name, pin in sides if netlist.instances[name].pins[pin] in nodes})

    stop = launch_time + 1.6 * path.arrival + 1e-9
    text = render(TEMPLATES[kind], kind=kind, path=path.name, corner=corner.name, models=models,
                  process=corner.process, netlist=include, temp=f"{corner.temp:g}", method=method,
                  reltol=f"{reltol:g}", vdd=f"{vdd:g}",
                  sources="\n".join(sources), instances="\n".join(lines),
                  capacitors="\n".join(capacitors) or "* none", initial="\n".join(initial) or "* none")
    return Deck(text, path, kept, nodes, launch_time, stop, measured, held, held_nodes, side_nets, devices,
                min(*clock_ramp, *data_ramp), tied, kind)


def pin_capacitance(pin_caps: dict[str, dict[str, float]], cell: str, pin: str) -> float:
    if cell not in pin_caps or pin not in pin_caps[cell]:
        raise PathError(f"no capacitance for pin {pin} of {cell}")
    return pin_caps[cell][pin]


def replaced_cells(netlist: Netlist, path: TimedPath, kept: list[str]) -> list[list[tuple[str, str, str]]]:
    """For each stage, the cells outside a reduced deck that touch the stage's nets, each with what stands in
    for it: a capacitor for a cell that loads a net the deck drives, an ideal source for one that drives a net
    the deck ties to a rail. Input ports are sources in every deck and are not named.

    A stage's nets are those of its own pins (the launch stage's Q alone, since its clock and D come from
    sources in every deck) and the outputs of the kept cells that load its output."""
    inside = set(kept)
    found = []
    for index, stage in enumerate(path.stages):
        instance = netlist.instances[stage.instance]
        if index == 0:
            nets = [instance.pins[OUTPUT_PIN]]
        else:
            nets = [instance.pins[pin] for pin in netlist.input_pins(stage.instance)]
            nets += [instance.pins[pin] for pin in netlist.output_pins(stage.instance)]
        output = instance.pins[stage.output_pin]
        for name, _ in netlist.loads(output):
            if name in inside and not is_register(netlist.instances[name].cell):
                nets += [netlist.instances[name].pins[pin] for pin in netlist.output_pins(name)]
        here = {}
        for net in dict.fromkeys(nets):
            driver = netlist.driver(net)
            if driver is None:
                continue
            if driver[0] not in inside:
                # a tied net: its driver's place is taken by the rail, and its loads see the rail
                here.setdefault(driver[0], set()).add("ideal source")
                continue
            for name, _ in netlist.loads(net):
                if name not in inside:
                    here.setdefault(name, set()).add("capacitor")
        # a cell in both roles is named once with both, as "capacitor and ideal source"
        found.append([(name, netlist.instances[name].cell, " and ".join(sorted(roles)))
                      for name, roles in sorted(here.items())])
    return found
