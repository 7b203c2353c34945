# ----------------------------------------------------------------------------
# setup_sigma.py    method 1 constraint shift over the constraint index
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from fanos import cells, constraints, corners, jobs, library, netlist, search, sens, tables

NS = 1e-9
PS = 1e-12


@dataclass
class Task:
    setting: object
    stored:  dict
    row:     int
    column:  int
    output:  Path

    @property
    def label(self):
        s = self.setting
        return (f"{s.cell.name} {s.corner.name} {s.constraint.name} setup k at "
                f"({self.row + 1},{self.column + 1})")


def point(folder, task):
    """One point's k and moments, or the one line of a point that its form
    cannot read, which the report lists and which is never stored."""
    if task.output.is_file():
        return json.loads(task.output.read_text())
    started = tables.core_clock()
    try:
        if task.setting.constraint.criterion == "push_out":
            found = constraints.implicit_sensitivities(folder, task.setting,
                                                       task.stored["bisection"],
                                                       task.stored["passing"])
        else:
            found = constraints.glitch_sensitivities(folder, task.setting,
                                                     task.stored["bisection"])
    except (constraints.ConstraintError, search.SearchError) as error:
        return {"error": str(error), "core_seconds": tables.core_seconds(started)}
    transistors = task.setting.subckt.transistors
    found["moments"] = {}
    for edge, k in found["k"].items():
        moments = sens.moments(k, transistors)
        found["moments"][edge] = {"mean": moments.mean, "std": moments.std,
                                  "skewness": moments.skewness, "void": moments.void}
    found.update(row=task.row, column=task.column)
    tables.write_atomic(task.output, found)
    return found


def stored_point(build, corner, cell, constraint, row, column):
    try:
        return constraints.stored_search(build, corner, cell, constraint, row, column)
    except constraints.ConstraintError as error:
        raise SystemExit(f"setup_sigma: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Method 1 constraint shift over the index")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", default="sets/library.txt")
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--workers", type=int)
    parser.add_argument("-o", "--output", default="reports/hot125/setup_sigma.txt")
    arguments = parser.parse_args(argv)
    table = corners.load("corners.toml")
    corner, thresholds = table.get(arguments.corner), table.thresholds()
    size = len(constraints.CONSTRAINT_INDEX)

    tasks = []
    for name in cells.read_set(arguments.cells):
        cell = cells.load(name)
        if corner.name in cell.left_out or not cell.constraints:
            continue
        path = tables.extracted_path(cell.name)
        subckt = netlist.read_subckt(path, cell.name)
        _, models = tables.cell_models(subckt, corner)
        for constraint in cell.constraints:
            for row in range(size):
                for column in range(size):
                    related, pin = (constraints.CONSTRAINT_INDEX[i] * NS for i in (row, column))
                    setting = constraints.Setting(cell, constraint, corner, thresholds, related,
                                                  pin, subckt, path, models)
                    output = (Path(arguments.build) / "setup_sigma" / corner.name / cell.name /
                              constraint.name / f"{constraints.point_name(row, column)}.json")
                    stored = stored_point(arguments.build, corner, cell, constraint, row, column)
                    tasks.append(Task(setting, stored, row, column, output))
    if not tasks:
        raise SystemExit("setup_sigma: no constraint arc in the set")
    results = jobs.run(point, tasks, Path(arguments.build) / "setup_sigma" / "runs",
                       arguments.workers, label=f"{corner.name} setup k")

    command = "python bench/setup_sigma.py " + " ".join(
        argv if argv is not None else sys.argv[1:])
    lines = [f"# {command.strip()}; commit {library.commit()}",
             f"Constraint shift by method 1 at {corner.note}, from k of every transistor:",
             "by the implicit form (section 8) at the stored whole-bracket boundary for",
             "push-out arcs, and by one search a shifted transistor from -5 to +5 ps about",
             "the nominal boundary for glitch arcs. The exact mean and sigma of the sum over",
             "each transistor's shift model go with the skewness of the moment-matched",
             "lognormal. Points count from 1 along the constraint index, related transition",
             "down and constrained transition across.",
             ""]
    cost, failed = 0.0, 0
    current = None
    for task, found in zip(tasks, results):
        s = task.setting
        if (s.cell.name, s.constraint.name) != current:
            current = (s.cell.name, s.constraint.name)
            lines += ["", f"{s.cell.name} {s.constraint.name} ({s.constraint.type}, "
                          f"{s.constraint.criterion})",
                      f"{'point':8} {'edge':5} {'boundary':>10} {'mean':>8} {'sigma':>8} "
                      f"{'skew':>6} {'largest k':>10} {'on':>5}"]
        cost += found["core_seconds"]
        if "error" in found:
            failed += 1
            lines.append(f"({task.row + 1},{task.column + 1})    not read: {found['error']}")
            continue
        for edge, moments in found["moments"].items():
            k = found["k"][edge]
            strongest = max(range(len(k)), key=lambda number: abs(k[number]))
            lines.append(f"({task.row + 1},{task.column + 1})    {edge:5} "
                         f"{found['boundary'][edge] / PS:10.2f} {moments['mean'] / PS:8.3f} "
                         f"{moments['std'] / PS:8.3f} {moments['skewness']:6.2f} "
                         f"{k[strongest] * sens.STEP / PS:10.3f} "
                         f"{found['transistors'][strongest]:>5}")
    lines += ["", "Boundary, mean and sigma in ps; largest k as the move for 10 mV on that "
              "transistor.", f"Points not read: {failed} of {len(tasks)}.",
              f"Core-seconds in all: {cost:.0f}."]
    text = "\n".join(lines) + "\n"
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
