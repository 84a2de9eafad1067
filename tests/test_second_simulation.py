"""Written figures against decks written here, which share nothing with ixcor's bench."""

import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from ixcor.corners import corner
from ixcor.kit import Kit
from ixcor.liberty.header import read_header
from ixcor.spice.session import ONE_THREAD

CORNER = "ss_n40C_1v60"


def written_pin(libs, cell, pin):
    path = next(lib for lib in libs if lib.stem.endswith(CORNER))
    library = parse_liberty(path.read_text())
    for group in library.get_groups("cell"):
        if group.args[0] == cell:
            for pin_group in group.get_groups("pin"):
                if pin_group.args[0] == pin:
                    return pin_group
    pytest.fail(f"{path} has no {cell} pin {pin}")


def written_table(libs, cell, pin, related, name):
    """index_1 and values in seconds, index_2 in farads."""
    timing = next(group for group in written_pin(libs, cell, pin).get_groups("timing")
                  if group["related_pin"] == related)
    table = timing.get_group(name)
    index_1 = [value * 1e-9 for value in table.get_array("index_1")[0]]
    index_2 = [value * 1e-12 for value in table.get_array("index_2")[0]]
    values = [[value * 1e-9 for value in row] for row in table.get_array("values")]
    return index_1, index_2, values


