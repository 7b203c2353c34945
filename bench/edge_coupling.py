# ----------------------------------------------------------------------------
# edge_coupling.py    each edge's verdict against the other edge's side
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from fanos import cells, constraints, corners, library, netlist, tables

NS = 1e-9
PS = 1e-12

# Each edge 0.2 ps to the passing side (0) and to the failing side (1), in
# every pairing with the other edge of the same transient
PAIRINGS = ((0, 0), (1, 1), (0, 1), (1, 0))
MARGIN   = 0.2 * PS


def stored_point(build, corner, cell, constraint, row, column):
    try:
        return constraints.stored_search(build, corner, cell, constraint, row, column)
    except constraints.ConstraintError as error:
        raise SystemExit(f"edge_coupling: {error}") from None


def verdicts(folder, setting, stored):
    sides = {}
    for edge, value in stored["bisection"].items():
        sign = 1 if stored["passing"][edge] == "high" else -1
        sides[edge] = (value + sign * MARGIN, value - sign * MARGIN)
    trials = [{"rise": sides["rise"][rise], "fall": sides["fall"][fall]}
              for rise, fall in PAIRINGS]
    found = constraints.Evaluator(folder, setting, stored["reference"])(trials)
    expected = {"rise": [rise == 0 for rise, _ in PAIRINGS],
                "fall": [fall == 0 for _, fall in PAIRINGS]}
    return found, found == expected


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each constraint edge against the other's side")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", default="sets/library.txt")
    parser.add_argument("--corners", nargs="+", default=["cold40", "hot125"])
    parser.add_argument("--point", nargs=2, type=int, action="append", metavar=("ROW", "COLUMN"),
                        help="index point counted from 1 (default: 1 1 and 3 3)")
    parser.add_argument("-o", "--output", default="reports/edge_coupling.txt")
    arguments = parser.parse_args(argv)
    table = corners.load("corners.toml")
    thresholds = table.thresholds()
    points = [(row - 1, column - 1) for row, column in (arguments.point or [(1, 1), (3, 3)])]
    command = "python bench/edge_coupling.py " + " ".join(
        argv if argv is not None else sys.argv[1:])
    lines = [f"# {command.strip()}; commit {library.commit()}",
             "Each edge of a constraint 0.2 ps to the passing side (pass) and to the failing",
             "side (fail) of its stored whole-bracket result, in one deck of four transients",
             "that pair it with the other edge on both sides. An edge is coupled where its",
             "verdict follows the other edge's side.",
             "",
             f"{'cell':26} {'corner':7} {'arc':9} {'point':6} {'rise (ps)':>10} {'fall (ps)':>10}  "
             f"{'rise verdicts':28} {'fall verdicts':28} result"]
    coupled = 0
    for corner_name in arguments.corners:
        corner = table.get(corner_name)
        for name in cells.read_set(arguments.cells):
            cell = cells.load(name)
            if corner.name in cell.left_out:
                continue
            paired = [c for c in cell.constraints if set(c.edges) == {"rise", "fall"}]
            if not paired:
                continue
            path = tables.extracted_path(cell.name)
            subckt = netlist.read_subckt(path, cell.name)
            _, models = tables.cell_models(subckt, corner)
            for constraint, (row, column) in ((c, p) for c in paired for p in points):
                related, pin = (constraints.CONSTRAINT_INDEX[i] * NS for i in (row, column))
                setting = constraints.Setting(cell, constraint, corner, thresholds, related, pin,
                                              subckt, path, models)
                stored = stored_point(arguments.build, corner, cell, constraint, row, column)
                folder = (Path(arguments.build) / "edge_coupling" / corner.name / cell.name /
                          constraint.name / constraints.point_name(row, column))
                found, holds = verdicts(folder, setting, stored)
                coupled += not holds
                shown = {edge: " ".join("pass" if v else "fail" for v in found[edge])
                         for edge in ("rise", "fall")}
                lines.append(f"{cell.name:26} {corner.name:7} {constraint.name:9} "
                             f"({row + 1},{column + 1})  "
                             f"{stored['bisection']['rise'] / PS:10.2f} "
                             f"{stored['bisection']['fall'] / PS:10.2f}  {shown['rise']:28} "
                             f"{shown['fall']:28} {'independent' if holds else 'coupled'}")
    lines += ["", f"Pairings, rise and fall: {', '.join(f'{r}{f}' for r, f in PAIRINGS)} "
              f"(0 passing side, 1 failing side).", f"Coupled arcs: {coupled}."]
    text = "\n".join(lines) + "\n"
    Path(arguments.output).write_text(text)
    print(text, end="")
    return 1 if coupled else 0


if __name__ == "__main__":
    sys.exit(main())
