# ----------------------------------------------------------------------------
# ring.py    method 3: the heterogeneous ring, equations 1 and 3
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from fanos import cells, measure, models, netlist, rtn, sens, spice, tables, transient

STAGES   = 25
INVERTER = "sky130_fd_sc_hd__inv_1"
PULSER   = "sky130_fd_sc_hd__xnor2_1"
RINGS    = ("with", "without")

MEASURED_PERIODS = 10
SETTLE           = 0.2e-9
CHAIN_CYCLES     = 4
DRIVE_EDGE       = 20e-12

STAGE_SHARE = 0.05
STAGE_FLOOR = 2e-12

# ngspice refuses a zero delay in the toggle element, so every delay and
# ramp of it sits at 1 ps and its measured delay is held under 5 ps
TOGGLE_DELAY = 1e-12
TOGGLE_LIMIT = 5e-12

PATH = re.compile(r"^\s*(\w+)\s+to\s+(\w+)\s*$")


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class RingPath:
    input:      str
    output:     str
    conditions: dict
    inverting:  bool
    toggle:     str = ""


@dataclass(frozen=True)
class Setup:
    """What a ring deck is built from: the descriptions and netlists of
    the inverter and the cell, and the path through the cell."""
    corner:   object
    inverter: object
    cell:     object
    path:     RingPath
    stages:   int
    models:   tuple
    netlists: tuple
    parts:    dict
    ramps:    dict = None


# ----------------------------------------------------------------------------
# Path and stage count
# ----------------------------------------------------------------------------

def ring_path(cell):
    """The cell's path through the ring, from its description's [ring]
    table: 'PIN to PIN', a level on every other input, and for a
    flip-flop the input that takes the inverse of the output."""
    table = cell.ring or {}
    if "path" not in table:
        raise RingError(f"{cell.name} describes no ring path")
    found = PATH.match(str(table["path"]))
    if not found:
        raise RingError(f"{cell.name}: ring path '{table['path']}' is not 'PIN to PIN'")
    source, target = found.groups()
    if source not in cell.inputs or target not in cell.outputs:
        raise RingError(f"{cell.name}: ring path {source} to {target} does not run from an "
                        f"input to an output")
    toggle = table.get("toggle", "")
    if toggle and (toggle not in cell.inputs or toggle == source):
        raise RingError(f"{cell.name}: ring toggle pin '{toggle}' is not another input")
    conditions = table.get("conditions", {})
    others = [pin for pin in cell.inputs if pin not in (source, toggle)]
    if (not isinstance(conditions, dict) or sorted(conditions) != sorted(others)
            or any(isinstance(value, bool) or value not in (0, 1)
                   for value in conditions.values())):
        raise RingError(f"{cell.name}: ring conditions must hold 0 or 1 for each of "
                        f"{', '.join(others) or 'no other input'}")
    arcs = [arc for arc in cell.arcs if arc.related == source and arc.pin == target]
    if toggle:
        if len(arcs) != 1 or arcs[0].type != "rising_edge":
            raise RingError(f"{cell.name}: toggle path {source} to {target} needs one "
                            f"rising_edge arc")
        return RingPath(source, target, dict(conditions), False, toggle)
    if len(arcs) != 1 or arcs[0].sense not in ("positive_unate", "negative_unate"):
        raise RingError(f"{cell.name}: ring path {source} to {target} needs one unate arc")
    return RingPath(source, target, dict(conditions), arcs[0].sense == "negative_unate")


def check_stages(stages, path):
    """The rings with and without the path must both hold an odd count of
    inversions to oscillate."""
    if stages < 3:
        raise RingError(f"--stages {stages} is below 3")
    if path.toggle and stages % 2 == 0:
        raise RingError(f"--stages {stages} is even, which leaves the edge-to-pulse stage "
                        f"low at rest, so the loop would run round its short side")
    if path.inverting:
        raise RingError("an inverting path would leave one of the two rings even; the ring "
                        "takes non-inverting paths only")
    if stages % 2 == 0:
        raise RingError(f"--stages {stages} is even, and a ring of an even count of "
                        f"inverters does not oscillate")
    return stages


def setup(cell_name, corner, stages, folder=Path("build") / "models"):
    """Descriptions, netlists and the generated model include of one ring."""
    cell = cells.load(cell_name)
    path = ring_path(cell)
    check_stages(stages, path)
    inverter = cells.load(INVERTER)
    parts = {}
    for name in (INVERTER, cell.name) + ((PULSER,) if path.toggle else ()):
        extracted = tables.extracted_path(name)
        parts[name] = netlist.read_subckt(extracted, name)
    include = models.write(list(parts.values()), Path(folder) / corner.process, corner.process,
                           name=f"ring__{cell.name}")
    netlists = tuple(str(tables.extracted_path(name)) for name in parts)
    return Setup(corner, inverter, cell, path, stages, tuple(models.lines(include)), netlists,
                 parts)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def node(ring, stage):
    return f"{ring}_{stage}"


def cell_node(ring):
    return f"{ring}_c"


SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def instance(name, subckt, pins, shifts=None):
    """One stage, on the subcircuit with series shift sources where shifts
    are given."""
    ports = []
    for port in subckt.ports:
        if port not in SUPPLIES and port not in pins:
            raise RingError(f"{subckt.name}: port '{port}' has no net in the ring")
        ports.append(SUPPLIES.get(port) or pins[port])
    if shifts is None:
        return f"X{name} {' '.join(ports)} {subckt.name}"
    devices = {transistor.name: transistor for transistor in subckt.transistors}
    unknown = sorted(set(shifts) - set(devices))
    if unknown:
        raise RingError(f"{subckt.name}: no transistor {', '.join(unknown)} to shift")
    values = " ".join(f"{netlist.shift_parameter(devices[device])}={spice.spice_number(shift)}"
                      for device, shift in sorted(shifts.items()))
    return f"X{name} {' '.join(ports)} {transient.shifted_name(subckt)} {values}".rstrip()


def element_node(ring):
    return f"{ring}_e"


def cell_pins(run, source, output, name):
    pins = {run.path.input: source, run.path.output: output}
    for pin, level in run.path.conditions.items():
        pins[pin] = "vpwr" if level else "vgnd"
    for pin in run.cell.outputs:
        pins.setdefault(pin, f"{name}_{pin.lower()}")
    return pins


