# ----------------------------------------------------------------------------
# deck_costs.py    model load and deck costs, as ratios
# ----------------------------------------------------------------------------

import argparse
import re
import resource
import sys
import tempfile
from pathlib import Path

from fanos import cells, corners, library, netlist, sens, spice, tables, transient


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(function):
    before = child_seconds()
    function()
    return child_seconds() - before


def load_only(folder, task, variants):
    """The Monte Carlo deck with its transient replaced by an operating
    point, which leaves the model load and set-up."""
    text = tables.first_deck(task, variants, "load")
    text = re.sub(r"^tran .*$", "op", text, flags=re.MULTILINE)
    text = re.sub(r"^write .*$", "", text, flags=re.MULTILINE)
    spice.run_ngspice(folder, "load", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="deck cost ratios on one core")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dlxtn_1")
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--repeats", type=int, default=3)
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner = table.get(arguments.corner)
    cell = cells.load(arguments.cell)
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    row, column = cell.reference_position
    task = sens.SensTask(cell, corner, table.thresholds(), row, column, path, subckt, None)
    load = task.load * 1e-12
    names = [t.name for t in subckt.transistors]
    sensitivity = [transient.Variant(load)] + [transient.Variant(load, {n: 0.01}) for n in names]
    sample = [transient.Variant(load, {n: 0.01 for n in names})]

    figures = {"load": [], "sample": [], "sensitivity": []}
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for _ in range(arguments.repeats):
            figures["load"].append(timed(lambda: load_only(folder, task, sample)))
            figures["sample"].append(timed(lambda: tables.run_point(folder, task, sample, "mc")))
            figures["sensitivity"].append(
                timed(lambda: tables.run_point(folder, task, sensitivity, "sens")))

    def median(values):
        return sorted(values)[len(values) // 2]

    load_s = median(figures["load"])
    sample_s = median(figures["sample"])
    sensitivity_s = median(figures["sensitivity"])
    print(f"# python bench/deck_costs.py --cell {cell.name} --corner {corner.name} "
          f"--repeats {arguments.repeats}; commit {library.commit()}")
    print(f"Deck costs of {cell.name} at {corner.note}, reference point "
          f"({row + 1},{column + 1}), median core-seconds of {arguments.repeats} runs.")
    print()
    print(f"{'figure':44} {'value':>9}")
    print(f"{'model load and operating point (s)':44} {load_s:9.2f}")
    print(f"{'Monte Carlo deck, one instance (s)':44} {sample_s:9.2f}")
    print(f"{'sensitivity deck, ' + str(len(sensitivity)) + ' instances (s)':44} {sensitivity_s:9.2f}")
    print(f"{'model load over transient, Monte Carlo deck':44} "
          f"{load_s / max(sample_s - load_s, 1e-9):9.3f}")
    print(f"{'sensitivity deck over Monte Carlo deck':44} {sensitivity_s / sample_s:9.2f}")
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"{'largest ngspice run, resident (MB)':44} {peak:9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
