# ----------------------------------------------------------------------------
# search.py    setup and hold search by bisection and grid
# ----------------------------------------------------------------------------

import math
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from fanos import measure, rawfile, spice
from fanos.corners import Thresholds


class SearchError(ValueError):
    pass


class CriterionError(SearchError):
    pass


EDGES = ("rise", "fall")
RAILS = ("low", "high")
NS    = 1e-9
PS    = 1e-12


def span(low, high):
    return f"{low / PS:.4f} to {high / PS:.4f} ps"


# ----------------------------------------------------------------------------
# Criteria
# ----------------------------------------------------------------------------

PUSH_OUT_LIMIT = 1.10
GLITCH_LIMIT   = 0.10


def window(time, output, start, stop):
    time, output = measure.waveform(time, output)
    if not time[0] <= start < stop <= time[-1]:
        raise CriterionError(f"window {start / NS:.4f} to {stop / NS:.4f} ns lies outside the "
                             f"waveform, {time[0] / NS:.4f} to {time[-1] / NS:.4f} ns")
    return time, output


def output_level(direction, vdd, thresholds):
    if direction not in EDGES:
        raise CriterionError(f"unknown output direction {direction!r}; accepted: rise, fall")
    return vdd * (thresholds.output_rise if direction == "rise" else thresholds.output_fall)


def output_delay(time, output, level, direction, start, stop):
    """Delay from start to the output's last crossing of level in the
    given direction inside [start, stop]. None where the output has no
    such crossing there, or where it has come back across level by stop."""
    time, output = window(time, output, start, stop)
    found = measure.crossings(time, output, level, direction)
    found = found[(found >= start) & (found <= stop)]
    final = float(np.interp(stop, time, output))
    stayed = final >= level if direction == "rise" else final < level
    if found.size == 0 or not stayed:
        return None
    return float(found[-1]) - start


def push_out_reference(time, output, direction, vdd, thresholds, start, stop):
    """The output edge's delay at a long offset, which push-out is judged
    against. A missing edge fails the search, since no limit follows."""
    level = output_level(direction, vdd, thresholds)
    delay = output_delay(time, output, level, direction, start, stop)
    if delay is None:
        raise SearchError(f"no {direction} output edge between {start / NS:.4f} and "
                          f"{stop / NS:.4f} ns at the long offset, so push-out has no reference")
    return delay


@dataclass(frozen=True)
class PushOut:
    direction:  str
    reference:  float
    vdd:        float
    thresholds: Thresholds

    def __post_init__(self):
        output_level(self.direction, self.vdd, self.thresholds)
        if not (math.isfinite(self.reference) and self.reference > 0.0):
            raise CriterionError(f"push-out reference delay {self.reference!r} s is not positive")
        if not (math.isfinite(self.vdd) and self.vdd > 0.0):
            raise CriterionError(f"supply {self.vdd!r} V is not positive")

    def passes(self, time, output, start, stop):
        level = output_level(self.direction, self.vdd, self.thresholds)
        delay = output_delay(time, output, level, self.direction, start, stop)
        return delay is not None and delay <= PUSH_OUT_LIMIT * self.reference


@dataclass(frozen=True)
class Glitch:
    rail: str
    vdd:  float

    def __post_init__(self):
        if self.rail not in RAILS:
            raise CriterionError(f"unknown rail {self.rail!r}; accepted: low, high")
        if not (math.isfinite(self.vdd) and self.vdd > 0.0):
            raise CriterionError(f"supply {self.vdd!r} V is not positive")

    def peak(self, time, output, start, stop):
        """Largest distance from the held rail over [start, stop], both
        ends interpolated."""
        time, output = window(time, output, start, stop)
        inside = (time > start) & (time < stop)
        values = np.concatenate(([np.interp(start, time, output)], output[inside],
                                 [np.interp(stop, time, output)]))
        rail = 0.0 if self.rail == "low" else self.vdd
        return float(np.max(np.abs(values - rail)))

    def passes(self, time, output, start, stop):
        return self.peak(time, output, start, stop) <= GLITCH_LIMIT * self.vdd


CRITERIA = {"push_out": PushOut,
            "glitch":   Glitch}


def criterion(name, **settings):
    kind = CRITERIA.get(name) if isinstance(name, str) else None
    if kind is None:
        raise CriterionError(f"unknown criterion {name!r}; accepted: {', '.join(sorted(CRITERIA))}")
    try:
        return kind(**settings)
    except TypeError as error:
        raise CriterionError(f"criterion '{name}': {error}") from None


# ----------------------------------------------------------------------------
# Outcomes of evaluated offsets
# ----------------------------------------------------------------------------

BATCH = 7


