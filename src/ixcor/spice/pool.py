"""Workers, each with its own run folder, over any concurrent.futures executor."""

import itertools
import os
import threading
from concurrent.futures import Executor, ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from typing import Any, Callable

_local = threading.local()
_numbers = itertools.count()
_lock = threading.Lock()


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
    """This worker's run folder, made on first use and kept for all its jobs."""
    if not hasattr(_local, "folder"):
        with _lock:
            number = next(_numbers)
        _local.folder = Path(runs) / f"w{number}"
        _local.folder.mkdir(parents=True, exist_ok=True)
    return _local.folder


def run_all(jobs: list, function, runs: Path, workers: int | None = None, executor: Executor | None = None,
            progress: Callable[[JobEnd], None] | None = None):
    """Apply function(job, folder) to every job and return the results in job order.

    progress, if given, is called with a JobEnd in the calling thread as each job ends, failed or not.
    A failed job raises JobsFailed once every job has ended, naming each failure.
    """
    workers = workers or os.cpu_count() or 1
    own = executor is None
    executor = executor or ThreadPoolExecutor(max_workers=workers)

    def task(job):
        return function(job, worker_folder(runs))

    results, failures = {}, {}
    try:
        futures = {executor.submit(task, job): index for index, job in enumerate(jobs)}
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
    finally:
        if own:
            executor.shutdown()
    if failures:
        raise JobsFailed([(jobs[index], failures[index]) for index in sorted(failures)])
    return [results[index] for index in range(len(jobs))]
