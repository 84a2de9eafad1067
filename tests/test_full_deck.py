"""Full-netlist decks against reduced ones: what the reduction replaces, and where the difference shows."""

import json
from types import SimpleNamespace

import pytest

from conftest import BUILD, ROOT
from ixcor.corners import corner as corner_of
from ixcor.kit import Kit, transistors
from ixcor.liberty.header import read_header
from ixcor.path.correlate import deck_differences, pin_capacitances
from ixcor.path.deck import FULL, REDUCED, STORAGE, SUPPLY, Timing, full_deck, node_name, reduced_deck, replaced_cells
from ixcor.path.model import PathError, Stage, TimedPath, other
from ixcor.path.netlist import read_netlist
from ixcor.path.run import subckt_of
from ixcor.path.sensitise import cell_functions, pin_directions, sensitise
from ixcor.path.simulate import Crossing, DeckGlitch, DeckResult, commands, evaluate, run_deck
from ixcor.spice.cache import Cache
from ixcor.spice.runner import Runner
from ixcor.spice.trim import devices, trimmed_library

CASES = ROOT / "tests" / "cases" / "paths"
TIED = CASES / "tied_side.json"
GLITCH = CASES / "glitch.json"
CORNER = "tt_025C_1v80"
KIT = "sky130_fd_sc_hd__"
DFXTP, DFRTP = KIT + "dfxtp_1", KIT + "dfrtp_2"
INV, NAND, NOR, XOR = KIT + "inv_1", KIT + "nand2_1", KIT + "nor2_1", KIT + "xor2_1"
A21OI, O21AI = KIT + "a21oi_1", KIT + "o21ai_0"
REGISTERS = [DFXTP, DFRTP]
CELLS = [INV, NAND, NOR, XOR, A21OI, O21AI] + REGISTERS
TIMING = Timing(100e-12, 100e-12, 5e-15)


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    kit = Kit()
    extracted = {cell: BUILD / "extracted" / f"{cell}.spice" for cell in REGISTERS}
    for path in extracted.values():
        if not path.is_file():
            pytest.fail(f"{path} is missing: run `make extract` first")
    views = {cell: kit.cell_view(cell, CORNER) for cell in CELLS}
    subckts = {cell: subckt_of(extracted[cell]) if cell in extracted else kit.subckt(cell) for cell in CELLS}
    folder = tmp_path_factory.mktemp("full")
    include = folder / "cells.spice"
    include.write_text("".join(text for _, text in subckts.values()))
    corner = corner_of(CORNER)
    models = trimmed_library(kit.models_lib(), set().union(*(devices(text) for _, text in subckts.values())),
                             folder, used=[corner.process])
    lib = ROOT / "lib" / f"ixcor_{CORNER}.lib"
    return SimpleNamespace(kit=kit, directions=pin_directions(views), functions=cell_functions(views),
                           subckts=subckts, include=include, models=models, lib=lib, caps=pin_capacitances(lib),
                           header=read_header(kit.liberty_path(CORNER)), corner=corner, folder=folder)


def stage(instance, cell, pins, edges, start):
    """One stage 50 ps long; the times only set the deck's length."""
    return Stage(instance, cell, *pins, *edges, start, 40e-12, start + 50e-12, 40e-12, 3e-15)


def tied_path(launch_edge: str) -> TimedPath:
    """r_l/CLK -> q -> u1 -> qn -> u2/B -> m -> u3/A -> p -> r_c/D of tied_side.json."""
    q = launch_edge
    stages = (stage("r_l", DFXTP, ("CLK", "Q"), ("rise", q), 0.0),
              stage("u1", INV, ("A", "Y"), (q, other(q)), 300e-12),
              stage("u2", NAND, ("B", "Y"), (other(q), q), 350e-12),
              stage("u3", NOR, ("A", "Y"), (q, other(q)), 400e-12))
    return TimedPath("r_l", "r_c", "D", other(q), stages, 450e-12)


def glitch_path() -> TimedPath:
    stages = (stage("r_q", DFXTP, ("CLK", "Q"), ("rise", "fall"), 0.0),
              stage("u1", INV, ("A", "Y"), ("fall", "rise"), 300e-12),
              stage("u7", NAND, ("A", "Y"), ("rise", "fall"), 350e-12))
    return TimedPath("r_q", "r_o", "D", "fall", stages, 400e-12)


