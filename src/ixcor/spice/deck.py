"""Decks written from the templates, and the ramps and loads set on them between runs."""

from importlib import resources
from string import Template

SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def render(name: str, **fields) -> str:
    text = resources.files("ixcor.spice").joinpath("templates", name).read_text()
    return Template(text).substitute(fields)


def node(pin: str) -> str:
    return pin.lower()


def output_node(pin: str, slot: int) -> str:
    return f"{pin.lower()}_{slot}"


def cell_deck(cell: str, corner, ports: list[str], inputs: list[str], outputs: list[str],
              models: str, netlist: str, slots: int, method: str, reltol: float) -> str:
    """A bench of `slots` copies of one cell, every copy with its own output capacitors, integrated
    by `method` at `reltol`."""
    sources = "\n".join(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in inputs)

    instances = []
    for slot in range(slots):
        nets = []
        for port in ports:
            if port in SUPPLY:
                nets.append(SUPPLY[port])
            elif port in inputs:
                nets.append(node(port))
            elif port in outputs:
                nets.append(output_node(port, slot))
            else:
                raise ValueError(f"{cell} port {port} is neither a supply, an input nor an output")
        instances.append(f"x{slot} {' '.join(nets)} {cell}")
        for pin in outputs:
            instances.append(f"c{output_node(pin, slot)} {output_node(pin, slot)} 0 1f")

    return render("cell.sp", cell=cell, corner=corner.name, slots=slots, models=models, method=method,
                  reltol=f"{reltol:g}",
                  process=corner.process, netlist=netlist, temp=f"{corner.temp:g}",
                  vdd=f"{corner.vdd:g}", sources=sources, instances="\n".join(instances))


def pwl(initial: float, steps: list[tuple[float, float]], ramp) -> str:
    """A piecewise-linear source: each step is a straight ramp of the given full-swing time,
    or of the rise or fall time of a (rise, fall) pair."""
    rise, fall = ramp if isinstance(ramp, tuple) else (ramp, ramp)
    points = [(0.0, initial)]
    level = initial
    for start, target in steps:
        if start < points[-1][0]:
            raise ValueError(f"ramp at {start:g} s starts before the previous one ends")
        points.append((start, level))
        points.append((start + (rise if target > level else fall), target))
        level = target
    flat = []
    for time, value in points:
        if flat and time == flat[-2]:
            flat[-1] = value
            continue
        flat += [time, value]
    return "[ " + " ".join(f"{value:.9g}" for value in flat) + " ]"
