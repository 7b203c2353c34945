# ----------------------------------------------------------------------------
# study_change.py    largest change per label between two studies
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from fanos import cells, corners, library, mc, netlist, sens, tables


def largest(changes, by=0):
    """The change of largest size, relative (by 0) or absolute (by 1), as
    (relative, absolute, where)."""
    return max(changes, key=lambda change: (abs(change[by]), change[2]))


def relative(before, after):
    return (after - before) / abs(before), after - before


def sens_changes(before, after, corner, cell, transistors):
    """Sigma, mean shift and nominal changes of every label over every
    sensitivity point both studies hold, by label and figure."""
    found = {}
    names = json.loads((sens.folder_of(Path(after) / "sens", corner, cell)
                        / "summary.json").read_text())["core_seconds"]
    for point in sorted(names):
        pair = []
        for build in (before, after):
            path = sens.folder_of(Path(build) / "sens", corner, cell) / "points" / f"{point}.json"
            data = json.loads(path.read_text())
            pair.append((data["nominal"], sens.point_moments(data, transistors)))
        for label in pair[1][0]:
            entry = found.setdefault(label, {"sigma": [], "mean": [], "nominal": []})
            entry["sigma"].append((*relative(pair[0][1][label].std, pair[1][1][label].std), point))
            entry["mean"].append((*relative(pair[0][1][label].mean, pair[1][1][label].mean),
                                  point))
            entry["nominal"].append((*relative(pair[0][0][label], pair[1][0][label]), point))
    return found


def table_changes(before, after, corner, cell):
    """Nominal table changes of every label over every table point."""
    found = {}
    folder = Path("char") / corner.name / cell.name / "nominal"
    for path in sorted((Path(after) / folder).glob("*.json")):
        old = json.loads((Path(before) / folder / path.name).read_text())["edges"]
        new = json.loads(path.read_text())["edges"]
        for name, figures in new.items():
            for quantity, value in figures.items():
                label = f"{name}/{quantity}"
                found.setdefault(label, []).append((*relative(old[name][quantity], value),
                                                    path.stem))
    return found


def verdict_rows(build, corner, cell):
    path = mc.folder_of(Path(build) / "mc", corner, cell) / "verdict.json"
    return json.loads(path.read_text())["rows"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest change per label between two "
                                                 "studies of the same cells and corner")
    parser.add_argument("--before", required=True)
    parser.add_argument("--after", required=True)
    parser.add_argument("--cells", nargs="+",
                        default=["sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__inv_1"])
    parser.add_argument("--corner", default="hot125")
    arguments = parser.parse_args(argv)

    corner = corners.load("corners.toml").get(arguments.corner)
    print(f"# python bench/study_change.py --before {arguments.before} --after "
          f"{arguments.after} --corner {corner.name}; commit {library.commit()}")
    print(f"Largest change of each label at {corner.note}, the study in {arguments.after}")
    print(f"against the study in {arguments.before},")
    print("over every sensitivity point (sigma and mean shift by method 1, nominal on the")
    print("sensitivity deck) and every point of the nominal table, with the point where it")
    print("lies; then the Monte Carlo comparison at the reference point in both studies.")

    for name in arguments.cells:
        cell = cells.load(name)
        subckt = netlist.read_subckt(tables.extracted_path(cell.name), cell.name)
        points = sens_changes(arguments.before, arguments.after, corner, cell,
                              subckt.transistors)
        table = table_changes(arguments.before, arguments.after, corner, cell)
        print()
        print(f"{cell.name}, {len(next(iter(points.values()))['sigma'])} sensitivity points "
              f"and {len(next(iter(table.values())))} table points.")
        figures = [("sigma by method 1", {label: entry["sigma"] for label, entry in points.items()}),
                   ("mean shift by method 1", {label: entry["mean"]
                                               for label, entry in points.items()}),
                   ("nominal on the sensitivity deck", {label: entry["nominal"]
                                                        for label, entry in points.items()}),
                   ("nominal table", table)]
        for title, changes in figures:
            print()
            print(f"{title}, the largest relative and the largest absolute change:")
            print(f"{'arc/edge/quantity':28} {'relative':>9} {'ps':>8} {'at':>24} "
                  f"{'relative':>9} {'ps':>8} {'at':>24}")
            for label in sorted(changes):
                share, step, where = largest(changes[label], 0)
                other_share, other_step, other_where = largest(changes[label], 1)
                print(f"{label:28} {share:9.3%} {step * 1e12:8.3f} {where:>24} "
                      f"{other_share:9.3%} {other_step * 1e12:8.3f} {other_where:>24}")

        old = verdict_rows(arguments.before, corner, cell)
        new = verdict_rows(arguments.after, corner, cell)
        print()
        print("Monte Carlo comparison at the reference point, sigma in ps, error of the linear "
              "sigma:")
        print(f"{'arc/edge/quantity':28} {'mc before':>10} {'mc after':>9} {'linear before':>14} "
              f"{'linear after':>13} {'error before':>13} {'error after':>12} verdict after")
        for label in sorted(new):
            print(f"{label:28} {old[label]['mc_sigma'] * 1e12:10.3f} "
                  f"{new[label]['mc_sigma'] * 1e12:9.3f} {old[label]['linear_sigma'] * 1e12:14.3f} "
                  f"{new[label]['linear_sigma'] * 1e12:13.3f} {old[label]['error']:13.1%} "
                  f"{new[label]['error']:12.1%} {'holds' if new[label]['holds'] else 'misses'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
