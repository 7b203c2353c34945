# ----------------------------------------------------------------------------
# sigma_step.py    sigma at an unseen point as the step halves
# ----------------------------------------------------------------------------

import argparse
import json
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fanos import cells, corners, library, netlist, rawfile, sens, spice, tables, transient

SCALES = (1.0, 0.5, 0.25)


def sigmas(plot, plan, cell, subckt, variants, corner, thresholds):
    """Sigma of every label from the instances of one sensitivity deck."""
    edges = [transient.measure_edges(plot, plan, cell, number, corner.vdd, thresholds)
             for number in range(len(variants))]
    found = {}
    for (arc, edge), figures in edges[0].items():
        for quantity in sens.QUANTITIES:
            base = getattr(figures, quantity)
            k = [(getattr(shifted[(arc, edge)], quantity) - base) / sens.STEP
                 for shifted in edges[1:len(subckt.transistors) + 1]]
            found[sens.key(arc, edge, quantity)] = sens.moments(k, subckt.transistors).std
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="sigma at the last unseen point of each cell "
                                                 "at the plan's step, its half and its quarter")
    parser.add_argument("--cells", nargs="+",
                        default=["sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__inv_1"])
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner, thresholds = table.get(arguments.corner), table.thresholds()
    print(f"# python bench/sigma_step.py --cells {' '.join(arguments.cells)} --corner "
          f"{corner.name}; commit {library.commit()}")
    print(f"Sigma at the last unseen point of each cell at {corner.note}, from one sensitivity "
          f"deck at the plan's")
    print("maximum step, at its half and at its quarter, beside sigma interpolated from the")
    print("sigma index in the summary of fanos sens. Errors are against the plan's step.")

    for name in arguments.cells:
        cell = cells.load(name)
        path = tables.extracted_path(cell.name)
        subckt = netlist.read_subckt(path, cell.name)
        summary_path = sens.folder_of(Path(arguments.build) / "sens", corner, cell) / "summary.json"
        summary = json.loads(summary_path.read_text())
        if summary.get("sigma") != sens.sigma_record(cell):
            raise SystemExit(f"{summary_path} was made over another sigma index")
        row, column = cell.sigma.unseen[-1]
        at = cell.configured_unseen()[-1]
        checked = next(point for point in summary["interpolation"]
                       if abs(point["slew"] - at[0]) < 1e-12 and abs(point["load"] - at[1]) < 1e-15)

        _, lines = tables.cell_models(subckt, corner)
        task = sens.SensTask(cell, corner, thresholds, row, column, path, subckt, None, at=at,
                             models=lines)
        variants = sens.deck_variants(task)
        plan = transient.plan(cell, at[0] * 1e-9, at[1] * 1e-12, corner.vdd, thresholds)

        with tempfile.TemporaryDirectory() as scratch:
            def simulate(scale):
                text = transient.deck(task.label, corner, corner.vdd, plan, subckt, cell,
                                      variants, [path], "sens.raw", scale, models=list(lines),
                                      shift_sources=True)
                run = spice.run_ngspice(Path(scratch) / str(scale), "sens", text)
                plot = spice.check_complete(rawfile.read(run.raw), plan.stop, ["time"], run.deck)
                return sigmas(plot, plan, cell, subckt, variants, corner, thresholds)

            with ThreadPoolExecutor(len(SCALES)) as pool:
                by_scale = dict(zip(SCALES, pool.map(simulate, SCALES)))

        print()
        print(f"{cell.name}, unseen point ({row + 1:g},{column + 1:g}) at {at[0]:.4g} ns and "
              f"{at[1]:.4g} pF, plan's step {plan.tmax * 1e12:.2f} ps.")
        print(f"{'arc/edge/quantity':28} {'interp ps':>10} {'step ps':>9} {'half ps':>9} "
              f"{'quarter ps':>11} {'half move':>10} {'interp error':>13}")
        for label in sorted(by_scale[1.0]):
            full, half, quarter = (by_scale[scale][label] * 1e12 for scale in SCALES)
            guess = checked["labels"][label]["interpolated"] * 1e12
            print(f"{label:28} {guess:10.3f} {full:9.3f} {half:9.3f} {quarter:11.3f} "
                  f"{(half - full) / full:10.1%} {(guess - full) / full:13.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
