"""The ixcor command's checks, progress lines and failures, without ngspice."""

import os
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT
from ixcor import cli
from ixcor.cli import main, progress_line
from ixcor.spice.pool import JobEnd, JobsFailed, run_all
from ixcor.spice.session import SpiceError

CORNER = "ss_100C_1v60"
CONFIG = ROOT / "configs" / "cells.toml"


@pytest.fixture
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        pytest.fail("these tests read the kit's Liberty: set PDK_ROOT to a folder holding sky130A")
    return Path(root)


def refused(capsys, argv) -> tuple[int, list[str]]:
    """Exit status and stderr lines of a command that must stop."""
    with pytest.raises(SystemExit) as exit:
        main(argv)
    err = capsys.readouterr().err
    assert "Traceback" not in err
    return exit.value.code, err.splitlines()


def one_line_naming(capsys, argv, name) -> str:
    status, lines = refused(capsys, argv)
    assert status == 1
    assert len(lines) == 1, lines
    assert lines[0].startswith("ixcor char: ") and name in lines[0]
    return lines[0]


# bad names

def test_bad_cell_name(kit_root, tmp_path, capsys):
    out = tmp_path / "build"
    line = one_line_naming(capsys, ["char", "--cells", "inv_1,nocell_9", "--corners", CORNER, "--out", str(out)],
                           "sky130_fd_sc_hd__nocell_9")
    assert "has no cell" in line
    assert not out.exists()


def test_bad_corner_name(kit_root, tmp_path, capsys):
    out = tmp_path / "build"
    one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", f"{CORNER},slow_corner", "--out", str(out)],
                    "'slow_corner'")
    assert not out.exists()


def test_corner_the_kit_ships_no_liberty_for(kit_root, tmp_path, capsys):
    out = tmp_path / "build"
    line = one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", "tt_100C_1v60", "--out", str(out)],
                           "'tt_100C_1v60'")
    assert "ships no Liberty" in line
    assert not out.exists()


def test_cell_named_twice(kit_root, tmp_path, capsys):
    one_line_naming(capsys, ["char", "--cells", "inv_1,sky130_fd_sc_hd__inv_1", "--corners", CORNER,
                             "--out", str(tmp_path / "build")], "sky130_fd_sc_hd__inv_1 is named twice")


def test_missing_config(tmp_path, capsys):
    config = tmp_path / "cells.toml"
    line = one_line_naming(capsys, ["char", "--config", str(config), "--out", str(tmp_path / "build")], str(config))
    assert "cannot read" in line


def test_garbled_config(tmp_path, capsys):
    config = tmp_path / "cells.toml"
    config.write_text('first = ["inv_1"\n[corners\n')
    line = one_line_naming(capsys, ["char", "--config", str(config), "--out", str(tmp_path / "build")], str(config))
    assert "not valid TOML" in line


def test_unknown_cell_list(tmp_path, capsys):
    one_line_naming(capsys, ["char", "--config", str(CONFIG), "--set", "nolist", "--out", str(tmp_path / "build")],
                    "no cell list 'nolist'")


def test_unknown_corner_list(tmp_path, capsys):
    one_line_naming(capsys, ["char", "--config", str(CONFIG), "--corner-set", "nolist",
                             "--out", str(tmp_path / "build")], "no corner list 'nolist'")


def test_missing_kit_root(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(tmp_path / "build")],
                    "PDK_ROOT")


def test_kit_root_without_the_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(tmp_path / "build")],
                    str(tmp_path / "nokit"))


