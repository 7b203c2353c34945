# ----------------------------------------------------------------------------
# constraints.py    constraint arcs searched on a cell's transients
# ----------------------------------------------------------------------------

import dataclasses
import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fanos import cells, jobs, netlist, search, sens, spice, tables, transient

# The kit's constraint index, related by constrained transition, ns
CONSTRAINT_INDEX = (0.01, 2.5, 5.0)

# A push-out is judged against the output edge at this setup or hold
LONG_OFFSET = 3e-9

# CI's search about the committed value, the specification's section 14
CI_HALF_WIDTH = 50e-12
CI_ROUNDS     = 3


class ConstraintError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Stimulus plan
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    edge:       str
    related:    float
    moved:      float
    start:      float
    stop:       float


@dataclass
class Plan:
    fixed:    dict
    moved:    dict
    windows:  dict
    stop:     float
    tmax:     float
    load:     float
    history:  dict   = dataclasses.field(default_factory=dict)
    lead:     object = None


def constraint_load(cell):
    """The output load of every search, the Monte Carlo reference load."""
    return cell.load_index[cells.REFERENCE_POINT[1]]


def history_lead(constraint, related_ramp, pin_ramp, fast_ramp, settle, fixed, offset):
    """Time from a history step's middle back to its related edge's middle.
    The step ends one fast ramp before the related ramp begins, or earlier
    where the output would not settle before the edge's window opens, or
    where the moved edge's own ramp would begin first."""
    if fixed is not None:
        return fixed
    moved = moved_middle(constraint, 0.0, offset)
    return max(0.5 * related_ramp + 1.5 * fast_ramp,
               settle + 0.5 * fast_ramp - min(0.0, moved),
               0.5 * pin_ramp + 1.5 * fast_ramp - moved)


def plan(cell, constraint, related_slew, pin_slew, vdd, thresholds, offsets, history=None):
    """Step times for one batch, whose offsets of every edge are given
    together, slews in s. The related pin's edges sit at the same times in
    every transient of the batch, and each moved edge of the constrained
    pin is placed by its offset, ahead of the related edge for setup and
    recovery and after it for hold and removal. Each window opens at the
    earlier of the two edges' midpoints. A step that times no edge only
    sets the cell's state, and ramps at the fastest slew of the constraint
    index. A history step is placed by its trial's offset too, history
    seconds ahead of the related edge where that is given."""
    load = constraint_load(cell) * 1e-12
    related_ramp = transient.ramp_time(related_slew, thresholds)
    pin_ramp = transient.ramp_time(pin_slew, thresholds)
    fast_ramp = transient.ramp_time(CONSTRAINT_INDEX[0] * 1e-9, thresholds)
    rc = cell.drive_kohm * 1e3 * load
    out_edge = 50e-12 + 2.5 * rc
    fastest_out = cell.edge_ps * 1e-12 + cell.edge_kohm * 1e3 * load
    leads = [offset if constraint.leads else -offset for offset in offsets]
    ahead = max(0.0, max(leads)) + pin_ramp
    behind = max(0.0, -min(leads)) + pin_ramp

    def ramp_of(step):
        if not step.edge:
            return fast_ramp
        return pin_ramp if step.pin == constraint.pin else related_ramp

    # Room ahead of a related edge for the history step before it
    settle = cell.delay_ns * 1e-9 + 0.5 * fast_ramp + 0.7 * rc + 3.0 * out_edge
    lead = functools.partial(history_lead, constraint, related_ramp, pin_ramp, fast_ramp,
                             settle, history)
    room = max(lead(offset) for offset in offsets) + 0.5 * fast_ramp - 0.5 * related_ramp

    levels = {pin: constraint.start[pin] * vdd for pin in cell.inputs}
    fixed = {pin: [(0.0, levels[pin])] for pin in cell.inputs}
    moved = {edge: None for edge in constraint.edges}
    windows, histories = {}, {}
    time = transient.FIRST_EDGE - transient.SETTLE
    pending = None
    for step in constraint.steps:
        if step.moved or step.history:
            levels[step.pin] = step.to * vdd
            pending = step.to * vdd if step.history else pending
            continue
        ramp = ramp_of(step)
        paired = bool(step.edge)
        delay = cell.delay_ns * 1e-9 + 0.5 * (max(related_ramp, pin_ramp) if paired else ramp) \
            + 0.7 * rc
        start = time
        early = ahead
        if paired and pending is not None:
            histories[step.edge] = pending
            early = max(ahead, room)
            pending = None
        ramp_start = start + transient.SETTLE + (early if paired else 0.0)
        stop = ramp_start + ramp + delay + 3.0 * out_edge + (behind if paired else 0.0)
        after = step.to * vdd
        fixed[step.pin] += [(ramp_start, levels[step.pin]), (ramp_start + ramp, after)]
        levels[step.pin] = after
        if paired:
            middle = ramp_start + 0.5 * ramp
            moved[step.edge] = middle
            windows[step.edge] = (start, stop)
        time = stop
    stop = math.ceil(round((time + transient.SETTLE) / 1e-12, 6)) * 1e-12
    return Plan(fixed, moved, windows, stop, fastest_out / transient.STEPS_AN_EDGE, load,
                histories, lead)


