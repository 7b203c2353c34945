# ----------------------------------------------------------------------------
# rtn.py    RTN shift model, equations 7 and 8, alpha back-solve
# ----------------------------------------------------------------------------

import math
import sys
from typing import NamedTuple

import numpy as np


class RtnError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Table 1
# ----------------------------------------------------------------------------

class TableColumn(NamedTuple):
    kind:        str
    width_m:     float
    mu_delay:    float
    sigma_delay: float
    mu_vth:      float
    sigma_vth:   float


# The RTN ring-oscillator paper, section 4.3, Table 1. The delay columns are
# the lognormal parameters of dD / k1 and the vth columns those of the
# threshold shift, both read as ln of a shift in mV.
TABLE1 = (
    TableColumn("n", 120e-9, 3.3, 0.59, 2.2,  0.76),
    TableColumn("n", 240e-9, 1.1, 0.50, 0.16, 0.66),
    TableColumn("n", 360e-9, 1.4, 0.38, 0.51, 0.51),
    TableColumn("p", 120e-9, 2.1, 0.57, 1.1,  0.75),
    TableColumn("p", 240e-9, 1.9, 0.43, 0.96, 0.57),
    TableColumn("p", 360e-9, 2.0, 0.35, 1.0,  0.47),
)


# ----------------------------------------------------------------------------
# Shift model
# ----------------------------------------------------------------------------

REFERENCE_WIDTH = 120e-9
MAXIMUM_WIDTH   = 100e-6

REFERENCE_COLUMNS = {column.kind: column for column in TABLE1 if column.width_m == REFERENCE_WIDTH}

LOG_MU         = {kind: column.mu_vth for kind, column in REFERENCE_COLUMNS.items()}
LOG_SIGMA_120  = {kind: column.sigma_vth for kind, column in REFERENCE_COLUMNS.items()}
WIDTH_EXPONENT = {"n": -0.32, "p": -0.41}

DEVICE_NAME = {"n": "nMOS", "p": "pMOS"}

MODEL_STATEMENT = (
    f"Each transistor's threshold shift dV is lognormal with ln(dV / 1 mV) ~ N(mu, s^2). "
    f"Table 1 of the RTN ring-oscillator paper (section 4.3) is read as the natural log of "
    f"the shift in millivolts, and its 120 nm devices give mu = {LOG_MU['n']}, "
    f"s = {LOG_SIGMA_120['n']} for nMOS and mu = {LOG_MU['p']}, s = {LOG_SIGMA_120['p']} "
    f"for pMOS. The log-space sigma is scaled with width as s(W) = s120 * (W / 120 nm)^"
    f"{WIDTH_EXPONENT['n']} for nMOS and ^{WIDTH_EXPONENT['p']} for pMOS (section 4.5), "
    f"and mu is held at its 120 nm value. These are 65 nm measurements carried over to sky130."
)


def log_params(kind, width_m):
    if kind not in LOG_MU:
        raise RtnError(f"unknown transistor kind {kind!r}, expected 'n' or 'p'")
    try:
        width = float(width_m)
    except (TypeError, ValueError):
        raise RtnError(f"transistor width {width_m!r} is not a number") from None
    if not math.isfinite(width) or width <= 0.0:
        raise RtnError(f"transistor width must be positive and finite, got {width_m!r}")

    # A width in micrometres passed as metres would give a near-zero sigma
    # without any other sign, so widths beyond any standard cell are refused.
    if width > MAXIMUM_WIDTH:
        raise RtnError(f"transistor width {width_m!r} m is beyond {MAXIMUM_WIDTH} m, "
                       f"widths are in metres")

    sigma = LOG_SIGMA_120[kind] * (width / REFERENCE_WIDTH) ** WIDTH_EXPONENT[kind]
    return LOG_MU[kind], sigma


def lognormal_moments(mu, sigma):
    mean = math.exp(mu + sigma ** 2 / 2)
    return mean, mean * math.sqrt(math.expm1(sigma ** 2))


def lognormal_skewness(sigma):
    spread = math.expm1(sigma ** 2)
    return (spread + 3.0) * math.sqrt(spread)


def shift_moments(kind, width_m):
    mean_mv, std_mv = lognormal_moments(*log_params(kind, width_m))
    return mean_mv * 1e-3, std_mv * 1e-3


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise RtnError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def draw_shifts(kinds, widths_m, seed, samples, start=0):
    kinds = list(kinds)
    widths = list(widths_m)
    if len(kinds) != len(widths):
        raise RtnError(f"{len(kinds)} transistor kinds against {len(widths)} widths")
    if not kinds:
        raise RtnError("no transistors to draw shifts for")
    seed = _count("seed", seed, 0)
    samples = _count("samples", samples, 1)
    start = _count("start", start, 0)

    params = np.array([log_params(kind, width) for kind, width in zip(kinds, widths)])
    mu, sigma = params[:, 0], params[:, 1]

    # Sample i always takes child i of the seed, so a sample's shifts do not
    # depend on which other samples are drawn or in what order.
    children = np.random.SeedSequence(seed).spawn(start + samples)
    shifts = np.empty((samples, len(kinds)))
    for row, child in enumerate(children[start:]):
        normal = np.random.Generator(np.random.PCG64(child)).standard_normal(len(kinds))
        shifts[row] = 1e-3 * np.exp(mu + sigma * normal)
    return shifts


