# ----------------------------------------------------------------------------
# jobs.py    worker pool with one run folder a worker
# ----------------------------------------------------------------------------

import contextlib
import fcntl
import itertools
import json
import math
import multiprocessing
import os
import re
import shutil
import signal
import statistics
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from fanos import spice


class JobError(RuntimeError):
    pass


LOST = "a worker process ended without a result"
LOCK = ".lock"
SPARE_FOLDERS = 3

REFRESH      = 2.0
LOG_INTERVAL = 30.0

_folder = None
_failed = None


def _start(queue, root, parent):
    global _folder, _failed
    spice.end_with_parent(parent)

    # The command's own process answers an interrupt, and ngspice inherits
    # the ignored signal, so one Ctrl-C never fails points one by one.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    os.environ["OMP_NUM_THREADS"] = "1"
    _folder = Path(root) / f"worker{queue.get():02d}"
    _failed = failed_root(root)
    with contextlib.suppress(OSError):
        clear_folder(_folder)


def _call(payload):
    global _folder
    number, function, task = payload
    spice.begin_point()
    try:
        _folder = usable_folder(_folder)
        return number, True, function(_folder, task)
    except Exception as error:
        detail = str(error) or type(error).__name__
        return number, False, f"{task_label(task)}: {keep_failed(task, detail)}"


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def clear_folder(folder):
    """Empties a worker's folder, so that nothing an earlier run left there
    is read as this run's."""
    folder = Path(folder)
    if folder.is_symlink() or folder.is_file():
        folder.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    for entry in folder.iterdir():
        if entry.is_dir() and not entry.is_symlink():
            shutil.rmtree(entry)
        else:
            entry.unlink()


def writable(folder):
    probe = Path(folder) / f".probe.{os.getpid()}"
    probe.write_text("")
    probe.unlink()


def usable_folder(folder):
    """The worker's folder, or where it cannot be written, the first of a
    few spare folders beside it that can, so that one broken folder does
    not fail every point its worker takes."""
    folder = Path(folder)
    base = folder.name.split(".")[0]
    candidates = [folder] + [folder.with_name(f"{base}.{number}")
                             for number in range(1, SPARE_FOLDERS + 1)
                             if folder.with_name(f"{base}.{number}") != folder]
    reasons = []
    for candidate in candidates:
        try:
            candidate.mkdir(parents=True, exist_ok=True)
            writable(candidate)
            if candidate != folder:
                clear_folder(candidate)
            return candidate
        except OSError as error:
            reasons.append(f"{candidate}: {error.strerror or error}")
    raise JobError(f"no usable run folder ({'; '.join(reasons)})")