def moved_middle(constraint, related_middle, offset):
    return related_middle - offset if constraint.leads else related_middle + offset


def pin_points(cell, constraint, layout, trial, pin_slew, vdd, thresholds):
    """The constrained pin's PWL points in one transient: its fixed steps
    and each moved edge about its related edge, at that edge's offset."""
    pin_ramp = transient.ramp_time(pin_slew, thresholds)
    fast_ramp = transient.ramp_time(CONSTRAINT_INDEX[0] * 1e-9, thresholds)
    points = list(layout.fixed[constraint.pin])
    moves = []
    for step in constraint.steps:
        if step.moved:
            middle = moved_middle(constraint, layout.moved[step.edge], trial[step.edge])
            moves.append((middle - 0.5 * pin_ramp, pin_ramp, step.to * vdd))
    for edge, after in layout.history.items():
        middle = layout.moved[edge] - layout.lead(trial[edge])
        moves.append((middle - 0.5 * fast_ramp, fast_ramp, after))
    for begin, ramp, after in moves:
        points.append((begin, None))
        points.append((begin + ramp, after))
    points.sort(key=lambda point: point[0])

    # Each ramp holds the level reached before it
    filled, level = [], constraint.start[constraint.pin] * vdd
    for when, value in points:
        filled.append((when, level if value is None else value))
        if value is not None:
            level = value
    times = [when for when, _ in filled]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ConstraintError(f"{cell.name} {constraint.name}: offsets {search.placement(trial)} "
                              f"put two edges of {constraint.pin} at one time")

    # A ramp that begins before the one ahead of it has ended
    fixed = layout.fixed[constraint.pin]
    ramps = sorted([(begin, begin + ramp) for begin, ramp, _ in moves] +
                   [(begin, end) for (begin, _), (end, _) in zip(fixed[1::2], fixed[2::2])])
    if any(later[0] <= earlier[1] for earlier, later in zip(ramps, ramps[1:])):
        raise ConstraintError(f"{cell.name} {constraint.name}: offsets {search.placement(trial)} "
                              f"put two edges of {constraint.pin} at one time")
    return filled


def windows(constraint, layout, trial):
    """Each edge's judging window in one transient."""
    found = {}
    for edge in constraint.edges:
        related = layout.moved[edge]
        middle = moved_middle(constraint, related, trial[edge])
        _, stop = layout.windows[edge]
        found[edge] = Window(edge, related, middle, min(related, middle), stop)
    return found


# ----------------------------------------------------------------------------
# Batch deck
# ----------------------------------------------------------------------------

def pairs(points):
    return " ".join(f"{spice.spice_number(t)} {spice.spice_number(v)}" for t, v in points)