def stage_lines(ring, run, drive=None, shifts=None):
    """Instances of one ring, or with drive, of the chain it opens into:
    the ring's inverters, with the cell after stage 0 in the ring that
    holds it. A chain takes its input at drive, and its last stage drives
    one more inverter, as it drives stage 0 in the ring.

    In the ring without the cell, stage 0 drives an unshifted copy of the
    cell's input, itself loaded by one inverter, and stage 1 takes its
    edge from the buffer element, whose ramps are those of the cell's
    output in the ring. Stage 0 and stage 1 then see in both rings the
    load and the edge that the cell gives them, and the element's delay
    is added back to the pair."""
    inverter = run.parts[INVERTER]
    cell = run.parts[run.cell.name]
    lines = []
    for stage in range(run.stages):
        if stage == 0:
            source = drive if drive is not None else node(ring, run.stages - 1)
        elif stage == 1:
            source = cell_node(ring) if ring == "with" else element_node(ring)
        else:
            source = node(ring, stage - 1)
        name = f"{ring}_{stage}"
        lines.append(instance(name, inverter, {"A": source, "Y": node(ring, stage)},
                              None if shifts is None else shifts.get(name, {})))
    if ring == "with":
        name = f"{ring}_c"
        lines.append(instance(name, cell, cell_pins(run, node(ring, 0), cell_node(ring), name),
                              None if shifts is None else shifts.get(name, {})))
    else:
        name = f"{ring}_copy"
        lines.append(instance(name, cell, cell_pins(run, node(ring, 0), f"{ring}_copy", name)))
        lines.append(instance(f"{ring}_copy_load", inverter,
                              {"A": f"{ring}_copy", "Y": f"{ring}_copy_load"}))
        lines += buffer_lines(ring, run)
    if drive is not None:
        lines.append(instance(f"{ring}_load", inverter,
                              {"A": node(ring, run.stages - 1), "Y": f"{ring}_load"}))
    return lines


def initial_lines(ring, stages, vdd, toggle=False):
    """Alternate levels round the ring, so that stage 0 alone disagrees
    with its input and one edge starts; the cell's output follows its
    input. A toggle loop starts with its output low and the clock held
    low, so that its first rising clock edge starts it."""
    if toggle:
        values = {node(ring, stage): (0.0 if stage % 2 else vdd) for stage in range(stages)}
        values[clock_node(ring)] = 0.0
        if ring == "with":
            values[cell_node(ring)] = 0.0
            values[toggle_node(ring)] = vdd
    else:
        values = {node(ring, stage): (vdd if stage % 2 else 0.0) for stage in range(stages)}
        if ring == "with":
            values[cell_node(ring)] = 0.0
        else:
            values[element_node(ring)] = 0.0
            values[f"{ring}_copy"] = 0.0
    return ".ic " + " ".join(f"v({name})={spice.spice_number(value)}"
                             for name, value in values.items())


# ----------------------------------------------------------------------------
# Buffer element of the ring without the cell
# ----------------------------------------------------------------------------

def buffer_lines(ring, run):
    """An XSPICE buffer from stage 0 to stage 1: a bridge that switches at
    VDD/2 after 1 ps, and a ramp of the cell's own output edge in the
    ring, rise and fall apart."""
    if not run.ramps:
        raise RingError(f"{run.cell.name}: the ring without the cell needs the ramps of the "
                        f"cell's output edge from a first run")
    vdd = run.corner.vdd
    level = spice.spice_number(vdd / 2)
    delay = spice.spice_number(TOGGLE_DELAY)
    return [f".model buffer_adc adc_bridge(in_low={level} in_high={level} "
            f"rise_delay={delay} fall_delay={delay})",
            f".model buffer_dac dac_bridge(out_low=0 out_high={spice.spice_number(vdd)} "
            f"out_undef={level} t_rise={spice.spice_number(run.ramps['rise'])} "
            f"t_fall={spice.spice_number(run.ramps['fall'])})",
            f"A{ring}_adc [{node(ring, 0)}] [{ring}_ed] buffer_adc",
            f"A{ring}_dac [{ring}_ed] [{element_node(ring)}] buffer_dac"]


def full_ramp(edge_time, thresholds, edge):
    """The length of a straight ramp whose time between the slew
    thresholds is the edge's."""
    if edge == "rise":
        share = thresholds.slew_upper_rise - thresholds.slew_lower_rise
    else:
        share = thresholds.slew_upper_fall - thresholds.slew_lower_fall
    return edge_time / share


def edge_times(time, value, vdd, thresholds):
    """Mean time between the slew thresholds of the rising and the falling
    edges of one node, over the periods after the discarded ones."""
    low = {"rise": thresholds.slew_lower_rise * vdd, "fall": thresholds.slew_lower_fall * vdd}
    high = {"rise": thresholds.slew_upper_rise * vdd, "fall": thresholds.slew_upper_fall * vdd}
    found = same_edge_delays(time, value, value, {"rise": (low["rise"], high["rise"]),
                                                  "fall": (high["fall"], low["fall"])},
                             measure.DISCARDED_PERIODS)
    for edge in ("rise", "fall"):
        if len(found[edge]) < 2:
            raise RingError(f"the cell's output in the ring gave {len(found[edge])} {edge} "
                            f"edges to time, 2 needed")
    return {edge: float(np.mean(values)) for edge, values in found.items()}


EDGE_PERIODS = measure.DISCARDED_PERIODS + 4


def measure_ramps(folder, run, thresholds):
    """The ramps of the buffer element, from a first run of the ring with
    the cell alone."""
    the_plan = plan(run, EDGE_PERIODS)
    vectors = ["time", f"v({cell_node('with')})"]

    def make(scale):
        return ring_deck(run, the_plan, "edges.raw", None, scale, rings=("with",),
                         extra_saves=(f"v({cell_node('with')})",))

    result, plot = spice.simulate(folder, "edges", make, the_plan.stop, vectors)
    times = edge_times(plot.vector("time").real, plot.vector(f"v({cell_node('with')})").real,
                       run.corner.vdd, thresholds)
    ramps = {edge: full_ramp(times[edge], thresholds, edge) for edge in times}
    return replace(run, ramps=ramps), result


