# ----------------------------------------------------------------------------
# transient.py    stimulus plan, deck and edge measurement
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from fanos import measure, netlist, spice

SETTLE        = 0.5e-9
FIRST_EDGE    = 1.0e-9
STEPS_AN_EDGE = 20

# ngspice's truncation-error tolerance, tightened from its default of 7 so
# that the fine steps that a cell's internal edges need fall after each
# input ramp, while the maximum step follows the output edges alone. The
# step under this control scales as the square root of trtol, so a halved
# step divides it by four (the specification, section 6).
TRTOL = 0.5

# Window after an input ramp whose time points a halving must multiply
RAMP_WINDOW = 0.5e-9


@dataclass(frozen=True)
class Segment:
    number:     int
    pin:        str
    to:         int
    arc:        str
    edge:       str
    start:      float
    ramp_start: float
    stop:       float


@dataclass
class Plan:
    slew:      float
    load:      float
    ramp:      float
    segments:  list
    sources:   dict
    stop:      float
    tmax:      float


@dataclass
class Variant:
    """One instance of the cell in the deck: its load, the threshold shift
    of each named transistor in volts, and optionally another subcircuit
    of the same ports with its instance parameters."""
    load:    float
    shifts:  dict = field(default_factory=dict)
    subckt:  str  = ""
    params:  dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Stimulus plan
# ----------------------------------------------------------------------------

def ramp_time(slew, thresholds):
    """Full 0-100% time of a straight ramp whose threshold-to-threshold
    time, derated as the library says, equals the index value."""
    rise = thresholds.slew_upper_rise - thresholds.slew_lower_rise
    fall = thresholds.slew_upper_fall - thresholds.slew_lower_fall
    if abs(rise - fall) > 1e-12:
        raise measure.MeasureError("rise and fall slew thresholds differ, which one ramp can't serve")
    return slew * thresholds.slew_derate / rise


def plan(cell, slew, load, vdd, thresholds, tmax=None):
    """Segment times for one index point. slew in s (the Liberty value),
    load in F. Each segment whose step names an output edge covers
    settling, the ramp, the expected delay and three expected output
    edges, and any other segment settling, the ramp and the expected
    delay. The maximum step comes from the fastest output edge the cell
    can give at this load, a lower bound, so that a second run at a finer
    step is rarely needed. The input ramps do not set it, since
    truncation-error control refines the step after each of them."""
    ramp = ramp_time(slew, thresholds)
    rc = cell.drive_kohm * 1e3 * load
    delay = cell.delay_ns * 1e-9 + 0.5 * ramp + 0.7 * rc
    out_edge = 50e-12 + 2.5 * rc
    fastest_out = cell.edge_ps * 1e-12 + cell.edge_kohm * 1e3 * load

    levels = {pin: cell.start[pin] for pin in cell.inputs}
    points = {pin: [(0.0, levels[pin] * vdd)] for pin in cell.inputs}
    segments = []
    time = FIRST_EDGE - SETTLE
    for number, step in enumerate(cell.steps):
        start = time
        ramp_start = start + SETTLE
        if step.arc or step.edge:
            stop = ramp_start + ramp + delay + 3.0 * out_edge
        else:
            stop = ramp_start + ramp + cell.delay_ns * 1e-9
        before = levels[step.pin] * vdd
        after = step.to * vdd
        points[step.pin].append((ramp_start, before))
        points[step.pin].append((ramp_start + ramp, after))
        levels[step.pin] = step.to
        segments.append(Segment(number, step.pin, step.to, step.arc, step.edge, start,
                                ramp_start, stop))
        time = stop

    if tmax is None:
        tmax = fastest_out / STEPS_AN_EDGE
    # The stop time is rounded up to a whole picosecond so that the deck
    # prints it exactly and the completion check compares like with like.
    # A sum of segment times may land a rounding error above a whole
    # picosecond, so a millionth of one is ignored.
    stop = math.ceil(round((time + SETTLE) / 1e-12, 6)) * 1e-12
    return Plan(slew, load, ramp, segments, points, stop, tmax)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def node(pin):
    return pin.lower()


def output_node(pin, instance):
    return f"{pin.lower()}_{instance}"


def source_name(pin):
    return f"VIN_{pin}"


def shifted_name(subckt):
    return f"{subckt.name}__sh"


def step_options(step_scale):
    """trtol of a deck run at step_scale times its planned step."""
    if not (step_scale > 0.0 and step_scale <= 1.0):
        raise spice.SpiceError(f"step scale {step_scale!r} is not in (0, 1]")
    return TRTOL * step_scale ** 2


