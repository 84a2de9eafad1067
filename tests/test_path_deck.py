"""Reduced decks: the one-stage deck against ixcor's own table, and registers that must keep their state, also in
the deck of extracted cells with the kit's original models."""

from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import BUILD, ROOT
from ixcor.corners import corner as corner_of
from ixcor.extract import extract
from ixcor.kit import Kit
from ixcor.liberty.header import read_header
from ixcor.nldm.tables import bilinear
from ixcor.path.correlate import pin_capacitances, shipped_pin_capacitances
from ixcor.path.deck import HELD, ORIGINAL, STORAGE, Timing, extracted_deck, reduced_deck
from ixcor.path.model import PathError, Stage, TimedPath
from ixcor.path.netlist import read_netlist
from ixcor.path.run import subckt_of
from ixcor.path.simulate import DeckError, check_registers_of_failed_run, commands, evaluate, run_deck
from ixcor.spice.cache import Cache
from ixcor.spice.runner import Runner
from ixcor.spice.session import STEPPING
from ixcor.spice.trim import devices, trimmed_library
from liberty.parser import parse_liberty

CASE = ROOT / "tests" / "cases" / "paths" / "one_stage.json"
CORNER = "tt_025C_1v80"
LAUNCH, INV, CAPTURE = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_2"
CELLS = [LAUNCH, INV, CAPTURE]


def one_stage_path(launch_edge: str) -> TimedPath:
    """launch/CLK -> launch/Q -> stage/Y -> capture/D; the times only set the deck's length."""
    inverted = "fall" if launch_edge == "rise" else "rise"
    stages = (Stage("launch", LAUNCH, "CLK", "Q", "rise", launch_edge, 0.0, 100e-12, 300e-12, 50e-12, 3e-15),
              Stage("stage", INV, "A", "Y", launch_edge, inverted, 300e-12, 50e-12, 350e-12, 30e-12, 4e-15))
    return TimedPath("launch", "capture", "D", inverted, stages, 350e-12)


def assignment(launch_edge: str, held_state: bool, capture_state: bool):
    after = launch_edge == "rise"
    before_values = {"clk": False, "rst_n": True, "d": after, "launch_q": not after, "stage_y": after,
                     "q": capture_state, "h": held_state}
    after_values = dict(before_values, launch_q=after, stage_y=not after)
    return SimpleNamespace(unsensitisable=False, frames=(before_values, after_values),
                           states={"capture": capture_state, "held": held_state},
                           launch_before=not after, launch_after=after)


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    kit = Kit()
    netlists = {cell: BUILD / "extracted" / f"{cell}.spice" for cell in (LAUNCH, CAPTURE)}
    for path in netlists.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing: run `make extract` first")
    views = {cell: kit.cell_view(cell, CORNER) for cell in CELLS}
    netlist = read_netlist(CASE, {cell: {pin.name: pin.direction for pin in view.pins} for cell, view in views.items()})
    subckts = {cell: subckt_of(netlists[cell]) if cell in netlists else kit.subckt(cell) for cell in CELLS}
    folder = tmp_path_factory.mktemp("deck")
    include = folder / "cells.spice"
    include.write_text("".join(text for _, text in subckts.values()))
    models = trimmed_library(kit.models_lib(), set().union(*(devices(text) for _, text in subckts.values())),
                             folder, used=[corner_of(CORNER).process])
    lib = ROOT / "lib" / f"ixcor_{CORNER}.lib"
    return SimpleNamespace(kit=kit, netlist=netlist, subckts=subckts, include=include, models=models, lib=lib,
                           caps=pin_capacitances(lib), header=read_header(kit.liberty_path(CORNER)),
                           corner=corner_of(CORNER), folder=folder, init=kit.spice_init())


def build(parts, launch_edge="rise", held_state=True, capture_state=False):
    return reduced_deck(parts.netlist, one_stage_path(launch_edge), assignment(launch_edge, held_state, capture_state),
                        parts.corner, parts.header, Timing(100e-12, 100e-12, 5e-15), str(parts.models),
                        str(parts.include), parts.subckts, parts.caps, "trap", 5e-4)