def decks(parts, netlist, path):
    found = sensitise(netlist, parts.functions, path)
    assert not found.unsensitisable, found.reason
    arguments = (parts.corner, parts.header, TIMING, str(parts.models), str(parts.include),
                 parts.subckts, parts.caps, "trap", 5e-4)
    return found, reduced_deck(netlist, path, found, *arguments), full_deck(netlist, path, found, *arguments)


@pytest.fixture(scope="module")
def tied(parts):
    return read_netlist(TIED, parts.directions)


@pytest.fixture(scope="module")
def glitch(parts):
    netlist = read_netlist(GLITCH, parts.directions)
    found, reduced, full = decks(parts, netlist, glitch_path())
    return SimpleNamespace(netlist=netlist, found=found, reduced=reduced, full=full)


def simulate(parts, deck, name):
    runner = Runner(deck.text, parts.folder, name, Cache(None), parts.kit.spice_init())
    try:
        return run_deck(deck, runner, parts.header, parts.corner.vdd, 200e-12)
    finally:
        runner.close()


def printed(parts, deck, name) -> dict[str, float]:
    """The values ngspice prints for a deck's measurements, unchecked."""
    lines, keys = commands(deck, parts.header, parts.corner.vdd, 200e-12)
    runner = Runner(deck.text, parts.folder, name, Cache(None), parts.kit.spice_init())
    try:
        return runner.run(lines, keys)
    finally:
        runner.close()


def instance_lines(text: str) -> dict[str, list[str]]:
    """Instance name -> the deck nodes on its subcircuit's ports, in order."""
    found = {}
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            found[words[0][1:]] = words[1:-1]
    return found


def capacitors(text: str) -> dict[str, float]:
    """Deck node -> the capacitor on it, in farads."""
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("c")}


# a side input that the reduced deck ties and the full deck drives

@pytest.mark.spice
@pytest.mark.parametrize("launch_edge, least", [("fall", 2.0), ("rise", 0.5)])
def test_tied_side_input_shows_at_its_stage(parts, tied, launch_edge, least):
    """u2's side input s is driven by an o21ai_0 whose cone the launch register does not reach, so the
    reduced deck ties s to vpwr and the full deck drives it. The two decks hold the same circuit up to u2's
    input, and u2's delay differs by more than any stage's before it.

    Measured with `taskset -c 2,3 .venv/bin/python -m pytest -q -s -p no:xdist tests/test_full_deck.py
    -k tied_side_input_shows` on the decks with one launch clock edge, delay_pct (reduced against full) at q,
    qn, m and p:

    | launch | q | qn | m | p | s in the full deck |
    | --- | --- | --- | --- | --- | --- |
    | fall | +0.000% | +0.000% | -3.352% | -0.291% | 1.712 to 1.815 V, a move of 4.91% of the supply |
    | rise | +0.000% | +0.000% | +1.086% | -1.355% | 1.787 to 1.906 V, a move of 5.88% of the supply |

    `least` is about half the difference measured at m, and each stage before m must stay within
    0.25%, ten times the largest difference measured there."""
    path = tied_path(launch_edge)
    found, reduced, full = decks(parts, tied, path)
    assert found.frames[0]["s"] is True
    assert reduced.tied["s"] is True and "s" not in reduced.nodes
    assert instance_lines(reduced.text)["u2"][0] == "vpwr"
    assert "s" not in full.tied and instance_lines(full.text)["u2"][0] == node_name("s")
    assert ("s", True) in full.side_nets and "s" not in [net for net, _ in reduced.side_nets]
    assert ("u_s", O21AI, "ideal source") in replaced_cells(tied, path, reduced.kept)[2]

    ours = simulate(parts, reduced, f"tied_reduced_{launch_edge}")
    values = printed(parts, full, f"tied_full_{launch_edge}")
    whole = evaluate(full, values, parts.header, parts.corner.vdd, 0.0)
    rows = deck_differences(ours, whole)
    side = [net for net, _ in full.side_nets].index("s")
    print(f"{launch_edge} launch: " + ", ".join(f"{row.net} {row.delay_pct:+.3f}%" for row in rows)
          + f"; in the full deck s moves {whole.side_move * 100:.2f}% of the supply, between "
          f"{values[f'l{side}']:.4g} and {values[f'u{side}']:.4g} V")

    assert [(row.net, row.edge) for row in rows] == full.measured
    assert [row.net for row in rows] == ["q", "qn", "m", "p"]
    assert whole.side_net == "s" and ours.side_net is None
    at = rows[2]
    assert abs(at.delay_pct) >= least
    for row in rows[:2]:
        assert abs(row.delay_pct) < abs(at.delay_pct)
        assert abs(row.delay_pct) <= 0.25


