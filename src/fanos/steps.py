# ----------------------------------------------------------------------------
# steps.py    step files and the halving proof
# ----------------------------------------------------------------------------

import copy
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Halving bounds of the specification, section 6 and 8
NOMINAL_SHARE  = 0.001
POINTS_RATIO   = 1.5
CONVERGE_SHARE = 0.01
CONVERGE_FLOOR = 0.01e-12
SENS_DELAY_BOUND = 0.02e-12

# Halvings past a point's first step, a count and not a time
FURTHER_HALVINGS = 2

NAME       = re.compile(r"^(reference|unseen_[0-9.]+_[0-9.]+|[0-9.]+_[0-9.]+)$")
TABLE_NAME = re.compile(r"^[0-9]+_[0-9]+$")
LABEL      = re.compile(r"^[A-Za-z0-9_]+/(rise|fall)/(delay|transition)$")


class StepError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Step file
# ----------------------------------------------------------------------------

def path_of(cell):
    """The step file lies beside the cell's description."""
    if cell.source is None:
        raise StepError(f"{cell.name}: the description's file is not known")
    return Path(cell.source).with_name(f"{cell.name}.steps.toml")


KINDS = ("sens", "nominal")

# Sensitivity labels that did not converge, by point, with their last moves
UNCONVERGED = "unconverged"


def loaded(path, corner_name):
    """One corner's tables of a step file, none where the file is absent."""
    if not path.is_file():
        return None
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise StepError(f"{path}: {error}") from None
    corner = data.get(corner_name, {})
    if not isinstance(corner, dict):
        raise StepError(f"{path}: [{corner_name}] is not a table")
    unknown = sorted(set(corner) - set(KINDS) - {UNCONVERGED})
    if unknown:
        raise StepError(f"{path}: [{corner_name}] holds {', '.join(unknown)}, not "
                        f"{', '.join(KINDS)} or {UNCONVERGED}")
    return corner


def read(cell, corner_name, kind="sens"):
    """Halvings of each point's planned step at one corner, by point name,
    for the sensitivity points or the nominal table's points. A cell,
    corner or kind with no step file or table gives none."""
    if kind not in KINDS:
        raise StepError(f"unknown kind of point '{kind}': accepted {', '.join(KINDS)}")
    path = path_of(cell)
    corner = loaded(path, corner_name) or {}
    table = corner.get(kind, {})
    where = f"[{corner_name}.{kind}]"
    if not isinstance(table, dict):
        raise StepError(f"{path}: {where} is not a table")
    for name, halvings in table.items():
        if not (NAME if kind == "sens" else TABLE_NAME).match(name):
            raise StepError(f"{path}: {where} names no point '{name}'")
        if isinstance(halvings, bool) or not isinstance(halvings, int) or halvings < 0:
            raise StepError(f"{path}: {where} {name} must be a count of halvings, "
                            f"not {halvings!r}")
    return dict(table)


def settings(cell, corner_name, names, kind="sens"):
    """The halvings of exactly the given points, for a run that proves
    nothing. A missing file or table, a point the file lacks and a point
    that is not on the cell's index are all refused, since such a run
    would go at a step that no halving has tried."""
    path = path_of(cell)
    if loaded(path, corner_name) is None:
        raise StepError(f"{path} not found: run fanos {'sens' if kind == 'sens' else 'lib'} "
                        f"--corner {corner_name} --prove to settle each point's step")
    table = read(cell, corner_name, kind)
    where = f"{path}: [{corner_name}.{kind}]"
    if not table:
        raise StepError(f"{where} is missing: run the study with --prove at {corner_name}")
    foreign = sorted(set(table) - set(names), key=point_order)
    if foreign:
        raise StepError(f"{where} names {', '.join(foreign)}, not on the cell's index")
    lacking = sorted(set(names) - set(table), key=point_order)
    if lacking:
        raise StepError(f"{where} gives no step for {', '.join(lacking)}")
    return table


def unconverged(cell, corner_name):
    """Labels still unconverged after the last halving, by point, each with
    the last move of its sigma and mean shift in seconds."""
    path = path_of(cell)
    corner = loaded(path, corner_name) or {}
    found = corner.get(UNCONVERGED, {})
    where = f"{path}: [{corner_name}.{UNCONVERGED}]"
    if not isinstance(found, dict):
        raise StepError(f"{where} is not a table")
    points = corner.get("sens", {})
    result = {}
    for name, labels in found.items():
        if name not in points:
            raise StepError(f"{where} names '{name}', which [{corner_name}.sens] lacks")
        if not isinstance(labels, dict) or not labels:
            raise StepError(f"{where} {name} must map labels to their moves")
        result[name] = {}
        for label, move in labels.items():
            if not LABEL.match(label):
                raise StepError(f"{where} {name} names no label '{label}'")
            if not isinstance(move, dict) or set(move) != {"sigma_ps", "mean_ps"}:
                raise StepError(f"{where} {name} {label} must give sigma_ps and mean_ps")
            result[name][label] = {
                key: finite(move[f"{key}_ps"], f"{where} {name} {label} {key}_ps") * 1e-12
                for key in ("sigma", "mean")}
    return result


