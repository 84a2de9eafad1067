"""The path set from the left-out list, the one-line stop on a left-out register, and the mapping."""

import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT
from ixcor.kit import Kit
from ixcor.path.mapping import map_datapath, mapped_cells, path_set
from ixcor.path.model import PathError

P = "sky130_fd_sc_hd__"
MAPPING = [P + name for name in ("inv_1", "nand2_1", "xor2_1", "and2_1", "dfxtp_1", "dfrtp_2")]
REGISTERS = [P + "dfxtp_1", P + "dfrtp_2"]
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60"]


def test_cell_left_out_at_one_corner_only_leaves_the_path_set():
    cells = path_set(MAPPING, REGISTERS, CORNERS, {(P + "and2_1", "ss_n40C_1v60"): 26.34})
    assert cells == [P + name for name in ("inv_1", "nand2_1", "xor2_1", "dfxtp_1", "dfrtp_2")]


def test_left_out_elsewhere_keeps_the_cell():
    assert path_set(MAPPING, REGISTERS, CORNERS, {(P + "and2_1", "ss_100C_1v60"): 28.02}) == MAPPING


@pytest.mark.parametrize("register, corner", [(P + "dfrtp_2", "ss_n40C_1v60"), (P + "dfxtp_1", "tt_025C_1v80")])
def test_left_out_register_stops_in_one_line(register, corner):
    with pytest.raises(PathError) as raised:
        path_set(MAPPING, REGISTERS, CORNERS, {(register, corner): 10.42})
    message = str(raised.value)
    assert "\n" not in message
    assert register in message and corner in message and "10.42%" in message


def test_command_stops_before_yosys(tmp_path):
    left_out = tmp_path / "left_out.toml"
    left_out.write_text((ROOT / "configs" / "left_out.toml").read_text()
                        + '\n[tt_025C_1v80]\n"sky130_fd_sc_hd__dfrtp_2" = 10.42\n')
    out = tmp_path / "paths"
    done = subprocess.run([sys.executable, "-m", "ixcor.cli", "path", "--left-out", str(left_out), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert "sky130_fd_sc_hd__dfrtp_2 is left out at tt_025C_1v80 (median 10.42%" in lines[0]
    # Yosys never ran
    assert not (out / "map").exists()


def test_stat_with_an_unmapped_cell_fails():
    with pytest.raises(PathError, match=r"\$_DFF_P_"):
        mapped_cells("   12 sky130_fd_sc_hd__nand2_1\n    1 $_DFF_P_\n")


def test_stat_without_cells_fails():
    with pytest.raises(PathError, match="no cell counts"):
        mapped_cells("Chip area for module '\\\\mac': 0\n")


def test_datapath_maps_into_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cells = [P + name for name in ("inv_1", "buf_1", "nand2_1", "nor2_1", "or2_1", "xor2_1", "xnor2_1", "a21oi_1",
                                   "o21ai_0", "dfxtp_1", "dfrtp_2")]
    verilog, netlist = map_datapath(ROOT / "designs" / "mac.v", "mac", Kit().liberty_path("tt_025C_1v80"), cells,
                                    Path("build") / "map")
    assert verilog == tmp_path / "build" / "map" / "netlist.v" and netlist.is_file()


def test_datapath_maps_to_the_path_set_alone(tmp_path):
    kit_lib = Kit().liberty_path("tt_025C_1v80")
    # the path set at the sample corners
    cells = [P + name for name in ("inv_1", "buf_1", "nand2_1", "nor2_1", "or2_1", "xor2_1", "xnor2_1", "a21oi_1",
                                   "o21ai_0", "dfxtp_1", "dfrtp_2")]
    verilog, netlist = map_datapath(ROOT / "designs" / "mac.v", "mac", kit_lib, cells, tmp_path)
    used = mapped_cells((tmp_path / "stat.txt").read_text())
    assert set(used) <= set(cells)
    assert used[P + "dfrtp_2"] == 16 and used[P + "dfxtp_1"] == 24
    assert verilog.is_file() and netlist.is_file()
