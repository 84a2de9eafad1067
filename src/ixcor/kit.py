"""Paths into an installed process kit, its cell netlists, and the names and scalars of its cells.

cell_view takes from the shipped Liberty only what describes a cell's
structure: area, power pins, pin names, directions, functions and the ff
group. Capacitances and timing are left empty for ixcor's own runs to fill.
"""

import os
import re
from functools import cached_property
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from ixcor.liberty.header import Header, HeaderError, read_header
from ixcor.model import Cell, FlipFlop, Pin, PgPin

CELL_START = re.compile(r"^\s*cell\s*\(", re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b[^\n]*", re.MULTILINE | re.DOTALL | re.IGNORECASE)

POWER_PIN = "VPWR"
GROUND_PIN = "VGND"

# groups and attributes the data model cannot hold
UNSUPPORTED_GROUPS = ("latch", "statetable", "bus", "bundle")
UNSUPPORTED_PIN_ATTRIBUTES = ("three_state", "state_function")
UNSUPPORTED_FF_ATTRIBUTES = ("clear_preset_var1", "clear_preset_var2")


# the kit's two device model libraries: the current continuous models and the original micro-binned ones
MODEL_LIBRARIES = {"combined": "combined", "original": "ngspice"}


class KitError(ValueError):
    pass


class Kit:
    def __init__(self, root=None, name: str = "sky130A", library: str = "sky130_fd_sc_hd"):
        if root is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise KitError("no kit root given and PDK_ROOT is not set")
        self.root = Path(root)
        self.name = name
        self.library = library
        self.path = self.root / name
        if not self.path.is_dir():
            raise KitError(f"no process kit named {name!r} under {self.root}")
        self.library_path = self.path / "libs.ref" / library
        if not self.library_path.is_dir():
            raise KitError(f"kit {name} has no library {library!r} (looked in {self.library_path})")
        self._liberty_texts: dict[str, str] = {}
        self._headers: dict[str, Header] = {}

    def full_name(self, cell: str) -> str:
        prefix = f"{self.library}__"
        return cell if cell.startswith(prefix) else prefix + cell

    def liberty_path(self, corner_name: str) -> Path:
        path = self.library_path / "lib" / f"{self.library}__{corner_name}.lib"
        if not path.is_file():
            raise KitError(f"kit {self.name} ships no Liberty for corner {corner_name!r}: {path} is missing")
        return path

    def netlist_path(self) -> Path:
        path = self.library_path / "spice" / f"{self.library}.spice"
        if not path.is_file():
            raise KitError(f"kit {self.name} has no netlist for {self.library}: {path} is missing")
        return path

    def models_lib(self, library: str = "combined") -> Path:
        """The device model library of libs.tech/combined, the current models, or of libs.tech/ngspice, the
        original ones."""
        path = self.path / "libs.tech" / self._model_folder(library) / "sky130.lib.spice"
        if not path.is_file():
            raise KitError(f"kit {self.name} has no device model library: {path} is missing")
        return path

    def _model_folder(self, library: str) -> str:
        if library not in MODEL_LIBRARIES:
            raise KitError(f"{library!r} is not one of the kit's model libraries ({', '.join(MODEL_LIBRARIES)})")
        return MODEL_LIBRARIES[library]

    def mag_path(self, cell: str) -> Path:
        path = self.library_path / "mag" / f"{self.full_name(cell)}.mag"
        if not path.is_file():
            raise KitError(f"kit {self.name} has no layout for {self.full_name(cell)}: {path} is missing")
        return path

    def magic_rc(self) -> Path:
        path = self.path / "libs.tech" / "magic" / f"{self.name}.magicrc"
        if not path.is_file():
            raise KitError(f"kit {self.name} has no Magic rcfile: {path} is missing")
        return path

    def spice_init_path(self, library: str = "combined") -> Path:
        path = self.path / "libs.tech" / self._model_folder(library) / "spinit"
        if not path.is_file():
            raise KitError(f"kit {self.name} has no ngspice init for its device models: {path} is missing")
        return path

    def spice_init(self, library: str = "combined") -> list[str]:
        """The commands of the ngspice init beside a model library, in order, without its comments."""
        lines = [line.strip() for line in self.spice_init_path(library).read_text().splitlines()]
        commands = [line for line in lines if line and not line.startswith("*")]
        if not commands:
            raise KitError(f"{self.spice_init_path(library)} holds no command")
        return commands

    @cached_property
    def _subckts(self) -> dict[str, tuple[list[str], str]]:
        subckts = {}
        for match in SUBCKT.finditer(self.netlist_path().read_text()):
            name, rest = match.groups()
            # ports run on over "+" continuation lines
            port_text = [rest.split("\n", 1)[0]]
            for line in rest.split("\n")[1:]:
                if not line.startswith("+"):
                    break
                port_text.append(line[1:])
            subckts[name] = (" ".join(port_text).split(), match.group(0) + "\n")
        return subckts

    def subckt(self, cell: str) -> tuple[list[str], str]:
        """Ports and text, .subckt to .ends, of a cell's transistor netlist."""
        name = self.full_name(cell)
        if name not in self._subckts:
            raise KitError(f"{self.netlist_path()} has no subckt {name}")
        ports, text = self._subckts[name]
        return list(ports), text

    def _liberty_text(self, corner_name: str) -> str:
        if corner_name not in self._liberty_texts:
            self._liberty_texts[corner_name] = self.liberty_path(corner_name).read_text()
        return self._liberty_texts[corner_name]

    def _header(self, corner_name: str) -> Header:
        if corner_name not in self._headers:
            try:
                self._headers[corner_name] = read_header(self.liberty_path(corner_name))
            except HeaderError as error:
                raise KitError(str(error)) from error
        return self._headers[corner_name]

    def cell_group(self, cell: str, corner_name: str):
        """The cell's group of the shipped Liberty, parsed alone."""
        name = self.full_name(cell)
        path = self.liberty_path(corner_name)
        text = self._liberty_text(corner_name)

        start = text.find(f'cell ("{name}")')
        if start < 0:
            raise KitError(f"{path} has no cell {name}")
        following = CELL_START.search(text, start + 1)
        if following:
            cell_text = text[start : following.start()]
        else:
            # the last cell runs on to the library's closing brace
            cell_text = text[start : text.rindex("}")]
        try:
            return parse_liberty(cell_text)
        except Exception as error:
            raise KitError(f"cannot parse cell {name} in {path}: {error}") from error

    def cell_view(self, cell: str, corner_name: str) -> Cell:
        """A cell's names and scalars from the shipped Liberty, with no capacitance or timing."""
        name = self.full_name(cell)
        path = self.liberty_path(corner_name)
        header = self._header(corner_name)
        group = self.cell_group(name, corner_name)

        where = f"cell {name} in {path}"
        for group_name in UNSUPPORTED_GROUPS:
            if group.get_groups(group_name):
                raise KitError(f"{where} has a {group_name} group, which ixcor's data model cannot hold")

        pg_pins = [
            PgPin(
                name=text_value(pg_pin.args[0], f"pg_pin name of {where}"),
                pg_type=required_text(pg_pin, "pg_type", where),
                voltage_name=required_text(pg_pin, "voltage_name", where),
            )
            for pg_pin in group.get_groups("pg_pin")
        ]
        pins = [pin_view(pin, header.time_unit, where) for pin in group.get_groups("pin")]

        ff_groups = group.get_groups("ff")
        if len(ff_groups) > 1:
            raise KitError(f"{where} has {len(ff_groups)} ff groups")
        ff = ff_view(ff_groups[0], where) if ff_groups else None

        area = group.get("area")
        if area is None:
            raise KitError(f"{where} has no area")
        return Cell(name=name, area=required_number(area, "area", where), pg_pins=pg_pins, pins=pins, ff=ff)


def transistors(subckt_text: str) -> int:
    """Device instances of a cell's netlist, a measure of how long its job takes and how wide its bench."""
    return sum(1 for line in subckt_text.splitlines() if line[:1] in ("X", "x", "M", "m"))


def pin_view(pin, time_unit: float, where: str) -> Pin:
    name = text_value(pin.args[0], f"pin name of {where}")
    where = f"pin {name} of {where}"
    for attribute in UNSUPPORTED_PIN_ATTRIBUTES:
        if attribute in pin:
            raise KitError(f"{where} has {attribute}, which ixcor's data model cannot hold")
    for attribute, expected in (("related_power_pin", POWER_PIN), ("related_ground_pin", GROUND_PIN)):
        related = pin.get(attribute)
        if related is not None and text_value(related, attribute) != expected:
            raise KitError(f"{where} has {attribute} {text_value(related, attribute)}, but ixcor writes {expected} for every pin")

    direction = required_text(pin, "direction", where)
    function = pin.get("function")
    max_transition = None
    if direction == "input" and "max_transition" in pin:
        max_transition = required_number(pin.get("max_transition"), "max_transition", where) * time_unit
    return Pin(
        name=name,
        direction=direction,
        function=None if function is None else text_value(function, f"function of {where}"),
        clock=boolean(pin.get("clock"), where),
        max_transition=max_transition,
    )


def ff_view(group, where: str) -> FlipFlop:
    for attribute in UNSUPPORTED_FF_ATTRIBUTES:
        if attribute in group:
            raise KitError(f"ff group of {where} has {attribute}, which ixcor's data model cannot hold")
    if len(group.args) != 2:
        raise KitError(f"ff group of {where} does not name two state variables: {group.args}")
    clear = group.get("clear")
    preset = group.get("preset")
    return FlipFlop(
        state=text_value(group.args[0], f"ff state of {where}"),
        state_inverted=text_value(group.args[1], f"ff state of {where}"),
        clocked_on=required_text(group, "clocked_on", where),
        next_state=required_text(group, "next_state", where),
        clear=None if clear is None else text_value(clear, f"clear of {where}"),
        preset=None if preset is None else text_value(preset, f"preset of {where}"),
    )


def text_value(value, what: str) -> str:
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        return value
    raise KitError(f"{what} is not a name or string: {value}")


def required_text(group, attribute: str, where: str) -> str:
    value = group.get(attribute)
    if value is None:
        raise KitError(f"{group.group_name} {attribute} missing in {where}")
    return text_value(value, f"{attribute} of {where}")


def required_number(value, attribute: str, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{attribute} of {where} is not a number: {value}")
    return float(value)


def boolean(value, where: str) -> bool:
    if value is None:
        return False
    text = text_value(value, f"clock of {where}")
    if text not in ("true", "false"):
        raise KitError(f"clock of {where} is {text!r}, not true or false")
    return text == "true"
