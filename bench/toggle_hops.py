# ----------------------------------------------------------------------------
# toggle_hops.py    hop delays round both toggle loops
# ----------------------------------------------------------------------------

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

from fanos import corners, library, measure, ring, spice

HOP_WINDOW = (measure.DISCARDED_PERIODS, -1)


def hop_names(run, name):
    """Nodes round one toggle loop in the order an edge passes them."""
    return ([ring.clock_node(name), ring.cell_node(name)]
            + [ring.node(name, stage) for stage in range(run.stages)] + [ring.clock_node(name)])


def edges(time, value, level, rising_only):
    found = measure.crossings(time, value, level, "rise")
    if rising_only:
        return found
    return np.sort(np.concatenate([found, measure.crossings(time, value, level, "fall")]))


def hop_delays(time, vectors, names, level, start, stop):
    """Mean delay of each hop, from every edge at its input inside the
    window to the first edge at its output after it. The clock counts its
    rising edges only, which are the ones that toggle the stage."""
    delays = []
    for source, target in zip(names, names[1:]):
        inputs = edges(time, vectors[source], level, source.endswith("_clk"))
        outputs = edges(time, vectors[target], level, target.endswith("_clk"))
        found = []
        for edge in inputs[(inputs > start) & (inputs < stop)]:
            after = outputs[outputs > edge]
            if after.size:
                found.append(after[0] - edge)
        if not found:
            raise RuntimeError(f"no edge passed from {source} to {target}")
        delays.append(float(np.mean(found)))
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="hop delays round both toggle loops")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfrtp_1")
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--stages", type=int, default=ring.STAGES)
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner, thresholds = table.get(arguments.corner), table.thresholds()
    with tempfile.TemporaryDirectory() as scratch:
        run = ring.setup(arguments.cell, corner, arguments.stages, Path(scratch) / "models")
        if not run.path.toggle:
            sys.exit(f"toggle_hops: {run.cell.name} runs as a transparent stage, not a toggle loop")
        names = {which: hop_names(run, which) for which in ring.RINGS}
        saves = [f"v({node})" for which in ring.RINGS for node in names[which]]
        the_plan = ring.plan(run)

        def make(scale):
            return ring.ring_deck(run, the_plan, "hops.raw", step_scale=scale, extra_saves=saves)

        result, plot = spice.simulate(Path(scratch) / "hops", "hops", make, the_plan.stop,
                                      ["time"] + saves)
        time = plot.vector("time").real
        vectors = {name: plot.vector(f"v({name})").real
                   for which in ring.RINGS for name in names[which]}
        level = thresholds.output_rise * corner.vdd
        found = {which: ring.ring_periods(time, vectors[ring.node(which, 0)], level, which)
                 for which in ring.RINGS}
        rises = measure.crossings(time, vectors[ring.node("with", 0)], level, "rise")
        start, stop = rises[HOP_WINDOW[0]], rises[HOP_WINDOW[1]]
        hops = {which: hop_delays(time, vectors, names[which], level, start, stop)
                for which in ring.RINGS}
        chains = ring.simulate_chains(Path(scratch) / "chains", run, found, the_plan.tmax,
                                      thresholds)
        direct = chains.own

    pair = found["with"].period - found["without"].period
    labels = (["clock to stage output"] + [f"stage {stage}" for stage in range(run.stages)]
              + ["edge-to-pulse stage"])
    print(f"# python bench/toggle_hops.py --cell {arguments.cell} --corner {arguments.corner} "
          f"--stages {arguments.stages}; commit {library.commit()}")
    print(f"Hop delays round the toggle loops of {run.cell.name} at {corner.note}, each the "
          f"mean over both edge directions, from the rings' transient at a maximum step of "
          f"{the_plan.tmax * 1e12:.3f} ps. The first hop is the flip-flop's clock-to-Q in the "
          f"ring with it and the toggle element's delay in the ring without it.")
    print()
    print(f"{'hop':28} {'with (ps)':>10} {'without (ps)':>13} {'difference (ps)':>16}")
    for label, with_delay, without_delay in zip(labels, hops["with"], hops["without"]):
        print(f"{label:28} {with_delay * 1e12:10.2f} {without_delay * 1e12:13.2f} "
              f"{(with_delay - without_delay) * 1e12:16.2f}")
    neighbours = 2 * sum(w - o for w, o in zip(hops["with"][1:], hops["without"][1:]))
    print()
    print("The pair of equation 1 against the direct figure, each a full period of two toggles:")
    print()
    print(f"{'figure':52} {'ps':>10}")
    print(f"{'stage pair by equation 1':52} {pair * 1e12:10.2f}")
    print(f"{'clock-to-Q rise plus fall, opened loop':52} {direct * 1e12:10.2f}")
    print(f"{'ring pair less the direct figure':52} {(pair - direct) * 1e12:10.2f}")
    print(f"{'twice the toggle element delay':52} {2 * hops['without'][0] * 1e12:10.2f}")
    print(f"{'twice the other hops slowed by the flip-flop':52} {neighbours * 1e12:10.2f}")
    print(f"{'core-seconds':52} {result.core_seconds + chains.result.core_seconds:10.1f}")


if __name__ == "__main__":
    main()
