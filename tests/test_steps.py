# ----------------------------------------------------------------------------
# test_steps.py    step files and the halving proof
# ----------------------------------------------------------------------------

import dataclasses
import shutil
from pathlib import Path

import pytest

from fanos import cells, report, rtn, steps

ROOT  = Path(__file__).resolve().parents[1]
LATCH = "sky130_fd_sc_hd__dlxtn_1"
PS    = 1e-12


@pytest.fixture
def latch(tmp_path):
    shutil.copy(ROOT / "cells" / f"{LATCH}.toml", tmp_path)
    return cells.load(LATCH, tmp_path)


# ----------------------------------------------------------------------------
# Step file
# ----------------------------------------------------------------------------

def test_step_file_lies_beside_the_description(latch, tmp_path):
    assert steps.path_of(latch) == tmp_path / f"{LATCH}.steps.toml"


def test_no_step_file_gives_no_halvings(latch):
    assert steps.read(latch, "hot125") == {}


def test_step_file_round_trip_keeps_other_corners_and_kinds(latch):
    steps.write(latch, "cold40", {"0_0": 1}, "fanos sens --corner cold40 --prove")
    steps.write(latch, "hot125", {"6_6": 1, "0_0": 0}, "fanos lib --corner hot125 --prove",
                kind="nominal")
    steps.write(latch, "hot125", {"reference": 0, "unseen_5.5_5.5": 2, "0_6": 1, "0_0": 0},
                "fanos sens --corner hot125 --prove")
    assert steps.read(latch, "hot125") == {"0_0": 0, "0_6": 1, "unseen_5.5_5.5": 2,
                                           "reference": 0}
    assert steps.read(latch, "hot125", "nominal") == {"0_0": 0, "6_6": 1}
    assert steps.read(latch, "cold40") == {"0_0": 1}
    assert steps.read(latch, "cold40", "nominal") == {}
    assert steps.read(latch, "hot100") == {}
    text = steps.path_of(latch).read_text()
    assert "step was\n#   fanos sens --corner hot125 --prove\n" in text
    assert list(steps.read(latch, "hot125")) == ["0_0", "0_6", "unseen_5.5_5.5", "reference"]


def test_run_that_changes_no_step_leaves_the_file(latch):
    steps.write(latch, "hot125", {"0_0": 1}, "fanos sens --corner hot125 --prove")
    first = steps.path_of(latch).read_text()
    steps.write(latch, "hot125", {"0_0": 1}, "fanos sens --corner hot125 --prove --workers 2")
    assert steps.path_of(latch).read_text() == first
    steps.write(latch, "hot125", {"0_0": 2}, "fanos sens --corner hot125 --prove --workers 2")
    assert "--workers 2" in steps.path_of(latch).read_text()


def test_step_file_of_an_unknown_kind_fails(latch):
    with pytest.raises(steps.StepError, match="unknown kind of point 'ring'"):
        steps.read(latch, "hot125", "ring")


def test_step_file_is_not_taken_for_a_cell(latch, tmp_path):
    steps.write(latch, "hot125", {"0_0": 0}, "fanos sens --corner hot125 --prove")
    assert cells.known_cells(tmp_path) == [LATCH]


@pytest.mark.parametrize("text, kind, words", [
    ("[hot125.sens]\n\"0_0\" = -1\n", "sens", "must be a count of halvings, not -1"),
    ("[hot125.sens]\n\"0_0\" = 1.5\n", "sens", "must be a count of halvings, not 1.5"),
    ("[hot125.nominal]\n\"0_0\" = true\n", "nominal", "must be a count of halvings, not True"),
    ("[hot125.sens]\nfar = 1\n", "sens", "[hot125.sens] names no point 'far'"),
    ("[hot125.nominal]\nreference = 1\n", "nominal", "[hot125.nominal] names no point"),
    ("[hot125.nominal]\n\"0.5_1\" = 1\n", "nominal", "names no point '0.5_1'"),
    ("[hot125]\nsens = 3\n", "sens", "[hot125.sens] is not a table"),
    ("[hot125]\nring = 3\n", "sens", "[hot125] holds ring, not sens, nominal or unconverged"),
    ("hot125 = 3\n", "sens", "[hot125] is not a table"),
    ("[hot125\n\"0_0\" = 1\n", "sens", "sky130_fd_sc_hd__dlxtn_1.steps.toml: "),
])
def test_garbled_step_file_fails_in_one_line(latch, text, kind, words):
    steps.path_of(latch).write_text(text)
    with pytest.raises(steps.StepError) as error:
        steps.read(latch, "hot125", kind)
    assert words in str(error.value)
    assert "\n" not in str(error.value)


