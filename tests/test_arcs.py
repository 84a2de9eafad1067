import pytest

from ixcor import model
from ixcor.nldm.arcs import (
    Arc,
    FunctionError,
    cell_arcs,
    combinational_arcs,
    conditions,
    parse_function,
    register_arcs,
    side_states,
)

POWER = [model.PgPin("VPWR", "primary_power", "VPWR"), model.PgPin("VGND", "primary_ground", "VGND")]


def cell(name, inputs, outputs, ff=None):
    pins = [model.Pin(pin, "input") for pin in inputs]
    pins += [model.Pin(pin, "output", function=function) for pin, function in outputs.items()]
    return model.Cell(name, 1e-12, POWER, pins, ff)


def truth_table(text, names):
    expression = parse_function(text)
    rows = []
    for number in range(2 ** len(names)):
        assignment = {name: bool(number >> index & 1) for index, name in enumerate(names)}
        rows.append(expression.evaluate(assignment))
    return rows


@pytest.mark.parametrize(
    "text, reference",
    [
        ("(!A)", "(!A)"),
        ("A'", "(!A)"),
        ("(!A) | (!B)", "!(A&B)"),
        ("A B", "A&B"),
        ("A*B + !A*!B", "(!A&!B) | (A&B)"),
        ("(A&B)'", "!A | !B"),
        ("A ^ B", "(A&!B) | (!A&B)"),
        ("A & B ^ C", "A & ((B&!C) | (!B&C))"),
        ("A | B & C", "A | (B&C)"),
        ("(A) (B) | 0", "A&B"),
        ("A | 1", "1 | B"),
    ],
)
def test_operators(text, reference):
    assert truth_table(text, ["A", "B", "C"]) == truth_table(reference, ["A", "B", "C"])


def test_variables():
    assert parse_function("(!A1&!B1) | (!A2&!B1)").variables() == ["A1", "A2", "B1"]
    assert parse_function("IQ").variables() == ["IQ"]
    assert parse_function("1").variables() == []


@pytest.mark.parametrize("text", ["(!A&", "A ) B", "A $ B", "", "(A | B", "A |", "!", "A 2"])
def test_garbled_function(text):
    with pytest.raises(FunctionError):
        parse_function(text)


def test_missing_value():
    with pytest.raises(FunctionError):
        parse_function("A & B").evaluate({"A": True})


def test_inv():
    assert side_states(parse_function("(!A)"), "A", ["A"]) == {"negative_unate": [{}]}


def test_nand2():
    assert side_states(parse_function("(!A) | (!B)"), "A", ["A", "B"]) == {"negative_unate": [{"B": True}]}


def test_xnor2():
    states = side_states(parse_function("(!A&!B) | (A&B)"), "A", ["A", "B"])
    assert states == {"positive_unate": [{"B": True}], "negative_unate": [{"B": False}]}


def test_a21oi():
    function = parse_function("(!A1&!B1) | (!A2&!B1)")
    inputs = ["A1", "A2", "B1"]
    assert side_states(function, "B1", inputs) == {
        "negative_unate": [
            {"A1": False, "A2": False},
            {"A1": False, "A2": True},
            {"A1": True, "A2": False},
        ]
    }
    assert side_states(function, "A1", inputs) == {"negative_unate": [{"A2": True, "B1": False}]}


def test_independent_input():
    assert side_states(parse_function("A"), "B", ["A", "B"]) == {}


def test_pin_not_an_input():
    with pytest.raises(ValueError):
        side_states(parse_function("(!A)"), "B", ["A"])


def test_function_variable_not_an_input():
    with pytest.raises(ValueError):
        side_states(parse_function("(!A) | (!B)"), "A", ["A"])


def test_combinational_arcs():
    xnor2 = cell("sky130_fd_sc_hd__xnor2_1", ["A", "B"], {"Y": "(!A&!B) | (A&B)"})
    assert combinational_arcs(xnor2) == [
        Arc("Y", "A", "positive_unate", "combinational", [{"B": True}]),
        Arc("Y", "A", "negative_unate", "combinational", [{"B": False}]),
        Arc("Y", "B", "positive_unate", "combinational", [{"A": True}]),
        Arc("Y", "B", "negative_unate", "combinational", [{"A": False}]),
    ]


def test_output_without_function():
    with pytest.raises(ValueError):
        combinational_arcs(cell("broken", ["A"], {"Y": None}))


def test_function_over_unknown_name():
    with pytest.raises(ValueError):
        combinational_arcs(cell("broken", ["A"], {"Y": "A & C"}))


def dfxtp():
    ff = model.FlipFlop("IQ", "IQ_N", "CLK", "D")
    return cell("sky130_fd_sc_hd__dfxtp_1", ["CLK", "D"], {"Q": "IQ"}, ff)


def test_dfxtp():
    flop = dfxtp()
    assert combinational_arcs(flop) == []
    assert register_arcs(flop) == [
        Arc("Q", "CLK", "non_unate", "rising_edge", [{"D": False}, {"D": True}], ["fall", "rise"]),
    ]
    assert cell_arcs(flop) == register_arcs(flop)


