from dataclasses import replace
from pathlib import Path

import pytest

from ixcor import model
from ixcor.kit import Kit
from ixcor.path.model import PathError, Stage, TimedPath
from ixcor.path.sensitise import (
    cell_function,
    check,
    default_candidates,
    read_design,
    sensitise,
)

CASES = Path(__file__).parent / "cases" / "sensitise"
CORNER = "tt_025C_1v80"
POWER = [model.PgPin("VPWR", "primary_power", "VPWR"), model.PgPin("VGND", "primary_ground", "VGND")]


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def design(kit):
    return lambda name: read_design(CASES / f"{name}.json", CORNER, kit)


def stage(instance, cell, input_pin, output_pin, input_edge, output_edge):
    return Stage(instance, f"sky130_fd_sc_hd__{cell}", input_pin, output_pin, input_edge, output_edge,
                 0.0, 0.0, 0.0, 0.0, 0.0)


def timed(launch, capture, stages, end_edge):
    return TimedPath(launch, capture, "D", end_edge, tuple(stages), 1e-9)


def launch_stage(edge, instance="launch"):
    return stage(instance, "dfxtp_1", "CLK", "Q", "rise", edge)


def reconverge_path():
    return timed("launch", "capture", [launch_stage("rise"), stage("u2", "nand2_1", "A", "Y", "rise", "fall")], "fall")


def majority_path():
    stages = [launch_stage("rise"), stage("u1", "maj3_1", "A", "X", "rise", "rise"),
              stage("u2", "maj3_1", "A", "X", "rise", "rise")]
    return timed("launch", "capture", stages, "rise")


# sensitised paths

def test_reconvergent_side_input_held(design):
    netlist, functions = design("reconverge")
    result = sensitise(netlist, functions, reconverge_path())
    before, after = result.frames
    assert not result.unsensitisable
    assert result.inputs == {"d": False, "p": True}
    assert (before["side"], after["side"]) == (True, True)
    assert (before["y"], after["y"]) == (True, False)
    assert result.side_states == [{}, {"B": True}]
    assert result.relaxed == []
    assert (result.launch_before, result.launch_after) == (False, True)


@pytest.mark.parametrize("launch, output, side", [
    ("rise", "rise", True), ("rise", "fall", False), ("fall", "fall", True), ("fall", "rise", False)])
def test_xnor2_side_value(design, launch, output, side):
    netlist, functions = design("xnor")
    path = timed("launch", "capture", [launch_stage(launch), stage("u1", "xnor2_1", "A", "Y", launch, output)], output)
    result = sensitise(netlist, functions, path)
    assert not result.unsensitisable
    assert result.inputs["b"] is side
    assert result.side_states[1] == {"B": side}
    assert result.launch_after is (launch == "rise")


@pytest.mark.parametrize("end_edge, accumulator", [("fall", False), ("rise", True)])
def test_product_bit_into_accumulator(design, end_edge, accumulator):
    netlist, functions = design("product")
    stages = [launch_stage("fall", "a_q"), stage("u1", "nand2_1", "A", "Y", "fall", "rise"),
              stage("u2", "xnor2_1", "A", "Y", "rise", end_edge)]
    result = sensitise(netlist, functions, timed("a_q", "acc_q", stages, end_edge))
    before, after = result.frames
    assert not result.unsensitisable
    assert result.states == {"acc_q": accumulator, "b_q": True}
    assert result.inputs["rst_n"] is True
    assert (result.launch_before, result.launch_after) == (True, False)

    # the accumulator holds its state while its D moves away from it in one frame
    assert before["acc"] == after["acc"] == accumulator
    assert {before["sum"], after["sum"]} == {True, False}


def test_frames_cover_every_net_but_the_clock(design):
    netlist, functions = design("product")
    stages = [launch_stage("rise", "a_q"), stage("u1", "nand2_1", "A", "Y", "rise", "fall")]
    stages.append(stage("u2", "xnor2_1", "A", "Y", "fall", "rise"))
    result = sensitise(netlist, functions, timed("a_q", "acc_q", stages, "rise"))
    nets = {"rst_n", "a", "b", "acc", "a_q", "b_q", "product_n", "sum"}
    assert set(result.frames[0]) == set(result.frames[1]) == nets
    assert set(result.inputs) == {"rst_n", "a", "b"}
    assert set(result.states) == {"b_q", "acc_q"}


