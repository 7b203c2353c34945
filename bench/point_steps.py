# ----------------------------------------------------------------------------
# point_steps.py    each sensitivity point's settled step and move
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from fanos import cells, corners, library, sens


def entry_text(entry):
    """A point's maximum step in ps and the largest label move of its last
    halving over its bound."""
    if "holds" not in entry:
        raise SystemExit(f"point_steps: a point was not halved; run fanos sens --prove first")
    flag = "" if entry["holds"] else " misses"
    return f"{entry['tmax'] * 1e12:.2f} ({entry['of_bound']:.2f}){flag}"


def position(value):
    return f"{value + 1:g}"


def grid(cell, found):
    """Markdown rows of the sigma index, slews down and loads across."""
    head = "| Slew \\ load | " + " | ".join(position(column) for column in cell.sigma.loads) + " |"
    rule = "|---" * (len(cell.sigma.loads) + 1) + "|"
    rows = [head, rule]
    for row in cell.sigma.slews:
        texts = [entry_text(found[f"{row:g}_{column:g}"]) for column in cell.sigma.loads]
        rows.append(f"| {position(row)} | " + " | ".join(texts) + " |")
    return rows


def others(cell, found):
    """The unseen points and the reference point, which lie off the grid."""
    names = [f"unseen_{row:g}_{column:g}" for row, column in cell.sigma.unseen] + ["reference"]
    rows = ["| Point | Step ps (move over bound) |", "|---|---|"]
    for name in names:
        rows.append(f"| {name} | {entry_text(found[name])} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settled step and move of every point")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--cells", default="sets/powertrain.txt")
    parser.add_argument("-o", "--output", default="reports/point_steps.txt")
    arguments = parser.parse_args(argv)

    corner = corners.load("corners.toml").get(arguments.corner)
    command = "python bench/point_steps.py " + " ".join(argv if argv is not None else sys.argv[1:])
    lines = [f"# {command.strip()}; commit {library.commit()}",
             f"Each sensitivity point's maximum step at {corner.name} after fanos sens --prove,",
             "in ps, with the largest move of any label's sigma or mean shift on its last",
             "halving over the bound of 1% or 0.01 ps. Positions count from 1 along the",
             "nominal index, slews down and loads across.", ""]
    for name in cells.read_set(arguments.cells):
        cell = cells.load(name)
        path = sens.folder_of(Path(arguments.build) / "sens", corner, cell) / "summary.json"
        if not path.is_file():
            raise SystemExit(f"point_steps: {path} not found")
        found = json.loads(path.read_text())["steps"]
        lines += [f"{cell.name}", ""] + grid(cell, found) + [""] + others(cell, found) + [""]
    text = "\n".join(lines)
    Path(arguments.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
