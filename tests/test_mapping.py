"""Yosys maps a small design of our own with every Liberty file written."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DESIGN = Path(__file__).parent / "cases" / "accumulate.v"

# ABC's classic mapper; the default script's &nf aborts on a library with no buffer (see signoff/pending)
CLASSIC = "-script +strash;dretime;map"


def map_design(lib: Path, folder: Path, abc_options: str) -> str:
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    log = folder / "map.log"
    script = folder / "map.ys"
    script.write_text(
        f"read_verilog {DESIGN}\n"
        "synth -top accumulate -flatten\n"
        f"dfflibmap -liberty {lib}\n"
        f"abc -liberty {lib} {abc_options}\n"
        "opt_clean\n"
        f"tee -o {folder / 'stat.txt'} stat -liberty {lib}\n")
    done = subprocess.run(["yosys", "-q", "-s", str(script), "-l", str(log)], capture_output=True, text=True,
                          cwd=folder, env=dict(os.environ, TMPDIR="/tmp"))
    assert done.returncode == 0, done.stderr[-3000:] + (log.read_text()[-3000:] if log.exists() else "")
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
    assert cells.get("sky130_fd_sc_hd__dfxtp_1") == 5, f"{lib}: the five registers are not dfxtp_1: {cells}"


def test_every_lib_maps_the_design(built_libs, tmp_path):
    for lib in built_libs:
        check_mapping(lib, tmp_path, CLASSIC)


@pytest.mark.xfail(strict=True, reason="listed miss ixcor:mapping:abc-default: &nf aborts without a buffer cell")
def test_every_lib_maps_with_the_default_abc_script(built_libs, tmp_path):
    for lib in built_libs:
        check_mapping(lib, tmp_path, "")


def test_statistics_parse():
    stat = ("       42   302.79 cells\n        3   15.014   sky130_fd_sc_hd__a21oi_1\n"
            "        5  100.096   sky130_fd_sc_hd__dfxtp_1\n        2   $_AND_\n")
    assert mapped_cells(stat) == {"sky130_fd_sc_hd__a21oi_1": 3, "sky130_fd_sc_hd__dfxtp_1": 5, "$_AND_": 2}
    with pytest.raises(AssertionError):
        mapped_cells("Printing statistics.\n")
