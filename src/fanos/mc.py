# ----------------------------------------------------------------------------
# mc.py    method 2: Monte Carlo at the reference point
# ----------------------------------------------------------------------------

import csv
import io
import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import ClassVar

import numpy as np

from fanos import cells, netlist, rtn, steps, tables, transient

SIGMA_SHARE = 0.20
SIGMA_FLOOR = 1e-12
RETRIED     = "retried"
SHIFT       = "shift_"

# The resampling seed is fixed, so a report made again from stored samples
# repeats its intervals to the last digit
BOOTSTRAP_RESAMPLES = 1000
BOOTSTRAP_SEED      = 1
BOOTSTRAP_SHARE     = 0.90


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reruns:
    """Stored samples run again: those of another seed, model, netlist or
    deck, and those that could not be read."""
    stale:   int = 0
    damaged: int = 0


@dataclass
class SampleTask(tables.BasePointTask):
    sample:  int  = -1
    shifts:  dict = field(default_factory=dict)

    shift_sources: ClassVar[bool] = True

    @property
    def label(self):
        which = "nominal" if self.sample < 0 else f"sample {self.sample}"
        return f"{self.cell.name} {self.corner.name} {which}"


# ----------------------------------------------------------------------------
# Sample keys
# ----------------------------------------------------------------------------

def run_key(seed, netlist_path, corner, cell, thresholds, include=None):
    """What a stored sample depends on besides its own deck: seed, shift
    model and the inputs of any stored point."""
    model = (rtn.MODEL_STATEMENT, sorted(rtn.LOG_MU.items()), sorted(rtn.LOG_SIGMA_120.items()),
             sorted(rtn.WIDTH_EXPONENT.items()))
    return tables.digest(seed, model, tables.inputs_key(netlist_path, cell, corner, thresholds,
                                                        include))


def sample_key(base, task, deck_text):
    return tables.point_key(tables.digest(base, task.sample), deck_text)


# ----------------------------------------------------------------------------
# One sample
# ----------------------------------------------------------------------------

def sample_point(folder, task):
    started = tables.core_clock()
    load = task.cell.load_index[task.column] * 1e-12
    _, _, run, edges = tables.run_point(folder, task, [transient.Variant(load, task.shifts)],
                                        name="sample")
    figures = {f"{arc}/{edge}/{quantity}": getattr(e, quantity)
               for (arc, edge), e in edges.items() for quantity in ("delay", "transition")}
    result = {"sample": task.sample, "key": task.key, "retried": run.retried,
              "refined": run.refined,
              "core_seconds": tables.core_seconds(started),
              "resident_mb": round(run.resident_mb, 1), "figures": figures}
    tables.write_atomic(task.output, result)
    return result


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def folder_of(root, corner, cell):
    return Path(root) / corner.name / cell.name


def transistor_names(cell):
    """The transistors of the cell's extracted netlist, in the order of the
    shift columns."""
    path = tables.extracted_path(cell.name)
    return [t.name for t in netlist.read_subckt(path, cell.name).transistors]


def run(cell, corner, thresholds, root, samples, seed, workers=None):
    """Runs exactly the samples that are missing, damaged or made by another
    seed, model, netlist or deck; returns (nominal, rows, Reruns, draws,
    transistor names)."""
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    folder = folder_of(root, corner, cell)
    include, lines = tables.cell_models(subckt, corner)
    base = run_key(seed, path, corner, cell, thresholds, include)
    names = [t.name for t in subckt.transistors]
    draws = rtn.draw_shifts([t.kind for t in subckt.transistors],
                            [t.width_m for t in subckt.transistors], seed, samples)
    row, column = cells.REFERENCE_POINT

    # Samples run at the step that the sensitivity deck of the same point
    # settled at, so that both methods meet on one step
    halvings = steps.read(cell, corner.name)
    if "reference" not in halvings:
        raise MonteCarloError(f"{steps.path_of(cell)} gives no step for the reference point at "
                              f"{corner.name}: run fanos sens --corner {corner.name} --prove")
    halvings = halvings["reference"]

    tasks = []
    for sample in range(-1, samples):
        shifts = {} if sample < 0 else dict(zip(names, draws[sample].tolist()))
        output = folder / "samples" / ("nominal.json" if sample < 0 else f"{sample:05d}.json")
        task = SampleTask(cell, corner, thresholds, row, column, path, subckt, output, sample,
                          shifts, models=lines, halvings=halvings)
        load = cell.load_index[column] * 1e-12
        deck = tables.first_deck(task, [transient.Variant(load, shifts)], "sample")
        task.key = sample_key(base, task, deck)
        tasks.append(task)

    kept, states = tables.run_samples(sample_point, tasks, root, workers,
                                      f"{cell.name} {corner.name} Monte Carlo")
    nominal = kept.pop(-1)
    rows = [kept[sample] for sample in range(samples)]
    return nominal, rows, Reruns(states.count("stale"), states.count("damaged")), draws, names


