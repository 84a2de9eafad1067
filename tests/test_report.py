"""The per-corner error report against the kit's shipped tables."""

import csv
import json
from pathlib import Path

import tomllib

import pytest

from ixcor.cli import main
from ixcor.reports.corners import bin_index, histogram, text_histogram, write_report
from ixcor.reports.cpu import cpu_report
from ixcor.reports.left_out import left_out_text
from ixcor.reports.signoff import (
    COLUMNS, ReportError, cell_medians, config_extracted, full_name, median_error, read_reference, relative_error,
)
from conftest import ROOT

CORNER = "ss_100C_1v60"
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_2"
DFRTP_1 = "sky130_fd_sc_hd__dfrtp_1"
REGISTERS = f"dfxtp_1,{DFRTP},dfrtp_1"
EXTRACTED = {DFXTP, DFRTP, DFRTP_1}


def cell_lines(text: str) -> list[str]:
    """The corner tables of a left-out list, without its comments and its [bounds] table."""
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    assert lines[:4] == ["[bounds]", lines[1], lines[2], lines[3]] and lines[1].startswith("plain = ")
    return lines[4:]


def write_reference(path, rows, columns=COLUMNS):
    """rows of (cell, table, own_ps, kit_ps); the other columns are filled in."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for number, (cell, table, own, kit) in enumerate(rows):
            full = {"cell": cell, "arc": "A-Y", "timing_type": "combinational", "table": table,
                    "index": f"0 {number}", "own_ps": own, "kit_ps": kit}
            writer.writerow([full[column] for column in columns])
    return path


def counted(rows, group, extracted):
    """The delay and transition entries of the group's cells with a kit value above zero."""
    return sum(1 for cell, table, _, kit in rows
               if (cell in extracted) == (group == "extracted") and table in DELAY_TABLES and float(kit) > 0)


def write_signoff(path, medians, verdict="PASS", texts=None, rows=None):
    """Plain figures by corner; texts, by corner, replace the sign-off sentence; rows, by corner, are those of
    the reference CSV, whose entries the sentence counts."""
    texts = texts or {}
    return write_groups(path, {(corner, "plain"): value for corner, value in medians.items()}, verdict,
                        {(corner, "plain"): text for corner, text in texts.items()}, rows, extracted=set())


def write_groups(path, medians, verdict="PASS", texts=None, rows=None, extracted=EXTRACTED):
    """Figures by (corner, group); texts, by (corner, group), replace the sign-off sentence. Where rows, by
    corner, give the reference CSV's rows, the sentence counts the group's entries in them as the sign-off
    command does with the cells given as extracted, and otherwise it gives no count."""
    texts, rows = texts or {}, rows or {}
    sentences = {}
    for (corner, group), value in medians.items():
        sentences[(corner, group)] = f"{value} % (at most 25)"
        if corner in rows:
            sentences[(corner, group)] += f", the median of {counted(rows[corner], group, extracted)} entries"
            # the furthest check asks only that the cell named is one of the group's
            cells = [cell for cell, *_ in rows[corner] if (cell in extracted) == (group == "extracted")]
            if cells:
                sentences[(corner, group)] += f"; {cells[0]} is furthest, at 30%"
    report = {
        "verdict": verdict,
        "figures": {f"kit_median_error_{corner}_{group}_pct": value for (corner, group), value in medians.items()},
        "checks": {"reference": {"items": [
            {"name": f"{corner}/{group}", "status": "pass", "text": texts.get((corner, group), sentence)}
            for (corner, group), sentence in sentences.items()]}},
    }
    path.write_text(json.dumps(report))
    return path


