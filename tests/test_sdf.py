"""SDF round trip through OpenSTA on small gate netlists, and the parsing of what it writes."""

import re
import shutil
from decimal import Decimal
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
    # rise and fall, min, typ and max of four IOPATHs and seven INTERCONNECTs
    assert (check.mismatched, check.compared) == (0, 66)


@pytest.mark.parametrize("picoseconds, within", [(1.005, False), (0.995, True)])
def test_raised_delay_against_the_tolerance(written, tmp_path, picoseconds, within):
    """A deliberate change to a copy of the written SDF: the first inverter's delays are raised, so the path's
    annotated arrival moves by just over or just under 1 ps. The rewritten SDF fails either."""
    path, check = written
    copy = raised(check, tmp_path, "first", picoseconds)
    again = sdf.read_back(*netlist("chain"), tmp_path / "trip", path, CORNER, copy)
    print(f"raised by {picoseconds} ps: difference {again.difference * 1e12:.4f} ps")
    assert again.difference == pytest.approx(picoseconds * 1e-12, rel=0, abs=2e-15)
    assert ("more than 1 ps" in again.reason()) != within
    assert again.mismatched == 4
    assert not again.passed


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
    assert (check.mismatched, check.compared) == (0, 6 * (7 + 9))
    assert check.passed, check.reason()


@pytest.mark.parametrize("edges", EDGES, ids=lambda edges: f"A {edges[0]} X {edges[1]}")
def test_round_trip_fails_without_the_conditions(tmp_path, edges):
    """A deliberate change to a copy of ixcor's Liberty: the when and sdf_cond lines are taken out, so the two
    IOPATHs of mix/A to X (and of B to X) cannot be told apart and the reader gives both groups the values of
    the last. The negative unate edges show it in the arrival, and every edge in the rewritten SDF."""
    stripped = tmp_path / "unconditioned.lib"
    stripped.write_text("".join(line for line in LIBERTY.read_text().splitlines(keepends=True)
                                if not line.lstrip().startswith(("when :", "sdf_cond :"))))
    check = sdf.round_trip(CASES / "binate.v", "binate", stripped, SDC, tmp_path / "trip",
                           xor2_path(tmp_path, edges), CORNER)
    print(f"{edges}: difference {check.difference * 1e12:.4f} ps; {check.reason()}")
    assert check.shared == ("mix/A->X",)
    assert not check.passed
    # rise and fall, min and max of the first IOPATH of each pair
    assert check.mismatched == 8
    assert "mix IOPATH A X rise min (" in check.reason()
    positive = edges[0] == edges[1]
    assert (abs(check.difference) <= sdf.ARRIVAL_TOLERANCE) == positive


# whole design

def off_path(tmp_path):
    """spur's worst setup path with the shipped Liberty, and its round trip with ixcor's."""
    (path,) = sta.select(CASES / "spur.v", "spur", Kit().liberty_path(CORNER), SDC, tmp_path / "select", 1)
    assert "spur" not in {stage.instance for stage in path.stages}
    check = sdf.round_trip(*netlist("spur"), tmp_path / "trip", path, CORNER)
    assert check.passed, check.reason()
    assert check.mismatched == 0
    return path, check


def test_value_off_the_path_fails(tmp_path):
    """A deliberate change to a copy of the written SDF: the rise delay (max) of the inverter spur, which the
    worst path does not cross, is lowered by 10 ps. The copy reads cleanly and keeps the path's arrival."""
    path, check = off_path(tmp_path)
    text = check.sdf.read_text()
    block = re.search(r"\(INSTANCE spur\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH A Y \(([\d.]+)::([\d.]+)\)", text)
    assert block, f"no IOPATH of spur in {check.sdf}"
    old = Decimal(block.group(2))
    copy = tmp_path / "off_path.sdf"
    copy.write_text(text[:block.start(2)] + str(old - Decimal("0.010000")) + text[block.end(2):])

    again = sdf.read_back(*netlist("spur"), tmp_path / "again", path, CORNER, copy)
    print(again.reason())
    assert again.annotated_arrival == check.annotated_arrival
    assert abs(again.difference) <= sdf.ARRIVAL_TOLERANCE
    assert again.annotated == again.arcs
    assert again.mismatched == 1
    assert not again.passed
    assert again.reason().endswith(f"keys: spur IOPATH A Y rise max ({old * 1000:.3f} ps from the Liberty, "
                                   f"{(old - Decimal('0.01')) * 1000:.3f} ps when rewritten)")


def test_timescale_in_picoseconds_fails(written, tmp_path):
    """A deliberate change to a copy of the written SDF: TIMESCALE 1ps in place of 1ns, which OpenSTA reads
    without a warning."""
    path, check = written
    copy = edited(check, tmp_path, "(TIMESCALE 1ns)", "(TIMESCALE 1ps)")
    again = sdf.read_back(*netlist("chain"), tmp_path / "trip", path, CORNER, copy)
    print(again.reason())
    assert again.annotated == again.arcs
    # min and max, rise and fall of the four IOPATHs; the INTERCONNECTs are zero in either unit
    assert again.mismatched == 16
    assert not again.passed


