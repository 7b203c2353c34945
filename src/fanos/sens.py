# ----------------------------------------------------------------------------
# sens.py    method 1: linear threshold sensitivities
# ----------------------------------------------------------------------------

import dataclasses
import json
from dataclasses import dataclass
from pathlib import Path
from typing import ClassVar

import numpy as np

from fanos import cells, jobs, netlist, rtn, steps, tables, transient

STEP = 0.010

# A k whose effect over the step is below the crossing resolution of the
# decks cannot be told from zero, so its sign is not used to void the fit.
CROSSING_RESOLUTION = 0.02e-12
K_FLOOR = CROSSING_RESOLUTION / STEP

CURVATURE_BOUND = 0.05

INTERPOLATION_SHARE = 0.05
INTERPOLATION_FLOOR = 0.1e-12

QUANTITIES = ("delay", "transition")

# Core-seconds of each point of a finished run, by file name, which the
# committed study keeps so that a fresh run has an estimate
COSTS = "core_seconds.json"
STUDY = Path("reports") / "data" / "sens"


class SensError(RuntimeError):
    pass


@dataclass
class SensTask(tables.PointTask):
    shifts:  tuple = ()
    at:      tuple = ()
    unseen:  bool  = True

    shift_sources: ClassVar[bool] = True

    @property
    def slew(self):
        return self.at[0] if self.at else super().slew

    @property
    def load(self):
        return self.at[1] if self.at else super().load

    @property
    def label(self):
        if self.at:
            where = "unseen point" if self.unseen else "point"
            return (f"{self.cell.name} {self.corner.name} sensitivities at {where} "
                    f"({self.row + 1:g},{self.column + 1:g})")
        return f"{self.cell.name} {self.corner.name} sensitivities at ({self.row + 1},{self.column + 1})"


def key(arc, edge, quantity):
    return f"{arc}/{edge}/{quantity}"


# ----------------------------------------------------------------------------
# One index point
# ----------------------------------------------------------------------------

def deck_variants(task):
    """The nominal instance, one instance per transistor shifted by h, and
    any further shifted instances the task asks for."""
    load = task.load * 1e-12
    names = [t.name for t in task.subckt.transistors]
    variants = [transient.Variant(load)]
    variants += [transient.Variant(load, {name: STEP}) for name in names]
    variants += [transient.Variant(load, {name: shift}) for name, shift in task.shifts]
    return variants


def keyed(task, base):
    task.inputs = base
    task.key = key_at(task, task.halvings)
    return tables.stored(task.output, task.key) is None


def key_at(task, halvings):
    task = dataclasses.replace(task, halvings=halvings)
    return tables.point_key(task.inputs, tables.first_deck(task, deck_variants(task), "sens"))


def measure_point(folder, task):
    """k of every transistor on every timed edge at one index point, with
    the plan and plot it came from. Every variant is an instance of one
    deck, so all share one time grid."""
    started = tables.core_clock()
    names = [t.name for t in task.subckt.transistors]
    variants = deck_variants(task)
    plan, plot, run, first = tables.run_point(folder, task, variants, name="sens")
    edges = [first] + [transient.measure_edges(plot, plan, task.cell, number, task.corner.vdd,
                                               task.thresholds)
                       for number in range(1, len(variants))]

    nominal, k, extra = {}, {}, {}
    for (arc, edge), figures in edges[0].items():
        for quantity in QUANTITIES:
            base = getattr(figures, quantity)
            name = key(arc, edge, quantity)
            nominal[name] = base
            k[name] = [(getattr(edges[1 + i][(arc, edge)], quantity) - base) / STEP
                       for i in range(len(names))]
            extra[name] = [getattr(edges[1 + len(names) + i][(arc, edge)], quantity) - base
                           for i in range(len(task.shifts))]

    result = {"key": task.key, "row": task.row, "column": task.column, "step": STEP,
              "tmax": plan.tmax * task.step_scale, "halvings": task.halvings,
              "stop": plan.stop, "retried": run.retried, "refined": run.refined,
              "core_seconds": tables.core_seconds(started),
              "resident_mb": round(run.resident_mb, 1), "transistors": names,
              "nominal": nominal, "k": k}
    if task.shifts:
        result["shifts"] = [list(pair) for pair in task.shifts]
        result["shifted"] = extra
    counts = transient.points_after_ramps(plot.vector("time").real, plan)
    return result, counts


