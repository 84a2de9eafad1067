"""The path set, and Yosys's one mapping of the datapath to it."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .model import PathError

PROJECT = Path(__file__).resolve().parents[3]
SCRIPT = PROJECT / "tcl" / "map.tcl"

# a hang guard only: the datapath maps in a few seconds
YOSYS_TIMEOUT = 600


def path_set(mapping: list[str], registers: list[str], corners: list[str],
             left_out: dict[tuple[str, str], float]) -> list[str]:
    """The mapping-set cells that the written library holds at every path corner.

    The datapath cannot be mapped without both registers, so a register left out at a path corner
    stops the run with one line."""
    for corner in corners:
        for register in registers:
            if (register, corner) in left_out:
                raise PathError(f"{register} is left out at {corner} (median {left_out[(register, corner)]:.2f}% "
                                f"from the shipped tables), so the datapath cannot be mapped for path correlation "
                                f"there")
    missing = [register for register in registers if register not in mapping]
    if missing:
        raise PathError(f"the mapping set lacks the register {missing[0]}")
    return [cell for cell in mapping if not any((cell, corner) in left_out for corner in corners)]


def map_datapath(design: Path, top: str, liberty: Path, cells: list[str], folder: Path) -> tuple[Path, Path]:
    """Yosys's Verilog and JSON netlists of the design, mapped to cells alone."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise PathError("yosys is not on PATH")
    # Yosys runs in the folder, so every path it is given is absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "map.log"
    env = dict(os.environ, IXCOR_DESIGN=str(Path(design).resolve()), IXCOR_TOP=top,
               IXCOR_LIBERTY=str(Path(liberty).resolve()), IXCOR_CELLS=",".join(cells),
               IXCOR_OUT=str(folder.resolve()))
    try:
        done = subprocess.run([yosys, "-q", "-l", str(log), "-c", str(SCRIPT)], capture_output=True, text=True,
                              cwd=folder, env=env, timeout=YOSYS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PathError(f"yosys did not map {design} within {YOSYS_TIMEOUT} s (log {log})") from None
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip() or "no message").splitlines()[-1]
        raise PathError(f"yosys failed to map {design}: {last} (log {log})")

    verilog, netlist = folder / "netlist.v", folder / "netlist.json"
    for path in (verilog, netlist, folder / "stat.txt"):
        if not path.is_file():
            raise PathError(f"yosys wrote no {path.name} (log {log})")
    used = mapped_cells((folder / "stat.txt").read_text())
    outside = sorted(set(used) - set(cells))
    if outside:
        raise PathError(f"yosys mapped {design} to cells outside the path set: {', '.join(outside)}")
    return verilog, netlist


def mapped_cells(stat: str) -> dict[str, int]:
    """Cell counts from Yosys's stat, every cell a kit cell."""
    cells = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(?:\S+\s+)?(\S+)\s*$", stat, re.MULTILINE)
             if name.startswith(("sky130_", "$"))}
    if not cells:
        raise PathError(f"no cell counts in Yosys's statistics:\n{stat}")
    internal = sorted(name for name in cells if name.startswith("$"))
    if internal:
        raise PathError(f"yosys left unmapped cells: {', '.join(internal)}")
    return cells
