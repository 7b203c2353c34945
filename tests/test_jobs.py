# ----------------------------------------------------------------------------
# test_jobs.py    worker pool: order, failures, run folders, progress
# ----------------------------------------------------------------------------

import io
import json
import os
import string
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from fanos import jobs, rawfile, spice
from fanos.jobs import JobError

CASES = Path(__file__).resolve().parent / "cases" / "spice"
NS    = 1e-9


@dataclass
class Task:
    number: int
    pause:  float = 0.0
    fails:  bool = False

    @property
    def label(self):
        return f"task {self.number}"


@dataclass
class Point:
    """A transient of case decks, "deck:ending" at full and at half step,
    whose end time is written to output."""
    label:  str
    first:  str
    retry:  str
    output: Path
    before: str = ""
    after:  str = ""

    def deck(self, scale):
        deck, _, ending = (self.first if scale == 1.0 else self.retry).partition(":")
        return case_deck(deck, ending)


def case_deck(deck, ending=""):
    return string.Template((CASES / f"{deck}.sp").read_text()).substitute(name="point",
                                                                           ending=ending)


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


def transient(folder, point):
    if point.before:
        raise ValueError(point.before)
    run, plot = spice.simulate(folder, "point", point.deck, 5 * NS, ["time", "v(out)"])
    if point.after:
        raise ValueError(point.after)
    end = float(plot.vector("time")[-1])
    point.output.write_text(f"{end!r}\n")
    return end, run.retried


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
    assert sorted(path.name for path in tmp_path.iterdir()) == [jobs.LOCK, "worker00", "worker01"]


# ----------------------------------------------------------------------------
# Progress line
# ----------------------------------------------------------------------------

@dataclass
class Stored:
    output: Path


class Clock:
    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


class Terminal(io.StringIO):
    def isatty(self):
        return True


def stored(path, key, **fields):
    path.write_text(json.dumps({"key": key, **fields}))
    return Stored(path)


def test_estimate_from_stored_files_with_the_median_for_a_missing_one(tmp_path):
    tasks = [stored(tmp_path / "a.json", "stale", core_seconds=40.0),
             Stored(tmp_path / "missing.json"),
             stored(tmp_path / "c.json", "current", core_seconds=20.5)]
    assert jobs.stored_costs(tasks) == [40.0, 30.25, 20.5]
    assert jobs.stored_costs(tasks[::-1]) == [20.5, 30.25, 40.0]


def test_kept_points_give_the_median_when_no_task_has_a_figure(tmp_path):
    kept = [stored(tmp_path / "k1.json", "current", core_seconds=3.0).output,
            stored(tmp_path / "k2.json", "current", core_seconds=2.0).output,
            tmp_path / "gone.json"]
    tasks = [Stored(tmp_path / "missing1.json"), Stored(tmp_path / "missing2.json")]
    assert jobs.stored_costs(tasks, kept) == [2.5, 2.5]
    assert jobs.stored_costs(tasks, kept[::-1]) == [2.5, 2.5]


def test_named_figures_stand_in_for_missing_files(tmp_path):
    tasks = [stored(tmp_path / "0_6.json", "stale", core_seconds=1300.0),
             Stored(tmp_path / "6_0.json"), Stored(tmp_path / "3_3.json"),
             Stored(tmp_path / "2_2.json")]
    named = {"0_6": 1.0, "6_0": 560.0, "3_3": True, "2_2": float("nan")}
    assert jobs.stored_costs(tasks, named=named) == [1300.0, 560.0, 930.0, 930.0]
    assert jobs.stored_costs(tasks[::-1], named=named) == [930.0, 930.0, 560.0, 1300.0]
    assert jobs.stored_costs(tasks[1:2], named={}) is None


def test_longest_point_bounds_the_wall_estimate():
    stream = io.StringIO()
    jobs.Progress("points", 3, 8, [600.0, 10.0, 10.0], stream, Clock()).show()
    assert stream.getvalue().endswith("elapsed of about 0:10:00\n")


