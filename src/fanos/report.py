# ----------------------------------------------------------------------------
# report.py    the commands' runs and their printed reports
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import numpy as np

from fanos import cells, library, mc, ring, rtn, sens, steps, tables, transient

PENDING = Path("signoff/pending")


def pending_keys(path=PENDING):
    if not path.is_file():
        return set()
    keys = set()
    for line in path.read_text().splitlines():
        text = line.strip()
        if text and not text.startswith("#"):
            keys.add(text.split()[0])
    return keys


def lvf_key(corner, cell, arc):
    return f"lvf:{corner.name}:{cell}:{arc}"


def seed_key(seed, corner, cell, arc):
    return f"mc:seed{seed}:{corner.name}:{cell}:{arc}"


def unlisted_misses(passed, corner, cell, listed, seed=None):
    """Arcs that missed the Monte Carlo comparison and stand on no row of
    the pending list, as their keys. A miss is listed by its LVF row, or
    by a row of its seed."""
    return [lvf_key(corner, cell, arc) for arc, held in sorted(passed.items())
            if not held and lvf_key(corner, cell, arc) not in listed
            and (seed is None or seed_key(seed, corner, cell, arc) not in listed)]


# CI's Monte Carlo seed, the Makefile's SEED
CI_SEED = 11

# An accuracy gate never stands on the list: these keys fail CI
ACCURACY_KEYS = ("gate:", "fanos:reference", "fanos:arcs", f"mc:seed{CI_SEED}:")


def accuracy_rows(path=PENDING):
    return sorted(key for key in pending_keys(path) if key.startswith(ACCURACY_KEYS))


def lvf_expected(corner, names, path=PENDING):
    """Cells of the set that must carry LVF at a corner: those written
    there with no lvf row of theirs on the list."""
    listed = pending_keys(path)
    return [name for name in names
            if corner not in cells.load(name).left_out
            and not any(key.startswith(f"lvf:{corner}:{name}:") for key in listed)]


def ps(value):
    return f"{value * 1e12:9.3f}"


def emit(lines, path):
    text = "\n".join(lines) + "\n"
    print(text, end="")
    tables.write_text_atomic(path, text)


# ----------------------------------------------------------------------------
# fanos sens
# ----------------------------------------------------------------------------

def sens_report(summary, corner, command):
    slew, load = summary["reference_point"]
    lines = [f"# {command}; commit {library.commit()}",
             f"Method 1 sensitivities of {summary['cell']} at {corner.note}.",
             rtn.MODEL_STATEMENT,
             f"The reference point lies at {slew:g} ns and {load:g} pF, and h is "
             f"{summary['step'] * 1e3:g} mV.",
             "",
             f"{'arc/edge/quantity':32} {'nominal ps':>10} {'mean ps':>9} {'sigma ps':>9} "
             f"{'skewness':>9} fit"]
    for label in sorted(summary["reference"]):
        figures = summary["reference"][label]
        skew = "" if figures["skewness"] is None else f"{figures['skewness']:9.3f}"
        lines.append(f"{label:32} {summary['reference_nominal'][label] * 1e12:10.2f} "
                     f"{ps(figures['mean'])} {ps(figures['std'])} {skew:>9} "
                     f"{'void' if figures['void'] else 'lognormal'}")
    slews = ", ".join(f"{value:g}" for value in summary["index_1"])
    loads = ", ".join(f"{value:g}" for value in summary["index_2"])
    lines += ["", f"The sigma index holds slews of {slews} ns and loads of {loads} pF.",
              "Sigma interpolated from the sigma index against sigma computed at each unseen "
              "point (5% or 0.1 ps):",
              f"{'point':20} {'arc/edge/quantity':32} {'interp ps':>9} {'direct ps':>9} "
              f"{'error':>7} verdict"]
    for point in summary["interpolation"]:
        where = f"{point['slew']:g} ns {point['load']:g} pF"
        for label, entry in sorted(point["labels"].items()):
            error = (entry["interpolated"] - entry["computed"]) / entry["computed"] \
                if entry["computed"] else float("inf")
            lines.append(f"{where:20} {label:32} {ps(entry['interpolated'])} "
                         f"{ps(entry['computed'])} {error:7.1%} "
                         f"{'holds' if entry['holds'] else 'misses'}")
    lines += worst_lines(summary["interpolation"])
    lines += earlier_lines(summary.get("earlier", []))
    costs = summary["core_seconds"]
    lines += ["", f"Core-seconds: {sum(costs.values()):.0f} over {len(costs)} points, "
              f"{max(costs.values()):.0f} at the costliest ({max(costs, key=costs.get)}), "
              f"{float(np.median(list(costs.values()))):.0f} at the median."]
    lines += step_lines(summary["steps"])
    lines += unconverged_lines(summary["unconverged"])
    retried = summary.get("retried", [])
    lines.append(f"Retried at half the maximum step after a failed run: {', '.join(retried)}."
                 if retried else "No point was retried.")
    lines += ["", "k at 2h against k at h on the strongest transistor "
              f"(bound {sens.CURVATURE_BOUND:.0%}):"]
    for label in sorted(summary["curvature"]):
        entry = summary["curvature"][label]
        lines.append(f"{label:32} {entry['transistor']:>5} k(h) {entry['k_step'] * 1e9:8.4f} "
                     f"ps/mV  k(2h) {entry['k_double'] * 1e9:8.4f} ps/mV  "
                     f"{entry['difference']:6.2%} {'holds' if entry['holds'] else 'misses'}")
    return lines


