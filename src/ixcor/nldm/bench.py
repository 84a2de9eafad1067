"""Transients on a bench of parallel cell copies, measured with the library's thresholds.

One transient drives every copy from the same input sources and gives each copy its
own load, so one run measures a whole row of a table. Before each measured edge the
output must sit at the opposite rail, and by the end of its window at the new one.
"""

from dataclasses import dataclass

from ..spice.deck import output_node, node, pwl
from ..spice.session import SpiceError

# settled within 1% of a rail, because at 10% a window cut to half passed a 9% delay error
SETTLED = 0.01


@dataclass
class Event:
    pin: str
    pin_edge: str
    output: str
    output_edge: str
    start: float
    end: float


@dataclass
class Result:
    delay: list[float]
    slew: list[float]


def other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


class Unsettled(SpiceError):
    """An output that is not within SETTLED of its rail before an edge or at the end of its window."""


def check_clean(event: Event, slot: int, before: float, after: float, vdd: float) -> None:
    """The output must start settled at one rail and end settled at the other."""
    start_level, end_level = (0.0, vdd) if event.output_edge == "rise" else (vdd, 0.0)
    if abs(before - start_level) > SETTLED * vdd or abs(after - end_level) > SETTLED * vdd:
        raise Unsettled(
            f"{event.output} of copy {slot} does not {event.output_edge} cleanly on {event.pin} "
            f"{event.pin_edge}: {before:.3g} V before, {after:.3g} V at the window's end")


class Bench:
    """Benches of 1, 2, 4 and 8 copies, one runner each, since CPU grows with the copies simulated."""

    def __init__(self, runners: dict, header, vdd: float, outputs: list[str], idle_load: float, max_step: float):
        self.runners = dict(sorted(runners.items()))
        self.outputs = outputs
        self.header = header
        self.vdd = vdd
        self.idle_load = idle_load
        self.max_step = max_step

    @property
    def slots(self) -> int:
        return max(self.runners)

    def copies(self, count: int) -> int:
        """The smallest bench that holds count loads."""
        if not 0 < count <= self.slots:
            raise ValueError(f"{count} loads for benches of at most {self.slots} copies")
        return min(size for size in self.runners if size >= count)

    @property
    def simulated(self) -> int:
        return sum(runner.simulated for runner in self.runners.values())

    @property
    def cached(self) -> int:
        return sum(runner.cached for runner in self.runners.values())

    def cpu_seconds(self) -> float:
        return sum(runner.session.cpu_seconds() for runner in self.runners.values() if runner.session)

    def close(self) -> None:
        for runner in self.runners.values():
            runner.close()

    def transient(self, waveforms: dict[str, tuple[bool, list[tuple[float, bool]], float]],
                  loads: list[float], events: list[Event], stop: float,
                  charge_pins: list[tuple[str, float, float]] = (),
                  max_step: float | None = None) -> tuple[list[Result], dict[str, float]]:
        """Run one transient and return a Result per event, one entry per load.

        waveforms maps each input pin to (initial level, [(ramp start, new level)], full-swing time),
        where the time may be a (rise, fall) pair.
        Outputs that no event measures carry idle_load, and padding copies repeat the last load.
        charge_pins lists (pin, from, to) windows over which the pin's source charge is integrated;
        the charges returned are per copy.
        max_step, where given, replaces the largest time step.
        """
        copies = self.copies(len(loads))
        runner = self.runners[copies]
        slot_loads = list(loads) + [loads[-1]] * (copies - len(loads))
        measured = {event.output for event in events} or set(self.outputs)
        vdd = self.vdd

        saved = [f"v({node(pin)})" for pin in sorted(waveforms)]
        saved += [f"v({output_node(event.output, slot)})" for event in events for slot in range(len(loads))]
        saved += [f"i(v{node(pin)})" for pin, _, _ in charge_pins]
        commands = ["delete all", "save " + " ".join(dict.fromkeys(saved))]
        for pin, (initial, steps, ramp) in sorted(waveforms.items()):
            source = pwl(vdd if initial else 0.0, [(t, vdd if level else 0.0) for t, level in steps], ramp)
            commands.append(f"alter @v{node(pin)}[pwl] = {source}")
        for slot, load in enumerate(slot_loads):
            for pin in self.outputs:
                value = load if pin in measured else self.idle_load
                commands.append(f"alter c{output_node(pin, slot)} = {value:.9g}")

        shortest = min(min(ramp) if isinstance(ramp, tuple) else ramp for _, _, ramp in waveforms.values())
        step = max(0.5e-12, min(shortest / 20, 5e-12))
        longest = self.max_step if max_step is None else max_step
        step = min(step, longest)
        commands.append(f"tran {step:.6g} {stop * 1.001 + 1e-12:.9g} 0 {longest:.6g}")

        keys = []
        for index, event in enumerate(events):
            vin = self.header.input_threshold(event.pin_edge) * vdd
            vout = self.header.output_threshold(event.output_edge) * vdd
            lower, upper = (fraction * vdd for fraction in self.header.slew_thresholds(event.output_edge))
            first, second = (lower, upper) if event.output_edge == "rise" else (upper, lower)
            delay_after = event.start * 0.999
            for slot in range(len(loads)):
                out = f"v({output_node(event.output, slot)})"
                tag = f"{index}_{slot}"
                commands += [
                    f"meas tran d{tag} trig v({node(event.pin)}) val={vin:.6g} td={delay_after:.9g} "
                    f"{event.pin_edge}=1 targ {out} val={vout:.6g} td={delay_after:.9g} {event.output_edge}=1",
                    f"meas tran s{tag} trig {out} val={first:.6g} td={delay_after:.9g} {event.output_edge}=1 "
                    f"targ {out} val={second:.6g} td={delay_after:.9g} {event.output_edge}=1",
                    f"meas tran b{tag} find {out} at={event.start:.9g}",
                    f"meas tran e{tag} find {out} at={event.end:.9g}",
                ]
                keys += [f"d{tag}", f"s{tag}", f"b{tag}", f"e{tag}"]
        for index, (pin, start, end) in enumerate(charge_pins):
            commands.append(f"meas tran q{index} integ i(v{node(pin)}) from={start:.9g} to={end:.9g}")
            keys.append(f"q{index}")
        commands += [f"echo ixcor {key} = $&{key}" for key in keys]
        commands.append("destroy all")

        values = runner.run(commands, keys)

        results = []
        for index, event in enumerate(events):
            delays, slews = [], []
            for slot in range(len(loads)):
                tag = f"{index}_{slot}"
                check_clean(event, slot, values[f"b{tag}"], values[f"e{tag}"], vdd)
                delays.append(values[f"d{tag}"])
                slews.append(values[f"s{tag}"] / self.header.slew_derate_from_library)
            results.append(Result(delays, slews))
        charges = {f"q{index}": values[f"q{index}"] / copies for index in range(len(charge_pins))}
        return results, charges
