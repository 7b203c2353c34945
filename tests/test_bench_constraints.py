# ----------------------------------------------------------------------------
# test_bench_constraints.py    constraint report and edge coupling benches
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import constraint_report  # noqa: E402
import edge_coupling      # noqa: E402
import setup_sigma        # noqa: E402

from fanos import cells, constraints, corners  # noqa: E402

PS = 1e-12


@pytest.fixture(scope="module")
def hot125():
    return corners.load(ROOT / "corners.toml").get("hot125")


# ----------------------------------------------------------------------------
# Edge coupling
# ----------------------------------------------------------------------------

STORED = {"bisection": {"rise": 100 * PS, "fall": 200 * PS},
          "passing":   {"rise": "high", "fall": "low"},
          "reference": {"rise": 5e-10, "fall": 4e-10}}


class FakeEvaluator:
    """Verdicts of a boundary at each stored value, with the fall edge
    taking the rise edge's verdict where coupled."""

    placed = []

    def __init__(self, folder, setting, reference, coupled=False):
        self.coupled = coupled

    def __call__(self, trials):
        FakeEvaluator.placed.append(trials)
        rise = [trial["rise"] >= 100 * PS for trial in trials]
        fall = rise if self.coupled else [trial["fall"] <= 200 * PS for trial in trials]
        return {"rise": rise, "fall": fall}


@pytest.mark.parametrize("coupled", [False, True])
def test_edges_that_follow_each_other_are_told_apart(monkeypatch, tmp_path, coupled):
    monkeypatch.setattr(edge_coupling.constraints, "Evaluator",
                        lambda folder, setting, reference: FakeEvaluator(folder, setting,
                                                                         reference, coupled))
    FakeEvaluator.placed = []
    found, holds = edge_coupling.verdicts(tmp_path, None, STORED)
    assert holds is not coupled
    assert found["rise"] == [True, False, True, False]
    (trials,) = FakeEvaluator.placed
    assert [trial["rise"] / PS for trial in trials] == pytest.approx([100.2, 99.8, 100.2, 99.8])
    assert [trial["fall"] / PS for trial in trials] == pytest.approx([199.8, 200.2, 200.2, 199.8])


def test_missing_stored_point_fails_in_one_line(tmp_path, hot125):
    cell = cells.load("sky130_fd_sc_hd__dlxtn_1")
    with pytest.raises(SystemExit) as error:
        edge_coupling.stored_point(tmp_path, hot125, cell, cell.constraint("D_hold"), 0, 0)
    assert "not found; run fanos lib --corner hot125 --prove" in str(error.value)
    assert "\n" not in str(error.value)


# ----------------------------------------------------------------------------
# Constraint report
# ----------------------------------------------------------------------------

def test_kit_rows_are_read_by_cell_type_table_and_point(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "reference.cold40.csv").write_text(
        "cell,timing_type,table,index,own_ps,kit_ps\n"
        "sky130_fd_sc_hd__dfrtp_1,removal_rising,rise_constraint,2 2,4009.9,4389.2\n"
        "sky130_fd_sc_hd__dfrtp_1,combinational,cell_rise,0 0,10,11\n")
    found = constraint_report.kit_rows(tmp_path, "cold40")
    assert found == {("sky130_fd_sc_hd__dfrtp_1", "removal_rising", "rise_constraint", "2 2"):
                     (4009.9, 4389.2)}
    assert constraint_report.kit_rows(tmp_path, "hot125") is None


