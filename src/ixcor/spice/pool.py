"""Workers, each with its own run folder, over any concurrent.futures executor.

A worker, thread or process, takes the lowest folder runs/wN whose lock file no live worker
holds, and holds that lock for its life. Folders are reused from run to run, and no two
live workers share one.
"""

import fcntl
import functools
import itertools
import os
import threading
from concurrent.futures import Executor, ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable

LOCK = ".worker.lock"

_local = threading.local()


@dataclass
class JobEnd:
    """One job's outcome: its result, or the exception it raised."""

    job: Any
    result: Any
    error: BaseException | None
    finished: int
    total: int


class JobsFailed(RuntimeError):
    def __init__(self, failures: list[tuple[Any, BaseException]]):
        self.failures = failures
        super().__init__("jobs failed:\n" + "\n".join(f"{job}: {error}" for job, error in failures))


def worker_folder(runs: Path) -> Path:
    """This worker's run folder in runs, claimed on first use and kept for all its jobs."""
    runs = Path(runs)
    # a forked process starts with a copy of its parent thread's claims, which are not its own
    if getattr(_local, "pid", None) != os.getpid():
        _local.pid, _local.claims = os.getpid(), {}
    if runs not in _local.claims:
        _local.claims[runs] = claim(runs)
    return _local.claims[runs][0]


def claim(runs: Path):
    """The lowest folder runs/wN whose lock this worker could take, and the open lock file.

    flock locks an open file description, so two threads of one process exclude each other
    as two processes do. The lock goes when the file is closed, as it is when the worker ends.
    """
    for number in itertools.count():
        folder = runs / f"w{number}"
        folder.mkdir(parents=True, exist_ok=True)
        handle = open(folder / LOCK, "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return folder, handle


def task(function, runs: Path, job):
    return function(job, worker_folder(runs))


def run_all(jobs: list, function, runs: Path, workers: int | None = None, executor: Executor | None = None,
            progress: Callable[[JobEnd], None] | None = None):
    """Apply function(job, folder) to every job and return the results in job order.

    On a process pool, function and the jobs must pickle. progress, if given, is called with
    a JobEnd in the calling thread as each job ends, failed or not; an exception it raises
    cancels the jobs not yet started and is raised at once. A failed job raises JobsFailed
    once every job has ended, naming each failure.
    """
    workers = workers or os.cpu_count() or 1
    own = executor is None
    executor = executor or ThreadPoolExecutor(max_workers=workers)
    bound = functools.partial(task, function, Path(runs))

    results, failures, futures = {}, {}, {}
    try:
        for index, job in enumerate(jobs):
            futures[executor.submit(bound, job)] = index
        for finished, future in enumerate(as_completed(futures), start=1):
            index = futures[future]
            result, error = None, None
            try:
                result = results[index] = future.result()
            except Exception as raised:
                error = raised
                failures[index] = raised
            if progress is not None:
                progress(JobEnd(jobs[index], result, error, finished, len(jobs)))
    except BaseException:
        # a failed progress callback or an interrupt: the jobs not yet started never start
        for future in futures:
            future.cancel()
        raise
    finally:
        if own:
            executor.shutdown(cancel_futures=True)
    if failures:
        raise JobsFailed([(jobs[index], failures[index]) for index in sorted(failures)])
    return [results[index] for index in range(len(jobs))]