def where(point):
    return f"({', '.join(f'{place + 1:g}' for place in point['position'])})"


def worst_lines(checks):
    """Each label's worst error over the unseen points."""
    lines = ["", "Each label's worst error over the unseen points (5% or 0.1 ps):",
             f"{'arc/edge/quantity':32} {'error':>7} {'at':>12} verdict"]
    for label, (error, number) in sens.worst_errors(checks).items():
        holds = all(point["labels"][label]["holds"] for point in checks)
        lines.append(f"{label:32} {error:7.1%} {where(checks[number]):>12} "
                     f"{'holds' if holds else 'misses'}")
    return lines


def earlier_lines(checks):
    """The unseen points that missed before their position joined the
    index, as the index then stood."""
    if not checks:
        return []
    lines = ["", "Sigma interpolated at each added position on the index before it was added, "
             "against sigma computed there:",
             f"{'position':12} {'arc/edge/quantity':32} {'interp ps':>9} {'direct ps':>9} "
             f"{'error':>7} verdict"]
    for point in checks:
        for label, entry in point["labels"].items():
            error = (entry["interpolated"] - entry["computed"]) / entry["computed"] \
                if entry["computed"] else float("inf")
            lines.append(f"{where(point):12} {label:32} {ps(entry['interpolated'])} "
                         f"{ps(entry['computed'])} {error:7.1%} "
                         f"{'holds' if entry['holds'] else 'misses'}")
    return lines


def growth_lines(cell, summary):
    """The [sigma] table that adds a position at each unseen point that
    missed, for the cell description."""
    grown = sens.growth(cell, summary["interpolation"])
    if grown is None:
        return []
    return (["", "An unseen point missed. The index grown there, with its unseen points moved,",
             "would be this [sigma] table:"] + [f"  {line}" for line in cells.sigma_lines(grown)])


def step_lines(found, labels=True):
    """Each point's step, and where it was proven the moves of its last
    halving against the bounds of the specification, sections 6 and 8;
    without labels, for points that carry no sigma."""
    bounds = (f"nominal {steps.NOMINAL_SHARE:.1%}, time points after each ramp at least "
              f"{steps.POINTS_RATIO:g} times")
    if labels:
        bounds += (f", sigma and mean shift {steps.CONVERGE_SHARE:.0%} or "
                   f"{steps.CONVERGE_FLOOR * 1e12:g} ps")
    lines = ["", "Each point's maximum step and trtol, with the moves that halving them made",
             f"({bounds}):",
             f"{'point':16} {'tmax ps':>8} {'trtol':>8} {'nominal':>8} {'delay ps':>8} "
             f"{'points':>6}" + (f" {'sigma':>7} {'mean':>7} {'of bound':>8}" if labels else "")
             + " verdict"]
    unproven = []
    for name, entry in found.items():
        scale = 0.5 ** entry["halvings"]
        head = f"{name:16} {entry['tmax'] * 1e12:8.3f} {transient.step_options(scale):8.4g}"
        if "holds" not in entry:
            unproven.append(name)
            blank = f"{'':>8} {'':>8} {'':>6}" + (f" {'':>7} {'':>7} {'':>8}" if labels else "")
            lines.append(f"{head} {blank} not halved")
            continue
        verdict = "holds" if entry["holds"] else "misses " + ", ".join(entry["misses"])
        line = (f"{head} {entry['nominal_move']:8.3%} {entry['delay_move'] * 1e12:8.3f} "
                f"{entry['points_ratio']:6.2f}")
        if labels:
            bound = "" if entry["of_bound"] is None else f"{entry['of_bound']:8.2f}"
            line += f" {share(entry['std_move'])} {share(entry['mean_move'])} {bound:>8}"
        lines.append(f"{line} {verdict}")
    if unproven:
        lines.append(f"{len(unproven)} of {len(found)} points ran once at the step that their "
                     f"step file gives, without the halving run of --prove.")
    return lines