def deck(cell, constraint, corner, subckt, netlist_path, models, related_slew, pin_slew,
         thresholds, trials, name, step_scale=1.0, shifts=None, history=None):
    """One transient a trial, each after an alter of the constrained
    pin's PWL, written to NAME_0.raw onwards. The offsets are written out
    in full, since ngspice's own arithmetic in a control loop keeps six
    digits. Given shifts, a list of threshold shifts by transistor, the
    deck holds one instance of the cell with series shift sources for
    each, all driven by the same pins; otherwise one plain instance."""
    layout = plan(cell, constraint, related_slew, pin_slew, corner.vdd, thresholds,
                  every_offset(trials), history)
    moving = [pin_points(cell, constraint, layout, trial, pin_slew, corner.vdd, thresholds)
              for trial in trials]
    sources = dict(layout.fixed)
    sources[constraint.pin] = moving[0]
    stimulus = transient.Plan(related_slew, layout.load, 0.0, [], sources, layout.stop,
                              layout.tmax)
    instances = ([transient.Variant(layout.load)] if shifts is None else
                 [transient.Variant(layout.load, dict(shift)) for shift in shifts])
    text = transient.deck(f"{cell.name} {corner.name} {constraint.name} {name}", corner,
                          corner.vdd, stimulus, subckt, cell, instances, [netlist_path],
                          f"{name}_0.raw", step_scale, models=list(models),
                          shift_sources=shifts is not None)
    saves = [f"v({transient.node(pin)})" for pin in cell.inputs]
    saves += [f"v({transient.output_node(pin, number)})" for number in range(len(instances))
              for pin in cell.outputs]
    tmax = spice.spice_number(layout.tmax * step_scale)
    runs = []
    for index, points in enumerate(moving):
        runs += [f"alter @{transient.source_name(constraint.pin).lower()}[pwl] = "
                 f"[ {pairs(points)} ]",
                 f"tran {tmax} {spice.spice_number(layout.stop)} 0 {tmax}",
                 f"write {name}_{index}.raw {' '.join(saves)}",
                 "destroy all"]
    # The template's one transient and its write give way to the runs
    head, found, tail = text.partition("\ntran ")
    if not found or tail.count("\n") < 2:
        raise ConstraintError(f"{cell.name} {constraint.name}: the arcs deck holds no transient "
                              f"line to replace")
    return head + "\n" + "\n".join(runs) + "\n" + tail.split("\n", 2)[2], layout


# ----------------------------------------------------------------------------
# Judging one transient
# ----------------------------------------------------------------------------

def held_rail(time, output, when, vdd):
    """The rail the output holds at a time, or none where it lies between."""
    level = float(np.interp(when, time, output))
    if level <= search.GLITCH_LIMIT * vdd:
        return "low"
    if level >= (1.0 - search.GLITCH_LIMIT) * vdd:
        return "high"
    return None


def judge_edge(constraint, window, time, output, vdd, thresholds, reference=None):
    """Pass or fail of one edge in one transient."""
    rail = held_rail(time, output, window.start, vdd)
    if rail is None:
        raise ConstraintError(f"{constraint.name} {window.edge}: the output lies between the "
                              f"rails at {window.start / search.NS:.4f} ns, before the edges")
    if constraint.criterion == "glitch":
        return search.Glitch(rail, vdd).passes(time, output, window.start, window.stop)
    direction = "rise" if rail == "low" else "fall"
    start = window.related if constraint.timed_from == "related" else window.moved
    if reference is None:
        return search.push_out_reference(time, output, direction, vdd, thresholds, start,
                                         window.stop)
    return search.PushOut(direction, reference[window.edge], vdd, thresholds).passes(
        time, output, start, window.stop)


# ----------------------------------------------------------------------------
# Search at one index point
# ----------------------------------------------------------------------------

@dataclass
class Setting:
    cell:        object
    constraint:  object
    corner:      object
    thresholds:  object
    related:     float
    pin:         float
    subckt:      object
    netlist:     Path
    models:      tuple
    shifts:      tuple = None
    history:     float = None


def every_offset(trials):
    return [offset for trial in trials for offset in trial.values()]