def test_inverted_output_and_falling_clock():
    ff = model.FlipFlop("IQ", "IQ_N", "!CLK", "D")
    flop = cell("flop", ["CLK", "D"], {"Q": "IQ", "Q_N": "IQ_N"}, ff)
    arcs = register_arcs(flop)
    assert [arc.timing_type for arc in arcs] == ["falling_edge", "falling_edge"]
    assert arcs[0].output == "Q" and arcs[0].output_edges == ["fall", "rise"]
    assert arcs[1].output == "Q_N" and arcs[1].output_edges == ["rise", "fall"]
    assert arcs[1].side_states == [{"D": False}, {"D": True}]


def test_dfrtp():
    ff = model.FlipFlop("IQ", "IQ_N", "CLK", "D", clear="!RESET_B")
    flop = cell("sky130_fd_sc_hd__dfrtp_1", ["CLK", "D", "RESET_B"], {"Q": "IQ"}, ff)
    assert register_arcs(flop) == [
        Arc(
            "Q",
            "CLK",
            "non_unate",
            "rising_edge",
            [{"D": False, "RESET_B": True}, {"D": True, "RESET_B": True}],
            ["fall", "rise"],
        ),
        Arc("Q", "RESET_B", "positive_unate", "clear", CLOCK_AND_DATA, ["fall"] * 4),
    ]


# every clock level and data value while the control moves
CLOCK_AND_DATA = [{"CLK": False, "D": False}, {"CLK": False, "D": True},
                  {"CLK": True, "D": False}, {"CLK": True, "D": True}]


def test_clear_on_inverted_output():
    ff = model.FlipFlop("IQ", "IQ_N", "CLK", "D", clear="!RESET_B")
    flop = cell("flop", ["CLK", "D", "RESET_B"], {"Q_N": "IQ_N"}, ff)
    clear = register_arcs(flop)[1]
    assert (clear.timing_sense, clear.output_edges) == ("negative_unate", ["rise"] * 4)


def test_preset_holds_clear_inactive():
    ff = model.FlipFlop("IQ", "IQ_N", "CLK", "D", clear="!RESET_B", preset="!SET_B")
    flop = cell("flop", ["CLK", "D", "RESET_B", "SET_B"], {"Q": "IQ"}, ff)
    preset = register_arcs(flop)[2]
    states = [dict(state, RESET_B=True) for state in CLOCK_AND_DATA]
    assert preset == Arc("Q", "SET_B", "negative_unate", "preset", states, ["rise"] * 4)


def test_next_state_not_a_pin():
    ff = model.FlipFlop("IQ", "IQ_N", "CLK", "(D&!SCE) | (SCD&SCE)")
    flop = cell("sky130_fd_sc_hd__sdfxtp_1", ["CLK", "D", "SCD", "SCE"], {"Q": "IQ"}, ff)
    with pytest.raises(NotImplementedError, match="next_state"):
        register_arcs(flop)


def test_register_arcs_need_ff():
    with pytest.raises(ValueError):
        register_arcs(cell("sky130_fd_sc_hd__inv_1", ["A"], {"Y": "(!A)"}))


# conditions of the two groups of a pin pair with both senses

def test_xor2_groups_are_conditioned_on_the_side_input():
    arcs = combinational_arcs(cell("xor2", ["A", "B"], {"X": "(A&!B) | (!A&B)"}))
    found = {(arc.related_pin, arc.timing_sense): conditions(arc, arcs) for arc in arcs}
    assert found[("A", "positive_unate")] == ("!B", "B == 1'b0")
    assert found[("A", "negative_unate")] == ("B", "B == 1'b1")
    assert found[("B", "positive_unate")] == ("!A", "A == 1'b0")


def test_a_sum_group_takes_every_side_state_of_its_sense():
    arcs = combinational_arcs(cell("fa", ["A", "B", "CIN"], {"COUT": "(A&B) | (A&CIN) | (B&CIN)",
                                                              "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"}))
    by = {(arc.output, arc.related_pin, arc.timing_sense): arc for arc in arcs}
    when, sdf_cond = conditions(by[("SUM", "CIN", "negative_unate")], arcs)
    assert when == "!A&B | A&!B"
    assert sdf_cond == "(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)"
    # one sense between a pin pair needs no condition, however many side states it has
    assert conditions(by[("COUT", "A", "positive_unate")], arcs) is None


def test_a_single_group_has_no_condition():
    arcs = combinational_arcs(cell("a21oi", ["A1", "A2", "B1"], {"Y": "(!A1&!B1) | (!A2&!B1)"}))
    assert all(conditions(arc, arcs) is None for arc in arcs)


def test_two_groups_of_one_sense_fail():
    arc = Arc("X", "A", "positive_unate", "combinational", [{"B": False}])
    twin = Arc("X", "A", "positive_unate", "combinational", [{"B": True}])
    with pytest.raises(ValueError, match="two groups of one sense"):
        conditions(arc, [arc, twin])


def test_a_pair_without_side_inputs_fails():
    arc = Arc("X", "A", "positive_unate", "combinational", [{}])
    other = Arc("X", "A", "negative_unate", "combinational", [{"B": True}])
    with pytest.raises(ValueError, match="no side input"):
        conditions(arc, [arc, other])
