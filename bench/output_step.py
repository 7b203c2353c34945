# ----------------------------------------------------------------------------
# output_step.py    a maximum step from the output edges alone
# ----------------------------------------------------------------------------

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fanos import cells, corners, library, netlist, rawfile, sens, spice, tables, transient


def main(argv=None):
    parser = argparse.ArgumentParser(description="sensitivity deck at a step from the output "
                                                 "edges alone, and at half that step")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dlxtn_1")
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--point", default="0_6", help="ROW_COLUMN in the common index")
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner, thresholds = table.get(arguments.corner), table.thresholds()
    cell = cells.load(arguments.cell)
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    row, column = (int(part) for part in arguments.point.split("_"))

    # The plan's lower bound on the output edge alone sets this step, and
    # the ramp corners stay ngspice breakpoints through the PWL sources.
    load = cell.load_index[column] * 1e-12
    fastest_output = cell.edge_ps * 1e-12 + cell.edge_kohm * 1e3 * load
    output_step = fastest_output / transient.STEPS_AN_EDGE

    with tempfile.TemporaryDirectory() as scratch:
        _, lines = tables.cell_models(subckt, corner)
        task = sens.SensTask(cell, corner, thresholds, row, column, path, subckt,
                             Path(scratch) / "point.json", models=lines)
        variants = sens.deck_variants(task)
        plan = transient.plan(cell, task.slew * 1e-9, load, corner.vdd, thresholds,
                              tmax=output_step)

        def simulate(scale):
            text = transient.deck(task.label, corner, corner.vdd, plan, subckt, cell, variants,
                                  [path], "sens.raw", scale, models=list(lines),
                                  shift_sources=True)
            run = spice.run_ngspice(Path(scratch) / str(scale), "sens", text)
            plot = spice.check_complete(rawfile.read(run.raw), plan.stop, ["time"], run.deck)
            edges = [transient.measure_edges(plot, plan, cell, number, corner.vdd, thresholds)
                     for number in range(len(variants))]
            return run, edges

        with ThreadPoolExecutor(2) as pool:
            (full_run, full), (half_run, half) = pool.map(simulate, (1.0, 0.5))

    print(f"# python bench/output_step.py --cell {cell.name} --corner {corner.name} "
          f"--point {arguments.point}; commit {library.commit()}")
    print(f"Sensitivity deck of {cell.name} at {corner.note}, point ({row + 1},{column + 1}), "
          f"{len(variants)} instances, maximum step {output_step * 1e12:.1f} ps from the output")
    print(f"edges alone and its half ({full_run.core_seconds:.1f} and "
          f"{half_run.core_seconds:.1f} core-s). The plan's own step here is "
          f"{transient.plan(cell, task.slew * 1e-9, load, corner.vdd, thresholds).tmax * 1e12:.3f} ps.")
    print()
    print(f"{'arc and edge':16} {'nominal delay (ps)':>19} {'nominal move (ps)':>18} "
          f"{'largest shifted move (ps)':>26}")
    for key in full[0]:
        nominal_move = half[0][key].delay - full[0][key].delay
        shifted_move = max(abs((half[number][key].delay - half[0][key].delay)
                               - (full[number][key].delay - full[0][key].delay))
                           for number in range(1, len(variants)))
        print(f"{key[0] + ' ' + key[1]:16} {full[0][key].delay * 1e12:19.3f} "
              f"{nominal_move * 1e12:18.3f} {shifted_move * 1e12:26.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
