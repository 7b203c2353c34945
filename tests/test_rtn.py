# ----------------------------------------------------------------------------
# test_rtn.py    shift model, equations 7 and 8, alpha back-solve
# ----------------------------------------------------------------------------

import math
import time

import numpy as np
import pytest
from scipy import stats

from fanos import rtn
from fanos.rtn import RtnError


# ----------------------------------------------------------------------------
# Shift model
# ----------------------------------------------------------------------------

def test_reference_width_gives_table_values():
    assert rtn.log_params("n", 120e-9) == pytest.approx((2.2, 0.76), abs=1e-12)
    assert rtn.log_params("p", 120e-9) == pytest.approx((1.1, 0.75), abs=1e-12)


def test_nmos_at_042_um():
    mu, sigma = rtn.log_params("n", 0.42e-6)
    mean, std = rtn.shift_moments("n", 0.42e-6)
    assert mu == 2.2
    assert sigma == pytest.approx(0.509, abs=5e-4)
    assert mean == pytest.approx(10.3e-3, abs=0.05e-3)
    assert std == pytest.approx(5.6e-3, abs=0.05e-3)


def test_pmos_width_exponent():
    mu, sigma = rtn.log_params("p", 240e-9)
    assert mu == 1.1
    assert sigma == pytest.approx(0.75 * 2 ** -0.41, rel=1e-12)


def test_width_limit():
    rtn.log_params("n", 100e-6)
    with pytest.raises(RtnError, match="metres"):
        rtn.log_params("n", 100.01e-6)
    with pytest.raises(RtnError, match="metres"):
        rtn.log_params("n", 0.42)


@pytest.mark.parametrize("kind, width", [
    ("x", 0.42e-6), ("N", 0.42e-6), (None, 0.42e-6),
    ("n", 0.0), ("p", -1e-7), ("n", float("nan")), ("n", float("inf")), ("n", "wide"), ("n", None),
])
def test_log_params_rejects(kind, width):
    with pytest.raises(ValueError):
        rtn.log_params(kind, width)


def test_model_statement():
    for words in ("ln(dV / 1 mV)", "120 nm", "mu = 2.2, s = 0.76", "mu = 1.1, s = 0.75",
                  "-0.32", "-0.41", "mu is held", "65 nm", "sky130"):
        assert words in rtn.MODEL_STATEMENT


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

KINDS = ["n", "p", "n", "p"]
WIDTHS = [0.42e-6, 1.0e-6, 0.65e-6, 0.42e-6]


def test_draw_subset_matches_rows():
    whole = rtn.draw_shifts(KINDS, WIDTHS, seed=11, samples=8)
    part = rtn.draw_shifts(KINDS, WIDTHS, seed=11, samples=3, start=5)
    assert whole.shape == (8, 4)
    assert np.array_equal(part, whole[5:8])


def test_draw_order_does_not_matter():
    whole = rtn.draw_shifts(KINDS, WIDTHS, seed=11, samples=8)
    single = {i: rtn.draw_shifts(KINDS, WIDTHS, seed=11, samples=1, start=i)[0]
              for i in reversed(range(8))}
    assert np.array_equal(np.array([single[i] for i in range(8)]), whole)
    assert not np.array_equal(whole, rtn.draw_shifts(KINDS, WIDTHS, seed=12, samples=8))


def test_draw_moments():
    shifts = rtn.draw_shifts(["n", "p"], [0.42e-6, 1.0e-6], seed=3, samples=20000)
    assert np.all(shifts > 0.0)
    for column, (kind, width) in enumerate([("n", 0.42e-6), ("p", 1.0e-6)]):
        mean, std = rtn.shift_moments(kind, width)
        assert np.mean(shifts[:, column]) == pytest.approx(mean, rel=0.02)
        assert np.std(shifts[:, column]) == pytest.approx(std, rel=0.04)


