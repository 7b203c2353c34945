# ----------------------------------------------------------------------------
# test_mc_report.py    bootstrap interval, paired sigma and Monte Carlo report
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from fanos import cli, corners, mc, report
from fanos.mc import MonteCarloError

INV    = "sky130_fd_sc_hd__inv_1"
PS     = 1e-12
TABLE  = "samples.csv"

# Delays in ps and shifts in mV. With k of 100 and 50 ps/V on fall, the
# linear prediction is 1, 3 and 2 ps, a sigma (ddof 1) of exactly 1 ps;
# with 0 and 200 ps/V on rise it is 0, 4 and 4 ps, a sigma of 4 / sqrt(3).
NOMINAL = {"A_Y/fall/delay": 176.0, "A_Y/rise/delay": 263.0}
SAMPLES = [({"A_Y/fall/delay": 177.5,  "A_Y/rise/delay": 263.0}, [10.0,  0.0]),
           ({"A_Y/fall/delay": 179.0,  "A_Y/rise/delay": 267.5}, [20.0, 20.0]),
           ({"A_Y/fall/delay": 178.25, "A_Y/rise/delay": 266.5}, [10.0, 20.0])]
K = {"transistors": ["X0", "X1"],
     "k": {"A_Y/fall/delay": [100 * PS, 50 * PS], "A_Y/rise/delay": [0.0, 200 * PS],
           "A_Y/fall/transition": [1 * PS, 1 * PS]}}
REFERENCE = {"A_Y/fall/delay": {"mean": 2.0 * PS, "std": 1.0 * PS},
             "A_Y/rise/delay": {"mean": 2.6 * PS, "std": 2.0 * PS}}


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


def table_text():
    nominal = {"sample": -1, "figures": {label: value * PS for label, value in NOMINAL.items()}}
    rows = [{"sample": number, "figures": {label: value * PS for label, value in figures.items()}}
            for number, (figures, _) in enumerate(SAMPLES)]
    draws = np.array([shifts for _, shifts in SAMPLES]) * 1e-3
    return mc.table_text("fanos mc test case; seed 11; hot125; shifts in volts", nominal, rows,
                         draws, ["X0", "X1"])


def compared(reference_k=K):
    text = table_text()
    labels, nominal, samples = mc.parse_table(text, TABLE)
    names, shifts = mc.parse_shifts(text, TABLE)
    predicted = mc.linear_shifts(labels, names, shifts, reference_k, TABLE, "summary.json")
    return predicted, mc.compare(labels, nominal, samples, REFERENCE, predicted)


# ----------------------------------------------------------------------------
# Paired linear sigma
# ----------------------------------------------------------------------------

def test_paired_sigma_against_a_hand_calculation():
    predicted, rows = compared()
    assert np.allclose(predicted, np.array([[1.0, 0.0], [3.0, 4.0], [2.0, 4.0]]) * PS,
                       rtol=1e-9, atol=0.0)
    assert rows["A_Y/fall/delay"]["paired_sigma"] == pytest.approx(1.0 * PS, rel=1e-9)
    assert rows["A_Y/rise/delay"]["paired_sigma"] == pytest.approx(4 / math.sqrt(3) * PS,
                                                                   rel=1e-9)

    # The gate still compares the exact linear sigma with the sample sigma
    fall = rows["A_Y/fall/delay"]
    assert fall["mc_sigma"] == pytest.approx(0.75 * PS, rel=1e-6)
    assert fall["linear_sigma"] == 1.0 * PS
    assert fall["error"] == pytest.approx(1 / 3, rel=1e-6)
    assert fall["holds"]


@pytest.mark.parametrize("transistors, message", [
    (["X0"],              "samples.csv lists 2 transistors against 1 in summary.json"),
    (["X0", "X1", "X2"],  "samples.csv lists 2 transistors against 3 in summary.json"),
    (["X1", "X0"],        "samples.csv lists X0 as transistor 1 where summary.json lists X1"),
    (["X0", "X9"],        "samples.csv lists X1 as transistor 2 where summary.json lists X9"),
    (None,                "summary.json lists no transistors under reference_k"),
])
def test_k_of_other_transistors_fails(transistors, message):
    reference_k = dict(K, transistors=transistors)
    with pytest.raises(MonteCarloError) as error:
        compared(reference_k=reference_k)
    assert one_line(error) == message