def unconverged_lines(found):
    """Labels that the step file names as unconverged, which the library
    leaves out of their LVF tables."""
    if not found:
        return ["Every label converged at every point that its step file gives."]
    lines = ["Labels left out of their LVF tables, unconverged after two further halvings,",
             "with their last moves:",
             f"{'arc/edge/quantity':32} {'point':16} {'sigma ps':>9} {'mean ps':>9}"]
    for label, points in found.items():
        for point in points:
            lines.append(f"{label:32} {point['point']:16} {ps(point['sigma'])} "
                         f"{ps(point['mean'])}")
    return lines


def share(value):
    return f"{'':>7}" if value is None else f"{value:7.2%}"


def run_sens(arguments, names, corner, table, command):
    root = Path(arguments.build) / "sens"
    for name in names:
        cell = cells.load(name)
        summary = sens.run(cell, corner, table.thresholds(), root, arguments.workers,
                           prove=arguments.prove, command=f"{command}; commit {library.commit()}")
        emit(sens_report(summary, corner, command) + growth_lines(cell, summary),
             sens.folder_of(root, corner, cell) / "report.txt")
    return 0


# ----------------------------------------------------------------------------
# fanos mc
# ----------------------------------------------------------------------------

def mc_report(cell, corner, command, rows, reruns, samples, seed, retried=()):
    lines = [f"# {command}; commit {library.commit()}",
             f"Method 2 against method 1 for {cell} at {corner.note}, {samples} samples, "
             f"seed {seed}.",
             rtn.MODEL_STATEMENT]
    if reruns.stale:
        lines.append(f"{reruns.stale} stored samples of another seed, model, netlist or deck "
                     f"were run again.")
    if reruns.damaged:
        lines.append(f"{reruns.damaged} stored samples that could not be read, cut short or "
                     f"garbled, were run again.")
    if retried:
        lines.append(f"Retried at half the maximum step after a failed run: "
                     f"{', '.join(str(sample) for sample in retried)}.")
    else:
        lines.append("No sample was retried.")
    tail = (1 - mc.BOOTSTRAP_SHARE) / 2
    lines += ["",
              "The table gives each label's delay or transition shift in ps.",
              f"The {tail:.0%} and {1 - tail:.0%} columns bound the MC sigma over "
              f"{mc.BOOTSTRAP_RESAMPLES} resamples of the samples, drawn with replacement "
              f"(resampling seed {mc.BOOTSTRAP_SEED}).",
              "The paired column is the sigma of sum(k_i * dV_i), method 1's k on the same draws.",
              "Where the paired sigma follows the MC sigma and the linear sigma does not, the "
              "draws carry the difference, not the model.",
              "The verdict compares the linear sigma, from exact moments, with the MC sigma.",
              f"{'arc/edge/quantity':32} {'MC mean':>9} {'MC sigma':>9} {f'{tail:.0%}':>9} "
              f"{f'{1 - tail:.0%}':>9} {'paired':>9} {'lin mean':>9} {'lin sigma':>9} "
              f"{'error':>8} verdict (20% or 1 ps)"]
    for label in sorted(rows):
        row = rows[label]
        lines.append(f"{label:32} {ps(row['mc_mean'])} {ps(row['mc_sigma'])} "
                     f"{ps(row['mc_sigma_low'])} {ps(row['mc_sigma_high'])} "
                     f"{ps(row['paired_sigma'])} "
                     f"{ps(row['linear_mean'])} {ps(row['linear_sigma'])} "
                     f"{row['error']:8.1%} {'holds' if row['holds'] else 'misses'}")
    return lines


def read_summary(path, corner):
    """The sensitivity summary of a cell, refused with its file named when
    it is missing or garbled."""
    if not path.is_file():
        raise mc.MonteCarloError(f"{path} not found: run fanos sens --corner {corner.name} first")
    try:
        summary = json.loads(path.read_text())
    except ValueError as error:
        raise mc.MonteCarloError(f"{path}: {error}") from None
    if not isinstance(summary, dict) or not all(isinstance(summary.get(key), dict)
                                                for key in ("reference", "reference_k")):
        raise mc.MonteCarloError(f"{path} holds no reference and reference_k tables: run fanos "
                                 f"sens --corner {corner.name} again")
    return summary