# ----------------------------------------------------------------------------
# Equations 7 and 8
# ----------------------------------------------------------------------------

class Moments(NamedTuple):
    mean:     float
    std:      float
    skewness: float | None
    ln_mu:    float | None
    ln_sigma: float | None
    void:     bool


def moment_matched_lognormal(mean, variance):
    if not (math.isfinite(mean) and math.isfinite(variance)) or mean <= 0.0 or variance < 0.0:
        raise RtnError(f"no lognormal matches mean {mean!r} and variance {variance!r}")
    ln_variance = math.log1p(variance / mean ** 2)
    return math.log(mean) - ln_variance / 2, math.sqrt(ln_variance)


def _vector(name, values):
    try:
        vector = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError):
        raise RtnError(f"{name} holds a value that is not a number") from None
    if not np.all(np.isfinite(vector)):
        raise RtnError(f"{name} holds a non-finite value")
    return vector


def delay_shift_moments(k, mu, s):
    """Moments of dD = sum(k_i dV_i) with k_i per volt and ln(dV_i / 1 mV)
    ~ N(mu_i, s_i^2), in the unit of k times volts."""
    k = _vector("k", k)
    mu = _vector("mu", mu)
    s = _vector("s", s)
    if not (k.size == mu.size == s.size) or k.size == 0:
        raise RtnError(f"k, mu and s must be non-empty and of one length, "
                       f"got {k.size}, {mu.size} and {s.size}")
    if np.any(s < 0.0):
        raise RtnError("s holds a negative log-space sigma")

    term_mean = 1e-3 * np.exp(mu + s ** 2 / 2)
    term_variance = term_mean ** 2 * np.expm1(s ** 2)
    mean = float(np.sum(k * term_mean))
    variance = float(np.sum(k ** 2 * term_variance))

    signs = set(np.sign(k[k != 0.0]))
    if len(signs) != 1:
        return Moments(mean, math.sqrt(variance), None, None, None, True)

    # With every k negative the lognormal is fitted to -dD, so ln_mu and
    # ln_sigma describe -dD and the skewness is negated.
    sign = signs.pop()
    ln_mu, ln_sigma = moment_matched_lognormal(sign * mean, variance)
    skewness = sign * lognormal_skewness(ln_sigma)
    return Moments(mean, math.sqrt(variance), float(skewness), ln_mu, ln_sigma, False)


def _check(name, value, least=0.0):
    number = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)
    if not number or not math.isfinite(value) or value < least:
        raise RtnError(f"{name} must be a finite number of at least {least}, got {value!r}")
    return float(value)


def equation7(sigma_delay, alpha):
    """sigma of ln dVth from sigma of ln(dD / k1) and alpha = k2 / k1."""
    sigma_delay = _check("sigma_delay", sigma_delay)
    alpha = _check("alpha", alpha)
    ratio = ((1 + alpha) ** 2 * math.exp(sigma_delay ** 2) - 2 * alpha) / (1 + alpha ** 2)
    return math.sqrt(math.log(ratio))


def equation8(mu_delay, sigma_delay, sigma_vth, alpha):
    """mu of ln dVth from the parameters of ln(dD / k1), sigma of ln dVth and alpha."""
    mu_delay = _check("mu_delay", mu_delay, -math.inf)
    sigma_delay = _check("sigma_delay", sigma_delay)
    sigma_vth = _check("sigma_vth", sigma_vth)
    alpha = _check("alpha", alpha)
    return mu_delay - sigma_vth ** 2 / 2 - math.log(1 + alpha) + sigma_delay ** 2 / 2


# ----------------------------------------------------------------------------
# Alpha back-solve
# ----------------------------------------------------------------------------

class AlphaRow(NamedTuple):
    column:     TableColumn
    equation8:  float
    roots:      tuple | None
    nearer:     float | None
    difference: float | None
    note:       str


def alpha_from_equation8(mu_delay, sigma_delay, mu_vth, sigma_vth):
    mu_delay = _check("mu_delay", mu_delay, -math.inf)
    mu_vth = _check("mu_vth", mu_vth, -math.inf)
    sigma_delay = _check("sigma_delay", sigma_delay)
    sigma_vth = _check("sigma_vth", sigma_vth)
    return math.exp(mu_delay - mu_vth - sigma_vth ** 2 / 2 + sigma_delay ** 2 / 2) - 1


