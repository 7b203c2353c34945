# ----------------------------------------------------------------------------
# tables.py    nominal delay, transition and capacitance tables
# ----------------------------------------------------------------------------

import dataclasses
import hashlib
import json
import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import ClassVar

import numpy as np

from fanos import cells, jobs, models, netlist, spice, steps, transient

TABLES = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
          ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}


class TableError(RuntimeError):
    pass


def extracted_path(cell_name):
    path = Path("build") / "extracted" / f"{cell_name}.spice"
    if not path.is_file():
        raise TableError(f"{path} not found: run `signoff extract signoff/fanos.toml {cell_name}`")
    return path.resolve()


@dataclass
class PointTask:
    """One index point of a nominal table; row and column count in the
    cell's own, possibly refined, index."""
    cell:       cells.Cell
    corner:     object
    thresholds: object
    row:        int
    column:     int
    netlist:    Path
    subckt:     object
    output:     Path
    key:        str   = field(default="", kw_only=True)
    models:     tuple = field(default=(), kw_only=True)
    halvings:   int   = field(default=0, kw_only=True)
    inputs:     str   = field(default="", kw_only=True)

    shift_sources: ClassVar[bool] = False

    @property
    def step_scale(self):
        return 0.5 ** self.halvings

    @property
    def slew(self):
        return self.cell.transition_index[self.row]

    @property
    def load(self):
        return self.cell.table_loads[self.column]

    @property
    def label(self):
        return f"{self.cell.name} {self.corner.name} point ({self.row + 1},{self.column + 1})"


@dataclass
class BasePointTask(PointTask):
    """A point of the common 7 x 7 index, which the sigma index and the
    reference point are drawn from."""

    @property
    def slew(self):
        return cells.TRANSITION_INDEX[self.row]

    @property
    def load(self):
        return self.cell.load_index[self.column]


# ----------------------------------------------------------------------------
# One index point
# ----------------------------------------------------------------------------

def run_point(folder, task, variants=None, name="point"):
    """Simulates one index point at its own step and returns (plan, plot,
    run, edges), the edges being those of the first instance. A point
    whose fastest measured output edge needs a finer step than the plan
    gave is run again once at that step."""
    cell, corner = task.cell, task.corner
    slew = task.slew * 1e-9
    load = task.load * 1e-12
    plan = transient.plan(cell, slew, load, corner.vdd, task.thresholds)
    variants = variants or [transient.Variant(load)]
    vectors = ["time"] + [f"v({transient.output_node(p, i)})"
                          for i in range(len(variants)) for p in cell.outputs]

    for attempt in range(2):
        def make(scale, plan=plan):
            return transient.deck(task.label, corner, corner.vdd, plan, task.subckt, cell,
                                  variants, [task.netlist], f"{name}.raw",
                                  scale * task.step_scale,
                                  models=list(task.models) or None,
                                  shift_sources=task.shift_sources)

        run, plot = spice.simulate(folder, name, make, plan.stop, vectors)
        run.refined = attempt > 0
        edges = transient.measure_edges(plot, plan, cell, 0, corner.vdd, task.thresholds)
        fastest = transient.fastest_edge(edges.values(), task.thresholds)
        needed = fastest / transient.STEPS_AN_EDGE
        if plan.tmax <= needed * 1.0001 or attempt == 1:
            break
        plan = transient.plan(cell, slew, load, corner.vdd, task.thresholds, tmax=needed)
    return plan, plot, run, edges


def measure_nominal(folder, task):
    """One nominal point's figures, with the time points after each ramp."""
    started = core_clock()
    plan, plot, run, edges = run_point(folder, task)
    result = {"key": task.key, "row": task.row, "column": task.column,
              "tmax": plan.tmax * task.step_scale, "halvings": task.halvings, "stop": plan.stop,
              "retried": run.retried, "refined": run.refined,
              "core_seconds": core_seconds(started),
              "resident_mb": round(run.resident_mb, 1),
              "edges": {f"{arc}/{edge}": {"delay": e.delay, "transition": e.transition}
                        for (arc, edge), e in edges.items()}}
    if (task.slew, task.load) == task.cell.reference:
        result["capacitance"] = transient.pin_charges(plot, plan, task.cell, task.corner.vdd)
    return result, transient.points_after_ramps(plot.vector("time").real, plan)


def nominal_point(folder, task):
    result, _ = measure_nominal(folder, task)
    write_atomic(task.output, result)
    return result


