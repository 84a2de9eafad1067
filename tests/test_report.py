"""The per-corner error report against the kit's shipped tables."""

import csv
import json

import pytest

from ixcor.cli import main
from ixcor.report import (
    COLUMNS, ReportError, bin_index, cpu_report, cell_medians, histogram, median_error, read_reference,
    relative_error, text_histogram, write_report,
)

CORNER = "ss_100C_1v60"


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


def write_signoff(path, medians, verdict="PASS", texts=None):
    """texts, by corner, replace the sign-off sentence."""
    texts = texts or {}
    report = {
        "verdict": verdict,
        "figures": {f"kit_median_error_{corner}_plain_pct": value for corner, value in medians.items()},
        "checks": {"reference": {"items": [
            {"name": f"{corner}/plain", "status": "pass", "text": texts.get(corner, f"{value} % (at most 25)")}
            for corner, value in medians.items()]}},
    }
    path.write_text(json.dumps(report))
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
    write_signoff(tmp_path / "report.json", {CORNER: 25.0})

    write_report(tmp_path / "report.json", [str(tmp_path / "reference.*.csv")], tmp_path / "out.md", bound=25.0)
    text = (tmp_path / "out.md").read_text()
    assert "| cell_past | 25.01 | 1 | yes |" in text
    assert "| cell_under | 24.99 | 1 | no |" in text
    assert text.index("cell_past") < text.index("cell_under")
    assert "1 of 2 cells has a median error above the bound of 25 %." in text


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
NONPOSITIVE_LINE = ("2 delay entries have a kit value of zero or less, where no relative error exists, "
                    "and are left out of ixcor's figures.")


@pytest.mark.parametrize("count, sentence", [
    (5, "The sign-off median includes them: its 5 entries are the 3 counted here plus these 2."),
    (3, "The sign-off median leaves them out: its 3 entries are the 3 counted here."),
    (4, "The counts differ: the sign-off median is of 4 entries, where ixcor counts 3, or 5 with these 2."),
])
def test_nonpositive_entries_worked_out_from_the_counts(tmp_path, count, sentence):
    text = report_with_count(tmp_path, WITH_NONPOSITIVE,
                             f"20.0 % (at most 25), the median of {count} entries; cell_c is furthest, at 30%")
    assert f"{NONPOSITIVE_LINE} {sentence}" in text.splitlines()
    assert "not known here" not in text


def test_one_nonpositive_entry_included(tmp_path):
    text = report_with_count(tmp_path, THREE + [("cell_b", "cell_fall", 3.0, 0.0)],
                             "20.0 % (at most 25), the median of 4 entries; cell_c is furthest, at 30%")
    assert ("1 delay entry has a kit value of zero or less, where no relative error exists, and is left out "
            "of ixcor's figures. The sign-off median includes it: its 4 entries are the 3 counted here "
            "plus this one.") in text.splitlines()


def test_nonpositive_entries_need_the_signoff_count(tmp_path):
    with pytest.raises(ReportError, match=f"no entry count .* for {CORNER}/plain"):
        report_with_count(tmp_path, WITH_NONPOSITIVE, "20.0 % (at most 25)")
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
    write_signoff(tmp_path / "report.json", {CORNER: 20.0, "ff_n40C_1v95": 22.0})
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
    write_signoff(tmp_path / "report.json", {CORNER: 20.5, "ff_n40C_1v95": 23.0}, verdict="FAIL")

    status = main(["corners", "--report", "report.json", "--reference", "reference.*.csv",
                   "--out", "reports/out.md"])
    assert status == 0
    lines = (tmp_path / "reports" / "out.md").read_text().splitlines()
    assert lines[0] == "Generated by `ixcor corners` from the sign-off report `report.json`."
    assert "The commit is unknown" in lines[2] and lines[2].endswith("The sign-off verdict is FAIL.")
    assert "| ss_100C_1v60 | 20.50 | 20.00 | 3 | 0 | 25 | 1 of 3 |" in lines
    assert "| ff_n40C_1v95 | 23.00 | 20.00 | 3 | 0 | 25 | 1 of 3 |" in lines
    # 0.5 points apart at ss_100C_1v60 is no disagreement, 3 points at ff_n40C_1v95 is
    disagreements = [line for line in lines if "differ by" in line]
    assert disagreements == ["At ff_n40C_1v95 the sign-off median of 23.00 % and ixcor's median of 20.00 % "
                             "differ by 3.00 percentage points."]
    for corner in (CORNER, "ff_n40C_1v95"):
        assert (tmp_path / "build" / "reports" / f"corners.{corner}.png").read_bytes().startswith(b"\x89PNG")


def test_command_fails_on_bad_input(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_reference(tmp_path / f"reference.{CORNER}.csv", [("cell_a", "cell_rise", 3.0, 0.0)])
    write_signoff(tmp_path / "report.json", {CORNER: 20.0})
    with pytest.raises(SystemExit) as exit:
        main(["corners", "--report", "report.json", "--reference", "reference.*.csv", "--out", "out.md"])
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
    write_reference(tmp_path / "reference.ff_n40C_1v95.csv", [("cell_past", "cell_rise", 110.0, 100.0)])
    write_signoff(tmp_path / "report.json", {CORNER: 25.0, "ff_n40C_1v95": 10.0})

    main(["corners", "--report", "report.json", "--reference", "reference.*.csv", "--out", "out.md",
          "--left-out", "left_out.toml"])
    text = (tmp_path / "left_out.toml").read_text()
    assert text.startswith("# Generated by `ixcor corners --report report.json")
    assert "of the run at commit unknown" in text.splitlines()[0]
    body = [line for line in text.splitlines() if line and not line.startswith("#")]
    # names in order, whatever their errors; no table for a corner with no cell past the bound
    assert body == ["[ss_100C_1v60]", '"cell_far" = 40.00', '"cell_past" = 25.01']


def test_written_libraries_are_reported_beside_the_candidates(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_reference(tmp_path / f"reference.{CORNER}.csv", THREE)
    write_signoff(tmp_path / "candidates.json", {CORNER: 20.5}, verdict="PARTIAL")
    write_signoff(tmp_path / "written.json", {CORNER: 17.25}, verdict="OPEN")
    main(["corners", "--report", "candidates.json", "--reference", "reference.*.csv", "--out", "out.md",
          "--written", "written.json"])
    lines = (tmp_path / "out.md").read_text().splitlines()
    assert lines[2].endswith("The sign-off verdict is PARTIAL.")
    assert any("`written.json`, whose verdict is OPEN" in line for line in lines)
    assert f"| {CORNER} | 17.25 |" in lines


def test_written_report_without_the_corner_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_reference(tmp_path / f"reference.{CORNER}.csv", THREE)
    write_signoff(tmp_path / "candidates.json", {CORNER: 20.5})
    write_signoff(tmp_path / "written.json", {"ff_n40C_1v95": 17.25})
    with pytest.raises(SystemExit):
        main(["corners", "--report", "candidates.json", "--reference", "reference.*.csv", "--out", "out.md",
              "--written", "written.json"])
    assert not (tmp_path / "out.md").exists()
