"""OpenSTA path reports: parsing, joining, choice of the worst paths, and real runs on a small design."""

import json
import os
import shutil
import subprocess
from dataclasses import replace
from decimal import Decimal
from pathlib import Path

import pytest

from conftest import ROOT
from ixcor.kit import Kit
from ixcor.path import sta
from ixcor.path.model import PathError, TimedPath

FIXTURES = Path(__file__).parent / "fixtures" / "sta"
CASES = Path(__file__).parent / "cases" / "sta"
CORNER = "tt_025C_1v80"
PATH_SET = ["inv_1", "buf_1", "nand2_1", "nor2_1", "or2_1", "xor2_1", "xnor2_1", "a21oi_1", "o21ai_0",
            "dfxtp_1", "dfrtp_2"]

# seconds
MAP_TIMEOUT = 300


def fixture(name: str) -> str:
    return (FIXTURES / name).read_text()


def select_reports(json_text: str | None = None, report_text: str | None = None,
                   units_text: str | None = None) -> list[TimedPath]:
    return sta.parse_reports(fixture("select.json") if json_text is None else json_text,
                             fixture("select.txt") if report_text is None else report_text,
                             fixture("units.txt") if units_text is None else units_text)


def edited(name: str, old: str, new: str) -> str:
    text = fixture(name)
    assert old in text, f"{old!r} is not in {name}"
    return text.replace(old, new, 1)


# parsing

def test_selected_paths_parse():
    paths = select_reports()
    assert [path.name for path in paths] == ["_26_/CLK -> _24_/D", "_26_/CLK -> _29_/D", "_25_/CLK -> _30_/D"]
    first = paths[0]
    assert (first.launch, first.capture, first.capture_pin, first.end_edge) == ("_26_", "_24_", "D", "rise")
    assert len(first.stages) == 5
    launch = first.stages[0]
    assert (launch.input_pin, launch.output_pin, launch.input_edge, launch.output_edge) == ("CLK", "Q", "rise", "rise")
    # the clock transition of add3.sdc, from the text report
    assert launch.input_slew == pytest.approx(0.1e-9, rel=1e-12, abs=0)
    assert launch.arrival == pytest.approx(0.347707e-9, rel=1e-12, abs=0)
    assert launch.load == pytest.approx(0.006937e-12, rel=1e-12, abs=0)
    assert first.arrival == pytest.approx(0.861895e-9, rel=1e-12, abs=0)
    assert first.required == pytest.approx(1.929056e-9, rel=1e-12, abs=0)
    assert first.slack == pytest.approx(1.067161e-9, rel=1e-12, abs=0)
    for before, after in zip(first.stages, first.stages[1:]):
        assert after.input_arrival == before.arrival
        assert after.input_slew == before.slew
    assert first.pins[0] == ("_26_/CLK", "rise")
    assert first.pins[-1] == ("_24_/D", "rise")
    assert [stage.sense for stage in first.stages[1:]] == ["negative_unate"] * 4


def test_retimed_path_parses_unconstrained():
    (path,) = sta.parse_reports(fixture("retime.json"), fixture("retime.txt"), fixture("units.txt"))
    assert path.required is None and path.slack is None
    assert path.pins == select_reports()[0].pins
    assert path.arrival == pytest.approx(0.805376e-9, rel=1e-12, abs=0)


def test_hold_paths_parse():
    paths = sta.parse_reports(fixture("hold_select.json"), fixture("hold_select.txt"), fixture("units.txt"), "hold")
    assert [path.name for path in paths] == ["_26_/CLK -> _23_/D", "_32_/CLK -> _24_/D", "_28_/CLK -> _30_/D"]
    assert all(path.kind == "hold" for path in paths)
    first = paths[0]
    assert len(first.stages) == 2
    assert first.arrival == pytest.approx(0.407882e-9, rel=1e-12, abs=0)
    # a hold check's required time is the hold time, here negative, and its slack the arrival less it
    assert first.required == pytest.approx(-0.024817e-9, rel=1e-12, abs=0)
    assert first.slack == pytest.approx(first.arrival - first.required, abs=1.5e-15)
    assert [path.slack for path in paths] == sorted(path.slack for path in paths)


