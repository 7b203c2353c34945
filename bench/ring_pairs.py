# ----------------------------------------------------------------------------
# ring_pairs.py    stage pairs of every cell's ring reports
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("hot125", "cold40")
FIGURES = {
    "pair":     "stage pair by equation 1 (ps)",
    "direct":   ("cell's own pair, opened chain (ps)",
                 "clock-to-Q rise plus fall, opened loop (ps)"),
    "error":    ("error of the pair against the own pair", "error of the ring pair"),
    "counter":  "counter against periods",
    "quantum":  "counter quantisation, one count",
    "core":     "core-seconds",
}

# Reports of runs before the chain difference was printed lack these lines,
# and the table says so in their place.
LATER = {
    "interface":  "interface term, pair less own pair (ps)",
    "difference": "chain section difference (ps)",
}


STAGES = re.compile(r" of (\d+) inv_1 stages")


class ReportError(ValueError):
    pass


def figure(lines, names, path):
    names = (names,) if isinstance(names, str) else names
    for line in lines:
        for name in names:
            if line.startswith(name + " "):
                return line[len(name):].strip()
    raise ReportError(f"{path}: no line '{names[0]}'")


def read_report(path):
    """The run and the figures of one fanos ro report."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# fanos ro "):
        raise ReportError(f"{path}: the first line does not name a fanos ro run")
    found = {key: figure(lines, names, path) for key, names in FIGURES.items()}
    for key, name in LATER.items():
        found[key] = (figure(lines, name, path) if any(line.startswith(name + " ")
                                                       for line in lines) else "not run")
    stages = STAGES.search(lines[1] if len(lines) > 1 else "")
    if stages is None:
        raise ReportError(f"{path}: the second line gives no stage count")
    found["stages"] = stages.group(1)
    found["run"] = lines[0][2:]
    found["toggle"] = any(line.startswith("toggle element delay") for line in lines)
    found["holds"] = "The ring pair holds" in "\n".join(lines)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="stage pairs of every cell's ring reports")
    parser.add_argument("reports", nargs="?", default="reports")
    arguments = parser.parse_args(argv)

    root = Path(arguments.reports)
    paths = sorted(root.glob("*/*.ro.txt"), key=lambda p: (p.stem, CORNERS.index(p.parent.name)
                                                           if p.parent.name in CORNERS else 9))
    if not paths:
        sys.exit(f"ring_pairs: no fanos ro report under {root}")
    rows = [(path, read_report(path)) for path in paths]

    print(f"# python bench/ring_pairs.py {arguments.reports}; generated from the fanos ro "
          f"reports it names")
    print("The stage pair of each cell's ring by equation 1 against the cell's own arc pair "
          "in the direct transient, its rise plus fall along the ring path in the opened chain "
          "(clock to Q in the opened toggle loop for the flip-flops). The interface term is the "
          "pair less the own pair, and the chain difference, the two opened chains' section "
          "pairs less each other, checks the period arithmetic. The bound is the "
          "specification's 5% or 2 ps. A report from a run before fanos ro printed the "
          "interface term and the chain difference shows 'not run' in their columns.")
    print()
    print(f"{'cell':12} {'corner':7} {'stages':>6} {'pair (ps)':>10} {'own (ps)':>10} "
          f"{'error':>8} {'interface':>10} {'chains (ps)':>11} {'counter':>8} {'one count':>9} "
          f"{'verdict':>8} {'core-s':>8}")
    for path, row in rows:
        cell = path.name.removesuffix(".ro.txt").removeprefix("sky130_fd_sc_hd__")
        print(f"{cell:12} {path.parent.name:7} {row['stages']:>6} {row['pair']:>10} "
              f"{row['direct']:>10} {row['error']:>8} {row['interface']:>10} "
              f"{row['difference']:>11} {row['counter']:>8} {row['quantum']:>9} "
              f"{'holds' if row['holds'] else 'misses':>8} {row['core']:>8}")
    print()
    print("The counter column is the counter's frequency against the frequency from periods, "
          "and one count is the counter's quantisation. The runs are these.")
    print()
    for path, row in rows:
        print(f"{path.as_posix()}: {row['run']}")


if __name__ == "__main__":
    main()