class Evaluator:
    """evaluate(trials) for search.bisect and search.step_grid, one batch
    deck a call, each batch in a numbered run folder of its own."""

    def __init__(self, folder, setting, reference=None):
        self.folder = Path(folder)
        self.setting = setting
        self.reference = reference
        self.runs = []

    def __call__(self, trials):
        trials = [dict(trial) for trial in trials]
        s = self.setting
        name = f"batch{len(self.runs) + 1:03d}"

        def make(scale):
            return deck(s.cell, s.constraint, s.corner, s.subckt, s.netlist, s.models,
                        s.related, s.pin, s.thresholds, trials, name, scale, s.shifts,
                        s.history)[0]

        vectors = ["time", f"v({transient.output_node(s.constraint.output, 0)})"]
        first = plan(s.cell, s.constraint, s.related, s.pin, s.corner.vdd, s.thresholds,
                     every_offset(trials), s.history)
        batch = search.run_batch(self.folder, name, make, len(trials), first.stop, vectors)
        self.runs.append(batch.run)
        found = {edge: [] for edge in s.constraint.edges}
        for plot, trial in zip(batch.plots, trials):
            time = plot.vector("time").real
            output = plot.vector(vectors[1]).real
            for edge, window in windows(s.constraint, first, trial).items():
                found[edge].append(judge_edge(s.constraint, window, time, output, s.corner.vdd,
                                              s.thresholds, self.reference))
        return found


def references(folder, setting):
    """Push-out reference delays at the long offset, by edge; none for a
    glitch criterion."""
    if setting.constraint.criterion != "push_out":
        return None
    long = {edge: LONG_OFFSET for edge in setting.constraint.edges}
    found = Evaluator(Path(folder) / "reference", setting, reference=None)([long])
    return {edge: values[0] for edge, values in found.items()}


def search_point(folder, setting, centre=0.0, half_width=search.START_HALF_WIDTH,
                 doublings=search.DOUBLINGS, rounds=search.ROUNDS,
                 resolution=search.RESOLUTION, grid=True):
    """Bisection of every edge of one constraint at one index point, and
    the grid about its result, with the runs they took."""
    started = tables.core_clock()
    reference = references(folder, setting)
    evaluate = Evaluator(Path(folder) / "search", setting, reference)
    found = search.bisect(evaluate, centre, half_width, doublings, rounds, resolution,
                          edges=setting.constraint.edges)
    result = {"bisection": {edge: boundary.value for edge, boundary in
                            found.boundaries.items()},
              "brackets": {edge: list(boundary.bracket) for edge, boundary in
                           found.boundaries.items()},
              "passing": {edge: boundary.passing for edge, boundary in found.boundaries.items()},
              "rounds": found.rounds, "doublings": found.doublings,
              "reference": reference, "transients": found.transients}
    if grid:
        stepped = search.step_grid(Evaluator(Path(folder) / "grid", setting, reference),
                                   result["bisection"], edges=setting.constraint.edges)
        errors = search.grid_error(stepped, found)
        result["grid"] = {edge: point.value for edge, point in stepped.points.items()}
        result["grid_step"] = {edge: point.step for edge, point in stepped.points.items()}
        result["grid_error"] = errors
    result["core_seconds"] = tables.core_seconds(started)
    return result


# ----------------------------------------------------------------------------
# Sensitivities of a boundary
# ----------------------------------------------------------------------------

# dt of the implicit form, the specification's section 8
SLOPE_STEP = 0.5e-12

# Search about the nominal boundary of a glitch criterion, section 8
GLITCH_HALF_WIDTH = 5e-12
GLITCH_ROUNDS     = 4
GLITCH_RESOLUTION = 0.02e-12