def test_same_assignment_twice(design, kit):
    netlist, functions = design("majority")
    first = sensitise(netlist, functions, majority_path())
    again = sensitise(*read_design(CASES / "majority.json", CORNER, kit), majority_path())
    assert first == again


# relaxation

def test_second_candidate_taken(design):
    netlist, functions = design("majority")
    result = sensitise(netlist, functions, majority_path())
    assert not result.unsensitisable
    assert result.side_states[1] == {"B": True, "C": False}
    assert result.side_states[2] == {"B": False, "C": True}
    assert result.relaxed == [1]
    assert result.inputs["rst_n"] is True


def test_default_candidates(design):
    netlist, functions = design("majority")
    first, second = {"B": False, "C": True}, {"B": True, "C": False}
    assert default_candidates(netlist, functions, majority_path()) == [[], [first, second], [first, second]]


@pytest.mark.parametrize("order, relaxed, last", [((0, 1), [1], {"B": False, "C": True}),
                                                   ((1, 0), [1], {"B": True, "C": False})])
def test_candidate_order_of_last_stage(design, order, relaxed, last):
    netlist, functions = design("majority")
    path = majority_path()
    candidates = default_candidates(netlist, functions, path)
    candidates[2] = [candidates[2][index] for index in order]
    result = sensitise(netlist, functions, path, candidates)
    assert result.side_states[2] == last
    assert result.relaxed == relaxed


@pytest.mark.parametrize("order, relaxed", [((0, 1), [1]), ((1, 0), [])])
def test_candidate_order_of_first_stage(design, order, relaxed):
    netlist, functions = design("majority")
    path = majority_path()
    candidates = default_candidates(netlist, functions, path)
    candidates[1] = [candidates[1][index] for index in order]
    result = sensitise(netlist, functions, path, candidates)
    assert result.side_states[1] == {"B": True, "C": False}
    assert result.relaxed == relaxed


def test_only_impossible_candidate(design):
    netlist, functions = design("majority")
    path = majority_path()
    candidates = default_candidates(netlist, functions, path)
    result = sensitise(netlist, functions, path, [[], candidates[1][:1], candidates[2]])
    assert result.unsensitisable
    assert "stage 1 (u1 A to X)" in result.reason

    result = sensitise(netlist, functions, path, [[], candidates[1][1:], candidates[2]])
    assert not result.unsensitisable
    assert result.relaxed == []


# unsensitisable paths

def test_side_input_that_follows_the_launch(design):
    netlist, functions = design("blocked")
    path = timed("launch", "capture", [launch_stage("rise"), stage("u2", "nand2_1", "A", "Y", "rise", "fall")], "fall")
    result = sensitise(netlist, functions, path)
    assert result.unsensitisable
    assert "stage 1 (u2 A to Y)" in result.reason
    assert result.inputs == {} and result.states == {} and result.frames == ({}, {})
    check(netlist, functions, result)


def test_no_side_state_of_the_sense(design):
    netlist, functions = design("blocked")
    stages = [launch_stage("rise"), stage("u1", "inv_1", "A", "Y", "rise", "rise"),
              stage("u2", "nand2_1", "B", "Y", "rise", "fall")]
    result = sensitise(netlist, functions, timed("launch", "capture", stages, "fall"))
    assert result.unsensitisable
    assert "stage 1 (u1 A to Y) has no side state for a positive_unate arc" in result.reason


# the check

@pytest.mark.parametrize("change", ["input", "state", "frame", "side state", "launch", "missing input", "reason"])
def test_check_refuses_a_changed_assignment(design, change):
    netlist, functions = design("reconverge")
    result = sensitise(netlist, functions, reconverge_path())
    before, after = result.frames
    if change == "input":
        result = replace(result, inputs={**result.inputs, "p": False})
    elif change == "state":
        result = replace(result, states={"capture": not result.states["capture"]})
    elif change == "frame":
        result = replace(result, frames=({**before, "side": False}, after))
    elif change == "side state":
        result = replace(result, side_states=[{}, {"B": False}])
    elif change == "launch":
        result = replace(result, launch_before=True)
    elif change == "missing input":
        result = replace(result, inputs={"p": True})
    else:
        result = replace(result, unsensitisable=True, reason="")
    with pytest.raises(PathError):
        check(netlist, functions, result)


