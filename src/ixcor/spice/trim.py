"""A device model library trimmed to the devices the cells use, written at run time from the kit's files.

The kit's sky130.lib.spice defines every device of the process in every section, about
5 to 11 s of CPU for each ngspice process that loads it. The trimmed library keeps each
section's statements in order, every .param and .option line, and only the .subckt and
.model text that the named devices reach, copied line for line. A .blocks file beside it
holds the text of each included file once, because ngspice reads a whole library file for any section.
Given the channel lengths that the cells use, it also leaves out the binned .model cards of a device
whose length range holds none of them, as ngspice copies every card of a device for each instance.
"""

import hashlib
import math
import os
import re
import tempfile
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

PREFIX = "sky130_fd_pr__"
NAME = re.compile(r"[a-z_][a-z0-9_]*")
BIN = re.compile(r"^(.*)\.\d+$")
EQUALS = re.compile(r"\s*=\s*")
BLOCKS = "\0blocks\0"   # stands for the name of the blocks file until it is known
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)
SUFFIXES = [("meg", "1e6"), ("mil", "25.4e-6"), ("t", "1e12"), ("g", "1e9"), ("k", "1e3"), ("m", "1e-3"),
            ("u", "1e-6"), ("n", "1e-9"), ("p", "1e-12"), ("f", "1e-15")]
OPTIONS = (".option", ".options", ".opt")

# ngspice chooses a bin for an instance (INPgetModBin in src/spicelib/parser/inpgmod.c) by multiplying the
# instance's l by the option scale and comparing the product with the card's lmin and lmax as written, which
# scale leaves alone; a length less than 1e-9 m from either edge counts as inside. Runs of ngspice 45 with
# .option scale=1.0u and bins of lmin=1e-7 lmax=2e-7 and lmin=2e-7 lmax=1e-5 agreed: l=0.15 took the first,
# l=0.1999, 0.2 and 0.2001 each took the bin defined last, l=0.09905 and 10.00095 were taken and l=0.09895
# and 10.00105 were not. The sky130 cells write l=150000u, which the kit's .option scale=1.0u
# (continuous/models_global.spice) makes 0.15 um.
EDGE = 1e-9
# a card is kept for a length within this fraction of its range's edges, or within EDGE, outside the range
MARGIN = 0.01


class TrimError(ValueError):
    """The kit's files cannot give a trimmed library that defines every named device."""


def devices(subckt_text: str) -> set[str]:
    """The sky130_fd_pr__ subcircuits that the X lines of a netlist call, in lower case.

    The text may hold one .subckt or several; calls to other subcircuits, such as
    the cells that a few cells of sky130_fd_sc_hd instantiate, are not followed.
    A text with no such call gives an empty set.
    """
    return {device for device, _ in _device_calls(subckt_text)}


def channel_lengths(subckt_text: str) -> dict[str, set[float]]:
    """The channel lengths that the X lines of a netlist give each sky130_fd_pr__ subcircuit they call.

    Lengths are in the units of the instance lines (l=150000u is 0.15), which ngspice
    multiplies by the option scale; subcircuits are named in lower case, and calls
    are found as devices() finds them. An X line that gives no l, or an l that is
    not a plain number, fails.
    """
    found: dict[str, set[float]] = {}
    for device, words in _device_calls(subckt_text):
        given = [value for key, equals, value in (word.partition("=") for word in words[1:])
                 if equals and key.lower() == "l"]
        if len(given) != 1:
            raise TrimError(f"{words[0]} calls {device} with {'no l' if not given else 'l more than once'}: "
                            f"{' '.join(words)}")
        length = _number(given[0])
        if length is None or not math.isfinite(length) or length <= 0:
            raise TrimError(f"{words[0]} gives {device} a channel length that is not a positive number: "
                            f"l={given[0]}")
        found.setdefault(device, set()).add(length)
    return found


