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

# Sigma index and the Monte Carlo reference point, as positions in the
# nominal 7 x 7 index (counted from 1 in the plan, from 0 here)
SIGMA_POINTS     = (0, 2, 4, 6)
REFERENCE_POINT  = (3, 3)

SENSES = {"positive_unate", "negative_unate", "non_unate"}
TYPES  = {"combinational", "rising_edge", "falling_edge"}


@dataclass(frozen=True)
class Arc:
    name:    str
    related: str
    pin:     str
    sense:   str
    type:    str


@dataclass(frozen=True)
class Step:
    pin:  str
    to:   int
    arc:  str = ""
    edge: str = ""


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
    folder = Path(folder or cells_folder())
    return sorted(path.stem for path in folder.glob("*.toml"))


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
            if arc is None or arc.related != step.pin or step.edge not in ("rise", "fall"):
                raise CellError(f"{path}: step {entry} times an unknown arc or edge")
        steps.append(step)
    for arc in arcs:
        edges = {s.edge for s in steps if s.arc == arc.name}
        if edges != {"rise", "fall"}:
            raise CellError(f"{path}: arc {arc.name} is not timed in both output directions")

    refine = data.get("index_refine", 1)
    if not isinstance(refine, int) or isinstance(refine, bool) or not 1 <= refine <= 4:
        raise CellError(f"{path}: index_refine must be a whole number from 1 to 4")

    estimate = need(data, "estimate", "the cell")
    figures = {}
    for key in ("delay_ns", "drive_kohm", "edge_ps", "edge_kohm"):
        value = need(estimate, key, "[estimate]")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CellError(f"{path}: [estimate] {key} must be a positive number")
        figures[key] = float(value)
    return Cell(name, data.get("footprint", ""), inputs, outputs, load_index, pins, arcs,
                start, steps, figures["delay_ns"], figures["drive_kohm"], figures["edge_ps"],
                figures["edge_kohm"], data.get("latch", {}), data.get("ring", {}), path, refine)


def read_set(path, folder=None):
    """A cell set: one full cell name a line, '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"cell set {path} not found")
    names = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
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