def simulate(parts, deck, name, cache=None):
    runner = Runner(deck.text, parts.folder, name, cache or Cache(None), parts.init)
    try:
        return run_deck(deck, runner, parts.header, parts.corner.vdd, 200e-12)
    finally:
        runner.close()


def swapped(deck, instance: str, vdd: float):
    """The deck with every storage node of one register set to the other rail."""
    lines = []
    for line in deck.text.splitlines():
        if line.startswith(f".ic v(x{instance}."):
            node, level = line.split("=")
            line = f"{node}={0 if float(level) > 0 else vdd:g}"
        lines.append(line)
    assert sum(line.startswith(f".ic v(x{instance}.") for line in lines) == 2
    deck.text = "\n".join(lines) + "\n"
    return deck


def capacitor_load(deck, load: float):
    """The deck with the two register D pins that the inverter drives moved off its output, each on a node of its
    own held by a resistor, and a capacitor of load on the output in their place, as the table's load axis is."""
    output = deck.nodes["stage_y"]
    text = deck.text
    for name in ("capture", "held"):
        assert f"x{name} vgnd {output} " in text, f"register {name}'s D is not on the inverter's output"
        text = text.replace(f"x{name} vgnd {output} ", f"x{name} vgnd {name}_d ")
    assert "* registers" in text
    deck.text = text.replace("* registers", f"cload {output} 0 {load:.6g}\nrcapture_d capture_d 0 1e9\n"
                                                  f"rheld_d held_d 0 1e9\n* registers")
    return deck


def table(lib: Path, cell: str, pin: str, related: str, name: str):
    library = parse_liberty(lib.read_text())
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin_group in group.get_groups("pin"):
            if str(pin_group.args[0]).strip('"') != pin:
                continue
            for timing in pin_group.get_groups("timing"):
                if str(timing["related_pin"]).strip('"') == related:
                    found = timing.get_groups(name)[0]
                    return (found.get_array("index_1")[0].tolist(), found.get_array("index_2")[0].tolist(),
                            found.get_array("values").tolist())
    raise AssertionError(f"{lib} has no {name} of {cell} {related} to {pin}")


def test_deck_holds_the_cone_and_the_loads(parts):
    deck = build(parts)
    assert deck.kept == ["launch", "stage", "capture", "held"]
    assert deck.held == {"capture": False, "held": True}
    # both storage nodes of each held register are set
    assert deck.text.count(".ic v(") == sum(len(STORAGE[cell]) for cell in (LAUNCH, CAPTURE, LAUNCH))
    assert "xlaunch clk_launch d_launch" in deck.text
    # the held registers are not clocked
    assert "xheld vgnd" in deck.text and "xcapture vgnd" in deck.text


@pytest.mark.spice
@pytest.mark.parametrize("launch_edge", ["rise", "fall"])
def test_one_stage_deck_against_ixcor_table(parts, launch_edge):
    """The inverter's delay in the deck is ixcor's table value within 10% at the slew the deck gave it, and
    the other edge's table value is not, so a swapped edge would show.

    The table's load axis is a capacitor, so in a copy of the deck the two register D pins that the
    inverter drives are moved off its output and replaced by a capacitor of their Liberty capacitance."""
    load = parts.caps[CAPTURE]["D"] + parts.caps[LAUNCH]["D"]
    deck = capacitor_load(build(parts, launch_edge), load)
    result = simulate(parts, deck, f"one_stage_{launch_edge}")
    q, y = result.crossings
    delay = y.arrival - q.arrival

    units = read_header(parts.lib)
    slew, farads = q.slew / units.time_unit, load / units.capacitive_load_unit
    wrong_edge = "fall" if y.edge == "rise" else "rise"
    expected = bilinear(*table(parts.lib, INV, "Y", "A", f"cell_{y.edge}"), slew, farads) * units.time_unit
    swapped = bilinear(*table(parts.lib, INV, "Y", "A", f"cell_{wrong_edge}"), slew, farads) * units.time_unit
    print(f"inv_1 {y.edge} in the deck {delay * 1e12:.2f} ps, ixcor's table {expected * 1e12:.2f} ps "
          f"at {q.slew * 1e12:.1f} ps and {load * 1e15:.2f} fF")
    assert abs(delay - expected) <= 0.10 * expected
    assert abs(swapped - delay) > 0.10 * delay


