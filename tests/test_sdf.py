"""SDF round trip through OpenSTA on small gate netlists, and the parsing of what it writes."""

import re
import shutil
from pathlib import Path

import pytest

from conftest import ROOT
from ixcor.kit import Kit
from ixcor.path import sdf, sta
from ixcor.path.model import PathError

CASES = Path(__file__).parent / "cases" / "sdf"
CORNER = "tt_025C_1v80"
LIBERTY = ROOT / "lib" / f"ixcor_{CORNER}.lib"
SDC = CASES / "clock.sdc"


def netlist(top: str) -> tuple[Path, str, Path, Path]:
    return CASES / f"{top}.v", top, LIBERTY, SDC


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The chain's worst setup path with the shipped Liberty, and its round trip with ixcor's."""
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    folder = tmp_path_factory.mktemp("chain")
    (path,) = sta.select(CASES / "chain.v", "chain", Kit().liberty_path(CORNER), SDC, folder / "select", 1)
    check = sdf.round_trip(*netlist("chain"), folder / "trip", path, CORNER)
    return path, check


def edited(check: sdf.SdfCheck, folder: Path, old: str, new: str) -> Path:
    text = check.sdf.read_text()
    assert old in text, f"{old!r} is not in {check.sdf}"
    copy = folder / "edited.sdf"
    copy.write_text(text.replace(old, new, 1))
    return copy


def raised(check: sdf.SdfCheck, folder: Path, instance: str, picoseconds: float) -> Path:
    """A copy of the SDF with every delay of the instance's IOPATH raised."""
    text = check.sdf.read_text()
    block = re.search(rf"\(INSTANCE {instance}\)\s*\(DELAY\s*\(ABSOLUTE\s*(\(IOPATH [^\n]*)", text)
    assert block, f"no IOPATH of {instance} in {check.sdf}"
    line = block.group(1)
    higher = re.sub(r"\d+\.\d+", lambda number: f"{float(number.group(0)) + picoseconds * 1e-3:.6f}", line)
    copy = folder / "raised.sdf"
    copy.write_text(text[:block.start(1)] + higher + text[block.end(1):])
    return copy


# round trip

def test_round_trip_passes(written):
    path, check = written
    print(f"{check.path}: Liberty {check.liberty_arrival * 1e12:.3f} ps, annotated "
          f"{check.annotated_arrival * 1e12:.3f} ps, difference {check.difference * 1e12:.4f} ps")
    assert check.passed, check.reason()
    assert check.path == path.name == "launch/CLK -> capture/D"
    # two registers' CLK to Q and two inverters, and seven nets with the clock's two
    assert (check.annotated, check.arcs, check.net_arcs) == (4, 4, 7)
    assert check.shared == ()
    assert check.liberty_arrival > 0


@pytest.mark.parametrize("picoseconds, passes", [(1.005, False), (0.995, True)])
def test_raised_delay_against_the_tolerance(written, tmp_path, picoseconds, passes):
    """A deliberate change to a copy of the written SDF: the first inverter's delays are raised, so the path's
    annotated arrival moves by just over or just under 1 ps."""
    path, check = written
    copy = raised(check, tmp_path, "first", picoseconds)
    again = sdf.read_back(*netlist("chain"), tmp_path / "trip", path, CORNER, copy)
    print(f"raised by {picoseconds} ps: difference {again.difference * 1e12:.4f} ps")
    assert again.difference == pytest.approx(picoseconds * 1e-12, rel=0, abs=2e-15)
    assert again.passed == passes, again.reason()
    if not passes:
        assert "more than 1 ps" in again.reason()


def test_unannotated_cell_arc_fails(written, tmp_path):
    """A deliberate change to a copy of the written SDF: the second inverter's IOPATH is left out."""
    path, check = written
    text = check.sdf.read_text()
    block = re.search(r" \(CELL\n  \(CELLTYPE \"sky130_fd_sc_hd__inv_1\"\)\n  \(INSTANCE second\)\n.*?\n \)\n", text,
                      re.DOTALL)
    assert block, f"no CELL of second in {check.sdf}"
    copy = tmp_path / "short.sdf"
    copy.write_text(text.replace(block.group(0), "", 1))
    again = sdf.read_back(*netlist("chain"), tmp_path / "trip", path, CORNER, copy)
    assert (again.annotated, again.arcs) == (3, 4)
    assert not again.passed
    assert again.reason() == "the SDF annotated 3 of 4 cell arcs"