@pytest.mark.parametrize("k, message", [
    ({"A_Y/fall/delay": [1e-10, 5e-11]},
     "summary.json holds no k of A_Y/rise/delay under reference_k"),
    (dict(K["k"], **{"A_Y/rise/delay": [2e-10]}),
     "summary.json: k of A_Y/rise/delay is not 2 finite numbers"),
    (dict(K["k"], **{"A_Y/rise/delay": [0.0, "2e-10"]}),
     "summary.json: k of A_Y/rise/delay is not 2 finite numbers"),
    (dict(K["k"], **{"A_Y/fall/delay": [float("nan"), 5e-11]}),
     "summary.json: k of A_Y/fall/delay is not 2 finite numbers"),
])
def test_missing_or_garbled_k_fails(k, message):
    with pytest.raises(MonteCarloError) as error:
        compared(reference_k=dict(K, k=k))
    assert one_line(error) == message


def test_prediction_of_another_shape_fails():
    labels, nominal, samples = mc.parse_table(table_text(), TABLE)
    with pytest.raises(MonteCarloError) as error:
        mc.compare(labels, nominal, samples, REFERENCE, np.zeros((3, 1)))
    assert one_line(error) == "a linear prediction of shape (3, 1) against samples of shape (3, 2)"


# ----------------------------------------------------------------------------
# Bootstrap interval of the sample sigma
# ----------------------------------------------------------------------------

# Lognormal shifts with the log-space sigma of the shift model, and the
# same set with one draw 4.6 log-space sigmas out, as at seed 20261221
LOG_SIGMA = 0.53


def lognormal(count=200):
    return np.exp(np.random.default_rng(5).normal(0.0, LOG_SIGMA, count)) * PS


def test_interval_holds_the_sample_sigma_and_repeats():
    shifts = lognormal()
    low, high = mc.bootstrap_interval(shifts)
    assert low < np.std(shifts, ddof=1) < high
    assert mc.bootstrap_interval(shifts) == (low, high)


def test_tail_sample_widens_the_interval():
    shifts = lognormal()
    tail = np.append(shifts[:-1], math.exp(4.6 * LOG_SIGMA) * PS)
    low, high = mc.bootstrap_interval(shifts)
    tail_low, tail_high = mc.bootstrap_interval(tail)
    sigma = np.std(tail, ddof=1)
    assert tail_low < sigma < tail_high
    assert tail_high - tail_low > 3 * (high - low)


def test_interval_of_equal_shifts_is_zero():
    assert mc.bootstrap_interval(np.full(20, 3.0 * PS)) == pytest.approx((0.0, 0.0), abs=1e-24)


# ----------------------------------------------------------------------------
# Shift columns of the per-sample table
# ----------------------------------------------------------------------------

def test_shift_columns_read_in_volts():
    names, shifts = mc.parse_shifts(table_text(), TABLE)
    assert names == ["X0", "X1"]
    assert np.allclose(shifts, [[0.010, 0.0], [0.020, 0.020], [0.010, 0.020]], rtol=1e-9,
                       atol=0.0)


def garbled(line, old, new):
    lines = table_text().splitlines()
    assert old in lines[line - 1]
    lines[line - 1] = lines[line - 1].replace(old, new)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("line, old, new, message", [
    (5, ",2.000000e-02,0",  ",0",          "samples.csv:5: 5 fields against 6 columns"),
    (2, ",shift_X1",        "",            "samples.csv:3: 6 fields against 5 columns"),
    (5, "2.000000e-02,0",   "2.0e-02,x,0", "samples.csv:5: 7 fields against 6 columns"),
    (5, "2.000000e-02,0",   "twenty,0",    "samples.csv:5: shift_X1 holds 'twenty', not a "
                                           "finite shift"),
    (6, "2.000000e-02,0",   ",0",          "samples.csv:6: shift_X1 holds '', not a finite "
                                           "shift"),
    (4, "0.000000e+00,0",   "nan,0",       "samples.csv:4: shift_X1 holds 'nan', not a finite "
                                           "shift"),
    (2, "shift_X0,shift_X1", "X0,X1",      "samples.csv: no shift column"),
])
def test_garbled_shift_columns_fail(line, old, new, message):
    with pytest.raises(MonteCarloError) as error:
        mc.parse_shifts(garbled(line, old, new), TABLE)
    assert one_line(error) == message