@pytest.mark.spice
def test_held_register_that_flips_fails(parts):
    """The held register's .ic is exchanged in a copy of the deck, so it starts at the other state and
    is found there at the launch edge."""
    deck = swapped(build(parts, held_state=True), "held", parts.corner.vdd)
    with pytest.raises(DeckError, match="held register held"):
        simulate(parts, deck, "flipped")


@pytest.mark.spice
def test_launch_register_at_the_wrong_state_fails(parts):
    """The launch register's .ic is exchanged in a copy of the deck, so Q is already high before the clock edge
    that should raise it."""
    deck = swapped(build(parts, "rise"), "launch", parts.corner.vdd)
    with pytest.raises(DeckError, match=r"launch register launch is at \S+ V at the launch edge, not at its "
                                        r"state 0"):
        simulate(parts, deck, "launch_swapped")


# the one-stage deck with every cell from its Magic netlist and the kit's original libs.tech/ngspice models, at the
# corner where their operating point needs gmin stepping

ORIGINAL_CORNER = "ff_n40C_1v95"


@pytest.fixture(scope="module")
def original(parts, tmp_path_factory):
    """lib/ holds no ixcor library at ff_n40C_1v95, so the launch register's D pin takes the capacitance of
    tt_025C_1v80."""
    folder = tmp_path_factory.mktemp("original")
    netlists = {cell: BUILD / "extracted" / f"{cell}.spice" for cell in (LAUNCH, CAPTURE)}
    netlists[INV] = extract(parts.kit, INV, folder / "extracted")
    subckts = {cell: subckt_of(netlists[cell]) for cell in CELLS}
    include = folder / "cells.spice"
    include.write_text("".join(text for _, text in subckts.values()))
    kit_models = parts.kit.path / "libs.tech" / "ngspice"
    corner = corner_of(ORIGINAL_CORNER)
    models = trimmed_library(kit_models / "sky130.lib.spice",
                             set().union(*(devices(text) for _, text in subckts.values())), folder,
                             used=[corner.process])
    init = [line.strip() for line in (kit_models / "spinit").read_text().splitlines()
            if line.strip() and not line.startswith("*")]
    assert init == ["set ngbehavior=hsa", "set ng_nomodcheck"]
    return SimpleNamespace(kit=parts.kit, netlist=parts.netlist, subckts=subckts, include=include, models=models,
                           caps=parts.caps, header=read_header(parts.kit.liberty_path(ORIGINAL_CORNER)),
                           corner=corner, folder=folder, init=init)


def build_original(original, held_state=True):
    return extracted_deck(ORIGINAL, original.netlist, one_stage_path("rise"), assignment("rise", held_state, False),
                          original.corner, original.header, Timing(100e-12, 100e-12, 5e-15), str(original.models),
                          str(original.include), original.subckts, original.caps, "trap", 5e-4)


def test_extracted_original_deck_holds_magic_netlists_and_the_original_models(original):
    deck = build_original(original)
    assert deck.kind == ORIGINAL and deck.text.startswith("* ixcor extracted-original deck")
    assert all(text.count("extracted by Magic") == 1 for _, text in original.subckts.values())
    assert f'.lib "{original.models}" ff' in deck.text and ".temp -40" in deck.text
    assert "libs.tech/ngspice/sky130.lib.spice for devices" in original.models.read_text().splitlines()[0]
    assert "vvpwr vpwr 0 1.95" in deck.text