def test_interconnect_delay_fails(written, tmp_path):
    """A deliberate change to a copy of the written SDF: the net from the launch register to the first inverter
    gets 0.5 ps, which would leave the arrival within 1 ps."""
    path, check = written
    copy = edited(check, tmp_path, "(INTERCONNECT launch/Q first/A (0.000000::0.000000))",
                  "(INTERCONNECT launch/Q first/A (0.000500::0.000500))")
    with pytest.raises(PathError, match="interconnect delay of 0.5000 ps where the netlist has no parasitics"):
        sdf.read_back(*netlist("chain"), tmp_path / "trip", path, CORNER, copy)


def test_unannotated_net_arc_fails(written, tmp_path):
    """A deliberate change to a copy of the written SDF: the net from the first inverter to the second is left
    out."""
    path, check = written
    copy = edited(check, tmp_path, "    (INTERCONNECT first/Y second/A (0.000000::0.000000))\n", "")
    with pytest.raises(PathError, match="annotated 6 of 7 net arcs"):
        sdf.read_back(*netlist("chain"), tmp_path / "trip", path, CORNER, copy)


@pytest.mark.parametrize("change", ["truncated", "broken number", "missing parenthesis"])
def test_garbled_sdf_fails_to_read(written, tmp_path, change):
    path, check = written
    text = check.sdf.read_text()
    copy = tmp_path / "garbled.sdf"
    if change == "truncated":
        copy.write_text(text[:len(text) // 2])
    elif change == "broken number":
        copy = edited(check, tmp_path, "(IOPATH A Y (0.", "(IOPATH A Y (0.x")
    else:
        copy = edited(check, tmp_path, "(INSTANCE first)", "(INSTANCE first")
    with pytest.raises(PathError, match=r"Error: \d+ .*syntax error"):
        sdf.read_back(*netlist("chain"), tmp_path / "trip", path, CORNER, copy)


def test_unknown_instance_fails_on_the_warning(written, tmp_path):
    path, check = written
    copy = edited(check, tmp_path, "(INSTANCE first)", "(INSTANCE nosuch)")
    with pytest.raises(PathError, match=r"Warning \d+: .*instance nosuch not found"):
        sdf.read_back(*netlist("chain"), tmp_path / "trip", path, CORNER, copy)


def test_missing_sdf_fails(written, tmp_path):
    path, check = written
    with pytest.raises(PathError, match="the SDF .*none.sdf is missing"):
        sdf.read_back(*netlist("chain"), tmp_path / "trip", path, CORNER, tmp_path / "none.sdf")
    with pytest.raises(PathError, match="the SDF .*none.sdf is missing"):
        sta.retime(*netlist("chain"), tmp_path / "retime", [path], sdf=tmp_path / "none.sdf")


def test_sdf_mode_without_a_file_fails(tmp_path):
    environment = sta.design(*netlist("chain")) | {"IXCOR_MODE": "sdf"}
    with pytest.raises(PathError, match="IXCOR_SDF names no file to write"):
        sta.run_sta(environment, tmp_path, ["chain.sdf"])


def xor2_path(tmp_path, edges):
    """binate's worst setup path through the xor2 from mix/A with the given input and output edges."""
    paths = sta.select(CASES / "binate.v", "binate", Kit().liberty_path(CORNER), SDC, tmp_path / "select", 8,
                       per_endpoint=8)
    through = [path for path in paths
               if (path.stages[-1].instance, path.stages[-1].input_pin) == ("mix", "A")
               and (path.stages[-1].input_edge, path.stages[-1].output_edge) == edges]
    assert through, f"OpenSTA gave no path through mix/A {edges[0]} to X {edges[1]}"
    return through[0]


EDGES = [("rise", "rise"), ("fall", "fall"), ("rise", "fall"), ("fall", "rise")]


@pytest.mark.parametrize("edges", EDGES, ids=lambda edges: f"A {edges[0]} X {edges[1]}")
def test_round_trip_through_both_senses_of_an_xor2(tmp_path, edges):
    """ixcor's xor2 has a positive and a negative unate timing group from A to X, each with the when and
    sdf_cond of its side state, so write_sdf gives each IOPATH A X its own COND."""
    check = sdf.round_trip(*netlist("binate"), tmp_path / "trip", xor2_path(tmp_path, edges), CORNER)
    print(f"{edges}: difference {check.difference * 1e12:.4f} ps")
    assert check.shared == ()
    assert check.passed, check.reason()


@pytest.mark.parametrize("edges", EDGES[2:], ids=lambda edges: f"A {edges[0]} X {edges[1]}")
def test_round_trip_fails_without_the_conditions(tmp_path, edges):
    """A deliberate change to a copy of ixcor's Liberty: the when and sdf_cond lines are taken out, so the two
    IOPATHs of mix/A to X cannot be told apart and the reader gives both groups the values of the last, which
    the negative unate edges show."""
    stripped = tmp_path / "unconditioned.lib"
    stripped.write_text("".join(line for line in LIBERTY.read_text().splitlines(keepends=True)
                                if not line.lstrip().startswith(("when :", "sdf_cond :"))))
    check = sdf.round_trip(CASES / "binate.v", "binate", stripped, SDC, tmp_path / "trip",
                           xor2_path(tmp_path, edges), CORNER)
    print(f"{edges}: difference {check.difference * 1e12:.4f} ps")
    assert check.shared == ("mix/A->X",)
    assert not check.passed


# annotation report

REPORT = """\
                                                          Not   
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             4           3           1
internal net arcs                     3           3           0
net arcs from primary inputs          3           3           0
net arcs to primary outputs           1           1           0
----------------------------------------------------------------
                                     11          10           1

Unannotated Arcs
 delay              second/A -> second/Y 
"""


def test_annotation_report_parses():
    rows = sdf.read_annotation(REPORT)
    assert rows == {"cell arcs": (4, 3), "internal net arcs": (3, 3), "net arcs from primary inputs": (3, 3),
                    "net arcs to primary outputs": (1, 1)}


@pytest.mark.parametrize("old, new, message", [
    ("cell arcs                             4           3           1\n", "", "no row of cell arcs"),
    ("4           3           1", "4           3           2", "do not add up"),
    ("11          10           1", "12          10           2", "not the sums of its rows"),
    (" delay              second/A -> second/Y \n", "", "lists 0 cell and 0 net arcs as unannotated"),
    ("Unannotated Arcs\n", "Annotated Arcs\n", "no list of unannotated arcs"),
    ("internal net arcs ", "internal wire arcs ", "wire arcs, which is not read here"),
    (" delay              second/A", " delay second/A and", "unparsed line"),
    ("Delay type", "Check type", "header"),
])
def test_garbled_annotation_report_fails(old, new, message):
    assert old in REPORT
    with pytest.raises(PathError, match=message):
        sdf.read_annotation(REPORT.replace(old, new, 1))


def test_empty_annotation_report_fails():
    with pytest.raises(PathError, match="ends before its totals"):
        sdf.read_annotation("")


# SDF lines

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_interconnect_delay(order):
    values = {1: "(0.000200::0.000200)", 2: "(-0.000300::0.000100) (0.000000::0.000000)"}
    text = "(TIMESCALE 1ns)\n" + "".join(f"    (INTERCONNECT u{index}/Y v/A {values[index]})\n" for index in order)
    assert sdf.interconnect_delay(text) == pytest.approx(0.3e-12, rel=0, abs=1e-20)


@pytest.mark.parametrize("text, message", [
    ("    (INTERCONNECT u/Y v/A (0.0::0.0))\n", "TIMESCALE"),
    ("(TIMESCALE 1ns)\n    (INTERCONNECT u/Y v/A (0.0::x))\n", "not a number"),
    ("(TIMESCALE 1ns)\n    (INTERCONNECT u/Y v/A)\n", "unparsed INTERCONNECT"),
])
def test_garbled_interconnect_fails(text, message):
    with pytest.raises(PathError, match=message):
        sdf.interconnect_delay(text)


def test_shared_pairs_leave_conditional_iopaths_out():
    text = """\
  (INSTANCE mix)
    (IOPATH A X (0.1::0.1) (0.2::0.2))
    (IOPATH A X (0.3::0.3) (0.4::0.4))
    (COND A == 1'b1
     (IOPATH B X (0.1::0.1) (0.2::0.2)))
    (COND A == 1'b0
     (IOPATH B X (0.3::0.3) (0.4::0.4)))
  (INSTANCE other)
    (IOPATH A X (0.1::0.1) (0.2::0.2))
"""
    assert sdf.shared_pairs(text) == {("mix", "A", "X")}
