"""A persistent ngspice process in pipe mode, so the device models load once per session.

Python sends batches of control commands, each closed by an echoed sentinel, and
reads back the raw text that ngspice printed up to it. Values are printed as
`ixcor <key> = <value>` lines, and anything missing, garbled or reported as an
error fails the batch. A batch that accepts stepping reads ngspice's notes on the
operating point's gmin and source stepping line by line, by STEPPING.
"""

import os
import re
import subprocess
import threading
from pathlib import Path

VALUE = re.compile(r"^ixcor (\S+) = (\S+)\s*$")
PROMPT = re.compile(r"^ngspice \d+ -> ")
TROUBLE = re.compile(
    r"error|fail|timestep too small|singular|aborted|not found|no such|cannot|can't|unknown|transient op",
    re.IGNORECASE)

# The operating point's stepping as ngspice 45 prints it, each line copied from a run of a path deck
# (tests/cases/stepping): the line that starts it, the line that says it converged and the one that says it
# failed. ngspice tries its steppings in turn after the direct solution fails, until one converges. No run has
# shown true gmin stepping converge, so its line for that is not known and a run that prints one fails. Source
# stepping in fixed steps (option srcsteps above 1) prints no line when it converges, only when it fails.
STEPPING = {
    "dynamic gmin stepping": ("Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
                              "Warning: Dynamic gmin stepping failed"),
    "true gmin stepping": ("Note: Starting true gmin stepping", None, "Warning: True gmin stepping failed"),
    "spice3 gmin stepping": ("Note: Starting spice3 gmin stepping", "Note: spice3 gmin stepping completed",
                             "Warning: spice3 gmin stepping failed"),
    "source stepping": ("Note: Starting source stepping", "Note: Source stepping completed",
                        "Warning: source stepping failed"),
}
SILENT = {"source stepping"}
STEPPING_LINES = {line for lines in STEPPING.values() for line in lines if line}
STEPPING_WORDS = re.compile(r"stepping|gmin|source step|supplies reduced", re.IGNORECASE)


# ngspice otherwise loads BSIM4 devices on OpenMP threads on every core, whatever OMP_NUM_THREADS says
ONE_THREAD = "set num_threads=1"

class SpiceError(RuntimeError):
    """An ngspice run that did not give every expected value."""


def stepping_of(text: str) -> tuple[str, ...]:
    """The steppings that ngspice started for the operating points of one batch, in order, each by its name in
    STEPPING; empty where every direct solution converged.

    Each stepping must end, as converged or failed, before the next starts, and one that failed must be
    followed by another that converged. A line about stepping that STEPPING does not hold fails.
    """
    started, running, failed = [], None, None
    for line in text.splitlines():
        if PROMPT.match(line):
            continue
        line = line.strip()
        if line not in STEPPING_LINES:
            if STEPPING_WORDS.search(line):
                raise SpiceError(f"ngspice printed a line on stepping that ixcor does not know: {line}")
            continue
        for name, (start, converged, stopped) in STEPPING.items():
            if line == start:
                if running is not None and running not in SILENT:
                    raise SpiceError(f"ngspice started {name} before {running} ended: {line}")
                if running is not None:
                    failed = None
                started.append(name)
                running = name
            elif line in (converged, stopped):
                if running != name:
                    raise SpiceError(f"ngspice ended {name}, which it had not started: {line}")
                running = None
                failed = line if line == stopped else None

    if running is not None and running not in SILENT:
        raise SpiceError(f"ngspice started {running} and printed no end to it")
    if running is None and failed is not None:
        raise SpiceError(f"the operating point did not converge: {failed}")
    return tuple(started)


def parse_values(text: str, keys: list[str], accept_stepping: bool = False) -> dict[str, float]:
    """Every expected key as a float, from the raw text of one batch.

    With accept_stepping, the operating point may come from ngspice's gmin or source stepping, as stepping_of
    reads it. Without it, the lines of a stepping pass only as TROUBLE lets them: one that failed fails the
    batch, one that converged does not.
    """
    known = set()
    if accept_stepping:
        stepping_of(text)
        known = STEPPING_LINES
    for line in text.splitlines():
        if PROMPT.match(line) or line.strip() in known:
            continue
        if TROUBLE.search(line) and not VALUE.match(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")

    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1)] = match.group(2)

    values = {}
    for key in keys:
        if key not in found:
            raise SpiceError(f"ngspice printed no value for {key}")
        try:
            value = float(found[key])
        except ValueError:
            raise SpiceError(f"ngspice printed a value for {key} that is not a number: {found[key]!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise SpiceError(f"ngspice printed a value for {key} that is not finite: {found[key]!r}")
        values[key] = value
    return values


class Session:
    """One ngspice process for one deck, owned by one worker.

    init holds the kit's ngspice init commands, sent before the deck is sourced.
    """

    def __init__(self, deck: Path, folder: Path, init: list[str] = ()):
        self.deck = Path(deck)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log_path = self.folder / (self.deck.stem + ".log")
        self.log = open(self.log_path, "w")
        self.count = 0

        env = dict(os.environ, OMP_NUM_THREADS="1")
        # stdbuf keeps ngspice's output line-buffered on a pipe, or the sentinel never arrives
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p"], cwd=self.folder, env=env, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        self.init = list(init)
        self.startup = self.batch(["set noaskquit", ONE_THREAD, *self.init, f"source {self.deck.resolve()}"])
        for line in self.startup.splitlines():
            if PROMPT.match(line):
                continue
            if re.search(r"error|cannot|can't|not found|unknown", line, re.IGNORECASE):
                self.close()
                raise SpiceError(f"ngspice could not load {self.deck}: {line.strip()} (log {self.log_path})")

        # ngspice only notes a missing mode, so an init line it ignored would pass unseen
        wanted = any(re.match(r"set\s+ngbehavior\s*=", line) for line in self.init)
        if wanted and "No compatibility mode selected" in self.startup:
            self.close()
            raise SpiceError(f"ngspice ignored the init's compatibility mode for {self.deck} (log {self.log_path})")

    def batch(self, commands: list[str]) -> str:
        """Send commands and return everything ngspice printed for them."""
        self.count += 1
        sentinel = f"@@ixcor-end-{self.count}"
        lines = list(commands) + [f"echo {sentinel}"]
        self.log.write("".join(f"> {line}\n" for line in lines))

        # a writer thread keeps a long batch from filling both pipes at once
        writer = threading.Thread(target=self._write, args=(lines,))
        writer.start()
        output = []
        while True:
            line = self.process.stdout.readline()
            if line == "":
                writer.join()
                self.log.flush()
                raise SpiceError(f"ngspice ended before {sentinel} (log {self.log_path})")
            self.log.write(line)
            if line.strip() == sentinel:
                break
            output.append(line)
        writer.join()
        self.log.flush()
        return "".join(output)

    def _write(self, lines):
        try:
            for line in lines:
                self.process.stdin.write(line + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass

    def cpu_seconds(self) -> float:
        """User and system time of the ngspice process so far, from /proc."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()
