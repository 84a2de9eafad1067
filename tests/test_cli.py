"""The ixcor command's checks, file places, progress lines and failures, without ngspice."""

import os
import pickle
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT
from ixcor import cli
from ixcor.cli import cell_list, corner_list, main, progress_line, source_commit
from ixcor.corners import SAMPLE
from ixcor.kit import transistors
from ixcor.model import Cell
from ixcor.spice.pool import JobEnd, run_all
from ixcor.spice.session import SpiceError

CORNER = "tt_025C_1v80"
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
    config.write_text('mapping = ["inv_1"\n[corners\n')
    line = one_line_naming(capsys, ["char", "--config", str(config), "--out", str(tmp_path / "build")], str(config))
    assert "not valid TOML" in line


def test_unknown_cell_list(tmp_path, capsys):
    one_line_naming(capsys, ["char", "--config", str(CONFIG), "--set", "nolist", "--out", str(tmp_path / "build")],
                    "no cell list 'nolist'")


def test_mapping_is_the_default_cell_list(tmp_path, capsys):
    config = tmp_path / "cells.toml"
    config.write_text(f'sample = ["inv_1"]\n[corners]\nsample = ["{CORNER}"]\n')
    one_line_naming(capsys, ["char", "--config", str(config), "--out", str(tmp_path / "build")],
                    "no cell list 'mapping'")


def test_sample_lies_in_the_mapping_set():
    sample = cell_list(CONFIG, "sample")
    assert sample == ["inv_1", "buf_1", "nand2_1", "xor2_1", "ha_1", "dfrtp_2"]
    assert set(sample) <= set(cell_list(CONFIG, "mapping"))


def test_sample_corners_are_flight_corners():
    assert corner_list(CONFIG, "sample") == SAMPLE == ["tt_025C_1v80", "ss_n40C_1v60"]
    assert set(SAMPLE) <= set(corner_list(CONFIG, "flight"))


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


@pytest.mark.parametrize("name", ["", "lib/ixcor", 'ixcor"x', "-ixcor", "ixcor stem"])
def test_bad_stem(capsys, name):
    status, lines = refused(capsys, ["char", "--cells", "inv_1", f"--name={name}"])
    assert status == 2
    assert lines[-1].startswith("ixcor char: error: argument --name: not a name of letters")


@pytest.mark.parametrize("name", ["i", "ixcor_sample", "ixcor-2.b"])
def test_good_stem(name):
    assert cli.stem(name) == name


def test_cache_and_no_cache_together(tmp_path, capsys):
    status, lines = refused(capsys, ["char", "--cells", "inv_1", "--cache", str(tmp_path), "--no-cache"])
    assert status == 2
    assert "not allowed with argument" in lines[-1]


def test_empty_name_in_a_list(capsys):
    status, lines = refused(capsys, ["char", "--cells", "inv_1,,nand2_1"])
    assert status == 2
    assert "argument --cells: an empty name in 'inv_1,,nand2_1'" in lines[-1]


# failed jobs

class FailingCharacteriser:
    def __init__(self, cell):
        self.cell = cell

    @classmethod
    def from_kit(cls, kit, cell, *args, **options):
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
    # the folders are made before the jobs, and stay empty
    assert [path.relative_to(out) for path in (out / "lib").rglob("*")] == [Path("lib", CORNER)]


# file places

@pytest.fixture
def caches(monkeypatch):
    """Cells without pins in place of the characteriser, and the cache folder and model library each job was given."""
    folders = Folders()

    class EmptyCharacteriser:
        def __init__(self, cell, corner):
            self.cell, self.corner = cell, corner

        @classmethod
        def from_kit(cls, kit, cell, corner, folder, cache, settings, models, **options):
            folders.append(cache.folder)
            folders.models.append(models)
            folders.cells.append(cell)
            return cls(cell, corner)

        def run(self):
            return SimpleNamespace(cell=Cell(self.cell, 1.0, [], []), corner=self.corner, transients=0, cached=0,
                                   seconds=0.0, cpu_seconds=0.0, arcs=[], missed=[])

    monkeypatch.setattr(cli, "Characteriser", EmptyCharacteriser)
    return folders


