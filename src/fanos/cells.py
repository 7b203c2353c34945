# ----------------------------------------------------------------------------
# cells.py    cell descriptions: pins, function, arcs, stimulus
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class CellError(ValueError):
    pass


# Input transition index of every table, ns: 7 points spaced evenly in log
# from 10 ps to 5 ns
TRANSITION_INDEX = tuple(float(f"{x:.7g}") for x in np.geomspace(0.01, 5.0, 7))

# Default sigma index and the Monte Carlo reference point, as positions in
# the common 7 x 7 index (counted from 1 in the plan, from 0 here)
SIGMA_POINTS     = (0, 2, 4, 6)
REFERENCE_POINT  = (3, 3)
UNSEEN_POINTS    = ((5, 5),)

SENSES = {"positive_unate", "negative_unate", "non_unate"}
TYPES  = {"combinational", "rising_edge", "falling_edge", "clear"}


@dataclass(frozen=True)
class Arc:
    name:    str
    related: str
    pin:     str
    sense:   str
    type:    str

    @property
    def edges(self):
        """Output edges the arc times: a clear only pulls its output low."""
        return ("fall",) if self.type == "clear" else ("rise", "fall")


@dataclass(frozen=True)
class Step:
    pin:  str
    to:   int
    arc:  str = ""
    edge: str = ""


# Constraint arcs, their criteria, and whether the constrained pin leads
# the related edge (setup, recovery) or follows it (hold, removal)
CONSTRAINT_TYPES = {"setup_rising": "lead", "setup_falling": "lead",
                    "recovery_rising": "lead", "recovery_falling": "lead",
                    "hold_rising": "follow", "hold_falling": "follow",
                    "removal_rising": "follow", "removal_falling": "follow"}
CRITERIA         = ("push_out", "glitch")
TIMED_FROM       = ("related", "pin")


@dataclass(frozen=True)
class ConstraintStep:
    pin:     str
    to:      int
    edge:    str  = ""
    moved:   bool = False
    history: bool = False


@dataclass(frozen=True)
class Constraint:
    """One constraint arc and its search stimulus. A moved step is the
    constrained pin's edge, placed by the search's offset about the next
    or previous step of the same edge, which is the related pin's. A
    history step sets the constrained pin's old value just before the
    related edge that follows it."""
    name:       str
    type:       str
    related:    str
    pin:        str
    output:     str
    criterion:  str
    timed_from: str
    start:      dict
    steps:      tuple

    @property
    def leads(self):
        return CONSTRAINT_TYPES[self.type] == "lead"

    @property
    def edges(self):
        return tuple(edge for edge in ("rise", "fall")
                     if any(step.edge == edge and step.moved for step in self.steps))


@dataclass(frozen=True)
class SigmaIndex:
    """Sigma-index positions in the cell's nominal index, and the points
    between them where sigma is computed to check its interpolation. A
    fractional position lies between two index points, evenly in log.
    grown holds the (slew, load) positions added where an unseen point
    missed, in the order they were added."""
    slews:  tuple
    loads:  tuple
    unseen: tuple
    grown:  tuple = ()


def whole(value):
    return int(value) if value == int(value) else float(value)


def grow(sigma, slew, load):
    """The sigma index with a slew and a load position added. An unseen
    point that stood on an added position moves to the middles of the two
    intervals that it creates, in both axes; the other unseen points stay."""
    for axis, place in (("slews", slew), ("loads", load)):
        positions = getattr(sigma, axis)
        if not positions[0] < place < positions[-1]:
            raise CellError(f"position {place:g} lies outside the sigma {axis}")
    slews = tuple(sorted(set(sigma.slews) | {whole(slew)}))
    loads = tuple(sorted(set(sigma.loads) | {whole(load)}))

    def middles(positions, place, added):
        if not added or place not in positions:
            return place, place
        at = positions.index(place)
        return (whole((positions[at - 1] + place) / 2), whole((place + positions[at + 1]) / 2))

    unseen = []
    for row, column in sigma.unseen:
        added = (row == slew and row not in sigma.slews, column == load and column not in sigma.loads)
        if not any(added):
            unseen.append((row, column))
            continue
        rows, columns = middles(slews, row, added[0]), middles(loads, column, added[1])
        unseen += [(rows[0], columns[0]), (rows[1], columns[1])]
    return SigmaIndex(slews, loads, tuple(unseen), sigma.grown + ((whole(slew), whole(load)),))