def _device_calls(subckt_text: str) -> list[tuple[str, list[str]]]:
    """Each X line that calls a sky130_fd_pr__ subcircuit: the subcircuit in lower case, and the line's words."""
    calls = []
    for statement in _statements(subckt_text.splitlines()):
        words = EQUALS.sub("=", " ".join(line.strip().lstrip("+") for line in statement.code)).split()
        if not words or not words[0].lower().startswith("x"):
            continue
        # the subcircuit is the last word before the instance's parameters
        called = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
        if called and called[-1].lower().startswith(PREFIX):
            calls.append((called[-1].lower(), words))
    return calls


def _number(text: str) -> float | None:
    """A SPICE number with its scale suffix (150000u, 1.5E-7, 1meg), or None; letters that
    are no suffix, which ngspice would ignore, give None as well."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    digits, letters = match.groups()
    factor = "1"
    if letters:
        for suffix, value in SUFFIXES:
            if letters.lower().startswith(suffix):
                factor = value
                break
        else:
            return None
    # decimal arithmetic, so that 150000u and 0.15 give the same float
    return float(Decimal(digits) * Decimal(factor))


def trimmed_library(models_lib: Path, devices: Iterable[str], folder: Path,
                    sections: Iterable[str] | None = None, used: Iterable[str] = (),
                    lengths: Mapping[str, Iterable[float]] | None = None) -> Path:
    """The path of a library holding, for each section, only what the named devices need.

    sections=None takes every section of models_lib that defines all the devices,
    and names on the file's second line those it leaves out because the kit does not
    define a device there (in sky130A, section mc for sky130_fd_pr__special_nfet_01v8).
    Named sections must exist and define every device. used names the sections that
    the decks will load, each of which must be in the library; it does not change the
    library, whose bytes key the cache. The library and the blocks file it calls are
    written to folder, each named by a hash of its text and written only if no file
    of that name holds that text already.

    lengths maps named devices to the channel lengths their instances use, in the units
    of the instance lines, as channel_lengths() gives them; they are multiplied by the
    scale that each section's .option lines set. A binned .model card of such a device,
    one inside its .subckt or one named after it with a ".n", is then kept only where the
    range from its lmin to its lmax, widened by MARGIN, holds one of them, and a used
    length that no bin of a model of the device holds in a section is an error. Devices
    that lengths leaves out keep every bin, and lengths=None trims no bin.
    """
    models_lib = Path(models_lib).resolve()
    # decks are sourced from their own run folders, where a relative path would name nothing
    folder = Path(folder).resolve()
    if not models_lib.is_file():
        raise TrimError(f"no model library at {models_lib}")
    wanted = sorted({name.strip().lower() for name in devices})
    if not wanted:
        raise TrimError("no device named: a trimmed library needs at least one device")
    for name in wanted:
        if not NAME.fullmatch(name):
            raise TrimError(f"not a device name: {name!r}")
    by_length = None if lengths is None else _used_lengths(lengths, wanted)

    library = _lib_sections(models_lib)
    known = {name.lower(): name for name in library}
    if sections is None:
        chosen, strict = list(library), False
    else:
        chosen, strict = list(dict.fromkeys(sections)), True
        if not chosen:
            raise TrimError("no section named")
        for name in chosen:
            if name.lower() not in known:
                raise TrimError(f"{models_lib} has no section {name!r} (it has {', '.join(library)})")
        chosen = [known[name.lower()] for name in chosen]

    bodies, left_out, blocks = {}, {}, {}
    for section in chosen:
        items = _section_items(models_lib, section, library[section])
        missing, kept = _keep(items, wanted)
        if missing and strict:
            raise TrimError(f"section {section} of {models_lib} defines no {', '.join(missing)}")
        if missing:
            left_out[section] = missing
        else:
            if by_length is not None:
                kept = _keep_bins(models_lib, section, items, kept, by_length)
            bodies[section] = _section_body(models_lib, items, kept, blocks)

    # sections the decks load, checked here because ngspice would only say it found no such section
    for name in dict.fromkeys(used):
        if name.lower() not in known:
            raise TrimError(f"{models_lib} has no section {name!r} (it has {', '.join(library)})")
        section = known[name.lower()]
        if section in left_out:
            raise TrimError(f"section {section} of {models_lib} defines no {', '.join(left_out[section])}")
        if section not in bodies:
            raise TrimError(f"section {section} of {models_lib} is used but not among the sections named")

    if not bodies:
        nowhere = sorted(set.intersection(*(set(names) for names in left_out.values())))
        if nowhere:
            raise TrimError(f"{models_lib} and the files it includes define no {', '.join(nowhere)} in any section")
        raise TrimError(f"no section of {models_lib} defines all of {', '.join(wanted)}")

    stem = models_lib.name.split(".")[0]
    about = f"ixcor trim.py from {models_lib} for devices {', '.join(wanted)}"
    if by_length is not None:
        about += (", with only the bins for channel lengths " + ", ".join(
            f"{' and '.join(repr(length) for length in values)} of {device}" for device, values in by_length.items())
            + " (in the units of instance lines, which ngspice multiplies by scale)")
    about += "; do not edit"
    block_text = f"* Definitions and parameters generated by {about}\n" + "".join(
        f".lib {name}\n{text}\n.endl {name}\n\n" for name, text in sorted(blocks.items()))
    block_path = _write(Path(folder), f"{stem}_trim_{{}}.blocks.spice", block_text)

    text = "\n".join([
        f"* Generated by {about}",
        "* sections left out, as the kit defines no such device in them: "
        + ("; ".join(f"{section} ({', '.join(names)})" for section, names in left_out.items()) or "none"),
        f"* the kit's text sits in {block_path.name}, the file of this folder it names",
        ""])
    for section, body in bodies.items():
        body = [line.replace(BLOCKS, block_path.name) for line in body]
        text += "\n".join([f".lib {section}", *body, f".endl {section}", "", ""])
    return _write(Path(folder), f"{stem}_trim_{{}}.lib.spice", text)


# statements of a SPICE file

@dataclass
class _Statement:
    start: int         # index of the first line in the file
    end: int           # index past the last continuation line
    code: list[str]    # the first line and its continuations, without the comment lines between them

    @property
    def keyword(self) -> str:
        words = self.code[0].split()
        return words[0].lower() if words else ""


def _is_comment(line: str) -> bool:
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def _statements(lines: list[str]) -> list[_Statement]:
    """The file's statements, each with its "+" continuations; comment lines between
    continuations go with the statement, as ngspice reads past them."""
    statements: list[_Statement] = []
    for index, line in enumerate(lines):
        if _is_comment(line):
            continue
        if line.lstrip().startswith("+") and statements:
            statements[-1].code.append(line)
            statements[-1].end = index + 1
        else:
            statements.append(_Statement(index, index + 1, [line]))
    return statements


@dataclass
class _Definition:
    kind: str          # "subckt" or "model"
    name: str          # in lower case, as defined (a binned model keeps its ".n")
    mentions: frozenset[str]   # the words of its statements, in lower case, comments left out


@dataclass
class _Item:
    source: Path
    lines: list[str]
    definition: _Definition | None = None
    include: str | None = None   # on a marker: the library's own .include line that the items after it come through


def _mentions(statements: list[_Statement]) -> frozenset[str]:
    words = set()
    for statement in statements:
        for line in statement.code:
            words.update(NAME.findall(line.split(";", 1)[0].lower()))
    return frozenset(words)


@lru_cache(maxsize=None)
def _parse_file(path: Path, mtime_ns: int, size: int) -> tuple[tuple[str, tuple[str, ...], _Definition | None], ...]:
    """The top-level statements of one file: (keyword, lines, definition)."""
    text = path.read_text(encoding="utf-8", errors="surrogateescape").splitlines()
    statements = _statements(text)
    parsed = []
    index = 0
    while index < len(statements):
        statement = statements[index]
        keyword = statement.keyword
        words = statement.code[0].split()
        if keyword == ".subckt":
            depth, end = 0, index
            while end < len(statements):
                depth += {".subckt": 1, ".ends": -1}.get(statements[end].keyword, 0)
                if depth == 0:
                    break
                end += 1
            if end == len(statements):
                raise TrimError(f"{path}: .subckt {words[1] if len(words) > 1 else ''} has no .ends")
            block = statements[index:end + 1]
            lines = text[statement.start:statements[end].end]
            if len(words) < 2:
                raise TrimError(f"{path}: .subckt with no name")
            definition = _Definition("subckt", words[1].lower(), _mentions(block))
            parsed.append((keyword, tuple(lines), definition))
            index = end + 1
            continue
        if keyword == ".model":
            if len(words) < 2:
                raise TrimError(f"{path}: .model with no name")
            lines = text[statement.start:statement.end]
            definition = _Definition("model", words[1].lower(), _mentions([statement]))
            parsed.append((keyword, tuple(lines), definition))
        else:
            parsed.append((keyword, tuple(text[statement.start:statement.end]), None))
        index += 1
    return tuple(parsed)


def _file_items(path: Path):
    if not path.is_file():
        raise FileNotFoundError(path)
    stat = path.stat()
    return _parse_file(path, stat.st_mtime_ns, stat.st_size)


def _lib_sections(models_lib: Path) -> dict[str, list]:
    """Each .lib section of the kit's library: its statements, in order."""
    sections: dict[str, list] = {}
    current = None
    for keyword, lines, definition in _file_items(models_lib):
        words = lines[0].split()
        if keyword == ".lib" and len(words) == 2:
            if current is not None:
                raise TrimError(f"{models_lib}: section {words[1]} opens inside section {current}")
            current = words[1]
            if current in sections:
                raise TrimError(f"{models_lib}: section {current} is defined twice")
            sections[current] = []
        elif keyword == ".endl":
            if current is None:
                raise TrimError(f"{models_lib}: .endl outside a section")
            current = None
        elif current is not None:
            sections[current].append((keyword, lines, definition))
        elif keyword:
            raise TrimError(f"{models_lib}: statement outside a section: {lines[0].strip()}")
    if current is not None:
        raise TrimError(f"{models_lib}: section {current} has no .endl")
    if not sections:
        raise TrimError(f"{models_lib} has no .lib section")
    return sections