def test_no_stored_figure_is_no_estimate(tmp_path):
    (tmp_path / "garbled.json").write_bytes(b"\x89{\"core_seconds\": 4")
    tasks = [Stored(tmp_path / "missing.json"), Stored(tmp_path / "garbled.json"),
             stored(tmp_path / "older.json", "key"), Task(0)]
    assert jobs.stored_costs(tasks) is None


@pytest.mark.parametrize("value, taken", [(0, 0.0), (-0.01, None), (True, None),
                                          ("12", None), (float("nan"), None)])
def test_recorded_figure_must_be_a_number_from_zero(tmp_path, value, taken):
    path = stored(tmp_path / "a.json", "key", core_seconds=value).output
    assert jobs.recorded_cost(path) == taken


def test_start_line_names_points_workers_and_estimate():
    stream = io.StringIO()
    jobs.Progress("dlxtn_1 hot125 sensitivities", 19, 8, [120.0] * 19, stream, Clock()).show()
    assert stream.getvalue() == ("dlxtn_1 hot125 sensitivities: 0/19 points done on 8 workers, "
                                 "0 failed, 0:00:00 elapsed of about 0:04:45\n")


def test_start_line_without_an_estimate_says_so():
    stream = io.StringIO()
    jobs.Progress("points", 1, 1, None, stream, Clock()).show()
    assert stream.getvalue() == ("points: 0/1 points done on 1 worker, 0 failed, "
                                 "0:00:00 elapsed, no estimate\n")


def test_log_gets_a_line_at_most_every_interval_and_at_the_end():
    stream, clock = io.StringIO(), Clock()
    progress = jobs.Progress("points", 3, 2, [10.0, 20.0, 30.0], stream, clock)
    for seconds in (0.0, 29.9, 30.0, 59.9, 61.0):
        clock.now = 100.0 + seconds
        progress.show()
    progress.done = 3
    clock.now = 162.0
    progress.show(last=True)
    assert [line.split(", ")[-1] for line in stream.getvalue().splitlines()] == [
        "0:00:00 elapsed of about 0:00:30", "0:00:30 elapsed of about 0:00:30",
        "0:01:01 elapsed of about 0:00:30", "0:01:02 elapsed of about 0:00:30"]


def test_terminal_line_is_rewritten_in_place():
    stream, clock = Terminal(), Clock()
    progress = jobs.Progress("points", 12, 2, None, stream, clock)
    progress.done = 10
    progress.show()
    progress.done = 9
    clock.now += 1.0
    progress.show()
    clock.now += 1.0
    progress.show(last=True)
    first, second, last = stream.getvalue().split("\r")[1:]
    assert "\n" not in first + second and last.endswith("\n")
    assert len(second) == len(first) and second.startswith("points: 9/12 ")


@pytest.mark.parametrize("seconds, text", [(0.4, "0:00:00"), (3599.6, "1:00:00"),
                                           (90061.0, "25:01:01")])
def test_clock_text(seconds, text):
    assert jobs.clock_text(seconds) == text


def test_progress_line(tmp_path, capfd):
    jobs.run(square, [Task(0), Task(1)], tmp_path, workers=1, label="points")
    lines = capfd.readouterr().err.splitlines()
    assert lines[0] == "points: 0/2 points done on 1 worker, 0 failed, 0:00:00 elapsed, no estimate"
    assert lines[-1].startswith("points: 2/2 points done on 1 worker, 0 failed, ")


def test_progress_refreshed_while_a_point_runs(tmp_path, capfd, monkeypatch):
    monkeypatch.setattr(jobs, "REFRESH", 0.05)
    monkeypatch.setattr(jobs, "LOG_INTERVAL", 0.0)
    jobs.run(square, [Task(0, pause=1.0)], tmp_path, workers=1, label="points",
             estimate=[1.0])
    lines = capfd.readouterr().err.splitlines()
    assert sum(line.startswith("points: 0/1 points done") for line in lines) >= 4
    assert lines[-1].startswith("points: 1/1 points done on 1 worker, 0 failed, ")