@pytest.mark.parametrize("arguments", [
    dict(kinds=["n"], widths_m=[1e-6, 2e-6], seed=1, samples=2),
    dict(kinds=[], widths_m=[], seed=1, samples=2),
    dict(kinds=["n"], widths_m=[1e-6], seed=1, samples=0),
    dict(kinds=["n"], widths_m=[1e-6], seed=1, samples=2, start=-1),
    dict(kinds=["n"], widths_m=[1e-6], seed=-1, samples=2),
    dict(kinds=["n"], widths_m=[1e-6], seed=1.5, samples=2),
    dict(kinds=["n"], widths_m=[1e-6], seed=True, samples=2),
    dict(kinds=["q"], widths_m=[1e-6], seed=1, samples=2),
    dict(kinds=["n"], widths_m=[float("nan")], seed=1, samples=2),
])
def test_draw_rejects(arguments):
    with pytest.raises(ValueError):
        rtn.draw_shifts(**arguments)


# ----------------------------------------------------------------------------
# Equations 7 and 8
# ----------------------------------------------------------------------------

def test_four_equal_nmos_terms():
    mu, sigma = rtn.log_params("n", 0.42e-6)
    moments = rtn.delay_shift_moments([100.0] * 4, [mu] * 4, [sigma] * 4)
    assert moments.mean == pytest.approx(4.1, abs=0.05)
    assert moments.std == pytest.approx(1.1, abs=0.05)
    assert not moments.void


def test_mean_and_variance_by_terms():
    kinds = ["n", "p", "n"]
    widths = [0.42e-6, 1.0e-6, 0.65e-6]
    k = [2.0e-10, 0.7e-10, 1.3e-10]
    params = [rtn.log_params(kind, width) for kind, width in zip(kinds, widths)]
    moments = rtn.delay_shift_moments(k, [p[0] for p in params], [p[1] for p in params])

    shifts = [rtn.shift_moments(kind, width) for kind, width in zip(kinds, widths)]
    mean = sum(ki * m for ki, (m, _) in zip(k, shifts))
    variance = sum((ki * s) ** 2 for ki, (_, s) in zip(k, shifts))
    assert moments.mean == pytest.approx(mean, rel=1e-12)
    assert moments.std == pytest.approx(math.sqrt(variance), rel=1e-12)

    ln_sigma = math.sqrt(math.log(1 + variance / mean ** 2))
    assert moments.ln_sigma == pytest.approx(ln_sigma, rel=1e-12)
    assert moments.ln_mu == pytest.approx(math.log(mean) - ln_sigma ** 2 / 2, rel=1e-12)


@pytest.mark.parametrize("mu, sigma", [(2.2, 0.76), (1.1, 0.75), (0.16, 0.3)])
@pytest.mark.parametrize("alpha", [1.0, 0.5, 0.2, 3.0])
def test_two_equal_terms_reduce_to_equations_7_and_8(mu, sigma, alpha):
    moments = rtn.delay_shift_moments([1e3, 1e3 * alpha], [mu, mu], [sigma, sigma])
    sigma_vth = rtn.equation7(moments.ln_sigma, alpha)
    assert sigma_vth == pytest.approx(sigma, rel=1e-12)
    mu_vth = rtn.equation8(moments.ln_mu, moments.ln_sigma, sigma_vth, alpha)
    assert mu_vth == pytest.approx(mu, abs=1e-12)


def test_equations_7_and_8_with_one_term():
    assert rtn.equation7(0.59, 0.0) == pytest.approx(0.59, rel=1e-12)
    assert rtn.equation8(3.3, 0.59, 0.59, 0.0) == pytest.approx(3.3, abs=1e-12)


def test_equation7_closed_form():
    # at alpha 1 the ratio reduces to 2 exp(sigma_delay^2) - 1
    expected = math.sqrt(math.log(2 * math.exp(0.25) - 1))
    assert rtn.equation7(0.5, 1.0) == pytest.approx(expected, rel=1e-12)
    assert rtn.equation7(0.5, 1.0) == pytest.approx(0.6707, abs=1e-4)


def test_skewness_of_fitted_lognormal():
    moments = rtn.delay_shift_moments([1e3, 500.0], [2.2, 1.1], [0.76, 0.75])
    expected = float(stats.lognorm(moments.ln_sigma).stats(moments="s"))
    assert moments.skewness == pytest.approx(expected, rel=1e-9)
    assert moments.skewness > 0.0


