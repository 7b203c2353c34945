# ----------------------------------------------------------------------------
# setup_k_shift.py    implicit setup k and searched move against shift
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from fanos import cells, constraints, corners, library, netlist, search, sens, tables

NS = 1e-9
PS = 1e-12

SHIFTS = (0.0025, 0.005, 0.01, 0.02)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Implicit setup k and searched move by shift")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dlxtn_1")
    parser.add_argument("--arc", default="D_setup")
    parser.add_argument("--edge", default="rise", choices=("rise", "fall"))
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--build", default="build")
    parser.add_argument("-o", "--output", default="reports/setup_k_shift.txt")
    arguments = parser.parse_args(argv)
    table = corners.load("corners.toml")
    corner, thresholds = table.get(arguments.corner), table.thresholds()
    cell = cells.load(arguments.cell)
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    _, models = tables.cell_models(subckt, corner)
    setting = constraints.Setting(cell, cell.constraint(arguments.arc), corner, thresholds,
                                  0.01 * NS, 0.01 * NS, subckt, path, models)
    folder = Path(arguments.build) / "setup_k_shift" / corner.name / cell.name / arguments.arc
    edges = setting.constraint.edges

    # Nominal boundary on the netlist with shift sources
    committed = constraints.read_committed(corner, cell)
    centre = {edge: committed[arguments.arc][edge][0][0] for edge in edges}
    nominal = constraints.search_point(folder / "nominal", constraints.shifted_setting(setting, None),
                                       centre, 50 * PS, 0, 5, search.RESOLUTION, grid=False)
    boundary, passing = nominal["bisection"], nominal["passing"]

    # Strongest transistor at 10 mV
    implicit = constraints.implicit_sensitivities(folder / "implicit", setting, boundary, passing)
    k = implicit["k"][arguments.edge]
    strongest = max(range(len(k)), key=lambda number: abs(k[number]))
    name = implicit["transistors"][strongest]

    # Implicit k and searched move at each shift
    moves = {edge: constraints.SLOPE_STEP if passing[edge] == "high" else -constraints.SLOPE_STEP
             for edge in edges}
    trials = [dict(boundary), {edge: boundary[edge] + moves[edge] for edge in edges},
              {edge: constraints.LONG_OFFSET for edge in edges}]
    delays, _ = constraints.instance_delays(folder / "shifts", setting, trials,
                                            [{}] + [{name: shift} for shift in SHIFTS])
    at = delays[arguments.edge][0]
    rows = []
    for number, shift in enumerate(SHIFTS, 1):
        single = {arguments.edge: [[row[0], row[number]] for row in delays[arguments.edge]]}
        found = constraints.implicit_k(single, moves, shift)["k"][arguments.edge][0]
        predicted = {edge: boundary[edge] + implicit["k"][edge][strongest] * shift
                     for edge in edges}
        searched = constraints.search_point(folder / f"search_{shift:g}",
                                            constraints.shifted_setting(setting, {name: shift}),
                                            predicted, 50 * PS, 0, 5, search.RESOLUTION,
                                            grid=False)["bisection"][arguments.edge]
        rows.append((shift, (at[number] - at[0]) / PS, found * sens.STEP / PS,
                     (searched - boundary[arguments.edge]) / shift * sens.STEP / PS))

    command = "python bench/setup_k_shift.py " + " ".join(
        argv if argv is not None else sys.argv[1:])
    lines = [f"# {command.strip()}; commit {library.commit()}",
             f"{cell.name} {arguments.arc} {arguments.edge} at {corner.note}, 0.01 ns and "
             f"0.01 ns, on the netlist with series shift sources.",
             f"Nominal boundary {boundary[arguments.edge] / PS:.3f} ps, passing on the "
             f"{passing[arguments.edge]} side. Strongest transistor at 10 mV: {name}.",
             "Each row shifts that transistor alone: the delay's rise at the nominal boundary,",
             "the implicit form's k read at that shift, and the move of a full search on the",
             "shifted netlist, both as the move for 10 mV.",
             "",
             f"{'shift (mV)':>10} {'delay rise (ps)':>16} {'implicit (ps)':>14} "
             f"{'searched (ps)':>14}"]
    for shift, rise, found, searched in rows:
        lines.append(f"{shift * 1e3:10.1f} {rise:16.3f} {found:14.3f} {searched:14.3f}")
    text = "\n".join(lines) + "\n"
    Path(arguments.output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
