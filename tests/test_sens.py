# ----------------------------------------------------------------------------
# test_sens.py    method 1 checks, moments and sensitivities
# ----------------------------------------------------------------------------

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fanos import cells, corners, mc, netlist, report, rtn, sens, spice, steps, tables, transient
from fanos.sens import SensError

INV    = "sky130_fd_sc_hd__inv_1"
CORNER = "hot125"
STEP   = 0.010
PS     = 1e-12
PS_MV  = 1e-12 / 1e-3

# Shift model of the RTN ring-oscillator paper, section 4.3 Table 1 and
# section 4.5, typed here apart from rtn.py
LOG_MU       = {"n": 2.2,   "p": 1.1}
LOG_SIGMA    = {"n": 0.76,  "p": 0.75}
EXPONENT     = {"n": -0.32, "p": -0.41}
WIDTH_120_NM = 120e-9


def transistor(name, kind, width_m):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8_hvt"
    return netlist.Transistor(name, kind, model, width_m, 0.15e-6, "d", "g", "s", "b")


# ----------------------------------------------------------------------------
# Bilinear interpolation
# ----------------------------------------------------------------------------

X_INDEX = [0.01, 0.0791, 0.626, 5.0]
Y_INDEX = [0.0005, 0.0043, 0.0376, 0.11, 0.326]


def plane(x, y):
    return 1.5 + 2.0 * x - 7.0 * y + 11.0 * x * y


def plane_table():
    return [[plane(x, y) for y in Y_INDEX] for x in X_INDEX]


def test_plane_table_corners_all_differ():
    table = np.array(plane_table())
    corners_of_cells = [table[i:i + 2, j:j + 2].ravel()
                        for i in range(len(X_INDEX) - 1) for j in range(len(Y_INDEX) - 1)]
    for values in corners_of_cells:
        assert len(set(values.round(12))) == 4


@pytest.mark.parametrize("x, y", [
    (0.3,    0.02),
    (3.1,    0.02),
    (0.3,    0.2),
    (3.1,    0.2),
    (0.05,   0.001),
    (4.999,  0.3259),
    (0.626,  0.0376),
    (5.0,    0.326),
    (0.01,   0.0005),
])
def test_bilinear_reproduces_a_bilinear_function(x, y):
    found = sens.bilinear(X_INDEX, Y_INDEX, plane_table(), x, y)
    assert found == pytest.approx(plane(x, y), rel=1e-12, abs=1e-12)


def test_bilinear_of_a_curved_function():
    x_index = [0.0, 1.0, 2.0]
    y_index = [0.0, 1.0, 2.0, 4.0]
    table = [[x ** 2 + y ** 3 for y in y_index] for x in x_index]

    # corners 9, 12, 65, 68 at weights 3/16, 1/16, 9/16, 3/16
    assert sens.bilinear(x_index, y_index, table, 1.25, 3.5) == pytest.approx(51.75, rel=1e-12)
    assert 1.25 ** 2 + 3.5 ** 3 != pytest.approx(51.75, rel=0.1)


@pytest.mark.parametrize("x, y", [
    (0.0099, 0.02), (5.0001, 0.02), (0.3, 0.00049), (0.3, 0.3261), (math.nan, 0.02),
])
def test_point_outside_the_table_fails(x, y):
    with pytest.raises(SensError, match="outside the table"):
        sens.bilinear(X_INDEX, Y_INDEX, plane_table(), x, y)


def test_table_of_the_wrong_shape_fails():
    transposed = np.array(plane_table()).T
    with pytest.raises(SensError, match="table of shape"):
        sens.bilinear(X_INDEX, Y_INDEX, transposed, 0.3, 0.02)
    with pytest.raises(SensError, match="table of shape"):
        sens.bilinear([1.0], [1.0, 2.0], [[1.0, 2.0]], 1.0, 1.5)


def test_table_holding_nan_fails():
    table = np.array(plane_table())
    table[2, 3] = np.nan
    with pytest.raises(SensError, match="non-finite"):
        sens.bilinear(X_INDEX, Y_INDEX, table, 0.01, 0.0005)


@pytest.mark.parametrize("x_index, y_index", [
    ([0.01, 0.626, 0.0791, 5.0], Y_INDEX),
    (X_INDEX, [0.0005, 0.0043, 0.0043, 0.11, 0.326]),
])
def test_index_that_does_not_increase_fails(x_index, y_index):
    with pytest.raises(SensError, match="does not increase"):
        sens.bilinear(x_index, y_index, plane_table(), 0.3, 0.02)


# ----------------------------------------------------------------------------
# Interpolated sigma against computed sigma
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("interpolated, computed, holds", [
    (10.499, 10.0, True),
    (10.501, 10.0, False),
    (9.501,  10.0, True),
    (9.499,  10.0, False),
    (1.099,  1.0,  True),
    (1.101,  1.0,  False),
    (0.901,  1.0,  True),
    (0.899,  1.0,  False),
    (1.07,   1.0,  True),
])
def test_interpolation_bound(interpolated, computed, holds):
    assert sens.interpolation_holds(interpolated * PS, computed * PS) is holds


