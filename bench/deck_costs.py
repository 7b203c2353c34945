# ----------------------------------------------------------------------------
# deck_costs.py    sensitivity point costs of two studies
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from fanos import cells, corners, library, sens


def point_costs(build, corner, cell):
    """Core-seconds of every point of a study's summary, by point name."""
    path = sens.folder_of(Path(build) / "sens", corner, cell) / "summary.json"
    if not path.is_file():
        raise SystemExit(f"{path} not found: run fanos sens --corner {corner.name} there")
    summary = json.loads(path.read_text())
    if summary.get("sigma") != sens.sigma_record(cell):
        raise SystemExit(f"{path} was made over another sigma index")
    return summary["core_seconds"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="core-seconds of every sensitivity point in "
                                                 "two studies of the same sigma index")
    parser.add_argument("--before", required=True, help="build folder of the earlier study")
    parser.add_argument("--after", required=True, help="build folder of the later study")
    parser.add_argument("--cells", nargs="+",
                        default=["sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__inv_1"])
    parser.add_argument("--corner", default="hot125")
    parser.add_argument("--list", nargs="*", default=["sky130_fd_sc_hd__dlxtn_1"],
                        help="cells whose every point is listed")
    arguments = parser.parse_args(argv)

    corner = corners.load("corners.toml").get(arguments.corner)
    print(f"# python bench/deck_costs.py --before {arguments.before} --after {arguments.after} "
          f"--corner {corner.name}; commit {library.commit()}")
    print(f"Core-seconds of each sensitivity point at {corner.note}, as the point files of the")
    print(f"study in {arguments.before} (before) and in {arguments.after} (after) recorded them.")

    for name in arguments.cells:
        cell = cells.load(name)
        before = point_costs(arguments.before, corner, cell)
        after = point_costs(arguments.after, corner, cell)
        if set(before) != set(after):
            raise SystemExit(f"{cell.name}: the studies hold other points: "
                             f"{sorted(set(before) ^ set(after))}")
        print()
        print(f"{cell.name}, {len(after)} points.")
        if name in arguments.list:
            print(f"{'point':16} {'before (s)':>11} {'after (s)':>10} {'after/before':>13}")
            for point in sorted(after, key=lambda key: (-before[key], key)):
                print(f"{point:16} {before[point]:11.1f} {after[point]:10.1f} "
                      f"{after[point] / before[point]:13.3f}")
        print(f"{'study':8} {'total (s)':>10} {'median (s)':>11} {'costliest (s)':>14} "
              f"{'point':>16} {'costliest/median':>17}")
        for label, costs in (("before", before), ("after", after)):
            median = float(np.median(list(costs.values())))
            worst = max(costs, key=lambda key: (costs[key], key))
            print(f"{label:8} {sum(costs.values()):10.0f} {median:11.1f} {costs[worst]:14.1f} "
                  f"{worst:>16} {costs[worst] / median:17.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
