# ----------------------------------------------------------------------------
# step_routes.py    fine steps after the ramps, three routes
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fanos import cells, corners, library, netlist, rawfile, sens, spice, tables, transient

TRTOL = re.compile(r"^(\.options\b.*?)\s+trtol=\S+", re.MULTILINE)


@dataclass
class Route:
    name:     str
    deck:     str
    tmax:     float
    scale:    float = 1.0
    trtol:    bool  = True
    window:   float = 0.0
    spacing:  float = 0.0


# ----------------------------------------------------------------------------
# Deck texts
# ----------------------------------------------------------------------------

def default_trtol(text):
    """The same deck at ngspice's default trtol of 7."""
    if not TRTOL.search(text):
        raise RuntimeError("deck holds no trtol option to take out")
    return TRTOL.sub(r"\1", text)


def breakpoints(text, plan, window, spacing):
    """A PWL source on a node of its own whose corners fall every spacing
    over window after each input ramp. ngspice takes every corner as a
    breakpoint and restarts there at first order with a tenth of the step."""
    times = [0.0]
    for segment in plan.segments:
        start = segment.ramp_start + plan.ramp
        corners_in = np.arange(start, start + window, spacing)
        times.extend(corners_in.tolist())
    times = sorted(set(times)) + [plan.stop]
    pairs = " ".join(f"{spice.spice_number(time)} {index % 2}"
                     for index, time in enumerate(times))
    lines = f"VBREAK break 0 PWL({pairs})\nRBREAK break 0 1k\n"
    if text.count("\n.control") != 1:
        raise RuntimeError("deck holds no single control block to add the source before")
    return text.replace("\n.control", "\n" + lines + ".control")


def route_text(route, task, plan, variants, lines, path):
    text = transient.deck(task.label, task.corner, task.corner.vdd, plan, task.subckt, task.cell,
                          variants, [path], f"{route.deck}.raw", route.scale,
                          models=list(lines), shift_sources=True)
    if not route.trtol:
        text = default_trtol(text)
    if route.window:
        text = breakpoints(text, plan, route.window, route.spacing)
    return text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(plot, plan, task, variants):
    edges = [transient.measure_edges(plot, plan, task.cell, number, task.corner.vdd,
                                     task.thresholds) for number in range(len(variants))]
    nominal, sigma = {}, {}
    names = task.subckt.transistors
    for (arc, edge), first in edges[0].items():
        for quantity in sens.QUANTITIES:
            label = sens.key(arc, edge, quantity)
            nominal[label] = getattr(first, quantity)
            if len(variants) > 1:
                k = [(getattr(shifted[(arc, edge)], quantity) - nominal[label]) / sens.STEP
                     for shifted in edges[1:]]
                sigma[label] = sens.moments(k, names).std
    return nominal, sigma