def flat_edges(result):
    return {f"{name}/{quantity}": value for name, figures in result["edges"].items()
            for quantity, value in figures.items()}


def proven_nominal_point(folder, task):
    """The nominal point at its step and at half of it, halved again while
    a delay or transition moves past its bound; stored at the step it
    settled at, with its proof."""
    def run_at(halvings):
        shifted = dataclasses.replace(task, halvings=halvings, key=nominal_key(task, halvings))
        return measure_nominal(Path(folder) / f"halved_{halvings}", shifted)

    def judge(coarse, fine):
        return steps.proof(flat_edges(coarse[0]), flat_edges(fine[0]), coarse[1], fine[1])

    result = steps.settled(run_at, judge, task.halvings)
    write_atomic(task.output, result)
    return result


def nominal_key(task, halvings):
    task = dataclasses.replace(task, halvings=halvings)
    return point_key(task.inputs, first_deck(task, [transient.Variant(task.load * 1e-12)],
                                             "point"))


def proven(path, key):
    """A stored point that carries its halving proof."""
    data = stored(path, key)
    return data is not None and bool(data.get("proof"))


# ----------------------------------------------------------------------------
# Stored points and their keys
# ----------------------------------------------------------------------------

def digest(*parts):
    hasher = hashlib.sha256()
    for part in parts:
        hasher.update(part if isinstance(part, bytes) else str(part).encode())
        hasher.update(b"\0")
    return hasher.hexdigest()


# Parts of a cell description that choose which points run and which cells
# are written, but change no delay point's figures. The constraint arcs key
# their own searches.
UNKEYED = ("sigma", "left_out", "constraint")


def description_key(cell):
    """The cell description as read, less its unkeyed parts, so that a
    comment or a grown sigma index keeps the stored points."""
    data = {key: value for key, value in cell.description().items() if key not in UNKEYED}
    return json.dumps(data, sort_keys=True)


def inputs_key(netlist_path, cell, corner, thresholds, include=None):
    """What a stored point depends on besides its own deck: netlist, cell
    description, every device model file the process section reaches,
    the cell's generated model include, the corner and the delay and
    slew thresholds."""
    files = [Path(netlist_path)] + netlist.process_files(corner.process)
    if include is not None:
        files.append(Path(include))
    return digest(repr(corner), repr(thresholds), description_key(cell),
                  *(path.read_bytes() for path in files))


def cell_models(subckt, corner):
    """The cell's generated model include, as (path, deck lines). It lies
    beside the extracted netlists whatever the build folder, so that the
    keys of stored points do not change with it."""
    path = models.write([subckt], Path("build") / "models" / corner.process, corner.process,
                        name=subckt.name)
    return path.resolve(), tuple(models.lines(path))


def point_key(base, text):
    """The key of one point. The project's own folder is taken out of the
    deck text, so that a point keeps its key in another clone."""
    return digest(base, text.replace(str(Path.cwd().resolve()), "$ROOT"))


def first_deck(task, variants, name):
    """The deck a point starts with, which its key covers."""
    cell, corner = task.cell, task.corner
    plan = transient.plan(cell, task.slew * 1e-9, task.load * 1e-12, corner.vdd, task.thresholds)
    return transient.deck(task.label, corner, corner.vdd, plan, task.subckt, cell, variants,
                          [task.netlist], f"{name}.raw", task.step_scale,
                          models=list(task.models) or None, shift_sources=task.shift_sources)


def stored_state(path, key):
    """What lies at a point's path, as (state, data): 'missing', 'damaged'
    for a file that cannot be read as a point (cut short, garbled),
    'stale' for one whose key differs, or 'current'."""
    path = Path(path)
    if not path.is_file():
        return "missing", None
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError):
        return "damaged", None
    if not isinstance(data, dict) or "key" not in data:
        return "damaged", None
    if data["key"] != key:
        return "stale", None
    return "current", data


def run_samples(function, tasks, root, workers, label):
    """Runs the samples whose stored file is missing, damaged or stale, and
    returns every sample's record by its number, with the states of the
    files that were run again."""
    kept, kept_files, missing, states = {}, [], [], []
    for task in tasks:
        state, found = stored_state(task.output, task.key)
        if state == "current":
            kept[task.sample] = found
            kept_files.append(task.output)
            continue
        states.append(state)
        missing.append(task)
    results = jobs.run(function, missing, Path(root) / "runs", workers, label=label,
                       estimate=jobs.stored_costs(missing, kept_files))
    for result in results:
        kept[result["sample"]] = result
    return kept, states


