# ----------------------------------------------------------------------------
# kitmedian.py    each cell's own median error against the kit
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import math
import statistics
import sys
from pathlib import Path

from fanos import cells, library, tables

# The specification's bound on the kit-table median for extracted netlists
BOUND_PCT = 10.0

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# The bound holds delays and slews; constraint entries are left out
CONSTRAINT_TYPES = set(cells.CONSTRAINT_TYPES)


class KitMedianError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading signoff's reference tables
# ----------------------------------------------------------------------------

def read_reference(path):
    """Relative errors in percent by cell from one reference table, whose
    rows hold our figure and the kit's for one table entry."""
    path = Path(path)
    if not path.is_file():
        raise KitMedianError(f"reference table {path} not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise KitMedianError(f"reference table {path} is empty")
    reader = csv.reader(lines)
    header = next(reader)
    if tuple(header) != COLUMNS:
        raise KitMedianError(f"{path}: header {','.join(header)} is not {','.join(COLUMNS)}")

    errors = {}
    for number, row in enumerate(reader, 2):
        if len(row) != len(COLUMNS):
            raise KitMedianError(f"{path}:{number}: {len(row)} fields against {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, row))
        if entry["timing_type"] in CONSTRAINT_TYPES:
            continue
        if not entry["cell"].strip():
            raise KitMedianError(f"{path}:{number}: no cell name")
        try:
            own, kit = float(entry["own_ps"]), float(entry["kit_ps"])
        except ValueError:
            raise KitMedianError(f"{path}:{number}: own_ps or kit_ps is not a number") from None
        if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0.0:
            raise KitMedianError(f"{path}:{number}: a figure is not finite or the kit's is zero")
        errors.setdefault(entry["cell"], []).append(100.0 * abs(own - kit) / abs(kit))
    if not errors:
        raise KitMedianError(f"reference table {path} holds no entry")
    return errors


def library_figures(report):
    """signoff's own median over every entry of each corner, from
    report.json, by corner."""
    try:
        figures = report["checks"]["reference"]["figures"]
        found = {}
        for name, entry in figures.items():
            prefix, _, rest = name.partition("kit_median_error_")
            corner, _, suffix = rest.partition("_")
            if not prefix and suffix == "extracted_pct":
                found[corner] = float(entry["value"])
    except (KeyError, TypeError, AttributeError, ValueError):
        raise KitMedianError("report.json holds no readable reference figures") from None
    if not found:
        raise KitMedianError("report.json holds no kit-table median")
    return found


def medians(folder):
    """Per corner with a reference table: (signoff's library median, {cell:
    (entries, median %)})."""
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise KitMedianError(f"{report_path} not found: run signoff first")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise KitMedianError(f"{report_path}: {error}") from None

    figures = library_figures(report)
    paths = {path.name.split(".")[1]: path
             for path in sorted((folder / "models").glob("reference.*.csv"))}
    if set(paths) != set(figures):
        raise KitMedianError(f"reference tables for corners {', '.join(sorted(paths)) or 'none'} "
                             f"against figures for {', '.join(sorted(figures))}")
    found = {}
    for corner, path in paths.items():
        errors = read_reference(path)
        found[corner] = (figures[corner],
                         {cell: (len(values), statistics.median(values))
                          for cell, values in sorted(errors.items())})
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report_lines(found, command):
    lines = [f"# {command}; commit {library.commit()}",
             "Each cell's own median error of delays and slews against the kit's tables, "
             "from signoff's reference tables.",
             f"The specification bounds the median at {BOUND_PCT:g}% for extracted netlists.",
             "",
             f"{'corner':8} {'cell':28} {'entries':>7} {'median %':>9} verdict"]
    for corner, (figure, cells) in found.items():
        for cell, (entries, median) in cells.items():
            verdict = "holds" if median <= BOUND_PCT else "misses"
            lines.append(f"{corner:8} {cell:28} {entries:7d} {median:9.2f} {verdict}")
        lines.append(f"{corner:8} {'library, by signoff':28} {'':>7} {figure:9.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fanos.kitmedian")
    parser.add_argument("folder", nargs="?", default="build/signoff/fanos")
    parser.add_argument("-o", "--output", default=None)
    arguments = parser.parse_args(argv)
    command = "python -m fanos.kitmedian " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        lines = report_lines(medians(arguments.folder), command.strip())
    except KitMedianError as error:
        sys.stderr.write(f"kitmedian: {error}\n")
        return 1
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if arguments.output:
        tables.write_text_atomic(arguments.output, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