# the glitch case in the full deck

def test_glitch_full_deck_drives_every_side_input_cone(glitch):
    assert glitch.full.side_nets == [("s", True)]
    assert {"r_x", "r_y", "u4", "u5", "u6"} <= set(glitch.full.kept)
    assert sorted(glitch.full.held) == ["r_o", "r_x", "r_y"]
    assert {"x", "y", "s"} <= set(glitch.full.nodes)


@pytest.mark.spice
def test_glitch_full_deck_fails_on_its_side_input(parts, glitch):
    """s dips when q falls in the full deck as in the reduced deck, and the run must fail naming s. Measured
    with `-k glitch_full_deck_fails -s`: s moves 50.0% of the supply, to 0.900 V, in both decks."""
    with pytest.raises(DeckGlitch, match=r"side input s moves \d+\.\d% of the supply") as caught:
        simulate(parts, glitch.full, "glitch_full")
    print(caught.value)


def glitch_values(deck, vdd):
    """Values a clean run of the glitch case's deck would print, with s at its held 1 throughout."""
    values = {"tclk": 4.25e-9}
    for index, name in enumerate(sorted(deck.held)):
        values[f"h{index}"] = vdd if deck.held[name] else 0.0
    for index, (net, edge) in enumerate(deck.measured):
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        values |= {f"t{index}": 4.5e-9 + index * 1e-10, f"s{index}": 50e-12, f"b{index}": start, f"e{index}": end,
                   f"r{index}": 0.0}
    return values | {"u0": vdd, "l0": vdd}


@pytest.mark.parametrize("direction", ["dip", "overshoot"])
@pytest.mark.parametrize("move, fails", [(0.099, False), (0.101, True)])
def test_full_deck_side_input_just_inside_and_past_ten_percent(parts, glitch, direction, move, fails):
    deck, vdd = glitch.full, parts.corner.vdd
    values = glitch_values(deck, vdd)
    if direction == "dip":
        values["l0"] = vdd * (1 - move)
    else:
        values["u0"] = vdd * (1 + move)
    keys = commands(deck, parts.header, vdd, 200e-12)[1]
    assert sorted(values) == sorted(keys)
    if fails:
        with pytest.raises(DeckGlitch, match="side input s moves 10.1%"):
            evaluate(deck, values, parts.header, vdd, 1.0)
    else:
        result = evaluate(deck, values, parts.header, vdd, 1.0)
        assert result.side_move == pytest.approx(move) and result.side_net == "s" and result.kind == FULL


# what the full deck holds

def test_full_deck_holds_every_instance_and_ties_only_input_ports(parts, tied):
    found, reduced, full = decks(parts, tied, tied_path("fall"))
    assert (reduced.kind, full.kind) == (REDUCED, FULL)
    assert full.kept[:4] == ["r_l", "u1", "u2", "u3"]
    assert sorted(full.kept) == sorted(tied.instances) and len(set(full.kept)) == len(full.kept)
    assert sorted(instance_lines(full.text)) == sorted(tied.instances)
    assert full.devices == sum(transistors(parts.subckts[instance.cell][1]) for instance in tied.instances.values())
    assert full.devices > reduced.devices

    # only input ports are tied, the clock excepted, which reaches CLK pins alone
    assert full.tied == {net: found.frames[0][net] for net in ("t", "hd", "e", "f", "g", "rst_n")}
    assert set(full.tied) < set(tied.inputs)
    lines = instance_lines(full.text)
    for name, instance in tied.instances.items():
        for port, node in zip(parts.subckts[instance.cell][0], lines[name]):
            net = instance.pins.get(port)
            if port in SUPPLY:
                expected = SUPPLY[port]
            elif port == "CLK":
                expected = "clk_launch" if name == "r_l" else "vgnd"
            elif (name, port) == ("r_l", "D"):
                expected = "d_launch"
            elif net in tied.inputs:
                expected = "vpwr" if found.frames[0][net] else "vgnd"
            else:
                expected = node_name(net)
            assert node == expected, f"{name}/{port}"

    # every register at its state by .ic on both storage nodes, the launch register at its value before
    states = dict(found.states, r_l=found.launch_before)
    assert sorted(states) == sorted(name for name, instance in tied.instances.items() if instance.cell in STORAGE)
    assert full.held == found.states
    for name, state in states.items():
        for storage, follows in STORAGE[tied.instances[name].cell].items():
            level = parts.corner.vdd if state == follows else 0.0
            assert f".ic v(x{name}.{storage})={level:g}" in full.text.splitlines()


