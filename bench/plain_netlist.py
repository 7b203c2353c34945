# ----------------------------------------------------------------------------
# plain_netlist.py    extracted against the kit's plain netlist
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from fanos import cells, corners, library, netlist, tables

POINTS = ((3, 3), (3, 6), (0, 5))


def kit_subckt(cell_name, folder):
    """The cell's subcircuit cut from the kit's hd SPICE file."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    source = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    match = re.search(rf"^\.subckt {re.escape(cell_name)} .*?^\.ends", source.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise SystemExit(f"{cell_name} not found in {source}")
    path = Path(folder) / f"{cell_name}.plain.spice"
    path.write_text(match.group(0) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted against plain kit netlist")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__inv_1")
    parser.add_argument("--corner", default="cold40")
    arguments = parser.parse_args(argv)

    table = corners.load("corners.toml")
    corner = table.get(arguments.corner)
    thresholds = table.thresholds()
    cell = cells.load(arguments.cell)

    print(f"# python bench/plain_netlist.py --cell {cell.name} --corner {corner.name}; "
          f"commit {library.commit()}")
    print(f"Delays and transitions of {cell.name} at {corner.note}, on the RC-extracted "
          f"netlist and on the kit's plain SPICE netlist, in ps.")
    print()
    print(f"{'netlist':10} {'slew ns':>9} {'load pF':>9} {'edge':>5} {'delay':>9} "
          f"{'transition':>10}")
    with tempfile.TemporaryDirectory() as scratch:
        sources = (("extracted", tables.extracted_path(cell.name)),
                   ("plain", kit_subckt(cell.name, scratch)))
        for label, path in sources:
            subckt = netlist.read_subckt(path, cell.name)
            for row, column in POINTS:
                task = tables.BasePointTask(cell, corner, thresholds, row, column, path, subckt,
                                            None)
                _, _, _, edges = tables.run_point(Path(scratch) / "run", task)
                for (arc, edge), figures in sorted(edges.items()):
                    print(f"{label:10} {task.slew:9.4g} {task.load:9.4g} {edge:>5} "
                          f"{figures.delay * 1e12:9.1f} {figures.transition * 1e12:10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