class Folders(list):
    def __init__(self):
        super().__init__()
        self.models = []
        self.cells = []


TWO_CORNERS = ",".join(SAMPLE)


def test_default_places(kit_root, tmp_path, caches, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    monkeypatch.setattr(cli, "PROJECT", tmp_path)
    out = tmp_path / "build"
    main(["char", "--cells", "inv_1,a21oi_1", "--corners", TWO_CORNERS, "--out", str(out), "--jobs", "2"])

    for corner in TWO_CORNERS.split(","):
        lines = (out / "lib" / corner / f"ixcor_{corner}.lib").read_text().splitlines()
        assert lines[:4] == [
            "/* Generated by ixcor with the command:",
            f"   ixcor char --cells inv_1,a21oi_1 --corners {TWO_CORNERS} --name ixcor",
            "   Source: not in a git checkout",
            "   Its capacitances and timing tables come from ixcor's own ngspice runs. */",
        ]
        assert lines[4] == f'library ("ixcor_sky130_fd_sc_hd__{corner}") {{'
        assert sorted(path.name for path in (out / "measure" / corner).iterdir()) == [
            "sky130_fd_sc_hd__a21oi_1.json", "sky130_fd_sc_hd__inv_1.json"]
    assert sorted(path.name for path in (out / "lib").iterdir()) == sorted(TWO_CORNERS.split(","))
    assert caches == [out / "cache"] * 4
    # inv_1 and a21oi_1 call the same two devices, so one trimmed library serves all four jobs
    assert len(set(caches.models)) == 1 and caches.models[0].parent == out / "models"


def test_relative_out_gives_an_absolute_model_library(kit_root, tmp_path, caches, monkeypatch):
    # decks are sourced from their run folders, where a relative path would name nothing; outside the
    # project no config names the extracted cells, so the run says there are none
    monkeypatch.chdir(tmp_path)
    main(["char", "--cells", "inv_1", "--corners", CORNER, "--out", "build", "--jobs", "1", "--extracted", ""])
    assert caches.models[0].is_absolute() and caches.models[0].is_file()


def test_lib_dir_and_name(kit_root, tmp_path, caches):
    out, lib_dir = tmp_path / "build", tmp_path / "lib" / "sample"
    main(["char", "--cells", "inv_1", "--corners", TWO_CORNERS, "--out", str(out), "--jobs", "2",
          "--lib-dir", str(lib_dir), "--name", "ixcor_sample"])

    assert sorted(path.name for path in lib_dir.iterdir()) == [
        "ixcor_sample_ss_n40C_1v60.lib", "ixcor_sample_tt_025C_1v80.lib"]
    for corner in TWO_CORNERS.split(","):
        lines = (lib_dir / f"ixcor_sample_{corner}.lib").read_text().splitlines()
        assert lines[1].endswith(" --name ixcor_sample")
        assert lines[4] == f'library ("ixcor_sample_sky130_fd_sc_hd__{corner}") {{'
        assert (out / "measure" / corner / "sky130_fd_sc_hd__inv_1.json").is_file()
    assert not (out / "lib").exists()


def test_cache_place(kit_root, tmp_path, caches):
    out, cache = tmp_path / "build" / "flight", tmp_path / "build" / "cache"
    main(["char", "--cells", "inv_1", "--corners", TWO_CORNERS, "--out", str(out), "--jobs", "2",
          "--cache", str(cache)])
    assert caches == [cache, cache]
    assert {path.parent for path in caches.models} == {cache.parent / "models"}
    assert cache.is_dir() and not (out / "cache").exists()
    assert (out / "lib" / CORNER / f"ixcor_{CORNER}.lib").is_file()


def test_no_cache(kit_root, tmp_path, caches):
    out = tmp_path / "build"
    main(["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(out), "--no-cache"])
    assert caches == [None]
    assert not (out / "cache").exists()


def test_work_pickles_for_a_process_pool(kit_root, tmp_path, caches, monkeypatch):
    # the jobs run from a pickled copy of the work, as a process pool would run them
    def run_copy(jobs, function, *args, **kwargs):
        return run_all(jobs, pickle.loads(pickle.dumps(function)), *args, **kwargs)

    monkeypatch.setattr(cli, "run_all", run_copy)
    out = tmp_path / "build"
    main(["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(out), "--jobs", "1"])
    assert caches.cells == ["sky130_fd_sc_hd__inv_1"] and caches == [out / "cache"]
    assert (out / "lib" / CORNER / f"ixcor_{CORNER}.lib").is_file()


# places that cannot be written

@pytest.mark.parametrize("option", ["--out", "--lib-dir", "--candidates", "--cache"])
def test_place_under_a_regular_file_stops_before_any_job(kit_root, tmp_path, caches, capsys, option):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    words = ["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(tmp_path / "build")]
    if option == "--out":
        words[-1] = str(blocker / "build")
    else:
        words += [option, str(blocker / "place")]
    line = one_line_naming(capsys, words, str(blocker))
    assert re.fullmatch(rf"ixcor char: {re.escape(str(blocker))}/[\w/]+: Not a directory", line)
    assert caches.cells == []


def test_lib_dir_that_is_a_regular_file(kit_root, tmp_path, caches, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    line = one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
                                    "--lib-dir", str(blocker)], str(blocker))
    assert line == f"ixcor char: {blocker}: File exists"
    assert caches.cells == []


def test_liberty_that_cannot_be_written(kit_root, tmp_path, caches, capsys):
    # a folder where the Liberty file goes is found only when it is written, after the jobs
    out = tmp_path / "build"
    liberty = out / "lib" / CORNER / f"ixcor_{CORNER}.lib"
    liberty.mkdir(parents=True)
    line = one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(out)],
                           str(liberty))
    assert line.endswith(": Is a directory")
    assert caches.cells == ["sky130_fd_sc_hd__inv_1"]


# model sections

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture
def models(tmp_path):
    """A made-up model library whose section tt defines no pfet_01v8_hvt."""
    path = tmp_path / "small.lib.spice"
    path.write_text(f".lib tt\n.model {NFET} nmos level=54\n.endl tt\n\n"
                    f".lib ss\n.model {NFET} nmos level=54\n.model {PFET} pmos level=54\n.endl ss\n")
    return path


def test_corner_section_without_a_device_stops_before_any_job(kit_root, tmp_path, caches, capsys, models):
    line = one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", TWO_CORNERS, "--out",
                                    str(tmp_path / "build"), "--models", str(models)], str(models))
    assert line == f"ixcor char: section tt of {models} defines no {PFET}"
    assert caches.cells == []


def test_section_option_names_the_section_used(kit_root, tmp_path, caches, capsys, models):
    main(["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
          "--models", str(models), "--section", "ss"])
    assert caches.cells == ["sky130_fd_sc_hd__inv_1"]
    line = one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", "ss_n40C_1v60", "--out",
                                    str(tmp_path / "build"), "--models", str(models), "--section", "tt"], PFET)
    assert "section tt" in line


