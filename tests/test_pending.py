"""The pending list parses, and holds no accuracy gate."""

import tomllib

import pytest

from ixcor.pending import PendingError, gate_rows, read_pending
from conftest import ROOT


def test_committed_list_has_no_gate():
    rows = read_pending(ROOT / "signoff" / "pending")
    assert rows
    assert gate_rows(rows) == []


def test_unbuilt_parts_are_listed():
    keys = {key for key, _ in read_pending(ROOT / "signoff" / "pending")}
    for part in ["unbuilt:constraints:dfrtp_2", "unbuilt:csm:solver",
                 "unbuilt:paths:own-slack", "unbuilt:ci:spef",
                 "unbuilt:faults:swapped-bounds", "unbuilt:faults:transposed-axes",
                 "unbuilt:faults:dropped-miller", "unbuilt:faults:time-step", "unbuilt:later:ccs"]:
        assert part in keys


@pytest.mark.parametrize("row", [
    "sample:reference:ss_100C_1v60/plain  the median is 27%",
    "sample:arcs:sky130_fd_sc_hd__inv_1/ss_100C_1v60/delay/A-Y/fall  3 ps off",
    "unbuilt:paths:gate  five paths",
    "unbuilt:cells:inv_1  the kit median error is 30%",
])
def test_gate_rows_are_found(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    assert len(gate_rows(read_pending(path))) == 1


def test_left_out_cell_is_not_a_gate(tmp_path):
    path = tmp_path / "pending"
    path.write_text("sample:liberty:sky130_fd_sc_hd__dfxtp_1/ss_100C_1v60/present  left out, centre miss 4.1%\n")
    assert gate_rows(read_pending(path)) == []


def test_garbled_or_missing_list_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("no-colon-key  reason\n")
    with pytest.raises(PendingError):
        read_pending(path)
    path.write_text("sample:liberty\n")
    with pytest.raises(PendingError):
        read_pending(path)
    with pytest.raises(PendingError):
        read_pending(tmp_path / "absent")


def left_out_rows(config: str, corners: list[str]) -> set[str]:
    """The pending keys that configs/left_out.toml asks for in one sign-off configuration."""
    data = tomllib.loads((ROOT / "configs" / "left_out.toml").read_text())
    return {f"{config}:liberty:{cell}/{corner}/present"
            for corner, cells in data.items() if corner in corners for cell in cells}


@pytest.mark.parametrize("config", ["sample", "flight"])
def test_left_out_cells_and_their_rows_agree(config):
    corners = [corner["name"] for corner in
               tomllib.loads((ROOT / "signoff" / f"{config}.limits.toml").read_text())["corner"]]
    keys = {key for key, _ in read_pending(ROOT / "signoff" / "pending")
            if key.startswith(f"{config}:liberty:") and key.endswith("/present")}
    wanted = left_out_rows(config, corners)
    assert wanted - keys == set(), "left out with no pending row"
    assert keys - wanted == set(), "a pending row for a cell that is not left out"