def run_mc(arguments, names, corner, table, command):
    root = Path(arguments.build) / "mc"
    listed = pending_keys()
    unlisted = []
    for name in names:
        cell = cells.load(name)
        summary_path = sens.folder_of(Path(arguments.build) / "sens", corner, cell) / "summary.json"
        summary = read_summary(summary_path, corner)
        mc.match_transistors(mc.transistor_names(cell), summary["reference_k"],
                             f"the netlist of {cell.name}", summary_path)
        nominal, rows, reruns, draws, transistors = mc.run(
            cell, corner, table.thresholds(), root, arguments.samples, arguments.seed,
            arguments.workers)

        # Table, verdict and report are made in memory and written as one
        # set once all three are known.
        folder = mc.folder_of(root, corner, cell)
        header = (f"{command}; commit {library.commit()}; seed {arguments.seed}; "
                  f"{corner.note}; shifts in volts")
        text = mc.table_text(header, nominal, rows, draws, transistors)
        labels, nominal_figures, sample_figures = mc.parse_table(text, folder / "samples.csv")
        shift_names, shifts = mc.parse_shifts(text, folder / "samples.csv")
        predicted = mc.linear_shifts(labels, shift_names, shifts, summary["reference_k"],
                                     folder / "samples.csv", summary_path)
        compared = mc.compare(labels, nominal_figures, sample_figures, summary["reference"],
                              predicted)
        passed = mc.arcs_passed(compared)
        verdict = {"arcs": passed, "rows": compared, "samples": arguments.samples,
                   "seed": arguments.seed,
                   "bootstrap": {"resamples": mc.BOOTSTRAP_RESAMPLES, "seed": mc.BOOTSTRAP_SEED,
                                 "share": mc.BOOTSTRAP_SHARE}}
        lines = mc_report(cell.name, corner, command, compared, reruns, arguments.samples,
                          arguments.seed, mc.retried_samples(text, folder / "samples.csv"))
        tables.write_text_atomic(folder / "samples.csv", text)
        tables.write_atomic(folder / "verdict.json", verdict)
        emit(lines, folder / "report.txt")
        unlisted += unlisted_misses(passed, corner, cell.name, listed, arguments.seed)
    if unlisted:
        print(f"fanos mc: sensitivity sigma misses Monte Carlo on {', '.join(unlisted)}, "
              f"which signoff/pending does not list")
        return 1
    return 0


# ----------------------------------------------------------------------------
# fanos lib
# ----------------------------------------------------------------------------

def unlisted_lvf(missed, corner, listed):
    """LVF left out of arcs, given as (cell, arc), that stand on no row of
    the pending list, as their keys."""
    return sorted(lvf_key(corner, cell, arc) for cell, arc in missed
                  if lvf_key(corner, cell, arc) not in listed)


def table_steps_report(cell, corner, command, found):
    lines = [f"# {command}; commit {library.commit()}",
             f"Nominal table points of {cell.name} at {corner.note}, each run at its step "
             f"and at half of it, and halved again where a figure moved past its bound."]
    lines += step_lines(found, labels=False)
    return lines


def run_lib(arguments, names, corner, table, command):
    written, notes, missed = library.write(names, corner, table, arguments.build,
                                           arguments.output, command, arguments.workers,
                                           arguments.prove, arguments.with_left_out)
    if arguments.prove:
        for name in names:
            cell = cells.load(name)
            if corner.name in cell.left_out:
                continue
            folder = Path(arguments.build) / "char" / corner.name / cell.name
            lines = table_steps_report(cell, corner, command,
                                       tables.table_steps(cell, folder))
            tables.write_text_atomic(folder / "steps.txt", "\n".join(lines) + "\n")
            print(f"wrote {folder / 'steps.txt'}")
    for path in written:
        print(f"wrote {path}")
    for note in notes:
        print(note)
    unlisted = unlisted_lvf(missed, corner, pending_keys())
    if unlisted:
        print(f"fanos lib: LVF left out of {', '.join(unlisted)}, which signoff/pending "
              f"does not list")
        return 1
    return 0


# ----------------------------------------------------------------------------
# fanos ro
# ----------------------------------------------------------------------------

