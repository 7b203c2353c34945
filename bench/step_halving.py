# ----------------------------------------------------------------------------
# step_halving.py    delay moves as the maximum step halves
# ----------------------------------------------------------------------------

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from fanos import cells, corners, library, netlist, rawfile, spice, tables, transient

SCALES = (1.0, 0.5, 0.25)


def cubic_crossing(time, values, level, start, stop, direction):
    """The crossing of a cubic through the bracketing points and one on
    each side, to tell the crossing's own interpolation from the step's
    integration error."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    window = values[inside]
    if direction == "rise":
        found = np.nonzero((window[:-1] < level) & (window[1:] >= level))[0]
    else:
        found = np.nonzero((window[:-1] > level) & (window[1:] <= level))[0]
    if found.size == 0:
        raise RuntimeError(f"no {direction} crossing between {start:.4g} and {stop:.4g} s")
    first = inside[found[0]]
    around = slice(max(first - 1, 0), first + 3)
    offsets = time[around] - time[first]
    cubic = np.polyfit(offsets, values[around], offsets.size - 1)
    roots = np.roots(np.polysub(cubic, [level]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= 0.0) & (roots <= time[first + 1] - time[first])]
    if roots.size != 1:
        raise RuntimeError(f"{roots.size} cubic roots in the bracket at {time[first]:.6g} s")
    return time[first] + roots[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="delay moves as the maximum step halves")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dlxtn_1")
    parser.add_argument("--corner", default="hot125")
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner, thresholds = table.get(arguments.corner), table.thresholds()
    cell = cells.load(arguments.cell)
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    row, column = cell.reference_position

    found = {}
    with tempfile.TemporaryDirectory() as scratch:
        _, lines = tables.cell_models(subckt, corner)
        task = tables.PointTask(cell, corner, thresholds, row, column, path, subckt,
                                Path(scratch) / "point.json", models=lines)
        plan = transient.plan(cell, task.slew * 1e-9, task.load * 1e-12, corner.vdd,
                              thresholds)
        for scale in SCALES:
            text = transient.deck(task.label, corner, corner.vdd, plan, subckt, cell,
                                  [transient.Variant(plan.load)], [path], "point.raw", scale,
                                  models=list(lines))
            run = spice.run_ngspice(Path(scratch) / str(scale), "point", text)
            plot = spice.check_complete(rawfile.read(run.raw), plan.stop,
                                        ["time", "v(q_0)"], run.deck)
            time = plot.vector("time").real
            edges = transient.measure_edges(plot, plan, cell, 0, corner.vdd, thresholds)
            for segment in plan.segments:
                if not segment.arc:
                    continue
                arc = cell.arc(segment.arc)
                stimulus = plot.vector(f"v({transient.node(segment.pin)})").real
                response = plot.vector(f"v({transient.output_node(arc.pin, 0)})").real
                direction = "rise" if segment.to == 1 else "fall"
                output_level = getattr(thresholds, f"output_{segment.edge}") * corner.vdd
                input_level = getattr(thresholds, f"input_{direction}") * corner.vdd
                cubic = (cubic_crossing(time, response, output_level, segment.start,
                                        segment.stop, segment.edge)
                         - cubic_crossing(time, stimulus, input_level, segment.start,
                                          segment.stop, direction))
                found.setdefault((segment.arc, segment.edge), {})[scale] = (
                    edges[(segment.arc, segment.edge)].delay, cubic)

    print(f"# python bench/step_halving.py --cell {cell.name} --corner {corner.name}; "
          f"commit {library.commit()}")
    print(f"Delay moves of {cell.name} at {corner.note}, reference point "
          f"({row + 1},{column + 1}), one instance, maximum step {plan.tmax * 1e12:.3f} ps "
          f"and its half and quarter.")
    print("Linear is the product's crossing; cubic interpolates four points about each")
    print("crossing and shows how much of each move the crossing's interpolation makes.")
    print()
    print(f"{'arc and edge':16} {'delay (ps)':>11} {'linear full-half':>17} "
          f"{'linear half-quarter':>20} {'cubic full-half':>16} {'cubic half-quarter':>19}")
    for (arc, edge), by_scale in found.items():
        linear = [by_scale[scale][0] * 1e12 for scale in SCALES]
        cubic = [by_scale[scale][1] * 1e12 for scale in SCALES]
        print(f"{arc + ' ' + edge:16} {linear[0]:11.3f} {linear[0] - linear[1]:17.4f} "
              f"{linear[1] - linear[2]:20.4f} {cubic[0] - cubic[1]:16.4f} "
              f"{cubic[1] - cubic[2]:19.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