def test_full_deck_differs_from_the_reduced_only_in_instances_and_capacitors(parts, tied):
    found, reduced, full = decks(parts, tied, tied_path("fall"))

    def rest(text):
        return [line for line in text.splitlines() if line and not line.startswith(("*", "x", "c", ".ic"))]

    assert rest(full.text) == rest(reduced.text)
    assert sum(line.startswith(("vclk_launch", "vd_launch")) for line in rest(full.text)) == 2
    assert (full.measured, full.launch_time, full.stop, full.ramp) == \
        (reduced.measured, reduced.launch_time, reduced.stop, reduced.ramp)

    # the reduced deck's registers and cells appear in the full deck as they are, but u2, whose side input the
    # reduced deck ties
    ours, whole = instance_lines(reduced.text), instance_lines(full.text)
    assert [name for name in ours if ours[name] != whole[name]] == ["u2"]
    initial = [line for line in full.text.splitlines() if line.startswith(".ic")]
    kept = [line for line in reduced.text.splitlines() if line.startswith(".ic")]
    extra = [line.split("=")[0] for line in initial if line not in kept]
    assert extra == [f".ic v(xr_h.{storage})" for storage in STORAGE[DFXTP]] and set(kept) < set(initial)
    assert reduced.held.items() < full.held.items()

    # capacitors: the reduced deck's on w for u_y and u_w, which it leaves out, and the full deck's on z and v,
    # output ports whose drivers only it holds
    caps = parts.caps
    assert sorted(capacitors(reduced.text)) == ["n_nd", "n_o", "n_w"]
    assert sorted(capacitors(full.text)) == ["n_nd", "n_o", "n_v", "n_z"]
    assert capacitors(reduced.text)["n_w"] == pytest.approx(caps[INV]["A"] + caps[A21OI]["A1"], rel=0, abs=1e-20)
    assert capacitors(full.text)["n_z"] == pytest.approx(TIMING.output_load, rel=0, abs=1e-20)


def test_launch_register_d_net_carries_the_pin_capacitance_in_both_decks(parts, tied):
    """The launch register's D net nd, which u_t drives and only r_l/D loads, carries the D pin's capacitance
    from lib/ixcor_tt_025C_1v80.lib, while the source d_launch drives the pin itself."""
    found, reduced, full = decks(parts, tied, tied_path("fall"))
    expected = pin_capacitances(ROOT / "lib" / "ixcor_tt_025C_1v80.lib")[DFXTP]["D"]
    assert 0.5e-15 < expected < 5e-15
    assert tied.loads("nd") == [("r_l", "D")]
    for deck in (reduced, full):
        assert capacitors(deck.text)[node_name("nd")] == pytest.approx(expected, rel=0, abs=1e-20)
        assert instance_lines(deck.text)["r_l"][:2] == ["clk_launch", "d_launch"]
        assert "n_nd" not in instance_lines(deck.text)["r_l"]


def test_full_deck_refuses_a_cell_outside_the_reduced_deck_without_netlist_or_state(parts, tied):
    path = tied_path("fall")
    subckts = {cell: value for cell, value in parts.subckts.items() if cell != O21AI}
    found = sensitise(tied, parts.functions, path)
    arguments = (parts.corner, parts.header, TIMING, str(parts.models), str(parts.include), subckts, parts.caps,
                 "trap", 5e-4)
    reduced_deck(tied, path, found, *arguments)
    with pytest.raises(PathError, match=f"no netlist for {O21AI}"):
        full_deck(tied, path, found, *arguments)

    found.states.pop("r_h")
    arguments = arguments[:5] + (parts.subckts,) + arguments[6:]
    reduced_deck(tied, path, found, *arguments)
    with pytest.raises(PathError, match="gives no state for register r_h"):
        full_deck(tied, path, found, *arguments)


# the cells a reduced deck replaces