def ring_report(found, corner, command):
    counter = found["counter"]
    pair = found["pair"] * 1e12
    direct = found["direct_pair"] * 1e12
    toggle = found.get("toggle")
    if toggle:
        design = (f"toggle loops of {found['stages']} inv_1 stages and an xnor2_1 edge-to-pulse "
                  f"stage, with the flip-flop and with an XSPICE d_tff in its place")
        direct_name, edge_name = "clock-to-Q rise plus fall, opened loop (ps)", "clock-to-Q"
    else:
        design = (f"rings of {found['stages']} inv_1 stages with and without the cell's stage, "
                  f"the one without it holding a copy of the cell's input and a buffer "
                  f"element with the cell's output ramps")
        direct_name, edge_name = "cell's own pair, opened chain (ps)", "own"
    difference = found["difference"] * 1e12
    lines = [f"# {command}; commit {library.commit()}",
             f"Method 3 for {found['cell']} at {corner.note}: {design}, maximum step "
             f"{found['tmax'] * 1e12:.3f} ps.",
             "",
             f"{'figure':44} {'value':>12}",
             f"{'period with the stage (ps)':44} {found['periods']['with'] * 1e12:12.3f}",
             f"{'period without the stage (ps)':44} {found['periods']['without'] * 1e12:12.3f}",
             f"{'stage pair by equation 1 (ps)':44} {pair:12.3f}",
             f"{direct_name:44} {direct:12.3f}",
             f"{'  of which ' + edge_name + ' rise (ps)':44} {found['edges']['rise'] * 1e12:12.3f}",
             f"{'  of which ' + edge_name + ' fall (ps)':44} {found['edges']['fall'] * 1e12:12.3f}",
             f"{'interface term, pair less own pair (ps)':44} {found['interface'] * 1e12:12.3f}",
             f"{'chain section difference (ps)':44} {difference:12.3f}",
             f"{'pair against the chain difference':44} {found['arithmetic']:12.3%}"]
    if toggle:
        lines.append(f"{'toggle element delay, worst (ps)':44} {found['element'] * 1e12:12.3f}")
    else:
        lines += [f"{'buffer element delays added (ps)':44} {found['added'] * 1e12:12.3f}",
                  f"{'buffer element less half its ramp (ps)':44} "
                  f"{found['element'] * 1e12:12.3f}",
                  f"{'buffer ramp, rise (ps)':44} {found['ramps']['rise'] * 1e12:12.3f}",
                  f"{'buffer ramp, fall (ps)':44} {found['ramps']['fall'] * 1e12:12.3f}"]
    lines += [f"{'error of the pair against the own pair':44} {found['error']:12.2%}",
              f"{'frequency from periods (MHz)':44} {counter['period_frequency'] / 1e6:12.4f}",
              f"{'frequency from the counter (MHz)':44} {counter['frequency'] / 1e6:12.4f}",
              f"{'counter against periods':44} {counter['difference']:12.3%}",
              f"{'counter quantisation, one count':44} {counter['quantisation']:12.3%}",
              f"{'counter window: CS cycles of ' + format(counter['reference_hz'] / 1e9, 'g') + ' GHz':44} "
              f"{counter['cycles']:12d}",
              f"{'counter counts CV':44} {counter['counts']:12d}",
              f"{'core-seconds':44} {found['core_seconds']:12.1f}",
              "",
              f"The ring pair {'holds' if found['holds'] else 'misses'} the specification's "
              f"5% or 2 ps against the cell's own pair."]
    if found["retried"]:
        lines.append(f"Retried at half the maximum step after a failed run: "
                     f"{', '.join(found['retried'])}.")
    return lines


SEED = re.compile(r"; seed (\d+);")


def method_pairs(arguments, run, corner):
    """Methods 1 and 2 on the same path pair at the reference point, from
    the sensitivity summary and the Monte Carlo table under --build."""
    cell = run.cell
    arc = ring.path_arc(run)
    summary_path = sens.folder_of(Path(arguments.build) / "sens", corner, cell) / "summary.json"
    table_path = mc.folder_of(Path(arguments.build) / "mc", corner, cell) / "samples.csv"
    for path, command in ((summary_path, "sens"), (table_path, "mc")):
        if not path.is_file():
            raise ring.RingError(f"{path} not found: run fanos {command} --corner {corner.name} "
                                 f"for {cell.name} first")
    text = table_path.read_text()
    seed = SEED.search(text.splitlines()[0] if text else "")
    if seed is None or int(seed.group(1)) != arguments.seed:
        raise ring.RingError(f"{table_path} was not drawn with seed {arguments.seed}")
    labels, nominal, samples = mc.parse_table(text, table_path)
    if len(samples) != arguments.samples:
        raise ring.RingError(f"{table_path} holds {len(samples)} samples, not {arguments.samples}")
    linear = ring.linear_pair(json.loads(summary_path.read_text()),
                              run.parts[cell.name].transistors, arc)
    carlo = ring.monte_carlo_pair(labels, nominal, samples, arc)
    columns = [labels.index(f"{arc}/{edge}/delay") for edge in ("rise", "fall")]
    return arc, linear, carlo, float(nominal[columns].sum())