@pytest.mark.parametrize("interpolated, computed", [
    (math.nan, 1.0 * PS), (1.0 * PS, math.nan), (math.inf, 1.0 * PS),
])
def test_interpolation_of_a_non_finite_sigma_fails(interpolated, computed):
    with pytest.raises(SensError, match="not finite"):
        sens.interpolation_holds(interpolated, computed)


# ----------------------------------------------------------------------------
# k at h against k at 2h
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("k_step, k_double, holds", [
    (1.0,  1.0499,  True),
    (1.0,  1.0501,  False),
    (1.0,  0.9501,  True),
    (1.0,  0.9499,  False),
    (-1.0, -1.0499, True),
    (-1.0, -1.0501, False),
    (-1.0, 1.0,     False),
])
def test_curvature_bound(k_step, k_double, holds):
    assert sens.curvature_holds(k_step * PS_MV, k_double * PS_MV) is holds


def test_curvature_is_relative_to_k_at_h():
    assert sens.curvature(2.0, 2.2) == pytest.approx(0.1, rel=1e-12)
    assert sens.curvature(2.2, 2.0) == pytest.approx(0.2 / 2.2, rel=1e-12)


@pytest.mark.parametrize("k_step, k_double", [
    (0.0, 1.0), (math.nan, 1.0), (1.0, math.nan), (1.0, math.inf),
])
def test_curvature_that_cannot_be_formed_fails(k_step, k_double):
    with pytest.raises(SensError, match="can't be compared"):
        sens.curvature_holds(k_step, k_double)


# ----------------------------------------------------------------------------
# Moments
# ----------------------------------------------------------------------------

def hand_moments(k, devices):
    mean, variance = 0.0, 0.0
    for k_i, device in zip(k, devices):
        mu = LOG_MU[device.kind]
        s = LOG_SIGMA[device.kind] * (device.width_m / WIDTH_120_NM) ** EXPONENT[device.kind]
        mean += k_i * math.exp(mu + s * s / 2) * 1e-3
        variance += k_i ** 2 * math.exp(2 * mu + s * s) * (math.exp(s * s) - 1) * 1e-6
    return mean, variance


def hand_skewness(k, devices):
    third, variance = 0.0, 0.0
    for k_i, device in zip(k, devices):
        mu = LOG_MU[device.kind]
        s = LOG_SIGMA[device.kind] * (device.width_m / WIDTH_120_NM) ** EXPONENT[device.kind]
        spread = math.exp(s * s) - 1
        third += k_i ** 3 * spread ** 2 * (spread + 3) * math.exp(3 * mu + 1.5 * s * s) * 1e-9
        variance += k_i ** 2 * math.exp(2 * mu + s * s) * spread * 1e-6
    return third / variance ** 1.5


THREE = [transistor("X0", "n", 0.42e-6), transistor("X1", "p", 1.0e-6),
         transistor("X2", "n", 0.65e-6)]


def test_moments_of_three_transistors():
    k = [0.26 * PS_MV, 0.35 * PS_MV, 0.04 * PS_MV]
    mean, variance = hand_moments(k, THREE)
    found = sens.moments(k, THREE)

    assert found.mean == pytest.approx(mean, rel=1e-12)
    assert found.std == pytest.approx(math.sqrt(variance), rel=1e-12)
    assert not found.void

    ln_variance = math.log(1 + variance / mean ** 2)
    spread = math.exp(ln_variance) - 1
    assert found.ln_sigma == pytest.approx(math.sqrt(ln_variance), rel=1e-12)
    assert found.ln_mu == pytest.approx(math.log(mean) - ln_variance / 2, rel=1e-12)
    assert found.skewness == pytest.approx((spread + 3) * math.sqrt(spread), rel=1e-12)


def test_four_equal_nmos_terms_of_the_plan():
    four = [transistor(f"X{i}", "n", 0.42e-6) for i in range(4)]
    found = sens.moments([0.1 * PS_MV] * 4, four)
    assert found.mean == pytest.approx(4.1 * PS, abs=0.05 * PS)
    assert found.std == pytest.approx(1.1 * PS, abs=0.05 * PS)


def test_all_negative_k_fits_the_mirrored_shift():
    k = [-0.26 * PS_MV, -0.35 * PS_MV, -0.04 * PS_MV]
    mean, variance = hand_moments(k, THREE)
    found = sens.moments(k, THREE)
    assert found.mean == pytest.approx(mean, rel=1e-12) and found.mean < 0
    assert found.std == pytest.approx(math.sqrt(variance), rel=1e-12)
    assert not found.void and found.skewness < 0