# ----------------------------------------------------------------------------
# Printed report and verdict rows
# ----------------------------------------------------------------------------

def test_report_prints_the_interval_and_the_paired_sigma_in_columns():
    _, rows = compared()
    corner = type("Corner", (), {"note": "hot125"})()
    lines = report.mc_report("inv", corner, "fanos mc", rows, mc.Reruns(), 3, 11)
    header = next(line for line in lines if line.startswith("arc/edge/quantity"))
    fall = next(line for line in lines if line.startswith("A_Y/fall/delay"))
    assert header.split() == ["arc/edge/quantity", "MC", "mean", "MC", "sigma", "5%", "95%",
                              "paired", "lin", "mean", "lin", "sigma", "error", "verdict",
                              "(20%", "or", "1", "ps)"]

    row = rows["A_Y/fall/delay"]
    figures = [row[key] * 1e12 for key in ("mc_mean", "mc_sigma", "mc_sigma_low",
                                           "mc_sigma_high", "paired_sigma", "linear_mean",
                                           "linear_sigma")]
    assert fall.split() == (["A_Y/fall/delay"] + [f"{value:.3f}" for value in figures]
                            + ["33.3%", "holds"])
    for column in ("95%", "paired", "sigma", "error"):
        end = header.rindex(column) + len(column)
        assert fall[end - 1] != " " and (end == len(fall) or fall[end] == " ")
    assert row["mc_sigma_low"] <= row["mc_sigma"] <= row["mc_sigma_high"]
    assert "(resampling seed 1)." in " ".join(lines)


# ----------------------------------------------------------------------------
# Sensitivity summary read by fanos mc
# ----------------------------------------------------------------------------

@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build" / "sens" / "hot125" / INV
    folder.mkdir(parents=True)
    named = tmp_path / "set.txt"
    named.write_text(f"{INV}\n")
    return tmp_path / "build", folder / "summary.json", named


def run_mc(capsys, build, named):
    status = cli.main(["mc", "--corner", "hot125", "--samples", "2", "--cells", str(named),
                       "--build", str(build)])
    return status, capsys.readouterr().err


@pytest.mark.parametrize("content, message", [
    (b'{"reference": {"A_Y/fall/delay": {"me',
     "Unterminated string starting at: line 1 column 35 (char 34)"),
    (b'',                        "Expecting value: line 1 column 1 (char 0)"),
    (b'\xff\xfe{}',              "'utf-8' codec can't decode byte 0xff in position 0"),
    (b'[1, 2, 3]',               "holds no reference and reference_k tables"),
    (b'{"reference": {}}',       "holds no reference and reference_k tables"),
])
def test_garbled_summary_names_its_file_and_runs_nothing(capsys, build, content, message):
    root, summary, named = build
    summary.write_bytes(content)
    status, error = run_mc(capsys, root, named)
    assert status == 1
    assert error.count("\n") == 1
    assert error.startswith(f"fanos: {summary}")
    assert message in error
    assert not (root / "mc" / "hot125").exists()


def test_summary_of_other_transistors_runs_nothing(capsys, build):
    root, summary, named = build
    summary.write_text(json.dumps({"reference": {}, "reference_k": {"transistors": ["X1", "X0"],
                                                                    "k": {}}}))
    status, error = run_mc(capsys, root, named)
    assert status == 1
    assert error == (f"fanos: the netlist of {INV} lists X0 as transistor 1 where {summary} "
                     f"lists X1\n")
    assert not (root / "mc" / "hot125").exists()


def test_missing_summary_names_its_file():
    corner = corners.load("corners.toml").get("hot125")
    with pytest.raises(MonteCarloError) as error:
        report.read_summary(Path("nokit") / "summary.json", corner)
    assert one_line(error) == ("nokit/summary.json not found: run fanos sens --corner hot125 "
                               "first")