@contextlib.contextmanager
def claim(folder):
    """Holds a command's build folder for one run. A second run on the
    same folder is refused rather than sharing its worker folders. The
    lock ends with the process, however it ends."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    handle = open(folder / LOCK, "a+")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.seek(0)
        holder = handle.read().strip()
        handle.close()
        by = f" (process {holder})" if holder.isdigit() else ""
        raise JobError(f"{folder} is in use by another run{by}; wait for it to end or "
                       f"give another --build") from None
    try:
        handle.seek(0)
        handle.truncate()
        handle.write(f"{os.getpid()}\n")
        handle.flush()
        yield folder
    finally:
        handle.close()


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
# Progress
# ----------------------------------------------------------------------------

def recorded_cost(path):
    """Core-seconds a stored point file records, or None."""
    if path is None:
        return None
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return None
    cost = data.get("core_seconds") if isinstance(data, dict) else None
    if isinstance(cost, bool) or not isinstance(cost, (int, float)):
        return None
    if not math.isfinite(cost) or cost < 0:
        return None
    return float(cost)


def named_cost(named, task):
    output = getattr(task, "output", None)
    if not named or output is None:
        return None
    cost = named.get(Path(output).stem)
    if isinstance(cost, bool) or not isinstance(cost, (int, float)):
        return None
    return float(cost) if math.isfinite(cost) and cost >= 0 else None


def stored_costs(tasks, kept=(), named=None):
    """Core-seconds of each task from the file at its output path, which an
    earlier run of the point leaves even where its key no longer matches,
    or else from named, a table of figures by file name. A task without a
    figure takes the median of those with one and of the kept points'
    files; None when there is no figure at all."""
    costs = [recorded_cost(getattr(task, "output", None)) for task in tasks]
    costs = [named_cost(named, task) if cost is None else cost
             for cost, task in zip(costs, tasks)]
    known = [cost for cost in costs if cost is not None]
    known += [cost for cost in map(recorded_cost, kept) if cost is not None]
    if not known:
        return None
    middle = statistics.median(known)
    return [middle if cost is None else cost for cost in costs]


def clock_text(seconds):
    seconds = int(round(seconds))
    return f"{seconds // 3600}:{seconds // 60 % 60:02d}:{seconds % 60:02d}"


class Progress:
    """One line on stderr. A terminal sees it rewritten in place; a log
    gets a new line at most every LOG_INTERVAL seconds and at the end, so
    that CI logs stay short."""

    def __init__(self, label, total, workers, estimate=None, stream=None, clock=time.monotonic):
        self.label    = label
        self.total    = total
        self.workers  = workers
        self.wall     = None if estimate is None else max(sum(estimate) / workers, max(estimate))
        self.stream   = stream or sys.stderr
        self.terminal = getattr(self.stream, "isatty", lambda: False)()
        self.clock    = clock
        self.started  = clock()
        self.written  = None
        self.width    = 0
        self.done     = 0
        self.failed   = 0

    def line(self, now):
        elapsed = clock_text(now - self.started)
        timing = (f"{elapsed} elapsed, no estimate" if self.wall is None
                  else f"{elapsed} elapsed of about {clock_text(self.wall)}")
        plural = "" if self.workers == 1 else "s"
        return (f"{self.label}: {self.done}/{self.total} points done on {self.workers} "
                f"worker{plural}, {self.failed} failed, {timing}")

    def show(self, last=False):
        now = self.clock()
        if self.terminal:
            text = self.line(now)
            self.stream.write("\r" + text.ljust(self.width) + ("\n" if last else ""))
            self.width = len(text)
        elif last or self.written is None or now - self.written >= LOG_INTERVAL:
            self.stream.write(self.line(now) + "\n")
            self.written = now
        self.stream.flush()


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

def stop(pool):
    """Ends a pool at once on an interrupt: its workers are killed, which
    ends their ngspice runs with them, and finished points stay on disk.
    Interrupts are held off meanwhile, so that a second Ctrl-C does not
    break off the clean-up."""
    previous = hold_interrupts()
    try:
        # ProcessPoolExecutor of Python 3.11 has no public way to end its
        # workers, so its table of worker processes is read.
        for process in list((getattr(pool, "_processes", None) or {}).values()):
            with contextlib.suppress(OSError, ValueError):
                process.kill()
        pool.shutdown(wait=True, cancel_futures=True)
    finally:
        if previous is not None:
            signal.signal(signal.SIGINT, previous)


def catch_interrupts(flag):
    """Has SIGINT set flag, and returns the former handler; None off the
    main thread, where Python allows no handler to be set."""
    try:
        return signal.signal(signal.SIGINT, lambda number, frame: flag.set())
    except ValueError:
        return None


def hold_interrupts():
    """Ignores SIGINT and returns the former handler; None off the main
    thread, where Python allows no handler to be set."""
    try:
        return signal.signal(signal.SIGINT, signal.SIG_IGN)
    except ValueError:
        return None


def default_workers():
    return max(1, len(os.sched_getaffinity(0)))


def run(function, tasks, root, workers=None, label="runs", keep_going=True, estimate=None):
    """Runs function(folder, task) over tasks on a pool of processes, one
    run folder a worker. Returns results in task order. Failures are
    collected and raised together once every task has been tried, so that
    finished work is not lost. A failed point's ngspice files are moved
    to the failed folder beside root, which the message names. estimate
    holds the core-seconds of each task, or is None."""
    tasks = list(tasks)
    if not tasks:
        return []
    if workers is not None and workers < 1:
        raise JobError(f"worker count {workers} is below 1")
    if estimate is not None and len(estimate) != len(tasks):
        raise JobError(f"{len(estimate)} estimates for {len(tasks)} tasks")
    workers = min(workers or default_workers(), len(tasks))
    root = Path(root)
    with claim(root):
        return run_held(function, tasks, root, workers, label, keep_going, estimate)


def run_held(function, tasks, root, workers, label, keep_going, estimate):
    """jobs.run on a run folder that this process holds."""
    results = [None] * len(tasks)
    failures = []
    progress = Progress(label, len(tasks), workers, estimate)
    progress.show()

    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    for number in range(workers):
        queue.put(number)

    # A worker killed from outside (out of memory, a signal) breaks the
    # executor, which then fails every unfinished task; multiprocessing.Pool
    # would wait for the lost task for ever.
    pool = ProcessPoolExecutor(workers, mp_context=context, initializer=_start,
                               initargs=(queue, root, os.getpid()))

    # An interrupt only sets a flag while the pool runs, which the loop
    # reads between waits. A KeyboardInterrupt raised inside the executor's
    # own locking could leave a future's lock held and the clean-up waiting
    # on it for ever.
    interrupted = threading.Event()
    previous = catch_interrupts(interrupted)
    try:
        futures = {pool.submit(_call, (number, function, task)): number
                   for number, task in enumerate(tasks)}
        pending = set(futures)
        while pending:
            if interrupted.is_set():
                raise KeyboardInterrupt
            finished, pending = wait(pending, timeout=REFRESH, return_when=FIRST_COMPLETED)
            for future in finished:
                number = futures[future]
                progress.done += 1
                try:
                    _, ok, value = future.result()
                except BrokenProcessPool:
                    ok, value = False, f"{task_label(tasks[number])}: {LOST}"
                except Exception as error:
                    ok, value = False, f"{task_label(tasks[number])}: {error}"
                if ok:
                    results[number] = value
                    continue
                failures.append((number, value))
                progress.failed += 1
                if not keep_going:
                    pool.shutdown(wait=True, cancel_futures=True)
                    pending = set()
                    break
            progress.show()
        if interrupted.is_set():
            raise KeyboardInterrupt
        pool.shutdown(wait=True)
    except BaseException:
        stop(pool)
        raise
    finally:
        if previous is not None:
            signal.signal(signal.SIGINT, previous)
        progress.show(last=True)

    if failures:
        failures.sort()
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise JobError(f"{len(failures)} of {len(tasks)} {label} failed: {failures[0][1]}{more}")
    return results