SIGMA_NAMES = ["0_0", "0_6", "6_0", "6_6", "unseen_1_1", "reference"]


def settle(latch, names=SIGMA_NAMES, corner="hot125"):
    steps.write(latch, corner, {name: 0 for name in names}, "fanos sens --prove")


def test_settings_of_every_point_on_the_index(latch):
    settle(latch)
    assert steps.settings(latch, "hot125", SIGMA_NAMES) == {name: 0 for name in SIGMA_NAMES}


@pytest.mark.parametrize("written, words", [
    (None, "steps.toml not found: run fanos sens --corner hot125 --prove"),
    ("[cold40.sens]\n\"0_0\" = 0\n", "[hot125.sens] is missing"),
    ("[hot125.nominal]\n\"0_0\" = 0\n", "[hot125.sens] is missing"),
])
def test_run_without_a_step_file_or_table_is_refused(latch, written, words):
    if written is not None:
        steps.path_of(latch).write_text(written)
    with pytest.raises(steps.StepError) as error:
        steps.settings(latch, "hot125", SIGMA_NAMES)
    assert words in str(error.value) and "\n" not in str(error.value)


def test_step_file_naming_a_point_off_the_index_is_refused(latch):
    settle(latch, SIGMA_NAMES + ["5.5_5.5"])
    with pytest.raises(steps.StepError, match=r"names 5.5_5.5, not on the cell's index"):
        steps.settings(latch, "hot125", SIGMA_NAMES)


def test_step_file_lacking_a_point_of_the_index_is_refused(latch):
    settle(latch, SIGMA_NAMES[1:])
    with pytest.raises(steps.StepError, match="gives no step for 0_0"):
        steps.settings(latch, "hot125", SIGMA_NAMES)


def test_nominal_run_without_its_table_names_fanos_lib(latch):
    with pytest.raises(steps.StepError, match="run fanos lib --corner cold40 --prove"):
        steps.settings(latch, "cold40", ["0_0"], "nominal")


MOVES = {"6_6": {"D_Q/fall/delay": {"sigma": 0.0312 * PS, "mean": -0.0021 * PS}},
         "0_0": {}}


def test_unconverged_labels_round_trip_with_their_moves(latch):
    steps.write(latch, "hot125", {name: 2 for name in SIGMA_NAMES}, "fanos sens --prove",
                unsettled=MOVES)
    steps.write(latch, "hot125", {"0_0": 0}, "fanos lib --prove", kind="nominal")
    found = steps.unconverged(latch, "hot125")
    assert list(found) == ["6_6"]
    assert found["6_6"]["D_Q/fall/delay"]["sigma"] == pytest.approx(0.0312 * PS)
    assert found["6_6"]["D_Q/fall/delay"]["mean"] == pytest.approx(-0.0021 * PS)
    assert steps.unconverged(latch, "cold40") == {}

    # A converged run takes the labels off the file
    settle(latch)
    assert steps.unconverged(latch, "hot125") == {}


@pytest.mark.parametrize("text, words", [
    ("[hot125.unconverged.\"6_6\"]\n\"D_Q/fall/delay\" = { sigma_ps = 0.03, mean_ps = 0.0 }\n",
     "names '6_6', which [hot125.sens] lacks"),
    ("[hot125.sens]\n\"6_6\" = 2\n[hot125.unconverged.\"6_6\"]\n"
     "\"D_Q/fall/nokit\" = { sigma_ps = 0.03, mean_ps = 0.0 }\n", "names no label 'D_Q/fall/nokit'"),
    ("[hot125.sens]\n\"6_6\" = 2\n[hot125.unconverged.\"6_6\"]\n"
     "\"D_Q/fall/delay\" = { sigma_ps = 0.03 }\n", "must give sigma_ps and mean_ps"),
    ("[hot125.sens]\n\"6_6\" = 2\n[hot125.unconverged.\"6_6\"]\n"
     "\"D_Q/fall/delay\" = { sigma_ps = nan, mean_ps = 0.0 }\n", "sigma_ps is nan, not a number"),
    ("[hot125.sens]\n\"6_6\" = 2\n[hot125]\nunconverged = 3\n", "is not a table"),
])
def test_garbled_unconverged_table_fails(latch, text, words):
    steps.path_of(latch).write_text(text)
    with pytest.raises(steps.StepError) as error:
        steps.unconverged(latch, "hot125")
    assert words in str(error.value) and "\n" not in str(error.value)