@pytest.mark.parametrize("estimate", [[], [1.0, 2.0, 3.0]])
def test_estimate_of_another_length_is_refused(tmp_path, estimate):
    with pytest.raises(JobError) as error:
        jobs.run(square, [Task(0), Task(1)], tmp_path, workers=1, estimate=estimate)
    assert str(error.value) == f"{len(estimate)} estimates for 2 tasks"


# ----------------------------------------------------------------------------
# Failed points
# ----------------------------------------------------------------------------

ABORTS = "ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 2.00052e-09"


def failed_run(tmp_path, points):
    with pytest.raises(JobError) as error:
        jobs.run(transient, points, tmp_path / "runs", workers=1, label="points")
    text = str(error.value)
    assert "\n" not in text
    return text


def end_time(path):
    return float(rawfile.read(path)[-1].vector("time")[-1])


@pytest.mark.ngspice
def test_failed_point_keeps_both_attempts_past_the_next_point(tmp_path):
    failing = Point("inv_1 hot125 point (1,2)", "aborts", "rc_step:quit 3", tmp_path / "a.txt")
    good = Point("inv_1 hot125 point (1,3)", "rc_step", "aborts", tmp_path / "b.txt")
    text = failed_run(tmp_path, [failing, good])

    kept = tmp_path / "failed" / "inv_1_hot125_point_1_2" / "1"
    assert text.startswith(f"1 of 2 points failed: inv_1 hot125 point (1,2): ngspice exited 3 "
                           f"on {kept / 'retry' / 'point.sp'} (after a retry at half the step; "
                           f"first: {ABORTS}")
    assert text.endswith(f" on {kept / 'point.sp'})")

    assert sorted(str(path.relative_to(kept)) for path in kept.rglob("*")) == [
        "point.log", "point.raw", "point.sp", "retry",
        "retry/point.log", "retry/point.raw", "retry/point.sp"]
    assert (kept / "point.sp").read_text() == case_deck("aborts")
    assert (kept / "retry" / "point.sp").read_text() == case_deck("rc_step", "quit 3")
    assert "Timestep too small" in (kept / "point.log").read_text()
    assert "Timestep too small" not in (kept / "retry" / "point.log").read_text()
    assert 1.99 * NS < end_time(kept / "point.raw") < 2.01 * NS
    assert end_time(kept / "retry" / "point.raw") == 5 * NS

    # The next point ran in the same run folder
    worker = tmp_path / "runs" / "worker00"
    assert (worker / "point.sp").read_text() == case_deck("rc_step")
    assert end_time(worker / "point.raw") == 5 * NS
    assert float(good.output.read_text()) == 5 * NS
    assert not failing.output.exists()


@pytest.mark.ngspice
def test_failed_measurement_keeps_the_runs_it_measured(tmp_path):
    point = Point("dlxtn_1 cold40 point (7,7)", "aborts", "rc_step", tmp_path / "a.txt",
                  after="no 50% crossing of v(out)")
    text = failed_run(tmp_path, [point])

    kept = tmp_path / "failed" / "dlxtn_1_cold40_point_7_7" / "1"
    assert text == (f"1 of 1 points failed: dlxtn_1 cold40 point (7,7): no 50% crossing of "
                    f"v(out) (its runs are kept in {kept})")
    assert (kept / "point.sp").read_text() == case_deck("aborts")
    assert (kept / "retry" / "point.sp").read_text() == case_deck("rc_step")
    assert (kept / "retry" / "point.log").is_file()
    assert end_time(kept / "retry" / "point.raw") == 5 * NS


