# ----------------------------------------------------------------------------
# jobs.py    worker pool with one run folder a worker
# ----------------------------------------------------------------------------

import itertools
import multiprocessing
import os
import re
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from fanos import spice


class JobError(RuntimeError):
    pass


LOST = "a worker process ended without a result"

_folder = None
_failed = None


def _start(queue, root):
    global _folder, _failed
    os.environ["OMP_NUM_THREADS"] = "1"
    _folder = Path(root) / f"worker{queue.get():02d}"
    _folder.mkdir(parents=True, exist_ok=True)
    _failed = failed_root(root)


def _call(payload):
    number, function, task = payload
    spice.begin_point()
    try:
        return number, True, function(_folder, task)
    except Exception as error:
        detail = str(error) or type(error).__name__
        return number, False, f"{task_label(task)}: {keep_failed(task, detail)}"


def task_label(task):
    return getattr(task, "label", None) or str(task)


# ----------------------------------------------------------------------------
# Failed points
# ----------------------------------------------------------------------------

def failed_root(root):
    return Path(root).parent / "failed"


def safe_name(label):
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", label).strip("._") or "task"


def numbered_folder(parent):
    """A new folder 1, 2, ... under parent. mkdir either makes the folder
    or fails, so two workers never get the same one."""
    parent.mkdir(parents=True, exist_ok=True)
    for number in itertools.count(1):
        folder = parent / str(number)
        try:
            folder.mkdir()
            return folder
        except FileExistsError:
            pass


def keep_failed(task, detail):
    """Moves the deck, log and raw files of a failed point out of the run
    folder into a numbered folder of its own under the failed folder, and
    returns detail naming the kept files."""
    files = spice.point_files()
    if not files:
        return detail
    try:
        place = numbered_folder(_failed / safe_name(task_label(task)))
        for path in files:
            target = place / (path.relative_to(_folder) if path.is_relative_to(_folder)
                              else path.name)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.move(path, target)
    except OSError as error:
        return f"{detail} (its runs could not be kept: {error})"

    detail = detail.replace(f"{_folder}{os.sep}", f"{place}{os.sep}")
    if str(place) not in detail:
        detail += f" (its runs are kept in {place})"
    return detail


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

def default_workers():
    return max(1, len(os.sched_getaffinity(0)))


def run(function, tasks, root, workers=None, label="runs", keep_going=True):
    """Runs function(folder, task) over tasks on a pool of processes, one
    run folder a worker. Returns results in task order. Failures are
    collected and raised together once every task has been tried, so that
    finished work is not lost. A failed point's ngspice files are moved
    to the failed folder beside root, which the message names."""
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