def test_all_negative_k_mirrors():
    positive = rtn.delay_shift_moments([1e3, 500.0], [2.2, 1.1], [0.76, 0.75])
    negative = rtn.delay_shift_moments([-1e3, -500.0], [2.2, 1.1], [0.76, 0.75])
    assert negative.mean == pytest.approx(-positive.mean, rel=1e-12)
    assert negative.std == pytest.approx(positive.std, rel=1e-12)
    assert negative.skewness == pytest.approx(-positive.skewness, rel=1e-12)
    assert negative.ln_mu == pytest.approx(positive.ln_mu, rel=1e-12)
    assert negative.ln_sigma == pytest.approx(positive.ln_sigma, rel=1e-12)
    assert not negative.void


@pytest.mark.parametrize("k", [[1e3, -500.0], [-500.0, 1e3], [0.0, 0.0]])
def test_mixed_or_zero_k_is_void(k):
    moments = rtn.delay_shift_moments(k, [2.2, 1.1], [0.76, 0.75])
    mean_a, std_a = rtn.shift_moments("n", 120e-9)
    mean_b, std_b = rtn.shift_moments("p", 120e-9)
    assert moments.void
    assert moments.skewness is None and moments.ln_mu is None and moments.ln_sigma is None
    assert moments.mean == pytest.approx(k[0] * mean_a + k[1] * mean_b, abs=1e-12)
    assert moments.std == pytest.approx(math.hypot(k[0] * std_a, k[1] * std_b), abs=1e-12)


def test_zero_k_term_keeps_the_fit():
    moments = rtn.delay_shift_moments([1e3, 0.0], [2.2, 1.1], [0.76, 0.75])
    assert not moments.void
    assert moments.ln_mu == pytest.approx(2.2, abs=1e-12)
    assert moments.ln_sigma == pytest.approx(0.76, abs=1e-12)


@pytest.mark.parametrize("k, mu, s", [
    ([1.0, float("nan")], [2.2, 2.2], [0.76, 0.76]),
    ([1.0, 1.0], [2.2, float("inf")], [0.76, 0.76]),
    ([1.0, 1.0], [2.2, 2.2], [0.76, -0.1]),
    ([1.0], [2.2, 2.2], [0.76, 0.76]),
    ([], [], []),
    (["fast"], [2.2], [0.76]),
])
def test_delay_shift_moments_rejects(k, mu, s):
    with pytest.raises(ValueError):
        rtn.delay_shift_moments(k, mu, s)


