"""One path deck in ngspice, reduced or full: threshold crossings of every path net after the launch edge."""

from dataclasses import dataclass

from ..spice.session import PROMPT, VALUE, SpiceError, parse_values, stepping_of
from .deck import HELD, Deck
from .model import PathError


@dataclass
class Crossing:
    net: str
    edge: str
    arrival: float  # from the launch clock's threshold crossing at the register's CLK pin
    slew: float


@dataclass
class DeckResult:
    path: str
    crossings: list[Crossing]  # the launch register's Q first, the capture pin last
    side_move: float  # largest excursion of a side input from its held value, as a fraction of the supply
    side_net: str | None
    devices: int
    cpu_seconds: float  # ngspice's CPU time for the deck; 0 where it came from the cache
    cached: bool = False  # whether the printed values came from the cache, so that no CPU time was spent
    kind: str = "reduced"
    stepping: tuple[str, ...] = ()  # the operating point's stepping as ngspice named it, empty for none


# the first and the last crossing of an edge are one crossing when they are this close, the two being
# interpolated from the same points
SAME_CROSSING = 1e-15


class DeckError(PathError):
    """A deck that ran but whose circuit did not do what the assignment says."""


class DeckGlitch(DeckError):
    """A deck whose side input or path net glitches, so that it does not time the path's own event."""


def commands(deck: Deck, header, vdd: float, max_step: float) -> tuple[list[str], list[str]]:
    """The control commands of one transient and its measurements, and the keys they print."""
    launch = deck.launch_time
    step = max(0.5e-12, min(deck.ramp / 20, 5e-12))
    lines = ["delete all", f"tran {step:.6g} {deck.stop * 1.001 + 1e-12:.9g} 0 {max_step:.6g}"]
    keys = ["tclk"]
    lines.append(f"meas tran tclk when v(clk_launch)={header.input_threshold('rise') * vdd:.6g} rise=1")

    for index, (net, edge) in enumerate(deck.measured):
        node = deck.nodes[net]
        lower, upper = (fraction * vdd for fraction in header.slew_thresholds(edge))
        first, second = (lower, upper) if edge == "rise" else (upper, lower)
        lines += [
            f"meas tran t{index} when v({node})={header.output_threshold(edge) * vdd:.6g} {edge}=1 td={launch:.9g}",
            f"meas tran s{index} trig v({node}) val={first:.6g} td={launch:.9g} {edge}=1 "
            f"targ v({node}) val={second:.6g} td={launch:.9g} {edge}=1",
            f"meas tran b{index} find v({node}) at={launch:.9g}",
            f"meas tran e{index} find v({node}) at={deck.stop:.9g}",
            # the last crossing of the same edge, which is the first unless the net crossed back and again
            f"meas tran z{index} when v({node})={header.output_threshold(edge) * vdd:.6g} {edge}=LAST "
            f"td={launch:.9g}",
            f"let r{index} = z{index} - t{index}",
        ]
        keys += [f"t{index}", f"s{index}", f"b{index}", f"e{index}", f"r{index}"]
    for index, name in enumerate(sorted(deck.held)):
        lines.append(f"meas tran h{index} find v({deck.held_nodes[name]}) at={launch:.9g}")
        keys.append(f"h{index}")
    for index, (net, _) in enumerate(deck.side_nets):
        node = deck.nodes[net]
        lines += [f"meas tran u{index} max v({node}) from={launch:.9g} to={deck.stop:.9g}",
                  f"meas tran l{index} min v({node}) from={launch:.9g} to={deck.stop:.9g}"]
        keys += [f"u{index}", f"l{index}"]
    lines += [f"echo ixcor {key} = $&{key}" for key in keys]
    lines.append("destroy all")
    return lines, keys