def last_moves(data):
    """The unconverged labels of a stored point's last rung with their
    moves in seconds; none where the point converged or was not proven."""
    if not data.get("proof"):
        return {}
    last = data["proof"][-1]
    return {label: {"sigma": last["label_moves"][label]["std"],
                    "mean": last["label_moves"][label]["mean"]}
            for label in last["unconverged"]}


def write(cell, corner_name, halvings, command, kind="sens", unsettled=None):
    """Sets one corner's table of one kind in the step file and keeps the
    others. With the sensitivity points go their unconverged labels. The
    comment names the last run that changed a step."""
    path = path_of(cell)
    kept = {}
    if path.is_file():
        with open(path, "rb") as handle:
            kept = tomllib.load(handle)
    before = copy.deepcopy(kept)
    settled = kept.setdefault(corner_name, {})
    settled[kind] = dict(sorted(halvings.items(), key=lambda item: point_order(item[0])))
    if kind == "sens":
        settled[UNCONVERGED] = {
            name: {label: {"sigma_ps": move["sigma"] * 1e12, "mean_ps": move["mean"] * 1e12}
                   for label, move in sorted(unsettled[name].items())}
            for name in sorted(unsettled or {}, key=point_order) if unsettled[name]}
        if not settled[UNCONVERGED]:
            del settled[UNCONVERGED]

    # A run that changes no step leaves the file as it is, so that a proof
    # run of settled points touches no committed setting
    if kept == before:
        return path
    rule = "# " + "-" * 76
    lines = [rule, f"# {path.name}    halvings of each point's step", rule, "",
             "# Generated by fanos sens --prove and fanos lib --prove. Each point runs at",
             "# its plan's step halved this many times, the step at which one more",
             "# halving moved every figure by less than the specification's bounds",
             "# (sections 6 and 8). A point under an unconverged table had not settled",
             "# after two further halvings, and the labels named there, with their last",
             "# moves, are left out of their LVF tables. The last run that changed a",
             "# step was",
             f"#   {command}", ""]
    for corner in sorted(kept):
        for kind_name in KINDS:
            table = kept[corner].get(kind_name)
            if not table:
                continue
            lines.append(f"[{corner}.{kind_name}]")
            width = max(len(quoted(name)) for name in table)
            for name, count in table.items():
                lines.append(f"{quoted(name):{width}} = {count}")
            lines.append("")
        for name, labels in kept[corner].get(UNCONVERGED, {}).items():
            lines.append(f"[{corner}.{UNCONVERGED}.{quoted(name)}]")
            width = max(len(quoted(label)) for label in labels)
            for label, move in labels.items():
                lines.append(f"{quoted(label):{width}} = {{ sigma_ps = {move['sigma_ps']:.6g}, "
                             f"mean_ps = {move['mean_ps']:.6g} }}")
            lines.append("")
    path.write_text("\n".join(lines))
    return path


def quoted(name):
    return name if re.match(r"^[A-Za-z_][A-Za-z0-9_-]*$", name) else f'"{name}"'


def point_order(name):
    if name == "reference":
        return (2, 0.0, 0.0)
    if name.startswith("unseen_"):
        row, column = name[len("unseen_"):].split("_")
        return (1, float(row), float(column))
    row, column = name.split("_")
    return (0, float(row), float(column))


# ----------------------------------------------------------------------------
# Halving proof
# ----------------------------------------------------------------------------

@dataclass
class Proof:
    """One point's figures at a step against the same at half of it."""
    nominal_move:   dict
    delay_move:     float
    points_ratio:   dict
    label_moves:    dict = field(default_factory=dict)

    @property
    def worst_nominal(self):
        return max(self.nominal_move.items(), key=lambda item: (item[1], item[0]))

    @property
    def least_ratio(self):
        return min(self.points_ratio.items(), key=lambda item: (item[1], item[0]))

    @property
    def unconverged(self):
        return sorted(label for label, move in self.label_moves.items() if not move["holds"])

    @property
    def holds(self):
        return not misses(self.worst_nominal[1], self.least_ratio[1], self.unconverged)


def misses(nominal_move, points_ratio, unconverged):
    """What a halving missed: its largest nominal move, its least ratio of
    time points after a ramp and its unconverged labels, against their
    bounds."""
    found = []
    if nominal_move > NOMINAL_SHARE:
        found.append("nominal")
    if points_ratio < POINTS_RATIO:
        found.append("time points")
    return found + list(unconverged)


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StepError(f"{what} is {value!r}, not a number")
    return float(value)


