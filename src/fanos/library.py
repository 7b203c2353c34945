# ----------------------------------------------------------------------------
# library.py    gathers measured tables into Liberty files
# ----------------------------------------------------------------------------

import functools
import json
import os
import re
import subprocess
from pathlib import Path

from fanos import cells, constraints, liberty, mc, sens, tables

LVF_TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
              "rise_transition": ("rise", "transition"),
              "fall_transition": ("fall", "transition")}


class LibraryError(RuntimeError):
    pass


@functools.cache
def commit():
    """Short hash of HEAD, marked when the work tree differs from it. It is
    taken once a process, so that the files a command writes name the tree
    it started from and not the step files it has just rewritten."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with local changes" if dirty else head


def area_um2(cell_name):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lef = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
    if not lef.is_file():
        raise LibraryError(f"kit LEF not found: {lef}")
    text = lef.read_text()
    match = re.search(rf"^MACRO {re.escape(cell_name)}\s*$(.*?)^END {re.escape(cell_name)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise LibraryError(f"{cell_name} has no MACRO in {lef}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise LibraryError(f"{cell_name} has no SIZE in {lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


# ----------------------------------------------------------------------------
# LVF from method 1, where method 2 agreed
# ----------------------------------------------------------------------------

def interpolation_passed(cell, summary):
    """Arcs whose sigma, interpolated from the sigma index, held against
    sigma computed between its points."""
    held = {}
    points = summary.get("interpolation")
    if not isinstance(points, list):
        raise LibraryError(f"{cell.name}: the sensitivity summary holds no interpolation "
                           f"checks of unseen points; run fanos sens again")
    for point in points:
        for label, entry in point["labels"].items():
            arc = label.split("/")[0]
            held[arc] = held.get(arc, True) and entry["holds"]
    return {arc.name: held.get(arc.name, False) for arc in cell.arcs}


def unconverged(summary):
    """Labels still unconverged after the last halving, by label."""
    found = summary.get("unconverged")
    if not isinstance(found, dict):
        raise LibraryError(f"{summary.get('cell')}: the sensitivity summary does not say which "
                           f"labels converged; run fanos sens again")
    return found


def unconverged_notes(cell, corner, summary):
    """One line a label left out for want of convergence, with its last
    move at each point where it moved too far."""
    notes = []
    for label, points in unconverged(summary).items():
        moves = ", ".join(f"{point['point']} sigma {point['sigma'] * 1e12:+.4f} ps mean shift "
                          f"{point['mean'] * 1e12:+.4f} ps" for point in points)
        notes.append(f"{cell.name} {corner.name} {label}: LVF table left out, sigma or mean "
                     f"shift unconverged after two further halvings ({moves})")
    return notes


def lvf_tables(cell, summary, passed):
    """LVF of every arc that passed both the Monte Carlo comparison and the
    interpolation check, in ns, less the tables of unconverged labels."""
    lvf = {}
    between = interpolation_passed(cell, summary)
    unsettled = unconverged(summary)
    for arc in cell.arcs:
        if not (passed.get(arc.name) and between[arc.name]):
            continue
        entry = {"index_1": summary["index_1"], "index_2": summary["index_2"],
                 "left_out": []}
        timed = {table: label for table, label in LVF_TABLES.items() if label[0] in arc.edges}
        for table, (edge, quantity) in timed.items():
            if sens.key(arc.name, edge, quantity) in unsettled:
                entry["left_out"].append(table)
                continue
            figures = summary["tables"][sens.key(arc.name, edge, quantity)]
            std = scaled(figures["std_dev"], 1e9)
            entry[table] = {"sigma": std, "std_dev": std,
                            "mean_shift": scaled(figures["mean_shift"], 1e9),
                            "skewness": figures["skewness"]}
        if len(entry["left_out"]) < len(timed):
            lvf[arc.name] = entry
    return lvf


def scaled(table, factor):
    return [[value * factor for value in row] for row in table]


def verdict(build, corner, cell):
    path = mc.folder_of(Path(build) / "mc", corner, cell) / "verdict.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def check_sigma_index(summary, cell):
    """The sensitivity summary must have been made over the sigma index and
    unseen points that the cell description now gives."""
    if summary.get("sigma") != sens.sigma_record(cell):
        raise LibraryError(f"{cell.name}: the sensitivity summary was made over another sigma "
                           f"index or other unseen points; run fanos sens again")


def check_current(found, summary, cell):
    """The Monte Carlo verdict must have judged the sensitivity figures now
    on disk, not those of an earlier run."""
    for label, row in found["rows"].items():
        now = summary["reference"].get(label, {}).get("std")
        if now is None or abs(row["linear_sigma"] - now) > 1e-6 * max(abs(now), 1e-15):
            raise LibraryError(f"{cell.name}: the Monte Carlo verdict predates the sensitivity "
                               f"run ({label}); run fanos mc again")


# ----------------------------------------------------------------------------
# Results and files
# ----------------------------------------------------------------------------

def results(cell, corner, thresholds, build, command, workers=None, prove=False):
    """One cell at one corner: nominal tables, pin capacitance and the LVF
    tables that method 2 allowed. Returns (results, notes, the names of
    arcs whose LVF was judged and left out)."""
    arcs, capacitance = tables.characterise(cell, corner, thresholds, Path(build) / "char",
                                            workers, prove, f"{command}; commit {commit()}")
    notes = []
    lvf = {}
    missed = []
    summary_path = sens.folder_of(Path(build) / "sens", corner, cell) / "summary.json"
    found = verdict(build, corner, cell)
    if not summary_path.is_file():
        notes.append(f"{cell.name} {corner.name}: no LVF, no sensitivity run (fanos sens)")
    elif found is None:
        notes.append(f"{cell.name} {corner.name}: no LVF, no Monte Carlo comparison (fanos mc)")
    else:
        summary = json.loads(summary_path.read_text())
        check_sigma_index(summary, cell)
        check_current(found, summary, cell)
        lvf = lvf_tables(cell, summary, found["arcs"])
        missed = [arc.name for arc in cell.arcs if arc.name not in lvf]
        missed += list(unconverged(summary))
        notes += unconverged_notes(cell, corner, summary)
        for arc, held in found["arcs"].items():
            if not held:
                notes.append(f"{cell.name} {corner.name} {arc}: LVF left out, the "
                             f"sensitivity sigma missed the Monte Carlo sigma")
        for arc, held in interpolation_passed(cell, summary).items():
            if not held:
                notes.append(f"{cell.name} {corner.name} {arc}: LVF left out, sigma "
                             f"interpolated between sigma-index points missed sigma "
                             f"computed there")

    entries = []
    for arc in cell.arcs:
        entry = {"name": arc.name, "related": arc.related, "pin": arc.pin,
                 "sense": arc.sense, "type": arc.type}
        entry.update({table: values.tolist() for table, values in arcs[arc.name].items()})
        entries.append(entry)
    checks, searched = constraints.characterise(cell, corner, thresholds,
                                                Path(build) / "constraints", workers, prove)
    entries += checks
    if prove and searched:
        tables.write_atomic(constraints.committed_path(corner, cell, Path(build) / "constraints"),
                            constraints.committed_values(searched))
    data = {"cell": cell.name, "corner": corner.name, "command": command, "commit": commit(),
            "description": cell.description(), "index_1": list(cell.transition_index),
            "index_2": {pin: list(cell.table_loads) for pin in cell.outputs},
            "arcs": entries, "capacitance": capacitance, "area": area_um2(cell.name),
            "lvf": lvf}
    return data, notes, missed


def write(cell_names, corner, table, build, output, command, workers=None, prove=False,
          with_left_out=False):
    thresholds = table.thresholds()
    header = table.header
    known = list(table.corners)
    loaded = [cells.load(name) for name in cell_names]
    for cell in loaded:
        unknown = sorted(set(cell.left_out) - set(known))
        if unknown:
            raise LibraryError(f"{cell.name}: [left_out] names unknown corners "
                               f"{', '.join(unknown)}: accepted {', '.join(known)}")

    written, notes, gathered, missed = [], [], [], []
    for cell in loaded:
        if corner.name in cell.left_out and with_left_out:
            notes.append(f"{cell.name} {corner.name}: written although the description "
                         f"leaves it out, {cell.left_out[corner.name]}")
        elif corner.name in cell.left_out:
            # A file of the cell from an earlier run would still be read
            # with the corner's libraries, so it goes.
            liberty.cell_path(output, corner, cell.name).unlink(missing_ok=True)
            notes.append(f"{cell.name} {corner.name}: left out of the library, "
                         f"{cell.left_out[corner.name]}")
            continue
        data, found, left = results(cell, corner, thresholds, build, command, workers, prove)
        notes += found
        missed += [(cell.name, arc) for arc in left]
        gathered.append(data)
        written.append(liberty.write_cell_file(data, header, corner, output))
    if not gathered:
        raise LibraryError(f"every cell of the set is left out at {corner.name}")
    written.append(liberty.write_merged_file(gathered, header, corner, output, command,
                                             gathered[0]["commit"]))
    return written, notes, missed