def same_edge_delays(time, source, output, levels, first, last=None):
    """Delays from each crossing of source, from the first-th to before
    the last-th, to the crossing of output in the same direction that
    follows it, by edge. levels gives the source and output level of
    each edge."""
    delays = {}
    for edge in ("rise", "fall"):
        source_level, output_level = levels[edge]
        starts = measure.crossings(time, source, source_level, edge)[first:last]
        ends = measure.crossings(time, output, output_level, edge)
        delays[edge] = [ends[ends > start][0] - start for start in starts
                        if np.any(ends > start)]
    return delays


def element_delays(time, source, output, level):
    """Delay of the buffer element from each crossing of stage 0 to the
    element's crossing of the same direction, over the measured periods."""
    found = same_edge_delays(time, source, output, {"rise": (level, level),
                                                    "fall": (level, level)},
                             measure.DISCARDED_PERIODS)
    for edge in ("rise", "fall"):
        if not found[edge]:
            raise RingError(f"the buffer element gave no {edge} edge after stage 0")
    return {edge: float(np.mean(values)) for edge, values in found.items()}


def element_holds(delays, ramps, limit=TOGGLE_LIMIT):
    """The element's digital part, its delay less half its ramp, must stay
    far under any cell's delay."""
    worst = max(delays[edge] - ramps[edge] / 2 for edge in ("rise", "fall"))
    if not np.isfinite(worst):
        raise RingError("the buffer element gave no finite delay to judge")
    if worst >= limit:
        raise RingError(f"the buffer element's delay less half its ramp, {worst / 1e-12:.2f} "
                        f"ps, is not under {limit / 1e-12:g} ps, so the ring without the cell "
                        f"is void")
    return worst


# ----------------------------------------------------------------------------
# Toggle loop of a flip-flop
# ----------------------------------------------------------------------------

def clock_node(ring):
    return f"{ring}_clk"


def toggle_node(ring):
    return f"{ring}_t"


def toggle_models(vdd, delay=TOGGLE_DELAY):
    """The XSPICE toggle element and its bridges. Their thresholds sit at
    VDD/2, and each delay and ramp takes the given value, since ngspice's
    1 ns defaults would swamp the stage."""
    level = spice.spice_number(vdd / 2)
    value = spice.spice_number(delay)
    return [f".model toggle_adc adc_bridge(in_low={level} in_high={level} "
            f"rise_delay={value} fall_delay={value})",
            f".model toggle_dac dac_bridge(out_low=0 out_high={spice.spice_number(vdd)} "
            f"out_undef={level} t_rise={value} t_fall={value})",
            f".model toggle_tff d_tff(clk_delay={value} set_delay={value} reset_delay={value} "
            f"rise_delay={value} fall_delay={value} ic=0)",
            ".model toggle_one d_pullup(load=0)"]


def toggle_lines(ring, run, shifts=None, drive=None, stages=None, delay=TOGGLE_DELAY):
    """Instances of one toggle loop. The flip-flop, or in the ring without
    it the XSPICE toggle element, drives stage 0; the edge-to-pulse stage
    compares stage 0 with the last stage, so that each output edge gives
    one low pulse on the clock whose rising end the last stage times. The
    flip-flop's toggle input takes its output through an inverter. With
    drive, the pulse stage takes its far input from drive instead, and the
    loop opens after `stages` stages."""
    inverter = run.parts[INVERTER]
    pulser = run.parts[PULSER]
    count = run.stages if stages is None else stages

    def shifted(name):
        return None if shifts is None else shifts.get(name, {})

    lines = []
    for stage in range(count):
        source = cell_node(ring) if stage == 0 else node(ring, stage - 1)
        name = f"{ring}_{stage}"
        lines.append(instance(name, inverter, {"A": source, "Y": node(ring, stage)},
                              shifted(name)))
    far = drive if drive is not None else node(ring, run.stages - 1)
    name = f"{ring}_pulse"
    lines.append(instance(name, pulser, {"A": far, "B": node(ring, 0), "Y": clock_node(ring)},
                          shifted(name)))

    if ring == "with":
        cell = run.parts[run.cell.name]
        pins = {run.path.input: clock_node(ring), run.path.output: cell_node(ring),
                run.path.toggle: toggle_node(ring)}
        for pin, level in run.path.conditions.items():
            pins[pin] = "vpwr" if level else "vgnd"
        for pin in run.cell.outputs:
            pins.setdefault(pin, f"{ring}_c_{pin.lower()}")
        name = f"{ring}_c"
        lines.append(instance(name, cell, pins, shifted(name)))
        name = f"{ring}_feedback"
        lines.append(instance(name, inverter, {"A": cell_node(ring), "Y": toggle_node(ring)},
                              shifted(name)))
    else:
        lines += toggle_models(run.corner.vdd, delay)
        lines += [f"A{ring}_one {ring}_one toggle_one",
                  f"A{ring}_adc [{clock_node(ring)}] [{ring}_dclk] toggle_adc",
                  f"A{ring}_tff {ring}_one {ring}_dclk null null {ring}_dq null toggle_tff",
                  f"A{ring}_dac [{ring}_dq] [{cell_node(ring)}] toggle_dac"]
    return lines


def toggle_delays(time, clock, output, level):
    """Delay of a toggle stage from each rising clock crossing to the
    output crossing that follows it, either way, over the measured
    periods."""
    rises = measure.crossings(time, clock, level, "rise")
    edges = np.sort(np.concatenate([measure.crossings(time, output, level, "rise"),
                                    measure.crossings(time, output, level, "fall")]))
    delays = []
    for rise in rises[2 * measure.DISCARDED_PERIODS:]:
        after = edges[edges > rise]
        if after.size:
            delays.append(after[0] - rise)
    if not delays:
        raise RingError("the toggle element gave no output edge after a clock edge")
    return np.array(delays)