@pytest.mark.parametrize("call", [
    lambda: rtn.equation7(-0.1, 1.0),
    lambda: rtn.equation7(float("nan"), 1.0),
    lambda: rtn.equation7(0.5, -0.2),
    lambda: rtn.equation7(None, 1.0),
    lambda: rtn.equation8(float("nan"), 0.5, 0.6, 1.0),
    lambda: rtn.equation8(3.3, 0.5, -0.6, 1.0),
    lambda: rtn.moment_matched_lognormal(-1.0, 1.0),
    lambda: rtn.moment_matched_lognormal(1.0, float("nan")),
])
def test_equations_reject_garbled_input(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# Equations 7 and 8 gate
# ----------------------------------------------------------------------------

def test_equation_gate():
    began = time.perf_counter()
    rows = rtn.equation_gate()
    elapsed = time.perf_counter() - began

    assert [(row.kind, row.alpha) for row in rows] == [
        ("n", 1.0), ("n", 0.5), ("n", 0.2), ("p", 1.0), ("p", 0.5), ("p", 0.2)]
    for row in rows:
        assert abs(row.sum_error) <= rtn.GATE_LIMIT, row
        assert abs(row.recovered_error) <= rtn.GATE_LIMIT, row
        assert row.passed, row
    assert elapsed < 10.0


@pytest.mark.parametrize("value, passes", [
    (1.0201, False), (1.0199, True), (0.9799, False), (0.9801, True), (1.0, True),
])
def test_gate_limit(value, passes):
    assert rtn.within_gate(1.0, value) is passes


@pytest.mark.parametrize("reference, value", [
    (1.0, -0.5), (-1.0, 1.0), (1.0, float("nan")), (float("nan"), 1.0), (0.0, 1.0), (1.0, None),
])
def test_gate_rejects_garbled_sigma(reference, value):
    with pytest.raises(ValueError):
        rtn.within_gate(reference, value)


@pytest.mark.parametrize("samples, seed", [(1, 7), (0, 7), (1000, -1), (1000, "seven")])
def test_gate_rejects_bad_arguments(samples, seed):
    with pytest.raises(ValueError):
        rtn.equation_gate(samples, seed)


def test_gate_catches_a_wrong_equation7(monkeypatch):
    original = rtn.equation7
    monkeypatch.setattr(rtn, "equation7", lambda sigma, alpha: 1.05 * original(sigma, alpha))
    rows = rtn.equation_gate(samples=20000)
    assert not any(row.passed for row in rows)
    text, passed = rtn.report(samples=20000)
    assert not passed
    assert "The gate fails on 6 of 6 rows." in text


def test_fenton_wilkinson_error_grows_as_alpha_falls():
    rows = rtn.equation_gate(samples=200000)
    for kind in "np":
        errors = [abs(row.fenton_wilkinson) for row in rows if row.kind == kind]
        assert errors == sorted(errors)
        assert errors[0] > 0.01


# ----------------------------------------------------------------------------
# Alpha back-solve
# ----------------------------------------------------------------------------

def synthetic_column(alpha, mu_vth, sigma_vth):
    moments = rtn.delay_shift_moments([1e3, 1e3 * alpha], [mu_vth] * 2, [sigma_vth] * 2)
    return rtn.TableColumn("n", 120e-9, moments.ln_mu, moments.ln_sigma, mu_vth, sigma_vth)


@pytest.mark.parametrize("alpha", [0.4, 2.5, 0.2])
def test_back_solve_known_alpha(alpha):
    row = rtn.alpha_back_solve(synthetic_column(alpha, 1.5, 0.6))
    assert row.equation8 == pytest.approx(alpha, rel=1e-9)
    assert row.roots == pytest.approx(sorted((alpha, 1 / alpha)), rel=1e-9)
    assert row.nearer == pytest.approx(alpha, rel=1e-9)
    assert row.difference < 1e-9
    assert row.note == ""


def test_back_solve_no_real_root():
    assert rtn.alpha_roots_equation7(0.3, 1.0) is None
    column = rtn.TableColumn("p", 240e-9, 1.0, 0.3, 0.5, 1.0)
    row = rtn.alpha_back_solve(column)
    assert row.roots is None and row.nearer is None and row.difference is None
    assert row.note == "no real root"
    assert "no real root" in rtn.format_alpha([row])


def test_back_solve_negative_roots():
    roots = rtn.alpha_roots_equation7(0.8, 0.5)
    assert roots is not None and max(roots) < 0.0
    assert roots[0] * roots[1] == pytest.approx(1.0, rel=1e-12)
    row = rtn.alpha_back_solve(rtn.TableColumn("n", 120e-9, 3.0, 0.8, 2.0, 0.5))
    assert row.note == "no positive root"


def test_back_solve_equal_sigmas():
    assert rtn.alpha_roots_equation7(0.5, 0.5) == (0.0, math.inf)


def test_back_solve_zero_alpha():
    row = rtn.alpha_back_solve(rtn.TableColumn("n", 120e-9, 1.0, 0.5, 1.0, 0.5))
    assert row.equation8 == 0.0
    assert row.roots == (0.0, math.inf)
    assert row.difference is None and row.note == "equation 8 gives zero"


@pytest.mark.parametrize("sigma_delay, sigma_vth", [
    (0.0, 0.5), (0.5, 0.0), (-0.5, 0.5), (float("nan"), 0.5), (0.5, None),
])
def test_back_solve_rejects(sigma_delay, sigma_vth):
    with pytest.raises(ValueError):
        rtn.alpha_roots_equation7(sigma_delay, sigma_vth)


def test_table1_columns():
    assert len(rtn.TABLE1) == 6
    for column in rtn.TABLE1:
        row = rtn.alpha_back_solve(column)
        assert row.roots is not None
        assert row.roots[0] * row.roots[1] == pytest.approx(1.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_report_layout():
    text, passed = rtn.report(samples=20000)
    lines = text.splitlines()
    assert passed
    assert lines[0].startswith("Generated by `python -m fanos.rtn`")
    assert rtn.MODEL_STATEMENT in text
    for title in ("1. Shift model", "2. Equations 7 and 8 gate",
                  "3. Fenton-Wilkinson approximation error", "4. Alpha back-solved from Table 1"):
        assert title in lines
    assert sum(line.startswith(("nMOS", "pMOS")) for line in lines) == 6 + 6 + 6
