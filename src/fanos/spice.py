# ----------------------------------------------------------------------------
# spice.py    deck rendering, run folders and ngspice runs
# ----------------------------------------------------------------------------

import ctypes
import functools
import os
import re
import signal
import string
import subprocess
from dataclasses import dataclass
from pathlib import Path

from fanos import rawfile


class SpiceError(RuntimeError):
    pass


class SpiceKilled(SpiceError):
    """ngspice ended by a signal, which no retry at a finer step mends."""


# ----------------------------------------------------------------------------
# Device models
# ----------------------------------------------------------------------------

def combined_library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"device model library not found: {path}")
    return path


def model_lines(process="ss"):
    """The lines of one .lib section of the combined library, with each
    .include made absolute, in the section's own order."""
    library = combined_library()
    lines = library.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines)
                     if line.strip().lower() == f".lib {process}")
    except StopIteration:
        raise SpiceError(f"process section '{process}' not in {library}") from None
    section = []
    for line in lines[start + 1:]:
        word = line.strip().lower()
        if word.startswith(".endl"):
            return section
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            section.append(f'.include "{library.parent / match.group(1)}"')
        elif word and not word.startswith("*"):
            section.append(line.strip())
    raise SpiceError(f"process section '{process}' has no .endl in {library}")


# ----------------------------------------------------------------------------
# Deck templates
# ----------------------------------------------------------------------------

DECKS = Path(__file__).parent / "decks"


def render(template, **fields):
    path = DECKS / f"{template}.sp"
    if not path.is_file():
        raise SpiceError(f"deck template '{template}' not found in {DECKS}")
    try:
        return string.Template(path.read_text()).substitute(fields)
    except KeyError as missing:
        raise SpiceError(f"deck template '{template}' needs field {missing}") from None


def spice_number(value):
    return f"{value:.9g}"


# ----------------------------------------------------------------------------
# Runs of the point in hand
# ----------------------------------------------------------------------------

# Each run adds its folder and name here, and simulate starts the list
# afresh, so that a failed point keeps the runs it measured and no older.
_point_runs = []


def begin_point():
    _point_runs.clear()


def point_files():
    """Deck, log and raw files of the runs of the point in hand that are
    on disk, in the order of the runs."""
    files = []
    for folder, name in _point_runs:
        for path in (folder / f"{name}.sp", folder / f"{name}.log",
                     *sorted(folder.glob(f"{name}*.raw"))):
            if path.is_file() and path not in files:
                files.append(path)
    return files


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

FAILURE_LINES = (
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"\berror:", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
)

# ngspice exits 0 when it cannot write its raw file, after printing the
# file's name and the system's reason
UNWRITTEN = re.compile(r"^(\S+\.raw): (.+)$", re.MULTILINE)


RETRY = "retry"


# The specification's bound on a worker's resident size
WORKER_MEMORY_MB = 200.0


@dataclass
class Run:
    deck:         Path
    raw:          Path
    log:          Path
    retried:      bool  = False
    refined:      bool  = False
    resident_mb:  float = 0.0
    core_seconds: float = 0.0


def memory_holds(resident_mb, bound=WORKER_MEMORY_MB):
    if not (resident_mb > 0.0 and resident_mb < float("inf")):
        raise SpiceError(f"resident size {resident_mb!r} MB was not measured")
    return resident_mb <= bound


# Signals that ngspice raises on itself. A crash is a failed run, retried
# once like any other, while a signal from outside stops the point. A
# clean-clone CI run of commit 37030ee lost a batch of ideal delay lines to
# a SIGSEGV that 1,200 runs of the same deck did not repeat.
CRASHES = {signal.SIGSEGV, signal.SIGBUS, signal.SIGABRT, signal.SIGFPE, signal.SIGILL}


def run_ngspice(folder, name, deck_text):
    """Writes the deck into folder and runs ngspice -b on it. Raises
    SpiceError on a non-zero exit or on an error line in the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _point_runs.append((folder, name))
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    for stale in folder.glob(f"{name}*.raw"):
        stale.unlink()

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        status, resident_mb, core_seconds = wait_for(subprocess.Popen(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
            stderr=subprocess.STDOUT, env=environment,
            preexec_fn=functools.partial(end_with_parent, os.getpid())))
    text = log.read_text(errors="replace")
    if status < 0 and -status in CRASHES:
        raise SpiceError(f"ngspice crashed with {signal.Signals(-status).name} on {deck}")
    if status < 0:
        raise SpiceKilled(f"ngspice ended by signal {signal.Signals(-status).name} on {deck}")
    if status != 0:
        raise SpiceError(f"ngspice exited {status} on {deck}")
    unwritten = UNWRITTEN.search(text)
    if unwritten:
        raise SpiceError(f"ngspice could not write {unwritten.group(1)} "
                         f"({unwritten.group(2).strip()}) on {deck}")
    for pattern in FAILURE_LINES:
        match = pattern.search(text)
        if match:
            end = text.find("\n", match.end())
            line = text[text.rfind("\n", 0, match.start()) + 1:end if end >= 0 else len(text)]
            raise SpiceError(f"ngspice reported '{line.strip()}' on {deck}")
    return Run(deck, folder / f"{name}.raw", log, resident_mb=resident_mb,
               core_seconds=core_seconds)


PR_SET_PDEATHSIG = 1

# Loaded before any fork, since a child of a threaded parent must not take
# the loader's locks
_libc = ctypes.CDLL(None, use_errno=True)


def end_with_parent(parent):
    """Has the kernel kill the calling process when its parent ends, so that
    no worker or ngspice run outlives the command that started it. Where
    the parent has ended already, the process ends at once."""
    if _libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)


def wait_for(process):
    """Exit status, peak resident size in MB and processor seconds of one
    ngspice run. The run is killed if waiting is interrupted, as
    subprocess.run does."""
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_maxrss / 1024.0, usage.ru_utime + usage.ru_stime


def check_complete(plots, stop, vectors, deck):
    """A transient plot must hold every measured vector and reach its stop
    time; ngspice exits 0 after an aborted transient and leaves a
    consistent but truncated raw file."""
    if not plots:
        raise SpiceError(f"no plot in the raw file of {deck}")
    plot = plots[-1]
    for name in vectors:
        try:
            plot.vector(name)
        except rawfile.RawFileError:
            raise SpiceError(f"vector '{name}' missing from the raw file of {deck}") from None
    time = plot.vector("time").real
    if time.size == 0 or time[-1] < stop * (1.0 - 1e-9):
        reached = time[-1] if time.size else 0.0
        raise SpiceError(f"transient of {deck} stopped at {reached * 1e9:.4f} ns, "
                         f"short of its stop time {stop * 1e9:.4f} ns")
    return plot


def simulate(folder, name, make_deck, stop, vectors):
    """Runs one transient deck; make_deck(step_scale) gives its text. A
    failed run is retried once at half the maximum step, and the retry
    is recorded; a second failure fails the point, and so does a run that
    a signal from outside ended. The retry runs in the
    subfolder retry, so that the first attempt's files stay as they were."""
    _point_runs.clear()
    first_error = None
    for scale, place in ((1.0, Path(folder)), (0.5, Path(folder) / RETRY)):
        try:
            run = run_ngspice(place, name, make_deck(scale))
            plot = check_complete(rawfile.read(run.raw), stop, vectors, run.deck)
            run.retried = first_error is not None
            return run, plot
        except SpiceKilled:
            raise
        except (SpiceError, rawfile.RawFileError) as error:
            if first_error is not None:
                raise SpiceError(f"{error} (after a retry at half the step; first: {first_error})") from None
            first_error = error