def toggle_holds(delays, limit=TOGGLE_LIMIT):
    """The reference loop stands for a ring without the stage only while
    its toggle element is far faster than any cell."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)):
        raise RingError("the toggle element gave no finite delay to judge")
    worst = float(np.max(delays))
    if worst >= limit:
        raise RingError(f"the toggle element's delay of {worst / 1e-12:.2f} ps is not under "
                        f"{limit / 1e-12:g} ps, so the ring without the flip-flop is void")
    return worst


@dataclass
class Plan:
    stop:  float
    tmax:  float
    guess: dict


def plan(run, periods=MEASURED_PERIODS + measure.DISCARDED_PERIODS + 1, tmax=None):
    """Stop time for `periods` periods of the slower ring by the
    descriptions' generous guesses, and the maximum step from the fastest
    edge an inverter loaded by one inverter can give."""
    stage = run.inverter.ring.get("stage_ps")
    if isinstance(stage, bool) or not isinstance(stage, (int, float)) or stage <= 0:
        raise RingError(f"{run.inverter.name}: [ring] stage_ps must give a positive guess of "
                        f"one stage's delay")
    count = run.stages + (1 if run.path.toggle else 0)
    guess = {"without": 2 * count * stage * 1e-12}
    guess["with"] = guess["without"] + 2 * run.cell.delay_ns * 1e-9
    stop = SETTLE + periods * guess["with"]
    if tmax is None:
        load = run.inverter.load_index[0] * 1e-12
        fastest = run.inverter.edge_ps * 1e-12 + run.inverter.edge_kohm * 1e3 * load
        tmax = fastest / transient.STEPS_AN_EDGE
    return Plan(math.ceil(round(stop / 1e-12, 6)) * 1e-12, tmax, guess)


def ring_lines(ring, run, shifts=None, delay=TOGGLE_DELAY):
    if run.path.toggle:
        return toggle_lines(ring, run, shifts=shifts, delay=delay)
    return stage_lines(ring, run, shifts=shifts)


def ring_saves(ring, run):
    saves = [f"v({node(ring, 0)})"]
    if run.path.toggle and ring == "without":
        saves += [f"v({clock_node(ring)})", f"v({cell_node(ring)})"]
    elif ring == "without":
        saves.append(f"v({element_node(ring)})")
    return saves


def ring_deck(run, the_plan, raw, shifts=None, step_scale=1.0, rings=RINGS,
              delay=TOGGLE_DELAY, extra_saves=()):
    """Both rings, with and without the cell's stage, in one transient,
    so that they share a time grid; or the rings named."""
    netlists = [f'.include "{path}"' for path in run.netlists]
    if shifts is not None:
        netlists += [netlist.insert_shift_sources(subckt, name=transient.shifted_name(subckt))
                     .rstrip() for subckt in run.parts.values()]
    instances, initial, saves = [], [], []
    for ring in rings:
        instances += ring_lines(ring, run, shifts, delay)
        initial.append(initial_lines(ring, run.stages, run.corner.vdd, bool(run.path.toggle)))
        saves += ring_saves(ring, run)
    for name in extra_saves:
        if name not in saves:
            saves.append(name)
    tmax = the_plan.tmax * step_scale
    return spice.render(
        "ring", title=f"{run.cell.name} {run.corner.name} rings of {run.stages} stages",
        models="\n".join(run.models), netlists="\n".join(netlists),
        temp=spice.spice_number(run.corner.temp), vdd=spice.spice_number(run.corner.vdd),
        sources="", instances="\n".join(instances), initial="\n".join(initial),
        saves=" ".join(saves), tstep=spice.spice_number(tmax),
        tstop=spice.spice_number(the_plan.stop), tmax=spice.spice_number(tmax),
        trtol=spice.spice_number(transient.step_options(step_scale)), raw=raw)


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Periods:
    period:    float
    high:      float
    rises:     int
    element:   float = None
    added:     float = 0.0


def ring_periods(time, value, level, ring):
    """Period of one ring from its interpolated rising crossings, and the
    time it spends above level, both over the measured periods."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    needed = measure.DISCARDED_PERIODS + 2
    if rises.size < needed:
        raise RingError(f"the ring {ring} the stage did not oscillate: {rises.size} rising "
                        f"crossings, {needed} needed")
    period = measure.period(time, value, level)
    kept = rises[measure.DISCARDED_PERIODS:-1]
    highs = [falls[falls > rise][0] - rise for rise in kept if np.any(falls > rise)]
    if not highs:
        raise RingError(f"the ring {ring} the stage has no fall after its rises")
    return Periods(period, float(np.mean(highs)), int(rises.size))


def simulate_rings(folder, run, thresholds, shifts=None, periods=None, name="ring"):
    """Periods of both rings from one transient."""
    the_plan = plan(run) if periods is None else plan(run, periods)
    vectors = ["time"] + [f"v({node(ring, 0)})" for ring in RINGS]
    if not run.path.toggle:
        vectors.append(f"v({element_node('without')})")

    def make(scale):
        return ring_deck(run, the_plan, f"{name}.raw", shifts, scale)

    result, plot = spice.simulate(folder, name, make, the_plan.stop, vectors)
    time = plot.vector("time").real
    level = thresholds.output_rise * run.corner.vdd
    found = {ring: ring_periods(time, plot.vector(f"v({node(ring, 0)})").real, level, ring)
             for ring in RINGS}
    if run.path.toggle:
        delays = toggle_delays(time, plot.vector(f"v({clock_node('without')})").real,
                               plot.vector(f"v({cell_node('without')})").real,
                               run.corner.vdd / 2)
        found["without"] = replace(found["without"], element=toggle_holds(delays))
    else:
        delays = element_delays(time, plot.vector(f"v({node('without', 0)})").real,
                                plot.vector(f"v({element_node('without')})").real,
                                run.corner.vdd / 2)
        found["without"] = replace(found["without"], element=element_holds(delays, run.ramps),
                                   added=delays["rise"] + delays["fall"])
    return found, result, plot, the_plan


# ----------------------------------------------------------------------------
# Direct transient
# ----------------------------------------------------------------------------

def drive_node(ring):
    return f"{ring}_drive"