def _included_path(source: Path, line: str) -> Path:
    words = line.split(None, 1)
    if len(words) < 2:
        raise TrimError(f"{source}: include names no file: {line.strip()}")
    rest = words[1].strip()
    quote = rest[0] if rest[0] in "\"'" else None
    name = rest[1:].split(quote, 1)[0] if quote else rest.split()[0]
    return (source.parent / os.path.expandvars(name)).resolve()


KEPT = (".param", ".option", ".options", ".opt")


def _section_items(models_lib: Path, section: str, statements) -> list[_Item]:
    """Every statement a section reads, in order, with the included files followed down."""
    items: list[_Item] = []

    def visit(source: Path, statements, chain: tuple[Path, ...]):
        for keyword, lines, definition in statements:
            if definition is not None:
                items.append(_Item(source, list(lines), definition))
            elif keyword in (".include", ".inc"):
                path = _included_path(source, lines[0])
                if path in chain:
                    raise TrimError(f"{source} includes itself through {path}")
                try:
                    children = _file_items(path)
                except FileNotFoundError:
                    raise TrimError(f"section {section}: {source} includes {path}, which is missing") from None
                if source == models_lib:
                    items.append(_Item(source, [], include=lines[0].strip()))
                visit(path, children, chain + (path,))
            elif keyword in KEPT:
                items.append(_Item(source, list(lines)))
            elif keyword in (".end", ""):
                continue
            else:
                raise TrimError(f"section {section}: {source} holds a statement trim.py does not handle: "
                                f"{lines[0].strip()}")

    visit(models_lib, statements, (models_lib,))
    return items


