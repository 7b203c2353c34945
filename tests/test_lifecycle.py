# ----------------------------------------------------------------------------
# test_lifecycle.py    runs under interrupts, kills and a second run
# ----------------------------------------------------------------------------

import errno
import multiprocessing
import os
import signal
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from fanos import cli, jobs, mc, report, spice
from fanos.jobs import JobError
from support import group_members

ROOT = Path(__file__).resolve().parents[1]


def one_line(text):
    assert "\n" not in text.strip(), text
    return text.strip()


@dataclass
class Sleep:
    number:  int
    seconds: float = 0.0

    @property
    def label(self):
        return f"point {self.number}"

    @property
    def output(self):
        return None


def fake_ngspice(folder, body):
    """An ngspice on PATH that runs body in the shell in place of a deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    return folder


def wait_until(condition, attempts=400, pause=0.05):
    for _ in range(attempts):
        if condition():
            return True
        time.sleep(pause)
    return False


# ----------------------------------------------------------------------------
# Two runs on one build folder
# ----------------------------------------------------------------------------

def test_second_claim_on_a_folder_in_use_is_refused(tmp_path):
    with jobs.claim(tmp_path / "mc"):
        with pytest.raises(JobError) as error:
            with jobs.claim(tmp_path / "mc"):
                pass
    text = one_line(str(error.value))
    assert text == (f"{tmp_path / 'mc'} is in use by another run (process {os.getpid()}); "
                    f"wait for it to end or give another --build")
    with jobs.claim(tmp_path / "mc"):
        pass


def hold_and_wait(folder, ready):
    with jobs.claim(folder):
        ready.set()
        time.sleep(60)


def test_claim_ends_with_a_killed_holder(tmp_path):
    context = multiprocessing.get_context("fork")
    ready = context.Event()
    holder = context.Process(target=hold_and_wait, args=(tmp_path / "sens", ready))
    holder.start()
    assert ready.wait(30)
    with pytest.raises(JobError, match=f"in use by another run \\(process {holder.pid}\\)"):
        with jobs.claim(tmp_path / "sens"):
            pass
    os.kill(holder.pid, signal.SIGKILL)
    holder.join()
    with jobs.claim(tmp_path / "sens"):
        pass


def test_second_run_of_a_command_on_one_folder_refuses(tmp_path, capsys):
    build = tmp_path / "build"
    with jobs.claim(build / "mc"):
        status = cli.main(["mc", "--corner", "hot125", "--samples", "4",
                           "--build", str(build)])
    assert status == 1
    assert one_line(capsys.readouterr().err) == (
        f"fanos: {build / 'mc'} is in use by another run (process {os.getpid()}); "
        f"wait for it to end or give another --build")


def test_second_pool_on_a_run_folder_in_use_is_refused(tmp_path):
    with jobs.claim(tmp_path / "runs"):
        with pytest.raises(JobError, match="is in use by another run"):
            jobs.run(listing, [Sleep(0)], tmp_path / "runs", 1)


def listing(folder, task):
    return sorted(path.name for path in folder.iterdir())


def test_worker_folder_holds_nothing_of_an_earlier_run(tmp_path):
    left = tmp_path / "runs" / "worker00"
    left.mkdir(parents=True)
    (left / "sample.raw").write_text("an earlier run's raw file")
    (left / "retry").mkdir()
    assert jobs.run(listing, [Sleep(0)], tmp_path / "runs", 1) == [[]]


# ----------------------------------------------------------------------------
# An ngspice run ended by a signal
# ----------------------------------------------------------------------------

def test_ngspice_ended_by_a_signal_fails_its_point_without_a_retry(tmp_path, monkeypatch):
    tools = fake_ngspice(tmp_path / "tools", "kill -9 $$")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SpiceKilled) as error:
        spice.simulate(tmp_path / "run", "point", lambda scale: "* deck\n.end\n", 1e-9, ["time"])
    assert one_line(str(error.value)) == (f"ngspice ended by signal SIGKILL on "
                                          f"{tmp_path / 'run' / 'point.sp'}")
    assert not (tmp_path / "run" / spice.RETRY).exists()


def test_ngspice_crash_is_a_failed_run_and_is_retried_once(tmp_path, monkeypatch):
    tools = fake_ngspice(tmp_path / "tools", "kill -SEGV $$")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError) as error:
        spice.simulate(tmp_path / "run", "point", lambda scale: "* deck\n.end\n", 1e-9, ["time"])
    assert not isinstance(error.value, spice.SpiceKilled)
    first = tmp_path / "run" / "point.sp"
    retry = tmp_path / "run" / spice.RETRY / "point.sp"
    assert one_line(str(error.value)) == (f"ngspice crashed with SIGSEGV on {retry} (after a "
                                          f"retry at half the step; first: ngspice crashed "
                                          f"with SIGSEGV on {first})")


def test_retried_sample_is_marked_in_the_table_and_the_report():
    figures = {"A_Y/fall/delay": 1e-10}
    nominal = {"sample": -1, "figures": figures}
    rows = [{"sample": 0, "figures": figures, "retried": False},
            {"sample": 1, "figures": figures, "retried": True},
            {"sample": 2, "figures": figures}]
    text = mc.table_text("run", nominal, rows, [[0.01], [0.02], [0.03]], ["X1"])
    assert text.splitlines()[1].endswith(",retried")
    assert [line.rsplit(",", 1)[1] for line in text.splitlines()[2:]] == ["0", "0", "1", "0"]
    assert mc.retried_samples(text, "samples.csv") == ["1"]
    labels, _, samples = mc.parse_table(text, "samples.csv")
    assert labels == ["A_Y/fall/delay"] and samples.shape == (3, 1)

    corner = type("Corner", (), {"note": "hot125"})()
    lines = report.mc_report("inv", corner, "fanos mc", {}, mc.Reruns(), 3, 11, ["1"])
    assert "Retried at half the maximum step after a failed run: 1." in lines
    lines = report.mc_report("inv", corner, "fanos mc", {}, mc.Reruns(), 3, 11, [])
    assert "No sample was retried." in lines


def test_retried_column_that_is_garbled_fails():
    text = "# run\nsample,A_Y/fall/delay,shift_X1,retried\nnominal,1e-10,0,0\n" \
           "0,1e-10,0.01,yes\n1,1e-10,0.02,0\n"
    with pytest.raises(mc.MonteCarloError, match="the retried column holds yes, not 0 or 1"):
        mc.parse_table(text, "samples.csv")


# ----------------------------------------------------------------------------
# A killed parent and one interrupt
# ----------------------------------------------------------------------------

def slow_point(folder, task):
    (folder.parent / f"started_{task.number}").write_text(str(os.getpid()))
    if task.seconds:
        spice.run_ngspice(folder, "slow", "* slow deck\n.end\n")
    else:
        (folder.parent / f"done_{task.number}").write_text("")
    return task.number


def run_slow_points(root, tools):
    os.setsid()
    os.environ["PATH"] = f"{tools}{os.pathsep}{os.environ['PATH']}"
    jobs.run(slow_point, [Sleep(0), Sleep(1, 60.0), Sleep(2, 60.0)], root, 2)


def test_workers_and_their_ngspice_runs_end_with_a_killed_parent(tmp_path):
    tools = fake_ngspice(tmp_path / "tools", "exec sleep 60")
    context = multiprocessing.get_context("fork")
    parent = context.Process(target=run_slow_points, args=(tmp_path / "runs", tools))
    parent.start()
    assert wait_until(lambda: len(list(tmp_path.glob("runs/started_*"))) == 3
                      and len(group_members(parent.pid)) >= 5), group_members(parent.pid)
    os.kill(parent.pid, signal.SIGKILL)
    parent.join()
    assert wait_until(lambda: not group_members(parent.pid)), group_members(parent.pid)


INTERRUPTED = textwrap.dedent("""
    import os, sys
    from pathlib import Path
    sys.path.insert(0, {tests!r})
    from fanos import cli, jobs, report
    import test_lifecycle

    def slow_sens(arguments, names, corner, table, command):
        root = Path(arguments.build) / "sens" / "runs"
        tasks = [test_lifecycle.Sleep(0)] + [test_lifecycle.Sleep(n, 60.0) for n in (1, 2, 3)]
        jobs.run(test_lifecycle.slow_point, tasks, root, 2)
        return 0

    report.run_sens = slow_sens
    sys.exit(cli.main(["sens", "--corner", "hot125", "--build", {build!r}]))
