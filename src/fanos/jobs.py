# ----------------------------------------------------------------------------
# jobs.py    worker pool with one run folder a worker
# ----------------------------------------------------------------------------

import multiprocessing
import os
import sys
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path


class JobError(RuntimeError):
    pass


LOST = "a worker process ended without a result"

_folder = None


def _start(queue, root):
    global _folder
    os.environ["OMP_NUM_THREADS"] = "1"
    _folder = Path(root) / f"worker{queue.get():02d}"
    _folder.mkdir(parents=True, exist_ok=True)


def _call(payload):
    number, function, task = payload
    try:
        return number, True, function(_folder, task)
    except Exception as error:
        detail = str(error) or traceback.format_exc(limit=1)
        return number, False, f"{task_label(task)}: {detail}"


def task_label(task):
    return getattr(task, "label", None) or str(task)


def default_workers():
    return max(1, len(os.sched_getaffinity(0)))


def run(function, tasks, root, workers=None, label="runs", keep_going=True):
    """Runs function(folder, task) over tasks on a pool of processes, one
    run folder a worker. Returns results in task order. Failures are
    collected and raised together once every task has been tried, so that
    finished work is not lost."""
    tasks = list(tasks)
    if not tasks:
        return []
    if workers is not None and workers < 1:
        raise JobError(f"worker count {workers} is below 1")
    workers = min(workers or default_workers(), len(tasks))
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)

    results = [None] * len(tasks)
    failures = []
    done = 0

    def progress():
        sys.stderr.write(f"\r{label}: {done}/{len(tasks)} done, {len(failures)} failed")
        sys.stderr.flush()

    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    for number in range(workers):
        queue.put(number)

    # A worker killed from outside (out of memory, a signal) breaks the
    # executor, which then fails every unfinished task; multiprocessing.Pool
    # would wait for the lost task for ever.
    with ProcessPoolExecutor(workers, mp_context=context, initializer=_start,
                             initargs=(queue, root)) as pool:
        futures = {pool.submit(_call, (number, function, task)): number
                   for number, task in enumerate(tasks)}
        for future in as_completed(futures):
            number = futures[future]
            done += 1
            try:
                _, ok, value = future.result()
            except BrokenProcessPool:
                ok, value = False, f"{task_label(tasks[number])}: {LOST}"
            except Exception as error:
                ok, value = False, f"{task_label(tasks[number])}: {error}"
            if ok:
                results[number] = value
            else:
                failures.append((number, value))
                if not keep_going:
                    pool.shutdown(wait=True, cancel_futures=True)
                    break
            progress()
    sys.stderr.write("\n")

    if failures:
        failures.sort()
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise JobError(f"{len(failures)} of {len(tasks)} {label} failed: {failures[0][1]}{more}")
    return results
