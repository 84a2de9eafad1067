"""The mapped datapath, read from the JSON netlist that Yosys writes beside its Verilog."""

import json
from pathlib import Path

from .model import Instance, Netlist, PathError


def bit_names(module: dict) -> dict[int, str]:
    """One name for each bit: a name that does not start with '_' where there is one, then the shortest."""
    choices: dict[int, list[str]] = {}
    for name, entry in module.get("netnames", {}).items():
        bits = entry.get("bits", [])
        offset = int(entry.get("offset", 0))
        upto = bool(entry.get("upto", 0))
        for position, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            if len(bits) == 1 and offset == 0:
                label = name
            else:
                index = offset + (len(bits) - 1 - position if upto else position)
                label = f"{name}[{index}]"
            choices.setdefault(bit, []).append(label)
    return {bit: min(labels, key=lambda label: (label.startswith("_"), label.startswith("$"), len(label), label))
            for bit, labels in choices.items()}


def read_netlist(path: Path, directions: dict[str, dict[str, str]], top: str | None = None) -> Netlist:
    """directions maps each cell's full name to its pins' directions ('input' or 'output')."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise PathError(f"cannot read the netlist {path}: {error}") from None
    modules = data.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise PathError(f"{path} holds no module")
    if top is None:
        tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
        if len(tops) != 1:
            raise PathError(f"{path} does not name one top module: {tops or 'none'}")
        top = tops[0]
    if top not in modules:
        raise PathError(f"{path} has no module {top}")
    module = modules[top]
    names = bit_names(module)

    def net(bit, where: str) -> str:
        if isinstance(bit, str):
            raise PathError(f"{where} is tied to the constant {bit!r}, and the path set has no tie cell")
        if bit not in names:
            raise PathError(f"{where} is on bit {bit}, which has no name in {path}")
        return names[bit]

    inputs, outputs = [], []
    for port, entry in module.get("ports", {}).items():
        direction = entry.get("direction")
        if direction not in ("input", "output"):
            raise PathError(f"port {port} of {top} is {direction!r}, not input or output")
        nets = [net(bit, f"port {port}") for bit in entry["bits"]]
        (inputs if direction == "input" else outputs).extend(nets)

    instances = {}
    for name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if kind.startswith("$"):
            raise PathError(f"instance {name} is the unmapped Yosys cell {kind}")
        pins = {}
        for pin, bits in cell.get("connections", {}).items():
            if len(bits) != 1:
                raise PathError(f"pin {pin} of {name} has {len(bits)} bits")
            pins[pin] = net(bits[0], f"{name}/{pin}")
        instances[name] = Instance(name, kind, pins)

    netlist = Netlist(top, instances, inputs, outputs, dict(directions))
    netlist.index()
    return netlist