""")


def test_one_interrupt_stops_the_command_and_keeps_finished_points(tmp_path):
    tools = fake_ngspice(tmp_path / "tools", "exec sleep 60")
    build = tmp_path / "build"
    script = INTERRUPTED.format(tests=str(Path(__file__).parent), build=str(build))
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    process = subprocess.Popen([sys.executable, "-c", script], cwd=ROOT, env=environment,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    runs = build / "sens" / "runs"
    try:
        assert wait_until(lambda: (runs / "done_0").is_file()
                          and len(list(runs.glob("started_*"))) >= 2
                          and len(group_members(process.pid)) >= 5)

        # A terminal's Ctrl-C reaches every process of the foreground group
        os.killpg(process.pid, signal.SIGINT)
        status = process.wait(timeout=20)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
    errors = process.stderr.read()
    assert status == 130
    assert "Traceback" not in errors
    assert errors.strip().splitlines()[-1] == "fanos: interrupted; finished points are kept"
    assert (runs / "done_0").is_file()
    assert wait_until(lambda: not group_members(process.pid), attempts=100)


# ----------------------------------------------------------------------------
# Arguments checked before any file is touched
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("samples", ["1", "0"])
def test_sample_count_below_two_touches_no_file(tmp_path, capsys, samples):
    folder = tmp_path / "build" / "mc" / "hot125" / "sky130_fd_sc_hd__inv_1"
    folder.mkdir(parents=True)
    kept = {}
    for name in ("samples.csv", "report.txt", "verdict.json"):
        (folder / name).write_text(f"40-sample {name}")
        kept[name] = (folder / name).stat().st_mtime_ns
    with pytest.raises(SystemExit) as status:
        cli.main(["mc", "--corner", "hot125", "--samples", samples,
                  "--build", str(tmp_path / "build")])
    assert status.value.code == 2
    text = one_line(capsys.readouterr().err)
    assert text.startswith("fanos: argument --samples: ")
    assert {name: (folder / name).stat().st_mtime_ns for name in kept} == kept
    assert not (tmp_path / "build" / "mc" / jobs.LOCK).exists()


def test_two_samples_pass_the_argument_check():
    assert cli.samples("2") == 2


# ----------------------------------------------------------------------------
# Messages that name the cause
# ----------------------------------------------------------------------------

def test_damaged_and_stale_samples_are_told_apart():
    corner = type("Corner", (), {"note": "hot125"})()
    lines = report.mc_report("inv", corner, "fanos mc", {}, mc.Reruns(stale=2, damaged=1),
                             40, 5)
    assert "2 stored samples of another seed, model, netlist or deck were run again." in lines
    assert "1 stored samples that could not be read, cut short or garbled, were run again." \
        in lines


@pytest.mark.parametrize("content, state", [
    (None,                                 "missing"),
    ('{"key": "abc", "figures": {}}',      "current"),
    ('{"key": "abd", "figures": {}}',      "stale"),
    ('{"key": "abc", "figu',               "damaged"),
    ('["abc"]',                            "damaged"),
    ('{"figures": {}}',                    "damaged"),
])
def test_stored_sample_states(tmp_path, content, state):
    from fanos import tables
    path = tmp_path / "00001.json"
    if content is not None:
        path.write_text(content)
    assert tables.stored_state(path, "abc")[0] == state


@pytest.mark.ngspice
def test_raw_file_that_ngspice_cannot_write_is_named_with_its_reason(tmp_path):
    deck = textwrap.dedent("""\
        * raw file test
        V1 a 0 PWL(0 0 1n 1)
        R1 a b 1k
        C1 b 0 1p
        .control
        set filetype=binary
        tran 10p 2n
        write gone/point.raw v(b)
        .endc
        .end
    """)
    with pytest.raises(spice.SpiceError) as error:
        spice.run_ngspice(tmp_path, "point", deck)
    assert one_line(str(error.value)) == (f"ngspice could not write gone/point.raw (No such "
                                          f"file or directory) on {tmp_path / 'point.sp'}")


def first_folder(folder, task):
    return folder.name


def test_broken_worker_folder_moves_to_a_spare_and_the_run_goes_on(tmp_path, monkeypatch):
    real = jobs.writable

    def broken(folder):
        if Path(folder).name == "worker00":
            raise OSError(errno.EROFS, os.strerror(errno.EROFS))
        real(folder)

    monkeypatch.setattr(jobs, "writable", broken)
    assert jobs.run(first_folder, [Sleep(n) for n in range(4)], tmp_path / "runs", 1) == \
        ["worker00.1"] * 4


def test_worker_without_any_usable_folder_names_each(tmp_path, monkeypatch):
    def broken(folder):
        raise OSError(errno.EROFS, os.strerror(errno.EROFS))

    monkeypatch.setattr(jobs, "writable", broken)
    with pytest.raises(JobError) as error:
        jobs.run(first_folder, [Sleep(0)], tmp_path / "runs", 1)
    text = one_line(str(error.value))
    assert "no usable run folder" in text
    for name in ("worker00", "worker00.1", "worker00.2", "worker00.3"):
        assert f"{tmp_path / 'runs' / name}: Read-only file system" in text
