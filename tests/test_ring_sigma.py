# ----------------------------------------------------------------------------
# test_ring_sigma.py    method 3 over the Monte Carlo samples
# ----------------------------------------------------------------------------

import argparse
import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from fanos import cli, corners, mc, netlist, report, ring, rtn, sens, transient
from fanos.measure import MeasureError
from fanos.ring import RingError

ROOT  = Path(__file__).resolve().parents[1]
LATCH = "sky130_fd_sc_hd__dlxtn_1"
FLOP  = "sky130_fd_sc_hd__dfrtp_1"
INV   = "sky130_fd_sc_hd__inv_1"
ARC   = "D_Q"
PS    = 1e-12
SEED  = 11

# k in ps/mV, which is 1e-9 s/V
K_UNIT = 1e-9


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


@pytest.fixture(scope="module")
def table():
    return corners.load(ROOT / "corners.toml")


@pytest.fixture(scope="module")
def latch_ring(table, tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_models")
    run = ring.setup(LATCH, table.get("hot125"), 5, folder=folder)
    return replace(run, ramps={"rise": 61 * PS, "fall": 43 * PS})


@pytest.fixture(scope="module")
def flop_ring(table, tmp_path_factory):
    folder = tmp_path_factory.mktemp("flop_models")
    return ring.setup(FLOP, table.get("hot125"), 11, folder=folder)


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def shared_names(run):
    names = [f"{{ring}}_{stage}" for stage in range(run.stages)]
    if run.path.toggle:
        names.append("{ring}_pulse")
    return names


def test_cell_takes_the_monte_carlo_draws(latch_ring):
    cell = latch_ring.parts[LATCH]
    expected = rtn.draw_shifts([t.kind for t in cell.transistors],
                               [t.width_m for t in cell.transistors], SEED, 3)
    found = ring.sample_shifts(latch_ring, SEED, 3)
    assert len(found) == 3
    for sample, shifts in enumerate(found):
        assert shifts["with_c"] == dict(zip([t.name for t in cell.transistors],
                                            expected[sample].tolist()))


def test_shared_stages_carry_one_draw_in_both_rings(latch_ring):
    shifts = ring.sample_shifts(latch_ring, SEED, 2)[1]
    patterns = shared_names(latch_ring)
    assert sorted(shifts) == sorted([p.format(ring=r) for p in patterns for r in ring.RINGS]
                                    + ["with_c"])
    for pattern in patterns:
        assert shifts[pattern.format(ring="with")] == shifts[pattern.format(ring="without")]
        assert sorted(shifts[pattern.format(ring="with")]) == ["X0", "X1"]
    assert shifts["with_0"] != shifts["with_1"]


def test_deck_gives_a_shared_stage_the_same_shifts_in_both_rings(latch_ring):
    run = latch_ring
    shifts = ring.sample_shifts(run, SEED, 1)[0]
    text = ring.ring_deck(run, ring.plan(run, ring.SAMPLE_PERIODS), "sample.raw", shifts)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    shifted = transient.shifted_name(run.parts[INV])
    for stage in range(run.stages):
        with_stage = lines[f"Xwith_{stage}"].split(shifted)
        without_stage = lines[f"Xwithout_{stage}"].split(shifted)
        assert len(with_stage) == 2 and with_stage[1].split()
        assert with_stage[1] == without_stage[1], stage


def test_sample_does_not_depend_on_the_sample_count(latch_ring):
    assert ring.sample_shifts(latch_ring, SEED, 3)[2] == ring.sample_shifts(latch_ring, SEED, 7)[2]


def test_other_seed_gives_other_shifts(latch_ring):
    first = ring.sample_shifts(latch_ring, SEED, 1)[0]
    other = ring.sample_shifts(latch_ring, SEED + 1, 1)[0]
    assert sorted(first) == sorted(other)
    for name in first:
        assert first[name] != other[name], name


def test_stage_shifts_are_positive_and_follow_the_shift_model(latch_ring):
    draws = ring.sample_shifts(latch_ring, SEED, 40)
    values = [value for shifts in draws for stage in shifts.values() for value in stage.values()]
    assert all(math.isfinite(value) and value > 0.0 for value in values)

    # The inverter's nMOS X0 is 0.65 um wide, so ln(dV / 1 mV) has mean 2.2
    # and sigma 0.76 * (650 / 120)^-0.32.
    width = next(t.width_m for t in latch_ring.parts[INV].transistors if t.name == "X0")
    logs = np.log([shifts[f"with_{stage}"]["X0"] / 1e-3
                   for shifts in draws for stage in range(latch_ring.stages)])
    assert logs.size == 200
    assert np.mean(logs) == pytest.approx(2.2, abs=0.1)
    assert np.std(logs, ddof=1) == pytest.approx(0.76 * (width / 120e-9) ** -0.32, rel=0.15)


def test_toggle_loop_shares_the_pulse_stage_and_keeps_the_feedback(flop_ring):
    draws = ring.sample_shifts(flop_ring, SEED, 2)
    for shifts in draws:
        assert shifts["with_pulse"] == shifts["without_pulse"]
        assert sorted(shifts["with_pulse"]) == sorted(
            t.name for t in flop_ring.parts[ring.PULSER].transistors)
        assert "with_feedback" in shifts and "without_feedback" not in shifts
        assert sorted(shifts["with_feedback"]) == ["X0", "X1"]
        assert "without_c" not in shifts
        for stage in range(flop_ring.stages):
            assert shifts[f"with_{stage}"] == shifts[f"without_{stage}"]
    assert draws[0]["with_pulse"] != draws[1]["with_pulse"]
    assert draws[0]["with_feedback"] != draws[1]["with_feedback"]


# ----------------------------------------------------------------------------
# Equation 3 by hand
# ----------------------------------------------------------------------------

def record(sample, period_with, period_without, added=0.0):
    return {"sample": sample, "periods": {"with": period_with, "without": period_without},
            "added": added}


def test_sample_stage_shifts_by_hand():
    # Sample 0 moves the ring with the stage by 5.3 ps and the ring without
    # it by 1.9 ps; sample 1 moves the ring without it further, by 4.1 ps
    # against 0.8 ps.
    nominal = record(-1, 4456.2 * PS, 3500.0 * PS)
    rows = [record(0, 4461.5 * PS, 3501.9 * PS), record(1, 4457.0 * PS, 3504.1 * PS)]
    shifts = ring.sample_stage_shifts(nominal, rows)
    assert shifts == pytest.approx([3.4 * PS, -3.3 * PS], abs=1e-6 * PS)


def test_sample_stage_shift_takes_each_runs_element_out():
    # The ring without the cell moves by 7.3 ps, of which its buffer
    # element's own delay takes 0.7 ps, so the stage shifts by 17.7 less
    # 6.6 ps.
    nominal = record(-1, 1558.0 * PS, 682.7 * PS, 93.0 * PS)
    rows = [record(0, 1575.7 * PS, 690.0 * PS, 93.7 * PS)]
    assert ring.sample_stage_shifts(nominal, rows) == pytest.approx([11.1 * PS], abs=1e-6 * PS)


@pytest.mark.parametrize("nominal, row", [
    ((4456.2 * PS, 0.0),         (4461.5 * PS, 3501.9 * PS)),
    ((4456.2 * PS, 3500.0 * PS), (np.nan, 3501.9 * PS)),
    ((np.nan, 3500.0 * PS),      (4461.5 * PS, 3501.9 * PS)),
    ((4456.2 * PS, 3500.0 * PS), (4461.5 * PS, 0.0)),
])
def test_sample_stage_shift_of_a_garbled_record_fails(nominal, row):
    with pytest.raises(MeasureError, match="give no stage shift") as error:
        ring.sample_stage_shifts(record(-1, *nominal),
                                 [record(0, 4460.0 * PS, 3501.0 * PS), record(1, *row)])
    one_line(error)


# ----------------------------------------------------------------------------
# Method 1 on the path pair, by hand
# ----------------------------------------------------------------------------

def device(name, kind, width):
    return netlist.Transistor(name, kind, f"sky130_fd_pr__{kind}fet_01v8", width, 0.15e-6,
                              "d", "g", "s", "b")


DEVICES = [device("X0", "n", 0.42e-6), device("X1", "p", 0.64e-6), device("X2", "n", 0.65e-6)]
RISE_K  = [0.10, 0.02, 0.05]
FALL_K  = [0.03, 0.07, 0.01]


def summary_of(transistors, k):
    return {"reference_k": {"transistors": transistors,
                            "k": {label: [value * K_UNIT for value in values]
                                  for label, values in k.items()}}}


def hand_moments(k, transistors):
    """Mean and sigma of sum(k_i dV_i), with the lognormal moments of
    each shift written out from the specification's parameters."""
    mean, variance = 0.0, 0.0
    for value, transistor in zip(k, transistors):
        mu = {"n": 2.2, "p": 1.1}[transistor.kind]
        s = {"n": 0.76, "p": 0.75}[transistor.kind] * (transistor.width_m / 120e-9) ** {
            "n": -0.32, "p": -0.41}[transistor.kind]
        shift_mean = 1e-3 * math.exp(mu + s * s / 2)
        mean += value * shift_mean
        variance += value ** 2 * shift_mean ** 2 * (math.exp(s * s) - 1)
    return mean, math.sqrt(variance)


def test_hand_moments_give_the_specification_example():
    mean, std = hand_moments([1.0], [DEVICES[0]])
    assert mean == pytest.approx(10.3e-3, abs=0.05e-3)
    assert std == pytest.approx(5.6e-3, abs=0.05e-3)


@pytest.mark.parametrize("rise, fall", [(RISE_K, FALL_K), (FALL_K, RISE_K)])
def test_linear_pair_sums_the_edges_by_hand(rise, fall):
    summary = summary_of(["X0", "X1", "X2"], {f"{ARC}/rise/delay": rise,
                                              f"{ARC}/fall/delay": fall,
                                              f"{ARC}/rise/transition": [5.0, 5.0, 5.0]})
    mean, sigma = ring.linear_pair(summary, DEVICES, ARC)

    summed = [a * K_UNIT + b * K_UNIT for a, b in zip(rise, fall)]
    expected = sens.moments(summed, DEVICES)
    assert (mean, sigma) == (expected.mean, expected.std)
    hand_mean, hand_sigma = hand_moments(summed, DEVICES)
    assert mean == pytest.approx(hand_mean, rel=1e-9)
    assert sigma == pytest.approx(hand_sigma, rel=1e-9)

    # k of 0.13, 0.09 and 0.06 ps/mV on shifts of sigma 5.59, 1.26 and 4.62 mV
    assert mean == pytest.approx(2.223 * PS, abs=0.001 * PS)
    assert sigma == pytest.approx(0.786 * PS, abs=0.001 * PS)


@pytest.mark.parametrize("transistors", [["X0", "X2", "X1"], ["X0", "X1"],
                                         ["X0", "X1", "X2", "X3"]])
def test_linear_pair_of_other_transistors_fails(transistors):
    summary = summary_of(transistors, {f"{ARC}/rise/delay": RISE_K, f"{ARC}/fall/delay": FALL_K})
    with pytest.raises(RingError) as error:
        ring.linear_pair(summary, DEVICES, ARC)
    assert one_line(error) == "the sensitivity summary lists other transistors than the netlist"


def test_linear_pair_without_reference_k_fails():
    with pytest.raises(RingError, match="lists other transistors"):
        ring.linear_pair({}, DEVICES, ARC)


@pytest.mark.parametrize("missing", ["fall", "rise"])
def test_linear_pair_without_an_edge_fails(missing):
    k = {f"{ARC}/rise/delay": RISE_K, f"{ARC}/fall/delay": FALL_K}
    del k[f"{ARC}/{missing}/delay"]
    with pytest.raises(RingError) as error:
        ring.linear_pair(summary_of(["X0", "X1", "X2"], k), DEVICES, ARC)
    assert one_line(error) == f"the sensitivity summary holds no k of {ARC}/{missing}/delay"


# ----------------------------------------------------------------------------
# Method 2 on the path pair, by hand
# ----------------------------------------------------------------------------

# Rise and fall delays in ps. The pairs move by 3, 5 and 1 ps over the
# nominal 700 ps, so the mean shift is 3 ps and the sigma (ddof 1) 2 ps.
TABLE_ROWS = [
    ("nominal", 300.0,  400.0,  90.0),
    ("0",       301.0,  402.0,  91.0),
    ("1",       304.5,  400.5,  93.0),
    ("2",       300.25, 400.75, 88.0),
]


def table_text(rows=TABLE_ROWS, seed=SEED, columns=("fall", "rise")):
    labels = [f"{ARC}/{edge}/delay" for edge in columns] + [f"{ARC}/rise/transition"]
    lines = [f"# fanos mc test case; seed {seed}; hot125; shifts in volts",
             ",".join(["sample"] + labels + ["shift_X0", "retried"])]
    for name, rise, fall, transition in rows:
        values = {"rise": rise, "fall": fall}
        figures = [values[edge] * PS for edge in columns] + [transition * PS]
        shift = "0" if name == "nominal" else "9.1e-03"
        lines.append(",".join([name] + [f"{value:.6e}" for value in figures] + [shift, "0"]))
    return "\n".join(lines) + "\n"


def test_monte_carlo_pair_by_hand():
    labels, nominal, samples = mc.parse_table(table_text(), "hand.csv")
    mean, sigma, count = ring.monte_carlo_pair(labels, nominal, samples, ARC)
    assert count == 3
    assert mean == pytest.approx(3.0 * PS, abs=1e-6 * PS)
    assert sigma == pytest.approx(2.0 * PS, abs=1e-6 * PS)

    pairs = np.array([rise + fall for _, rise, fall, _ in TABLE_ROWS]) * PS
    shifts = pairs[1:] - pairs[0]
    assert mean == pytest.approx(np.mean(shifts), rel=1e-9)
    assert sigma == pytest.approx(np.std(shifts, ddof=1), rel=1e-9)


@pytest.mark.parametrize("columns", [("rise",), ("fall",)])
def test_monte_carlo_pair_without_an_edge_fails(columns):
    labels, nominal, samples = mc.parse_table(table_text(columns=columns), "hand.csv")
    with pytest.raises(RingError) as error:
        ring.monte_carlo_pair(labels, nominal, samples, ARC)
    assert one_line(error) == f"the Monte Carlo table holds no delay of both edges of {ARC}"


# ----------------------------------------------------------------------------
# Methods 1 and 2 read for the ring
# ----------------------------------------------------------------------------

def arguments(build, seed=SEED, samples=3):
    return argparse.Namespace(build=str(build), seed=seed, samples=samples)


def paths(build, run):
    corner = run.corner
    return (sens.folder_of(Path(build) / "sens", corner, run.cell) / "summary.json",
            mc.folder_of(Path(build) / "mc", corner, run.cell) / "samples.csv")


def write_inputs(build, run, summary=True, samples_table=True, seed=SEED):
    summary_path, table_path = paths(build, run)
    names = [t.name for t in run.parts[LATCH].transistors]
    if summary:
        k = {f"{ARC}/rise/delay": [0.01 * K_UNIT] * len(names),
             f"{ARC}/fall/delay": [0.02 * K_UNIT] * len(names)}
        summary_path.parent.mkdir(parents=True, exist_ok=True)
        summary_path.write_text(json.dumps({"reference_k": {"transistors": names, "k": k}}))
    if samples_table:
        table_path.parent.mkdir(parents=True, exist_ok=True)
        table_path.write_text(table_text(seed=seed))
    return summary_path, table_path


def test_method_pairs_read_both_methods(latch_ring, tmp_path):
    summary_path, _ = write_inputs(tmp_path, latch_ring)
    arc, linear, carlo, pair = report.method_pairs(arguments(tmp_path), latch_ring,
                                                   latch_ring.corner)
    assert arc == ARC
    assert linear == ring.linear_pair(json.loads(summary_path.read_text()),
                                      latch_ring.parts[LATCH].transistors, ARC)
    assert carlo == pytest.approx((3.0 * PS, 2.0 * PS, 3), rel=1e-9)
    assert pair == pytest.approx(700.0 * PS, rel=1e-9)


@pytest.mark.parametrize("missing, command", [("summary", "sens"), ("samples_table", "mc")])
def test_method_pairs_without_an_input_fail(latch_ring, tmp_path, missing, command):
    summary_path, table_path = write_inputs(tmp_path, latch_ring, **{missing: False})
    path = summary_path if missing == "summary" else table_path
    with pytest.raises(RingError) as error:
        report.method_pairs(arguments(tmp_path), latch_ring, latch_ring.corner)
    assert one_line(error) == (f"{path} not found: run fanos {command} --corner hot125 for "
                               f"{LATCH} first")


@pytest.mark.parametrize("seed", [SEED + 1, 1, 110])
def test_method_pairs_of_another_seed_fail(latch_ring, tmp_path, seed):
    _, table_path = write_inputs(tmp_path, latch_ring, seed=seed)
    with pytest.raises(RingError) as error:
        report.method_pairs(arguments(tmp_path), latch_ring, latch_ring.corner)
    assert one_line(error) == f"{table_path} was not drawn with seed {SEED}"


def test_method_pairs_of_an_empty_table_fail(latch_ring, tmp_path):
    _, table_path = write_inputs(tmp_path, latch_ring)
    table_path.write_text("")
    with pytest.raises(RingError) as error:
        report.method_pairs(arguments(tmp_path), latch_ring, latch_ring.corner)
    assert one_line(error) == f"{table_path} was not drawn with seed {SEED}"


@pytest.mark.parametrize("samples", [2, 4])
def test_method_pairs_of_another_sample_count_fail(latch_ring, tmp_path, samples):
    _, table_path = write_inputs(tmp_path, latch_ring)
    with pytest.raises(RingError) as error:
        report.method_pairs(arguments(tmp_path, samples=samples), latch_ring, latch_ring.corner)
    assert one_line(error) == f"{table_path} holds 3 samples, not {samples}"


# ----------------------------------------------------------------------------
# Equation 3 against a second simulation
# ----------------------------------------------------------------------------

SHIFT_SHARE = 0.05
SHIFT_FLOOR = 0.3e-12


# ----------------------------------------------------------------------------
# Sigma report
# ----------------------------------------------------------------------------

def test_sigma_report_sets_the_three_methods_side_by_side(latch_ring, table):
    nominal = {"sample": -1, "periods": {"with": 1600 * PS, "without": 600 * PS},
               "added": 31 * PS}
    rows = [{"sample": 0, "periods": {"with": 1610 * PS, "without": 603 * PS},
             "added": 31 * PS},
            {"sample": 1, "periods": {"with": 1606 * PS, "without": 602 * PS},
             "added": 31 * PS, "retried": True}]
    shifts = ring.sample_stage_shifts(nominal, rows)
    arguments = argparse.Namespace(samples=2, seed=SEED)
    others = (ARC, (7.5 * PS, 1.25 * PS), (7.0 * PS, 1.5 * PS, 200), 1268.0 * PS)
    lines = report.ring_sigma_report(latch_ring, table.get("hot125"), "fanos ro", arguments,
                                     nominal, rows, shifts, others)
    text = "\n".join(lines)
    rows_by_method = {line[:34].strip(): line[34:].split() for line in lines
                      if line[:1] in "123" and line[1:2] == " "}

    # shifts 10 - 3 = 7 ps and 6 - 2 = 4 ps: mean 5.5 ps, sigma 1.5 sqrt(2) ps
    assert rows_by_method["1 linear sensitivity"] == ["1268.000", "7.500", "1.250", "exact"]
    assert rows_by_method["2 Monte Carlo"] == ["1268.000", "7.000", "1.500", "200"]
    assert rows_by_method["3 ring, equation 3"] == ["1031.000", "5.500",
                                                    f"{1.5 * math.sqrt(2):.3f}", "2"]
    assert "D_Q pair, rise plus fall" in text and rtn.MODEL_STATEMENT in text
    assert lines[-1] == "Retried at half the maximum step after a failed run: 1."


# ----------------------------------------------------------------------------
# fanos ro --samples refusals
# ----------------------------------------------------------------------------

def test_fanos_ro_takes_no_single_sample(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["ro", "--cell", "sky130_fd_sc_hd__dlxtn_1", "--build", str(tmp_path),
                  "--samples", "1"])
    assert stop.value.code == 2
    assert capsys.readouterr().err.strip() == ("fanos: argument --samples: 1 is below 2, and a "
                                               "sigma needs two samples")
    assert not (tmp_path / "ro").exists()


def test_fanos_ro_samples_refuses_before_any_ring_runs(tmp_path, capsys):
    status = cli.main(["ro", "--cell", "sky130_fd_sc_hd__dlxtn_1", "--build", str(tmp_path),
                       "--samples", "2"])
    assert status == 1
    message = (f"fanos: {tmp_path}/sens/hot125/sky130_fd_sc_hd__dlxtn_1/summary.json not found: "
               f"run fanos sens --corner hot125 for sky130_fd_sc_hd__dlxtn_1 first")
    text = capsys.readouterr().err.strip()
    assert text == message
    assert not (tmp_path / "ro" / "runs").exists()


@pytest.mark.ngspice
def test_equation_3_matches_the_shifted_chains(latch_ring, table, tmp_path):
    thresholds = table.thresholds()
    run, _ = ring.measure_ramps(tmp_path / "edges", latch_ring, thresholds)
    sample = ring.sample_shifts(run, SEED, 1)[0]

    # rings, nominal and sample 0
    found, tmax = {}, {}
    for name, shifts in (("nominal", {}), ("sample", sample)):
        found[name], _, _, the_plan = ring.simulate_rings(
            tmp_path / f"rings_{name}", run, thresholds, shifts, periods=ring.SAMPLE_PERIODS,
            name="sample")
        tmax[name] = the_plan.tmax
    rows = {name: {"periods": {ring_name: found[name][ring_name].period
                               for ring_name in ring.RINGS},
                   "added": found[name]["without"].added} for name in found}
    ring_shift, = ring.sample_stage_shifts(rows["nominal"], [rows["sample"]])

    # chains, each at its own ring's periods
    direct = {}
    for name, shifts in (("nominal", {}), ("sample", sample)):
        direct[name] = ring.simulate_chains(tmp_path / f"chains_{name}", run, found[name],
                                            tmax[name], thresholds, shifts=shifts).difference
    direct_shift = direct["sample"] - direct["nominal"]

    figures = (f"equation 3 {ring_shift / PS:.3f} ps, chains {direct_shift / PS:.3f} ps "
               f"(pairs {direct['nominal'] / PS:.3f} and {direct['sample'] / PS:.3f} ps)")
    print(figures)
    assert ring_shift > 0.0 and direct_shift > 0.0, figures
    assert abs(ring_shift - direct_shift) <= max(SHIFT_SHARE * abs(direct_shift),
                                                 SHIFT_FLOOR), figures
