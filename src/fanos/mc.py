# ----------------------------------------------------------------------------
# mc.py    method 2: Monte Carlo at the reference point
# ----------------------------------------------------------------------------

import csv
import io
from dataclasses import dataclass, field
from pathlib import Path
from typing import ClassVar

import numpy as np

from fanos import cells, netlist, rtn, steps, tables, transient

SIGMA_SHARE = 0.20
SIGMA_FLOOR = 1e-12
RETRIED     = "retried"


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
    writer.writerow(["sample"] + labels + [f"shift_{name}" for name in names] + [RETRIED])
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


def parse_table(text, path):
    """The figures of a table given as text; path names it in errors."""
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
    labels = [h for h in header[1:] if not h.startswith("shift_") and h != RETRIED]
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


# ----------------------------------------------------------------------------
# Method comparison
# ----------------------------------------------------------------------------

def sigma_holds(linear, monte_carlo):
    """Sensitivity sigma within 20% or 1 ps of the Monte Carlo sigma."""
    if not (np.isfinite(linear) and np.isfinite(monte_carlo)) or monte_carlo < 0 or linear < 0:
        raise MonteCarloError(f"sigmas {linear!r} and {monte_carlo!r} can't be compared")
    return abs(linear - monte_carlo) <= max(SIGMA_SHARE * monte_carlo, SIGMA_FLOOR)


def compare(labels, nominal, samples, reference):
    """Per label: Monte Carlo mean shift and sigma against the linear
    method's exact figures at the same point."""
    rows = {}
    for number, label in enumerate(labels):
        if label not in reference:
            raise MonteCarloError(f"no sensitivity result for {label}")
        shifts = samples[:, number] - nominal[number]
        linear = reference[label]
        sigma = float(np.std(shifts, ddof=1))
        rows[label] = {"mc_mean": float(np.mean(shifts)), "mc_sigma": sigma,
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