def table_text(header, nominal, rows, draws, names):
    """The per-sample table: figures, shifts and whether the sample was
    retried at half the step."""
    labels = sorted(nominal["figures"])
    buffer = io.StringIO()
    buffer.write(f"# {header}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["sample"] + labels + [f"{SHIFT}{name}" for name in names] + [RETRIED])
    writer.writerow(["nominal"] + [f"{nominal['figures'][label]:.6e}" for label in labels]
                    + ["0"] * len(names) + [int(bool(nominal.get("retried")))])
    for row, shifts in zip(rows, draws):
        writer.writerow([row["sample"]] + [f"{row['figures'][label]:.6e}" for label in labels]
                        + [f"{value:.6e}" for value in shifts] + [int(bool(row.get("retried")))])
    return buffer.getvalue()


def write_table(path, header, nominal, rows, draws, names):
    tables.write_text_atomic(path, table_text(header, nominal, rows, draws, names))


def read_table(path):
    """Nominal figures and per-sample figures from a written table."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"Monte Carlo table {path} not found")
    return parse_table(path.read_text(), path)


def retried_samples(text, path):
    """The samples of a table marked as retried, 'nominal' among them."""
    rows = list(csv.reader(text.splitlines()[1:]))
    if not rows or RETRIED not in rows[0]:
        return []
    column = rows[0].index(RETRIED)
    return [row[0] for row in rows[1:] if len(row) > column and row[column] == "1"]


def table_rows(text, path):
    """The column header and the rows of a table given as text, each row
    as long as the header, the nominal row first and the samples numbered
    in order; path names it in errors."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#"):
        raise MonteCarloError(f"{path}: the first line must name the run")
    reader = csv.reader(lines[1:])
    try:
        header = next(reader)
        rows = [row for row in reader]
    except StopIteration:
        raise MonteCarloError(f"{path}: no column header") from None
    if not header or header[0] != "sample":
        raise MonteCarloError(f"{path}: the column header must begin with 'sample'")
    for number, row in enumerate(rows, 3):
        if len(row) != len(header):
            raise MonteCarloError(f"{path}:{number}: {len(row)} fields against "
                                  f"{len(header)} columns")
    if not rows or rows[0][0] != "nominal" or len(rows) < 3:
        raise MonteCarloError(f"{path}: a nominal row and at least two samples are needed")
    if [row[0] for row in rows[1:]] != [str(n) for n in range(len(rows) - 1)]:
        raise MonteCarloError(f"{path}: samples are not numbered 0 to {len(rows) - 2} in order")
    return header, rows


def parse_table(text, path):
    """The figures of a table given as text; path names it in errors."""
    header, rows = table_rows(text, path)
    labels = [h for h in header[1:] if not h.startswith(SHIFT) and h != RETRIED]
    if not labels:
        raise MonteCarloError(f"{path}: no figure column")
    if RETRIED in header:
        column = header.index(RETRIED)
        marks = {row[column] for row in rows}
        if not marks <= {"0", "1"}:
            raise MonteCarloError(f"{path}: the {RETRIED} column holds "
                                  f"{', '.join(sorted(marks - {'0', '1'}))}, not 0 or 1")
    try:
        values = np.array([[float(x) for x in row[1:1 + len(labels)]] for row in rows])
    except ValueError as error:
        raise MonteCarloError(f"{path}: {error}") from None
    if values.shape[1] != len(labels) or not np.all(np.isfinite(values)):
        raise MonteCarloError(f"{path}: a row is short or holds a non-finite value")
    return labels, values[0], values[1:]


def parse_shifts(text, path):
    """The transistors of a table's shift columns and each sample's shifts
    in volts; path names it in errors."""
    header, rows = table_rows(text, path)
    columns = [number for number, name in enumerate(header) if name.startswith(SHIFT)]
    if not columns:
        raise MonteCarloError(f"{path}: no shift column")
    shifts = np.empty((len(rows) - 1, len(columns)))
    for number, row in enumerate(rows[1:], 4):
        for place, column in enumerate(columns):
            try:
                value = float(row[column])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MonteCarloError(f"{path}:{number}: {header[column]} holds "
                                      f"'{row[column]}', not a finite shift")
            shifts[number - 4, place] = value
    return [header[column][len(SHIFT):] for column in columns], shifts