def sigma_lines(sigma):
    """The [sigma] table of a cell description for an index."""
    def listed(values):
        return "[" + ", ".join(f"{value:g}" for value in values) + "]"

    pairs = lambda points: "[" + ", ".join(listed(point) for point in points) + "]"
    lines = [f"slews  = {listed(sigma.slews)}", f"loads  = {listed(sigma.loads)}",
             f"unseen = {pairs(sigma.unseen)}"]
    if sigma.grown:
        lines.append(f"grown  = {pairs(sigma.grown)}")
    return lines


@dataclass
class Cell:
    name:        str
    footprint:   str
    inputs:      list
    outputs:     list
    load_index:  tuple
    pins:        dict
    arcs:        list
    start:       dict
    steps:       list
    delay_ns:    float
    drive_kohm:  float
    edge_ps:     float
    edge_kohm:   float
    latch:       dict = field(default_factory=dict)
    ring:        dict = field(default_factory=dict)
    source:      Path = None
    refine:      int = 1
    sigma:       "SigmaIndex" = None
    left_out:    dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)

    def constraint(self, name):
        for constraint in self.constraints:
            if constraint.name == name:
                return constraint
        raise CellError(f"{self.name} has no constraint arc '{name}'")

    @property
    def transition_index(self):
        """Input transitions of the nominal tables, ns: the common index
        with each interval split evenly in log where refine asks for it."""
        return refined(TRANSITION_INDEX, self.refine)

    @property
    def table_loads(self):
        """Loads of the nominal tables, pF, refined alike."""
        return refined(self.load_index, self.refine)

    @property
    def reference(self):
        """The Monte Carlo reference point as (slew ns, load pF)."""
        row, column = REFERENCE_POINT
        return TRANSITION_INDEX[row], self.load_index[column]

    @property
    def sigma_slews(self):
        return tuple(position(self.transition_index, place) for place in self.sigma.slews)

    @property
    def sigma_loads(self):
        return tuple(position(self.table_loads, place) for place in self.sigma.loads)

    @property
    def reference_position(self):
        """The Monte Carlo reference point in the cell's nominal index."""
        row, column = REFERENCE_POINT
        return row * self.refine, column * self.refine

    def configured_unseen(self):
        """The configured unseen points as (slew ns, load pF)."""
        return [(position(self.transition_index, row), position(self.table_loads, column))
                for row, column in self.sigma.unseen]

    @property
    def reference_unseen(self):
        """Whether the reference point lies off the sigma index, where it
        serves as one more unseen point."""
        row, column = self.reference_position
        return not (row in self.sigma.slews and column in self.sigma.loads)

    def unseen_points(self):
        """Points off the sigma index where sigma is computed, as (slew ns,
        load pF): the reference point where it is unseen, then the
        configured ones."""
        return [self.reference] * self.reference_unseen + self.configured_unseen()

    def arc(self, name):
        for arc in self.arcs:
            if arc.name == name:
                return arc
        raise CellError(f"{self.name} has no arc '{name}'")

    @property
    def timed_steps(self):
        return [(number, step) for number, step in enumerate(self.steps) if step.arc]

    def description(self):
        with open(self.source, "rb") as handle:
            return tomllib.load(handle)


def position(index, place):
    """The index value at a position that may fall between two points,
    taken evenly in log."""
    low = int(place)
    if low == place:
        return index[low]
    fraction = place - low
    return float(f"{index[low] * (index[low + 1] / index[low]) ** fraction:.7g}")


def refined(index, parts):
    """The index with every interval split into parts, evenly in log; the
    original points stay exactly as they are."""
    values = [index[0]]
    for low, high in zip(index, index[1:]):
        inner = np.geomspace(low, high, parts + 1)[1:-1]
        values += [float(f"{x:.7g}") for x in inner] + [high]
    return tuple(values)


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------

def cells_folder():
    return Path("cells")


def known_cells(folder=None):
    """Cells described in folder; the step files beside them are no cells."""
    folder = Path(folder or cells_folder())
    return sorted(path.stem for path in folder.glob("*.toml")
                  if not path.name.endswith(".steps.toml"))