def sensitivity_point(folder, task):
    result, _ = measure_point(folder, task)
    tables.write_atomic(task.output, result)
    return result


def proven_point(folder, task):
    """The point at its step and at half of it, halved again while a figure
    moves past its bound. The point is stored at the last step that held,
    or at the finest step but one with its misses, and the proof goes with
    it."""
    def run_at(halvings):
        shifted = dataclasses.replace(task, halvings=halvings, key=key_at(task, halvings))
        return measure_point(Path(folder) / f"halved_{halvings}", shifted)

    def judge(coarse, fine):
        (full, full_counts), (half, half_counts) = coarse, fine
        return steps.proof(full["nominal"], half["nominal"], full_counts, half_counts,
                           point_moments(full, task.subckt.transistors),
                           point_moments(half, task.subckt.transistors))

    result = steps.settled(run_at, judge, task.halvings)
    tables.write_atomic(task.output, result)
    return result


# ----------------------------------------------------------------------------
# Moments
# ----------------------------------------------------------------------------

def exact_skewness(k, mu, s):
    """Skewness of sum(k_i dV_i) from the third cumulants of independent
    lognormal terms, with no fitted distribution."""
    k = np.asarray(k, dtype=float)
    mu = np.asarray(mu, dtype=float)
    s = np.asarray(s, dtype=float)
    spread = np.expm1(s ** 2)
    sigma = 1e-3 * np.exp(mu + s ** 2 / 2) * np.sqrt(spread)
    third = np.sum((k * sigma) ** 3 * (spread + 3.0) * np.sqrt(spread))
    variance = np.sum((k * sigma) ** 2)
    if variance <= 0.0:
        return 0.0
    return float(third / variance ** 1.5)


def moments(k, transistors):
    """Exact mean and sigma of the delay shift, and the moment-matched
    lognormal, from k in s/V and each transistor's shift model. Where the
    fit is void the skewness is the exact one of the sum."""
    k = np.asarray(k, dtype=float)
    if k.size != len(transistors) or not np.all(np.isfinite(k)):
        raise SensError(f"{k.size} sensitivities for {len(transistors)} transistors, "
                        f"or a non-finite k")
    mu, s = zip(*(rtn.log_params(t.kind, t.width_m) for t in transistors))
    exact = rtn.delay_shift_moments(k, mu, s)
    settled = np.where(np.abs(k) < K_FLOOR, 0.0, k)
    if not np.any(settled):
        return rtn.Moments(exact.mean, exact.std, 0.0, None, None, True)
    fitted = rtn.delay_shift_moments(settled, mu, s)
    skewness = fitted.skewness if not fitted.void else exact_skewness(k, mu, s)
    return rtn.Moments(exact.mean, exact.std, skewness, fitted.ln_mu, fitted.ln_sigma,
                       fitted.void)


def point_moments(result, transistors):
    order = [t.name for t in transistors]
    if result["transistors"] != order:
        raise SensError("sensitivity file lists other transistors than the netlist")
    return {name: moments(k, transistors) for name, k in result["k"].items()}


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def curvature(k_step, k_double):
    """Relative difference of k at 2h against k at h."""
    if not (np.isfinite(k_step) and np.isfinite(k_double)) or k_step == 0.0:
        raise SensError(f"k at h = {k_step!r} and at 2h = {k_double!r} can't be compared")
    return abs(k_double - k_step) / abs(k_step)


def curvature_holds(k_step, k_double, bound=CURVATURE_BOUND):
    return curvature(k_step, k_double) <= bound


