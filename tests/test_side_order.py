"""Side states of a stage slowest first, and the shipped Liberty's timing groups with a when condition."""

from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from ixcor.kit import Kit
from ixcor.path import order
from ixcor.path.correlate import conditional_arcs, shipped_pin_capacitances
from ixcor.path.model import PathError, Stage

CORNER = "tt_025C_1v80"
A21OI = "sky130_fd_sc_hd__a21oi_1"


@pytest.fixture(scope="module")
def characteriser():
    return SimpleNamespace(view=Kit().cell_view(A21OI, CORNER))


def b1_stage() -> Stage:
    """a21oi_1 B1 to Y, an arc without when in the shipped Liberty that three side states sensitise."""
    return Stage("u1", A21OI, "B1", "Y", "rise", "fall", 0.0, 60e-12, 100e-12, 40e-12, 5e-15)


@pytest.mark.parametrize("measured, expected", [([10e-12, 30e-12, 20e-12], [1, 2, 0]),
                                                ([30e-12, 10e-12, 20e-12], [0, 2, 1]),
                                                ([20e-12, 20e-12, 10e-12], [0, 1, 2])])
def test_side_states_come_slowest_first(characteriser, monkeypatch, measured, expected):
    """Unequal delays in both orders, and a tie kept in the arc's own order."""
    arc = order.stage_arc(characteriser, b1_stage())
    assert len(arc.side_states) == 3
    monkeypatch.setattr(order, "delays", lambda _, stage: list(measured))
    assert order.slowest_first(characteriser, b1_stage()) == [dict(arc.side_states[i]) for i in expected]


def test_one_side_state_needs_no_run(characteriser, monkeypatch):
    def refuse(*_):
        raise AssertionError("a single side state was simulated")
    monkeypatch.setattr(order, "delays", refuse)
    stage = Stage("u1", A21OI, "A1", "Y", "rise", "fall", 0.0, 60e-12, 100e-12, 40e-12, 5e-15)
    arc = order.stage_arc(characteriser, stage)
    assert order.slowest_first(characteriser, stage) == [dict(state) for state in arc.side_states]


def test_a_stage_with_no_such_arc_fails(characteriser):
    """B1 to Y of a21oi_1 is negative unate only, so a rising Y from a rising B1 has no arc."""
    stage = Stage("u1", A21OI, "B1", "Y", "rise", "rise", 0.0, 60e-12, 100e-12, 40e-12, 5e-15)
    with pytest.raises(PathError, match="no positive_unate arc from B1 to Y"):
        order.stage_arc(characteriser, stage)


class FakeKit:
    """Cell groups parsed from given text, as Kit.cell_group gives the shipped Liberty's."""

    def __init__(self, cells: dict[str, str]):
        self.cells = cells

    def full_name(self, cell):
        return cell

    def cell_group(self, cell, corner):
        return parse_liberty(self.cells[cell])


CONDITIONED = """cell ("xo") {
  pin ("A") { direction : input; capacitance : 0.002; }
  pin ("B") { direction : input; capacitance : 0.003; }
  pin ("X") { direction : output;
    timing () { related_pin : "A"; timing_sense : positive_unate; when : "!B"; }
    timing () { related_pin : "A"; timing_sense : negative_unate; when : "B"; }
    timing () { related_pin : "B"; timing_sense : positive_unate; }
  }
}"""


def test_conditioned_groups_are_found():
    found = conditional_arcs(FakeKit({"xo": CONDITIONED}), ["xo"], CORNER)
    assert found == {("xo", "A", "X", "positive_unate"), ("xo", "A", "X", "negative_unate")}


def test_the_shipped_path_cells_carry_no_timing_when():
    """Every timing group of the shipped Liberty's path cells lacks when at the sample corners (its when lines
    belong to power groups), so the report says that each arc stands for every side state."""
    kit = Kit()
    cells = [f"sky130_fd_sc_hd__{name}" for name in ("a21oi_1", "o21ai_0", "xor2_1", "xnor2_1", "fa_1", "ha_1")]
    for corner in ("tt_025C_1v80", "ss_n40C_1v60"):
        assert conditional_arcs(kit, cells, corner) == set()


def test_shipped_pin_capacitance_is_in_farads():
    caps = shipped_pin_capacitances(Kit(), ["inv_1"], CORNER)
    # sky130_fd_sc_hd__tt_025C_1v80.lib gives inv_1 A "capacitance : 0.0023020000" in pF
    assert caps["sky130_fd_sc_hd__inv_1"]["A"] == pytest.approx(2.302e-15, rel=0, abs=1e-21)
