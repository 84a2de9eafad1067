"""Workers, each with its own run folder, over any concurrent.futures executor."""

import itertools
import os
import threading
from concurrent.futures import Executor, ThreadPoolExecutor, as_completed
from pathlib import Path

_local = threading.local()
_numbers = itertools.count()
_lock = threading.Lock()


def worker_folder(runs: Path) -> Path:
    """This worker's run folder, made on first use and kept for all its jobs."""
    if not hasattr(_local, "folder"):
        with _lock:
            number = next(_numbers)
        _local.folder = Path(runs) / f"w{number}"
        _local.folder.mkdir(parents=True, exist_ok=True)
    return _local.folder


def run_all(jobs: list, function, runs: Path, workers: int | None = None, executor: Executor | None = None):
    """Apply function(job, folder) to every job and return the results in job order.

    A failed job raises once every job has ended, naming each failure.
    """
    workers = workers or os.cpu_count() or 1
    own = executor is None
    executor = executor or ThreadPoolExecutor(max_workers=workers)

    def task(job):
        return function(job, worker_folder(runs))

    results, failures = {}, []
    try:
        futures = {executor.submit(task, job): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            index = futures[future]
            try:
                results[index] = future.result()
            except Exception as error:
                failures.append(f"{jobs[index]}: {error}")
    finally:
        if own:
            executor.shutdown()
    if failures:
        raise RuntimeError("jobs failed:\n" + "\n".join(failures))
    return [results[index] for index in range(len(jobs))]