def test_last_moves_of_a_point_that_never_converged():
    rung = {"unconverged": ["A_Y/fall/delay"],
            "label_moves": {"A_Y/fall/delay": {"std": 0.05 * PS, "mean": 0.2 * PS},
                            "A_Y/rise/delay": {"std": 0.0, "mean": 0.0}}}
    assert steps.last_moves({"proof": [dict(rung, unconverged=[]), rung]}) == {
        "A_Y/fall/delay": {"sigma": 0.05 * PS, "mean": 0.2 * PS}}
    assert steps.last_moves({"proof": [dict(rung, unconverged=[])]}) == {}
    assert steps.last_moves({"tmax": 1e-12}) == {}


def test_cell_without_a_known_description_has_no_step_file(latch):
    with pytest.raises(steps.StepError, match="the description's file is not known"):
        steps.path_of(dataclasses.replace(latch, source=None))


# ----------------------------------------------------------------------------
# Halving proof
# ----------------------------------------------------------------------------

NOMINAL = {"D_Q/rise/delay": 700 * PS, "D_Q/rise/transition": 200 * PS}
COUNTS  = {"D_Q/rise": 100}


def moved(delay_share=0.0, transition_share=0.0):
    return {"D_Q/rise/delay": 700 * PS * (1 + delay_share),
            "D_Q/rise/transition": 200 * PS * (1 + transition_share)}


@pytest.mark.parametrize("share, holds", [(0.00099, True), (0.00101, False)])
def test_nominal_move_just_inside_and_past_its_bound(share, holds):
    found = steps.proof(NOMINAL, moved(transition_share=-share), COUNTS, {"D_Q/rise": 200})
    assert found.worst_nominal == ("D_Q/rise/transition", pytest.approx(share))
    assert found.holds is holds


@pytest.mark.parametrize("count, holds", [(150, True), (149, False)])
def test_points_after_a_ramp_just_at_and_past_their_bound(count, holds):
    found = steps.proof(NOMINAL, moved(), COUNTS, {"D_Q/rise": count})
    assert found.holds is holds


@pytest.mark.parametrize("order", [(1.4, 1.8), (1.8, 1.4)])
def test_least_points_ratio_is_taken_in_either_order(order):
    full = {"D_Q/rise": 100, "D_Q/fall": 100}
    half = {"D_Q/rise": int(order[0] * 100), "D_Q/fall": int(order[1] * 100)}
    found = steps.proof(NOMINAL, moved(), full, half)
    worst = "D_Q/rise" if order[0] < order[1] else "D_Q/fall"
    assert found.least_ratio == (worst, pytest.approx(1.4))
    assert not found.holds


@pytest.mark.parametrize("shares", [(0.0004, 0.002), (0.002, 0.0004)])
def test_worst_nominal_move_is_taken_in_either_order(shares):
    found = steps.proof(NOMINAL, moved(*shares), COUNTS, {"D_Q/rise": 200})
    worst = "D_Q/rise/delay" if shares[0] > shares[1] else "D_Q/rise/transition"
    assert found.worst_nominal == (worst, pytest.approx(0.002))
    assert not found.holds


def test_largest_delay_move_in_picoseconds():
    found = steps.proof(NOMINAL, moved(delay_share=-0.0001), COUNTS, {"D_Q/rise": 200})
    assert found.delay_move == pytest.approx(0.07 * PS)


def moments(std, mean):
    return {"D_Q/rise/delay": rtn.Moments(mean, std, 0.0, None, None, True)}


@pytest.mark.parametrize("std, holds", [(2.0198 * PS, True), (2.0202 * PS, False),
                                        (1.9802 * PS, True), (1.9798 * PS, False)])
def test_sigma_move_just_inside_and_past_one_percent(std, holds):
    found = steps.proof(NOMINAL, moved(), COUNTS, {"D_Q/rise": 200},
                        moments(2.0 * PS, 6.0 * PS), moments(std, 6.0 * PS))
    assert found.holds is holds
    assert found.unconverged == ([] if holds else ["D_Q/rise/delay"])


@pytest.mark.parametrize("mean, holds", [(6.0594 * PS, True), (6.0606 * PS, False),
                                         (5.9406 * PS, True), (5.9394 * PS, False)])
def test_mean_shift_move_just_inside_and_past_one_percent(mean, holds):
    found = steps.proof(NOMINAL, moved(), COUNTS, {"D_Q/rise": 200},
                        moments(2.0 * PS, 6.0 * PS), moments(2.0 * PS, mean))
    assert found.holds is holds


@pytest.mark.parametrize("mean, holds", [(0.0599 * PS, True), (0.0601 * PS, False),
                                         (0.0401 * PS, True), (0.0399 * PS, False)])