@pytest.mark.spice
@pytest.mark.long
def test_extracted_original_deck_names_its_gmin_stepping(original, tmp_path):
    """The same stepping from the fresh run and from the cache, and ngspice's own lines in the session log."""
    deck = build_original(original)
    cache = Cache(tmp_path / "cache")
    fresh = simulate(original, deck, "original", cache)
    cached = simulate(original, deck, "original", cache)
    assert not fresh.cached and cached.cached
    assert fresh.stepping == cached.stepping == ("dynamic gmin stepping",)
    assert set(fresh.stepping) <= set(STEPPING)
    log = (original.folder / "original.log").read_text()
    assert "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" in log


@pytest.mark.spice
@pytest.mark.long
def test_held_register_that_flips_fails_in_the_extracted_original_deck(original):
    deck = swapped(build_original(original, held_state=True), "held", original.corner.vdd)
    with pytest.raises(DeckError, match=r"held register held is at \S+ V at the launch edge, not at its state 1"):
        simulate(original, deck, "original_flipped")


def shipped_table(kit, corner: str, name: str):
    """index_1, index_2 and values of one table of inv_1 A to Y in the shipped Liberty, read from the cell alone."""
    for pin in kit.cell_group(INV, corner).get_groups("pin"):
        if str(pin.args[0]).strip('"') != "Y":
            continue
        found = pin.get_groups("timing")[0].get_groups(name)[0]
        return (found.get_array("index_1")[0].tolist(), found.get_array("index_2")[0].tolist(),
                found.get_array("values").tolist())
    raise AssertionError(f"the shipped Liberty has no {name} of {INV} A to Y")


@pytest.mark.spice
@pytest.mark.long
def test_one_stage_extracted_original_deck_against_the_shipped_table(original):
    """The extracted inverter with the original models against the shipped table at the slew and load the deck
    gave it, within 10%, and the other edge's table value not within 10%, so a swapped edge would show. As in
    test_one_stage_deck_against_ixcor_table, a copy of the deck moves the two register D pins off the inverter's
    output for a capacitor of their shipped capacitance."""
    caps = shipped_pin_capacitances(original.kit, [CAPTURE, LAUNCH], ORIGINAL_CORNER)
    load = caps[CAPTURE]["D"] + caps[LAUNCH]["D"]
    deck = capacitor_load(build_original(original), load)
    result = simulate(original, deck, "one_stage_original")
    q, y = result.crossings
    delay = y.arrival - q.arrival

    units = original.header
    slew, farads = q.slew / units.time_unit, load / units.capacitive_load_unit
    wrong_edge = "fall" if y.edge == "rise" else "rise"
    expected = bilinear(*shipped_table(original.kit, ORIGINAL_CORNER, f"cell_{y.edge}"), slew, farads) * units.time_unit
    swapped = bilinear(*shipped_table(original.kit, ORIGINAL_CORNER, f"cell_{wrong_edge}"), slew, farads) \
        * units.time_unit
    print(f"inv_1 {y.edge} in the extracted-original deck {delay * 1e12:.2f} ps, the shipped table "
          f"{expected * 1e12:.2f} ps at {q.slew * 1e12:.1f} ps and {load * 1e15:.2f} fF")
    assert abs(delay - expected) <= 0.10 * expected
    assert abs(swapped - delay) > 0.10 * delay


def stepping_case(name: str) -> str:
    """A batch that ngspice 45 printed for this path as an extracted-original deck, without the line saying so."""
    return (ROOT / "tests" / "cases" / "stepping" / f"{name}.txt").read_text().split("\n", 1)[1]


def test_failed_measurements_after_a_clean_transient_name_the_launch_register(parts):
    """The dynamic-gmin batch, at 1.95 V, with its launch Q at the supply before the launch, as a swapped .ic
    leaves it; the registers in place pass, and a missing value leaves the measurement's error to stand."""
    deck = build(parts)
    text = stepping_case("dynamic_gmin")
    check_registers_of_failed_run(deck, text, 1.95)
    moved = text.replace("ixcor b0 = 6.99963E-09\n", "ixcor b0 = 1.95\n")
    assert moved != text
    with pytest.raises(DeckError, match="launch register launch is at 1.95 V at the launch edge, not at its state 0"):
        check_registers_of_failed_run(deck, moved, 1.95)
    check_registers_of_failed_run(deck, moved.replace("ixcor b0 = 1.95\n", "ixcor b0 =\n"), 1.95)


