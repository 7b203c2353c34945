# ----------------------------------------------------------------------------
# constraint_report.py    nominal constraints beside the kit's, grid error
# ----------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

from fanos import cells, constraints, corners, library

# signoff's reference tables name a constraint arc by pin and related pin
KIT_TYPES = set(cells.CONSTRAINT_TYPES)


def kit_rows(folder, corner):
    """The constraint entries of signoff's reference table of a corner,
    by (cell, timing type, table, index) in ps; none where signoff holds no
    table for the corner, as at hot125, where the kit ships none."""
    path = Path(folder) / "models" / f"reference.{corner}.csv"
    if not path.is_file():
        return None
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["timing_type"] in KIT_TYPES:
                key = (row["cell"], row["timing_type"], row["table"], row["index"])
                found[key] = (float(row["own_ps"]), float(row["kit_ps"]))
    return found


def point_results(build, corner, cell, constraint):
    size = len(constraints.CONSTRAINT_INDEX)
    try:
        return {(row, column): constraints.stored_search(build, corner, cell, constraint, row,
                                                         column)
                for row in range(size) for column in range(size)}
    except constraints.ConstraintError as error:
        raise SystemExit(f"constraint_report: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Nominal constraints beside the kit's")
    parser.add_argument("--build", default="build")
    parser.add_argument("--signoff", default="build/signoff/fanos")
    parser.add_argument("--corners", nargs="+", default=["cold40", "hot125"])
    parser.add_argument("--cells", default="sets/powertrain.txt")
    parser.add_argument("-o", "--output", default="reports/constraints.txt")
    arguments = parser.parse_args(argv)
    table = corners.load("corners.toml")
    command = "python bench/constraint_report.py " + " ".join(
        argv if argv is not None else sys.argv[1:])
    lines = [f"# {command.strip()}; commit {library.commit()}",
             "Nominal constraints by bisection (fanos lib --prove), in ps, on the constraint",
             "index of related by constrained transition (0.01, 2.5 and 5 ns), beside the",
             "kit's table where signoff's reference tables hold one, and the error that the",
             "non-uniform grid of 12 offsets adds (grid minus bisection) with its local step.",
             ""]
    worst = []
    for corner_name in arguments.corners:
        corner = table.get(corner_name)
        kit = kit_rows(arguments.signoff, corner_name)
        for name in cells.read_set(arguments.cells):
            cell = cells.load(name)
            if cell.constraints and corner_name in cell.left_out:
                lines.append(f"{cell.name} is left out at {corner_name}: "
                             f"{cell.left_out[corner_name]}.")
                lines.append("")
                continue
            for constraint in cell.constraints:
                results = point_results(arguments.build, corner, cell, constraint)
                lines.append(f"{cell.name} {constraint.name} ({constraint.type}, "
                             f"{constraint.criterion}) at {corner.note}")
                lines.append(f"{'point':8} {'edge':5} {'bisection':>10} {'kit':>10} "
                             f"{'grid':>10} {'grid error':>10} {'step':>6}")
                for (row, column), data in sorted(results.items()):
                    for edge in constraint.edges:
                        value = data["bisection"][edge] * 1e12
                        key = (cell.name, constraint.type, f"{edge}_constraint", f"{row} {column}")
                        kit_value = "" if kit is None or key not in kit else f"{kit[key][1]:10.2f}"
                        error = data["grid_error"][edge] * 1e12
                        step = data["grid_step"][edge] * 1e12
                        worst.append((abs(error), error, step, cell.name, constraint.name,
                                      corner_name, row, column, edge))
                        lines.append(f"({row + 1},{column + 1})    {edge:5} {value:10.2f} "
                                     f"{kit_value:>10} {data['grid'][edge] * 1e12:10.2f} "
                                     f"{error:10.3f} {step:6.2f}")
                lines.append("")
        if kit is None:
            lines.append(f"signoff holds no reference table at {corner_name}, where the "
                         f"kit ships none.")
            lines.append("")
    if not worst:
        raise SystemExit("constraint_report: no constraint arc in the set")
    top = max(worst)
    lines.append(f"The largest grid error is {top[1]:.3f} ps at a local step of {top[2]:.2f} ps "
                 f"({top[3]} {top[4]} at {top[5]}, point ({top[6] + 1},{top[7] + 1}), "
                 f"{top[8]}).")
    text = "\n".join(lines) + "\n"
    Path(arguments.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