def stored(path, key):
    """A stored point if its key matches; anything else, a damaged file
    among it, is run again."""
    state, data = stored_state(path, key)
    return data if state == "current" else None


def core_clock():
    """Processor time of this worker and its finished ngspice runs."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def core_seconds(started):
    return round(core_clock() - started, 2)


def write_text_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + f".{os.getpid()}.part")
    partial.write_text(text)
    os.replace(partial, path)


def write_atomic(path, data):
    write_text_atomic(path, json.dumps(data, indent=1))


# ----------------------------------------------------------------------------
# Whole tables
# ----------------------------------------------------------------------------

def characterise(cell, corner, thresholds, root, workers=None, prove=False, command=""):
    """Nominal tables of one cell at one corner, each point at the step its
    step file gives. Points already written under root are kept, so an
    interrupted run resumes. With prove, each point also runs at half its
    step, is halved again where it misses, and the step file takes the
    step each point settled at."""
    path = extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    folder = Path(root) / corner.name / cell.name
    include, lines = cell_models(subckt, corner)
    base = inputs_key(path, cell, corner, thresholds, include)
    names = [f"{row}_{column}" for row in range(len(cell.transition_index))
             for column in range(len(cell.table_loads))]
    halvings = steps.read(cell, corner.name, "nominal") if prove else \
        steps.settings(cell, corner.name, names, "nominal")
    tasks, settled = [], {}
    for row in range(len(cell.transition_index)):
        for column in range(len(cell.table_loads)):
            output = point_file(folder, cell, row, column)
            name = f"{row}_{column}"
            task = PointTask(cell, corner, thresholds, row, column, path, subckt, output,
                             models=lines, halvings=halvings.get(name, 0), inputs=base)
            task.key = nominal_key(task, task.halvings)
            settled[name] = output
            if stored(output, task.key) is None or (prove and not proven(output, task.key)):
                tasks.append(task)
    jobs.run(proven_nominal_point if prove else nominal_point, tasks, Path(root) / "runs",
             workers, label=f"{cell.name} {corner.name} nominal",
             estimate=jobs.stored_costs(tasks))
    if prove:
        steps.write(cell, corner.name, {name: json.loads(output.read_text())["halvings"]
                                        for name, output in settled.items()},
                    command, kind="nominal")
    return assemble(cell, folder)


def table_steps(cell, folder):
    """Each nominal point's step and proof, by row and column."""
    found = {}
    for row in range(len(cell.transition_index)):
        for column in range(len(cell.table_loads)):
            data = json.loads(point_file(folder, cell, row, column).read_text())
            found[f"{row}_{column}"] = steps.entry(data)
    return found


def point_file(folder, cell, row, column):
    """Points are stored by their index values, so a refined index reuses
    the points it shares with a coarser one."""
    slew, load = cell.transition_index[row], cell.table_loads[column]
    return folder / "nominal" / f"{slew:.7g}ns_{load:.7g}pF.json"


def assemble(cell, folder):
    size = (len(cell.transition_index), len(cell.table_loads))
    arcs = {arc.name: {TABLES[(edge, quantity)]: np.full(size, np.nan) for edge in arc.edges
                       for quantity in ("delay", "transition")}
            for arc in cell.arcs}
    capacitance = None
    for row in range(size[0]):
        for column in range(size[1]):
            path = point_file(folder, cell, row, column)
            if not path.is_file():
                raise TableError(f"{path} missing: the point was not simulated")
            point = json.loads(path.read_text())
            for key, figures in point["edges"].items():
                arc, edge = key.split("/")
                arcs[arc][TABLES[(edge, "delay")]][row, column] = figures["delay"] * 1e9
                arcs[arc][TABLES[(edge, "transition")]][row, column] = figures["transition"] * 1e9
            if "capacitance" in point:
                capacitance = {pin: {direction: float(np.mean(values)) * 1e12
                                     for direction, values in by_direction.items()}
                               for pin, by_direction in point["capacitance"].items()}
    for name, tables in arcs.items():
        for table, values in tables.items():
            if not np.all(np.isfinite(values)):
                raise TableError(f"{cell.name} {name} {table} has points that were not measured")
    if capacitance is None:
        raise TableError(f"{cell.name}: the reference point carries no pin charge")
    return arcs, capacitance