def largest(found, reference, quantity):
    labels = [label for label in reference if label.endswith(quantity)]
    moves = [(abs(found[label] - reference[label]), abs(found[label] - reference[label])
              / abs(reference[label]), label) for label in labels]
    return max(moves, key=lambda move: move[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the three routes to fine steps after the "
                                                 "input ramps, on one point's decks")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dlxtn_1")
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--point", default="0_6", help="ROW_COLUMN in the common index")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner, thresholds = table.get(arguments.corner), table.thresholds()
    cell = cells.load(arguments.cell)
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    row, column = (int(part) for part in arguments.point.split("_"))
    _, lines = tables.cell_models(subckt, corner)
    task = sens.SensTask(cell, corner, thresholds, row, column, path, subckt, None,
                         models=lines)
    load = task.load * 1e-12
    plan = transient.plan(cell, task.slew * 1e-9, load, corner.vdd, thresholds)
    fine = min(plan.ramp / transient.STEPS_AN_EDGE, plan.tmax)
    decks = {"nominal": [transient.Variant(load)], "sens": sens.deck_variants(task)}

    # The reference is the earlier plan's step, 1/20 of the faster of the
    # input ramp and the output edge, at ngspice's default trtol
    routes = [Route("fine step, default trtol", "nominal", fine, trtol=False),
              Route("fine step halved, default trtol", "nominal", fine, 0.5, trtol=False),
              Route("output step, default trtol", "nominal", plan.tmax, trtol=False),
              Route("output step halved, default trtol", "nominal", plan.tmax, 0.5,
                    trtol=False),
              Route("output step, trtol 0.5", "nominal", plan.tmax),
              Route("output step halved, trtol 0.125", "nominal", plan.tmax, 0.5),
              Route("output step, breakpoints 0.5 ns", "nominal", plan.tmax, trtol=False,
                    window=0.5e-9, spacing=fine),
              Route("output step, breakpoints 0.2 ns", "nominal", plan.tmax, trtol=False,
                    window=0.2e-9, spacing=fine),
              Route("fine step, default trtol", "sens", fine, trtol=False),
              Route("output step, default trtol", "sens", plan.tmax, trtol=False),
              Route("output step halved, default trtol", "sens", plan.tmax, 0.5, trtol=False),
              Route("output step, trtol 0.5", "sens", plan.tmax),
              Route("output step halved, trtol 0.125", "sens", plan.tmax, 0.5)]

    def simulate(numbered):
        number, route = numbered
        the_plan = transient.plan(cell, task.slew * 1e-9, load, corner.vdd, thresholds,
                                  tmax=route.tmax)
        variants = decks[route.deck]
        text = route_text(route, task, the_plan, variants, lines, path)
        run = spice.run_ngspice(Path(scratch) / str(number), route.deck, text)
        plot = spice.check_complete(rawfile.read(run.raw), the_plan.stop, ["time"], run.deck)
        points = plot.vector("time").real.size
        return run.core_seconds, points, figures(plot, the_plan, task, variants)

    # The costliest run goes first, so that it is not the last to start
    order = sorted(enumerate(routes), key=lambda numbered: (numbered[1].deck != "sens",
                                                            numbered[1].tmax, numbered[0]))
    with tempfile.TemporaryDirectory() as scratch:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            found = dict(zip([number for number, _ in order], pool.map(simulate, order)))
    results = [found[number] for number in range(len(routes))]

    print(f"# python bench/step_routes.py --cell {cell.name} --corner {corner.name} "
          f"--point {arguments.point}; commit {library.commit()}")
    print(f"Routes to fine steps after the input ramps, {cell.name} at {corner.note}, point "
          f"({row + 1},{column + 1}) at {task.slew:g} ns and {task.load:g} pF.")
    print(f"The fine step is {fine * 1e12:.3f} ps and the output-edge step "
          f"{plan.tmax * 1e12:.2f} ps. Each figure is against the first route of its deck,")
    print("one ngspice run a route on one core, crossings by the product's cubic.")
    for deck in decks:
        print()
        print(f"{deck} deck, {len(decks[deck])} instances")
        reference = next(result for route, result in zip(routes, results) if route.deck == deck)
        if deck == "nominal":
            print(f"{'route':36} {'core-s':>8} {'points':>7} {'delay ps':>9} {'delay':>8} "
                  f"{'transition':>10}")
        else:
            print(f"{'route':36} {'core-s':>8} {'points':>7} {'delay ps':>9} {'delay':>8} "
                  f"{'transition':>10} {'delay sigma':>11} {'trans sigma':>11}")
        for route, (seconds, points, (nominal, sigma)) in zip(routes, results):
            if route.deck != deck:
                continue
            delay = largest(nominal, reference[2][0], "/delay")
            transition = largest(nominal, reference[2][0], "/transition")
            line = (f"{route.name:36} {seconds:8.1f} {points:7d} {delay[0] * 1e12:9.3f} "
                    f"{delay[1]:8.3%} {transition[1]:10.3%}")
            if deck == "sens":
                line += (f" {largest(sigma, reference[2][1], '/delay')[1]:11.2%} "
                         f"{largest(sigma, reference[2][1], '/transition')[1]:11.2%}")
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