def instance_delays(folder, setting, trials, shifts):
    """Output delay of each edge in each trial for every instance of a
    deck holding one instance a shift, by edge, trial and instance. A
    missing output edge fails, since no push-out follows from it."""
    s = setting
    name = "delays"
    layout = plan(s.cell, s.constraint, s.related, s.pin, s.corner.vdd, s.thresholds,
                  every_offset(trials), s.history)
    vectors = ["time"] + [f"v({transient.output_node(s.constraint.output, number)})"
                          for number in range(len(shifts))]

    def make(scale):
        return deck(s.cell, s.constraint, s.corner, s.subckt, s.netlist, s.models, s.related,
                    s.pin, s.thresholds, trials, name, scale, shifts, s.history)[0]

    batch = search.run_batch(folder, name, make, len(trials), layout.stop, vectors)
    found = {edge: [] for edge in s.constraint.edges}
    for plot, trial in zip(batch.plots, trials):
        time = plot.vector("time").real
        for edge, window in windows(s.constraint, layout, trial).items():
            start = window.related if s.constraint.timed_from == "related" else window.moved
            row = []
            for number in range(len(shifts)):
                output = plot.vector(vectors[1 + number]).real
                rail = held_rail(time, output, window.start, s.corner.vdd)
                if rail is None:
                    raise ConstraintError(f"{s.constraint.name} {edge}: instance {number} lies "
                                          f"between the rails before the edges")
                direction = "rise" if rail == "low" else "fall"
                level = search.output_level(direction, s.corner.vdd, s.thresholds)
                delay = search.output_delay(time, output, level, direction, start, window.stop)
                if delay is None:
                    raise ConstraintError(f"{s.constraint.name} {edge}: instance {number} has no "
                                          f"{direction} output edge at "
                                          f"{trial[edge] / search.PS:.4f} ps")
                row.append(delay)
            found[edge].append(row)
    return found, batch.run


def implicit_sensitivities(folder, setting, boundary, passing):
    """k in s/V of every transistor on each edge's push-out boundary, by
    the implicit form of section 8: the push-out's change with the shift
    over its change with the offset, both at the boundary. Each instance's
    push-out is its delay over its own delay at the long offset, since a
    shift moves that reference too."""
    s = setting
    if s.constraint.criterion != "push_out":
        raise ConstraintError(f"{s.cell.name} {s.constraint.name}: a {s.constraint.criterion} "
                              f"boundary has no slope; it takes a search a transistor")
    edges = s.constraint.edges
    boundary = search.per_edge("boundary", boundary, edges)
    if not isinstance(passing, dict) or set(passing) != set(edges) \
            or not set(passing.values()) <= {"low", "high"}:
        raise ConstraintError(f"{s.constraint.name}: passing sides {passing!r} are not low or "
                              f"high for each of {', '.join(edges)}")
    names = [transistor.name for transistor in s.subckt.transistors]
    shifts = [{}] + [{name: sens.STEP} for name in names]
    moves = {edge: SLOPE_STEP if passing[edge] == "high" else -SLOPE_STEP for edge in edges}
    trials = [dict(boundary), {edge: boundary[edge] + moves[edge] for edge in edges},
              {edge: LONG_OFFSET for edge in edges}]

    started = tables.core_clock()
    delays, run = instance_delays(folder, s, trials, shifts)
    found = implicit_k(delays, moves, sens.STEP)
    found.update(transistors=names, boundary=boundary, retried=run.retried,
                 core_seconds=tables.core_seconds(started))
    return found


def implicit_k(delays, moves, step):
    """k by edge from the delays of each instance at the boundary, at the
    boundary moved by moves[edge] into the passing side, and at the long
    offset, the nominal instance first and then one a transistor shifted
    by step."""
    k, slopes, push_out = {}, {}, {}
    for edge, (at, moved, long) in delays.items():
        if not len(at) == len(moved) == len(long) >= 2:
            raise ConstraintError(f"{edge}: delays of {len(at)}, {len(moved)} and {len(long)} "
                                  f"instances, not one nominal and one a transistor in each")
        ratio = [delay / reference for delay, reference in zip(at, long)]
        fall = moved[0] / long[0] - ratio[0]
        if not fall < 0.0:
            raise ConstraintError(f"{edge}: push-out does not fall "
                                  f"{abs(moves[edge]) / search.PS:g} ps into the passing "
                                  f"side ({fall:+.4g})")
        slope = fall / moves[edge]
        k[edge] = [-(shifted - ratio[0]) / step / slope for shifted in ratio[1:]]
        slopes[edge] = slope
        push_out[edge] = ratio[0] - 1.0
    return {"k": k, "slope": slopes, "push_out": push_out}


def shifted_setting(setting, shift):
    """The setting on the netlist with series shift sources, its one
    instance shifted by a {transistor: volts} table, or unshifted for
    None."""
    return dataclasses.replace(setting, shifts=(dict(shift or {}),))