def chain_deck(run, found, tmax, raw, step_scale=1.0, shifts=None):
    """Both rings opened into chains, each driven through two inverters by
    a pulse train at its own ring's period and high time; with shifts, its
    stages carry them as in the rings."""
    inverter = run.parts[INVERTER]
    netlists = [f'.include "{path}"' for path in run.netlists]
    if shifts is not None:
        netlists += [netlist.insert_shift_sources(subckt, name=transient.shifted_name(subckt))
                     .rstrip() for subckt in run.parts.values()]
    sources, instances = [], []
    stop = 0.0
    for ring in RINGS:
        period, high = found[ring].period, found[ring].high
        start = SETTLE
        sources.append(f"VIN_{ring} {ring}_source 0 PULSE(0 {spice.spice_number(run.corner.vdd)} "
                       f"{spice.spice_number(start)} {spice.spice_number(DRIVE_EDGE)} "
                       f"{spice.spice_number(DRIVE_EDGE)} "
                       f"{spice.spice_number(high - DRIVE_EDGE)} {spice.spice_number(period)})")
        instances.append(instance(f"{ring}_d1", inverter,
                                  {"A": f"{ring}_source", "Y": f"{ring}_d1"}))
        instances.append(instance(f"{ring}_d2", inverter,
                                  {"A": f"{ring}_d1", "Y": drive_node(ring)}))
        instances += stage_lines(ring, run, drive=drive_node(ring), shifts=shifts)
        stop = max(stop, start + (CHAIN_CYCLES + 1) * period)
    saves = [f"v({name})" for ring in RINGS
             for name in (drive_node(ring), node(ring, run.stages - 1))]
    saves += [f"v({node(ring, 0)})" for ring in RINGS]
    saves += [f"v({cell_node('with')})", f"v({element_node('without')})"]
    stop = math.ceil(round(stop / 1e-12, 6)) * 1e-12
    return spice.render(
        "ring", title=f"{run.cell.name} {run.corner.name} chains of {run.stages} stages",
        models="\n".join(run.models), netlists="\n".join(netlists),
        temp=spice.spice_number(run.corner.temp), vdd=spice.spice_number(run.corner.vdd),
        sources="\n".join(sources), instances="\n".join(instances), initial="",
        saves=" ".join(saves), tstep=spice.spice_number(tmax * step_scale),
        tstop=spice.spice_number(stop), tmax=spice.spice_number(tmax * step_scale),
        trtol=spice.spice_number(transient.step_options(step_scale)),
        raw=raw), stop


def section_pair(time, driven, last, level, cycles=CHAIN_CYCLES):
    """Rise plus fall delay across the opened ring, from the drive at
    stage 0 to the last stage, averaged over the cycles from the second
    on. The ring inverts, so a rising drive gives a falling end."""
    rises = measure.crossings(time, driven, level, "rise")
    falls = measure.crossings(time, driven, level, "fall")
    end_rises = measure.crossings(time, last, level, "rise")
    end_falls = measure.crossings(time, last, level, "fall")
    pairs = []
    for cycle in range(1, cycles):
        if cycle >= rises.size:
            break
        rise = rises[cycle]
        fall = falls[falls > rise]
        after_rise = end_falls[end_falls > rise]
        if fall.size == 0 or after_rise.size == 0:
            break
        after_fall = end_rises[end_rises > fall[0]]
        if after_fall.size == 0:
            break
        pairs.append((after_rise[0] - rise) + (after_fall[0] - fall[0]))
    if len(pairs) < cycles - 1:
        raise RingError(f"the chain gave {len(pairs)} of {cycles - 1} measured cycles")
    return float(np.mean(pairs))


@dataclass
class Chains:
    own:        float
    edges:      dict
    sections:   dict
    difference: float
    result:     object


def edge_levels(thresholds, vdd):
    return {"rise": (thresholds.input_rise * vdd, thresholds.output_rise * vdd),
            "fall": (thresholds.input_fall * vdd, thresholds.output_fall * vdd)}


def cell_pair(time, input, output, levels, cycles=CHAIN_CYCLES):
    """The cell's own rise and fall delay along a non-inverting path, from
    each input crossing to the output crossing of the same direction that
    follows it, averaged over the cycles from the second on. levels gives
    the input and output level of each edge."""
    found = same_edge_delays(time, input, output, levels, 1, cycles)
    for edge in ("rise", "fall"):
        if len(found[edge]) < cycles - 1:
            raise RingError(f"the cell in the chain gave {len(found[edge])} of {cycles - 1} "
                            f"measured {edge} delays")
    return {edge: float(np.mean(values)) for edge, values in found.items()}


def simulate_chains(folder, run, found, tmax, thresholds, name="chain", shifts=None):
    """The direct transient: the cell's own arc pair in the opened chain
    with it, for a flip-flop its clock-to-output rise plus fall in the
    opened loop, and the difference of the two chains' section pairs, with
    the buffer element's delay in the chain added back as in the ring."""
    if run.path.toggle:
        if shifts is not None:
            raise RingError("the opened toggle loop takes no shifts")
        return simulate_toggle_chain(folder, run, found, tmax, thresholds, name)
    _, stop = chain_deck(run, found, tmax, f"{name}.raw", shifts=shifts)
    vectors = (["time"] + [f"v({drive_node(ring)})" for ring in RINGS]
               + [f"v({node(ring, run.stages - 1)})" for ring in RINGS]
               + [f"v({node(ring, 0)})" for ring in RINGS]
               + [f"v({cell_node('with')})", f"v({element_node('without')})"])

    def make(scale):
        return chain_deck(run, found, tmax, f"{name}.raw", scale, shifts)[0]

    result, plot = spice.simulate(folder, name, make, stop, vectors)
    time = plot.vector("time").real
    level = thresholds.output_rise * run.corner.vdd
    sections = {ring: section_pair(time, plot.vector(f"v({drive_node(ring)})").real,
                                   plot.vector(f"v({node(ring, run.stages - 1)})").real, level)
                for ring in RINGS}
    levels = edge_levels(thresholds, run.corner.vdd)
    edges = cell_pair(time, plot.vector(f"v({node('with', 0)})").real,
                      plot.vector(f"v({cell_node('with')})").real, levels)
    element = element_delays(time, plot.vector(f"v({node('without', 0)})").real,
                             plot.vector(f"v({element_node('without')})").real,
                             run.corner.vdd / 2)
    added = element["rise"] + element["fall"]
    return Chains(edges["rise"] + edges["fall"], edges, sections,
                  sections["with"] - sections["without"] + added, result)


