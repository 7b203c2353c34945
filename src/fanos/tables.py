# ----------------------------------------------------------------------------
# tables.py    nominal delay, transition and capacitance tables
# ----------------------------------------------------------------------------

import json
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fanos import cells, jobs, netlist, spice, transient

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
    cell:       cells.Cell
    corner:     object
    thresholds: object
    row:        int
    column:     int
    netlist:    Path
    subckt:     object
    output:     Path

    @property
    def label(self):
        return f"{self.cell.name} {self.corner.name} point ({self.row + 1},{self.column + 1})"


# ----------------------------------------------------------------------------
# One index point
# ----------------------------------------------------------------------------

def run_point(folder, task, variants=None, name="point"):
    """Simulates one index point and returns (plan, plot, run). A point
    whose fastest measured edge needs a finer step than the plan gave is
    run again once at that step."""
    cell, corner = task.cell, task.corner
    slew = cells.TRANSITION_INDEX[task.row] * 1e-9
    load = cell.load_index[task.column] * 1e-12
    plan = transient.plan(cell, slew, load, corner.vdd, task.thresholds)
    variants = variants or [transient.Variant(load)]
    vectors = ["time"] + [f"v({transient.output_node(p, i)})"
                          for i in range(len(variants)) for p in cell.outputs]

    for attempt in range(2):
        def make(scale, plan=plan):
            return transient.deck(task.label, corner, corner.vdd, plan, task.subckt, cell,
                                  variants, [task.netlist], f"{name}.raw", scale)

        run, plot = spice.simulate(folder, name, make, plan.stop, vectors)
        edges = transient.measure_edges(plot, plan, cell, 0, corner.vdd, task.thresholds)
        fastest = transient.fastest_edge(edges.values(), task.thresholds, plan.ramp)
        needed = fastest / transient.STEPS_AN_EDGE
        if plan.tmax <= needed * 1.0001 or attempt == 1:
            break
        plan = transient.plan(cell, slew, load, corner.vdd, task.thresholds, tmax=needed)
    return plan, plot, run


def nominal_point(folder, task):
    started = core_clock()
    plan, plot, run = run_point(folder, task)
    edges = transient.measure_edges(plot, plan, task.cell, 0, task.corner.vdd, task.thresholds)
    result = {"row": task.row, "column": task.column, "tmax": plan.tmax, "stop": plan.stop,
              "retried": run.retried, "core_seconds": core_seconds(started),
              "edges": {f"{arc}/{edge}": {"delay": e.delay, "transition": e.transition}
                        for (arc, edge), e in edges.items()}}
    if (task.row, task.column) == cells.REFERENCE_POINT:
        result["capacitance"] = transient.pin_charges(plot, plan, task.cell, task.corner.vdd)
    write_atomic(task.output, result)
    return result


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

def characterise(cell, corner, thresholds, root, workers=None):
    """Nominal tables of one cell at one corner. Points already written
    under root are kept, so an interrupted run resumes."""
    path = extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    folder = Path(root) / corner.name / cell.name
    tasks = []
    for row in range(len(cells.TRANSITION_INDEX)):
        for column in range(len(cell.load_index)):
            output = folder / "nominal" / f"{row}_{column}.json"
            if not output.is_file():
                tasks.append(PointTask(cell, corner, thresholds, row, column, path, subckt, output))
    jobs.run(nominal_point, tasks, Path(root) / "runs", workers,
             label=f"{cell.name} {corner.name} nominal")
    return assemble(cell, folder)


def assemble(cell, folder):
    size = (len(cells.TRANSITION_INDEX), len(cell.load_index))
    arcs = {arc.name: {table: np.full(size, np.nan) for table in TABLES.values()}
            for arc in cell.arcs}
    capacitance = None
    for row in range(size[0]):
        for column in range(size[1]):
            path = folder / "nominal" / f"{row}_{column}.json"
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
