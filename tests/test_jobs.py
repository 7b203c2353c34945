# ----------------------------------------------------------------------------
# test_jobs.py    worker pool: order, failures, run folders
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from fanos import jobs
from fanos.jobs import JobError


@dataclass
class Task:
    number: int
    pause:  float = 0.0
    fails:  bool = False

    @property
    def label(self):
        return f"task {self.number}"


# ----------------------------------------------------------------------------
# Task functions, at module level so that workers can unpickle them
# ----------------------------------------------------------------------------

def square(folder, task):
    time.sleep(task.pause)
    if task.fails:
        raise ValueError(f"bad input {task.number}")
    (folder.parent / f"done_{task.number}").write_text(str(os.getpid()))
    return task.number ** 2


def where(folder, task):
    time.sleep(task.pause)
    marker = folder / f"task_{task.number}"
    marker.write_text("")
    return os.getpid(), str(folder), os.environ.get("OMP_NUM_THREADS")


def silent_failure(folder, task):
    raise RuntimeError()


# ----------------------------------------------------------------------------
# Results and failures
# ----------------------------------------------------------------------------

def test_results_come_back_in_task_order(tmp_path):
    # Later tasks finish first
    tasks = [Task(number, pause=0.05 * (5 - number)) for number in range(6)]
    assert jobs.run(square, tasks, tmp_path, workers=2) == [0, 1, 4, 9, 16, 25]


def test_no_tasks(tmp_path):
    assert jobs.run(square, [], tmp_path, workers=2) == []


@pytest.mark.parametrize("failing", [(0,), (5,), (1, 4)])
def test_failures_are_collected_after_every_task(tmp_path, failing):
    tasks = [Task(number, fails=number in failing) for number in range(6)]
    with pytest.raises(JobError) as error:
        jobs.run(square, tasks, tmp_path / "runs", workers=2)
    finished = sorted(int(path.name.split("_")[1]) for path in (tmp_path / "runs").glob("done_*"))
    assert finished == [n for n in range(6) if n not in failing]

    text = str(error.value)
    assert "\n" not in text
    more = f" (and {len(failing) - 1} more)" if len(failing) > 1 else ""
    assert text == (f"{len(failing)} of 6 runs failed: task {failing[0]}: "
                    f"bad input {failing[0]}{more}")


@pytest.mark.parametrize("pauses", [(0.3, 0.0), (0.0, 0.3)])
def test_first_failure_named_is_the_first_in_task_order(tmp_path, pauses):
    tasks = [Task(1, pause=pauses[0], fails=True), Task(2, pause=pauses[1], fails=True)]
    with pytest.raises(JobError) as error:
        jobs.run(square, tasks, tmp_path, workers=2, label="points")
    assert str(error.value) == "2 of 2 points failed: task 1: bad input 1 (and 1 more)"


def test_failure_without_a_message_shows_its_exception(tmp_path):
    with pytest.raises(JobError) as error:
        jobs.run(silent_failure, [Task(3)], tmp_path, workers=1)
    text = str(error.value)
    assert text.startswith("1 of 1 runs failed: task 3: ")
    assert "RuntimeError" in text


def test_stop_at_the_first_failure_when_told(tmp_path):
    tasks = [Task(0, fails=True)] + [Task(number, pause=0.05) for number in range(1, 20)]
    with pytest.raises(JobError, match="task 0: bad input 0"):
        jobs.run(square, tasks, tmp_path / "runs", workers=1, keep_going=False)
    assert len(list((tmp_path / "runs").glob("done_*"))) < 19


def test_worker_that_dies_fails_the_run(tmp_path):
    # A worker ended by the system must fail the command, not hang it; the
    # pool runs in a child so that a hang shows as a timeout here.
    script = (
        "import os, sys\n"
        "from fanos import jobs\n"
        "def task(folder, number):\n"
        "    if number == 1:\n"
        "        os._exit(9)\n"
        "    return number\n"
        "try:\n"
        f"    jobs.run(task, [0, 1, 2], {str(tmp_path)!r}, workers=2)\n"
        "except jobs.JobError as error:\n"
        "    print(error)\n"
        "    sys.exit(3)\n"
    )
    try:
        done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                              timeout=60)
    except subprocess.TimeoutExpired:
        pytest.fail("the pool hung after one of its workers died")
    assert done.returncode == 3, done.stdout + done.stderr
    assert "worker process ended" in done.stdout


@pytest.mark.parametrize("workers", [0, -1])
def test_worker_count_below_one(tmp_path, workers):
    with pytest.raises(JobError) as error:
        jobs.run(square, [Task(0)], tmp_path, workers=workers)
    assert str(error.value) == f"worker count {workers} is below 1"


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_each_worker_keeps_its_own_run_folder(tmp_path):
    tasks = [Task(number, pause=0.02) for number in range(12)]
    results = jobs.run(where, tasks, tmp_path, workers=3)
    folders = {}
    for pid, folder, threads in results:
        folders.setdefault(pid, set()).add(folder)
        assert threads == "1"
    assert all(len(used) == 1 for used in folders.values())
    used = sorted(folder for each in folders.values() for folder in each)
    assert len(used) == len(set(used)) == len(folders)
    assert set(used) <= {str(tmp_path / f"worker{number:02d}") for number in range(3)}

    markers = sorted(path.name for path in tmp_path.glob("worker*/task_*"))
    assert markers == sorted(f"task_{number}" for number in range(12))


def test_more_workers_than_tasks(tmp_path):
    results = jobs.run(where, [Task(0, pause=0.5), Task(1, pause=0.5)], tmp_path, workers=5)
    assert len({pid for pid, _, _ in results}) == 2
    assert sorted(path.name for path in tmp_path.iterdir()) == ["worker00", "worker01"]


def test_progress_line(tmp_path, capfd):
    jobs.run(square, [Task(0), Task(1)], tmp_path, workers=1, label="points")
    err = capfd.readouterr().err
    assert err.endswith("\rpoints: 2/2 done, 0 failed\n")