def _keep(items: list[_Item], wanted: list[str]) -> tuple[list[str], set[int]]:
    """The named devices a section does not define, and the indices of the definitions they need."""
    by_name: dict[str, list[int]] = {}
    for index, item in enumerate(items):
        if item.definition is not None:
            name = item.definition.name
            by_name.setdefault(name, []).append(index)
            binned = BIN.match(name)
            if binned:
                # an instance names a binned model without its ".n"
                by_name.setdefault(binned.group(1), []).append(index)
    missing = [name for name in wanted if name not in by_name]
    kept: set[int] = set()
    queue = [name for name in wanted if name in by_name]
    seen = set(queue)
    while queue:
        for index in by_name[queue.pop()]:
            if index in kept:
                continue
            kept.add(index)
            for word in items[index].definition.mentions:
                if word in by_name and word not in seen:
                    seen.add(word)
                    queue.append(word)
    return missing, kept


def _section_body(models_lib: Path, items: list[_Item], kept: set[int], blocks: dict[str, str]) -> list[str]:
    """A section's lines: the library's own statements as they are, and for each of its
    .include lines, a call of the block that holds what the devices need of that file and
    of the files it includes. Blocks are named by a hash of their text, so that sections
    which include the same files share one block."""
    body: list[str] = []
    run: list[str] = []
    source = None

    def close():
        if run:
            text = "\n".join(run)
            name = "c_" + hashlib.sha256(text.encode("utf-8", "surrogateescape")).hexdigest()[:16]
            blocks[name] = text
            body.append(f'.lib "{BLOCKS}" {name}')
        elif source is not None:
            body.append("* (nothing the devices need)")
        run.clear()

    for index, item in enumerate(items):
        if item.include is not None:
            close()
            body.append(f"* {item.include}")
            source = item.source
        elif item.source == models_lib:
            close()
            source = None
            if item.definition is None or index in kept:
                body.extend(item.lines)
        elif item.definition is None or index in kept:
            if item.source != source or not run:
                run.append(f"* from {item.source}")
                source = item.source
            run.extend(item.lines)
    close()
    return body