def bilinear(x_index, y_index, table, x, y):
    """Linear interpolation in both axes, as an STA tool reads a table;
    points outside the index are refused."""
    x_index = np.asarray(x_index, dtype=float)
    y_index = np.asarray(y_index, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (x_index.size, y_index.size) or x_index.size < 2 or y_index.size < 2:
        raise SensError(f"table of shape {table.shape} against an index of "
                        f"{x_index.size} x {y_index.size}")
    if not (np.all(np.diff(x_index) > 0) and np.all(np.diff(y_index) > 0)):
        raise SensError("table index does not increase strictly")
    if not np.all(np.isfinite(table)):
        raise SensError("table holds a non-finite value")
    if not (x_index[0] <= x <= x_index[-1] and y_index[0] <= y <= y_index[-1]):
        raise SensError(f"point ({x:.6g}, {y:.6g}) lies outside the table")
    i = min(max(np.searchsorted(x_index, x) - 1, 0), x_index.size - 2)
    j = min(max(np.searchsorted(y_index, y) - 1, 0), y_index.size - 2)
    u = (x - x_index[i]) / (x_index[i + 1] - x_index[i])
    v = (y - y_index[j]) / (y_index[j + 1] - y_index[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def interpolation_holds(interpolated, computed):
    bound = max(INTERPOLATION_SHARE * abs(computed), INTERPOLATION_FLOOR)
    if not (np.isfinite(interpolated) and np.isfinite(computed)):
        raise SensError("interpolated or computed sigma is not finite")
    return abs(interpolated - computed) <= bound


# ----------------------------------------------------------------------------
# Whole cell
# ----------------------------------------------------------------------------

def folder_of(root, corner, cell):
    return Path(root) / corner.name / cell.name


def point_file(folder, row, column):
    return folder / "points" / f"{row:g}_{column:g}.json"


def unseen_file(folder, row, column):
    return folder / "points" / f"unseen_{row:g}_{column:g}.json"


def run(cell, corner, thresholds, root, workers=None, prove=False, command=""):
    """Sensitivities over the cell's sigma index, at its unseen points and
    at the Monte Carlo reference point, each at the step its step file
    gives. The reference point also carries the strongest transistor of its
    first arc at 2h, for the curvature check. With prove, each point also
    runs at half its step, is halved again where it misses, and the step
    file takes the step each point settled at."""
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    folder = folder_of(root, corner, cell)
    include, lines = tables.cell_models(subckt, corner)
    base = tables.inputs_key(path, cell, corner, thresholds, include)
    names = [point.stem for point in summary_points(folder, cell)]
    halvings = steps.read(cell, corner.name) if prove else \
        steps.settings(cell, corner.name, names)
    function = proven_point if prove else sensitivity_point

    def pending(task):
        task.halvings = halvings.get(task.output.stem, 0)
        if keyed(task, base):
            return True
        return prove and not tables.proven(task.output, task.key)

    tasks, kept = [], []
    for row in cell.sigma.slews:
        for column in cell.sigma.loads:
            task = SensTask(cell, corner, thresholds, row, column, path, subckt,
                            point_file(folder, row, column), models=lines)
            if not (isinstance(row, int) and isinstance(column, int)):
                task.at = (cells.position(cell.transition_index, row),
                           cells.position(cell.table_loads, column))
                task.unseen = False
            (tasks if pending(task) else kept).append(task)
    for (row, column), at in zip(cell.sigma.unseen, cell.configured_unseen()):
        task = SensTask(cell, corner, thresholds, row, column, path, subckt,
                        unseen_file(folder, row, column), at=at, models=lines)
        (tasks if pending(task) else kept).append(task)
    jobs.run(function, tasks, Path(root) / "runs", workers,
             label=f"{cell.name} {corner.name} sensitivities",
             estimate=jobs.stored_costs(tasks, [task.output for task in kept],
                                        study_costs(corner, cell)))

    reference = folder / "points" / "reference.json"
    strongest = strongest_transistor(folder, cell, subckt)
    row, column = cell.reference_position
    task = SensTask(cell, corner, thresholds, row, column, path, subckt, reference,
                    ((strongest, 2 * STEP),), models=lines)
    if pending(task):
        jobs.run(function, [task], Path(root) / "runs", 1,
                 label=f"{cell.name} {corner.name} reference point",
                 estimate=jobs.stored_costs([task], named=study_costs(corner, cell)))
    if prove:
        stored = {path.stem: json.loads(path.read_text()) for path in summary_points(folder, cell)}
        steps.write(cell, corner.name, {name: data["halvings"] for name, data in stored.items()},
                    command, unsettled={name: steps.last_moves(data)
                                        for name, data in stored.items()})
    return summarise(cell, corner, subckt, folder, steps.unconverged(cell, corner.name))


def study_costs(corner, cell, study=STUDY):
    """Core-seconds of each point in the committed study, by file name;
    empty where the study holds none or a damaged file."""
    path = Path(study) / corner.name / cell.name / COSTS
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return {}
    return data if isinstance(data, dict) else {}


def nearest(positions, target):
    return min(positions, key=lambda place: (abs(place - target), place))


def strongest_transistor(folder, cell, subckt):
    """The transistor with the largest delay k on any arc at the sigma
    point nearest the reference point."""
    row = nearest(cell.sigma.slews, cell.reference_position[0])
    column = nearest(cell.sigma.loads, cell.reference_position[1])
    result = json.loads(point_file(folder, row, column).read_text())
    best, name = -1.0, None
    for label, k in sorted(result["k"].items()):
        if not label.endswith("/delay"):
            continue
        index = int(np.argmax(np.abs(k)))
        if abs(k[index]) > best:
            best, name = abs(k[index]), result["transistors"][index]
    if name is None:
        raise SensError("no delay sensitivity to choose the strongest transistor from")
    return name


def read_point(path, transistors):
    if not path.is_file():
        raise SensError(f"{path} missing: the point was not simulated")
    return point_moments(json.loads(path.read_text()), transistors)


def unseen_positions(cell):
    """Positions of the unseen points in the order of unseen_points."""
    return [list(cell.reference_position)] * cell.reference_unseen + \
        [list(point) for point in cell.sigma.unseen]


def interpolation_checks(cell, tables_by_label, unseen):
    """Sigma interpolated from the sigma index against sigma computed at
    each unseen point, as a list of points with a verdict per label."""
    checks = []
    for place, ((slew, load), computed) in zip(unseen_positions(cell), unseen):
        labels = {}
        for label, entry in sorted(tables_by_label.items()):
            guess = bilinear(cell.sigma_slews, cell.sigma_loads, entry["std_dev"], slew, load)
            direct = computed[label].std
            labels[label] = {"interpolated": guess, "computed": direct,
                             "holds": interpolation_holds(guess, direct)}
        checks.append({"slew": slew, "load": load, "position": place, "labels": labels})
    return checks


def earlier_checks(cell, tables_by_label):
    """For each position added where an unseen point missed, sigma
    interpolated on the index as it was before, against sigma computed
    there, which is now an index point."""
    checks = []
    slews, loads = list(cell.sigma.slews), list(cell.sigma.loads)
    for number, (row, column) in enumerate(cell.sigma.grown):
        later = cell.sigma.grown[number:]
        rows = [i for i, place in enumerate(slews) if place not in {point[0] for point in later}]
        columns = [j for j, place in enumerate(loads) if place not in {point[1] for point in later}]
        x = [cell.sigma_slews[i] for i in rows]
        y = [cell.sigma_loads[j] for j in columns]
        slew, load = cell.sigma_slews[slews.index(row)], cell.sigma_loads[loads.index(column)]
        labels = {}
        for label, entry in sorted(tables_by_label.items()):
            table = np.asarray(entry["std_dev"])
            guess = bilinear(x, y, table[np.ix_(rows, columns)], slew, load)
            direct = float(table[slews.index(row), loads.index(column)])
            labels[label] = {"interpolated": guess, "computed": direct,
                             "holds": interpolation_holds(guess, direct)}
        checks.append({"slew": slew, "load": load, "position": [row, column], "labels": labels})
    return checks


def worst_errors(checks):
    """Each label's largest interpolation error over the unseen points, as
    (error, point index), the error relative to sigma computed there."""
    worst = {}
    for number, point in enumerate(checks):
        for label, entry in point["labels"].items():
            error = (entry["interpolated"] - entry["computed"]) / entry["computed"] \
                if entry["computed"] else float("inf")
            if label not in worst or abs(error) > abs(worst[label][0]):
                worst[label] = (error, number)
    return dict(sorted(worst.items()))


def growth(cell, checks):
    """The index grown at every configured unseen point that misses on any
    label; the reference point, which is not configured, is left to the
    cell description."""
    sigma = cell.sigma
    for point in checks:
        place = tuple(point["position"])
        missed = not all(entry["holds"] for entry in point["labels"].values())
        if missed and place in cell.sigma.unseen:
            sigma = cells.grow(sigma, *place)
    return None if sigma == cell.sigma else sigma


def left_out(unsettled):
    """Unconverged labels with the points where they moved, each with its
    last sigma and mean-shift move."""
    found = {}
    for point, labels in unsettled.items():
        for label, move in labels.items():
            found.setdefault(label, []).append(dict(move, point=point))
    return dict(sorted(found.items()))


def summarise(cell, corner, subckt, folder, unsettled=None):
    transistors = subckt.transistors
    shape = (len(cell.sigma.slews), len(cell.sigma.loads))
    tables_by_label = {}
    for a, row in enumerate(cell.sigma.slews):
        for b, column in enumerate(cell.sigma.loads):
            found = read_point(point_file(folder, row, column), transistors)
            for label, figures in found.items():
                entry = tables_by_label.setdefault(label, {
                    "mean_shift": np.zeros(shape), "std_dev": np.zeros(shape),
                    "skewness": np.zeros(shape), "void": np.zeros(shape, bool)})
                entry["mean_shift"][a, b] = figures.mean
                entry["std_dev"][a, b] = figures.std
                entry["void"][a, b] = figures.void
                entry["skewness"][a, b] = figures.skewness if figures.skewness is not None else np.nan

    reference_path = folder / "points" / "reference.json"
    at_reference = read_point(reference_path, transistors)
    reference = json.loads(reference_path.read_text())

    computed = [at_reference] * cell.reference_unseen
    computed += [read_point(unseen_file(folder, row, column), transistors)
                 for row, column in cell.sigma.unseen]
    interpolation = interpolation_checks(cell, tables_by_label,
                                         list(zip(cell.unseen_points(), computed)))

    # k at 2h is judged on the arc where the doubled transistor is the
    # strongest, since elsewhere its k can sit at the noise floor.
    (name, shift), = reference["shifts"]
    index = reference["transistors"].index(name)
    k_row = {label: np.abs(k) for label, k in reference["k"].items() if label.endswith("/delay")}
    label = max(k_row, key=lambda key: (k_row[key][index], key))
    k_step = reference["k"][label][index]
    k_double = reference["shifted"][label][0] / shift
    checks = {label: {"transistor": name, "k_step": k_step, "k_double": k_double,
                      "difference": curvature(k_step, k_double),
                      "holds": curvature_holds(k_step, k_double)}}

    summary = {
        "cell": cell.name, "corner": corner.name, "step": STEP,
        "sigma": sigma_record(cell),
        "reference_point": list(cell.reference),
        "index_1": list(cell.sigma_slews), "index_2": list(cell.sigma_loads),
        "tables": {label: {key: value.tolist() for key, value in entry.items()}
                   for label, entry in tables_by_label.items()},
        "reference": {label: m._asdict() for label, m in at_reference.items()},
        "reference_nominal": reference["nominal"],
        "reference_k": {"transistors": reference["transistors"], "k": reference["k"]},
        "interpolation": interpolation,
        "earlier": earlier_checks(cell, tables_by_label),
        "curvature": checks,
        "core_seconds": point_costs(folder, cell),
        "retried": retried_points(folder, cell),
        "steps": point_steps(folder, cell),
        "unconverged": left_out(unsettled or {}),
    }
    tables.write_atomic(folder / "summary.json", summary)
    tables.write_atomic(folder / COSTS, summary["core_seconds"])
    return summary


def sigma_record(cell):
    """The sigma index and unseen points a summary was made with."""
    return {"slews": list(cell.sigma.slews), "loads": list(cell.sigma.loads),
            "unseen": [list(point) for point in cell.sigma.unseen],
            "grown": [list(point) for point in cell.sigma.grown]}


def summary_points(folder, cell):
    paths = [point_file(folder, row, column)
             for row in cell.sigma.slews for column in cell.sigma.loads]
    paths += [unseen_file(folder, row, column) for row, column in cell.sigma.unseen]
    paths.append(folder / "points" / "reference.json")
    return paths


def point_costs(folder, cell):
    """Core-seconds of each point the summary used, by file name."""
    return {path.stem: json.loads(path.read_text())["core_seconds"]
            for path in summary_points(folder, cell)}


def point_steps(folder, cell):
    """Each point's step and, where it was proven, the moves of its last
    halving, by file name."""
    return {path.stem: steps.entry(json.loads(path.read_text()))
            for path in summary_points(folder, cell)}


def retried_points(folder, cell):
    """The points the summary used that were retried at half the step."""
    return [path.stem for path in summary_points(folder, cell)
            if json.loads(path.read_text()).get("retried")]