def test_replaced_cells_name_sources_and_capacitors(parts, tied):
    """u_s drives u2's side input s, which the reduced deck ties; u_y and u_w load w, the output of u_x, which
    loads the path net p, so the reduced deck drives w and puts a capacitor for them. u3's side input g is an
    input port, tied in every deck, and nothing stands for it."""
    path = tied_path("fall")
    found, reduced, _ = decks(parts, tied, path)
    replaced = replaced_cells(tied, path, reduced.kept)
    assert replaced == [[], [], [("u_s", O21AI, "ideal source")],
                        [("u_w", A21OI, "capacitor"), ("u_y", INV, "capacitor")]]
    assert "g" in reduced.tied and tied.driver("g") is None
    assert {"u_s", "u_w", "u_y"}.isdisjoint(reduced.kept)
    assert node_name("w") in capacitors(reduced.text) and reduced.tied["s"] is True


def test_replaced_cells_do_not_follow_the_order_of_the_instances(parts, tied, tmp_path):
    path = tied_path("fall")
    data = json.loads(TIED.read_text())
    module = data["modules"]["tied_side"]
    module["cells"] = dict(reversed(list(module["cells"].items())))
    backwards = tmp_path / "tied_side_reversed.json"
    backwards.write_text(json.dumps(data))
    turned = read_netlist(backwards, parts.directions)
    assert list(turned.instances) == list(reversed(list(tied.instances)))

    kept = decks(parts, tied, path)[1].kept
    turned_kept = decks(parts, turned, path)[1].kept
    assert turned_kept == kept
    forward = replaced_cells(tied, path, kept)
    assert [len(cells) for cells in forward[2:]] == [1, 2]
    assert replaced_cells(turned, path, list(reversed(turned_kept))) == forward
    assert replaced_cells(tied, path, list(reversed(kept))) == forward


# the difference figure

def deck_result(kind, crossings, path="r_l/CLK -> r_c/D"):
    return DeckResult(path, [Crossing(net, edge, arrival, 30e-12) for net, edge, arrival in crossings], 0.0, None,
                      40, 1.0, kind=kind)


REDUCED_CROSSINGS = [("q", "fall", 1000.0e-12), ("m", "rise", 1234.5e-12)]
FULL_CROSSINGS = [("q", "fall", 998.0e-12), ("m", "rise", 1230.0e-12)]


def test_deck_differences_against_a_figure_written_out():
    rows = deck_differences(deck_result(REDUCED, REDUCED_CROSSINGS), deck_result(FULL, FULL_CROSSINGS))
    assert [(row.net, row.edge) for row in rows] == [("q", "fall"), ("m", "rise")]

    # q: 1000.0 against 998.0 ps from the launch clock, both the arrival and the stage delay
    # +2.0 ps = 2.0 / 998.0 = +0.2004008 %
    assert rows[0].difference == pytest.approx(2.0e-12, rel=0, abs=1e-18)
    assert rows[0].percent == pytest.approx(0.2004008016, rel=0, abs=1e-9)
    assert rows[0].delay_pct == pytest.approx(0.2004008016, rel=0, abs=1e-9)

    # m: arrival 1234.5 against 1230.0 ps, +4.5 ps = 4.5 / 1230.0 = +0.3658537 %; the stage's delay 234.5
    # against 232.0 ps, +2.5 ps = 2.5 / 232.0 = +1.0775862 %
    assert (rows[1].reduced, rows[1].full) == (1234.5e-12, 1230.0e-12)
    assert rows[1].difference == pytest.approx(4.5e-12, rel=0, abs=1e-18)
    assert rows[1].percent == pytest.approx(0.3658536585, rel=0, abs=1e-9)
    assert rows[1].delay_pct == pytest.approx(1.0775862069, rel=0, abs=1e-9)


def test_deck_differences_of_a_faster_reduced_deck_are_negative():
    rows = deck_differences(deck_result(REDUCED, FULL_CROSSINGS), deck_result(FULL, REDUCED_CROSSINGS))
    assert rows[1].difference == pytest.approx(-4.5e-12, rel=0, abs=1e-18)
    assert rows[1].percent == pytest.approx(-100 * 4.5 / 1234.5, rel=0, abs=1e-9)
    assert rows[1].delay_pct == pytest.approx(-100 * 2.5 / 234.5, rel=0, abs=1e-9)


