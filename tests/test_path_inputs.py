"""The SDC's ramps and load, the pin capacitances of a Liberty file, and the registers a deck can set."""

from types import SimpleNamespace

import pytest

from conftest import BUILD, ROOT
from ixcor.kit import Kit
from ixcor.path.correlate import pin_capacitances, sdc_timing
from ixcor.path.model import PathError
from ixcor.path.run import check_registers, subckt_of

NS_PF = SimpleNamespace(time_unit=1e-9, capacitive_load_unit=1e-12)
SDC = """create_clock -name clk -period 6.7 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.2 [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]
"""


def test_sdc_ramps_and_load_in_the_liberty_units(tmp_path):
    sdc = tmp_path / "a.sdc"
    sdc.write_text(SDC)
    clock, data, load = sdc_timing(sdc, NS_PF)
    assert (clock, data, load) == pytest.approx((0.1e-9, 0.2e-9, 5e-15), rel=1e-12, abs=0)
    # a library in ps and fF makes the same numbers a thousand times smaller
    clock, data, load = sdc_timing(sdc, SimpleNamespace(time_unit=1e-12, capacitive_load_unit=1e-15))
    assert (clock, data, load) == pytest.approx((0.1e-12, 0.2e-12, 5e-18), rel=1e-12, abs=0)


def test_committed_sdc_gives_the_decks_ramps():
    header = SimpleNamespace(time_unit=Kit()._header("tt_025C_1v80").time_unit,
                             capacitive_load_unit=Kit()._header("tt_025C_1v80").capacitive_load_unit)
    assert sdc_timing(ROOT / "designs" / "mac.sdc", header) == pytest.approx((0.1e-9, 0.1e-9, 5e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("text, message", [
    (SDC.replace("set_load 0.005 [all_outputs]\n", ""), "0 set_load lines"),
    (SDC + "set_load 0.002 [get_ports acc*]\n", "2 set_load lines"),
    (SDC.replace("set_clock_transition 0.1", "set_clock_transition fast"), "is not a number"),
])
def test_garbled_sdc_fails(tmp_path, text, message):
    sdc = tmp_path / "a.sdc"
    sdc.write_text(text)
    with pytest.raises(PathError, match=message):
        sdc_timing(sdc, NS_PF)


def test_pin_capacitances_of_the_committed_library():
    caps = pin_capacitances(ROOT / "lib" / "ixcor_tt_025C_1v80.lib")
    inv = caps["sky130_fd_sc_hd__inv_1"]
    assert list(inv) == ["A"] and 1e-15 < inv["A"] < 5e-15
    assert set(caps["sky130_fd_sc_hd__dfrtp_2"]) == {"CLK", "D", "RESET_B"}


def test_pin_without_capacitance_fails(tmp_path):
    text = (ROOT / "lib" / "ixcor_tt_025C_1v80.lib").read_text()
    start = text.index('cell ("sky130_fd_sc_hd__inv_1")')
    at = text.index("capacitance :", text.index('pin ("A")', start))
    lib = tmp_path / "broken.lib"
    lib.write_text(text[:at] + "rise_capacitance_unused" + text[at + len("capacitance"):])
    with pytest.raises(PathError, match="pin A of sky130_fd_sc_hd__inv_1 has no capacitance"):
        pin_capacitances(lib)


@pytest.fixture(scope="module")
def registers():
    kit = Kit()
    cells = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__inv_1"]
    netlists = {cell: BUILD / "extracted" / f"{cell}.spice" for cell in cells[:2]}
    for path in netlists.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing: run `make extract` first")
    views = {cell: kit.cell_view(cell, "tt_025C_1v80") for cell in cells}
    subckts = {cell: subckt_of(netlists[cell]) if cell in netlists else kit.subckt(cell) for cell in cells}
    return SimpleNamespace(kit=kit, views=views, subckts=subckts, netlists=netlists)


def test_extracted_registers_can_be_set(registers):
    check_registers(registers.views, registers.subckts, registers.netlists)


def test_register_from_the_plain_netlist_fails(registers):
    cell = "sky130_fd_sc_hd__dfxtp_1"
    netlists = {name: path for name, path in registers.netlists.items() if name != cell}
    with pytest.raises(PathError, match=f"{cell} is a register without its extracted netlist"):
        check_registers(registers.views, registers.subckts | {cell: registers.kit.subckt(cell)}, netlists)


def test_register_netlist_without_a_storage_node_fails(registers):
    cell = "sky130_fd_sc_hd__dfrtp_2"
    ports, text = registers.subckts[cell]
    renamed = text.replace("a_1108_47#", "a_1108_48#")
    with pytest.raises(PathError, match="has no storage node a_1108_47#"):
        check_registers(registers.views, registers.subckts | {cell: (ports, renamed)}, registers.netlists)


def test_register_of_unknown_storage_fails(registers):
    views = registers.views | {"sky130_fd_sc_hd__dfxtp_2": registers.kit.cell_view("sky130_fd_sc_hd__dfxtp_2",
                                                                                  "tt_025C_1v80")}
    with pytest.raises(PathError, match="sky130_fd_sc_hd__dfxtp_2 is a register whose storage nodes are not known"):
        check_registers(views, registers.subckts, registers.netlists)