@pytest.mark.parametrize("small, void", [
    (-0.99 * sens.K_FLOOR, False),
    (-1.01 * sens.K_FLOOR, True),
])
def test_opposite_k_voids_the_fit_only_above_the_floor(small, void):
    k = [0.26 * PS_MV, 0.35 * PS_MV, small]
    mean, variance = hand_moments(k, THREE)
    found = sens.moments(k, THREE)
    assert found.void is void
    assert found.mean == pytest.approx(mean, rel=1e-12)
    assert found.std == pytest.approx(math.sqrt(variance), rel=1e-12)
    if void:
        assert found.ln_mu is None and found.ln_sigma is None
        assert found.skewness == pytest.approx(hand_skewness(k, THREE), rel=1e-9)
    else:
        kept_mean, kept_variance = hand_moments(k[:2] + [0.0], THREE)
        assert found.ln_sigma == pytest.approx(
            math.sqrt(math.log(1 + kept_variance / kept_mean ** 2)), rel=1e-12)


def test_floor_is_the_crossing_resolution_over_the_step():
    assert sens.K_FLOOR == pytest.approx(0.02 * PS / STEP, rel=1e-12)
    assert sens.STEP == STEP


@pytest.mark.parametrize("k", [
    [0.26 * PS_MV, -0.35 * PS_MV, 0.04 * PS_MV],
    [-0.26 * PS_MV, 0.35 * PS_MV, 0.04 * PS_MV],
])
def test_mixed_signs_above_the_floor_keep_exact_mean_and_std(k):
    mean, variance = hand_moments(k, THREE)
    found = sens.moments(k, THREE)
    assert found.void
    assert found.mean == pytest.approx(mean, rel=1e-12)
    assert found.std == pytest.approx(math.sqrt(variance), rel=1e-12)
    assert found.skewness == pytest.approx(hand_skewness(k, THREE), rel=1e-9)


@pytest.mark.parametrize("k", [
    [0.99 * sens.K_FLOOR, 0.5 * sens.K_FLOOR, 0.0],
    [0.99 * sens.K_FLOOR, -0.5 * sens.K_FLOOR, 0.2 * sens.K_FLOOR],
])
def test_every_k_below_the_floor_gives_a_void_fit(k):
    mean, variance = hand_moments(k, THREE)
    found = sens.moments(k, THREE)
    assert found.void and found.skewness == 0.0
    assert found.mean == pytest.approx(mean, rel=1e-12)
    assert found.std == pytest.approx(math.sqrt(variance), rel=1e-12)


@pytest.mark.parametrize("k", [
    [0.26 * PS_MV, 0.35 * PS_MV],
    [0.26 * PS_MV, math.nan, 0.04 * PS_MV],
])
def test_moments_of_garbled_k_fail(k):
    with pytest.raises(SensError, match="sensitivities for 3 transistors"):
        sens.moments(k, THREE)


# ----------------------------------------------------------------------------
# k against a second simulation, ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter():
    cell = cells.load(INV)
    table = corners.load("corners.toml")
    path = tables.extracted_path(INV)
    return cell, table.get(CORNER), table.thresholds(), path, netlist.read_subckt(path, INV)


@pytest.fixture(scope="module")
def reference_point(inverter, tmp_path_factory):
    cell, corner, thresholds, path, subckt = inverter
    folder = tmp_path_factory.mktemp("sens")
    row, column = cell.reference_position
    task = sens.SensTask(cell, corner, thresholds, row, column, path, subckt,
                         folder / "reference.json", (("X0", 2 * STEP), ("X1", 2 * STEP)))
    return sens.sensitivity_point(folder / "run", task)