def signoff_config(*cells, include=None, path="signoff.toml"):
    """A sign-off configuration in the working folder whose [[cell]] entries give cells an extracted netlist."""
    lines = [f'include = "{include}"', ""] if include else []
    for cell in cells:
        name = cell if cell.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{cell}"
        lines += ["[[cell]]", f'name = "{name}"', f'extracted = "build/extracted/{name}.spice"', ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def errors_of(tmp_path, rows):
    return read_reference(write_reference(tmp_path / f"reference.{CORNER}.csv", rows))


# errors of 10, 20 and 30 %, worked out in the test from kit = 100 ps
THREE = [("cell_a", "cell_rise", 110.0, 100.0),
         ("cell_b", "cell_fall", 80.0, 100.0),
         ("cell_c", "rise_transition", 130.0, 100.0)]


def test_median_of_three(tmp_path):
    assert median_error(errors_of(tmp_path, THREE)) == pytest.approx(20.0, rel=1e-12, abs=0)


def test_median_of_four(tmp_path):
    # 10, 20, 30 and 45 %: the mean of the middle two is 25 %
    rows = THREE + [("cell_c", "fall_transition", 145.0, 100.0)]
    assert median_error(errors_of(tmp_path, rows)) == pytest.approx(25.0, rel=1e-12, abs=0)


def test_median_off_round_numbers(tmp_path):
    # |61.2 - 51| / 51 = 20 %, |40.8 - 51| / 51 = 20 %, |35.7 - 51| / 51 = 30 %, |45.9 - 51| / 51 = 10 %
    rows = [("cell_a", "cell_rise", 61.2, 51.0), ("cell_a", "cell_fall", 40.8, 51.0),
            ("cell_b", "cell_rise", 35.7, 51.0), ("cell_b", "cell_fall", 45.9, 51.0)]
    errors = errors_of(tmp_path, rows)
    assert median_error(errors) == pytest.approx(20.0, rel=1e-12, abs=0)
    medians = {cell: median for cell, median, _ in cell_medians(errors)}
    assert medians["cell_a"] == pytest.approx(20.0, rel=1e-12, abs=0)
    assert medians["cell_b"] == pytest.approx(20.0, rel=1e-12, abs=0)


def test_cell_median_of_two(tmp_path):
    rows = [("cell_a", "cell_rise", 110.0, 100.0), ("cell_a", "cell_fall", 140.0, 100.0)]
    assert cell_medians(errors_of(tmp_path, rows)) == [("cell_a", pytest.approx(25.0, rel=1e-12, abs=0), 2)]


def test_other_tables_counted_apart(tmp_path):
    rows = THREE + [("cell_d", "rise_constraint", 500.0, -20.0), ("cell_d", "fall_constraint", 1.0, 0.0)]
    errors = errors_of(tmp_path, rows)
    assert dict(errors.others) == {"rise_constraint": 1, "fall_constraint": 1}
    assert "cell_d" not in errors.by_cell
    assert median_error(errors) == pytest.approx(20.0, rel=1e-12, abs=0)


def test_worst_cell_first_in_either_order(tmp_path):
    rows = [("cell_low", "cell_rise", 105.0, 100.0),
            ("cell_high", "cell_rise", 150.0, 100.0),
            ("cell_middle", "cell_rise", 70.0, 100.0)]
    forward = cell_medians(read_reference(write_reference(tmp_path / "reference.tt_025C_1v80.csv", rows)))
    backward = cell_medians(read_reference(write_reference(tmp_path / "reference.ff_n40C_1v95.csv", rows[::-1])))
    assert [cell for cell, _, _ in forward] == ["cell_high", "cell_middle", "cell_low"]
    assert forward == backward


def test_bound_marks_only_cells_past_it(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    rows = [("cell_past", "cell_rise", 125.01, 100.0), ("cell_under", "cell_rise", 124.99, 100.0)]
    write_reference(tmp_path / f"reference.{CORNER}.csv", rows)
    write_signoff(tmp_path / "report.json", {CORNER: 25.0}, rows={CORNER: rows})

    write_report(tmp_path / "report.json", [str(tmp_path / "reference.*.csv")], tmp_path / "out.md", bound=25.0)
    text = (tmp_path / "out.md").read_text()
    assert "| cell_past | plain | 25.01 | 1 | yes |" in text
    assert "| cell_under | plain | 24.99 | 1 | no |" in text
    assert text.index("cell_past") < text.index("cell_under")
    assert "1 of 2 plain cells has a median error above the bound of 25 %." in text


def test_bin_edges():
    # 5 % opens the second bin, 100 % closes the last 5 % bin, 100.1 % is over
    assert relative_error(105.0, 100.0) == 5.0
    assert bin_index(relative_error(105.0, 100.0)) == 1
    assert bin_index(4.999) == 0
    assert bin_index(relative_error(200.0, 100.0)) == 19
    assert bin_index(relative_error(200.1, 100.0)) == 20
    assert histogram([0.0, 5.0, 100.0, 100.1]) == [1, 1] + [0] * 17 + [1, 1]


def test_text_histogram_scaled_to_largest_bin():
    counts = [80] + [0] * 18 + [1, 0]
    lines = text_histogram(counts).splitlines()
    assert len(lines) == 21
    assert lines[0].count("#") == 40 and lines[0].endswith(" 80")
    assert lines[1].count("#") == 0
    assert lines[19].startswith("95 to 100 %") and lines[19].count("#") == 1
    assert lines[20].strip().startswith("over 100 %")


def test_missing_column(tmp_path):
    path = write_reference(tmp_path / f"reference.{CORNER}.csv", [("cell_a", "cell_rise", 110.0, 100.0)],
                           columns=[column for column in COLUMNS if column != "kit_ps"])
    with pytest.raises(ReportError, match="no column kit_ps"):
        read_reference(path)


def test_garbled_number(tmp_path):
    with pytest.raises(ReportError, match="line 3 has own_ps '8O.0'"):
        errors_of(tmp_path, [THREE[0], ("cell_b", "cell_fall", "8O.0", 100.0)])


def test_not_a_finite_number(tmp_path):
    with pytest.raises(ReportError, match="not a finite number"):
        errors_of(tmp_path, [("cell_a", "cell_rise", "nan", 100.0)])


def test_missing_value(tmp_path):
    with pytest.raises(ReportError, match="no value for kit_ps"):
        errors_of(tmp_path, [("cell_a", "cell_rise", 110.0, "")])


def test_zero_or_negative_kit_value_is_counted_apart(tmp_path):
    errors = errors_of(tmp_path, [THREE[0], ("cell_b", "cell_fall", 3.0, 0.0), ("cell_b", "cell_fall", 3.0, -10.4)])
    assert errors.nonpositive == 2
    assert "cell_b" not in errors.by_cell


# entries whose kit value is zero or less

def report_with_count(tmp_path, rows, text):
    write_reference(tmp_path / f"reference.{CORNER}.csv", rows)
    write_signoff(tmp_path / "report.json", {CORNER: 20.0}, texts={CORNER: text})
    write_report(tmp_path / "report.json", [str(tmp_path / "reference.*.csv")], tmp_path / "out.md",
                 plots=tmp_path / "plots")
    return (tmp_path / "out.md").read_text()


# three counted entries and two with no relative error
WITH_NONPOSITIVE = THREE + [("cell_b", "cell_fall", 3.0, 0.0), ("cell_b", "cell_rise", 3.0, -10.4)]
NONPOSITIVE_LINE = ("Among the plain cells, 2 delay entries have a kit value of zero or less, where no relative "
                    "error exists, and are left out of ixcor's figures.")


@pytest.mark.parametrize("count, sentence", [
    (5, "The sign-off median includes them: its 5 entries are the 3 counted here plus these 2."),
    (3, "The sign-off median leaves them out: its 3 entries are the 3 counted here."),
])
def test_nonpositive_entries_worked_out_from_the_counts(tmp_path, count, sentence):
    text = report_with_count(tmp_path, WITH_NONPOSITIVE,
                             f"20.0 % (at most 25), the median of {count} entries; cell_c is furthest, at 30%")
    assert f"{NONPOSITIVE_LINE} {sentence}" in text.splitlines()
    assert "not known here" not in text


# 4 lies between ixcor's 3 and the 5 with the two entries of kit value zero or less, 2 and 6 just outside them
@pytest.mark.parametrize("count", [2, 4, 6])
def test_another_count_than_either_fails(tmp_path, count):
    with pytest.raises(ReportError, match=f"takes the median of {count} plain entries at {CORNER}, but the reference "
                                          r"CSV holds 3 delay and transition entries of the plain cells \(2 more "):
        report_with_count(tmp_path, WITH_NONPOSITIVE,
                          f"20.0 % (at most 25), the median of {count} entries; cell_c is furthest, at 30%")
    assert not (tmp_path / "out.md").exists()


def test_one_nonpositive_entry_included(tmp_path):
    text = report_with_count(tmp_path, THREE + [("cell_b", "cell_fall", 3.0, 0.0)],
                             "20.0 % (at most 25), the median of 4 entries; cell_c is furthest, at 30%")
    assert ("Among the plain cells, 1 delay entry has a kit value of zero or less, where no relative error "
            "exists, and is left out of ixcor's figures. The sign-off median includes it: its 4 entries are the "
            "3 counted here plus this one.") in text.splitlines()


def test_nonpositive_entries_need_the_signoff_count(tmp_path):
    with pytest.raises(ReportError, match=f"no entry count .* for {CORNER}/plain"):
        report_with_count(tmp_path, WITH_NONPOSITIVE, "20.0 % (at most 25)")
    assert not (tmp_path / "out.md").exists()


def test_every_report_needs_the_signoff_count(tmp_path):
    # no entry here has a kit value of zero or less, and the count is still read
    with pytest.raises(ReportError, match=f"no entry count .* for {CORNER}/plain"):
        report_with_count(tmp_path, THREE, "20.0 % (at most 25); cell_c is furthest, at 30%")
    assert not (tmp_path / "out.md").exists()


def test_empty_file(tmp_path):
    path = tmp_path / f"reference.{CORNER}.csv"
    path.write_text("")
    with pytest.raises(ReportError, match="is empty"):
        read_reference(path)


def test_header_only(tmp_path):
    with pytest.raises(ReportError, match="holds no entries"):
        errors_of(tmp_path, [])


def test_constraints_only(tmp_path):
    with pytest.raises(ReportError, match="no delay or transition entries"):
        errors_of(tmp_path, [("cell_a", "setup_rising", 40.0, 50.0)])


def test_missing_figure(tmp_path):
    write_reference(tmp_path / f"reference.{CORNER}.csv", THREE)
    write_reference(tmp_path / "reference.ff_n40C_1v95.csv", THREE)
    write_signoff(tmp_path / "report.json", {CORNER: 20.0})
    with pytest.raises(ReportError, match="no figure kit_median_error_ff_n40C_1v95_plain_pct"):
        write_report(tmp_path / "report.json", [str(tmp_path / "reference.*.csv")], tmp_path / "out.md",
                     plots=tmp_path / "plots")
    assert not (tmp_path / "out.md").exists()
    assert not (tmp_path / "plots").exists()


def test_corner_without_csv_is_named(tmp_path):
    write_reference(tmp_path / f"reference.{CORNER}.csv", THREE)
    write_signoff(tmp_path / "report.json", {CORNER: 20.0, "ff_n40C_1v95": 22.0}, rows={CORNER: THREE})
    write_report(tmp_path / "report.json", [str(tmp_path / "reference.*.csv")], tmp_path / "out.md",
                 plots=tmp_path / "plots")
    text = (tmp_path / "out.md").read_text()
    assert "report.json also holds a median for ff_n40C_1v95, but no reference CSV was given for it" in text
    assert "## ff_n40C_1v95" not in text


def test_missing_reference_item(tmp_path):
    write_reference(tmp_path / f"reference.{CORNER}.csv", THREE)
    path = write_signoff(tmp_path / "report.json", {CORNER: 20.0})
    report = json.loads(path.read_text())
    report["checks"]["reference"]["items"] = []
    path.write_text(json.dumps(report))
    with pytest.raises(ReportError, match=f"no reference item {CORNER}/plain"):
        write_report(path, [str(tmp_path / "reference.*.csv")], tmp_path / "out.md", plots=tmp_path / "plots")


def test_missing_report(tmp_path):
    write_reference(tmp_path / f"reference.{CORNER}.csv", THREE)
    with pytest.raises(ReportError, match="cannot read the sign-off report"):
        write_report(tmp_path / "report.json", [str(tmp_path / "reference.*.csv")], tmp_path / "out.md",
                     plots=tmp_path / "plots")


def test_pattern_matching_nothing(tmp_path):
    write_signoff(tmp_path / "report.json", {CORNER: 20.0})
    with pytest.raises(ReportError, match="no file matches"):
        write_report(tmp_path / "report.json", [str(tmp_path / "reference.*.csv")], tmp_path / "out.md",
                     plots=tmp_path / "plots")


def test_command_writes_report_and_plots(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_DIR", str(tmp_path / "no-repository"))
    write_reference(tmp_path / f"reference.{CORNER}.csv", THREE)
    write_reference(tmp_path / "reference.ff_n40C_1v95.csv", THREE)
    write_signoff(tmp_path / "report.json", {CORNER: 20.5, "ff_n40C_1v95": 23.0}, verdict="FAIL",
                  rows={CORNER: THREE, "ff_n40C_1v95": THREE})

    status = main(["corners", "--report", "report.json", "--signoff", signoff_config(), "--reference",
                   "reference.*.csv", "--out", "reports/out.md", "--extracted", ""])
    assert status == 0
    lines = (tmp_path / "reports" / "out.md").read_text().splitlines()
    assert lines[0] == "Generated by `ixcor corners` from the sign-off report `report.json`."
    assert "The commit is unknown" in lines[2] and lines[2].endswith("The sign-off verdict is FAIL.")
    assert "| ss_100C_1v60 | plain | 20.50 | 20.00 | 3 | 0 | 25 | 1 of 3 |" in lines
    assert "| ff_n40C_1v95 | plain | 23.00 | 20.00 | 3 | 0 | 25 | 1 of 3 |" in lines
    # 0.5 points apart at ss_100C_1v60 is no disagreement, 3 points at ff_n40C_1v95 is
    disagreements = [line for line in lines if "differ by" in line]
    assert disagreements == ["At ff_n40C_1v95 the sign-off median of the plain cells, 23.00 %, and ixcor's, "
                             "20.00 %, differ by 3.00 percentage points."]
    for corner in (CORNER, "ff_n40C_1v95"):
        assert (tmp_path / "build" / "reports" / f"corners.{corner}.png").read_bytes().startswith(b"\x89PNG")


def test_command_fails_on_bad_input(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_reference(tmp_path / f"reference.{CORNER}.csv", [("cell_a", "cell_rise", 3.0, 0.0)])
    write_signoff(tmp_path / "report.json", {CORNER: 20.0})
    with pytest.raises(SystemExit) as exit:
        main(["corners", "--report", "report.json", "--signoff", signoff_config(), "--reference", "reference.*.csv",
              "--out", "out.md", "--extracted", ""])
    assert "holds no delay or transition entries" in str(exit.value.code)
    assert not (tmp_path / "out.md").exists()


# CPU time report

def summary(folder, corner, cell, cpu, cached=0):
    path = folder / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": corner, "cell": cell, "cpu_seconds": cpu, "transients": 10,
                                "cached": cached, "written": True}))


def test_cpu_report_totals(tmp_path):
    summary(tmp_path, "ss_100C_1v60", "sky130_fd_sc_hd__inv_1", 20.5)
    summary(tmp_path, "ff_n40C_1v95", "sky130_fd_sc_hd__inv_1", 30.0)
    text = cpu_report(tmp_path, "ixcor cpu")
    assert "| ss_100C_1v60 | sky130_fd_sc_hd__inv_1 | 20.5 | 10 | yes |" in text
    assert "total is 50 CPU seconds over 2" in text


def test_cpu_report_refuses_cached_missing_or_garbled(tmp_path):
    with pytest.raises(ReportError):
        cpu_report(tmp_path, "ixcor cpu")
    summary(tmp_path, "ss_100C_1v60", "sky130_fd_sc_hd__inv_1", 20.5, cached=3)
    with pytest.raises(ReportError, match="cache"):
        cpu_report(tmp_path, "ixcor cpu")
    (tmp_path / "ss_100C_1v60" / "sky130_fd_sc_hd__inv_1.json").write_text("{\"corner\": 1}")
    with pytest.raises(ReportError, match="not a characterisation summary"):
        cpu_report(tmp_path, "ixcor cpu")


def test_cpu_report_picks_corners(tmp_path):
    summary(tmp_path, "ss_100C_1v60", "sky130_fd_sc_hd__inv_1", 20.5)
    summary(tmp_path, "tt_025C_1v80", "sky130_fd_sc_hd__inv_1", 30.0, cached=1)
    text = cpu_report(tmp_path, "ixcor cpu", ["ss_100C_1v60"])
    assert "tt_025C_1v80" not in text and "total is 20 CPU seconds over 1" in text
    with pytest.raises(ReportError):
        cpu_report(tmp_path, "ixcor cpu", ["ff_100C_1v95"])
    with pytest.raises(ReportError, match="tt_025C_1v8$"):
        cpu_report(tmp_path, "ixcor cpu", ["ss_100C_1v60", "tt_025C_1v8"])


def test_cpu_report_of_a_corner_set(tmp_path, monkeypatch):
    summary(tmp_path, "ss_n40C_1v60", "sky130_fd_sc_hd__inv_1", 20.5)
    summary(tmp_path, "ff_100C_1v95", "sky130_fd_sc_hd__inv_1", 30.0)
    (tmp_path / "cells.toml").write_text('[corners]\nsample = ["ss_n40C_1v60"]\n')
    monkeypatch.chdir(tmp_path)
    main(["cpu", "--measure", ".", "--corner-set", "sample", "--config", "cells.toml", "--out", "cpu.md"])
    text = (tmp_path / "cpu.md").read_text()
    assert "ff_100C_1v95" not in text and "total is 20 CPU seconds over 1" in text

    with pytest.raises(SystemExit) as exit:
        main(["cpu", "--measure", ".", "--corner-set", "flight", "--config", "cells.toml", "--out", "other.md"])
    assert str(exit.value.code) == "ixcor cpu: cells.toml has no corner list 'flight'"
    with pytest.raises(SystemExit) as exit:
        main(["cpu", "--measure", ".", "--corner-set", "sample", "--config", "missing.toml", "--out", "other.md"])
    assert str(exit.value.code).startswith("ixcor cpu: ") and "missing.toml" in str(exit.value.code)
    assert not (tmp_path / "other.md").exists()


def test_cpu_report_refuses_a_named_corner_with_an_empty_folder(tmp_path, monkeypatch):
    summary(tmp_path, "ss_100C_1v60", "sky130_fd_sc_hd__inv_1", 20.5)
    (tmp_path / "tt_025C_1v80").mkdir()
    with pytest.raises(ReportError, match="for tt_025C_1v80$"):
        cpu_report(tmp_path, "ixcor cpu", ["ss_100C_1v60", "tt_025C_1v80"])

    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as exit:
        main(["cpu", "--measure", ".", "--corners", "ss_100C_1v60,tt_025C_1v80", "--out", "cpu.md"])
    assert str(exit.value.code).endswith("for tt_025C_1v80")
    assert not (tmp_path / "cpu.md").exists()


# cells above the bound, listed for ixcor char to leave out

def test_left_out_lists_only_cells_past_the_bound(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_DIR", str(tmp_path / "no-repository"))
    rows = [("cell_past", "cell_rise", 125.01, 100.0), ("cell_under", "cell_rise", 124.99, 100.0),
            ("cell_far", "cell_fall", 140.0, 100.0)]
    write_reference(tmp_path / f"reference.{CORNER}.csv", rows)
    past = [("cell_past", "cell_rise", 110.0, 100.0)]
    write_reference(tmp_path / "reference.ff_n40C_1v95.csv", past)
    write_signoff(tmp_path / "report.json", {CORNER: 25.0, "ff_n40C_1v95": 10.0},
                  rows={CORNER: rows, "ff_n40C_1v95": past})

    main(["corners", "--report", "report.json", "--signoff", signoff_config(), "--reference", "reference.*.csv",
          "--out", "out.md", "--left-out", "left_out.toml", "--extracted", ""])
    text = (tmp_path / "left_out.toml").read_text()
    assert text.startswith("# Generated by `ixcor corners --report report.json")
    assert "of the run at commit unknown" in text.splitlines()[0]
    body = cell_lines(text)
    # names in order, whatever their errors; no table for a corner with no cell past the bound
    assert body == ["[ss_100C_1v60]", '"cell_far" = 40.00', '"cell_past" = 25.01']


def test_written_libraries_are_reported_first_then_the_candidates(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_reference(tmp_path / f"reference.{CORNER}.csv", THREE)
    write_signoff(tmp_path / "candidates.json", {CORNER: 20.5}, verdict="PARTIAL", rows={CORNER: THREE})
    write_signoff(tmp_path / "written.json", {CORNER: 17.25}, verdict="OPEN")
    main(["corners", "--report", "candidates.json", "--signoff", signoff_config(), "--reference", "reference.*.csv",
          "--out", "out.md", "--written", "written.json", "--extracted", ""])
    lines = (tmp_path / "out.md").read_text().splitlines()
    assert lines[0] == ("Generated by `ixcor corners` from the sign-off report `written.json` of the written libraries "
                        "and `candidates.json` of the candidates.")
    assert lines[2].endswith("The sign-off verdict of the written libraries is OPEN. That of the candidates, which "
                             "also hold the cells above their bound, is PARTIAL.")
    assert "The sign-off verdict is" not in lines[2]
    assert any("`written.json`, whose verdict is OPEN" in line for line in lines)
    assert f"| {CORNER} | 17.25 |" in lines


def test_written_report_without_the_corner_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_reference(tmp_path / f"reference.{CORNER}.csv", THREE)
    write_signoff(tmp_path / "candidates.json", {CORNER: 20.5}, rows={CORNER: THREE})
    write_signoff(tmp_path / "written.json", {"ff_n40C_1v95": 17.25})
    with pytest.raises(SystemExit) as exit:
        main(["corners", "--report", "candidates.json", "--signoff", signoff_config(), "--reference", "reference.*.csv",
              "--out", "out.md", "--written", "written.json", "--extracted", ""])
    assert f"no figure kit_median_error_{CORNER}_plain_pct, although 2 plain cells are within the bound" in \
        str(exit.value.code)
    assert not (tmp_path / "out.md").exists()


# the plain and the extracted cells, each group against its own bound

# plain errors of 25.01, 25 and 20 % (median 25), extracted ones of 10.01, 10 and 5 % (median 10)
BOTH = [("plain_past", "cell_rise", 125.01, 100.0), ("plain_at", "cell_rise", 125.0, 100.0),
        ("plain_low", "cell_fall", 120.0, 100.0),
        (DFXTP, "cell_rise", 110.01, 100.0), (DFRTP, "cell_fall", 110.0, 100.0), (DFRTP_1, "cell_rise", 105.0, 100.0)]


def both_groups(tmp_path, rows=BOTH, medians=None, texts=None, verdict="FAIL"):
    write_reference(tmp_path / f"reference.{CORNER}.csv", rows)
    medians = medians or {(CORNER, "plain"): 25.5, (CORNER, "extracted"): 12.0}
    return write_groups(tmp_path / "report.json", medians, verdict, texts, {CORNER: rows})


def corners(tmp_path, *words):
    return main(["corners", "--report", "report.json", "--signoff", signoff_config(*REGISTERS.split(",")),
                 "--reference", "reference.*.csv", "--out", "out.md", "--extracted", REGISTERS, *words])


def test_each_group_against_its_own_bound(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    both_groups(tmp_path)
    corners(tmp_path, "--left-out", "left_out.toml")
    lines = (tmp_path / "out.md").read_text().splitlines()
    assert "| ss_100C_1v60 | plain | 25.50 | 25.00 | 3 | 0 | 25 | 1 of 3 |" in lines
    assert "| ss_100C_1v60 | extracted | 12.00 | 10.00 | 3 | 0 | 10 | 1 of 3 |" in lines
    for row in ["| plain_past | plain | 25.01 | 1 | yes |", "| plain_at | plain | 25.00 | 1 | no |",
                "| plain_low | plain | 20.00 | 1 | no |", f"| {DFXTP} | extracted | 10.01 | 1 | yes |",
                f"| {DFRTP} | extracted | 10.00 | 1 | no |", f"| {DFRTP_1} | extracted | 5.00 | 1 | no |"]:
        assert row in lines
    assert "1 of 3 plain cells has a median error above the bound of 25 %." in lines
    assert "1 of 3 extracted cells has a median error above the bound of 10 %." in lines
    # 0.5 points apart for the plain cells is no disagreement, 2 points for the extracted ones is
    assert [line for line in lines if "differ by" in line] == [
        "At ss_100C_1v60 the sign-off median of the extracted cells, 12.00 %, and ixcor's, 10.00 %, "
        "differ by 2.00 percentage points."]

    text = (tmp_path / "left_out.toml").read_text()
    comments = [line for line in text.splitlines() if line.startswith("#")]
    assert any("10% for the cells characterised from Magic-extracted netlists" in line for line in comments)
    assert any("25% for the others" in line for line in comments)
    body = cell_lines(text)
    assert body == ["[ss_100C_1v60]", '"plain_past" = 25.01', f'"{DFXTP}" = 10.01']
    bounds = tomllib.loads(text)["bounds"]
    assert bounds["plain"] == 25 and bounds["extracted"] == 10
    assert DFXTP in bounds["extracted_cells"] and "plain_past" not in bounds["extracted_cells"]


@pytest.mark.parametrize("swap", [False, True])
def test_left_out_names_in_order_whatever_the_medians(tmp_path, swap):
    # plain 40 and 26 %, extracted 30 and 15 %, then each pair the other way round; 20 % is above the
    # extracted bound only
    plain, extracted = (140.0, 126.0), (130.0, 115.0)
    if swap:
        plain, extracted = plain[::-1], extracted[::-1]
    rows = [("cell_a", "cell_rise", plain[0], 100.0), ("cell_b", "cell_rise", plain[1], 100.0),
            ("cell_c", "cell_rise", 120.0, 100.0), (DFRTP, "cell_rise", extracted[0], 100.0),
            (DFXTP, "cell_rise", extracted[1], 100.0), (DFRTP_1, "cell_rise", 120.0, 100.0)]
    errors = read_reference(write_reference(tmp_path / f"reference.{CORNER}.csv", rows))
    text = left_out_text([errors], 25.0, "ixcor corners", "report.json", ["dfxtp_1", DFRTP, "dfrtp_1"], 10.0)
    body = cell_lines(text)
    assert body == ["[ss_100C_1v60]", f'"cell_a" = {plain[0] - 100:.2f}', f'"cell_b" = {plain[1] - 100:.2f}',
                    f'"{DFRTP_1}" = 20.00', f'"{DFRTP}" = {extracted[0] - 100:.2f}',
                    f'"{DFXTP}" = {extracted[1] - 100:.2f}']


def test_extracted_cells_without_an_extracted_figure_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    both_groups(tmp_path, medians={(CORNER, "plain"): 25.0})
    with pytest.raises(SystemExit) as exit:
        corners(tmp_path)
    assert (f"no figure kit_median_error_{CORNER}_extracted_pct, but reference.{CORNER}.csv holds 3 extracted cells"
            in str(exit.value.code))
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("group, rows", [
    ("extracted", THREE),
    ("plain", [row for row in BOTH if row[0].startswith("sky130")]),
])
def test_a_figure_without_cells_fails(tmp_path, monkeypatch, group, rows):
    monkeypatch.chdir(tmp_path)
    both_groups(tmp_path, rows=rows)
    with pytest.raises(SystemExit) as exit:
        corners(tmp_path)
    assert f"has figure kit_median_error_{CORNER}_{group}_pct, but reference.{CORNER}.csv holds no {group} cell" in \
        str(exit.value.code)
    assert not (tmp_path / "out.md").exists()


def test_a_furthest_cell_of_the_other_group_fails(tmp_path, monkeypatch):
    # the sign-off command counts plain_past among its extracted cells, so its groups are not these
    monkeypatch.chdir(tmp_path)
    both_groups(tmp_path, texts={(CORNER, "extracted"): "12 % (at most 10), the median of 3 entries; "
                                                          "plain_past is furthest, at 25%"})
    with pytest.raises(SystemExit) as exit:
        corners(tmp_path)
    assert "names plain_past as the furthest of the extracted cells" in str(exit.value.code)


@pytest.mark.parametrize("text, message", [
    ("12 % (at most 10)", f"gives no entry count (\"the median of N entries\") for {CORNER}/extracted"),
    ("12 % (at most 10), the median of 3 entries", f"names no furthest cell (\"CELL is furthest\") for {CORNER}/extracted"),
])
def test_extracted_group_needs_the_signoff_count_and_furthest_cell(tmp_path, monkeypatch, text, message):
    monkeypatch.chdir(tmp_path)
    both_groups(tmp_path, texts={(CORNER, "extracted"): text})
    with pytest.raises(SystemExit) as exit:
        corners(tmp_path)
    assert message in str(exit.value.code)
    assert not (tmp_path / "out.md").exists()


# plain errors of 10 and 20 %, extracted ones of 5 and 6 %
PLAIN_AND_TWO_REGISTERS = [("cell_a", "cell_rise", 110.0, 100.0), ("cell_b", "cell_fall", 120.0, 100.0),
                           (DFXTP, "cell_rise", 105.0, 100.0), (DFRTP, "cell_fall", 106.0, 100.0)]


def two_registers(tmp_path, signoff_extracted):
    """The sign-off report counts its entries with signoff_extracted as the extracted cells, and ixcor is told
    that dfxtp_1 and dfrtp_2 are."""
    write_reference(tmp_path / f"reference.{CORNER}.csv", PLAIN_AND_TWO_REGISTERS)
    write_groups(tmp_path / "report.json", {(CORNER, "plain"): 15.0, (CORNER, "extracted"): 5.5},
                 rows={CORNER: PLAIN_AND_TWO_REGISTERS}, extracted=signoff_extracted)
    return main(["corners", "--report", "report.json", "--signoff", signoff_config(DFXTP, DFRTP), "--reference",
                 "reference.*.csv", "--out", "out.md", "--extracted", "dfxtp_1,dfrtp_2"])


@pytest.mark.parametrize("signoff_extracted, count, ours", [
    # dfrtp_2 among the sign-off command's plain cells, then cell_b among its extracted ones
    ({DFXTP}, 3, 2),
    ({DFXTP, DFRTP, "cell_b"}, 1, 2),
])
def test_a_cell_in_the_other_group_than_the_signoffs_fails(tmp_path, monkeypatch, signoff_extracted, count, ours):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as exit:
        two_registers(tmp_path, signoff_extracted)
    assert isinstance(exit.value.__context__, ReportError)
    assert (f"report.json takes the median of {count} plain entries at {CORNER}, but the reference CSV holds "
            f"{ours} delay and transition entries of the plain cells"
            in str(exit.value.code))
    assert not (tmp_path / "out.md").exists()


def test_the_cells_in_the_signoffs_groups_pass(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert two_registers(tmp_path, {DFXTP, DFRTP}) == 0
    lines = (tmp_path / "out.md").read_text().splitlines()
    assert "| ss_100C_1v60 | plain | 15.00 | 15.00 | 2 | 0 | 25 | 0 of 2 |" in lines
    assert "| ss_100C_1v60 | extracted | 5.50 | 5.50 | 2 | 0 | 10 | 0 of 2 |" in lines


def test_extracted_cells_from_the_config(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    both_groups(tmp_path)
    with pytest.raises(SystemExit) as exit:
        main(["corners", "--report", "report.json", "--signoff", signoff_config(*EXTRACTED), "--reference",
              "reference.*.csv", "--out", "out.md"])
    assert "cannot read configs/cells.toml" in str(exit.value.code)

    (tmp_path / "cells.toml").write_text(f'extracted = ["dfxtp_1", "dfrtp_2", "{DFRTP_1}"]\n')
    main(["corners", "--report", "report.json", "--signoff", "signoff.toml", "--reference", "reference.*.csv",
          "--out", "out.md", "--config", "cells.toml"])
    assert f"| {DFXTP} | extracted | 10.01 | 1 | yes |" in (tmp_path / "out.md").read_text().splitlines()


def test_nonpositive_entries_counted_by_group(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    rows = BOTH + [(DFXTP, "cell_fall", 3.0, -1.0)]
    both_groups(tmp_path, rows=rows, texts={(CORNER, "extracted"): "12 % (at most 10), the median of 4 entries; "
                                                                    f"{DFXTP} is furthest, at 15%"})
    corners(tmp_path)
    lines = (tmp_path / "out.md").read_text().splitlines()
    assert ("Among the extracted cells, 1 delay entry has a kit value of zero or less, where no relative error "
            "exists, and is left out of ixcor's figures. The sign-off median includes it: its 4 entries are the "
            "3 counted here plus this one.") in lines
    assert not any(line.startswith("Among the plain cells") for line in lines)


# the written libraries' medians by group

FF = "ff_n40C_1v95"


def written_case(tmp_path, written):
    tables = {CORNER: BOTH, FF: THREE + [(DFXTP, "cell_rise", 130.0, 100.0)]}
    for corner, rows in tables.items():
        write_reference(tmp_path / f"reference.{corner}.csv", rows)
    write_groups(tmp_path / "report.json", {(CORNER, "plain"): 25.0, (CORNER, "extracted"): 10.0,
                                            (FF, "plain"): 20.0, (FF, "extracted"): 30.0}, rows=tables)
    write_groups(tmp_path / "written.json", written, verdict="OPEN")
    return corners(tmp_path, "--written", "written.json")


def test_written_medians_by_group(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    # the only extracted cell at ff_n40C_1v95 is above its bound, so the written library holds none there
    written_case(tmp_path, {(CORNER, "plain"): 22.5, (CORNER, "extracted"): 7.5, (FF, "plain"): 18.25})
    lines = (tmp_path / "out.md").read_text().splitlines()
    assert "| Corner | Plain (%) | Extracted (%) |" in lines
    assert f"| {CORNER} | 22.50 | 7.50 |" in lines
    assert f"| {FF} | 18.25 | all left out |" in lines


def test_written_report_without_a_group_that_was_written_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as exit:
        written_case(tmp_path, {(CORNER, "plain"): 22.5, (FF, "plain"): 18.25})
    assert f"no figure kit_median_error_{CORNER}_extracted_pct, although 2 extracted cells are within the bound" in \
        str(exit.value.code)
    assert not (tmp_path / "out.md").exists()


# the registers from the kit's plain netlists beside the extracted ones

def plain_run(tmp_path, tables):
    """A sign-off folder of plain registers: rows by corner, or text in place of a CSV."""
    folder = tmp_path / "plain"
    (folder / "models").mkdir(parents=True)
    for corner, rows in tables.items():
        path = folder / "models" / f"reference.{corner}.csv"
        if isinstance(rows, str):
            path.write_text(rows)
        else:
            write_reference(path, rows)
    write_signoff(folder / "report.json", {corner: 30.0 for corner in tables}, verdict="FAIL",
                  rows={corner: rows for corner, rows in tables.items() if not isinstance(rows, str)})
    return folder / "report.json"


def two_corners(tmp_path):
    tables = {CORNER: BOTH, FF: THREE + [(DFXTP, "cell_rise", 108.0, 100.0)]}
    for corner, rows in tables.items():
        write_reference(tmp_path / f"reference.{corner}.csv", rows)
    write_groups(tmp_path / "report.json", {(CORNER, "plain"): 25.0, (CORNER, "extracted"): 10.0,
                                            (FF, "plain"): 20.0, (FF, "extracted"): 8.0}, rows=tables)


def test_registers_plain_beside_extracted(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    two_corners(tmp_path)
    # the plain run holds no dfrtp_2 at ff_n40C_1v95, and the candidates hold none there either
    plain_run(tmp_path, {CORNER: [(DFXTP, "cell_rise", 140.0, 100.0), (DFRTP, "cell_rise", 131.0, 100.0),
                                  (DFRTP_1, "cell_rise", 112.5, 100.0)],
                         FF: [(DFXTP, "cell_fall", 115.0, 100.0), (DFRTP_1, "cell_rise", 90.0, 100.0)]})
    corners(tmp_path, "--plain", "plain/report.json")
    lines = (tmp_path / "out.md").read_text().splitlines()
    table = lines[lines.index("## Registers, plain and extracted"):]
    assert "| Register | Corner | Plain (%) | Extracted (%) |" in table
    assert f"| {DFRTP_1} | {CORNER} | 12.50 | 5.00 |" in table
    assert f"| {DFRTP_1} | {FF} | 10.00 | not in the library |" in table
    assert f"| {DFRTP} | {FF} | not in the library | not in the library |" in table
    assert f"| {DFXTP} | {CORNER} | 40.00 | 10.01 |" in table
    assert f"| {DFXTP} | {FF} | 15.00 | 8.00 |" in table
    assert "| Bound | every corner | 25 | 10 |" in table


@pytest.mark.parametrize("tables, message", [
    ({CORNER: [(DFXTP, "cell_rise", "1O0.0", 100.0)], FF: [(DFXTP, "cell_rise", 100.0, 100.0)]},
     "line 2 has own_ps '1O0.0'"),
    ({CORNER: "cell,arc\n", FF: [(DFXTP, "cell_rise", 100.0, 100.0)]}, "has no column"),
    ({CORNER: [(DFXTP, "cell_rise", 100.0, 100.0)]}, f"has no reference CSV for {FF}"),
    ({CORNER: [(DFXTP, "cell_rise", 100.0, 100.0)], FF: [(DFXTP, "cell_rise", 100.0, 100.0),
                                                        (DFRTP, "cell_rise", 3.0, 0.0)]},
     f"holds entries of {DFRTP}, but no delay or transition entry with a relative error"),
])
def test_garbled_or_missing_plain_csv_fails(tmp_path, monkeypatch, tables, message):
    monkeypatch.chdir(tmp_path)
    two_corners(tmp_path)
    plain_run(tmp_path, tables)
    with pytest.raises(SystemExit) as exit:
        corners(tmp_path, "--plain", "plain/report.json")
    assert message in str(exit.value.code)
    assert not (tmp_path / "out.md").exists()


def test_plain_report_with_extracted_cells_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    two_corners(tmp_path)
    folder = tmp_path / "plain" / "models"
    folder.mkdir(parents=True)
    for corner in (CORNER, FF):
        write_reference(folder / f"reference.{corner}.csv", [(DFXTP, "cell_rise", 100.0, 100.0)])
    write_groups(tmp_path / "plain" / "report.json", {(CORNER, "extracted"): 5.0, (FF, "plain"): 5.0})
    with pytest.raises(SystemExit) as exit:
        corners(tmp_path, "--plain", "plain/report.json")
    assert f"has figure kit_median_error_{CORNER}_extracted_pct, so its cells at {CORNER}" in str(exit.value.code)


@pytest.mark.parametrize("bound, extracted_bound", [(0.0, 10.0), (25.0, 0.0), (25.0, -10.0)])
def test_bounds_must_be_positive(tmp_path, bound, extracted_bound):
    errors = errors_of(tmp_path, THREE)
    with pytest.raises(ReportError, match="must be a positive percentage"):
        left_out_text([errors], bound, "ixcor corners", "report.json", [DFXTP], extracted_bound)


# the extracted cells against the sign-off configuration's [[cell]] entries

def against_config(tmp_path, listed, configured, *words):
    """ixcor corners with listed as the extracted list of cells.toml and configured as the cells that the
    sign-off configuration gives an extracted netlist."""
    both_groups(tmp_path)
    (tmp_path / "cells.toml").write_text("extracted = [" + ", ".join(f'"{cell}"' for cell in listed) + "]\n")
    signoff_config(*configured)
    return main(["corners", "--report", "report.json", "--signoff", "signoff.toml", "--reference", "reference.*.csv",
                 "--out", "out.md", "--left-out", "left_out.toml", "--config", "cells.toml", *words])


def fails_in_one_line(tmp_path, call, *args) -> str:
    with pytest.raises(SystemExit) as exit:
        call(tmp_path, *args)
    message = str(exit.value.code)
    assert message.startswith("ixcor corners: ") and "\n" not in message
    for written in ("out.md", "left_out.toml", "build"):
        assert not (tmp_path / written).exists()
    return message


def test_the_signoff_configurations_cells_pass(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert against_config(tmp_path, ["dfxtp_1", DFRTP, "dfrtp_1"], [DFRTP_1, "dfxtp_1", "dfrtp_2"]) == 0
    assert f"| {DFXTP} | extracted | 10.01 | 1 | yes |" in (tmp_path / "out.md").read_text().splitlines()


@pytest.mark.parametrize("listed, configured", [
    (["dfxtp_1", "dfrtp_2", "dfrtp_1"], ["dfxtp_1", "dfrtp_2"]),
    (["dfxtp_1", "dfrtp_2"], ["dfxtp_1", "dfrtp_2", "dfrtp_1"]),
])
def test_a_register_extracted_in_one_and_not_the_other_fails(tmp_path, monkeypatch, listed, configured):
    monkeypatch.chdir(tmp_path)
    message = fails_in_one_line(tmp_path, against_config, listed, configured)
    if len(listed) > len(configured):
        assert (f"the extracted list of cells.toml names {DFRTP_1} as extracted, but the sign-off configuration "
                "signoff.toml gives it no extracted netlist.") in message
    else:
        assert (f"signoff.toml gives {DFRTP_1} an extracted netlist, but the extracted list of cells.toml does not "
                "name it as extracted.") in message
    assert DFXTP not in message and DFRTP + "," not in message


@pytest.mark.parametrize("listed, configured", [(["dfxtp_1"], ["dfrtp_2", "dfrtp_1"]),
                                                (["dfrtp_2", "dfrtp_1"], ["dfxtp_1"])])
def test_every_cell_in_one_and_not_the_other_is_named(tmp_path, monkeypatch, listed, configured):
    monkeypatch.chdir(tmp_path)
    message = fails_in_one_line(tmp_path, against_config, listed, configured)
    only_listed = ", ".join(sorted(f"sky130_fd_sc_hd__{cell}" for cell in listed))
    only_configured = ", ".join(sorted(f"sky130_fd_sc_hd__{cell}" for cell in configured))
    assert f"cells.toml names {only_listed} as extracted" in message
    assert f"signoff.toml gives {only_configured} an extracted netlist" in message


def test_extracted_cells_given_on_the_command_line_are_checked(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    message = fails_in_one_line(tmp_path, against_config, [], ["dfxtp_1", "dfrtp_2"], "--extracted",
                                "dfxtp_1,dfrtp_2,dfrtp_1")
    assert f"--extracted names {DFRTP_1} as extracted, but the sign-off configuration signoff.toml" in message


def config_case(tmp_path, text):
    both_groups(tmp_path)
    (tmp_path / "signoff.toml").write_text(text)
    return main(["corners", "--report", "report.json", "--signoff", "signoff.toml", "--reference", "reference.*.csv",
                 "--out", "out.md", "--left-out", "left_out.toml", "--extracted", REGISTERS])


CELL = f'[[cell]]\nname = "{DFXTP}"\nextracted = "x.spice"\n'


@pytest.mark.parametrize("text, message", [
    ("[[cell]\nname = 1\n", "the sign-off configuration signoff.toml is not valid TOML: "),
    ('cell = "dfxtp_1"\n', "signoff.toml: cell is not an array of tables ([[cell]])"),
    ('[[cell]]\nextracted = "x.spice"\n', "signoff.toml: [[cell]] entry 1 has no name"),
    (f'[[cell]]\nname = "{DFXTP}"\nextracted = true\n', f"[[cell]] {DFXTP} has extracted = True, which is not a file"),
    ("include = 3\n", "signoff.toml: include is not a file name or a list of file names"),
    ('[library]\nextracted = "build/extracted/{cell}.spice"\n', "[library] sets extracted, which ixcor reads only"),
    (f'{CELL}layout = "x.gds"\n', f"[[cell]] {DFXTP} sets layout, which ixcor does not read"),
])
def test_a_garbled_signoff_configuration_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.chdir(tmp_path)
    assert message in fails_in_one_line(tmp_path, config_case, text)


def test_a_missing_signoff_configuration_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    both_groups(tmp_path)
    with pytest.raises(SystemExit) as exit:
        main(["corners", "--report", "report.json", "--signoff", "missing.toml", "--reference", "reference.*.csv",
              "--out", "out.md", "--extracted", REGISTERS])
    assert str(exit.value.code) == ("ixcor corners: cannot read the sign-off configuration missing.toml: "
                                    "No such file or directory")
    assert not (tmp_path / "out.md").exists()


def test_the_signoff_configuration_is_required(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    both_groups(tmp_path)
    with pytest.raises(SystemExit) as exit:
        main(["corners", "--report", "report.json", "--reference", "reference.*.csv", "--out", "out.md",
              "--extracted", REGISTERS])
    assert exit.value.code == 2
    assert "--signoff" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


def test_a_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    message = fails_in_one_line(tmp_path, config_case, f'include = "limits.toml"\n{CELL}')
    assert message.endswith("cannot read limits.toml (included by signoff.toml): No such file or directory")


def test_an_include_of_itself_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('include = "signoff.toml"\n')
    assert fails_in_one_line(tmp_path, config_case, 'include = ["limits.toml"]\n').endswith(
        "signoff.toml includes itself")


def test_cells_of_an_included_file_count(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    signoff_config(DFRTP, DFRTP_1, path="cells.signoff.toml")
    assert config_case(tmp_path, f'include = ["cells.signoff.toml"]\n{CELL}') == 0
    assert f"| {DFRTP_1} | extracted | 5.00 | 1 | no |" in (tmp_path / "out.md").read_text().splitlines()


@pytest.mark.parametrize("config, extracted", [("signoff/candidates.toml", True), ("signoff/flight.toml", True),
                                               ("signoff/registers_plain.toml", False)])
def test_the_projects_signoff_configurations_agree_with_cells_toml(monkeypatch, config, extracted):
    monkeypatch.chdir(ROOT)
    listed = tomllib.loads((ROOT / "configs" / "cells.toml").read_text())["extracted"]
    assert listed
    assert config_extracted(Path(config)) == ({full_name(cell) for cell in listed} if extracted else set())
