"""A persistent ngspice process in pipe mode, so the device models load once per session.

Python sends batches of control commands, each closed by an echoed sentinel, and
reads back the raw text that ngspice printed up to it. Values are printed as
`ixcor <key> = <value>` lines, and anything missing, garbled or reported as an
error fails the batch.
"""

import os
import re
import subprocess
import threading
from pathlib import Path

VALUE = re.compile(r"^ixcor (\S+) = (\S+)\s*$")
PROMPT = re.compile(r"^ngspice \d+ -> ")
TROUBLE = re.compile(
    r"error|fail|timestep too small|singular|aborted|not found|no such|cannot|can't|unknown",
    re.IGNORECASE)


# ngspice otherwise loads BSIM4 devices on OpenMP threads on every core, whatever OMP_NUM_THREADS says
ONE_THREAD = "set num_threads=1"

class SpiceError(RuntimeError):
    """An ngspice run that did not give every expected value."""


def parse_values(text: str, keys: list[str]) -> dict[str, float]:
    """Every expected key as a float, from the raw text of one batch."""
    for line in text.splitlines():
        if PROMPT.match(line):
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