def load(name, folder=None):
    folder = Path(folder or cells_folder())
    path = folder / f"{name}.toml"
    if not path.is_file():
        accepted = ", ".join(known_cells(folder)) or "none"
        raise CellError(f"unknown cell '{name}': accepted {accepted}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None
    return parse(data, path)


def parse(data, path):
    def need(table, key, where):
        if key not in table:
            raise CellError(f"{path}: '{key}' missing from {where}")
        return table[key]

    name = need(data, "name", "the cell")
    if name != path.stem:
        raise CellError(f"{path}: name '{name}' differs from the file name")
    inputs = list(need(data, "inputs", "the cell"))
    outputs = list(need(data, "outputs", "the cell"))
    pins = need(data, "pin", "the cell")
    for pin in inputs + outputs:
        if pin not in pins:
            raise CellError(f"{path}: pin '{pin}' has no [pin.{pin}] table")

    load_index = tuple(float(x) for x in need(data, "load_index", "the cell"))
    if len(load_index) != 7 or any(b <= a for a, b in zip(load_index, load_index[1:])) \
            or load_index[0] <= 0.0:
        raise CellError(f"{path}: load_index must hold 7 increasing positive loads")

    arcs = []
    for entry in need(data, "arc", "the cell"):
        arc = Arc(need(entry, "name", "an arc"), need(entry, "related", "an arc"),
                  need(entry, "pin", "an arc"), need(entry, "sense", "an arc"),
                  need(entry, "type", "an arc"))
        if arc.related not in inputs or arc.pin not in outputs:
            raise CellError(f"{path}: arc {arc.name} joins unknown pins")
        if arc.sense not in SENSES or arc.type not in TYPES:
            raise CellError(f"{path}: arc {arc.name} has sense '{arc.sense}' or type '{arc.type}' "
                            f"outside {sorted(SENSES)} and {sorted(TYPES)}")
        arcs.append(arc)
    if len({arc.name for arc in arcs}) != len(arcs):
        raise CellError(f"{path}: two arcs share a name")

    stimulus = need(data, "stimulus", "the cell")
    start = dict(need(stimulus, "start", "[stimulus]"))
    if set(start) != set(inputs) or any(v not in (0, 1) for v in start.values()):
        raise CellError(f"{path}: [stimulus] start must set every input to 0 or 1")
    steps = []
    state = dict(start)
    for entry in need(stimulus, "steps", "[stimulus]"):
        step = Step(need(entry, "pin", "a step"), need(entry, "to", "a step"),
                    entry.get("arc", ""), entry.get("edge", ""))
        if step.pin not in inputs or step.to not in (0, 1):
            raise CellError(f"{path}: step {entry} moves an unknown pin or to a level other than 0 or 1")
        if state[step.pin] == step.to:
            raise CellError(f"{path}: step {entry} does not move its pin")
        state[step.pin] = step.to
        if step.arc:
            arc = next((a for a in arcs if a.name == step.arc), None)
            if arc is None or arc.related != step.pin or step.edge not in arc.edges:
                raise CellError(f"{path}: step {entry} times an unknown arc or edge")
        elif step.edge not in ("", "rise", "fall"):
            raise CellError(f"{path}: step {entry} waits for an unknown output edge")
        steps.append(step)
    for arc in arcs:
        edges = {s.edge for s in steps if s.arc == arc.name}
        if edges != set(arc.edges):
            directions = "both output directions" if len(arc.edges) == 2 else "the output's fall"
            raise CellError(f"{path}: arc {arc.name} is not timed in {directions}")

    refine = data.get("index_refine", 1)
    if not isinstance(refine, int) or isinstance(refine, bool) or not 1 <= refine <= 4:
        raise CellError(f"{path}: index_refine must be a whole number from 1 to 4")

    sigma = parse_sigma(data.get("sigma", {}), path, refine)
    left_out = data.get("left_out", {})
    if not isinstance(left_out, dict) or not all(
            isinstance(reason, str) and reason.strip() and "\n" not in reason
            for reason in left_out.values()):
        raise CellError(f"{path}: [left_out] must give each corner a reason of one line")

    estimate = need(data, "estimate", "the cell")
    figures = {}
    for key in ("delay_ns", "drive_kohm", "edge_ps", "edge_kohm"):
        value = need(estimate, key, "[estimate]")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CellError(f"{path}: [estimate] {key} must be a positive number")
        figures[key] = float(value)
    constraints = [parse_constraint(entry, path, inputs, outputs)
                   for entry in data.get("constraint", [])]
    if len({c.name for c in constraints} | {arc.name for arc in arcs}) != \
            len(constraints) + len(arcs):
        raise CellError(f"{path}: two arcs or constraint arcs share a name")
    return Cell(name, data.get("footprint", ""), inputs, outputs, load_index, pins, arcs,
                start, steps, figures["delay_ns"], figures["drive_kohm"], figures["edge_ps"],
                figures["edge_kohm"], data.get("latch", {}), data.get("ring", {}), path, refine,
                sigma, dict(left_out), constraints)


def parse_constraint(entry, path, inputs, outputs):
    """One [[constraint]] table: the arc, its criterion, and a stimulus in
    which each searched edge of the constrained pin is one moved step
    beside a step of the related pin that carries the same edge."""
    if not isinstance(entry, dict):
        raise CellError(f"{path}: a [[constraint]] entry is not a table")
    where = f"constraint {entry.get('name', '?')}"
    known = {"name", "type", "related", "pin", "output", "criterion", "timed_from",
             "start", "steps"}
    unknown = sorted(set(entry) - known)
    missing = sorted(known - set(entry))
    if unknown or missing:
        raise CellError(f"{path}: {where} has unknown keys {unknown} or lacks {missing}")
    if entry["type"] not in CONSTRAINT_TYPES:
        raise CellError(f"{path}: {where} has type '{entry['type']}', not one of "
                        f"{', '.join(sorted(CONSTRAINT_TYPES))}")
    if entry["criterion"] not in CRITERIA:
        raise CellError(f"{path}: {where} has criterion {entry['criterion']!r}, not one of "
                        f"{', '.join(CRITERIA)}")
    if entry["timed_from"] not in TIMED_FROM:
        raise CellError(f"{path}: {where} has timed_from {entry['timed_from']!r}, not one of "
                        f"{', '.join(TIMED_FROM)}")
    if entry["related"] not in inputs or entry["pin"] not in inputs \
            or entry["related"] == entry["pin"] or entry["output"] not in outputs:
        raise CellError(f"{path}: {where} joins unknown pins")
    start = entry["start"]
    if not isinstance(start, dict) or set(start) != set(inputs) \
            or any(v not in (0, 1) for v in start.values()):
        raise CellError(f"{path}: {where} start must set every input to 0 or 1")

    steps, state = [], dict(start)
    for item in entry["steps"]:
        if not isinstance(item, dict) or set(item) - {"pin", "to", "edge", "moved", "history"}:
            raise CellError(f"{path}: {where} step {item!r} is not a pin, a level, an edge "
                            f"and whether it moves")
        step = ConstraintStep(item.get("pin"), item.get("to"), item.get("edge", ""),
                              item.get("moved", False), item.get("history", False))
        if step.pin not in inputs or step.to not in (0, 1) or state[step.pin] == step.to:
            raise CellError(f"{path}: {where} step {item} moves an unknown pin, to a level "
                            f"other than 0 or 1, or not at all")
        if step.edge not in ("", "rise", "fall") or not isinstance(step.moved, bool):
            raise CellError(f"{path}: {where} step {item} names an edge other than rise or fall")
        if not isinstance(step.history, bool) or step.history and (
                step.edge or step.moved or step.pin != entry["pin"]):
            raise CellError(f"{path}: {where} step {item} sets a history but is not an "
                            f"untimed step of {entry['pin']}")
        state[step.pin] = step.to
        steps.append(step)
    for edge in ("rise", "fall"):
        tagged = [number for number, step in enumerate(steps) if step.edge == edge]
        if not tagged:
            continue
        moved = [number for number in tagged if steps[number].moved]
        fixed = [number for number in tagged if not steps[number].moved]
        if len(moved) != 1 or len(fixed) != 1 or abs(moved[0] - fixed[0]) != 1:
            raise CellError(f"{path}: {where} {edge} needs one moved step beside one step "
                            f"of the related pin")
        pin_step, related_step = steps[moved[0]], steps[fixed[0]]
        if pin_step.pin != entry["pin"] or related_step.pin != entry["related"]:
            raise CellError(f"{path}: {where} {edge} moves {pin_step.pin} about "
                            f"{related_step.pin}, not {entry['pin']} about {entry['related']}")
        if (pin_step.to == 1) != (edge == "rise"):
            raise CellError(f"{path}: {where} {edge} step moves {pin_step.pin} the other way")
    if not any(step.moved for step in steps):
        raise CellError(f"{path}: {where} moves no step")
    check_history(entry, steps, path, where)
    return Constraint(entry["name"], entry["type"], entry["related"], entry["pin"],
                      entry["output"], entry["criterion"], entry["timed_from"], dict(start),
                      tuple(steps))


def check_history(entry, steps, path, where):
    """A history step stands just before the related step of an edge of a
    hold or removal. A hold or removal of the glitch criterion needs one
    before each of its edges, since its boundary moves with the time since
    the constrained pin last changed."""
    follows = CONSTRAINT_TYPES[entry["type"]] == "follow"
    for number, step in enumerate(steps):
        if not step.history:
            continue
        after = steps[number + 1] if number + 1 < len(steps) else None
        if not follows or after is None or after.pin != entry["related"] or not after.edge:
            raise CellError(f"{path}: {where} step {number + 1} sets a history, which only "
                            f"stands just before a related edge of a hold or removal")
    if follows and entry["criterion"] == "glitch":
        for number, step in enumerate(steps):
            if step.edge and step.pin == entry["related"] and \
                    (number == 0 or not steps[number - 1].history):
                raise CellError(f"{path}: {where} {step.edge} needs a history step of "
                                f"{entry['pin']} just before its related edge")


def parse_sigma(table, path, refine=1):
    """The [sigma] table: slews and loads as positions of the cell's
    nominal index, increasing, with both ends, where a fractional position
    lies between two index points evenly in log; unseen points strictly
    inside the index and off its points, at least one in the last interval
    of both axes. The defaults are the plan's points 1, 3, 5 and 7 of the
    common index and one unseen point at its point 6."""
    size = 6 * refine + 1
    if not isinstance(table, dict):
        raise CellError(f"{path}: [sigma] must be a table")
    unknown = set(table) - {"slews", "loads", "unseen", "grown"}
    if unknown:
        raise CellError(f"{path}: [sigma] has unknown keys {', '.join(sorted(unknown))}")
    axes = {}
    for axis in ("slews", "loads"):
        values = table.get(axis, [point * refine for point in SIGMA_POINTS])
        if (not isinstance(values, list) or len(values) < 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in values)
                or any(b <= a for a, b in zip(values, values[1:]))
                or values[0] != 0 or values[-1] != size - 1):
            raise CellError(f"{path}: [sigma] {axis} must be increasing positions "
                            f"from 0 to {size - 1}")
        axes[axis] = tuple(int(v) if v == int(v) else float(v) for v in values)

    unseen = []
    default = [[row * refine, column * refine] for row, column in UNSEEN_POINTS]
    points = table.get("unseen", default)
    if not isinstance(points, list):
        raise CellError(f"{path}: [sigma] unseen must be a list of points")
    for point in points:
        if (not isinstance(point, list) or len(point) != 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in point)
                or not all(0 < v < size - 1 for v in point)):
            raise CellError(f"{path}: [sigma] unseen point {point!r} is not two positions "
                            f"inside the index")
        if point[0] in axes["slews"] and point[1] in axes["loads"]:
            raise CellError(f"{path}: [sigma] unseen point {point!r} lies on the sigma index")
        unseen.append(tuple(int(v) if v == int(v) else float(v) for v in point))

    reference = (REFERENCE_POINT[0] * refine, REFERENCE_POINT[1] * refine)
    reference_unseen = not (reference[0] in axes["slews"] and reference[1] in axes["loads"])
    if len(set(unseen)) < len(unseen) or (reference_unseen and reference in unseen):
        raise CellError(f"{path}: [sigma] names an unseen point twice, or the reference "
                        f"point, which is checked already")
    points = set(unseen) | ({reference} if reference_unseen else set())
    last = (axes["slews"][-2], axes["loads"][-2])
    if not any(row > last[0] and column > last[1] for row, column in points):
        raise CellError(f"{path}: [sigma] needs an unseen point in the last interval of both axes")
    if len(points) < 2:
        raise CellError(f"{path}: [sigma] needs at least two unseen points")

    grown = table.get("grown", [])
    if not isinstance(grown, list):
        raise CellError(f"{path}: [sigma] grown must be a list of positions")
    for point in grown:
        if (not isinstance(point, list) or len(point) != 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in point)
                or point[0] not in axes["slews"][1:-1] or point[1] not in axes["loads"][1:-1]):
            raise CellError(f"{path}: [sigma] grown position {point!r} is not an inner "
                            f"position of both axes")
    return SigmaIndex(axes["slews"], axes["loads"], tuple(unseen),
                      tuple(tuple(whole(v) for v in point) for point in grown))


def read_set(path, folder=None):
    """A cell set: one full cell name a line, '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"cell set {path} not found")

    # Undecodable or control bytes
    data = path.read_bytes()
    bad = next((place for place, byte in enumerate(data)
                if byte == 0x7f or (byte < 0x20 and chr(byte) not in "\t\n\r")), None)
    try:
        content = data.decode("utf-8")
    except UnicodeDecodeError as error:
        bad = error.start if bad is None else min(bad, error.start)
    if bad is not None:
        line = data.count(b"\n", 0, bad) + 1
        raise CellError(f"{path}:{line}: not text at byte offset {bad}")

    names = []
    for number, line in enumerate(content.splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if " " in text or "\t" in text:
            raise CellError(f"{path}:{number}: one cell name a line, found '{text}'")
        load(text, folder)
        names.append(text)
    if not names:
        raise CellError(f"cell set {path} names no cell")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CellError(f"cell set {path} names {', '.join(twice)} more than once")
    return names
