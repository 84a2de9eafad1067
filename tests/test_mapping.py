"""Yosys maps a small design of our own with every Liberty file written."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

CASES = Path(__file__).parent / "cases"
REGISTERS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_2"]
# (file, top): the registered design, and its logic alone for a library with no register
SEQUENTIAL = (CASES / "accumulate.v", "accumulate")
COMBINATIONAL = (CASES / "add_parity.v", "add_parity")

# seconds
TIMEOUT = 600


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def registers(lib: Path) -> list[str]:
    """Cells of a Liberty file that hold an ff group."""
    text = lib.read_text()
    starts = [(match.start(), match.group(1)) for match in re.finditer(r'^\s*cell \("([^"]+)"\)', text, re.MULTILINE)]
    ends = [start for start, _ in starts[1:]] + [len(text)]
    return [name for (start, name), end in zip(starts, ends) if re.search(r"^\s*ff \(", text[start:end], re.MULTILINE)]


def run_map(lib: Path, folder: Path, abc_options: str) -> tuple[subprocess.CompletedProcess, str]:
    """Yosys's run and log, failed or not."""
    yosys = tool("yosys")
    design, top = SEQUENTIAL if registers(lib) else COMBINATIONAL
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "map.log"
    script = folder / "map.ys"
    script.write_text(
        f"read_verilog {design}\n"
        f"synth -top {top} -flatten\n"
        f"dfflibmap -liberty {lib}\n"
        f"abc -liberty {lib} {abc_options}\n"
        "opt_clean\n"
        f"tee -o {folder / 'stat.txt'} stat -liberty {lib}\n")
    done = subprocess.run([yosys, "-q", "-s", str(script), "-l", str(log)], capture_output=True, text=True,
                          cwd=folder, env=dict(os.environ, TMPDIR="/tmp"), timeout=TIMEOUT)
    return done, log.read_text() if log.exists() else ""


def map_design(lib: Path, folder: Path, abc_options: str) -> str:
    done, log = run_map(lib, folder, abc_options)
    assert done.returncode == 0, done.stderr[-3000:] + log[-3000:]
    return (folder / "stat.txt").read_text()


def mapped_cells(stat: str) -> dict[str, int]:
    cells = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(?:\S+\s+)?(\S+)\s*$", stat, re.MULTILINE)
             if name.startswith(("sky130_", "$"))}
    if not cells:
        raise AssertionError(f"no cell counts in the statistics:\n{stat}")
    return cells


def check_mapping(lib: Path, folder: Path, abc_options: str):
    cells = mapped_cells(map_design(lib, folder, abc_options))
    internal = [name for name in cells if name.startswith("$")]
    assert not internal, f"{lib}: Yosys left unmapped cells {internal}"
    held = registers(lib)
    # dfflibmap takes the plain register where there is one
    wanted = "sky130_fd_sc_hd__dfxtp_1" if "sky130_fd_sc_hd__dfxtp_1" in held else held[0] if held else None
    if wanted:
        assert cells.get(wanted) == 5, f"{lib}: the five registers are not {wanted}: {cells}"
    else:
        assert cells, f"{lib}: no cell mapped"


def test_registers_found_by_their_ff_group(tmp_path):
    lib = tmp_path / "two.lib"
    lib.write_text('library ("x") {\n  cell ("inv") {\n    area : 1;\n  }\n'
                   '  cell ("flop") {\n    ff ("IQ", "IQ_N") {\n    }\n  }\n}\n')
    assert registers(lib) == ["flop"]


# every library holds buf_1, which the default script's &nf needs
def test_every_committed_lib_maps_the_design(committed_libs, tmp_path):
    left_out = tomllib.loads((ROOT / "configs" / "left_out.toml").read_text())
    for lib in committed_libs:
        # the register finder must see each register the library holds, or the design would shrink unseen
        corner = lib.stem.removeprefix("ixcor_")
        expected = [name for name in REGISTERS if name not in left_out.get(corner, {})]
        assert registers(lib) == expected, f"{lib}: registers found {registers(lib)}, expected {expected}"
        check_mapping(lib, tmp_path / lib.stem, "")


def test_every_sample_lib_maps_the_design(built_libs, tmp_path):
    for lib in built_libs:
        check_mapping(lib, tmp_path / lib.stem, "")


def test_statistics_parse():
    stat = ("       42   302.79 cells\n        3   15.014   sky130_fd_sc_hd__a21oi_1\n"
            "        5  100.096   sky130_fd_sc_hd__dfxtp_1\n        2   $_AND_\n")
    assert mapped_cells(stat) == {"sky130_fd_sc_hd__a21oi_1": 3, "sky130_fd_sc_hd__dfxtp_1": 5, "$_AND_": 2}
    with pytest.raises(AssertionError):
        mapped_cells("Printing statistics.\n")