# ----------------------------------------------------------------------------
# Direct transient of a flip-flop
# ----------------------------------------------------------------------------

def toggle_chain_deck(run, found, tmax, raw, step_scale=1.0):
    """Both toggle loops opened at the far input of the edge-to-pulse
    stage, which a pulse train at each loop's own period drives through
    two inverters. The clock then rises once for each drive edge, and the
    flip-flop sees the drive and load it sees in the loop. The last stage
    drives the far input of a second pulse stage, whose other input takes
    the inverse of the drive through one more inverter. The last stage
    switches just before the drive edge that stands for it, so that input
    then holds the level stage 0 holds in the loop, and the pin loads the
    last stage alike."""
    inverter = run.parts[INVERTER]
    netlists = [f'.include "{path}"' for path in run.netlists]
    vdd = spice.spice_number(run.corner.vdd)
    sources, instances, initial = [], [], []
    stop = 0.0
    for ring in RINGS:
        period, high = found[ring].period, found[ring].high
        sources.append(f"VIN_{ring} {ring}_source 0 PULSE(0 {vdd} {spice.spice_number(SETTLE)} "
                       f"{spice.spice_number(DRIVE_EDGE)} {spice.spice_number(DRIVE_EDGE)} "
                       f"{spice.spice_number(high - DRIVE_EDGE)} {spice.spice_number(period)})")
        instances += [instance(f"{ring}_d1", inverter,
                               {"A": f"{ring}_source", "Y": f"{ring}_d1"}),
                      instance(f"{ring}_d2", inverter,
                               {"A": f"{ring}_d1", "Y": drive_node(ring)})]
        instances += toggle_lines(ring, run, drive=drive_node(ring))
        instances += [instance(f"{ring}_d3", inverter,
                               {"A": drive_node(ring), "Y": f"{ring}_d3"}),
                      instance(f"{ring}_load", run.parts[PULSER],
                               {"A": node(ring, run.stages - 1), "B": f"{ring}_d3",
                                "Y": f"{ring}_load"})]
        initial.append(initial_lines(ring, run.stages, run.corner.vdd, toggle=True))
        stop = max(stop, SETTLE + (CHAIN_CYCLES + 1) * period)
    saves = [f"v({name})" for ring in RINGS
             for name in (drive_node(ring), node(ring, run.stages - 1))]
    saves += [f"v({clock_node('with')})", f"v({cell_node('with')})"]
    stop = math.ceil(round(stop / 1e-12, 6)) * 1e-12
    return spice.render(
        "ring", title=f"{run.cell.name} {run.corner.name} toggle loops opened",
        models="\n".join(run.models), netlists="\n".join(netlists),
        temp=spice.spice_number(run.corner.temp), vdd=vdd,
        sources="\n".join(sources), instances="\n".join(instances),
        initial="\n".join(initial), saves=" ".join(saves),
        tstep=spice.spice_number(tmax * step_scale), tstop=spice.spice_number(stop),
        tmax=spice.spice_number(tmax * step_scale),
        trtol=spice.spice_number(transient.step_options(step_scale)), raw=raw), stop


def toggle_section_pair(time, driven, last, level, period, cycles=CHAIN_CYCLES):
    """Twice the mean delay from a drive edge across the opened toggle loop
    to its last stage, over the drive edges from the second cycle on. Each
    drive edge toggles the loop once, so the last stage's edges, which
    take no fixed direction, are matched to the drive edges in turn. In
    the loop each edge reaches the last stage half a period after the one
    before, so a section outside a quarter to three quarters of a period
    means a lost or spurious edge."""
    drives = np.sort(np.concatenate([measure.crossings(time, driven, level, "rise"),
                                     measure.crossings(time, driven, level, "fall")]))
    ends = np.sort(np.concatenate([measure.crossings(time, last, level, "rise"),
                                   measure.crossings(time, last, level, "fall")]))
    count = min(drives.size, ends.size, 2 * cycles)
    sections = ends[2:count] - drives[2:count]
    if sections.size < 2 * (cycles - 1):
        raise RingError(f"the opened toggle loop gave {sections.size} of {2 * (cycles - 1)} "
                        f"measured toggles")
    stray = sections[(sections <= period / 4) | (sections >= 3 * period / 4)]
    if stray.size:
        raise RingError(f"the opened toggle loop's section of {stray[0] / 1e-12:.1f} ps lies "
                        f"outside a quarter to three quarters of its {period / 1e-12:.1f} ps "
                        f"period")
    return 2.0 * float(np.mean(sections))


def clock_to_output(time, clock, output, level, cycles=CHAIN_CYCLES):
    """Rise and fall delay from each rising clock crossing to the output
    edge that follows it, averaged from the second cycle on. The output
    toggles, so each cycle of the drive holds one of each."""
    rises = measure.crossings(time, clock, level, "rise")
    output_rises = measure.crossings(time, output, level, "rise")
    output_falls = measure.crossings(time, output, level, "fall")
    delays = {"rise": [], "fall": []}
    for clock_rise in rises[2:2 * cycles]:
        rise = output_rises[output_rises > clock_rise]
        fall = output_falls[output_falls > clock_rise]
        if rise.size == 0 and fall.size == 0:
            break
        if fall.size == 0 or (rise.size and rise[0] < fall[0]):
            delays["rise"].append(rise[0] - clock_rise)
        else:
            delays["fall"].append(fall[0] - clock_rise)
    if min(len(delays["rise"]), len(delays["fall"])) < cycles - 1:
        raise RingError(f"the opened toggle loop gave {len(delays['rise'])} rising and "
                        f"{len(delays['fall'])} falling outputs of {cycles - 1} each")
    return {edge: float(np.mean(values)) for edge, values in delays.items()}