def test_retimed_hold_path_parses_unconstrained():
    (path,) = sta.parse_reports(fixture("hold_retime.json"), fixture("hold_retime.txt"), fixture("units.txt"),
                                "hold")
    assert path.kind == "hold" and path.required is None and path.slack is None
    held = sta.parse_reports(fixture("hold_select.json"), fixture("hold_select.txt"), fixture("units.txt"), "hold")
    assert path.pins == held[0].pins
    assert path.arrival == pytest.approx(0.406103e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("kind, reports", [("setup", "hold_select"), ("hold", "select")])
def test_path_of_the_other_kind_fails(kind, reports):
    with pytest.raises(PathError, match="paths were asked for"):
        sta.parse_reports(fixture(f"{reports}.json"), fixture(f"{reports}.txt"), fixture("units.txt"), kind)


def test_unknown_kind_fails():
    with pytest.raises(PathError, match="neither setup nor hold"):
        sta.parse_reports(fixture("select.json"), fixture("select.txt"), fixture("units.txt"), "recovery")


def test_no_path_found_is_empty():
    assert sta.parse_reports('{"checks": [\n]\n}\n', "No paths found.\n", fixture("units.txt")) == []


def test_units():
    units = sta.read_units(fixture("units.txt"))
    assert units == {"time": Decimal("1e-9"), "capacitance": Decimal("1e-12")}


@pytest.mark.parametrize("units", [
    " capacitance 1pF\n",
    " time 1ns\n",
    " time 1hs\n capacitance 1pF\n",
    " time 1ns\n capacitance 1pV\n",
])
def test_missing_or_unknown_unit_fails(units):
    with pytest.raises(PathError, match="report_units"):
        sta.read_units(units)


# garbled or missing sections

def without_key(key: str, where: str) -> str:
    data = json.loads(fixture("select.json"))
    check = data["checks"][0]
    if where == "check":
        del check[key]
    else:
        del check["source_path"][1][key]
    return json.dumps(data)


@pytest.mark.parametrize("json_text, message", [
    (fixture("select.json")[:4000], "not JSON"),
    ('{"paths": []}', "no list of checks"),
    (without_key("source_path", "check"), "no source_path"),
    (without_key("source_clock_path", "check"), "no source_clock_path"),
    (without_key("arrival", "point"), "_12_/B in the JSON report has no arrival"),
    (without_key("pin", "point"), "has no pin"),
    (without_key("required_time", "check"), "no required_time"),
])
def test_garbled_or_missing_json_fails(json_text, message):
    with pytest.raises(PathError, match=message):
        select_reports(json_text=json_text)


@pytest.mark.parametrize("old, new, message", [
    ("0.347707 ^ _26_/Q", "0.34x707 ^ _26_/Q", "not a number"),
    ("2    0.006937    0.078277", "2   0.006937     0.078277", "out of its columns"),
    ("                      0.078277    0.000000    0.347707 ^ _12_/B (sky130_fd_sc_hd__nand2_1)\n", "",
     "which lacks _12_/B"),
    ("^ _12_/B (sky130_fd_sc_hd__nand2_1)\n", "^ _12_/B (sky130_fd_sc_hd__nand2_1)\n" + " " * 60 + "stray words\n",
     "unparsed line in the data path"),
    ("0.861895   data arrival time\n\n", "\n", "unparsed line"),
    ("1.067161   slack (MET)", "", "no required time or slack"),
    ("Path Type: max", "Path Type: typ", "not a max or min path"),
    ("Path Type: max", "Path Type: min", "max path in the JSON report and a min path in the text"),
    ("Endpoint: _24_", "Endpoint: _29_", "runs from _26_ to _29_"),
    ("-0.861895   data arrival time", "-0.861896   data arrival time", "subtracts another arrival"),
    ("1.929056   data required time", "1.929057   data required time", "two required times"),
    ("-0.070944    1.929056   library setup time", "-0.070944    1.929056   clock uncertainty",
     "unparsed line after the data path"),
])
def test_garbled_or_missing_text_fails(old, new, message):
    with pytest.raises(PathError, match=message):
        select_reports(report_text=edited("select.txt", old, new))


def test_text_without_paths_or_notice_fails():
    with pytest.raises(PathError, match="holds no path"):
        select_reports(json_text='{"checks": []}', report_text="")


def test_path_counts_must_agree():
    text = fixture("select.txt")
    two = text[:text.index("Startpoint: _25_")]
    with pytest.raises(PathError, match="3 paths and the text report 2"):
        select_reports(report_text=two)


# text against JSON: the JSON's 3.477e-10 s and the text's 6 decimals of a ns allow 0.0000505 ns either way

@pytest.mark.parametrize("time, agrees", [
    ("0.347750", True), ("0.347751", False), ("0.347650", True), ("0.347649", False)])
def test_arrival_agrees_to_the_printed_digits(time, agrees):
    text = edited("select.txt", "0.347707 ^ _26_/Q", f"{time} ^ _26_/Q")
    if agrees:
        arrival = select_reports(report_text=text)[0].stages[0].arrival
        assert arrival == pytest.approx(float(time) * 1e-9, rel=1e-12, abs=0)
    else:
        with pytest.raises(PathError, match="arrival at _26_/Q"):
            select_reports(report_text=text)


@pytest.mark.parametrize("slack, agrees", [("1.067500", True), ("1.067501", False)])
def test_slack_agrees_to_the_printed_digits(slack, agrees):
    text = edited("select.txt", "1.067161   slack (MET)", f"{slack}   slack (MET)")
    if agrees:
        assert select_reports(report_text=text)[0].slack == pytest.approx(float(slack) * 1e-9, rel=1e-12, abs=0)
    else:
        with pytest.raises(PathError, match="slack"):
            select_reports(report_text=text)


def test_zero_in_the_json_is_exact():
    assert sta.agree(Decimal("0.000e+00"), Decimal("0.000000"), Decimal("1e-9"))
    assert not sta.agree(Decimal("0.000e+00"), Decimal("0.000001"), Decimal("1e-9"))


def test_pin_mismatch_fails():
    text = edited("select.txt", "^ _12_/B (sky130_fd_sc_hd__nand2_1)", "^ _12_/A (sky130_fd_sc_hd__nand2_1)")
    with pytest.raises(PathError, match="_12_/B .* where the text has _12_/A"):
        select_reports(report_text=text)


def test_load_mismatch_fails():
    text = edited("select.txt", "0.006937    0.078277", "0.006947    0.078277")
    with pytest.raises(PathError, match="load at _26_/Q"):
        select_reports(report_text=text)


def test_unconstrained_text_with_constrained_json_fails():
    retimed = fixture("retime.json").replace('"type": "unconstrained"', '"type": "check"')
    with pytest.raises(PathError, match="unconstrained in the text report and not in the JSON"):
        sta.parse_reports(retimed, fixture("retime.txt"), fixture("units.txt"))


# choice of the worst paths

def timed(launch: str, capture: str, slack: float | None, arrival: float, kind: str = "setup") -> TimedPath:
    if slack is None:
        required = None
    else:
        required = slack + arrival if kind == "setup" else arrival - slack
    return TimedPath(launch, capture, "D", "rise", (), arrival, required, slack, kind)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_paths_by_slack(reverse):
    worse, better = timed("_1_", "_9_", 0.1e-9, 2e-9), timed("_2_", "_8_", 0.2e-9, 3e-9)
    paths = [better, worse] if reverse else [worse, better]
    assert sta.worst_paths(paths, 2) == [worse, better]
    assert sta.worst_paths(paths, 1) == [worse]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_paths_tie_goes_to_later_arrival(reverse):
    later, earlier = timed("_2_", "_8_", 0.1e-9, 3e-9), timed("_1_", "_9_", 0.1e-9, 2e-9)
    paths = [earlier, later] if reverse else [later, earlier]
    assert sta.worst_paths(paths, 2) == [later, earlier]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_hold_paths_by_slack(reverse):
    worse, better = timed("_1_", "_9_", 0.3e-9, 0.5e-9, "hold"), timed("_2_", "_8_", 0.4e-9, 0.4e-9, "hold")
    paths = [better, worse] if reverse else [worse, better]
    assert sta.worst_paths(paths, 2) == [worse, better]
    assert sta.worst_paths(paths, 1) == [worse]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_hold_paths_tie_goes_to_earlier_arrival(reverse):
    later, earlier = timed("_1_", "_8_", 0.3e-9, 0.5e-9, "hold"), timed("_2_", "_9_", 0.3e-9, 0.4e-9, "hold")
    paths = [earlier, later] if reverse else [later, earlier]
    assert sta.worst_paths(paths, 2) == [earlier, later]


def test_setup_and_hold_paths_are_not_ranked_together():
    with pytest.raises(PathError, match="ranked together"):
        sta.worst_paths([timed("_1_", "_9_", 0.1e-9, 2e-9), timed("_2_", "_8_", 0.1e-9, 0.4e-9, "hold")], 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_paths_full_tie_goes_by_name(reverse):
    first, second = timed("_1_", "_9_", 0.1e-9, 2e-9), timed("_2_", "_8_", 0.1e-9, 2e-9)
    paths = [second, first] if reverse else [first, second]
    assert sta.worst_paths(paths, 2) == [first, second]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_paths_one_an_endpoint(reverse):
    worse, better, other = (timed("_1_", "_9_", 0.1e-9, 2e-9), timed("_2_", "_9_", 0.3e-9, 2e-9),
                            timed("_3_", "_8_", 0.2e-9, 2e-9))
    paths = [better, other, worse] if reverse else [worse, other, better]
    assert sta.worst_paths(paths, 3) == [worse, other]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_paths_two_an_endpoint(reverse):
    worst, second, third, other = (timed("_1_", "_9_", 0.1e-9, 2e-9), timed("_2_", "_9_", 0.2e-9, 2e-9),
                                   timed("_3_", "_9_", 0.3e-9, 2e-9), timed("_4_", "_8_", 0.4e-9, 2e-9))
    paths = [other, third, second, worst] if reverse else [worst, second, third, other]
    assert sta.worst_paths(paths, 4, per_endpoint=2) == [worst, second, other]


@pytest.mark.parametrize("count", [0, -1, True, 1.0])
def test_worst_paths_count_must_be_positive(count):
    with pytest.raises(PathError, match="number of paths"):
        sta.worst_paths([timed("_1_", "_9_", 0.1e-9, 2e-9)], count)


def test_unconstrained_path_cannot_be_ranked():
    with pytest.raises(PathError, match="unconstrained"):
        sta.worst_paths([timed("_1_", "_9_", 0.1e-9, 2e-9), timed("_2_", "_8_", None, 2e-9)], 1)


# pins of a path timed again

def test_compare_pins():
    path = select_reports()[0]
    sta.compare_pins(path, path)

    flipped = replace(path, stages=(replace(path.stages[0], output_edge="fall"),) + path.stages[1:])
    with pytest.raises(PathError, match=r"differs first at _26_/Q \(rise\), where it has _26_/Q \(fall\)"):
        sta.compare_pins(path, flipped)
    with pytest.raises(PathError, match=r"differs first at _26_/Q \(fall\)"):
        sta.compare_pins(flipped, path)

    shorter = replace(path, stages=path.stages[:-1], capture="_21_", capture_pin="Y")
    with pytest.raises(PathError, match="differs first at _21_/A1"):
        sta.compare_pins(path, shorter)
    with pytest.raises(PathError, match="differs first at _21_/Y"):
        sta.compare_pins(shorter, path)


# OpenSTA's output

@pytest.mark.parametrize("text, only_trouble, message", [
    ("\nWarning 101: paths.tcl line 1, object '_9_/A' not found.\n", True, "Warning 101"),
    ("Error: cannot read file x.lib.\n", True, "Error: cannot read file x.lib."),
    ("  \nsomething else\n", False, "unexpected line in out: something else"),
])
def test_output_lines_fail(text, only_trouble, message):
    with pytest.raises(PathError, match=message):
        sta.check_lines(text, "out", only_trouble)


def test_quiet_output_passes():
    sta.check_lines("\n  \n", "out", only_trouble=False)
    sta.check_lines('{"checks": [\n]\n}\n', "out", only_trouble=True)


# real runs

def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def mapped(tmp_path_factory) -> Path:
    """tests/cases/sta/add3.v mapped by tcl/map.tcl with the shipped Liberty."""
    folder = tmp_path_factory.mktemp("add3")
    cells = ",".join(f"sky130_fd_sc_hd__{cell}" for cell in PATH_SET)
    environment = dict(os.environ, IXCOR_DESIGN=str(CASES / "add3.v"), IXCOR_TOP="add3",
                       IXCOR_LIBERTY=str(Kit().liberty_path(CORNER)), IXCOR_CELLS=cells, IXCOR_OUT=str(folder))
    done = subprocess.run([tool("yosys"), "-q", "-c", str(ROOT / "tcl" / "map.tcl")], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=MAP_TIMEOUT)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    return folder / "netlist.v"


def test_select_and_retime(mapped, tmp_path):
    tool("sta")
    paths = sta.select(mapped, "add3", Kit().liberty_path(CORNER), CASES / "add3.sdc", tmp_path / "select", 3)
    assert len(paths) == 3
    slacks = [path.slack for path in paths]
    assert slacks == sorted(slacks)
    assert len({path.capture for path in paths}) == 3
    for path in paths:
        assert path.stages[0].input_slew == pytest.approx(0.1e-9, rel=1e-12, abs=0)
        assert path.required is not None and path.arrival < path.required

    again = sta.retime(mapped, "add3", ROOT / "lib" / f"ixcor_{CORNER}.lib", CASES / "add3.sdc",
                       tmp_path / "retime", paths)
    assert [path.pins for path in again] == [path.pins for path in paths]
    assert all(path.slack is None and path.required is None for path in again)
    assert all(path.arrival > 0 for path in again)


def test_select_through_a_cell_on_no_register_path(mapped, tmp_path):
    """add3's dfrtp_2 outputs reach no register, so a choice through them finds nothing, which fails unless the
    caller allows it."""
    tool("sta")
    arguments = (mapped, "add3", Kit().liberty_path(CORNER), CASES / "add3.sdc")
    with pytest.raises(PathError, match="no register-to-register path .* through sky130_fd_sc_hd__dfrtp_2"):
        sta.select(*arguments, tmp_path / "strict", 3, through_cell="sky130_fd_sc_hd__dfrtp_2")
    assert sta.select(*arguments, tmp_path / "allowed", 3, through_cell="sky130_fd_sc_hd__dfrtp_2",
                      none_found=True) == []


def test_select_and_retime_hold_paths(mapped, tmp_path):
    tool("sta")
    paths = sta.select(mapped, "add3", Kit().liberty_path(CORNER), CASES / "add3.sdc", tmp_path / "select", 3,
                       kind="hold")
    assert len(paths) == 3 and all(path.kind == "hold" for path in paths)
    slacks = [path.slack for path in paths]
    assert slacks == sorted(slacks)
    for path in paths:
        # a hold check's slack is the arrival less the required time
        assert path.slack == pytest.approx(path.arrival - path.required, rel=0, abs=1.5e-15)

    setup = sta.select(mapped, "add3", Kit().liberty_path(CORNER), CASES / "add3.sdc", tmp_path / "setup", 3)
    assert max(path.arrival for path in paths) < min(path.arrival for path in setup)

    again = sta.retime(mapped, "add3", ROOT / "lib" / f"ixcor_{CORNER}.lib", CASES / "add3.sdc",
                       tmp_path / "retime", paths)
    assert [path.pins for path in again] == [path.pins for path in paths]
    assert all(path.kind == "hold" and path.slack is None and path.required is None for path in again)
    with pytest.raises(PathError, match="cannot be timed again in one run"):
        sta.retime(mapped, "add3", ROOT / "lib" / f"ixcor_{CORNER}.lib", CASES / "add3.sdc", tmp_path / "mixed",
                   paths[:1] + setup[:1])


def test_select_through_a_launch_register(mapped, tmp_path):
    """A path through a register's Q is launched by that register, which is its first stage and no later one."""
    liberty, sdc = Kit().liberty_path(CORNER), CASES / "add3.sdc"
    paths = sta.select(mapped, "add3", liberty, sdc, tmp_path / "dfxtp", 4, 2, through_cell="sky130_fd_sc_hd__dfxtp_1")
    assert paths
    assert all(path.stages[0].cell == "sky130_fd_sc_hd__dfxtp_1" for path in paths)


def test_select_through_one_cell(mapped, tmp_path):
    liberty, sdc = Kit().liberty_path(CORNER), CASES / "add3.sdc"
    paths = sta.select(mapped, "add3", liberty, sdc, tmp_path / "inv", 4, 2, through_cell="sky130_fd_sc_hd__inv_1")
    assert paths
    assert all(any(stage.cell == "sky130_fd_sc_hd__inv_1" for stage in path.stages[1:]) for path in paths)
    with pytest.raises(PathError, match="no instance of sky130_fd_sc_hd__or2_1"):
        sta.select(mapped, "add3", liberty, sdc, tmp_path / "or2", 4, through_cell="sky130_fd_sc_hd__or2_1")


def test_retime_through_impossible_edges_fails(mapped, tmp_path):
    (path,) = sta.select(mapped, "add3", Kit().liberty_path(CORNER), CASES / "add3.sdc", tmp_path / "select", 1)
    launch = path.stages[0]
    flipped = replace(path, stages=(replace(launch, output_edge="fall" if launch.output_edge == "rise" else "rise"),)
                      + path.stages[1:])
    with pytest.raises(PathError, match="found 0 paths"):
        sta.retime(mapped, "add3", ROOT / "lib" / f"ixcor_{CORNER}.lib", CASES / "add3.sdc", tmp_path / "retime",
                   [flipped])


def test_warning_fails(mapped, tmp_path):
    sdc = tmp_path / "warning.sdc"
    sdc.write_text((CASES / "add3.sdc").read_text() + "set_load 0.005 [get_ports no_such_port]\n")
    with pytest.raises(PathError, match="Warning"):
        sta.select(mapped, "add3", Kit().liberty_path(CORNER), sdc, tmp_path / "select", 1)


def test_error_fails(mapped, tmp_path):
    liberty = tmp_path / "broken.lib"
    liberty.write_text("library (broken) {\n  cell (\n")
    with pytest.raises(PathError, match="Error"):
        sta.select(mapped, "add3", liberty, CASES / "add3.sdc", tmp_path / "select", 1)


def test_hang_guard_fails(mapped, tmp_path, monkeypatch):
    monkeypatch.setattr(sta, "STA_TIMEOUT", 0.01)
    with pytest.raises(PathError, match="was stopped"):
        sta.select(mapped, "add3", Kit().liberty_path(CORNER), CASES / "add3.sdc", tmp_path / "select", 1)


def test_missing_sta_fails(mapped, tmp_path, monkeypatch):
    monkeypatch.setattr(sta.shutil, "which", lambda name: None)
    with pytest.raises(PathError, match="not on PATH"):
        sta.select(mapped, "add3", Kit().liberty_path(CORNER), CASES / "add3.sdc", tmp_path / "select", 1)


@pytest.mark.parametrize("extra, through, message", [
    ({"IXCOR_MODE": "other", "IXCOR_DELAY": "max"}, None, "not select or retime"),
    ({"IXCOR_MODE": "retime", "IXCOR_DELAY": "typ"}, "_26_/CLK rise _24_/D rise\n", "not max or min"),
    ({"IXCOR_MODE": "retime", "IXCOR_DELAY": "max"}, "_26_/CLK up _24_/D rise\n", "gives _26_/CLK the edge 'up'"),
    ({"IXCOR_MODE": "retime", "IXCOR_DELAY": "min"}, "_26_/CLK rise _24_/D\n",
     "line 1 of .* is not pin and edge pairs"),
])
def test_script_refuses_bad_input(mapped, tmp_path, extra, through, message):
    environment = sta.design(mapped, "add3", Kit().liberty_path(CORNER), CASES / "add3.sdc") | extra
    if through is not None:
        (tmp_path / "through.txt").write_text(through)
        environment["IXCOR_THROUGH"] = str(tmp_path / "through.txt")
    with pytest.raises(PathError, match=message):
        sta.run_sta(environment, tmp_path / "out", ["units.txt", "path1.json", "path1.txt"])