def crossing(time, wave, level, start, stop):
    """First crossing of level inside [start, stop], either direction."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside]
    above = v >= level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    if turns.size == 0:
        raise AssertionError(f"no crossing of {level} V between {start} and {stop} s")
    i = turns[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def delays_by_output_edge(plot, plan, instance, vdd, thresholds):
    """Delay of each timed segment, named by the direction the output is
    seen to move, from the raw waveforms."""
    time = plot.vector("time").real
    stimulus = plot.vector("v(a)").real
    response = plot.vector(f"v(y_{instance})").real
    found = {}
    for segment in plan.segments:
        if not segment.arc:
            continue
        falls = response[np.searchsorted(time, segment.ramp_start)] > vdd / 2
        edge = "fall" if falls else "rise"
        level_in = (thresholds.input_rise if segment.to == 1 else thresholds.input_fall) * vdd
        level_out = (thresholds.output_fall if falls else thresholds.output_rise) * vdd
        start = crossing(time, stimulus, level_in, segment.start, segment.stop)
        found[edge] = crossing(time, response, level_out, start, segment.stop) - start
    assert sorted(found) == ["fall", "rise"]
    return found


def second_simulation(folder, inverter, name):
    cell, corner, thresholds, path, subckt = inverter
    row, column = cells.REFERENCE_POINT
    slew = cells.TRANSITION_INDEX[row] * 1e-9
    load = cell.load_index[column] * 1e-12
    plan = transient.plan(cell, slew, load, corner.vdd, thresholds)
    variants = [transient.Variant(load), transient.Variant(load, {name: STEP})]
    vectors = ["time", "v(a)", "v(y_0)", "v(y_1)"]

    def make(scale):
        return transient.deck(f"{INV} {name} shifted by {STEP} V", corner, corner.vdd, plan,
                              subckt, cell, variants, [path], "second.raw", scale,
                              shift_sources=True)

    _, plot = spice.simulate(folder, "second", make, plan.stop, vectors)
    nominal = delays_by_output_edge(plot, plan, 0, corner.vdd, thresholds)
    shifted = delays_by_output_edge(plot, plan, 1, corner.vdd, thresholds)
    return {edge: (shifted[edge] - nominal[edge]) / STEP for edge in nominal}


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["X0", "X1"])
def test_k_matches_a_second_simulation(inverter, reference_point, tmp_path, name):
    direct = second_simulation(tmp_path, inverter, name)
    index = reference_point["transistors"].index(name)
    reported = {edge: reference_point["k"][f"A_Y/{edge}/delay"][index] for edge in direct}
    shown = ", ".join(f"{edge} reported {reported[edge] / PS_MV:.5f} ps/mV, second "
                      f"simulation {direct[edge] / PS_MV:.5f} ps/mV" for edge in direct)
    print(f"{name}: {shown}")
    for edge in direct:
        assert reported[edge] == pytest.approx(direct[edge], rel=0.10), shown


@pytest.mark.ngspice
def test_nmos_drives_the_fall_and_pmos_the_rise(inverter, reference_point):
    _, _, _, _, subckt = inverter
    kinds = {t.name: t.kind for t in subckt.transistors}
    for edge, kind in (("fall", "n"), ("rise", "p")):
        k = reference_point["k"][f"A_Y/{edge}/delay"]
        strongest = reference_point["transistors"][int(np.argmax(np.abs(k)))]
        weakest = min(abs(value) for value in k)
        assert kinds[strongest] == kind and max(k) > 20 * weakest, (edge, k)


@pytest.mark.ngspice
def test_k_at_h_and_2h_on_the_driving_transistors(reference_point):
    for edge, name in (("fall", "X0"), ("rise", "X1")):
        label = f"A_Y/{edge}/delay"
        index = reference_point["transistors"].index(name)
        k_step = reference_point["k"][label][index]
        shifts = [pair[0] for pair in reference_point["shifts"]]
        k_double = reference_point["shifted"][label][shifts.index(name)] / (2 * STEP)
        print(f"{label} {name}: k(h) {k_step / PS_MV:.5f}, k(2h) {k_double / PS_MV:.5f} ps/mV")
        assert sens.curvature_holds(k_step, k_double), (label, k_step, k_double)


# ----------------------------------------------------------------------------
# Exact skewness of a void fit
# ----------------------------------------------------------------------------

def test_exact_skewness_of_one_term_is_the_lognormal_skewness():
    assert sens.exact_skewness([2e-9], [2.2], [0.5]) == pytest.approx(
        rtn.lognormal_skewness(0.5), rel=1e-12)
    assert sens.exact_skewness([-2e-9], [2.2], [0.5]) == pytest.approx(
        -rtn.lognormal_skewness(0.5), rel=1e-12)


def test_exact_skewness_of_mixed_signs_against_a_sample():
    k = np.array([3e-10, -1.2e-10, 0.8e-10])
    mu = np.array([2.2, 1.1, 2.2])
    s = np.array([0.51, 0.45, 0.6])
    generator = np.random.Generator(np.random.PCG64(20815))
    shifts = 1e-3 * np.exp(mu + s * generator.standard_normal((2_000_000, 3)))
    total = shifts @ k
    centred = total - total.mean()
    sample = np.mean(centred ** 3) / np.std(total) ** 3
    assert sens.exact_skewness(k, mu, s) == pytest.approx(sample, rel=0.05)


def test_exact_skewness_with_no_spread_is_zero():
    assert sens.exact_skewness([0.0, 0.0], [2.2, 1.1], [0.5, 0.5]) == 0.0


# ----------------------------------------------------------------------------
# Shift route of the method decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [INV, "sky130_fd_sc_hd__dlxtn_1"])
def test_method_decks_shift_through_series_sources_only(name):
    cell = cells.load(name)
    table = corners.load("corners.toml")
    corner, thresholds = table.get(CORNER), table.thresholds()
    path = tables.extracted_path(name)
    subckt = netlist.read_subckt(path, name)
    row, column = cell.reference_position
    task = sens.SensTask(cell, corner, thresholds, row, column, path, subckt, None)
    sample = mc.SampleTask(cell, corner, thresholds, *cells.REFERENCE_POINT, path, subckt, None,
                           0, {t.name: 0.01 for t in subckt.transistors})
    decks = {"sens": tables.first_deck(task, sens.deck_variants(task), "sens"),
             "sample": tables.first_deck(sample, [transient.Variant(sample.load * 1e-12,
                                                                    sample.shifts)], "sample")}
    for kind, text in decks.items():
        assert "delvto" not in text.lower(), kind
        sources = [line.split()[0] for line in text.splitlines() if line.startswith("VSH_")]
        assert sorted(sources) == sorted(f"VSH_{t.name}" for t in subckt.transistors), kind


# ----------------------------------------------------------------------------
# Summary of stored points, no ngspice
# ----------------------------------------------------------------------------

CELL_CASES = Path(__file__).parent / "cases" / "cells"


def stored_points(folder, cell, transistors, sigma_of, costs=None):
    """Point files whose delay sigma is sigma_of(slew, load) ps on every
    label, carried by the first transistor alone."""
    _, s = rtn.log_params(transistors[0].kind, transistors[0].width_m)
    mu, _ = rtn.log_params(transistors[0].kind, transistors[0].width_m)
    spread = 1e-3 * math.exp(mu + s ** 2 / 2) * math.sqrt(math.expm1(s ** 2))
    names = [t.name for t in transistors]
    labels = [f"A_Y/{edge}/{quantity}" for edge in ("rise", "fall")
              for quantity in ("delay", "transition")]

    def write(name, slew, load, extra=None):
        k = [sigma_of(slew, load) * 1e-12 / spread] + [0.0] * (len(names) - 1)
        data = {"key": "", "transistors": names, "nominal": {label: 1e-10 for label in labels},
                "k": {label: k for label in labels}, "tmax": 2e-12,
                "core_seconds": (costs or {}).get(name, 1.0)}
        data.update(extra or {})
        (folder / "points").mkdir(parents=True, exist_ok=True)
        (folder / "points" / f"{name}.json").write_text(json.dumps(data))

    for row in cell.sigma.slews:
        for column in cell.sigma.loads:
            write(f"{row:g}_{column:g}", cells.position(cell.transition_index, row),
                  cells.position(cell.table_loads, column))
    for (row, column), (slew, load) in zip(cell.sigma.unseen, cell.configured_unseen()):
        write(f"unseen_{row:g}_{column:g}", slew, load)
    slew, load = cell.reference
    k = sigma_of(slew, load) * 1e-12 / spread
    write("reference", slew, load, {"shifts": [[names[0], 2 * STEP]],
                                    "shifted": {label: [2 * STEP * k] for label in labels}})


@pytest.fixture
def case_cell():
    cell = cells.load("inverter", CELL_CASES)
    subckt = netlist.read_subckt(FIXTURES_INV, INV)
    return cell, subckt, corners.load("corners.toml").get(CORNER)


FIXTURES_INV = Path(__file__).parent / "fixtures" / "netlist" / f"{INV}.spice"


def test_summary_of_a_bilinear_sigma_holds_at_every_unseen_point(tmp_path, case_cell):
    cell, subckt, corner = case_cell
    stored_points(tmp_path, cell, subckt.transistors, lambda x, y: plane(x, y))
    summary = sens.summarise(cell, corner, subckt, tmp_path)
    assert [(p["slew"], p["load"]) for p in summary["interpolation"]] == cell.unseen_points()
    for point in summary["interpolation"]:
        for label, entry in point["labels"].items():
            assert entry["computed"] == pytest.approx(plane(point["slew"], point["load"]) * 1e-12,
                                                      rel=1e-9), label
            assert entry["holds"], label
    assert summary["sigma"] == sens.sigma_record(cell)
    assert summary["index_1"] == list(cell.sigma_slews)


def test_summary_over_a_fractional_sigma_position(tmp_path, case_cell):
    cell, subckt, corner = case_cell
    cell.sigma = cells.SigmaIndex((0, 2, 4, 5, 5.5, 6), (0, 2, 4, 5.5, 6), ((1, 1), (5.75, 5.75)))
    stored_points(tmp_path, cell, subckt.transistors, lambda x, y: plane(x, y))
    assert (tmp_path / "points" / "5.5_5.5.json").is_file()
    summary = sens.summarise(cell, corner, subckt, tmp_path)
    assert summary["index_1"][4] == pytest.approx((cell.transition_index[5] * 5.0) ** 0.5,
                                                  rel=1e-6)
    assert summary["sigma"]["slews"] == [0, 2, 4, 5, 5.5, 6]
    assert all(entry["holds"] for point in summary["interpolation"]
               for entry in point["labels"].values())


def test_task_at_a_fractional_position_is_no_unseen_point(case_cell):
    cell, subckt, corner = case_cell
    at = (cells.position(cell.transition_index, 5.5), cells.position(cell.table_loads, 5.5))
    task = sens.SensTask(cell, corner, None, 5.5, 5.5, Path("cell.spice"), subckt, None,
                         at=at, unseen=False)
    assert (task.slew, task.load) == at
    assert task.label.endswith("sensitivities at point (6.5,6.5)")
    unseen = sens.SensTask(cell, corner, None, 5.5, 5.5, Path("cell.spice"), subckt, None, at=at)
    assert unseen.label.endswith("sensitivities at unseen point (6.5,6.5)")
    whole = sens.SensTask(cell, corner, None, 5, 6, Path("cell.spice"), subckt, None)
    assert whole.label.endswith("sensitivities at (6,7)")
    assert sens.point_file(Path("f"), 5.5, 6).name == "5.5_6.json"
    assert sens.point_file(Path("f"), 5, 6).name == "5_6.json"


def test_summary_finds_a_miss_in_the_last_interval(tmp_path, case_cell):
    cell, subckt, corner = case_cell
    stored_points(tmp_path, cell, subckt.transistors, lambda x, y: 1.0 + x * x)
    summary = sens.summarise(cell, corner, subckt, tmp_path)
    reference, last = summary["interpolation"]
    assert all(entry["holds"] for entry in reference["labels"].values())
    assert not any(entry["holds"] for entry in last["labels"].values())


def test_summary_without_an_unseen_point_fails(tmp_path, case_cell):
    cell, subckt, corner = case_cell
    stored_points(tmp_path, cell, subckt.transistors, lambda x, y: plane(x, y))
    (tmp_path / "points" / "unseen_5_5.json").unlink()
    with pytest.raises(SensError, match="unseen_5_5.json missing"):
        sens.summarise(cell, corner, subckt, tmp_path)


@pytest.mark.parametrize("costly", ["0_6", "6_0"])
def test_costliest_point_is_named_in_either_order(tmp_path, case_cell, costly):
    cell, subckt, corner = case_cell
    costs = {"0_6": 50.0, "6_0": 40.0}
    costs[costly] = 90.0
    stored_points(tmp_path, cell, subckt.transistors, lambda x, y: plane(x, y), costs)
    summary = sens.summarise(cell, corner, subckt, tmp_path)
    assert summary["core_seconds"][costly] == 90.0
    lines = report.sens_report(summary, corner, "test")
    assert any(f"90 at the costliest ({costly})," in line for line in lines)


def test_study_costs_are_read_by_point_name(tmp_path, case_cell):
    cell, _, corner = case_cell
    folder = tmp_path / corner.name / cell.name
    folder.mkdir(parents=True)
    assert sens.study_costs(corner, cell, tmp_path) == {}
    (folder / sens.COSTS).write_text('{"0_6": 1388.2, "3_3": 52.0}')
    assert sens.study_costs(corner, cell, tmp_path) == {"0_6": 1388.2, "3_3": 52.0}
    (folder / sens.COSTS).write_bytes(b"\x89{\"0_6\": 13")
    assert sens.study_costs(corner, cell, tmp_path) == {}
    (folder / sens.COSTS).write_text("[1, 2]")
    assert sens.study_costs(corner, cell, tmp_path) == {}


def test_summary_writes_the_costs_of_its_points(tmp_path, case_cell):
    cell, subckt, corner = case_cell
    costs = {"0_6": 50.0, "6_0": 40.0}
    stored_points(tmp_path, cell, subckt.transistors, lambda x, y: plane(x, y), costs)
    summary = sens.summarise(cell, corner, subckt, tmp_path)
    written = json.loads((tmp_path / sens.COSTS).read_text())
    assert written == summary["core_seconds"]
    assert written["0_6"] == 50.0 and written["reference"] == 1.0


def test_nearest_position_takes_the_lower_of_a_tie_in_either_order():
    assert sens.nearest((2, 4), 3) == 2
    assert sens.nearest((4, 2), 3) == 2
    assert sens.nearest((0, 2, 4, 6), 5.2) == 6


# ----------------------------------------------------------------------------
# Halving ladder on made-up runs, no ngspice
# ----------------------------------------------------------------------------

def made_up_runs(monkeypatch, nominal_of, ratio_of):
    """measure_point replaced by figures that follow the step: the nominal
    delay of each halving from nominal_of and the time points after the
    ramp from ratio_of, with one transistor carrying every label."""
    runs = []

    def measure_point(folder, task):
        runs.append(task.halvings)
        names = [t.name for t in task.subckt.transistors]
        nominal = {"A_Y/fall/delay": nominal_of(task.halvings), "A_Y/fall/transition": 50 * PS}
        k = {label: [0.1 * PS_MV] + [0.0] * (len(names) - 1) for label in nominal}
        result = {"key": task.key, "halvings": task.halvings, "tmax": 8 * PS * task.step_scale,
                  "transistors": names, "nominal": nominal, "k": k, "core_seconds": 1.0}
        return result, {"A_Y/fall": int(100 * ratio_of(task.halvings))}

    monkeypatch.setattr(sens, "measure_point", measure_point)
    return runs


@pytest.fixture
def ladder_task(tmp_path, case_cell):
    cell, subckt, corner = case_cell
    task = sens.SensTask(cell, corner, corners.load("corners.toml").thresholds(), 0, 6,
                         FIXTURES_INV, subckt, tmp_path / "points" / "0_6.json")
    task.inputs = "inputs"
    return task


def test_point_that_holds_at_its_step_keeps_it(monkeypatch, tmp_path, ladder_task):
    runs = made_up_runs(monkeypatch, lambda h: 500 * PS * (1 + 0.0004 * 4.0 ** -h),
                        lambda h: 2.0 ** h)
    result = sens.proven_point(tmp_path / "run", ladder_task)
    assert runs == [0, 1]
    assert result["halvings"] == 0
    assert [rung["holds"] for rung in result["proof"]] == [True]
    assert json.loads(ladder_task.output.read_text())["key"] == sens.key_at(ladder_task, 0)


def test_point_that_misses_runs_at_half_the_step(monkeypatch, tmp_path, ladder_task):
    # The move shrinks fourfold a halving: 0.3% from the step, 0.075% from
    # its half
    runs = made_up_runs(monkeypatch, lambda h: 500 * PS * (1 + 0.004 * 4.0 ** -h),
                        lambda h: 2.0 ** h)
    result = sens.proven_point(tmp_path / "run", ladder_task)
    assert runs == [0, 1, 2]
    assert result["halvings"] == 1
    assert result["tmax"] == pytest.approx(4 * PS)
    assert [rung["holds"] for rung in result["proof"]] == [False, True]
    assert result["proof"][0]["nominal_move"]["A_Y/fall/delay"] == pytest.approx(0.003 / 1.004)
    assert result["key"] == sens.key_at(ladder_task, 1) != sens.key_at(ladder_task, 0)
    assert result["proof_core_seconds"] == 3.0


def test_ladder_stops_after_two_further_halvings(monkeypatch, tmp_path, ladder_task):
    runs = made_up_runs(monkeypatch, lambda h: 500 * PS, lambda h: 1.2 ** h)
    result = sens.proven_point(tmp_path / "run", ladder_task)
    assert runs == [0, 1, 2, 3]
    assert result["halvings"] == 2
    assert [rung["holds"] for rung in result["proof"]] == [False, False, False]
    entry = steps.entry(result)
    assert not entry["holds"] and entry["points_ratio"] == pytest.approx(172 / 144)
    lines = report.step_lines({"0_6": entry})
    assert lines[-1].endswith("misses time points")


def test_label_that_never_converges_is_left_out_and_listed(monkeypatch, tmp_path, case_cell):
    from fanos import library

    cell, subckt, corner = case_cell
    shutil.copy(CELL_CASES / "inverter.toml", tmp_path)
    cell = cells.load("inverter", tmp_path)
    folder = tmp_path / "sens"
    stored_points(folder, cell, subckt.transistors, lambda x, y: plane(x, y))

    # The fall delay's k grows 3% a halving from the stored plane, so its
    # sigma never settles, while every other figure holds still
    mu, s = rtn.log_params(subckt.transistors[0].kind, subckt.transistors[0].width_m)
    spread = 1e-3 * math.exp(mu + s ** 2 / 2) * math.sqrt(math.expm1(s ** 2))

    def measure_point(run_folder, task):
        names = [t.name for t in task.subckt.transistors]
        labels = [f"A_Y/{edge}/{quantity}" for edge in ("rise", "fall")
                  for quantity in ("delay", "transition")]
        first = plane(task.slew, task.load) * PS / spread
        k = {label: [first * (1.03 ** task.halvings if label == "A_Y/fall/delay" else 1)]
             + [0.0] * (len(names) - 1) for label in labels}
        result = {"key": task.key, "halvings": task.halvings, "tmax": 8 * PS * task.step_scale,
                  "transistors": names, "nominal": {label: 100 * PS for label in labels},
                  "k": k, "core_seconds": 1.0}
        return result, {"A_Y/fall": 100 * 2 ** task.halvings, "A_Y/rise": 100 * 2 ** task.halvings}

    monkeypatch.setattr(sens, "measure_point", measure_point)
    task = sens.SensTask(cell, corner, corners.load("corners.toml").thresholds(), 6, 6,
                         FIXTURES_INV, subckt, sens.point_file(folder, 6, 6), inputs="inputs")
    result = sens.proven_point(tmp_path / "run", task)
    assert result["halvings"] == 2 and result["proof"][-1]["unconverged"] == ["A_Y/fall/delay"]

    stored = {path.stem: json.loads(path.read_text())
              for path in sens.summary_points(folder, cell)}
    steps.write(cell, corner.name, {name: data.get("halvings", 0) for name, data in stored.items()},
                "fanos sens --prove", unsettled={name: steps.last_moves(data)
                                                 for name, data in stored.items()})
    summary = sens.summarise(cell, corner, subckt, folder, steps.unconverged(cell, corner.name))
    (point,) = summary["unconverged"]["A_Y/fall/delay"]
    assert list(summary["unconverged"]) == ["A_Y/fall/delay"] and point["point"] == "6_6"
    assert point["sigma"] > 0.01 * summary["tables"]["A_Y/fall/delay"]["std_dev"][-1][-1]

    lvf = library.lvf_tables(cell, summary, {"A_Y": True})
    assert lvf["A_Y"]["left_out"] == ["cell_fall"]
    assert sorted(set(lvf["A_Y"]) - {"index_1", "index_2", "left_out"}) == [
        "cell_rise", "fall_transition", "rise_transition"]
    (note,) = library.unconverged_notes(cell, corner, summary)
    assert note.startswith("inverter hot125 A_Y/fall/delay: LVF table left out")
    assert f"6_6 sigma {point['sigma'] * 1e12:+.4f} ps" in note
    lines = report.unconverged_lines(summary["unconverged"])
    assert lines[-1].split()[:2] == ["A_Y/fall/delay", "6_6"]


# ----------------------------------------------------------------------------
# A grown sigma index
# ----------------------------------------------------------------------------

def grown_cell(case_cell):
    cell, subckt, corner = case_cell
    cell.sigma = cells.grow(cells.SigmaIndex((0, 2, 4, 5, 6), (0, 2, 4, 5, 6),
                                             ((1, 1), (5.5, 5.5))), 5.5, 5.5)
    return cell, subckt, corner


def test_grown_index_interpolates_a_plane_off_the_grid_in_the_last_interval(tmp_path,
                                                                              case_cell):
    cell, subckt, corner = grown_cell(case_cell)
    stored_points(tmp_path, cell, subckt.transistors, lambda x, y: plane(x, y))
    summary = sens.summarise(cell, corner, subckt, tmp_path)
    assert [point["position"] for point in summary["interpolation"]] == [
        [3, 3], [1, 1], [5.25, 5.25], [5.75, 5.75]]
    last = summary["interpolation"][-1]
    assert cell.sigma_slews[-2] < last["slew"] < cell.sigma_slews[-1]
    assert cell.sigma_loads[-2] < last["load"] < cell.sigma_loads[-1]
    for point in summary["interpolation"] + summary["earlier"]:
        for entry in point["labels"].values():
            assert entry["interpolated"] == pytest.approx(
                plane(point["slew"], point["load"]) * PS, rel=1e-9)
            assert entry["holds"]


def test_earlier_figure_of_an_added_position_stays_in_the_summary(tmp_path, case_cell):
    cell, subckt, corner = grown_cell(case_cell)
    stored_points(tmp_path, cell, subckt.transistors, lambda x, y: 1.0 + x * x)
    summary = sens.summarise(cell, corner, subckt, tmp_path)
    (earlier,) = summary["earlier"]
    assert earlier["position"] == [5.5, 5.5]
    x = [value for value in cell.sigma_slews if value != earlier["slew"]]
    y = [value for value in cell.sigma_loads if value != earlier["load"]]
    table = [[1.0 + a * a for b in y] for a in x]
    entry = earlier["labels"]["A_Y/fall/delay"]
    assert entry["interpolated"] == pytest.approx(
        sens.bilinear(x, y, table, earlier["slew"], earlier["load"]) * PS, rel=1e-9)
    assert entry["computed"] == pytest.approx((1.0 + earlier["slew"] ** 2) * PS, rel=1e-9)
    assert not entry["holds"]
    lines = report.earlier_lines(summary["earlier"])
    assert lines[-1].startswith("(6.5, 6.5)") and lines[-1].endswith("misses")


@pytest.mark.parametrize("order", [(0.03, -0.08), (-0.08, 0.03)])
def test_worst_error_is_taken_in_either_order(order):
    def point(error):
        return {"labels": {"A_Y/fall/delay": {"interpolated": (1 + error) * PS,
                                              "computed": 1 * PS, "holds": abs(error) < 0.05}}}
    worst = sens.worst_errors([point(order[0]), point(order[1])])
    assert worst["A_Y/fall/delay"][0] == pytest.approx(-0.08)
    assert worst["A_Y/fall/delay"][1] == order.index(-0.08)


def test_growth_only_where_a_configured_unseen_point_misses(case_cell):
    cell, _, _ = case_cell
    cell.sigma = cells.SigmaIndex((0, 2, 4, 6), (0, 2, 4, 6), ((1, 1), (5, 5)))

    def check(position, holds):
        return {"position": list(position), "labels": {"A_Y/fall/delay": {"holds": holds}}}
    assert sens.growth(cell, [check((3, 3), True), check((1, 1), True),
                              check((5, 5), True)]) is None
    assert sens.growth(cell, [check((3, 3), False), check((1, 1), True),
                              check((5, 5), True)]) is None
    grown = sens.growth(cell, [check((3, 3), True), check((1, 1), True), check((5, 5), False)])
    assert grown.slews == (0, 2, 4, 5, 6) and grown.unseen == ((1, 1), (4.5, 4.5), (5.5, 5.5))