def test_unreadable_header(tmp_path, capsys, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    liberty = folder / f"sky130_fd_sc_hd__{CORNER}.lib"
    liberty.write_text("library (broken) {\n  time_unit : \n  {{\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(tmp_path / "build")],
                    str(liberty))


# argument errors

@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one(capsys, jobs):
    status, lines = refused(capsys, ["char", "--cells", "inv_1", "--jobs", jobs])
    assert status == 2
    assert lines[-1] == f"ixcor char: error: argument --jobs: must be at least 1, not {jobs}"


def test_empty_name_in_a_list(capsys):
    status, lines = refused(capsys, ["char", "--cells", "inv_1,,nand2_1"])
    assert status == 2
    assert "argument --cells: an empty name in 'inv_1,,nand2_1'" in lines[-1]


# failed jobs

class FailingCharacteriser:
    def __init__(self, cell):
        self.cell = cell

    @classmethod
    def from_kit(cls, kit, cell, *args):
        return cls(cell)

    def run(self):
        raise SpiceError(f"ngspice reported: no convergence in {self.cell}\n  at the second step")


def test_failed_jobs_end_in_lines_not_a_traceback(kit_root, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "Characteriser", FailingCharacteriser)
    out = tmp_path / "build"
    with pytest.raises(SystemExit) as exit:
        main(["char", "--cells", "inv_1,nand2_1", "--corners", CORNER, "--out", str(out), "--jobs", "2"])
    captured = capsys.readouterr()
    assert exit.value.code == 1

    # progress lines
    progress = sorted(captured.out.splitlines())
    assert len(progress) == 2
    assert all(line.endswith(" of 2 jobs") and ": failed, " in line for line in progress)

    # one line a failure, then the summary
    errors = captured.err.splitlines()
    assert "Traceback" not in captured.err
    assert sorted(errors[:2]) == [
        f"ixcor char: sky130_fd_sc_hd__inv_1 {CORNER} failed: SpiceError: ngspice reported: "
        "no convergence in sky130_fd_sc_hd__inv_1 at the second step",
        f"ixcor char: sky130_fd_sc_hd__nand2_1 {CORNER} failed: SpiceError: ngspice reported: "
        "no convergence in sky130_fd_sc_hd__nand2_1 at the second step",
    ]
    assert errors[2:] == ["ixcor char: 2 of 2 jobs failed, so no Liberty was written"]
    assert not (out / "lib").exists()


# progress callback

def double_but_three(job, folder):
    if job == 3:
        raise ValueError("three refused")
    return job * 2


@pytest.mark.parametrize("own_executor", [True, False])
def test_run_all_reports_every_job_as_it_ends(tmp_path, own_executor):
    ends, threads = [], set()

    def progress(end):
        ends.append(end)
        threads.add(threading.get_ident())

    jobs = [1, 2, 3, 4]
    executor = None if own_executor else ThreadPoolExecutor(max_workers=2)
    with pytest.raises(JobsFailed) as failed:
        run_all(jobs, double_but_three, tmp_path, workers=2, executor=executor, progress=progress)
    if executor is not None:
        executor.shutdown()

    assert [end.finished for end in ends] == [1, 2, 3, 4]
    assert all(end.total == 4 for end in ends)
    assert threads == {threading.get_ident()}
    outcomes = {end.job: (end.result, None if end.error is None else str(end.error)) for end in ends}
    assert outcomes == {1: (2, None), 2: (4, None), 3: (None, "three refused"), 4: (8, None)}
    assert [(job, str(error)) for job, error in failed.value.failures] == [(3, "three refused")]
    assert "3: three refused" in str(failed.value)


def test_run_all_without_progress(tmp_path):
    assert run_all([1, 2, 4], double_but_three, tmp_path, workers=2) == [2, 4, 8]


def test_progress_line():
    result = SimpleNamespace(cell=SimpleNamespace(name="sky130_fd_sc_hd__inv_1"), corner=CORNER,
                             transients=58, cpu_seconds=25.24)
    end = JobEnd(("sky130_fd_sc_hd__inv_1", CORNER), result, None, 3, 10)
    assert progress_line(end) == f"sky130_fd_sc_hd__inv_1 {CORNER}: 58 transients, 25.2 CPU s, 3 of 10 jobs"


def test_progress_line_of_a_failed_job():
    end = JobEnd(("sky130_fd_sc_hd__nand2_1", CORNER), None, SpiceError("ngspice ended early"), 4, 10)
    assert progress_line(end) == f"sky130_fd_sc_hd__nand2_1 {CORNER}: failed, 4 of 10 jobs"