# source commit

def git(folder, *words) -> str:
    run = subprocess.run(["git", "-C", str(folder), "-c", "user.name=ixcor", "-c", "user.email=ixcor@localhost",
                          "-c", "commit.gpgsign=false", *words], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A repository of one commit, with no checkout above it."""
    assert shutil.which("git"), "git is not on PATH"
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    folder = tmp_path / "project"
    folder.mkdir()
    git(folder, "init", "--quiet")
    (folder / "cells.toml").write_text('mapping = ["inv_1"]\n')
    git(folder, "add", "cells.toml")
    git(folder, "commit", "--quiet", "-m", "one")
    return folder


def test_clean_checkout(checkout):
    commit = source_commit(checkout)
    assert re.fullmatch(r"[0-9a-f]{40}|[0-9a-f]{64}", commit)
    assert commit == git(checkout, "rev-parse", "HEAD")


def test_untracked_file_leaves_it_clean(checkout):
    (checkout / "notes.txt").write_text("not added\n")
    assert source_commit(checkout) == git(checkout, "rev-parse", "HEAD")


def test_changed_tracked_file(checkout):
    (checkout / "cells.toml").write_text('mapping = ["inv_2"]\n')
    assert source_commit(checkout) == git(checkout, "rev-parse", "HEAD") + " with uncommitted changes"


def test_staged_change(checkout):
    (checkout / "cells.toml").write_text('mapping = ["inv_2"]\n')
    git(checkout, "add", "cells.toml")
    assert source_commit(checkout).endswith(" with uncommitted changes")


def test_checkout_without_a_commit(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    git(tmp_path, "init", "--quiet")
    assert source_commit(tmp_path) == "not in a git checkout"


def test_plain_folder(tmp_path, monkeypatch):
    assert shutil.which("git"), "git is not on PATH"
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert source_commit(tmp_path) == "not in a git checkout"


def test_missing_folder(tmp_path):
    assert source_commit(tmp_path / "nofolder") == "not in a git checkout"


def test_missing_git(checkout, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nobin"))
    assert source_commit(checkout) == "not in a git checkout"


def test_commit_line_in_the_liberty(kit_root, checkout, tmp_path, caches, monkeypatch):
    monkeypatch.setattr(cli, "PROJECT", checkout)
    (checkout / "cells.toml").write_text('mapping = ["inv_2"]\n')
    out = tmp_path / "build"
    main(["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(out)])
    lines = (out / "lib" / CORNER / f"ixcor_{CORNER}.lib").read_text().splitlines()
    assert lines[2] == f"   Source: {git(checkout, 'rev-parse', 'HEAD')} with uncommitted changes"


# progress lines

def test_progress_line():
    result = SimpleNamespace(cell=SimpleNamespace(name="sky130_fd_sc_hd__inv_1"), corner=CORNER,
                             transients=58, cpu_seconds=25.24)
    end = JobEnd(("sky130_fd_sc_hd__inv_1", CORNER), result, None, 3, 10)
    assert progress_line(end) == f"sky130_fd_sc_hd__inv_1 {CORNER}: 58 transients, 25.2 CPU s, 3 of 10 jobs"


def test_progress_line_of_a_failed_job():
    end = JobEnd(("sky130_fd_sc_hd__nand2_1", CORNER), None, SpiceError("ngspice ended early"), 4, 10)
    assert progress_line(end) == f"sky130_fd_sc_hd__nand2_1 {CORNER}: failed, 4 of 10 jobs"


# job order

def test_transistors_counts_device_lines():
    text = ".subckt cell A Y VGND VPWR\nX0 Y A VGND VGND nfet w=1\n+ l=0.15\nX1 Y A VPWR VPWR pfet\n.ends\n"
    assert transistors(text) == 2
    assert transistors(".subckt empty A\n.ends\n") == 0


def test_largest_cells_start_first(kit_root, tmp_path, caches):
    # fa_1 has 28 devices, dfxtp_1 fewer, inv_1 two, whatever order they are named in
    main(["char", "--cells", "inv_1,dfxtp_1,fa_1", "--corners", CORNER, "--out", str(tmp_path / "build"),
          "--jobs", "1"])
    assert [cell.split("__")[1] for cell in caches.cells] == ["fa_1", "dfxtp_1", "inv_1"]


# cells left out for their median error against the kit

BOUNDS = ('[bounds]\nplain = 25\nextracted = 10\n'
          'extracted_cells = ["sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__dfxtp_1"]\n')


def left_out_file(tmp_path, text, bounds=BOUNDS):
    path = tmp_path / "left_out.toml"
    path.write_text(text + "\n" + bounds)
    return path


def test_left_out_cells_are_neither_run_nor_written(kit_root, tmp_path, caches, capsys):
    listed = left_out_file(tmp_path, f'[{CORNER}]\n"sky130_fd_sc_hd__a21oi_1" = 27.5\n'
                                     '[ff_n40C_1v95]\n"sky130_fd_sc_hd__inv_1" = 26.0\n')
    out = tmp_path / "build"
    main(["char", "--cells", "inv_1,a21oi_1", "--corners", TWO_CORNERS, "--out", str(out), "--jobs", "1",
          "--left-out", str(listed)])
    # a21oi_1 runs only at ss_n40C_1v60, and inv_1 at both, since ff_n40C_1v95 is not built here
    assert sorted(caches.cells) == ["sky130_fd_sc_hd__a21oi_1"] + ["sky130_fd_sc_hd__inv_1"] * 2
    assert f"left out: sky130_fd_sc_hd__a21oi_1 at {CORNER}, its median error is 27.50%" in capsys.readouterr().err
    assert not (out / "candidates").exists()


def test_candidates_hold_the_left_out_cells(kit_root, tmp_path, caches):
    listed = left_out_file(tmp_path, f'[{CORNER}]\n"a21oi_1" = 27.5\n')
    out = tmp_path / "build"
    main(["char", "--cells", "inv_1,a21oi_1", "--corners", CORNER, "--out", str(out), "--jobs", "1",
          "--left-out", str(listed), "--candidates", str(out / "candidates")])
    assert sorted(caches.cells) == ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1"]
    written = (out / "lib" / CORNER / f"ixcor_{CORNER}.lib").read_text()
    candidates = (out / "candidates" / CORNER / f"ixcor_{CORNER}.lib").read_text()
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in written and "a21oi_1" not in written.split("*/", 1)[1]
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in candidates and 'cell ("sky130_fd_sc_hd__a21oi_1")' in candidates


@pytest.mark.parametrize("text", [f'[{CORNER}]\n"inv_1" = "high"\n', f'[{CORNER}]\n"inv_1" = 0\n',
                                  f'{CORNER} = 3\n', f'[{CORNER}\n', f'[{CORNER}]\n"inv_9" = 30.0\n',
                                  '[nokit_corner]\n"inv_1" = 30.0\n'])
def test_garbled_left_out_list_stops_before_any_job(kit_root, tmp_path, caches, capsys, text):
    listed = left_out_file(tmp_path, text)
    line = one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(tmp_path / "b"),
                                    "--left-out", str(listed)], "left_out.toml")
    assert line and caches.cells == []


@pytest.mark.parametrize("bounds", ["", "[bounds]\nplain = 25\nextracted = 10\n",
                                    BOUNDS.replace('"sky130_fd_sc_hd__dfrtp_2", ', ""),
                                    BOUNDS.replace("extracted = 10", "extracted = 0")])
def test_left_out_list_made_for_other_groups_stops(kit_root, tmp_path, caches, capsys, bounds):
    listed = left_out_file(tmp_path, f'[{CORNER}]\n"a21oi_1" = 27.5\n', bounds)
    line = one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(tmp_path / "b"),
                                    "--left-out", str(listed)], "left_out.toml")
    assert "bounds" in line or "extracts" in line
    assert caches.cells == []


def test_missing_left_out_list_stops(kit_root, tmp_path, caches, capsys):
    one_line_naming(capsys, ["char", "--cells", "inv_1", "--corners", CORNER, "--out", str(tmp_path / "b"),
                             "--left-out", str(tmp_path / "none.toml")], "none.toml")