def simulate_toggle_chain(folder, run, found, tmax, thresholds, name="chain"):
    _, stop = toggle_chain_deck(run, found, tmax, f"{name}.raw")
    vectors = (["time", f"v({clock_node('with')})", f"v({cell_node('with')})"]
               + [f"v({drive_node(ring)})" for ring in RINGS]
               + [f"v({node(ring, run.stages - 1)})" for ring in RINGS])

    def make(scale):
        return toggle_chain_deck(run, found, tmax, f"{name}.raw", scale)[0]

    result, plot = spice.simulate(folder, name, make, stop, vectors)
    time = plot.vector("time").real
    level = thresholds.output_rise * run.corner.vdd
    edges = clock_to_output(time, plot.vector(f"v({clock_node('with')})").real,
                            plot.vector(f"v({cell_node('with')})").real, level)
    sections = {ring: toggle_section_pair(time, plot.vector(f"v({drive_node(ring)})").real,
                                          plot.vector(f"v({node(ring, run.stages - 1)})").real,
                                          level, found[ring].period)
                for ring in RINGS}
    return Chains(edges["rise"] + edges["fall"], edges, sections,
                  sections["with"] - sections["without"], result)


def pair_holds(ring_pair, direct_pair):
    """The ring's stage pair within 5% or 2 ps of the direct transient's."""
    if not (np.isfinite(ring_pair) and np.isfinite(direct_pair)) or direct_pair <= 0.0:
        raise RingError(f"stage pairs {ring_pair!r} and {direct_pair!r} s can't be compared")
    return abs(ring_pair - direct_pair) <= max(STAGE_SHARE * direct_pair, STAGE_FLOOR)


# ----------------------------------------------------------------------------
# Counter
# ----------------------------------------------------------------------------

REFERENCE = 1e9


def simulate_counter(folder, run, period, tmax, thresholds, name="counter"):
    """The ring with the stage run long enough for the counter window of
    at least 220 counts, its frequency taken both ways."""
    cycles = measure.reference_cycles(period, REFERENCE)
    start = SETTLE + (measure.DISCARDED_PERIODS + 1) * period
    stop = math.ceil(round((start + cycles / REFERENCE + period) / 1e-12, 6)) * 1e-12
    the_plan = Plan(stop, tmax, {})
    vectors = ["time", f"v({node('with', 0)})"]

    def make(scale):
        return ring_deck(run, the_plan, f"{name}.raw", None, scale, rings=("with",))

    result, plot = spice.simulate(folder, name, make, stop, vectors)
    time = plot.vector("time").real
    value = plot.vector(f"v({node('with', 0)})").real
    level = thresholds.output_rise * run.corner.vdd
    counter = measure.counter_frequency(time, value, level, REFERENCE, cycles, start)
    return counter, measure.period(time, value, level), cycles, result


# ----------------------------------------------------------------------------
# Study of one cell at one corner
# ----------------------------------------------------------------------------

def study(cell_name, corner, stages, thresholds, folder):
    """Equation 1's stage pair from the two rings against the cell's own
    pair in the direct transient, and the ring's frequency from its periods and from the
    counter, as one record."""
    run = setup(cell_name, corner, stages)
    folder = Path(folder)
    runs = []
    if not run.path.toggle:
        run, edges_run = measure_ramps(folder / "edges", run, thresholds)
        runs.append(("edges", edges_run))
    found, rings_run, _, the_plan = simulate_rings(folder / "rings", run, thresholds)
    periods = measure.stage_pair(found["with"].period, found["without"].period)
    pair = periods + found["without"].added
    chains = simulate_chains(folder / "chains", run, found, the_plan.tmax, thresholds)
    counter, long_period, cycles, counter_run = simulate_counter(
        folder / "counter", run, found["with"].period, the_plan.tmax, thresholds)
    frequency = 1.0 / long_period
    return {
        "cell": cell_name, "corner": corner.name, "stages": stages,
        "periods": {ring: found[ring].period for ring in RINGS},
        "highs": {ring: found[ring].high for ring in RINGS},
        "pair": pair, "added": found["without"].added, "ramps": run.ramps,
        "direct_pair": chains.own, "edges": chains.edges,
        "sections": chains.sections, "difference": chains.difference,
        "arithmetic": (pair - chains.difference) / chains.difference,
        "interface": pair - chains.own,
        "toggle": run.path.toggle, "element": found["without"].element,
        "error": (pair - chains.own) / chains.own, "holds": pair_holds(pair, chains.own),
        "counter": {"reference_hz": REFERENCE, "cycles": cycles, "counts": counter.counts,
                    "frequency": counter.frequency, "quantisation": counter.quantisation,
                    "period_frequency": frequency,
                    "difference": (counter.frequency - frequency) / frequency},
        "tmax": the_plan.tmax,
        "retried": [name for name, result in runs + [("rings", rings_run),
                                                     ("chains", chains.result),
                                                     ("counter", counter_run)]
                    if result.retried],
        "core_seconds": round(sum(result.core_seconds for _, result in runs)
                              + rings_run.core_seconds + chains.result.core_seconds
                              + counter_run.core_seconds, 1),
    }


# ----------------------------------------------------------------------------
# Equation 3 over the Monte Carlo samples
# ----------------------------------------------------------------------------

# Two discarded and four measured periods a sample. The periods are taken
# from interpolated crossings on a fixed design of deck, so a few periods
# suffice, and the samples dominate the cost of the method.
SAMPLE_PERIODS = measure.DISCARDED_PERIODS + 5
SAMPLE_TABLE   = "samples.csv"


@dataclass
class SampleTask:
    run:        Setup
    thresholds: object
    sample:     int
    shifts:     dict
    output:     Path
    key:        str = ""

    @property
    def label(self):
        which = "nominal" if self.sample < 0 else f"sample {self.sample}"
        return f"{self.run.cell.name} {self.run.corner.name} ring {which}"


def shared_stages(run):
    """Stages that stand in both rings, as name patterns, with the subcircuit
    of each."""
    stages = [(f"{{ring}}_{stage}", run.parts[INVERTER]) for stage in range(run.stages)]
    if run.path.toggle:
        stages.append(("{ring}_pulse", run.parts[PULSER]))
    return stages


def own_stages(run):
    """Stages of the ring with the cell that belong to the cell's stage."""
    stages = [("with_c", run.parts[run.cell.name])]
    if run.path.toggle:
        stages.append(("with_feedback", run.parts[INVERTER]))
    return stages