# bins of the lengths used

def _used_lengths(lengths: Mapping[str, Iterable[float]], wanted: list[str]) -> dict[str, tuple[float, ...]]:
    """The lengths of each device, sorted, after checking that each is a named device with positive lengths."""
    if isinstance(lengths, (str, bytes)) or not isinstance(lengths, Mapping):
        raise TrimError(f"lengths must map devices to channel lengths, not {lengths!r}")
    if not lengths:
        raise TrimError("lengths name no device: give None to keep every bin")
    used: dict[str, set[float]] = {}
    for name, values in lengths.items():
        device = str(name).strip().lower()
        if device not in wanted:
            raise TrimError(f"channel lengths given for {device}, which is not among the devices "
                            f"{', '.join(wanted)}")
        if isinstance(values, (str, bytes)) or not isinstance(values, Iterable):
            raise TrimError(f"the channel lengths of {device} are not a set of numbers: {values!r}")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise TrimError(f"a channel length of {device} is not a positive number: {value!r}")
            used.setdefault(device, set()).add(float(value))
        if device not in used:
            raise TrimError(f"no channel length given for {device}")
    return {device: tuple(sorted(used[device])) for device in sorted(used)}


def _section_scale(models_lib: Path, section: str, items: list[_Item]) -> float:
    """The scale that the section's .option lines set, 1 where none does, as in ngspice."""
    found = set()
    for item in items:
        if item.definition is not None or not item.lines or item.lines[0].split()[0].lower() not in OPTIONS:
            continue
        code = " ".join(line.strip().lstrip("+") for line in item.lines if not _is_comment(line))
        for word in EQUALS.sub("=", code).split():
            key, _, value = word.partition("=")
            if key.lower() == "scale":
                scale = _number(value)
                if scale is None or not math.isfinite(scale) or scale <= 0:
                    raise TrimError(f"section {section} of {models_lib}: {item.source} sets a scale that is not "
                                    f"a positive number: {word}")
                found.add(scale)
    if len(found) > 1:
        raise TrimError(f"section {section} of {models_lib} sets scale to each of "
                        f"{', '.join(f'{scale:g}' for scale in sorted(found))}")
    return found.pop() if found else 1.0


def _bounds(statement: _Statement, where: str) -> tuple[float, float] | None:
    """lmin and lmax of a .model card in meters, or None where it gives neither."""
    try:
        return _card_bounds(tuple(statement.code))
    except TrimError as error:
        raise TrimError(f"{where} {error}") from None


