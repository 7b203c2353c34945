# ----------------------------------------------------------------------------
# deck_costs.py    deck costs before and after, as ratios
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fanos import cells, corners, library, netlist, rawfile, sens, spice, tables, transient

RELTOL = re.compile(r"^(\.options\b.*?)\s+reltol=\S+", re.MULTILINE)


@dataclass
class Deck:
    label:    str
    position: tuple
    kind:     str


# ----------------------------------------------------------------------------
# Deck texts
# ----------------------------------------------------------------------------

def current_text(task, variants, name):
    return tables.first_deck(task, variants, name)


def default_reltol(text):
    """The same deck at ngspice's default reltol of 1e-3."""
    if not RELTOL.search(text):
        raise RuntimeError("deck holds no reltol option to take out")
    return RELTOL.sub(r"\1", text)


def whole_section(text, include):
    """The same deck on the whole ss section in its own order."""
    line = models_line(include)
    if text.count(line) != 1:
        raise RuntimeError("deck holds no generated include to replace")
    return text.replace(line, "\n".join(spice.model_lines("ss")))


def models_line(include):
    return f'.include "{Path(include).resolve()}"'


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_deck(folder, name, text, stop, vectors):
    run = spice.run_ngspice(folder, name, text)
    spice.check_complete(rawfile.read(run.raw), stop, vectors, run.deck)
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description="deck costs before and after on one core each")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dlxtn_1")
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--points", nargs="+", default=["0_6", "6_0"],
                        help="sensitivity points as ROW_COLUMN in the common index")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner = table.get(arguments.corner)
    thresholds = table.thresholds()
    cell = cells.load(arguments.cell)
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)

    decks = [Deck("Monte Carlo deck, reference point", cell.reference_position, "sample"),
             Deck("sensitivity deck, reference point", cell.reference_position, "sens")]
    for point in arguments.points:
        row, column = (int(part) for part in point.split("_"))
        decks.append(Deck(f"sensitivity deck, point {row}_{column}", (row, column), "sens"))

    jobs = []
    with tempfile.TemporaryDirectory() as scratch:
        include, lines = tables.cell_models(subckt, corner)
        for number, deck in enumerate(decks):
            row, column = deck.position
            task = sens.SensTask(cell, corner, thresholds, row, column, path, subckt,
                                 Path(scratch) / "point.json", models=lines)
            load = task.load * 1e-12
            if deck.kind == "sample":
                variants = [transient.Variant(load, {t.name: 0.01 for t in subckt.transistors})]
            else:
                variants = sens.deck_variants(task)
            after = current_text(task, variants, deck.kind)
            include_only = default_reltol(after)
            before = whole_section(include_only, include)
            plan = transient.plan(cell, task.slew * 1e-9, load, corner.vdd, thresholds)
            vectors = ["time"] + [f"v({transient.output_node(pin, index)})"
                                  for index in range(len(variants)) for pin in cell.outputs]
            for when, text in (("before", before), ("include", include_only), ("after", after)):
                folder = Path(scratch) / f"{number}_{when}"
                jobs.append((deck, when, folder, text, plan.stop, vectors))

        with ThreadPoolExecutor(arguments.jobs) as pool:
            runs = list(pool.map(lambda job: run_deck(job[2], job[0].kind, *job[3:]), jobs))

    figures = {}
    for (deck, when, *_), run in zip(jobs, runs):
        figures.setdefault(deck.label, {})[when] = run

    print(f"# python bench/deck_costs.py --cell {cell.name} --corner {corner.name} "
          f"--points {' '.join(arguments.points)}; commit {library.commit()}")
    print(f"Deck costs of {cell.name} at {corner.note}, one ngspice run a figure on one core.")
    print("Before is the whole ss section at ngspice's default reltol of 1e-3, include is the")
    print("cell's generated model include at 1e-3, and after is that include at reltol 1e-4,")
    print("all on the same maximum step and stop time.")
    print()
    print(f"{'deck':40} {'before (s)':>11} {'include (s)':>12} {'after (s)':>10} "
          f"{'after/before':>13} {'before (MB)':>12} {'after (MB)':>11}")
    for label, trio in figures.items():
        before, include_only, after = trio["before"], trio["include"], trio["after"]
        print(f"{label:40} {before.core_seconds:11.2f} {include_only.core_seconds:12.2f} "
              f"{after.core_seconds:10.2f} {after.core_seconds / before.core_seconds:13.3f} "
              f"{before.resident_mb:12.0f} {after.resident_mb:11.0f}")
    largest = max(trio["after"].resident_mb for trio in figures.values())
    print()
    print(f"The largest resident size after is {largest:.0f} MB against the specification's "
          f"{spice.WORKER_MEMORY_MB:.0f} MB a worker.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