def boundary_search(folder, setting, centre, half_width, rounds, resolution):
    found = search_point(folder, setting, centre, half_width, 0, rounds, resolution, grid=False)
    return found["bisection"]


def glitch_sensitivities(folder, setting, boundary):
    """k in s/V of every transistor on each edge's glitch boundary, from
    one search a shifted transistor about the nominal boundary, each
    against the same search on the unshifted instance."""
    s = setting
    edges = s.constraint.edges
    boundary = search.per_edge("boundary", boundary, edges)
    started = tables.core_clock()
    settings = (GLITCH_HALF_WIDTH, GLITCH_ROUNDS, GLITCH_RESOLUTION)
    nominal = boundary_search(Path(folder) / "nominal", shifted_setting(s, None), boundary,
                              *settings)
    names = [transistor.name for transistor in s.subckt.transistors]
    k = {edge: [] for edge in edges}
    outside = []
    for name in names:
        try:
            moved = boundary_search(Path(folder) / name, shifted_setting(s, {name: sens.STEP}),
                                    nominal, *settings)
        except search.SearchError as error:
            outside.append((name, str(error)))
            continue
        for edge in edges:
            k[edge].append((moved[edge] - nominal[edge]) / sens.STEP)

    # Every transistor is searched before a miss is raised, so that the
    # message names all that left the bracket
    if outside:
        raise ConstraintError(f"{s.constraint.name}: {len(outside)} of {len(names)} shifted "
                              f"transistors move the boundary out of the "
                              f"{GLITCH_HALF_WIDTH / search.PS:g} ps bracket about it, "
                              f"{', '.join(name for name, _ in outside)} (first: "
                              f"{outside[0][1]})")
    return {"transistors": names, "k": k, "boundary": nominal,
            "core_seconds": tables.core_seconds(started)}


# ----------------------------------------------------------------------------
# Whole tables
# ----------------------------------------------------------------------------

# Whole-bracket results that CI's searches start from
COMMITTED = Path("reports") / "data" / "constraints"


@dataclass
class Task:
    setting:  Setting
    row:      int
    column:   int
    output:   Path
    key:      str
    centre:   object = None

    @property
    def label(self):
        s = self.setting
        return (f"{s.cell.name} {s.corner.name} {s.constraint.name} at "
                f"({self.row + 1},{self.column + 1})")


def point_name(row, column):
    return f"{row}_{column}"


def stored_search(build, corner, cell, constraint, row, column):
    """The stored search of one point in a build folder."""
    path = (Path(build) / "constraints" / corner.name / cell.name / constraint.name /
            f"{point_name(row, column)}.json")
    if not path.is_file():
        raise ConstraintError(f"{path} not found; run fanos lib --corner {corner.name} --prove")
    try:
        return json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise ConstraintError(f"{path}: {error}") from None


def committed_path(corner, cell, root=COMMITTED):
    return Path(root) / corner.name / f"{cell.name}.json"


def read_committed(corner, cell, root=COMMITTED):
    """The whole-bracket results of the study, by constraint, edge and
    point, in seconds."""
    path = committed_path(corner, cell, root)
    if not path.is_file():
        raise ConstraintError(f"{path} not found: run fanos lib --corner {corner.name} --prove "
                              f"and commit its constraints")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise ConstraintError(f"{path}: {error}") from None
    size = len(CONSTRAINT_INDEX)
    for constraint in cell.constraints:
        for edge in constraint.edges:
            values = data.get(constraint.name, {}).get(edge) if isinstance(data, dict) else None
            if (not isinstance(values, list) or len(values) != size
                    or any(not isinstance(row, list) or len(row) != size for row in values)
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                               and math.isfinite(v) for row in values for v in row)):
                raise ConstraintError(f"{path}: {constraint.name} {edge} is not a "
                                      f"{size} x {size} table of numbers")
    return data