# ----------------------------------------------------------------------------
# Method comparison
# ----------------------------------------------------------------------------

def sigma_holds(linear, monte_carlo):
    """Sensitivity sigma within 20% or 1 ps of the Monte Carlo sigma."""
    if not (np.isfinite(linear) and np.isfinite(monte_carlo)) or monte_carlo < 0 or linear < 0:
        raise MonteCarloError(f"sigmas {linear!r} and {monte_carlo!r} can't be compared")
    return abs(linear - monte_carlo) <= max(SIGMA_SHARE * monte_carlo, SIGMA_FLOOR)


def match_transistors(names, reference_k, source, summary):
    """Refuses method 1's k unless they list the transistors of source in
    its order; source and summary name the two sides in errors."""
    listed = reference_k.get("transistors") if isinstance(reference_k, dict) else None
    if not isinstance(listed, list):
        raise MonteCarloError(f"{summary} lists no transistors under reference_k")
    if len(listed) != len(names):
        raise MonteCarloError(f"{source} lists {len(names)} transistors against "
                              f"{len(listed)} in {summary}")
    for place, (name, other) in enumerate(zip(names, listed), 1):
        if name != other:
            raise MonteCarloError(f"{source} lists {name} as transistor {place} where "
                                  f"{summary} lists {other}")


def linear_shifts(labels, names, shifts, reference_k, source, summary):
    """Method 1's shift of each label on each sample's own draws,
    sum_i k_i dV_i, as samples by labels."""
    match_transistors(names, reference_k, source, summary)
    found = reference_k.get("k")
    k = []
    for label in labels:
        values = found.get(label) if isinstance(found, dict) else None
        if values is None:
            raise MonteCarloError(f"{summary} holds no k of {label} under reference_k")
        if (not isinstance(values, list) or len(values) != len(names)
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                           and math.isfinite(value) for value in values)):
            raise MonteCarloError(f"{summary}: k of {label} is not {len(names)} finite numbers")
        k.append(values)
    return shifts @ np.array(k, dtype=float).T


def bootstrap_interval(shifts):
    """The interval that holds the middle BOOTSTRAP_SHARE of the sigmas of
    resamples drawn with replacement."""
    generator = np.random.default_rng(BOOTSTRAP_SEED)
    picks = generator.integers(0, len(shifts), size=(BOOTSTRAP_RESAMPLES, len(shifts)))
    sigmas = np.std(np.asarray(shifts)[picks], axis=1, ddof=1)
    tail = (1 - BOOTSTRAP_SHARE) / 2
    low, high = np.quantile(sigmas, [tail, 1 - tail])
    return float(low), float(high)


def compare(labels, nominal, samples, reference, predicted):
    """Per label: Monte Carlo mean shift and sigma against the linear
    method's exact figures at the same point, with the bootstrap interval
    of the sample sigma and the sigma of method 1's prediction on the same
    draws."""
    if np.shape(predicted) != np.shape(samples):
        raise MonteCarloError(f"a linear prediction of shape {np.shape(predicted)} against "
                              f"samples of shape {np.shape(samples)}")
    rows = {}
    for number, label in enumerate(labels):
        if label not in reference:
            raise MonteCarloError(f"no sensitivity result for {label}")
        shifts = samples[:, number] - nominal[number]
        linear = reference[label]
        sigma = float(np.std(shifts, ddof=1))
        low, high = bootstrap_interval(shifts)
        rows[label] = {"mc_mean": float(np.mean(shifts)), "mc_sigma": sigma,
                       "mc_sigma_low": low, "mc_sigma_high": high,
                       "paired_sigma": float(np.std(predicted[:, number], ddof=1)),
                       "linear_mean": float(linear["mean"]), "linear_sigma": float(linear["std"]),
                       "error": (float(linear["std"]) - sigma) / sigma if sigma else float("inf"),
                       "holds": sigma_holds(float(linear["std"]), sigma)}
    return rows


def arcs_passed(rows):
    """Arcs whose every edge and quantity held."""
    verdict = {}
    for label, row in rows.items():
        arc = label.split("/")[0]
        verdict[arc] = verdict.get(arc, True) and row["holds"]
    return verdict
