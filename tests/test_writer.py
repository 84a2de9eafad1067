import math
import shutil
import subprocess
from dataclasses import replace

import pytest
from liberty.parser import parse_liberty

from ixcor.kit import Kit
from ixcor.liberty.header import read_header
from ixcor.liberty.writer import capacitive_load_unit_text, time_unit_text, write_liberty
from ixcor.model import Cell, PgPin, Pin, Table, TimingArc

INDEX_1 = [10e-12, 100e-12]
INDEX_2 = [1e-15, 2e-15, 4e-15]
VALUES = [[21e-12, 30e-12, 47e-12], [52e-12, 61e-12, 78.12345678e-12]]


@pytest.fixture(scope="module")
def header():
    return read_header(Kit().liberty_path("ss_100C_1v60"))


def tiny_cell(values=VALUES, fall_transition=True):
    table = Table(INDEX_1, INDEX_2, values)
    arc = TimingArc("A", "negative_unate", cell_rise=table, rise_transition=table, cell_fall=table)
    if fall_transition:
        arc.fall_transition = Table(INDEX_1, INDEX_2, [row[::-1] for row in values])
    pg_pins = [
        PgPin("VGND", "primary_ground", "VGND"),
        PgPin("VNB", "pwell", "VNB"),
        PgPin("VPB", "nwell", "VPB"),
        PgPin("VPWR", "primary_power", "VPWR"),
    ]
    pins = [
        Pin("A", "input", capacitance=2.3e-15, rise_capacitance=2.4e-15, fall_capacitance=2.2e-15, max_transition=1.5e-9),
        Pin("Y", "output", function="!A", max_capacitance=0.1e-12, timing=[arc]),
    ]
    return Cell("ixcor_test_inv", 3.75, pg_pins, pins)


def test_round_trip(header, tmp_path):
    path = tmp_path / "tiny.lib"
    write_liberty(path, "tiny", header, [tiny_cell()], "ixcor test")

    text = path.read_text()
    assert text.startswith("/*")
    assert "ixcor test" in text.split("*/")[0]
    library = parse_liberty(text)
    assert library["time_unit"] == "1ns"
    assert library["slew_lower_threshold_pct_rise"] == 20

    cell = library.get_group("cell", "ixcor_test_inv")
    assert cell["area"] == 3.75
    pin_a = cell.get_group("pin", "A")
    assert pin_a["capacitance"] == pytest.approx(2.3e-15 / 1e-12, rel=1e-9)
    assert pin_a["max_transition"] == pytest.approx(1.5, rel=1e-9)

    timing = cell.get_group("pin", "Y").get_group("timing")
    table = timing.get_group("cell_rise")
    assert table.get_array("index_1")[0] == pytest.approx([t / 1e-9 for t in INDEX_1], rel=1e-9)
    assert table.get_array("index_2")[0] == pytest.approx([c / 1e-12 for c in INDEX_2], rel=1e-9)
    for row, expected in zip(table.get_array("values"), VALUES):
        assert list(row) == pytest.approx([t / 1e-9 for t in expected], rel=1e-9)


def test_nan_rejected(header, tmp_path):
    values = [row[:] for row in VALUES]
    values[1][2] = math.nan
    with pytest.raises(ValueError, match="values"):
        write_liberty(tmp_path / "nan.lib", "nan", header, [tiny_cell(values)], "ixcor test")


def test_half_pair_rejected(header, tmp_path):
    with pytest.raises(ValueError, match="fall_transition"):
        write_liberty(tmp_path / "half.lib", "half", header, [tiny_cell(fall_transition=False)], "ixcor test")


def test_opensta_reads(header, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"

    path = tmp_path / "tiny.lib"
    write_liberty(path, "tiny", header, [tiny_cell()], "ixcor test")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs ixcor_read_done\n")
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)

    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "ixcor_read_done" in output
    problems = [line for line in output.splitlines() if "Warning" in line or "Error" in line]
    assert problems == []


@pytest.mark.parametrize("seconds, text", [(1e-12, "1ps"), (1e-11, "10ps"), (1e-10, "100ps"), (1e-9, "1ns"), (1e-9 * (1 + 0.5e-9), "1ns")])
def test_time_unit_text(seconds, text):
    assert time_unit_text(seconds) == text


@pytest.mark.parametrize("seconds", [1e-8, 1e-13, 5e-12, 1e-9 * (1 + 2e-9), 0.0, -1e-9, math.nan, math.inf])
def test_time_unit_text_rejects(seconds):
    with pytest.raises(ValueError, match="time_unit"):
        time_unit_text(seconds)


@pytest.mark.parametrize("farads, text", [
    (1e-12, ("1", "pf")),
    (999e-12, ("999", "pf")),
    (1e-15, ("1", "ff")),
    (999e-15, ("999", "ff")),
    (1000e-15, ("1", "pf")),
    (1e-12 * (1 - 5e-10), ("1", "pf")),
])
def test_capacitive_load_unit_text(farads, text):
    assert capacitive_load_unit_text(farads) == text


@pytest.mark.parametrize("farads", [1.5e-15, 1e-18, 1e-9, 1e-9 * (1 - 5e-10), 0.0, -1e-12, math.nan, math.inf])
def test_capacitive_load_unit_text_rejects(farads):
    with pytest.raises(ValueError, match="capacitive_load_unit"):
        capacitive_load_unit_text(farads)


@pytest.mark.parametrize("name, value", [("time_unit", 1e-6), ("capacitive_load_unit", 1.5e-15)])
def test_unit_rejected_by_writer(header, tmp_path, name, value):
    path = tmp_path / "units.lib"
    with pytest.raises(ValueError, match=name):
        write_liberty(path, "units", replace(header, **{name: value}), [tiny_cell()], "ixcor test")
    assert not path.exists()


@pytest.mark.parametrize("pin, name", [
    ("A", "capacitance"),
    ("A", "rise_capacitance"),
    ("A", "fall_capacitance"),
    ("Y", "max_capacitance"),
])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_capacitance_rejected(header, tmp_path, pin, name, value):
    cell = tiny_cell()
    setattr(cell.pin(pin), name, value)
    with pytest.raises(ValueError, match=f"pin {pin} {name} is {value}"):
        write_liberty(tmp_path / "capacitance.lib", "capacitance", header, [cell], "ixcor test")


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("value", [math.nan, -math.inf])
def test_non_finite_index_rejected(header, tmp_path, axis, value):
    cell = tiny_cell()
    table = cell.pin("Y").timing[0].fall_transition
    # a fresh list, because the table shares INDEX_1 and INDEX_2 with every other test
    setattr(table, axis, [value, *getattr(table, axis)[1:]])
    with pytest.raises(ValueError, match=f"fall_transition {axis} is {value}"):
        write_liberty(tmp_path / "index.lib", "index", header, [cell], "ixcor test")