def test_failed_operating_point_is_not_judged_by_its_registers(parts):
    """Every stepping failed and ngspice's transient op left every register away from its state, so the
    operating point's failure stands."""
    deck = build(parts)
    text = stepping_case("floating_node_every_stepping_failed")
    assert "ixcor b0 = 1.95\n" in text
    check_registers_of_failed_run(deck, text, 1.95)


def printed_values(deck, vdd):
    """Values a clean run of the one-stage deck would print: Q rises, Y falls, every held register in place."""
    return {"tclk": 4.25e-9, "t0": 4.55e-9, "s0": 50e-12, "b0": 0.0, "e0": vdd, "r0": 0.0, "t1": 4.60e-9,
            "s1": 30e-12, "b1": vdd, "e1": 0.0, "r1": 0.0, "h0": 0.0, "h1": vdd}


def test_evaluate_takes_arrivals_from_the_launch_clock(parts):
    deck = build(parts)
    vdd = parts.corner.vdd
    result = evaluate(deck, printed_values(deck, vdd), parts.header, vdd, 1.0)
    assert [round(crossing.arrival * 1e12, 6) for crossing in result.crossings] == [300.0, 350.0]


@pytest.mark.parametrize("key, value, words", [("e1", 1.8, "does not fall"), ("b1", 1.5, "net stage_y does not fall"),
                                               ("b0", 0.5, "launch register launch is at 0.5 V at the launch "
                                                           "edge, not at its state 0"),
                                               ("b0", 0.181, "launch register launch is at 0.181 V"),
                                               ("e0", 1.5, "net launch_q does not rise"),
                                               ("h1", 0.0, "held register held"), ("t1", 4.5e-9, "before the net"),
                                               ("t0", 4.2e-9, "before the launch clock"),
                                               ("r0", 1.1e-15, "makes its rise again 0.0011 ps after"),
                                               ("r1", 20e-12, "makes its fall again 20 ps after"),
                                               ("r1", -1e-12, "last fall comes 1 ps before its first")])
def test_evaluate_refuses_a_run_that_is_not_the_assignment(parts, key, value, words):
    deck = build(parts)
    vdd = parts.corner.vdd
    values = printed_values(deck, vdd) | {key: value}
    with pytest.raises(DeckError, match=words):
        evaluate(deck, values, parts.header, vdd, 1.0)


@pytest.mark.parametrize("key, value", [("r0", 1e-15), ("r1", 0.9e-15)])
def test_evaluate_passes_a_net_whose_last_crossing_is_its_first(parts, key, value):
    deck = build(parts)
    vdd = parts.corner.vdd
    evaluate(deck, printed_values(deck, vdd) | {key: value}, parts.header, vdd, 1.0)


def test_evaluate_passes_a_launch_register_just_inside_its_state(parts):
    deck = build(parts)
    vdd = parts.corner.vdd
    assert HELD * vdd == pytest.approx(0.18, abs=1e-12)
    evaluate(deck, printed_values(deck, vdd) | {"b0": 0.179}, parts.header, vdd, 1.0)


@pytest.mark.parametrize("start, fails", [(1.619, True), (1.621, False)])
def test_launch_register_of_a_falling_q_starts_high(parts, start, fails):
    """Q falls, so the launch register starts at state 1, within 0.18 V of the 1.8 V supply."""
    deck = build(parts, "fall")
    vdd = parts.corner.vdd
    values = printed_values(deck, vdd) | {"b0": start, "e0": 0.0, "b1": 0.0, "e1": vdd}
    if fails:
        with pytest.raises(DeckError, match="launch register launch is at 1.62 V at the launch edge, not at its "
                                            "state 1"):
            evaluate(deck, values, parts.header, vdd, 1.0)
    else:
        assert [crossing.edge for crossing in evaluate(deck, values, parts.header, vdd, 1.0).crossings] == \
            ["fall", "rise"]