@pytest.mark.parametrize("reduced, full, words", [
    (REDUCED_CROSSINGS, [("q", "fall", 998.0e-12), ("p", "rise", 1230.0e-12)], r"crossing 1 is m \(rise\) in the "
     r"reduced deck and p \(rise\) in the full deck"),
    (REDUCED_CROSSINGS, [("q", "fall", 998.0e-12), ("m", "fall", 1230.0e-12)], r"m \(rise\) in the reduced deck "
     r"and m \(fall\)"),
    (REDUCED_CROSSINGS, FULL_CROSSINGS[:1], "the reduced deck measured 2 crossings and the full deck 1"),
    (REDUCED_CROSSINGS[:1], FULL_CROSSINGS, "the reduced deck measured 1 crossings and the full deck 2"),
    (REDUCED_CROSSINGS, [], "the reduced deck measured 2 crossings and the full deck 0"),
    (REDUCED_CROSSINGS, [("q", "fall", 998.0e-12), ("m", "rise", 998.0e-12)], "delay to m is 0 ps, not positive"),
    (REDUCED_CROSSINGS, [("q", "fall", 998.0e-12), ("m", "rise", 990.0e-12)], "delay to m is -8 ps, not positive"),
    (REDUCED_CROSSINGS, [("q", "fall", 0.0), ("m", "rise", 1230.0e-12)], "delay to q is 0 ps, not positive"),
])
def test_deck_differences_refuse_decks_that_do_not_match(reduced, full, words):
    with pytest.raises(PathError, match=words):
        deck_differences(deck_result(REDUCED, reduced), deck_result(FULL, full))


def test_deck_differences_take_a_full_deck_delay_just_above_zero():
    full = [("q", "fall", 998.0e-12), ("m", "rise", 998.001e-12)]
    rows = deck_differences(deck_result(REDUCED, REDUCED_CROSSINGS), deck_result(FULL, full))
    assert rows[1].delay_pct == pytest.approx(100 * (234.5 - 0.001) / 0.001, rel=1e-6, abs=0)


def test_deck_differences_refuse_results_given_in_the_wrong_kinds():
    with pytest.raises(PathError):
        deck_differences(deck_result(FULL, FULL_CROSSINGS), deck_result(REDUCED, REDUCED_CROSSINGS))


def test_deck_differences_refuse_results_of_two_paths():
    with pytest.raises(PathError):
        deck_differences(deck_result(REDUCED, REDUCED_CROSSINGS, "r_l/CLK -> r_c/D"),
                         deck_result(FULL, FULL_CROSSINGS, "r_l/CLK -> r_x/D"))


def test_replaced_cells_name_both_roles_of_one_cell(parts):
    netlist = read_netlist(CASES / "dual_role.json", parts.directions)
    stages = (stage("r_l", DFXTP, ("CLK", "Q"), ("rise", "rise"), 0.0),
              stage("u1", INV, ("A", "Y"), ("rise", "fall"), 300e-12),
              stage("u2", O21AI, ("A1", "Y"), ("fall", "rise"), 350e-12))
    path = TimedPath("r_l", "r_c", "D", "rise", stages, 400e-12)
    found, reduced, _ = decks(parts, netlist, path)
    assert "r_z" not in reduced.kept and reduced.tied == {"s2": True}
    assert "s1" in reduced.nodes and ("r_z", "D") in netlist.loads("s1")
    assert ("r_z", DFXTP, "capacitor and ideal source") in replaced_cells(netlist, path, reduced.kept)[2]


# a load cell whose other input follows the launch

MOVING = ROOT / "tests" / "cases" / "paths" / "moving_load_input.json"


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_load_cell_whose_other_input_follows_the_launch_keeps_its_cone(parts, kind):
    """u_l loads the path net p, and its input B is on n, which follows the launch register through u2 and u3.
    The reduced deck tied n to its value before the launch, found that it moves and stopped the run; it now keeps
    u3, the cone of n, as the full deck does."""
    netlist = read_netlist(MOVING, parts.directions)
    stages = (stage("r_l", DFXTP, ("CLK", "Q"), ("rise", "rise"), 0.0),
              stage("u1", INV, ("A", "Y"), ("rise", "fall"), 300e-12))
    path = TimedPath("r_l", "r_c", "D", "fall", stages, 350e-12, kind=kind)
    found, reduced, full = decks(parts, netlist, path)
    assert found.frames[0]["n"] != found.frames[1]["n"]
    assert {"u_l", "u2", "u3"} <= set(reduced.kept)
    assert "n" in reduced.nodes and "n" not in reduced.tied
    assert "n" in full.nodes