def test_mean_near_zero_takes_the_floor(mean, holds):
    # 1% of 0.05 ps is 0.5 fs, so the 0.01 ps floor sets the bound
    found = steps.proof(NOMINAL, moved(), COUNTS, {"D_Q/rise": 200},
                        moments(2.0 * PS, 0.05 * PS), moments(2.0 * PS, mean))
    assert found.holds is holds
    assert found.label_moves["D_Q/rise/delay"]["of_bound"] == pytest.approx(
        abs(mean - 0.05 * PS) / (0.01 * PS))


@pytest.mark.parametrize("pair", [(2.0 * PS, 2.03 * PS), (2.03 * PS, 2.0 * PS)])
def test_sigma_move_is_judged_on_the_coarser_step_in_either_order(pair):
    # 1% of the coarser step's sigma: 0.02 ps from 2.0 ps misses, 0.0203
    # ps from 2.03 ps misses as well, since both moves are 0.03 ps
    found = steps.proof(NOMINAL, moved(), COUNTS, {"D_Q/rise": 200},
                        moments(pair[0], 6.0 * PS), moments(pair[1], 6.0 * PS))
    move = found.label_moves["D_Q/rise/delay"]
    assert move["of_bound"] == pytest.approx(0.03 / (0.01 * pair[0] / PS))
    assert move["std"] == pytest.approx(pair[1] - pair[0])
    assert not found.holds


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "700"])
def test_garbled_figure_fails(bad):
    half = dict(moved(), **{"D_Q/rise/delay": bad})
    with pytest.raises(steps.StepError, match="D_Q/rise/delay at half the step is"):
        steps.proof(NOMINAL, half, COUNTS, {"D_Q/rise": 200})


def test_runs_that_measured_other_figures_fail():
    with pytest.raises(steps.StepError, match="the two runs measured other figures"):
        steps.proof(NOMINAL, {"D_Q/rise/delay": 700 * PS}, COUNTS, {"D_Q/rise": 200})


def test_no_point_after_a_ramp_fails():
    with pytest.raises(steps.StepError, match="no time point after the ramp of D_Q/rise"):
        steps.proof(NOMINAL, moved(), {"D_Q/rise": 0}, {"D_Q/rise": 10})


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

class Verdict:
    def __init__(self, holds):
        self.holds = holds


@pytest.mark.parametrize("first, holds_from, settled, ran", [
    (0, 0, 0, [0, 1]),
    (0, 1, 1, [0, 1, 2]),
    (0, 2, 2, [0, 1, 2, 3]),
    (0, 9, 2, [0, 1, 2, 3]),
    (1, 9, 3, [1, 2, 3, 4]),
])
def test_ladder_halves_at_most_twice_more(first, holds_from, settled, ran):
    runs = []

    def run_at(halvings):
        runs.append(halvings)
        return halvings

    found, rungs, kept = steps.ladder(run_at, lambda coarse, fine: Verdict(coarse >= holds_from),
                                      first)
    assert found == settled
    assert runs == ran and sorted(kept) == ran
    assert [rung for rung, _ in rungs] == list(range(first, settled + 1))


def test_nominal_point_that_misses_runs_at_half_the_step(monkeypatch, tmp_path):
    from fanos import corners, netlist, tables

    cell = cells.load("inverter", ROOT / "tests" / "cases" / "cells")
    table = corners.load(ROOT / "corners.toml")
    subckt = netlist.read_subckt(ROOT / "tests" / "fixtures" / "netlist" /
                                 "sky130_fd_sc_hd__inv_1.spice", "sky130_fd_sc_hd__inv_1")
    task = tables.PointTask(cell, table.get("hot125"), table.thresholds(), 0, 6, Path("n.sp"),
                            subckt, tmp_path / "point.json", inputs="inputs")

    def measure_nominal(folder, shifted):
        delay = 400 * PS * (1 + 0.004 * 4.0 ** -shifted.halvings)
        result = {"key": shifted.key, "halvings": shifted.halvings,
                  "tmax": 8 * PS * shifted.step_scale, "core_seconds": 1.0,
                  "edges": {"A_Y/fall": {"delay": delay, "transition": 90 * PS}}}
        return result, {"A_Y/fall": 100 * 2 ** shifted.halvings}

    monkeypatch.setattr(tables, "measure_nominal", measure_nominal)
    result = tables.proven_nominal_point(tmp_path / "run", task)
    assert result["halvings"] == 1
    assert [rung["holds"] for rung in result["proof"]] == [False, True]
    assert result["key"] == tables.nominal_key(task, 1) != tables.nominal_key(task, 0)
    assert tables.proven(task.output, result["key"])
    assert steps.entry(result)["of_bound"] is None
    bounds, header, row = report.step_lines({"0_6": steps.entry(result)}, labels=False)[2:5]
    assert "sigma" not in bounds
    assert "sigma" not in header and row.endswith("holds") and row.startswith("0_6")