# a side input that the launch register reaches: s of a NAND-NAND mux, held at 1 in both frames

GLITCH = ROOT / "tests" / "cases" / "paths" / "glitch.json"
NAND = "sky130_fd_sc_hd__nand2_1"


@pytest.fixture(scope="module")
def glitch(parts):
    from ixcor.path.sensitise import cell_functions, sensitise

    cells = [LAUNCH, INV, NAND]
    views = {cell: parts.kit.cell_view(cell, CORNER) for cell in cells}
    netlist = read_netlist(GLITCH, {cell: {pin.name: pin.direction for pin in view.pins}
                                    for cell, view in views.items()})
    stages = (Stage("r_q", LAUNCH, "CLK", "Q", "rise", "fall", 0.0, 100e-12, 300e-12, 50e-12, 5e-15),
              Stage("u1", INV, "A", "Y", "fall", "rise", 300e-12, 50e-12, 350e-12, 40e-12, 5e-15),
              Stage("u7", NAND, "A", "Y", "rise", "fall", 350e-12, 40e-12, 400e-12, 30e-12, 2e-15))
    path = TimedPath("r_q", "r_o", "D", "fall", stages, 400e-12)
    found = sensitise(netlist, cell_functions(views), path)
    assert not found.unsensitisable, found.reason
    subckts = dict(parts.subckts) | {NAND: parts.kit.subckt(NAND)}
    include = parts.folder / "glitch.spice"
    include.write_text("".join(text for _, text in subckts.values()))
    deck = reduced_deck(netlist, path, found, parts.corner, parts.header, Timing(100e-12, 100e-12, 5e-15),
                        str(parts.models), str(include), subckts, parts.caps, "trap", 5e-4)
    return SimpleNamespace(deck=deck, found=found)


def test_glitch_case_keeps_the_cone_of_its_side_input(glitch):
    assert glitch.deck.side_nets == [("s", True)]
    assert {"u4", "u5", "u6"} <= set(glitch.deck.kept)
    assert glitch.found.inputs["dx"] is True or glitch.found.states["r_x"] is True


@pytest.mark.spice
def test_side_input_that_glitches_fails(parts, glitch):
    """s dips when q falls, because q & y turns off before qn & x turns on, and the deck must refuse it."""
    with pytest.raises(DeckError, match=r"side input s moves \d+\.\d% of the supply"):
        simulate(parts, glitch.deck, "glitch")


@pytest.mark.parametrize("move, fails", [(0.099, False), (0.101, True)])
def test_side_input_move_just_inside_and_past_ten_percent(parts, glitch, move, fails):
    deck, vdd = glitch.deck, parts.corner.vdd
    values = {"tclk": 4.25e-9, "h0": 0.0}
    for index, (net, edge) in enumerate(deck.measured):
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        values |= {f"t{index}": 4.5e-9 + index * 1e-10, f"s{index}": 50e-12, f"b{index}": start, f"e{index}": end,
                   f"r{index}": 0.0}
    values |= {"u0": vdd, "l0": vdd * (1 - move)}
    keys = commands(deck, parts.header, vdd, 200e-12)[1]
    assert sorted(values) == sorted(keys)
    if fails:
        with pytest.raises(DeckError, match="side input s moves 10.1%"):
            evaluate(deck, values, parts.header, vdd, 1.0)
    else:
        assert evaluate(deck, values, parts.header, vdd, 1.0).side_move == pytest.approx(move)


def test_a_tied_net_that_moves_with_the_launch_fails(parts):
    """The capture register's RESET_B is tied to rst_n, and an assignment in which rst_n moves must fail."""
    found = assignment("rise", True, False)
    found.frames[1]["rst_n"] = False
    with pytest.raises(PathError, match="net rst_n at capture/RESET_B moves with the launch"):
        reduced_deck(parts.netlist, one_stage_path("rise"), found, parts.corner, parts.header,
                     Timing(100e-12, 100e-12, 5e-15), str(parts.models), str(parts.include), parts.subckts,
                     parts.caps, "trap", 5e-4)