def deck(title, corner, vdd, plan, subckt, cell, variants, netlist_paths, raw, step_scale=1.0,
         models=None, shift_sources=False, controls=()):
    """The arcs deck at step_scale times the planned step, which scales the
    maximum step and trtol together. With shift_sources every instance is
    the cell with a series source on each gate, and a variant's shifts set
    those sources; without, a variant may carry no shift. Control lines go
    before the transient."""
    if not shift_sources and any(variant.shifts for variant in variants):
        raise spice.SpiceError(f"{cell.name}: shifts need the series shift sources")
    sources = []
    for pin, points in plan.sources.items():
        pairs = " ".join(f"{spice.spice_number(t)} {spice.spice_number(v)}" for t, v in points)
        sources.append(f"{source_name(pin)} {node(pin)} 0 PWL({pairs})")

    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    devices = {transistor.name: transistor for transistor in subckt.transistors}
    instances = []
    saves = [f"v({node(pin)})" for pin in cell.inputs]
    saves += [f"i({source_name(pin)})" for pin in cell.inputs]
    for number, variant in enumerate(variants):
        connections = []
        for port in subckt.ports:
            if port in supplies:
                connections.append(supplies[port])
            elif port in cell.inputs:
                connections.append(node(port))
            elif port in cell.outputs:
                connections.append(output_node(port, number))
            else:
                raise spice.SpiceError(f"{cell.name}: port '{port}' is neither supply nor pin")
        parameters = dict(variant.params)
        for name, shift in variant.shifts.items():
            if name not in devices:
                raise spice.SpiceError(f"{cell.name}: no transistor {name} to shift")
            parameters[netlist.shift_parameter(devices[name])] = shift
        params = " ".join(f"{key}={spice.spice_number(value)}"
                          for key, value in sorted(parameters.items()))
        default = shifted_name(subckt) if shift_sources else subckt.name
        instances.append(f"X{number} {' '.join(connections)} {variant.subckt or default} "
                         f"{params}".rstrip())
        for pin in cell.outputs:
            instances.append(f"CL{number}_{pin} {output_node(pin, number)} 0 "
                             f"{spice.spice_number(variant.load)}")
            saves.append(f"v({output_node(pin, number)})")

    netlists = [f'.include "{path}"' for path in netlist_paths]
    if shift_sources:
        netlists.append(netlist.insert_shift_sources(subckt, name=shifted_name(subckt)).rstrip())

    trtol = step_options(step_scale)
    tmax = plan.tmax * step_scale
    return spice.render(
        "arcs",
        title=title,
        models="\n".join(models if models is not None else spice.model_lines(corner.process)),
        netlists="\n".join(netlists),
        temp=spice.spice_number(corner.temp),
        vdd=spice.spice_number(vdd),
        sources="\n".join(sources),
        instances="\n".join(instances),
        saves=" ".join(saves),
        tstep=spice.spice_number(tmax),
        tstop=spice.spice_number(plan.stop),
        tmax=spice.spice_number(tmax),
        trtol=spice.spice_number(trtol),
        raw=raw,
        controls="\n".join(controls),
    )


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure_edges(plot, plan, cell, instance, vdd, thresholds):
    """Delay and transition of every timed step for one instance, as
    {(arc, edge): Edge}."""
    time = plot.vector("time").real
    edges = {}
    for segment in plan.segments:
        if not segment.arc:
            continue
        arc = cell.arc(segment.arc)
        stimulus = plot.vector(f"v({node(segment.pin)})").real
        response = plot.vector(f"v({output_node(arc.pin, instance)})").real
        in_direction = "rise" if segment.to == 1 else "fall"
        try:
            edges[(segment.arc, segment.edge)] = measure.edge(
                time, stimulus, response, vdd, in_direction, segment.edge,
                segment.start, segment.stop, thresholds)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{cell.name} {segment.arc} {segment.edge} "
                                       f"instance {instance}: {error}") from None
    return edges


def fastest_edge(edges, thresholds):
    """The fastest full-swing output edge of the transient."""
    edges = list(edges)
    if not edges:
        raise measure.MeasureError("no output edge was measured to set the step from")
    return min(ramp_time(e.transition, thresholds) for e in edges)


def points_after_ramps(time, plan, window=RAMP_WINDOW):
    """Time points of the raw file inside the window after each timed
    input ramp, as {'arc/edge': count}."""
    time = measure.waveform(time, time)[0]
    counts = {}
    for segment in plan.segments:
        if not segment.arc:
            continue
        end = segment.ramp_start + plan.ramp
        if end + window > time[-1]:
            raise measure.MeasureError(f"the window after the ramp at {end * 1e9:.4f} ns runs "
                                       f"past the transient's end")
        counts[f"{segment.arc}/{segment.edge}"] = int(np.count_nonzero((time > end)
                                                                   & (time <= end + window)))
    return counts


def pin_charges(plot, plan, cell, vdd):
    """Charge drawn from each input's source over the segments in which
    it rises or falls, as {pin: {'rise': [C], 'fall': [C]}} in farads."""
    time = plot.vector("time").real
    found = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    for segment in plan.segments:
        current = plot.vector(f"i({source_name(segment.pin)})").real
        charge = -measure.charge(time, current, segment.start, segment.stop)
        direction = "rise" if segment.to == 1 else "fall"
        found[segment.pin][direction].append(abs(charge) / vdd)
    return found

