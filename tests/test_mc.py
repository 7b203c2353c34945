# ----------------------------------------------------------------------------
# test_mc.py    method 2 checks, tables, sample keys and resume
# ----------------------------------------------------------------------------

import contextlib
import dataclasses
import json
import math
import multiprocessing
import os
import shutil
import signal
import time
from pathlib import Path

import numpy as np
import pytest

from fanos import cells, corners, mc, netlist, rtn, sens, spice, tables
from fanos.mc import MonteCarloError
from support import group_members

CASES  = Path(__file__).parent / "cases" / "mc"
INV    = "sky130_fd_sc_hd__inv_1"
CORNER = "hot125"
PS     = 1e-12

SAMPLES       = 6
SEED          = 11
OTHER_SEED    = 12
SIGMA_SAMPLES = 20
LABELS        = ("A_Y/fall/delay", "A_Y/fall/transition", "A_Y/rise/delay",
                 "A_Y/rise/transition")


# ----------------------------------------------------------------------------
# Sigma bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("linear, monte_carlo, holds", [
    (11.999, 10.0,   True),
    (12.001, 10.0,   False),
    (8.001,  10.0,   True),
    (7.999,  10.0,   False),
    (10.0,   12.49,  True),
    (10.0,   12.51,  False),
    (1.999,  1.0,    True),
    (2.001,  1.0,    False),
    (1.0,    1.999,  True),
    (1.0,    2.001,  False),
    (0.0,    0.999,  True),
    (0.0,    1.001,  False),
])
def test_sigma_bound(linear, monte_carlo, holds):
    assert mc.sigma_holds(linear * PS, monte_carlo * PS) is holds


@pytest.mark.parametrize("linear, monte_carlo", [
    (-0.1 * PS, 1.0 * PS), (1.0 * PS, -0.1 * PS), (math.nan, 1.0 * PS), (1.0 * PS, math.nan),
    (math.inf, 1.0 * PS),
])
def test_sigma_that_cannot_be_compared_fails(linear, monte_carlo):
    with pytest.raises(MonteCarloError, match="can't be compared"):
        mc.sigma_holds(linear, monte_carlo)


# ----------------------------------------------------------------------------
# Method comparison and arc verdict
# ----------------------------------------------------------------------------

def test_compare_against_a_hand_calculation():
    labels = ["A_Y/fall/delay", "A_Y/rise/delay"]
    nominal = np.array([100.0, 200.0]) * PS
    samples = np.array([[101.0, 200.5], [103.0, 201.5], [102.0, 201.0]]) * PS
    reference = {"A_Y/fall/delay": {"mean": 2.0 * PS, "std": 1.3 * PS},
                 "A_Y/rise/delay": {"mean": 1.0 * PS, "std": 2.6 * PS}}
    rows = mc.compare(labels, nominal, samples, reference, samples - nominal)

    fall, rise = rows["A_Y/fall/delay"], rows["A_Y/rise/delay"]
    assert fall["mc_mean"] == pytest.approx(2.0 * PS, rel=1e-9)
    assert fall["mc_sigma"] == pytest.approx(1.0 * PS, rel=1e-9)
    assert fall["error"] == pytest.approx(0.3, rel=1e-9)
    assert fall["holds"]
    assert rise["mc_mean"] == pytest.approx(1.0 * PS, rel=1e-9)
    assert rise["mc_sigma"] == pytest.approx(0.5 * PS, rel=1e-9)
    assert rise["linear_sigma"] == 2.6 * PS
    assert not rise["holds"]


def test_compare_without_a_linear_result_fails():
    with pytest.raises(MonteCarloError, match="no sensitivity result for A_Y/rise/delay"):
        mc.compare(["A_Y/rise/delay"], np.zeros(1), np.ones((3, 1)), {}, np.zeros((3, 1)))


def verdict_rows(holds):
    return {label: {"holds": held} for label, held in holds}