def alpha_roots_equation7(sigma_delay, sigma_vth):
    """Roots in alpha of (A - B) alpha^2 + 2 (A - 1) alpha + (A - B) = 0 with
    A = exp(sigma_delay^2) and B = exp(sigma_vth^2), or None if not real."""
    sigma_delay = _check("sigma_delay", sigma_delay)
    sigma_vth = _check("sigma_vth", sigma_vth)
    if sigma_delay == 0.0 or sigma_vth == 0.0:
        raise RtnError("equation 7 needs both log-space sigmas above zero")
    delay_factor = math.exp(sigma_delay ** 2)
    vth_factor = math.exp(sigma_vth ** 2)

    discriminant = (delay_factor - 1) ** 2 - (delay_factor - vth_factor) ** 2
    if discriminant < 0.0:
        return None
    if delay_factor == vth_factor:
        return 0.0, math.inf

    # The roots multiply to 1, so the larger one is taken where no
    # cancellation occurs and the other is its reciprocal.
    larger = -((delay_factor - 1) + math.sqrt(discriminant)) / (delay_factor - vth_factor)
    return tuple(sorted((larger, 1.0 / larger)))


def alpha_back_solve(column):
    from_equation8 = alpha_from_equation8(column.mu_delay, column.sigma_delay,
                                          column.mu_vth, column.sigma_vth)
    roots = alpha_roots_equation7(column.sigma_delay, column.sigma_vth)
    if roots is None:
        return AlphaRow(column, from_equation8, None, None, None, "no real root")

    nearer = min(roots, key=lambda root: abs(root - from_equation8))
    if from_equation8 == 0.0:
        return AlphaRow(column, from_equation8, roots, nearer, None, "equation 8 gives zero")
    difference = abs(nearer - from_equation8) / abs(from_equation8)
    note = "" if max(roots) > 0.0 else "no positive root"
    return AlphaRow(column, from_equation8, roots, nearer, difference, note)


# ----------------------------------------------------------------------------
# Equations 7 and 8 gate
# ----------------------------------------------------------------------------

GATE_SEED    = 20815
GATE_SAMPLES = 10 ** 6
GATE_ALPHAS  = (1.0, 0.5, 0.2)
GATE_LIMIT   = 0.02


class GateRow(NamedTuple):
    kind:             str
    alpha:            float
    sigma_predicted:  float
    sigma_sample:     float
    sum_error:        float
    sigma_input:      float
    sigma_recovered:  float
    recovered_error:  float
    sigma_matched:    float
    sigma_log_fit:    float
    fenton_wilkinson: float
    passed:           bool


def relative_error(reference, value):
    reference = _check("reference sigma", reference)
    value = _check("compared sigma", value)
    if reference == 0.0:
        raise RtnError("reference sigma is zero")
    return (value - reference) / reference


def within_gate(reference, value, limit=GATE_LIMIT):
    return abs(relative_error(reference, value)) <= limit


def equation_gate(samples=GATE_SAMPLES, seed=GATE_SEED):
    samples = _count("samples", samples, 2)
    seed = _count("seed", seed, 0)
    children = np.random.SeedSequence(seed).spawn(len(LOG_MU))

    rows = []
    for kind, child in zip(sorted(LOG_MU), children):
        mu, sigma = LOG_MU[kind], LOG_SIGMA_120[kind]
        generator = np.random.Generator(np.random.PCG64(child))
        first = np.exp(mu + sigma * generator.standard_normal(samples))
        second = np.exp(mu + sigma * generator.standard_normal(samples))

        # Sensitivities of 1e3 per volt put the predicted sum in mV, the
        # unit of the drawn terms.
        for alpha in GATE_ALPHAS:
            total = first + alpha * second
            predicted = delay_shift_moments([1e3, 1e3 * alpha], [mu, mu], [sigma, sigma])

            # check (a) on the sum
            sigma_sample = float(np.std(total, ddof=1))

            # check (b) through equation 7
            _, sigma_delay = moment_matched_lognormal(float(np.mean(total)),
                                                      float(np.var(total, ddof=1)))
            recovered = equation7(sigma_delay, alpha)

            # log-space fit
            log_fit = float(np.std(np.log(total), ddof=1))

            rows.append(GateRow(
                kind, alpha,
                predicted.std, sigma_sample, relative_error(predicted.std, sigma_sample),
                sigma, recovered, relative_error(sigma, recovered),
                predicted.ln_sigma, log_fit, relative_error(predicted.ln_sigma, log_fit),
                within_gate(predicted.std, sigma_sample) and within_gate(sigma, recovered)))
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def format_table(header, rows):
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    lines = []
    for row in cells:
        text = [row[0].ljust(widths[0])]
        text += [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(text).rstrip())
    return "\n".join(lines)