def test_mismatch_fails_the_check():
    check = sdf.SdfCheck(CORNER, Path("chain.sdf"), "launch/CLK -> capture/D", 1e-10, 1e-10, 4, 4,
                         mismatched=2, mismatches=("first IOPATH A Y rise max (1.000 ps from the Liberty, "
                                                   "2.000 ps when rewritten)",), compared=66)
    assert not check.passed
    assert check.reason() == ("OpenSTA's SDF of the annotated design and the Liberty's SDF disagree at 2 of 66 "
                              "keys: first IOPATH A Y rise max (1.000 ps from the Liberty, 2.000 ps when "
                              "rewritten), ...")
    assert sdf.SdfCheck(CORNER, Path("chain.sdf"), "launch/CLK -> capture/D", 1e-10, 1e-10, 4, 4).passed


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


# values of the SDF that was read

def wrapped(entries: str) -> str:
    """An SDF of write_sdf's layout around the ABSOLUTE entries of one instance, u."""
    return ('(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "t")\n (DIVIDER /)\n (TIMESCALE 1ns)\n (CELL\n'
            '  (CELLTYPE "sky130_fd_sc_hd__xor2_1")\n  (INSTANCE u)\n  (DELAY\n   (ABSOLUTE\n' + entries
            + '   )\n  )\n )\n)\n')


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_interconnect_delay(order):
    values = {1: "(0.000200::0.000200)", 2: "(-0.000300::0.000100) (0.000000::0.000000)"}
    text = wrapped("".join(f"    (INTERCONNECT u{index}/Y v/A {values[index]})\n" for index in order))
    assert sdf.interconnect_delay(sdf.delays(text)) == pytest.approx(0.3e-12, rel=0, abs=1e-20)


def test_no_interconnect_is_no_delay():
    assert sdf.interconnect_delay(sdf.delays(wrapped("    (IOPATH A X (0.1::0.1) (0.2::0.2))\n"))) == 0


@pytest.mark.parametrize("entries, message", [
    ("    (INTERCONNECT u/Y v/A (0.0::x))\n", "not a number"),
    ("    (INTERCONNECT u/Y v/A)\n", "not an INTERCONNECT of two pins and its delays"),
])
def test_garbled_interconnect_fails(entries, message):
    with pytest.raises(PathError, match=message):
        sdf.delays(wrapped(entries))


def test_shared_pairs_leave_conditional_iopaths_out():
    text = wrapped("""\
    (IOPATH A X (0.1::0.1) (0.2::0.2))
    (IOPATH A X (0.3::0.3) (0.4::0.4))
    (COND A == 1'b1
     (IOPATH B X (0.1::0.1) (0.2::0.2)))
    (COND A == 1'b0
     (IOPATH B X (0.3::0.3) (0.4::0.4)))
    (IOPATH B Y (0.1::0.1) (0.2::0.2))
""")
    assert sdf.shared_pairs(sdf.delays(text)) == {("u", "A", "X")}


# SDF values

SDF = """\
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "chain")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT launch/Q first/A (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xor2_1")
  (INSTANCE mix)
  (DELAY
   (ABSOLUTE
    (COND (A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)
     (IOPATH CIN X (0.100952::0.100952) (0.047361::0.047361)))
    (IOPATH A X (0.073600::0.073600) (0.031810::0.031810))
   )
  )
 )
)
"""
IOPATH = "    (IOPATH A X (0.073600::0.073600) (0.031810::0.031810))\n"


def rewritten(old: str, new: str) -> list[str]:
    assert old in SDF
    return sdf.compare(sdf.delays(SDF), sdf.delays(SDF.replace(old, new, 1)))


def test_sdf_values_are_keyed():
    values = sdf.delays(SDF)
    assert len(values) == 3 * 6
    condition = "(A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)"
    assert values[sdf.Key("mix", condition, "IOPATH CIN X", 1, "fall", "max")] == Decimal("47.361e-12")
    assert values[sdf.Key("mix", None, "IOPATH A X", 1, "rise", "typ")] is None
    assert values[sdf.Key("", None, "INTERCONNECT launch/Q first/A", 1, "fall", "min")] == 0
    assert sdf.compare(values, sdf.delays(SDF)) == []


def test_missing_key_fails():
    """A deliberate change to a copy of SDF as the rewritten one: the IOPATH A X is left out."""
    assert rewritten(IOPATH, "") == [f"mix IOPATH A X {transition} {position} ({value} from the Liberty, absent "
                                     "when rewritten)" for transition, values in (("rise", "73.600 ps"),
                                                                                 ("fall", "31.810 ps"))
                                     for position, value in (("min", values), ("typ", "empty"), ("max", values))]


def test_extra_key_fails():
    """A deliberate change to a copy of SDF as the rewritten one: a second IOPATH A X, as write_sdf gives a pin pair
    of two timing groups without sdf_cond."""
    found = rewritten(IOPATH, IOPATH + IOPATH)
    assert len(found) == 6
    assert found[0] == "mix IOPATH A X #2 rise min (absent from the Liberty, 73.600 ps when rewritten)"