@pytest.mark.parametrize("holds, passed", [
    ([("D_Q/rise/delay", True), ("D_Q/fall/delay", True), ("G_Q/rise/delay", True)],
     {"D_Q": True, "G_Q": True}),
    ([("D_Q/rise/delay", False), ("D_Q/fall/delay", True), ("G_Q/rise/delay", True)],
     {"D_Q": False, "G_Q": True}),
    ([("D_Q/rise/delay", True), ("D_Q/fall/delay", False), ("G_Q/rise/delay", True)],
     {"D_Q": False, "G_Q": True}),
    ([("D_Q/rise/delay", True), ("G_Q/rise/delay", True), ("D_Q/fall/transition", False)],
     {"D_Q": False, "G_Q": True}),
    ([("G_Q/fall/transition", False), ("D_Q/rise/delay", True), ("G_Q/rise/delay", True)],
     {"D_Q": True, "G_Q": False}),
])
def test_arc_fails_when_any_edge_or_quantity_fails(holds, passed):
    assert mc.arcs_passed(verdict_rows(holds)) == passed


# ----------------------------------------------------------------------------
# Per-sample table
# ----------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    nominal = {"figures": {"A_Y/rise/delay": 263.5568862e-12, "A_Y/fall/delay": 176.4358785e-12}}
    rows = [{"sample": n, "figures": {"A_Y/rise/delay": (264.0 + n) * PS,
                                      "A_Y/fall/delay": (178.0 + 0.5 * n) * PS}}
            for n in range(3)]
    draws = np.array([[8.6e-3, 2.4e-3], [11.6e-3, 2.3e-3], [7.1e-3, 4.8e-3]])
    path = tmp_path / "samples.csv"
    mc.write_table(path, "fanos mc round trip; seed 11", nominal, rows, draws, ["X0", "X1"])

    assert path.read_text().splitlines()[0] == "# fanos mc round trip; seed 11"
    labels, found_nominal, found = mc.read_table(path)
    assert labels == ["A_Y/fall/delay", "A_Y/rise/delay"]
    assert found_nominal == pytest.approx([176.4358785e-12, 263.5568862e-12], rel=1e-6)
    expected = [[(178.0 + 0.5 * n) * PS, (264.0 + n) * PS] for n in range(3)]
    assert np.allclose(found, expected, rtol=1e-6, atol=0.0)


