"""Magic re-extraction of kit cells into netlists that the benches include in place of the kit's.

Magic runs in batch mode with the kit's rcfile and tcl/extract.tcl on a copy of the cell's .mag.
Its netlist is put in a fixed order (devices, then capacitors and resistors by their nets, each
renumbered) because Magic writes parasitics in a new order on every run, and the devices are
compared with the kit's plain netlist before the file is written.
"""

import hashlib
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

PROJECT = Path(__file__).resolve().parents[3]
SCRIPT = PROJECT / "tcl" / "extract.tcl"

# a hang guard only: both registers extract in under a second
MAGIC_TIMEOUT = 600

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
# the pieces of a net that resistance extraction splits it into
PIECE = re.compile(r"\.[nt]\d+$")


class ExtractError(ValueError):
    pass


def spice_number(text: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise ExtractError(f"not a SPICE number: {text!r}")
    value, suffix = match.groups()
    suffix = suffix.lower()
    for unit in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(unit):
            return float(value) * SCALE[unit]
    if suffix:
        raise ExtractError(f"unknown scale in SPICE number {text!r}")
    return float(value)


def joined_lines(text: str) -> list[str]:
    """Lines with '+' continuations joined, comments and blanks dropped.

    Magic ends some capacitor lines with an inline comment ("$ **FLOATING" where a net
    reaches the substrate only through a port), which goes too."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Subckt:
    """Ports, MOS devices and two-terminal parasitics of one subcircuit, as read."""

    def __init__(self, text: str, cell: str):
        self.cell = cell
        self.ports: list[str] = []
        self.devices: list[list[str]] = []
        self.capacitors: list[tuple[str, str, str]] = []
        self.resistors: list[tuple[str, str, str]] = []
        inside = ended = False
        for line in joined_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if inside or ended or len(words) < 2 or words[1] != cell:
                    raise ExtractError(f"{cell}: unexpected subcircuit line: {line!r}")
                inside, self.ports = True, words[2:]
            elif keyword == ".ends":
                if not inside:
                    raise ExtractError(f"{cell}: .ends with no .subckt")
                inside, ended = False, True
            elif not inside:
                raise ExtractError(f"{cell}: line outside the subcircuit: {line!r}")
            elif keyword.startswith("x"):
                if len(words) < 6 or any("=" in word for word in words[1:6]):
                    raise ExtractError(f"{cell}: not a four-terminal device: {line!r}")
                self.devices.append(words)
            elif keyword[0] in "cr":
                if len(words) != 4:
                    raise ExtractError(f"{cell}: not a two-terminal element: {line!r}")
                element = (words[1], words[2], words[3])
                spice_number(words[3])
                (self.capacitors if keyword[0] == "c" else self.resistors).append(element)
            else:
                raise ExtractError(f"{cell}: unparsed line: {line!r}")
        if not ended:
            raise ExtractError(f"{cell}: no complete subcircuit")
        if not self.devices:
            raise ExtractError(f"{cell}: the subcircuit holds no device")


def device_key(words: list[str], net=lambda name: name) -> tuple:
    """Model, gate, body, the unordered drain and source, W and L of one device line."""
    drain, gate, source, body, model = words[1:6]
    sizes = {}
    for word in words[6:]:
        if "=" not in word:
            raise ExtractError(f"device {words[0]}: parameter without a value: {word!r}")
        name, value = word.split("=", 1)
        sizes[name.lower()] = value
    for name in ("w", "l"):
        if name not in sizes:
            raise ExtractError(f"device {words[0]} has no {name}")
    # a multiplier would stand for devices that the other netlist draws one by one
    multipliers = tuple(spice_number(sizes.get(name, "1")) for name in ("m", "mult", "nf"))
    return (model, net(gate), net(body), tuple(sorted((net(drain), net(source)))),
            round(spice_number(sizes["w"]) * 1e6, 6), round(spice_number(sizes["l"]) * 1e6, 6), multipliers)


def plain_net(name: str) -> str:
    return name.rstrip("#")


def extracted_net(name: str) -> str:
    return PIECE.sub("", name).rstrip("#")


def compare(extracted: Subckt, plain: Subckt) -> None:
    """The extracted devices must be the plain netlist's, and the ports in the kit's order.

    Device W and L carry the kit's 1u scale in both netlists: the plain one writes
    w=420000u and Magic with scale off writes w=0.42."""
    if extracted.ports != plain.ports:
        raise ExtractError(f"{plain.cell}: extracted ports {' '.join(extracted.ports)} are not the kit's "
                           f"{' '.join(plain.ports)}")
    ours = Counter(device_key(words, extracted_net) for words in extracted.devices)
    theirs = Counter(device_key(words, plain_net) for words in plain.devices)
    if ours != theirs:
        extra = sorted((ours - theirs).elements())
        missing = sorted((theirs - ours).elements())
        raise ExtractError(f"{plain.cell}: extracted devices differ from the plain netlist "
                           f"({len(extracted.devices)} against {len(plain.devices)}); only extracted: {extra[:3]}; "
                           f"only plain: {missing[:3]}")


def ordered_text(subckt: Subckt, header: list[str]) -> str:
    """The netlist in a fixed order: devices by their lines, parasitics by their nets, zero
    capacitors dropped, every element renumbered."""
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {subckt.cell} {' '.join(subckt.ports)}")
    devices = sorted(" ".join(words[1:]) for words in subckt.devices)
    lines += [f"X{index} {rest}" for index, rest in enumerate(devices)]
    for letter, elements in (("C", subckt.capacitors), ("R", subckt.resistors)):
        kept = []
        for first, second, value in elements:
            if letter == "C" and spice_number(value) == 0:
                continue
            a, b = sorted((first, second))
            kept.append((a, b, spice_number(value), value))
        kept.sort()
        lines += [f"{letter}{index} {a} {b} {value}" for index, (a, b, _, value) in enumerate(kept)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def total_capacitance(subckt: Subckt) -> float:
    return sum(spice_number(value) for _, _, value in subckt.capacitors)


def sources(kit, name: str) -> str:
    """Hashes of the layout and the script that a netlist was extracted from."""
    digest = lambda path: hashlib.sha256(Path(path).read_bytes()).hexdigest()
    return f"{kit.mag_path(name).name} sha256 {digest(kit.mag_path(name))}, tcl/extract.tcl sha256 {digest(SCRIPT)}"


def checked_netlist(kit, cell: str, path: Path, capacitance_only: bool = False) -> Subckt:
    """A netlist that `ixcor extract` wrote from the kit's current layout and script, with the kit's
    devices and ports and some capacitance, and with capacitance_only no resistance."""
    name = kit.full_name(cell)
    text = Path(path).read_text()
    lines = text.splitlines()
    if len(lines) < 2 or not lines[0].startswith(f"* {name} extracted by Magic "):
        raise ExtractError(f"{path} was not written by ixcor extract for {name}")
    if lines[1] != f"* sources: {sources(kit, name)}":
        raise ExtractError(f"{path} was extracted from another layout or script than the kit's {name} and "
                           f"tcl/extract.tcl now (run ixcor extract again)")
    subckt = Subckt(text, name)
    compare(subckt, Subckt(kit.subckt(name)[1], name))
    if not any(spice_number(value) for _, _, value in subckt.capacitors):
        raise ExtractError(f"{path} holds no capacitance")
    if capacitance_only and (subckt.resistors or ", capacitance only, " not in lines[0]):
        raise ExtractError(f"{path} was extracted with resistance ({len(subckt.resistors)} resistors), and the path "
                           "decks take capacitance only, as the registers' Liberty does")
    return subckt


def magic_version() -> str:
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "--version"], capture_output=True, text=True,
                              timeout=60, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ExtractError("magic is not on PATH") from None
    version = done.stdout.strip().splitlines()
    if done.returncode != 0 or not version:
        raise ExtractError(f"magic --version failed: {done.stderr.strip()}")
    return version[-1].strip()


def run_magic(kit, cell: str, work: Path, resistance: bool) -> Path:
    """Magic on a copy of the cell's .mag in work; the raw netlist it wrote."""
    name = kit.full_name(cell)
    source = kit.mag_path(name)
    rcfile = kit.magic_rc()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copyfile(source, work / f"{name}.mag")
    environment = dict(os.environ, IXCOR_CELL=name, IXCOR_OUT=str(work.resolve()),
                       IXCOR_RESISTANCE="1" if resistance else "0")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    try:
        done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                              timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ExtractError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic did not finish {name} within {MAGIC_TIMEOUT} s") from None
    (work / "magic.log").write_text(done.stdout + done.stderr)
    if "ixcor extract:" in done.stderr:
        raise ExtractError(done.stderr[done.stderr.index("ixcor extract:"):].splitlines()[0])
    raw = work / f"{name}.raw.spice"
    if done.returncode != 0 or not raw.is_file():
        raise ExtractError(f"magic wrote no netlist for {name} (exit {done.returncode}, log {work / 'magic.log'})")
    return raw


def extract(kit, cell: str, out: Path, resistance: bool = False) -> Path:
    """OUT/<cell>.spice from Magic, in a fixed order, after its devices matched the plain netlist."""
    name = kit.full_name(cell)
    out = Path(out)
    raw = run_magic(kit, name, out / "work" / name, resistance)
    extracted = Subckt(raw.read_text(), name)
    if resistance and not extracted.resistors:
        raise ExtractError(f"{name}: Magic extracted no resistance")

    kind = "resistance and capacitance" if resistance else "capacitance only"
    header = [f"{name} extracted by Magic {magic_version()} with tcl/extract.tcl, {kind}, from {kit.mag_path(name)}",
              f"sources: {sources(kit, name)}",
              "written by ixcor extract: lines in a fixed order, zero capacitors dropped, elements renumbered",
              f"{len(extracted.devices)} devices, {sum(1 for c in extracted.capacitors if spice_number(c[2]))} "
              f"capacitors of {total_capacitance(extracted) * 1e15:.2f} fF, {len(extracted.resistors)} resistors"]
    path = out / f"{name}.spice"
    path.write_text(ordered_text(extracted, header))

    # the same check that every run makes before it includes the file
    try:
        checked_netlist(kit, name, path)
    except ExtractError:
        path.unlink()
        raise
    return path