def test_report_names_a_cell_left_out_and_a_corner_without_kit_tables(tmp_path, monkeypatch):
    build = tmp_path / "build"
    for constraint in cells.load("sky130_fd_sc_hd__dlxtn_1").constraints:
        folder = build / "constraints" / "hot100" / "sky130_fd_sc_hd__dlxtn_1" / constraint.name
        folder.mkdir(parents=True)
        for row in range(3):
            for column in range(3):
                point = {"bisection": {"rise": (100 + row) * PS, "fall": (200 + column) * PS},
                         "grid": {"rise": (100.25 + row) * PS, "fall": (199.75 + column) * PS},
                         "grid_error": {"rise": 0.25 * PS, "fall": -0.25 * PS},
                         "grid_step": {"rise": 0.5 * PS, "fall": 0.5 * PS}}
                (folder / f"{row}_{column}.json").write_text(json.dumps(point))
    monkeypatch.chdir(ROOT)
    output = tmp_path / "constraints.txt"
    constraint_report.main(["--build", str(build), "--signoff", str(tmp_path / "none"),
                            "--cells", "sets/library.txt", "--corners", "hot100",
                            "-o", str(output)])
    text = output.read_text()
    assert text.count("signoff holds no reference table at hot100") == 1
    assert "sky130_fd_sc_hd__dfrtp_1 is left out at hot100: own kit-table median" in text
    assert "(3,3)    rise      102.00" in text
    assert "The largest grid error is 0.250 ps at a local step of 0.50 ps" in text

    with pytest.raises(SystemExit, match="dlxtn_1/D_setup/0_0.json not found"):
        constraint_report.main(["--build", str(build), "--signoff", str(tmp_path / "none"),
                                "--cells", "sets/library.txt", "--corners", "cold40",
                                "-o", str(output)])


# ----------------------------------------------------------------------------
# Setup sigma
# ----------------------------------------------------------------------------

class Transistor:
    def __init__(self, name, kind, width_m):
        self.name, self.kind, self.width_m = name, kind, width_m


def sigma_task(tmp_path, criterion="push_out"):
    subckt = type("Subckt", (), {"transistors": [Transistor("X1", "n", 0.42e-6),
                                                 Transistor("X2", "p", 0.42e-6)]})()
    constraint = type("Constraint", (), {"criterion": criterion})()
    setting = type("Setting", (), {"subckt": subckt, "constraint": constraint})()
    stored = {"bisection": {"rise": 100 * PS}, "passing": {"rise": "high"}}
    return setup_sigma.Task(setting, stored, 0, 1, tmp_path / "point.json")


def test_point_the_implicit_form_cannot_read_is_listed_and_not_stored(tmp_path, monkeypatch):
    def refuse(folder, setting, boundary, passing):
        raise constraints.ConstraintError("D_setup rise: instance 12 has no rise output edge")

    monkeypatch.setattr(setup_sigma.constraints, "implicit_sensitivities", refuse)
    task = sigma_task(tmp_path)
    found = setup_sigma.point(tmp_path / "run", task)
    assert found["error"] == "D_setup rise: instance 12 has no rise output edge"
    assert not task.output.exists()


def test_point_moments_follow_k_and_are_stored(tmp_path, monkeypatch):
    def implicit(folder, setting, boundary, passing):
        return {"k": {"rise": [2e-10, 0.0]}, "transistors": ["X1", "X2"],
                "boundary": boundary, "core_seconds": 1.0}

    monkeypatch.setattr(setup_sigma.constraints, "implicit_sensitivities", implicit)
    task = sigma_task(tmp_path)
    found = setup_sigma.point(tmp_path / "run", task)

    # By hand: an nMOS of 0.42 um shifts by 10.3 mV in the mean with a
    # standard deviation of 5.6 mV, times 0.2 ps a millivolt
    assert found["moments"]["rise"]["mean"] / PS == pytest.approx(2.06, rel=0.01)
    assert found["moments"]["rise"]["std"] / PS == pytest.approx(1.12, rel=0.01)
    assert json.loads(task.output.read_text())["row"] == 0

    # A stored point is read back, not run again
    monkeypatch.setattr(setup_sigma.constraints, "implicit_sensitivities", None)
    assert setup_sigma.point(tmp_path / "run", task)["moments"] == found["moments"]


def test_glitch_point_takes_the_search_a_transistor(tmp_path, monkeypatch):
    def glitch(folder, setting, boundary):
        return {"k": {"rise": [0.0, -2e-10]}, "transistors": ["X1", "X2"],
                "boundary": boundary, "core_seconds": 1.0}

    monkeypatch.setattr(setup_sigma.constraints, "implicit_sensitivities", None)
    monkeypatch.setattr(setup_sigma.constraints, "glitch_sensitivities", glitch)
    found = setup_sigma.point(tmp_path / "run", sigma_task(tmp_path, "glitch"))

    # By hand: a pMOS of 0.42 um has s = 0.75 (420 / 120)^-0.41 = 0.449 and
    # a mean shift of exp(1.1 + 0.449^2 / 2) = 3.32 mV, times -0.2 ps a
    # millivolt
    assert found["moments"]["rise"]["mean"] / PS == pytest.approx(-0.664, rel=0.01)