def committed_search():
    """Half width, doublings, rounds and resolution of a search about the
    committed value. Three rounds of 7 offsets shrink 100 ps to 0.195 ps,
    which is what CI's searches close to; the study closes to 0.05 ps."""
    resolution = 2 * CI_HALF_WIDTH / search.PARTS ** CI_ROUNDS * (1 + 1e-6)
    return CI_HALF_WIDTH, 0, CI_ROUNDS, resolution


def deck_key(setting):
    """The text of the deck at the long offset, which carries the stimulus
    as the code lays it out, keyed as a nominal point is."""
    s = setting
    long = {edge: LONG_OFFSET for edge in s.constraint.edges}
    text, _ = deck(s.cell, s.constraint, s.corner, s.subckt, s.netlist, s.models, s.related,
                   s.pin, s.thresholds, [long], "key", shifts=s.shifts, history=s.history)
    return tables.point_key("", text)


def constraint_point(folder, task):
    if task.centre is None:
        result = search_point(folder, task.setting)
    else:
        result = search_point(folder, task.setting, task.centre, *committed_search(), grid=False)
    result.update(key=task.key, row=task.row, column=task.column,
                  whole_bracket=task.centre is None)
    tables.write_atomic(task.output, result)
    return result


def characterise(cell, corner, thresholds, root, workers=None, prove=False,
                 committed=COMMITTED):
    """Constraint tables of every constraint arc of a cell at one corner on
    the constraint index. The study (prove) searches the whole bracket;
    otherwise each search starts about the committed whole-bracket value.
    Returns Liberty arc entries in ns."""
    if not cell.constraints:
        return [], {}
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    include, lines = tables.cell_models(subckt, corner)
    base = tables.inputs_key(path, cell, corner, thresholds, include)
    start = None if prove else read_committed(corner, cell, committed)
    folder = Path(root) / corner.name / cell.name

    tasks, done = [], {}
    for constraint in cell.constraints:
        for row, related in enumerate(CONSTRAINT_INDEX):
            for column, pin in enumerate(CONSTRAINT_INDEX):
                setting = Setting(cell, constraint, corner, thresholds, related * 1e-9,
                                  pin * 1e-9, subckt, path, lines)
                centre = None if start is None else {
                    edge: start[constraint.name][edge][row][column] for edge in constraint.edges}
                key = tables.digest(base, deck_key(setting), centre, search.RESOLUTION,
                                    CI_HALF_WIDTH, CI_ROUNDS)
                output = folder / constraint.name / f"{point_name(row, column)}.json"
                task = Task(setting, row, column, output, key, centre)
                done[(constraint.name, row, column)] = output
                if tables.stored(output, key) is None:
                    tasks.append(task)
    jobs.run(constraint_point, tasks, Path(root) / "runs", workers,
             label=f"{cell.name} {corner.name} constraints")
    return assemble(cell, done)


def assemble(cell, done):
    """Liberty arc entries and the raw results of every point."""
    entries, results = [], {}
    size = len(CONSTRAINT_INDEX)
    for constraint in cell.constraints:
        found = {edge: [[None] * size for _ in range(size)] for edge in constraint.edges}
        kept = {}
        for row in range(size):
            for column in range(size):
                data = json.loads(done[(constraint.name, row, column)].read_text())
                kept[point_name(row, column)] = data
                for edge in constraint.edges:
                    found[edge][row][column] = data["bisection"][edge]
        results[constraint.name] = kept
        entry = {"name": constraint.name, "related": constraint.related, "pin": constraint.pin,
                 "type": constraint.type, "index_1": list(CONSTRAINT_INDEX),
                 "index_2": list(CONSTRAINT_INDEX)}
        for edge, values in found.items():
            entry[f"{edge}_constraint"] = [[value * 1e9 for value in row] for row in values]
        entries.append(entry)
    return entries, results


def committed_values(results):
    """The whole-bracket bisection results as the committed file keeps
    them, by constraint, edge and point."""
    size = len(CONSTRAINT_INDEX)
    found = {}
    for name, points in results.items():
        edges = sorted(next(iter(points.values()))["bisection"])
        found[name] = {edge: [[points[point_name(row, column)]["bisection"][edge]
                               for column in range(size)] for row in range(size)]
                       for edge in edges}
    return found