def _percent(value):
    return f"{100 * value:+.2f}%"


def format_gate(rows):
    header = ("Device", "alpha", "sigma S predicted (mV)", "sigma S sample (mV)", "error (a)",
              "s input", "s recovered", "error (b)", "Result")
    body = [(DEVICE_NAME[row.kind], f"{row.alpha:.1f}",
             f"{row.sigma_predicted:.4f}", f"{row.sigma_sample:.4f}", _percent(row.sum_error),
             f"{row.sigma_input:.4f}", f"{row.sigma_recovered:.4f}", _percent(row.recovered_error),
             "pass" if row.passed else "fail") for row in rows]
    return format_table(header, body)


def format_fenton_wilkinson(rows):
    header = ("Device", "alpha", "ln-sigma by equations 7 and 8", "std of ln S", "difference")
    body = [(DEVICE_NAME[row.kind], f"{row.alpha:.1f}", f"{row.sigma_matched:.4f}",
             f"{row.sigma_log_fit:.4f}", _percent(row.fenton_wilkinson)) for row in rows]
    return format_table(header, body)


def format_alpha(rows):
    header = ("Device", "W (nm)", "mu D/k1", "s D/k1", "mu Vth", "s Vth",
              "alpha eq. 8", "root 1 eq. 7", "root 2 eq. 7", "nearer root", "difference", "Note")
    body = []
    for row in rows:
        column = row.column
        if row.roots is None:
            roots = ("none", "none", "none", "")
        else:
            difference = "" if row.difference is None else f"{100 * row.difference:.1f}%"
            roots = (f"{row.roots[0]:.3f}", f"{row.roots[1]:.3f}", f"{row.nearer:.3f}", difference)
        body.append((DEVICE_NAME[column.kind], f"{column.width_m * 1e9:.0f}",
                     f"{column.mu_delay:.2f}", f"{column.sigma_delay:.2f}", f"{column.mu_vth:.2f}",
                     f"{column.sigma_vth:.2f}", f"{row.equation8:.3f}", *roots, row.note))
    return format_table(header, body)


def report(samples=GATE_SAMPLES, seed=GATE_SEED):
    rows = equation_gate(samples, seed)
    alpha_rows = [alpha_back_solve(column) for column in TABLE1]
    failed = sum(not row.passed for row in rows)
    verdict = (f"The gate passes on all {len(rows)} rows." if not failed else
               f"The gate fails on {failed} of {len(rows)} rows.")
    limit = f"{100 * GATE_LIMIT:.0f}%"

    blocks = [
        f"Generated by `python -m fanos.rtn` with gate seed {seed} and {samples} samples a row.",
        "1. Shift model",
        MODEL_STATEMENT,
        "2. Equations 7 and 8 gate",
        f"Each row sums two independent shifts of one device type, S = dV1 + alpha dV2, at the "
        f"120 nm parameters of Table 1 over {samples} fixed-seed samples. Check (a) compares the "
        f"standard deviation of S predicted from the parameters with that of the sample. Check (b) "
        f"takes the moment-matched log-sigma of the sample and recovers the input log-sigma "
        f"through equation 7. A row passes when both errors lie within {limit}, and the results "
        f"are listed below.",
        format_gate(rows),
        verdict,
        "3. Fenton-Wilkinson approximation error",
        "Equations 7 and 8 match the mean and variance of S, which is not the same as fitting a "
        "normal distribution to ln S. The table below sets the moment-matched log-sigma of S, "
        "computed from the parameters, beside the standard deviation of ln S over the same "
        "sample. The difference is printed for information and is not gated.",
        format_fenton_wilkinson(rows),
        "4. Alpha back-solved from Table 1",
        "Table 1 of the RTN ring-oscillator paper (section 4.3) gives, for each device type and "
        "width, the lognormal parameters of dD / k1 and of the threshold shift to two "
        "significant figures. Equation 8 solved for alpha gives one value. Equation 7 gives "
        "(A - B) a^2 + 2 (A - 1) a + (A - B) = 0 with A = exp(s_D^2) and B = exp(s_V^2), whose "
        "roots come as a pair alpha and 1/alpha. The table below prints both roots and the "
        "relative difference of the nearer one to the value of equation 8. These figures are "
        "compared, not gated.",
        format_alpha(alpha_rows),
    ]

    return "\n\n".join(blocks), failed == 0


def main():
    text, passed = report()
    print(text)
    if not passed:
        sys.exit("equations 7 and 8 gate failed, see the table above")


if __name__ == "__main__":
    main()
