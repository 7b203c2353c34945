# ----------------------------------------------------------------------------
# toggle_element_runs.py    toggle element delay from run to run
# ----------------------------------------------------------------------------

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from fanos import corners, library, ring


def main(argv=None):
    parser = argparse.ArgumentParser(description="toggle element delay from run to run")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfrtp_1")
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--stages", type=int, default=ring.STAGES)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--samples", type=int, default=3)
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner, thresholds = table.get(arguments.corner), table.thresholds()
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        run = ring.setup(arguments.cell, corner, arguments.stages, Path(scratch) / "models")
        if not run.path.toggle:
            sys.exit(f"toggle_element_runs: {run.cell.name} runs as a transparent stage, not a "
                     f"toggle loop")
        draws = ring.sample_shifts(run, arguments.seed, arguments.samples)
        for label, shifts in [("nominal", {})] + [(f"sample {index}", draw)
                                                  for index, draw in enumerate(draws)]:
            found, _, plot, _ = ring.simulate_rings(Path(scratch) / label.replace(" ", "_"), run,
                                                    thresholds, shifts,
                                                    periods=ring.SAMPLE_PERIODS, name="sample")
            time = plot.vector("time").real
            delays = ring.toggle_delays(time, plot.vector(f"v({ring.clock_node('without')})").real,
                                        plot.vector(f"v({ring.cell_node('without')})").real,
                                        corner.vdd / 2)
            rows.append((label, found, float(np.mean(delays))))

    _, nominal, nominal_element = rows[0]
    print(f"# python bench/toggle_element_runs.py --cell {arguments.cell} --corner "
          f"{arguments.corner} --stages {arguments.stages} --seed {arguments.seed} --samples "
          f"{arguments.samples}; commit {library.commit()}")
    print(f"The toggle element's mean delay a toggle in the loop without {run.cell.name} at "
          f"{corner.note}, in the nominal run and in the first samples of seed "
          f"{arguments.seed}, on the sample decks of equation 3. A period holds two toggles, so "
          f"twice the element's move from its nominal delay enters equation 3's stage shift.")
    print()
    print(f"{'run':10} {'period without (ps)':>20} {'element (ps)':>13} {'move a period (ps)':>19} "
          f"{'stage shift (ps)':>17}")
    for label, found, element in rows:
        shift = ((found["with"].period - nominal["with"].period)
                 - (found["without"].period - nominal["without"].period))
        print(f"{label:10} {found['without'].period * 1e12:20.3f} {element * 1e12:13.3f} "
              f"{2 * (element - nominal_element) * 1e12:19.3f} {shift * 1e12:17.3f}")


if __name__ == "__main__":
    main()