@pytest.mark.ngspice
def test_second_failure_of_a_point_gets_a_folder_of_its_own(tmp_path):
    label = "inv_1 hot125 point (1,2)"
    failed_run(tmp_path, [Point(label, "aborts", "rc_step:quit 3", tmp_path / "a.txt")])
    points = tmp_path / "failed" / "inv_1_hot125_point_1_2"
    first = {path: path.read_bytes() for path in points.rglob("*") if path.is_file()}
    assert len(first) == 6

    text = failed_run(tmp_path, [Point(label, "rc_step", "aborts", tmp_path / "a.txt",
                                       after="no 50% crossing of v(out)")])
    assert text.endswith(f"(its runs are kept in {points / '2'})")
    assert {path: path.read_bytes() for path in (points / "1").rglob("*")
            if path.is_file()} == first
    assert sorted(path.name for path in (points / "2").iterdir()) == [
        "point.log", "point.raw", "point.sp"]
    assert (points / "2" / "point.sp").read_text() == case_deck("rc_step")


@pytest.mark.ngspice
def test_failed_folder_beside_a_relative_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    point = Point("inv_1 hot125 point (1,2)", "aborts", "aborts", tmp_path / "a.txt")
    with pytest.raises(JobError) as error:
        jobs.run(transient, [point], Path("build") / "sens" / "runs", workers=1)
    kept = Path("build") / "sens" / "failed" / "inv_1_hot125_point_1_2" / "1"
    assert str(error.value).startswith(f"1 of 1 runs failed: inv_1 hot125 point (1,2): "
                                       f"{ABORTS}")
    assert str(error.value).endswith(f" on {kept / 'point.sp'})")
    assert (kept / "retry" / "point.sp").read_text() == case_deck("aborts")


@pytest.mark.ngspice
def test_failure_before_any_run_keeps_nothing(tmp_path):
    good = Point("inv_1 hot125 point (1,1)", "rc_step", "aborts", tmp_path / "a.txt")
    early = Point("inv_1 hot125 point (1,2)", "rc_step", "aborts", tmp_path / "b.txt",
                  before="no deck for this point")
    text = failed_run(tmp_path, [good, early])
    assert text == "1 of 2 points failed: inv_1 hot125 point (1,2): no deck for this point"
    assert not (tmp_path / "failed").exists()
    assert (tmp_path / "runs" / "worker00" / "point.sp").read_text() == case_deck("rc_step")


@pytest.mark.ngspice
def test_failed_folder_that_cannot_be_written(tmp_path):
    (tmp_path / "failed").write_text("")
    point = Point("inv_1 hot125 point (1,2)", "aborts", "aborts", tmp_path / "a.txt")
    text = failed_run(tmp_path, [point])
    worker = tmp_path / "runs" / "worker00"
    assert text.startswith(f"1 of 1 points failed: inv_1 hot125 point (1,2): {ABORTS}")
    assert text.endswith(f"on {worker / 'point.sp'}) (its runs could not be kept: [Errno 20] "
                         f"Not a directory: '{tmp_path / 'failed' / 'inv_1_hot125_point_1_2'}')")
    assert (worker / "retry" / "point.sp").read_text() == case_deck("aborts")


@pytest.mark.parametrize("label, name", [
    ("sky130_fd_sc_hd__inv_1 hot125 point (1,2)", "sky130_fd_sc_hd__inv_1_hot125_point_1_2"),
    ("dlxtn_1 cold40 sample 7", "dlxtn_1_cold40_sample_7"),
    ("../../etc", "etc"),
    ("a/b\\c", "a_b_c"),
    ("(..)", "task"),
])
def test_label_made_safe_for_a_file_name(label, name):
    assert jobs.safe_name(label) == name


def test_numbered_folders_fill_the_first_free_number(tmp_path):
    (tmp_path / "1").mkdir()
    (tmp_path / "3").write_text("")
    assert [jobs.numbered_folder(tmp_path).name for _ in range(3)] == ["2", "4", "5"]