def ngspice(deck_text, folder, keys):
    # the kit's init sits beside the deck, where ngspice reads it as .spiceinit, with one thread as in ixcor's runs
    (folder / ".spiceinit").write_text(Kit().spice_init_path().read_text() + f"\n{ONE_THREAD}\n")
    deck = folder / "check.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=600)
    values = {}
    for key in keys:
        match = re.search(rf"^{key}\s*=\s*(\S+)", done.stdout, re.MULTILINE)
        if not match:
            pytest.fail(f"ngspice printed no {key}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        values[key] = float(match.group(1))
    return values


def preamble(kit, where):
    return (f"* second simulation\n.lib \"{kit.models_lib()}\" {where.process}\n"
            f".include \"{kit.netlist_path()}\"\n.temp {where.temp:g}\n"
            f"vvpwr vpwr 0 {where.vdd:g}\n")


@pytest.mark.long
def test_pin_capacitance_against_ac_analysis(built_libs, tmp_path):
    kit, where = Kit(), corner(CORNER)
    pin = written_pin(built_libs, "sky130_fd_sc_hd__inv_1", "A")
    written = float(pin["capacitance"]) * 1e-12

    # small-signal capacitance at 33 biases, inverter output loaded by 0.5 fF
    points = 33
    lines = [preamble(kit, where),
             "vin a 0 dc 0 ac 1", "x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1", "cy y 0 0.5f",
             ".control"]
    for k in range(points):
        bias = where.vdd * k / (points - 1)
        lines += [f"alter vin dc = {bias:.6g}", "ac lin 1 1e6 1e6",
                  f"let c{k} = abs(imag(i(vin))) / (2 * pi * 1e6)", f"print c{k}"]
    lines += [".endc", ".end", ""]
    values = ngspice("\n".join(lines), tmp_path, [f"c{k}" for k in range(points)])
    capacitances = [values[f"c{k}"] for k in range(points)]
    average = (sum(capacitances) - (capacitances[0] + capacitances[-1]) / 2) / (points - 1)

    # charge over swing against the bias average of the small-signal capacitance
    assert written == pytest.approx(average, rel=0.2, abs=0), (written, average)


@pytest.mark.long
def test_pin_capacitance_of_each_edge(built_libs, tmp_path):
    kit, where = Kit(), corner(CORNER)
    header = read_header(kit.liberty_path(CORNER))
    pin = written_pin(built_libs, "sky130_fd_sc_hd__inv_1", "A")
    written = {"rise": float(pin["rise_capacitance"]) * 1e-12, "fall": float(pin["fall_capacitance"]) * 1e-12}

    # one inverter with a 0.5 fF load and 100 ps ramps, charge between the slew thresholds over their swing
    ramp = {edge: header.ramp_time(100e-12, edge) for edge in ("rise", "fall")}
    rise_at, fall_at = 200e-12, 3e-9
    windows = {}
    lower, upper = header.slew_thresholds("rise")
    windows["rise"] = (rise_at + lower * ramp["rise"], rise_at + upper * ramp["rise"], (upper - lower) * where.vdd)
    lower, upper = header.slew_thresholds("fall")
    windows["fall"] = (fall_at + (1 - upper) * ramp["fall"], fall_at + (1 - lower) * ramp["fall"],
                       (upper - lower) * where.vdd)
    deck = "\n".join([
        preamble(kit, where),
        f"vin a 0 pwl(0 0 {rise_at:.6g} 0 {rise_at + ramp['rise']:.6g} {where.vdd:g} "
        f"{fall_at:.6g} {where.vdd:g} {fall_at + ramp['fall']:.6g} 0)",
        "x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1", "cy y 0 0.5f",
        ".option method=gear reltol=1e-5",
        ".control", "tran 0.1p 6n 0 0.5p",
        *[f"meas tran q{edge} integ i(vin) from={start:.6g} to={end:.6g}" for edge, (start, end, _) in windows.items()],
        ".endc", ".end", ""])
    charges = ngspice(deck, tmp_path, ["qrise", "qfall"])
    simulated = {"rise": -charges["qrise"] / windows["rise"][2], "fall": charges["qfall"] / windows["fall"][2]}

    # each edge within 3%, and the two edges far enough apart that a swap misses by more than that
    for edge in ("rise", "fall"):
        assert written[edge] == pytest.approx(simulated[edge], rel=0.03, abs=0), (edge, written, simulated)
    assert abs(simulated["rise"] - simulated["fall"]) > 0.06 * simulated["rise"], simulated


@pytest.mark.long
def test_max_capacitance_gives_max_transition(built_libs, tmp_path):
    kit, where = Kit(), corner(CORNER)
    pin = written_pin(built_libs, "sky130_fd_sc_hd__inv_1", "Y")
    load = float(pin["max_capacitance"]) * 1e-12

    # 1.5 ns input slew is 2.5 ns full swing with 20/80 thresholds; rising and falling output
    deck = "\n".join([
        preamble(kit, where),
        f"vin a 0 pwl(0 0 1n 0 3.5n {where.vdd:g} 30n {where.vdd:g} 32.5n 0)",
        "x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1", f"cy y 0 {load:.6g}",
        ".option method=gear reltol=1e-5 trtol=0.15",
        ".control", "tran 1p 60n 0 10p",
        f"meas tran fall trig v(y) val={0.8 * where.vdd:g} fall=1 targ v(y) val={0.2 * where.vdd:g} fall=1",
        f"meas tran rise trig v(y) val={0.2 * where.vdd:g} rise=1 targ v(y) val={0.8 * where.vdd:g} rise=1",
        ".endc", ".end", ""])
    slews = ngspice(deck, tmp_path, ["fall", "rise"])

    # max_capacitance is the least load at which either edge reaches 1.5 ns
    assert max(slews.values()) == pytest.approx(1.5e-9, rel=0.02, abs=0), slews


@pytest.mark.long
def test_slowest_history_against_a_dc_start(committed_libs, tmp_path):
    """a21oi_1 A1 cell_rise with A2=1 and B1=0, where node a_113_297 floats between off pfets.

    From a DC start the edge is slower than right after a rising A1, and the table must hold the slower.
    """
    kit, where = Kit(), corner(CORNER)
    header = read_header(kit.liberty_path(CORNER))
    # a21oi_1 is in the committed mapping set, not in the sample
    index_1, index_2, values = written_table(committed_libs, "sky130_fd_sc_hd__a21oi_1", "Y", "A1", "cell_rise")
    i = min(range(len(index_1)), key=lambda k: abs(index_1[k] - 212e-12))
    j = min(range(len(index_2)), key=lambda k: abs(index_2[k] - 10e-15))
    slew, load, table = index_1[i], index_2[j], values[i][j]

    vdd = where.vdd
    rise, fall = header.ramp_time(slew, "rise"), header.ramp_time(slew, "fall")
    vin, vout = header.input_threshold("fall") * vdd, header.output_threshold("rise") * vdd

    def cell_rise(preceding):
        if preceding:
            source = f"pwl(0 0 100p 0 {100e-12 + rise:.6g} {vdd:g} 5n {vdd:g} {5e-9 + fall:.6g} 0)"
        else:
            source = f"pwl(0 {vdd:g} 5n {vdd:g} {5e-9 + fall:.6g} 0)"
        deck = "\n".join([
            preamble(kit, where),
            f"va1 a1 0 {source}", f"va2 a2 0 {vdd:g}", "vb1 b1 0 0",
            "x1 a1 a2 b1 0 0 vpwr vpwr y sky130_fd_sc_hd__a21oi_1", f"cy y 0 {load:.6g}",
            ".option method=gear reltol=1e-5",
            ".control", "tran 0.1p 12n 0 1p",
            f"meas tran delay trig v(a1) val={vin:.6g} td=4.9n fall=1 targ v(y) val={vout:.6g} td=4.9n rise=1",
            ".endc", ".end", ""])
        return ngspice(deck, tmp_path, ["delay"])["delay"]

    settled, after = cell_rise(False), cell_rise(True)

    # the case only tells the histories apart where they differ by more than the bound below
    assert settled - after > 0.005 * settled, (settled, after)
    assert table == pytest.approx(settled, rel=0.005, abs=0), (slew, load, table, settled, after)