def ring_sigma_report(run, corner, command, arguments, nominal, rows, shifts, others):
    arc, linear, carlo, reference_pair = others
    ring_pair = nominal["periods"]["with"] - nominal["periods"]["without"] + nominal["added"]
    slew, load = run.cell.reference
    retried = ["nominal" if row["sample"] < 0 else str(row["sample"])
               for row in [nominal] + rows if row.get("retried")]
    lines = [f"# {command}; commit {library.commit()}; seed {arguments.seed}",
             f"Method 3 over the Monte Carlo samples for {run.cell.name} at {corner.note}: "
             f"rings of {run.stages} inv_1 stages with and without the cell's stage, "
             f"{arguments.samples} samples of seed {arguments.seed}. The cell takes the very "
             f"shifts of the Monte Carlo samples, and the ring's own stages carry the same "
             f"sample's shifts in both rings.",
             rtn.MODEL_STATEMENT,
             "",
             f"The table gives the delay shift of the {arc} pair, rise plus fall, by each "
             f"method. Methods 1 and 2 time the pair at the reference point "
             f"({slew:g} ns, {load * 1e3:g} fF), and the ring times it driven and loaded by "
             f"inv_1 stages.",
             "",
             f"{'method':34} {'nominal pair (ps)':>18} {'mean shift (ps)':>16} "
             f"{'sigma (ps)':>11} {'samples':>8}",
             f"{'1 linear sensitivity':34} {reference_pair * 1e12:18.3f} "
             f"{linear[0] * 1e12:16.3f} {linear[1] * 1e12:11.3f} {'exact':>8}",
             f"{'2 Monte Carlo':34} {reference_pair * 1e12:18.3f} "
             f"{carlo[0] * 1e12:16.3f} {carlo[1] * 1e12:11.3f} {carlo[2]:8d}",
             f"{'3 ring, equation 3':34} {ring_pair * 1e12:18.3f} "
             f"{float(np.mean(shifts)) * 1e12:16.3f} {float(np.std(shifts, ddof=1)) * 1e12:11.3f} "
             f"{len(shifts):8d}"]
    if retried:
        lines += ["", f"Retried at half the maximum step after a failed run: {', '.join(retried)}."]
    return lines


def run_ro_samples(arguments, cell_name, corner, table, command):
    root = Path(arguments.build) / "ro"

    # The other methods' results are read before any ring runs, so that a
    # missing or mismatched one costs no simulation.
    others = method_pairs(arguments, ring.setup(cell_name, corner, arguments.stages), corner)
    run, nominal, rows = ring.run_samples(cell_name, corner, arguments.stages, table.thresholds(),
                                          root, arguments.samples, arguments.seed,
                                          arguments.workers)
    shifts = ring.sample_stage_shifts(nominal, rows)
    folder = ring.sample_folder(root, corner, cell_name)
    header = (f"{command}; commit {library.commit()}; seed {arguments.seed}; {corner.note}; "
              f"periods and the stage shift of equation 3 in seconds")
    tables.write_text_atomic(folder / ring.SAMPLE_TABLE,
                             ring.sample_table(header, nominal, rows, shifts))
    emit(ring_sigma_report(run, corner, command, arguments, nominal, rows, shifts, others),
         folder / "sigma.txt")
    return 0


def run_ro(arguments, names, corner, table, command):
    cell_name, = names
    if arguments.samples is not None:
        return run_ro_samples(arguments, cell_name, corner, table, command)
    folder = Path(arguments.build) / "ro" / corner.name / cell_name
    found = ring.study(cell_name, corner, arguments.stages, table.thresholds(), folder)
    tables.write_atomic(folder / "result.json", found)
    emit(ring_report(found, corner, command), folder / "report.txt")
    if not found["holds"]:
        print(f"fanos ro: the ring pair of {cell_name} misses its own pair by "
              f"{found['error']:.2%}, against the specification's 5% or 2 ps")
        return 1
    return 0