def batches(trials, size=BATCH):
    """Transients split into the fewest batches of at most size, as even
    as possible, so that the decks of one step cost about the same."""
    trials = list(trials)
    if not trials:
        return []
    count = math.ceil(len(trials) / size)
    base, extra = divmod(len(trials), count)
    found, begin = [], 0
    for part in range(count):
        end = begin + base + (1 if part < extra else 0)
        found.append(trials[begin:end])
        begin = end
    return found


def placement(trial):
    return ", ".join(f"{edge} {offset / PS:.4f} ps" for edge, offset in trial.items())


class Outcomes:
    """Pass or fail of every offset evaluated so far, per edge, with the
    batches and transients spent. Each transient places every edge at an
    offset of its own, so the new offsets of the edges are taken in pairs,
    and brackets that have parted still cost one transient an offset."""

    def __init__(self, evaluate, edges):
        if not edges or len(set(edges)) != len(edges) or not set(edges) <= set(EDGES):
            raise SearchError(f"edges {edges!r} are not distinct names among rise, fall")
        self.evaluate   = evaluate
        self.edges      = tuple(edges)
        self.seen       = {edge: {} for edge in self.edges}
        self.batches    = 0
        self.transients = 0

    def trials(self, wanted):
        """Transients that evaluate each edge's wanted offsets not yet
        seen. An edge with fewer new offsets than another is placed at one
        it already has, whose verdict is not taken again."""
        new = {edge: sorted({float(offset) for offset in wanted.get(edge, ())}
                            - set(self.seen[edge]))
               for edge in self.edges}
        count = max(len(offsets) for offsets in new.values())
        found = []
        for index in range(count):
            trial, taken = {}, []
            for edge in self.edges:
                if index < len(new[edge]):
                    trial[edge] = new[edge][index]
                    taken.append(edge)
                else:
                    trial[edge] = (new[edge] or sorted(self.seen[edge]) or
                                   [offset for offsets in new.values() for offset in offsets])[0]
            found.append((trial, tuple(taken)))
        return found

    def run(self, wanted):
        """wanted: the offsets to evaluate, by edge."""
        for batch in batches(self.trials(wanted)):
            placed = [trial for trial, _ in batch]
            verdicts = self.evaluate([dict(trial) for trial in placed])
            self.record(batch, verdicts)
            self.batches += 1
            self.transients += len(batch)

    def record(self, batch, verdicts):
        if not isinstance(verdicts, Mapping) or set(verdicts) != set(self.edges):
            keys = sorted(verdicts) if isinstance(verdicts, Mapping) else type(verdicts).__name__
            raise SearchError(f"evaluate returned {keys}, not pass or fail for each of "
                              f"{', '.join(self.edges)}")
        for edge in self.edges:
            results = list(verdicts[edge])
            if len(results) != len(batch):
                raise SearchError(f"evaluate returned {len(results)} {edge} results for "
                                  f"{len(batch)} transients")
            for (trial, taken), result in zip(batch, results):
                if not isinstance(result, (bool, np.bool_)):
                    raise SearchError(f"{edge} result at {trial[edge] / PS:.4f} ps is "
                                      f"{result!r}, not pass or fail")
                if edge in taken:
                    self.seen[edge][trial[edge]] = bool(result)

    def passing_side(self, edge, low, high):
        """The end of [low, high] that passes, or None where both ends agree."""
        at_low, at_high = self.seen[edge][low], self.seen[edge][high]
        if at_low == at_high:
            return None
        return "low" if at_low else "high"

    def narrow(self, edge, low, high, passing, among=None):
        """The neighbouring pair of evaluated offsets in [low, high], or of
        those among the given ones, across which the edge first fails,
        walking in from the passing end."""
        seen = self.seen[edge]
        inside = sorted(offset for offset in (seen if among is None else among)
                        if low <= offset <= high)
        if passing == "high":
            inside.reverse()

        # Outcomes need not be monotonic in the offset. Stopping at the
        # first failure keeps every evaluated offset between the boundary
        # and the passing end a pass.
        for previous, offset in zip(inside, inside[1:]):
            if not seen[offset]:
                return (min(previous, offset), max(previous, offset))
        raise SearchError(f"{edge}: no failing offset in {span(low, high)}")


def per_edge(name, value, edges):
    """A value for each edge, from one value for all or a mapping by edge."""
    values = dict(value) if isinstance(value, Mapping) else {edge: value for edge in edges}
    if set(values) != set(edges):
        raise SearchError(f"{name} is given for {sorted(values)}, not for each of "
                          f"{', '.join(edges)}")
    for edge, figure in values.items():
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) \
                or not math.isfinite(figure):
            raise SearchError(f"{edge} {name} {figure!r} is not a number of seconds")
    return {edge: float(values[edge]) for edge in edges}


