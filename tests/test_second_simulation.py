"""Figures the sign-off command does not simulate tightly, against decks written here.

Pin capacitance is compared with the small-signal capacitance of an AC analysis,
averaged over the input's DC bias, and max_capacitance with one transient at that
load. Both decks are written in this file and share nothing with ixcor's bench.
"""

import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from ixcor.corners import corner
from ixcor.kit import Kit

CORNER = "ss_100C_1v60"


def written_pin(libs, cell, pin):
    path = next(lib for lib in libs if lib.parent.name == CORNER)
    library = parse_liberty(path.read_text())
    for group in library.get_groups("cell"):
        if group.args[0] == cell:
            for pin_group in group.get_groups("pin"):
                if pin_group.args[0] == pin:
                    return pin_group
    pytest.fail(f"{path} has no {cell} pin {pin}")


def ngspice(deck_text, folder, keys):
    deck = folder / "check.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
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
