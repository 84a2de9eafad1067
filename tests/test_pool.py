"""The worker pool: results in job order, progress, failures, and one run folder for each live worker."""

import fcntl
import os
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

import pytest

from ixcor.spice import pool
from ixcor.spice.pool import JobsFailed, run_all


def double_but_three(job, folder):
    if job == 3:
        raise ValueError("three refused")
    return job * 2


def note_worker(job, folder):
    """The job doubled, the worker's process and its folder; each job leaves its process id in the folder."""
    with open(folder / "workers", "a") as file:
        file.write(f"{os.getpid()}\n")
    return job * 2, os.getpid(), folder.name


# results and progress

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


# processes

def test_run_all_on_processes(tmp_path):
    jobs = list(range(12))
    with ProcessPoolExecutor(2) as executor:
        results = run_all(jobs, note_worker, tmp_path / "runs", executor=executor)

    assert [result[0] for result in results] == [job * 2 for job in jobs]
    assert all(pid != os.getpid() for _, pid, _ in results)
    # one folder a process and one process a folder, as each folder's notes show
    folders = {name: {pid for _, pid, used in results if used == name} for _, _, name in results}
    assert all(len(pids) == 1 for pids in folders.values())
    assert len({pid for _, pid, _ in results}) == len(folders)
    assert set(folders) <= {"w0", "w1"}
    for name, pids in folders.items():
        assert set((tmp_path / "runs" / name / "workers").read_text().split()) == {str(pid) for pid in pids}


def test_closure_runs_on_the_default_threads(tmp_path):
    # the pool runs on threads unless given an executor, so a closure is fine there
    offset = 5
    assert run_all([1, 2], lambda job, folder: job + offset, tmp_path, workers=2) == [6, 7]


# run folders

def test_live_workers_never_share_a_folder(tmp_path):
    # both jobs wait for each other, so two threads hold a folder at once
    barrier = threading.Barrier(2, timeout=60)

    def meet(job, folder):
        barrier.wait()
        return folder.name

    assert sorted(run_all([1, 2], meet, tmp_path, workers=2)) == ["w0", "w1"]


def test_folder_held_elsewhere_is_skipped(tmp_path):
    (tmp_path / "w0").mkdir()
    with open(tmp_path / "w0" / pool.LOCK, "a") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with ProcessPoolExecutor(1) as executor:
            results = run_all([1, 2], note_worker, tmp_path, executor=executor)
    assert [name for _, _, name in results] == ["w1", "w1"]


def test_forked_process_claims_a_folder_of_its_own(tmp_path):
    # the calling thread holds w0, and the process forked from it inherits a copy of that claim
    held = pool.worker_folder(tmp_path)
    try:
        with ProcessPoolExecutor(1) as executor:
            results = run_all([1], note_worker, tmp_path, executor=executor)
    finally:
        pool._local.claims.pop(tmp_path)[1].close()
    assert held.name == "w0" and results[0][2] == "w1"


def test_folders_are_reused_by_the_next_run(tmp_path):
    for _ in range(2):
        with ProcessPoolExecutor(1) as executor:
            assert [name for _, _, name in run_all([1], note_worker, tmp_path, executor=executor)] == ["w0"]
        assert [name for _, _, name in run_all([1], note_worker, tmp_path, workers=1)] == ["w0"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["w0"]


def test_one_worker_keeps_a_folder_in_each_runs_folder(tmp_path):
    with ThreadPoolExecutor(1) as executor:
        first = run_all([1], note_worker, tmp_path / "a", executor=executor)
        second = run_all([1], note_worker, tmp_path / "b", executor=executor)
    assert (tmp_path / "a" / "w0" / "workers").is_file() and (tmp_path / "b" / "w0" / "workers").is_file()
    assert first[0][2] == second[0][2] == "w0"


# a progress callback that fails

class Refused(Exception):
    pass


class Gated:
    """Jobs after the first wait for the gate, so no worker can take a later job before the pool is stopped."""

    def __init__(self):
        self.gate = threading.Event()
        self.started = []

    def __call__(self, job, folder):
        self.started.append(job)
        if job > 0 and not self.gate.wait(timeout=60):
            raise TimeoutError("the gate was never opened")
        return job


def refuse(end):
    raise Refused(f"progress refused job {end.job}")


def test_failing_progress_stops_a_given_executor(tmp_path):
    gated = Gated()
    executor = ThreadPoolExecutor(max_workers=1)
    try:
        with pytest.raises(Refused, match="progress refused job 0"):
            run_all(list(range(10)), gated, tmp_path, executor=executor, progress=refuse)
    finally:
        gated.gate.set()
        executor.shutdown()
    # job 1 may have started before the pool was stopped, and no job after it
    assert gated.started in ([0], [0, 1])


def test_failing_progress_stops_an_executor_of_its_own(tmp_path, monkeypatch):
    gated = Gated()

    class Opening(ThreadPoolExecutor):
        def shutdown(self, *args, **kwargs):
            gated.gate.set()
            super().shutdown(*args, **kwargs)

    monkeypatch.setattr(pool, "ThreadPoolExecutor", Opening)
    with pytest.raises(Refused, match="progress refused job 0"):
        run_all(list(range(10)), gated, tmp_path, workers=1, progress=refuse)
    assert gated.started in ([0], [0, 1])