def nominal_moves(full, half):
    """Relative move of every nominal figure, by label, with the largest
    absolute move of a delay."""
    if set(full) != set(half) or not full:
        raise StepError(f"the two runs measured other figures: {sorted(set(full) ^ set(half))}")
    moves, delay = {}, 0.0
    for label in sorted(full):
        before = finite(full[label], f"{label} at the step")
        after = finite(half[label], f"{label} at half the step")
        if before == 0.0:
            raise StepError(f"{label} is zero at the step, so its move has no scale")
        moves[label] = abs(after - before) / abs(before)
        if label.endswith("/delay"):
            delay = max(delay, abs(after - before))
    return moves, delay


def points_ratios(full, half):
    """Time points after each input ramp at half the step over those at
    the step."""
    if set(full) != set(half) or not full:
        raise StepError("the two runs counted points after other ramps")
    ratios = {}
    for key in sorted(full):
        if full[key] <= 0:
            raise StepError(f"no time point after the ramp of {key} at the step")
        ratios[key] = half[key] / full[key]
    return ratios


def bound_share(full, half, share=CONVERGE_SHARE, floor=CONVERGE_FLOOR):
    """Move of a sigma or mean shift between the two steps over its bound,
    share of itself or floor, whichever is larger; it converged where this
    is at most 1."""
    before = finite(full, "the figure at the step")
    after = finite(half, "the figure at half the step")
    return abs(after - before) / max(share * abs(before), floor)


def label_moves(full, half):
    """Sigma and mean-shift moves of every label between two sets of
    moments, by label."""
    if set(full) != set(half) or not full:
        raise StepError("the two runs gave moments of other labels")
    moves = {}
    for label in sorted(full):
        a, b = full[label], half[label]
        ratio = max(bound_share(a.std, b.std), bound_share(a.mean, b.mean))
        moves[label] = {"std": b.std - a.std, "mean": b.mean - a.mean,
                        "std_share": share_of(b.std - a.std, a.std),
                        "mean_share": share_of(b.mean - a.mean, a.mean),
                        "of_bound": ratio, "holds": ratio <= 1.0}
    return moves


def share_of(move, scale):
    """A move as a share of its figure; none where the figure is zero."""
    return None if scale == 0.0 else move / abs(scale)


def proof(full, half, full_counts, half_counts, full_moments=None, half_moments=None):
    moves, delay = nominal_moves(full, half)
    found = Proof(moves, delay, points_ratios(full_counts, half_counts))
    if full_moments is not None:
        found.label_moves = label_moves(full_moments, half_moments)
    return found


def ladder(run_at, judge, first):
    """Runs a point at first halvings and at one more, and halves again
    while judge(coarse, fine) finds a move past its bound, at most
    FURTHER_HALVINGS times by count. Returns the halvings the point settled
    at, the judged rungs and every run by its halvings."""
    runs, rungs = {}, []

    def at(halvings):
        if halvings not in runs:
            runs[halvings] = run_at(halvings)
        return runs[halvings]

    for halvings in range(first, first + FURTHER_HALVINGS + 1):
        found = judge(at(halvings), at(halvings + 1))
        rungs.append((halvings, found))
        if found.holds:
            break
    return halvings, rungs, runs


def settled(run_at, judge, first):
    """The ladder's result for one point: the figures of the step it
    settled at, with every judged rung and the core-seconds of all its
    runs. run_at gives (figures, time points after each ramp)."""
    halvings, rungs, runs = ladder(run_at, judge, first)
    result = dict(runs[halvings][0])
    result["proof"] = [record(rung, runs[rung][0]["tmax"], runs[rung + 1][0]["tmax"], found)
                       for rung, found in rungs]
    result["proof_core_seconds"] = round(sum(run["core_seconds"] for run, _ in runs.values()), 2)
    return result


def record(halvings, full_tmax, half_tmax, found):
    """One rung of a ladder as a point file keeps it."""
    return {"halvings": halvings, "tmax": full_tmax, "half_tmax": half_tmax,
            "nominal_move": found.nominal_move, "delay_move": found.delay_move,
            "points_ratio": found.points_ratio, "label_moves": found.label_moves,
            "unconverged": found.unconverged, "holds": found.holds}


def entry(data):
    """A stored point's step and, where it was proven, the moves of its
    last rung, as the reports print them."""
    found = {"tmax": data["tmax"], "halvings": data.get("halvings", 0)}
    if not data.get("proof"):
        return found
    last = data["proof"][-1]
    moves = list(last["label_moves"].values())
    found.update(holds=last["holds"], rungs=len(data["proof"]),
                 nominal_move=max(last["nominal_move"].values()),
                 delay_move=last["delay_move"],
                 points_ratio=min(last["points_ratio"].values()),
                 std_move=largest(move["std_share"] for move in moves),
                 mean_move=largest(move["mean_share"] for move in moves),
                 of_bound=max((move["of_bound"] for move in moves), default=None),
                 unconverged=last["unconverged"],
                 proof_core_seconds=data.get("proof_core_seconds"))
    found["misses"] = misses(found["nominal_move"], found["points_ratio"], found["unconverged"])
    return found


def largest(shares):
    """The largest share by size, none where no figure had a scale."""
    known = [share for share in shares if share is not None]
    return max(known, key=abs) if known else None