def test_check_refuses_a_moving_side_input(design):
    netlist, functions = design("reconverge")
    result = sensitise(netlist, functions, reconverge_path())
    inputs = {**result.inputs, "p": False}
    before = {**result.frames[0], "p": False, "side": False}
    after = {**result.frames[1], "p": False, "side": True, "y": False}
    with pytest.raises(PathError, match="side input u2/B moves"):
        check(netlist, functions, replace(result, inputs=inputs, frames=(before, after)))


# inputs that fail

@pytest.mark.parametrize("name", ["garbled", "unknown"])
def test_netlist_that_cannot_be_read(design, name):
    with pytest.raises(PathError):
        design(name)


def test_missing_cell_logic(design):
    netlist, functions = design("reconverge")
    del functions["sky130_fd_sc_hd__or2_1"]
    with pytest.raises(PathError, match="u1 is a sky130_fd_sc_hd__or2_1"):
        sensitise(netlist, functions, reconverge_path())


def test_clock_that_feeds_logic(design):
    netlist, functions = design("clock_logic")
    path = timed("launch", "capture", [launch_stage("rise"), stage("u1", "nand2_1", "A", "Y", "rise", "fall")], "fall")
    with pytest.raises(PathError, match="clock net clk feeds logic at u1/B"):
        sensitise(netlist, functions, path)


def test_combinational_loop(design):
    netlist, functions = design("loop")
    path = timed("launch", "capture", [launch_stage("rise"), stage("u1", "nand2_1", "A", "Y", "rise", "fall")], "fall")
    with pytest.raises(PathError, match="combinational loop through u1, u2"):
        sensitise(netlist, functions, path)


@pytest.mark.parametrize("stages, end_edge, message", [
    ([launch_stage("rise"), stage("u2", "nand2_1", "B", "Y", "rise", "fall")], "fall", "does not continue"),
    ([launch_stage("rise"), stage("u2", "nand2_1", "A", "Y", "fall", "rise")], "rise", "does not continue"),
    ([launch_stage("rise"), stage("u2", "nor2_1", "A", "Y", "rise", "fall")], "fall", "the netlist says"),
    ([launch_stage("rise"), stage("u2", "nand2_1", "A", "Y", "rise", "fall")], "rise", "does not end"),
    ([launch_stage("rise"), stage("u9", "nand2_1", "A", "Y", "rise", "fall")], "fall", "no instance u9"),
    ([stage("launch", "dfxtp_1", "CLK", "Q", "fall", "rise")], "rise", "starts at CLK fall"),
    ([stage("u1", "or2_1", "A", "X", "rise", "rise")], "rise", "not the launch register"),
    ([], "fall", "no stage"),
])
def test_path_that_does_not_match_the_netlist(design, stages, end_edge, message):
    netlist, functions = design("reconverge")
    with pytest.raises(PathError, match=message):
        sensitise(netlist, functions, timed("launch", "capture", stages, end_edge))


def test_candidate_of_the_wrong_sense(design):
    netlist, functions = design("reconverge")
    with pytest.raises(PathError, match="not a side state"):
        sensitise(netlist, functions, reconverge_path(), [[], [{"B": False}]])
    with pytest.raises(PathError, match="3 candidate lists for 2"):
        sensitise(netlist, functions, reconverge_path(), [[], [{"B": True}], []])
    with pytest.raises(PathError, match="twice"):
        sensitise(netlist, functions, reconverge_path(), [[], [{"B": True}, {"B": True}]])


def test_cell_logic(kit):
    register = cell_function(kit.cell_view("dfrtp_2", CORNER))
    assert (register.clock, register.clock_edge, register.controls) == ("CLK", "rise", {"RESET_B": True})
    assert register.evaluate("Q", {"IQ": True}) is True

    garbled = model.Cell("garbled", 1e-12, POWER, [model.Pin("A", "input"), model.Pin("Y", "output", "(!A&")])
    with pytest.raises(PathError):
        cell_function(garbled)
    stranger = model.Cell("stranger", 1e-12, POWER, [model.Pin("A", "input"), model.Pin("Y", "output", "A&Z")])
    with pytest.raises(PathError):
        cell_function(stranger)