def stage_draws(run, seed, sample):
    """Shifts of the ring's own stages for one sample, from the first child
    of the sample's seed. The sample's seed itself gives the cell's shifts,
    exactly as the Monte Carlo method draws them, and this child leaves
    those untouched. A stage that stands in both rings takes the same
    shifts in each."""
    entries = [([pattern.format(ring=ring) for ring in RINGS], transistor)
               for pattern, subckt in shared_stages(run) for transistor in subckt.transistors]
    entries += [([name], transistor) for name, subckt in own_stages(run)[1:]
                for transistor in subckt.transistors]
    params = np.array([rtn.log_params(t.kind, t.width_m) for _, t in entries])
    child = np.random.SeedSequence(seed, spawn_key=(sample, 0))
    normal = np.random.Generator(np.random.PCG64(child)).standard_normal(len(entries))
    values = 1e-3 * np.exp(params[:, 0] + params[:, 1] * normal)
    shifts = {}
    for (names, transistor), value in zip(entries, values):
        for name in names:
            shifts.setdefault(name, {})[transistor.name] = float(value)
    return shifts


def sample_shifts(run, seed, samples):
    """Every sample's shifts by instance: the cell's from the Monte Carlo
    draws, the ring's stages from stage_draws."""
    cell = run.parts[run.cell.name]
    draws = rtn.draw_shifts([t.kind for t in cell.transistors],
                            [t.width_m for t in cell.transistors], seed, samples)
    found = []
    for sample in range(samples):
        shifts = stage_draws(run, seed, sample)
        shifts["with_c"] = dict(zip([t.name for t in cell.transistors], draws[sample].tolist()))
        found.append(shifts)
    return found


def sample_key(run, deck_text):
    files = [Path(path) for path in run.netlists] + netlist.process_files(run.corner.process)
    model = (rtn.MODEL_STATEMENT, sorted(rtn.LOG_MU.items()), sorted(rtn.LOG_SIGMA_120.items()),
             sorted(rtn.WIDTH_EXPONENT.items()))
    return tables.digest(model, deck_text, *(path.read_bytes() for path in files))


def ring_sample(folder, task):
    started = tables.core_clock()
    found, result, _, _ = simulate_rings(folder, task.run, task.thresholds, task.shifts,
                                         periods=SAMPLE_PERIODS, name="sample")
    record = {"sample": task.sample, "key": task.key, "retried": result.retried,
              "periods": {ring: found[ring].period for ring in RINGS},
              "added": found["without"].added,
              "core_seconds": tables.core_seconds(started)}
    tables.write_atomic(task.output, record)
    return record


def sample_folder(root, corner, cell_name):
    return Path(root) / corner.name / cell_name


def run_samples(cell_name, corner, stages, thresholds, root, samples, seed, workers=None):
    """Both rings of every sample, run where missing or stale; the nominal
    rings carry the shift sources at zero, so that every run shares one
    netlist. Returns the nominal record and the samples' records."""
    run = setup(cell_name, corner, stages)
    folder = sample_folder(root, corner, cell_name)
    if not run.path.toggle:
        run, _ = measure_ramps(folder / "edges", run, thresholds)
    draws = sample_shifts(run, seed, samples)
    the_plan = plan(run, SAMPLE_PERIODS)

    tasks = []
    for sample in range(-1, samples):
        shifts = {} if sample < 0 else draws[sample]
        output = folder / "samples" / ("nominal.json" if sample < 0 else f"{sample:05d}.json")
        task = SampleTask(run, thresholds, sample, shifts, output)
        task.key = sample_key(run, ring_deck(run, the_plan, "sample.raw", shifts))
        tasks.append(task)

    kept, _ = tables.run_samples(ring_sample, tasks, root, workers,
                                 f"{cell_name} {corner.name} ring samples")
    nominal = kept.pop(-1)
    return run, nominal, [kept[sample] for sample in range(samples)]


def bare_period(row):
    """The period of the ring without the cell less its buffer element's
    rise and fall delay, as measured in the same run."""
    return row["periods"]["without"] - row["added"]


def sample_stage_shifts(nominal, rows):
    """Equation 3 for each sample, from interpolated periods only. The
    buffer element switches on the step after its input crosses, so its
    delay moves by a fraction of a step from run to run, and each run's
    own measured delay is taken out of its ring without the cell."""
    return np.array([measure.stage_shift(row["periods"]["with"], nominal["periods"]["with"],
                                         bare_period(row), bare_period(nominal))
                     for row in rows])


def sample_table(header, nominal, rows, shifts):
    lines = [f"# {header}", "sample,period_with,period_without,element,stage_shift,retried",
             f"nominal,{nominal['periods']['with']:.9e},{nominal['periods']['without']:.9e},"
             f"{nominal['added']:.9e},0,{int(bool(nominal.get('retried')))}"]
    for row, shift in zip(rows, shifts):
        lines.append(f"{row['sample']},{row['periods']['with']:.9e},"
                     f"{row['periods']['without']:.9e},{row['added']:.9e},{shift:.6e},"
                     f"{int(bool(row.get('retried')))}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# The same path pair by methods 1 and 2
# ----------------------------------------------------------------------------

def path_arc(run):
    arc, = [arc for arc in run.cell.arcs
            if arc.related == run.path.input and arc.pin == run.path.output]
    return arc.name


def linear_pair(summary, transistors, arc):
    """Method 1's mean and sigma of the rise-plus-fall delay shift at the
    reference point, from k of the two edges summed per transistor."""
    found = summary.get("reference_k", {})
    if found.get("transistors") != [t.name for t in transistors]:
        raise RingError("the sensitivity summary lists other transistors than the netlist")
    try:
        k = np.add(found["k"][f"{arc}/rise/delay"], found["k"][f"{arc}/fall/delay"])
    except KeyError as error:
        raise RingError(f"the sensitivity summary holds no k of {error.args[0]}") from None
    result = sens.moments(k, transistors)
    return result.mean, result.std


def monte_carlo_pair(labels, nominal, samples, arc):
    """Method 2's mean and sigma of the rise-plus-fall delay shift over the
    per-sample table."""
    try:
        columns = [labels.index(f"{arc}/{edge}/delay") for edge in ("rise", "fall")]
    except ValueError:
        raise RingError(f"the Monte Carlo table holds no delay of both edges of {arc}") from None
    shifts = samples[:, columns].sum(axis=1) - nominal[columns].sum()
    return float(np.mean(shifts)), float(np.std(shifts, ddof=1)), int(len(shifts))