@lru_cache(maxsize=None)
def _card_bounds(code: tuple[str, ...]) -> tuple[float, float] | None:
    # the cards of a file recur in every section that includes it
    text = " ".join(re.split(r";|\s\$", line.strip().lstrip("+"), maxsplit=1)[0] for line in code)
    found: dict[str, float] = {}
    for word in EQUALS.sub("=", re.sub(r"[(),]", " ", text)).split()[3:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or key not in ("lmin", "lmax"):
            continue
        if key in found:
            raise TrimError(f"gives {key} twice")
        number = _number(value)
        if number is None or not math.isfinite(number) or number < 0:
            raise TrimError(f"gives {key} as {value!r}, which is not a number of meters")
        found[key] = number
    if not found:
        return None
    if len(found) == 1:
        raise TrimError(f"gives {next(iter(found))} but not {'lmax' if 'lmin' in found else 'lmin'}")
    if found["lmin"] >= found["lmax"]:
        raise TrimError(f"gives lmin {found['lmin']:g} not below lmax {found['lmax']:g}")
    return found["lmin"], found["lmax"]


def _holds(bounds: tuple[float, float], meters: float) -> bool:
    lmin, lmax = bounds
    return lmin - EDGE < meters < lmax + EDGE


def _near(bounds: tuple[float, float], meters: float) -> bool:
    lmin, lmax = bounds
    return lmin - max(MARGIN * lmin, EDGE) <= meters <= lmax + max(MARGIN * lmax, EDGE)


def _keep_bins(models_lib: Path, section: str, items: list[_Item], kept: set[int],
               lengths: dict[str, tuple[float, ...]]) -> set[int]:
    """kept without the binned cards of the devices in lengths that are near none of their lengths; the .subckt
    of such a device loses those lines. Fails where a used length lies in no bin of a model of the device."""
    scale = _section_scale(models_lib, section, items)
    held: dict[tuple[str, str], set[float]] = {}   # (device, model without ".n") -> the lengths its bins hold

    def keeps(device: str, model: str, statement: _Statement, source: Path) -> bool:
        bounds = _bounds(statement, f"section {section}: {source}: .model {model} of {device}")
        if bounds is None:
            return True
        holds = held.setdefault((device, BIN.match(model).group(1)), set())
        holds.update(length for length in lengths[device] if _holds(bounds, length * scale))
        return any(_near(bounds, length * scale) for length in lengths[device])

    trimmed = set()
    for index in sorted(kept):
        item = items[index]
        name = item.definition.name
        binned = BIN.match(name)
        if item.definition.kind == "model" and binned and binned.group(1) in lengths:
            if not keeps(binned.group(1), name, _statements(item.lines)[0], item.source):
                continue
        elif item.definition.kind == "subckt" and name in lengths:
            dropped = set()
            for statement in _statements(item.lines):
                words = statement.code[0].split()
                if statement.keyword == ".model" and len(words) > 1 and BIN.match(words[1].lower()) \
                        and not keeps(name, words[1].lower(), statement, item.source):
                    dropped.update(range(statement.start, statement.end))
            item.lines = [line for number, line in enumerate(item.lines) if number not in dropped]
        trimmed.add(index)

    for (device, model), holds in held.items():
        for length in lengths[device]:
            if length not in holds:
                raise TrimError(f"section {section} of {models_lib}: {device} is used at channel length "
                                f"{length!r} ({length * scale:g} m at scale {scale:g}), which no bin of {model} "
                                f"holds")
    return trimmed


def _write(folder: Path, pattern: str, text: str) -> Path:
    """A file of folder named by pattern and a hash of text, written atomically unless it holds text already."""
    data = text.encode("utf-8", "surrogateescape")
    path = folder / pattern.format(hashlib.sha256(data).hexdigest()[:16])
    try:
        if path.read_bytes() == data:
            return path
    except FileNotFoundError:
        pass
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "wb") as file:
            file.write(data)
        os.chmod(temp, 0o644)   # mkstemp makes the file private to its owner
        os.replace(temp, path)
    except BaseException:
        try:
            os.unlink(temp)
        except FileNotFoundError:
            pass
        raise
    return path