def lacking_edges(brackets):
    """Edges without a pass/fail edge, grouped by the bracket they share."""
    groups = {}
    for edge, bracket in brackets.items():
        groups.setdefault(bracket, []).append(edge)
    return "; ".join(f"{' and '.join(edges)}: no pass/fail edge in {span(*bracket)}"
                     for bracket, edges in groups.items())


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

START_HALF_WIDTH = 3e-9
DOUBLINGS        = 3
ROUNDS           = 8
RESOLUTION       = 0.05e-12

# Seven offsets a round split the bracket into eight parts
PARTS = BATCH + 1


@dataclass(frozen=True)
class Boundary:
    edge:    str
    value:   float
    bracket: tuple
    passing: str


@dataclass(frozen=True)
class Bisection:
    boundaries: dict
    rounds:     int
    doublings:  int
    batches:    int
    transients: int


def count_limit(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise SearchError(f"{name} {value!r} is not a count")
    return value


def bisect(evaluate, centre=0.0, half_width=START_HALF_WIDTH, doublings=DOUBLINGS,
           rounds=ROUNDS, resolution=RESOLUTION, edges=EDGES):
    """Boundary of each edge between pass and fail, by brackets that start
    at centre +- half_width, each one value or a mapping by edge.
    evaluate(trials) runs one batch of at most BATCH transients, each
    placing every edge at its own offset ({edge: offset}), and returns a
    list of pass or fail for each edge."""
    count_limit("doubling limit", doublings)
    count_limit("round limit", rounds)
    if not (math.isfinite(resolution) and resolution > 0.0):
        raise SearchError(f"resolution {resolution!r} s is not positive")
    outcomes = Outcomes(evaluate, edges)
    centres = per_edge("centre", centre, outcomes.edges)
    halves = per_edge("half width", half_width, outcomes.edges)
    for edge, half in halves.items():
        if half <= 0.0:
            raise SearchError(f"{edge} half width {half!r} s is not positive")
    brackets, passing = {}, {}

    # Bracket
    doubled = 0
    while True:
        ends = {edge: (centres[edge] - halves[edge] * 2 ** doubled,
                       centres[edge] + halves[edge] * 2 ** doubled)
                for edge in outcomes.edges if edge not in passing}
        outcomes.run(ends)
        for edge, (low, high) in ends.items():
            side = outcomes.passing_side(edge, low, high)
            if side is not None:
                passing[edge] = side
                brackets[edge] = outcomes.narrow(edge, low, high, side)
        lacking = {edge: pair for edge, pair in ends.items() if edge not in passing}
        if not lacking:
            break
        if doubled == doublings:
            raise SearchError(f"{lacking_edges(lacking)} after {doublings} doublings")
        doubled += 1

    # Rounds
    done = 0
    while True:
        open_edges = [edge for edge in outcomes.edges
                      if brackets[edge][1] - brackets[edge][0] > resolution]
        if not open_edges:
            break
        if done == rounds:
            shown = "; ".join(f"{edge}: bracket {span(*brackets[edge])}" for edge in open_edges)
            raise SearchError(f"{shown} not closed to {resolution / PS:g} ps after "
                              f"{rounds} rounds")
        wanted = {}
        for edge in open_edges:
            low, high = brackets[edge]
            wanted[edge] = [low + (high - low) * part / PARTS for part in range(1, PARTS)]
        outcomes.run(wanted)
        for edge in open_edges:
            brackets[edge] = outcomes.narrow(edge, *brackets[edge], passing[edge])
        done += 1

    boundaries = {edge: Boundary(edge, brackets[edge][0 if passing[edge] == "low" else 1],
                                 brackets[edge], passing[edge])
                  for edge in outcomes.edges}
    return Bisection(boundaries, done, doubled, outcomes.batches, outcomes.transients)


# ----------------------------------------------------------------------------
# Grid stepping
# ----------------------------------------------------------------------------

# Offsets about the nominal value, symmetric, steps of 4, 2.5, 1.5, 1 and
# 0.75 ps from the ends in and 0.5 ps across the centre
GRID_OFFSETS = tuple(offset * PS for offset in (-10.0, -6.0, -3.5, -2.0, -1.0, -0.25,
                                                0.25, 1.0, 2.0, 3.5, 6.0, 10.0))


@dataclass(frozen=True)
class GridPoint:
    edge:    str
    value:   float
    step:    float
    passing: str


@dataclass(frozen=True)
class Grid:
    points:     dict
    centres:    dict
    batches:    int
    transients: int


def step_grid(evaluate, centre, offsets=GRID_OFFSETS, edges=EDGES):
    """Each edge's passing grid offset nearest its boundary, the smallest
    on a passing high side and the largest on a passing low side, with
    the grid step to its failing neighbour. centre is one value or a
    mapping by edge, and each edge is judged on its own grid alone."""
    outcomes = Outcomes(evaluate, edges)
    centres = per_edge("centre", centre, outcomes.edges)
    grids = {edge: sorted(centres[edge] + offset for offset in offsets) for edge in outcomes.edges}
    for edge, grid in grids.items():
        if len(grid) < 2 or len(set(grid)) != len(grid) or not np.all(np.isfinite(grid)):
            raise SearchError(f"{edge}: {len(grid)} offsets about {centres[edge] / PS:.4f} ps "
                              f"are not a grid")
    outcomes.run(grids)

    sides = {edge: outcomes.passing_side(edge, grid[0], grid[-1]) for edge, grid in grids.items()}
    lacking = {edge: (grids[edge][0], grids[edge][-1]) for edge, side in sides.items()
               if side is None}
    if lacking:
        raise SearchError(f"{lacking_edges(lacking)} on the grid")

    points = {}
    for edge, side in sides.items():
        grid = grids[edge]
        below, above = outcomes.narrow(edge, grid[0], grid[-1], side, among=grid)
        points[edge] = GridPoint(edge, below if side == "low" else above, above - below, side)
    return Grid(points, centres, outcomes.batches, outcomes.transients)


def grid_error(grid, bisection):
    """Grid result less bisection result, per edge."""
    if set(grid.points) != set(bisection.boundaries):
        raise SearchError(f"grid edges {sorted(grid.points)} are not the bisection's "
                          f"{sorted(bisection.boundaries)}")
    errors = {}
    for edge, point in grid.points.items():
        boundary = bisection.boundaries[edge]
        if point.passing != boundary.passing:
            raise SearchError(f"{edge}: the grid passes on the {point.passing} side and the "
                              f"bisection on the {boundary.passing} side")
        errors[edge] = point.value - boundary.value
    return errors


# ----------------------------------------------------------------------------
# Batch decks
# ----------------------------------------------------------------------------

@dataclass
class Batch:
    run:   spice.Run
    plots: list


def batch_raw(folder, name, index):
    return Path(folder) / f"{name}_{index}.raw"


def run_batch(folder, name, make_deck, count, stop, vectors):
    """Runs one batch deck, whose .control block writes NAME_0.raw to
    NAME_{count - 1}.raw, a file a transient; make_deck(step_scale)
    gives its text. Every file must hold each vector and reach stop. A
    failed batch is retried once at half the step in the subfolder retry,
    as spice.simulate does for one transient, and the retry is recorded."""
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= BATCH:
        raise SearchError(f"a batch holds 1 to {BATCH} transients, not {count!r}")
    first_error = None
    for scale, place in ((1.0, Path(folder)), (0.5, Path(folder) / spice.RETRY)):
        try:
            run = spice.run_ngspice(place, name, make_deck(scale))
            plots = [spice.check_complete(rawfile.read(batch_raw(place, name, index)),
                                          stop, vectors, run.deck)
                     for index in range(count)]
            run.retried = first_error is not None
            return Batch(run, plots)
        except spice.SpiceKilled:
            raise
        except (spice.SpiceError, rawfile.RawFileError) as error:
            if first_error is not None:
                raise spice.SpiceError(f"{error} (after a retry at half the step; "
                                       f"first: {first_error})") from None
            first_error = error


class DeckEvaluator:
    """evaluate(trials) for bisect and step_grid, one batch deck a call.
    make_deck(trials, name, step_scale) gives the deck, whose raw files
    carry name, and judge(plot, trial) the pass or fail of each edge in
    one transient. Batches are numbered, so every run stays on disk."""

    def __init__(self, folder, name, make_deck, judge, stop, vectors, edges=EDGES):
        self.folder    = Path(folder)
        self.name      = name
        self.make_deck = make_deck
        self.judge     = judge
        self.stop      = stop
        self.vectors   = list(vectors)
        self.edges     = tuple(edges)
        self.runs      = []

    def __call__(self, trials):
        trials = list(trials)
        label = f"{self.name}{len(self.runs) + 1:03d}"
        batch = run_batch(self.folder, label,
                          lambda scale: self.make_deck(trials, label, scale),
                          len(trials), self.stop, self.vectors)
        self.runs.append(batch.run)
        verdicts = [self.judge(plot, trial) for plot, trial in zip(batch.plots, trials)]
        return {edge: [verdict[edge] for verdict in verdicts] for edge in self.edges}
