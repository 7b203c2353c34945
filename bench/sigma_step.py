# ----------------------------------------------------------------------------
# sigma_step.py    sigma and mean shift at any point as the step halves
# ----------------------------------------------------------------------------

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fanos import cells, corners, library, netlist, rawfile, sens, spice, steps, tables, transient

SCALES = (1.0, 0.5, 0.25)


def moments(plot, plan, task, variants):
    """Sigma and mean shift of every label from the instances of one
    sensitivity deck."""
    edges = [transient.measure_edges(plot, plan, task.cell, number, task.corner.vdd,
                                     task.thresholds) for number in range(len(variants))]
    transistors = task.subckt.transistors
    found = {}
    for (arc, edge), figures in edges[0].items():
        for quantity in sens.QUANTITIES:
            base = getattr(figures, quantity)
            k = [(getattr(shifted[(arc, edge)], quantity) - base) / sens.STEP
                 for shifted in edges[1:len(transistors) + 1]]
            found[sens.key(arc, edge, quantity)] = sens.moments(k, transistors)
    return found


def point_task(cell, corner, thresholds, name, path, subckt, lines):
    """The sensitivity task of a point named as its file is: reference,
    unseen_ROW_COLUMN or ROW_COLUMN, positions in the cell's index."""
    if name == "reference":
        row, column = cell.reference_position
        return sens.SensTask(cell, corner, thresholds, row, column, path, subckt, None,
                             models=lines)
    unseen = name.startswith("unseen_")
    row, column = (float(part) for part in name.removeprefix("unseen_").split("_"))
    row, column = (int(x) if x.is_integer() else x for x in (row, column))
    task = sens.SensTask(cell, corner, thresholds, row, column, path, subckt, None,
                         models=lines, unseen=unseen)
    if unseen or not (isinstance(row, int) and isinstance(column, int)):
        task.at = (cells.position(cell.transition_index, row),
                   cells.position(cell.table_loads, column))
    return task


def main(argv=None):
    parser = argparse.ArgumentParser(description="sigma and mean shift of every label at a "
                                                 "point's step, its half and its quarter")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dlxtn_1")
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--points", nargs="+", default=["reference"],
                        help="reference, unseen_ROW_COLUMN or ROW_COLUMN")
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner, thresholds = table.get(arguments.corner), table.thresholds()
    cell = cells.load(arguments.cell)
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    _, lines = tables.cell_models(subckt, corner)
    halvings = steps.read(cell, corner.name)

    print(f"# python bench/sigma_step.py --cell {cell.name} --corner {corner.name} --points "
          f"{' '.join(arguments.points)}; commit {library.commit()}")
    print(f"Sigma and mean shift of {cell.name} at {corner.note}, from one sensitivity deck at")
    print("the point's own step (its step file's halvings of the plan's), at half of it and at")
    print("a quarter, crossings by the product's cubic. Moves are against the point's step.")

    for name in arguments.points:
        task = point_task(cell, corner, thresholds, name, path, subckt, lines)
        task.halvings = halvings.get(name, 0)
        variants = sens.deck_variants(task)
        plan = transient.plan(cell, task.slew * 1e-9, task.load * 1e-12, corner.vdd, thresholds)

        with tempfile.TemporaryDirectory() as scratch:
            def simulate(scale):
                text = transient.deck(task.label, corner, corner.vdd, plan, subckt, cell,
                                      variants, [path], "sens.raw", scale * task.step_scale,
                                      models=list(lines), shift_sources=True)
                run = spice.run_ngspice(Path(scratch) / str(scale), "sens", text)
                plot = spice.check_complete(rawfile.read(run.raw), plan.stop, ["time"], run.deck)
                return run.core_seconds, moments(plot, plan, task, variants)

            with ThreadPoolExecutor(len(SCALES)) as pool:
                by_scale = dict(zip(SCALES, pool.map(simulate, SCALES)))

        costs = ", ".join(f"{by_scale[scale][0]:.1f}" for scale in SCALES)
        print()
        print(f"{name} at {task.slew:.4g} ns and {task.load:.4g} pF, step "
              f"{plan.tmax * task.step_scale * 1e12:.2f} ps and trtol "
              f"{transient.step_options(task.step_scale):g}, {costs} core-s.")
        print(f"{'arc/edge/quantity':28} {'sigma ps':>9} {'half':>9} {'quarter':>9} "
              f"{'half move':>10} {'mean ps':>9} {'half':>9} {'quarter':>9} {'half move':>10}")
        for label in sorted(by_scale[1.0][1]):
            sigma = [by_scale[scale][1][label].std * 1e12 for scale in SCALES]
            mean = [by_scale[scale][1][label].mean * 1e12 for scale in SCALES]
            print(f"{label:28} {sigma[0]:9.3f} {sigma[1]:9.3f} {sigma[2]:9.3f} "
                  f"{(sigma[1] - sigma[0]) / sigma[0]:10.2%} {mean[0]:9.3f} {mean[1]:9.3f} "
                  f"{mean[2]:9.3f} {(mean[1] - mean[0]) / abs(mean[0]):10.2%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