def test_table_case_reads():
    labels, nominal, samples = mc.read_table(CASES / "good.csv")
    assert labels == list(LABELS)
    assert samples.shape == (3, 4)
    assert nominal[2] == pytest.approx(2.635569e-10, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("no_run_line.csv",      "first line must name the run"),
    ("empty.csv",            "first line must name the run"),
    ("no_header.csv",        "no column header"),
    ("not_a_number.csv",     "could not convert"),
    ("short_row.csv",        r"short_row.csv:6: 6 fields against 7 columns"),
    ("short_of_a_shift.csv", r"short_of_a_shift.csv:6: 6 fields against 7 columns"),
    ("blank_row.csv",        r"blank_row.csv:3: 0 fields against 7 columns"),
    ("one_sample.csv",       "at least two samples"),
    ("no_nominal.csv",       "at least two samples"),
    ("sample_twice.csv",     "not numbered 0 to 2"),
    ("non_finite.csv",       "non-finite"),
    ("absent.csv",           "not found"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(MonteCarloError, match=message):
        mc.read_table(CASES / case)


# ----------------------------------------------------------------------------
# Sample keys and stored samples
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def setting():
    table = corners.load("corners.toml")
    return cells.load(INV), table.get(CORNER), table.thresholds()


def test_run_without_a_settled_reference_step_is_refused(setting, tmp_path):
    _, corner, thresholds = setting
    shutil.copy(Path("cells") / f"{INV}.toml", tmp_path)
    cell = cells.load(INV, tmp_path)
    with pytest.raises(MonteCarloError, match="gives no step for the reference point at hot125"):
        mc.run(cell, corner, thresholds, tmp_path / "mc", 2, 11, 1)
    assert not (tmp_path / "mc").exists()


def test_model_files_reach_nested_includes():
    top = {Path(line.split('"')[1]) for line in spice.model_lines("ss")
           if line.lower().startswith(".include")}
    files = set(netlist.process_files("ss"))
    assert top < files
    assert any(path.name == "sky130_fd_pr__special_nfet_01v8__ss.pm3.spice" for path in files)


def test_run_key_follows_seed_model_netlist_cell_and_thresholds(tmp_path, setting, monkeypatch):
    cell, corner, thresholds = setting
    path = tables.extracted_path(INV)
    base = mc.run_key(SEED, path, corner, cell, thresholds)
    assert mc.run_key(SEED, path, corner, cell, thresholds) == base
    assert mc.run_key(OTHER_SEED, path, corner, cell, thresholds) != base

    with monkeypatch.context() as patch:
        patch.setitem(rtn.WIDTH_EXPONENT, "p", -0.40)
        assert mc.run_key(SEED, path, corner, cell, thresholds) != base

    edited = tmp_path / path.name
    edited.write_text(path.read_text() + "* one more line\n")
    assert mc.run_key(SEED, edited, corner, cell, thresholds) != base

    source = tmp_path / Path(cell.source).name
    source.write_text(Path(cell.source).read_text().replace("delay_ns   = 0.3", "delay_ns   = 0.4"))
    assert mc.run_key(SEED, path, corner, dataclasses.replace(cell, source=source),
                      thresholds) != base

    moved = dataclasses.replace(thresholds, input_rise=0.45)
    assert mc.run_key(SEED, path, corner, cell, moved) != base


@pytest.mark.parametrize("old, new", [
    ("[left_out]",                "# a comment\n[left_out]"),
    ("[11.5, 11.5]]",             "[10.5, 10.5]]"),
    ("hot100 = ",                 "hot150 = \"a reason\"\nhot100 = "),
])
def test_run_key_ignores_comments_and_unkeyed_tables(tmp_path, setting, old, new):
    cell, corner, thresholds = setting
    path = tables.extracted_path(INV)
    base = mc.run_key(SEED, path, corner, cell, thresholds)
    text = Path(cell.source).read_text()
    assert old in text
    source = tmp_path / Path(cell.source).name
    source.write_text(text.replace(old, new))
    assert mc.run_key(SEED, path, corner, dataclasses.replace(cell, source=source),
                      thresholds) == base


def test_sample_key_follows_sample_and_deck(setting):
    cell, corner, thresholds = setting
    task = mc.SampleTask(cell, corner, thresholds, 3, 3, None, None, None, 4, {})
    key = mc.sample_key("base", task, "deck")
    assert mc.sample_key("base", task, "deck") == key
    assert mc.sample_key("other", task, "deck") != key
    assert mc.sample_key("base", task, "deck ") != key
    assert mc.sample_key("base", dataclasses.replace(task, sample=5), "deck") != key


@pytest.mark.parametrize("content", [
    b'{"sample": 3, "key": "abc", "figu',
    b'',
    b'[1, 2, 3]',
    b'\xff\xfe garbage',
    b'{"sample": 3, "key": "abd", "figures": {}}',
])
def test_stored_sample_that_does_not_match_is_not_read(tmp_path, content):
    path = tmp_path / "00003.json"
    path.write_bytes(content)
    assert tables.stored(path, "abc") is None


def test_stored_sample_with_its_key_is_read(tmp_path):
    path = tmp_path / "00003.json"
    path.write_text(json.dumps({"sample": 3, "key": "abc", "figures": {"A_Y/rise/delay": 1e-10}}))
    assert tables.stored(path, "abc")["figures"] == {"A_Y/rise/delay": 1e-10}
    assert tables.stored(tmp_path / "00004.json", "abc") is None


# ----------------------------------------------------------------------------
# Resume, ngspice
# ----------------------------------------------------------------------------

WRAPPER = """#!/bin/sh
for deck; do :; done
grep -m1 -E '^\\* .* (sample [0-9]+|nominal)$' "$deck" | cut -c3- >> "{log}"
while :; do
  for slot in 0 1; do
    exec 9>"{folder}/slot$slot"
    if flock -n 9; then
      "{ngspice}" "$@"
      exit $?
    fi
  done
  sleep 0.05
done
"""


@contextlib.contextmanager
def two_slots(folder):
    """Puts a wrapper in front of ngspice that lets at most two decks run
    at once, however many workers ask, and logs the title of each deck.
    Yields a function returning the set of titles run so far."""
    real = shutil.which("ngspice")
    if real is None:
        raise AssertionError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "decks.log"
    log.write_text("")
    wrapper = folder / "ngspice"
    wrapper.write_text(WRAPPER.format(log=log, folder=folder, ngspice=real))
    wrapper.chmod(0o755)

    saved = os.environ["PATH"]
    os.environ["PATH"] = f"{folder}{os.pathsep}{saved}"
    try:
        yield lambda: set(log.read_text().splitlines())
    finally:
        os.environ["PATH"] = saved


def title(sample):
    return f"{INV} {CORNER} " + ("nominal" if sample < 0 else f"sample {sample}")


def file_name(sample):
    return "nominal.json" if sample < 0 else f"{sample:05d}.json"


def samples_folder(root, setting):
    cell, corner, _ = setting
    return mc.folder_of(root, corner, cell) / "samples"


def figures(result):
    nominal, rows = result[0], result[1]
    return [nominal["figures"]] + [row["figures"] for row in rows]


def run(setting, root, samples=SAMPLES, seed=SEED, workers=2):
    with two_slots(Path(root).parent / f"{Path(root).name}_wrapper") as titles:
        result = mc.run(*setting, root, samples, seed, workers)
        return result, titles()


@pytest.fixture(scope="module")
def uninterrupted(setting, tmp_path_factory):
    root = tmp_path_factory.mktemp("uninterrupted") / "mc"
    result, titles = run(setting, root)
    return root, result, titles


def copy_state(source, tmp_path, name="mc"):
    target = tmp_path / name
    shutil.copytree(source, target)
    return target


@pytest.mark.ngspice
def test_uninterrupted_run(setting, uninterrupted):
    root, result, titles = uninterrupted
    cell, _, _ = setting
    nominal, rows, stale, draws, names = result
    assert titles == {title(sample) for sample in range(-1, SAMPLES)}
    assert stale == mc.Reruns(0, 0)
    assert [row["sample"] for row in rows] == list(range(SAMPLES))
    assert sorted(nominal["figures"]) == list(LABELS)

    subckt = netlist.read_subckt(tables.extracted_path(INV), INV)
    assert names == [t.name for t in subckt.transistors]
    expected = rtn.draw_shifts([t.kind for t in subckt.transistors],
                               [t.width_m for t in subckt.transistors], SEED, SAMPLES)
    assert np.array_equal(draws, expected)

    again, titles = run(setting, root)
    assert titles == set() and again[2] == mc.Reruns(0, 0)
    assert figures(again) == figures(result)


def resume(setting, root, workers, missing):
    folder = samples_folder(root, setting)
    kept = {path.name: path.stat().st_mtime_ns for path in folder.glob("*.json")}
    before = len(list((root / "runs").glob("worker*")))
    result, titles = run(setting, root, workers=workers)
    assert titles == {title(sample) for sample in missing}
    assert result[2] == mc.Reruns(0, 0)
    for name, stamp in kept.items():
        assert (folder / name).stat().st_mtime_ns == stamp, f"{name} was written again"
    pool = sorted(path.name for path in (root / "runs").glob("worker*"))
    assert len(pool) == max(before, min(workers, len(missing))), pool
    return result


@pytest.mark.ngspice
@pytest.mark.parametrize("workers", [1, 8])
def test_resume_after_samples_were_lost(setting, uninterrupted, tmp_path, workers):
    source, complete, _ = uninterrupted
    root = copy_state(source, tmp_path)
    shutil.rmtree(root / "runs")
    missing = [-1, 0, 1, 2, 4]
    for sample in missing:
        (samples_folder(root, setting) / file_name(sample)).unlink()

    result = resume(setting, root, workers, missing)
    assert figures(result) == figures(complete)
    assert np.array_equal(result[3], complete[3])


def interrupted_run(setting, root):
    os.setsid()
    mc.run(*setting, root, SAMPLES, SEED, 2)


@pytest.fixture(scope="module")
def killed(setting, tmp_path_factory):
    """A run killed, with its workers and their ngspice runs, once two
    samples are on disk."""
    base = tmp_path_factory.mktemp("killed")
    root = base / "mc"
    folder = samples_folder(root, setting)
    with two_slots(base / "wrapper"):
        process = multiprocessing.get_context("fork").Process(
            target=interrupted_run, args=(setting, root))
        process.start()
        deadline = time.monotonic() + 120
        while len(list(folder.glob("0*.json"))) < 2:
            if not process.is_alive() or time.monotonic() > deadline:
                raise AssertionError("the run to be killed ended or stalled before two samples")
            time.sleep(0.02)
        os.killpg(process.pid, signal.SIGKILL)
        process.join()
        deadline = time.monotonic() + 30
        while group_members(process.pid):
            if time.monotonic() > deadline:
                raise AssertionError(f"processes {group_members(process.pid)} outlived the kill")
            time.sleep(0.05)

    done = sorted(int(p.stem) if p.stem != "nominal" else -1 for p in folder.glob("*.json"))
    missing = [sample for sample in range(-1, SAMPLES) if sample not in done]
    if not missing:
        raise AssertionError("every sample finished before the kill, nothing to resume")
    return root, missing


@pytest.mark.ngspice
@pytest.mark.parametrize("workers", [1, 8])
def test_resume_after_a_kill(setting, uninterrupted, killed, tmp_path, workers):
    _, complete, _ = uninterrupted
    source, missing = killed
    root = copy_state(source, tmp_path)
    print(f"samples missing after the kill: {missing}")
    result = resume(setting, root, workers, missing)
    assert figures(result) == figures(complete)


@pytest.mark.ngspice
def test_other_seed_runs_every_sample_again(setting, uninterrupted, tmp_path):
    source, complete, _ = uninterrupted
    root = copy_state(source, tmp_path)
    result, titles = run(setting, root, seed=OTHER_SEED)

    # The nominal deck does not depend on the seed, but its key holds the
    # seed like every other, so it runs again and gives the same figures.
    assert result[2] == mc.Reruns(stale=SAMPLES + 1, damaged=0)
    assert titles == {title(sample) for sample in range(-1, SAMPLES)}
    assert figures(result)[0] == figures(complete)[0]
    for new, old in zip(figures(result)[1:], figures(complete)[1:]):
        assert new["A_Y/fall/delay"] != old["A_Y/fall/delay"]
    assert not np.array_equal(result[3], complete[3])


@pytest.mark.ngspice
def test_edited_key_and_half_written_file_run_again(setting, uninterrupted, tmp_path):
    source, complete, _ = uninterrupted
    root = copy_state(source, tmp_path)
    folder = samples_folder(root, setting)

    edited = json.loads((folder / file_name(2)).read_text())
    edited["key"] = edited["key"][:-1] + ("0" if edited["key"][-1] != "0" else "1")
    edited["figures"] = {label: 2 * value for label, value in edited["figures"].items()}
    (folder / file_name(2)).write_text(json.dumps(edited))
    text = (folder / file_name(4)).read_text()
    (folder / file_name(4)).write_text(text[:len(text) // 2])

    result, titles = run(setting, root)
    assert result[2] == mc.Reruns(stale=1, damaged=1)
    assert titles == {title(2), title(4)}
    assert figures(result) == figures(complete)
    for sample in (2, 4):
        stored = json.loads((folder / file_name(sample)).read_text())
        assert stored["key"] == complete[1][sample]["key"]


# ----------------------------------------------------------------------------
# Monte Carlo sigma against the linear prediction, ngspice
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_monte_carlo_shift_follows_the_linear_prediction(setting, uninterrupted, tmp_path):
    source, complete, _ = uninterrupted
    root = copy_state(source, tmp_path)
    (nominal, rows, stale, draws, names), titles = run(setting, root, samples=SIGMA_SAMPLES)
    assert stale == mc.Reruns(0, 0)
    assert titles == {title(sample) for sample in range(SAMPLES, SIGMA_SAMPLES)}
    assert figures((nominal, rows))[:SAMPLES + 1] == figures(complete)

    cell, corner, thresholds = setting
    path = tables.extracted_path(INV)
    subckt = netlist.read_subckt(path, INV)
    assert np.array_equal(draws, rtn.draw_shifts([t.kind for t in subckt.transistors],
                                                 [t.width_m for t in subckt.transistors],
                                                 SEED, SIGMA_SAMPLES))
    row, column = cell.reference_position
    task = sens.SensTask(cell, corner, thresholds, row, column, path, subckt,
                         tmp_path / "reference.json")
    point = sens.sensitivity_point(tmp_path / "sens", task)
    assert point["transistors"] == names

    lines = []
    for label in LABELS:
        shift = np.array([r["figures"][label] for r in rows]) - nominal["figures"][label]
        linear = draws @ np.array(point["k"][label])
        sigma, linear_sigma = np.std(shift, ddof=1), np.std(linear, ddof=1)
        correlation = np.corrcoef(shift, linear)[0, 1]
        lines.append(f"{label}: Monte Carlo sigma {sigma / PS:.4f} ps, linear "
                     f"{linear_sigma / PS:.4f} ps, correlation {correlation:.4f}")
        assert abs(linear_sigma - sigma) <= 0.20 * sigma, lines[-1]
        assert correlation > 0.9, lines[-1]
    print("\n".join(lines))