@pytest.mark.parametrize("liberty, again, passes", [
    ("0.073600", "0.073601", True), ("0.073601", "0.073600", True),
    ("0.073600", "0.073602", False), ("0.073602", "0.073600", False)])
def test_value_against_the_tolerance(liberty, again, passes):
    """A deliberate change to copies of SDF: values 1 fs apart agree and 2 fs apart do not, whichever SDF holds
    the larger."""
    text = SDF.replace("(0.073600::0.073600)", f"(0.073600::{liberty})")
    found = sdf.compare(sdf.delays(text), sdf.delays(text.replace(f"(0.073600::{liberty})",
                                                                  f"(0.073600::{again})")))
    if passes:
        assert found == []
    else:
        assert found == [f"mix IOPATH A X rise max ({float(liberty) * 1e3:.3f} ps from the Liberty, "
                         f"{float(again) * 1e3:.3f} ps when rewritten)"]


def test_merged_rise_and_fall():
    """write_sdf gives one delay where rise and fall are equal, which stands for both. Each rewritten SDF is a
    deliberate change to a copy of SDF."""
    assert rewritten(IOPATH, "    (IOPATH A X (0.073600::0.073600) (0.073600::0.073600))\n") != []
    same = SDF.replace(IOPATH, "    (IOPATH A X (0.073600::0.073600) (0.073600::0.073600))\n")
    assert sdf.compare(sdf.delays(same), sdf.delays(same.replace("(0.073600::0.073600) (0.073600::0.073600)",
                                                                 "(0.073600::0.073600)"))) == []
    found = rewritten("(0.073600::0.073600) (0.031810::0.031810)", "() (0.031810::0.031810)")
    assert found == ["mix IOPATH A X rise min (73.600 ps from the Liberty, empty when rewritten)",
                     "mix IOPATH A X rise max (73.600 ps from the Liberty, empty when rewritten)"]


def test_values_compare_in_seconds():
    """Deliberate changes to copies of SDF: TIMESCALE 1ps alone, and 100ps with every value scaled to it."""
    # min and max, rise and fall of the two IOPATHs; the INTERCONNECT is zero in either unit
    assert len(rewritten("(TIMESCALE 1ns)", "(TIMESCALE 1ps)")) == 8
    picoseconds = SDF.replace("(TIMESCALE 1ns)", "(TIMESCALE 100ps)")
    picoseconds = re.sub(r"\d+\.\d+", lambda number: f"{float(number.group(0)) * 10:.5f}", picoseconds)
    assert sdf.compare(sdf.delays(SDF), sdf.delays(picoseconds)) == []


@pytest.mark.parametrize("old, new, message", [
    ("(TIMESCALE 1ns)\n", "", "0 TIMESCALE entries"),
    ("(TIMESCALE 1ns)\n", "(TIMESCALE 1ns)\n (TIMESCALE 1ns)\n", "2 TIMESCALE entries"),
    ("(TIMESCALE 1ns)", "(TIMESCALE 1fs)", r"line 5 \(not a TIMESCALE"),
    ("(0.073600::", "(0.07x600::", r"line 22 \(not a number\)"),
    ("(0.073600::0.073600)", "(0.073600)", "not min:typ:max"),
    ("(0.031810::0.031810))", "(0.031810::0.031810) (0.1::0.1))", "3 delays where write_sdf writes one or two"),
    ("(IOPATH A X", "(IOPATH (posedge A) X", "not an IOPATH of two pins"),
    ("(IOPATH A X (0.073600::0.073600) (0.031810::0.031810))", "(IOPATH A X)", "not an IOPATH of two pins"),
    ("   (ABSOLUTE\n    (COND", "   (INCREMENT\n    (COND", r"line 19 \(not an ABSOLUTE"),
    ("    (IOPATH A X", "    (WIDTH A X", "not an IOPATH, a COND"),
    ("  (DELAY\n   (ABSOLUTE\n    (COND", "  (TIMINGCHECK\n   (ABSOLUTE\n    (COND", "not a DELAY"),
    ("  (INSTANCE mix)\n", "", "without one CELLTYPE and one INSTANCE"),
    ("(INSTANCE mix)", "(INSTANCE mix other)", "not an INSTANCE of one name"),
    (" (CELL\n  (CELLTYPE \"sky130", " (CELLS\n  (CELLTYPE \"sky130", "not a header entry or a CELL"),
    ("(CELLTYPE \"chain\")", "(CELLTYPE \"chain)", "no SDF token"),
    ("    (INTERCONNECT launch/Q first/A (0.000000::0.000000))", "    (INTERCONNECT launch/Q first/A (0.0::0.0)",
     "never closed"),
    ("   )\n  )\n )\n)\n", "   )\n  )\n )\n)\n)\n", "closes nothing"),
    ("(DELAYFILE", "(DELAYFILES", "not one DELAYFILE"),
])
def test_garbled_sdf_values_fail(old, new, message):
    assert old in SDF
    with pytest.raises(PathError, match=message):
        sdf.delays(SDF.replace(old, new, 1))


def test_empty_sdf_fails():
    with pytest.raises(PathError, match="the SDF is empty"):
        sdf.delays(" \n")