def evaluate(deck: Deck, values: dict[str, float], header, vdd: float, cpu_seconds: float,
             cached: bool = False, stepping: tuple[str, ...] = ()) -> DeckResult:
    """Crossings from printed values, after every register and path net is checked."""
    check_registers(deck, values, vdd)

    crossings = []
    for index, (net, edge) in enumerate(deck.measured):
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        if abs(values[f"b{index}"] - start) > HELD * vdd or abs(values[f"e{index}"] - end) > HELD * vdd:
            raise DeckError(f"{deck.path.name}: net {net} does not {edge} from rail to rail: "
                            f"{values[f'b{index}']:.3g} V at the launch edge, {values[f'e{index}']:.3g} V at the end")
        later = values[f"r{index}"]
        if later < 0:
            raise DeckError(f"{deck.path.name}: net {net}'s last {edge} comes {-later * 1e12:.3g} ps before its first")
        if later > SAME_CROSSING:
            raise DeckGlitch(f"{deck.path.name}: net {net} crosses its threshold back and makes its {edge} again "
                             f"{later * 1e12:.3g} ps after its first, so its first crossing would time a glitch")
        arrival = values[f"t{index}"] - values["tclk"]
        if not index and arrival <= 0:
            raise DeckError(f"{deck.path.name}: net {net} crosses before the launch clock")
        if index and arrival <= crossings[-1].arrival:
            raise DeckError(f"{deck.path.name}: net {net} crosses before the net that drives it")
        crossings.append(Crossing(net, edge, arrival, values[f"s{index}"] / header.slew_derate_from_library))

    side_move, side_net = 0.0, None
    for index, (net, value) in enumerate(deck.side_nets):
        level = vdd if value else 0.0
        move = max(abs(values[f"u{index}"] - level), abs(values[f"l{index}"] - level)) / vdd
        if move > HELD:
            raise DeckGlitch(f"{deck.path.name}: side input {net} moves {move * 100:.1f}% of the supply from its "
                            f"held value after the launch edge, more than {HELD * 100:g}%")
        if move > side_move:
            side_move, side_net = move, net
    return DeckResult(deck.path.name, crossings, side_move, side_net, deck.devices, cpu_seconds, cached, deck.kind,
                      tuple(stepping))


def check_registers(deck: Deck, values: dict[str, float], vdd: float) -> None:
    """Every register's Q at the launch edge at the state the deck set it to, the launch register's before the
    launch."""
    state = deck.measured[0][1] != "rise"
    if abs(values["b0"] - (vdd if state else 0.0)) > HELD * vdd:
        raise DeckError(f"{deck.path.name}: launch register {deck.path.launch} is at {values['b0']:.3g} V at the "
                        f"launch edge, not at its state {int(state)}")
    for index, name in enumerate(sorted(deck.held)):
        level = vdd if deck.held[name] else 0.0
        if abs(values[f"h{index}"] - level) > HELD * vdd:
            raise DeckError(f"{deck.path.name}: held register {name} is at {values[f'h{index}']:.3g} V at the launch "
                            f"edge, not at its state {int(deck.held[name])}")


def check_registers_of_failed_run(deck: Deck, text: str, vdd: float) -> None:
    """The registers of a batch whose transient ran clean but whose measurements failed, from the values it did
    print. A register that starts away from its state leaves the path's nets still, so that their crossings
    are not found, and it is named rather than the measurement."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if PROMPT.match(line)]
    transient = [index for index in starts if PROMPT.sub("", lines[index]).startswith("tran ")]
    if len(transient) != 1:
        return
    end = min([index for index in starts if index > transient[0]], default=len(lines))
    try:
        parse_values("\n".join(lines[transient[0] + 1:end]), [], accept_stepping=True)
    except SpiceError:
        return

    printed = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    keys = ["b0"] + [f"h{index}" for index in range(len(deck.held))]
    if all(key in printed for key in keys):
        check_registers(deck, printed, vdd)


def run_deck(deck: Deck, runner, header, vdd: float, max_step: float) -> DeckResult:
    """The deck's result; its operating point may come from ngspice's gmin or source stepping, which the
    result names, and ngspice's own lines on it stay in the session log."""
    lines, keys = commands(deck, header, vdd, max_step)
    before = runner.session.cpu_seconds() if runner.session else 0.0
    try:
        values = runner.run(lines, keys, accept_stepping=True)
        stepping = stepping_of(runner.output)
    except SpiceError as error:
        if runner.output is not None:
            check_registers_of_failed_run(deck, runner.output, vdd)
        raise DeckError(f"{deck.path.name}: {error}") from None
    after = runner.session.cpu_seconds() if runner.session else 0.0
    return evaluate(deck, values, header, vdd, after - before, cached=runner.simulated == 0, stepping=stepping)
