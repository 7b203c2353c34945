# ----------------------------------------------------------------------------
# measure.py    crossings, delays, slews and charge from waveforms
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0.0):
        raise MeasureError("time does not increase monotonically")
    return time, value


def crossings(time, value, level, direction):
    """Times where value crosses level in the given direction ('rise' or
    'fall'), each from a cubic through the two bracketing points and one
    on either side, or from the bracketing points alone where the
    waveform holds no point on one side."""
    time, value = waveform(time, value)
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown direction '{direction}'")

    found = linear_crossing(time, value, level, index)
    inner = (index >= 1) & (index + 2 < time.size)
    found[inner] = cubic_crossing(time, value, level, index[inner])
    return found


def linear_crossing(time, value, level, index):
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# Halvings of the bracket, which leave it a few parts in 1e15 of itself
BISECTIONS = 50


def cubic_crossing(time, value, level, index):
    """Crossings of the cubic through points index - 1 to index + 2, found
    by bisection inside the bracket from index to index + 1, where the
    cubic takes the waveform's own values and so changes sign. A level met
    exactly by a bracketing point is that point's time."""
    if index.size == 0:
        return np.zeros(0)
    start, width = time[index], time[index + 1] - time[index]
    nodes = np.stack([(time[index + shift] - start) / width for shift in (-1, 0, 1, 2)])
    values = np.stack([value[index + shift] - level for shift in (-1, 0, 1, 2)])
    weights = np.ones_like(nodes)
    for j in range(4):
        for m in range(4):
            if m != j:
                weights[j] /= nodes[j] - nodes[m]

    def cubic(x):
        total = np.zeros_like(x)
        for j in range(4):
            term = weights[j] * values[j]
            for m in range(4):
                if m != j:
                    term = term * (x - nodes[m])
            total += term
        return total

    low, high = np.zeros(index.size), np.ones(index.size)
    rising = values[2] > values[1]
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        past = (cubic(middle) >= 0.0) == rising
        high = np.where(past, middle, high)
        low = np.where(past, low, middle)
    place = 0.5 * (low + high)
    place = np.where(values[1] == 0.0, 0.0, np.where(values[2] == 0.0, 1.0, place))
    return start + place * width


def first_crossing(time, value, level, direction, start, stop):
    found = crossings(time, value, level, direction)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:.4g} V between "
                           f"{start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return float(found[0])


def last_crossing(time, value, level, direction, start, stop):
    found = crossings(time, value, level, direction)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:.4g} V between "
                           f"{start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return float(found[-1])


# ----------------------------------------------------------------------------
# Edge figures
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    delay:      float
    transition: float
    input_time: float
    output_time: float


def edge(time, stimulus, response, vdd, in_direction, out_direction, start, stop, thresholds):
    """Delay from the stimulus crossing to the response crossing and the
    response transition, all inside [start, stop]. With a slow input the
    response may cross before the stimulus does, so the response is
    searched over the whole window. It must be settled at the far rail by
    stop."""
    level_in = vdd * (thresholds.input_rise if in_direction == "rise" else thresholds.input_fall)
    level_out = vdd * (thresholds.output_rise if out_direction == "rise" else thresholds.output_fall)
    t_in = first_crossing(time, stimulus, level_in, in_direction, start, stop)
    t_out = last_crossing(time, response, level_out, out_direction, start, stop)

    if out_direction == "rise":
        low = vdd * thresholds.slew_lower_rise
        high = vdd * thresholds.slew_upper_rise
        t_a = last_crossing(time, response, low, "rise", start, t_out)
        t_b = first_crossing(time, response, high, "rise", t_out, stop)
    else:
        low = vdd * thresholds.slew_lower_fall
        high = vdd * thresholds.slew_upper_fall
        t_a = last_crossing(time, response, high, "fall", start, t_out)
        t_b = first_crossing(time, response, low, "fall", t_out, stop)

    settled_at(time, response, vdd if out_direction == "rise" else 0.0, vdd, stop)
    transition = (t_b - t_a) / thresholds.slew_derate
    return Edge(t_out - t_in, transition, t_in, t_out)


def settled_at(time, value, rail, vdd, when, tolerance=0.02):
    """The value at `when` lies within tolerance * vdd of the rail."""
    time, value = waveform(time, value)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"settling point {when * 1e9:.4f} ns lies outside the waveform")
    final = float(np.interp(when, time, value))
    if abs(final - rail) > tolerance * vdd:
        raise MeasureError(f"output at {final:.3f} V, not settled at {rail:.2f} V by "
                           f"{when * 1e9:.4f} ns; the segment is too short")
    return final


def charge(time, current, start, stop):
    """Integral of current over [start, stop] by the trapezoid rule on the
    simulator's own points, with both ends interpolated."""
    time, current = waveform(time, current)
    if stop <= start:
        raise MeasureError(f"charge window {start * 1e9:.4f} to {stop * 1e9:.4f} ns is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"charge window {start * 1e9:.4f} to {stop * 1e9:.4f} ns "
                           f"lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t))


# ----------------------------------------------------------------------------
# Ring periods and the counter ratio
# ----------------------------------------------------------------------------

# The first periods of a ring carry its start-up, so they are dropped
DISCARDED_PERIODS = 2

# One count is one period in CV, so the window is chosen for at least this
# many counts (0.45%)
COUNTS = 220


def period(time, value, level, discard=DISCARDED_PERIODS):
    """Mean interval between successive rising crossings of level, the
    first `discard` periods dropped. A waveform with too few crossings is
    a ring that did not oscillate, never a period."""
    rises = crossings(time, value, level, "rise")
    if rises.size < discard + 2:
        raise MeasureError(f"the ring did not oscillate: {rises.size} rising crossings of "
                           f"{level:.4g} V, and {discard + 2} are needed for one period "
                           f"after {discard} discarded")
    kept = rises[discard:]
    return float((kept[-1] - kept[0]) / (kept.size - 1))


@dataclass(frozen=True)
class Counter:
    frequency:     float
    counts:        int
    window:        float
    quantisation:  float


def counter_frequency(time, value, level, reference, cycles, start):
    """FV = CV * FS / CS: CS cycles of an ideal reference clock of
    frequency FS open a window from start, and CV counts the rising
    crossings of level inside it, one at start included and one at its
    end not. The quantisation is one count as a share of the figure."""
    if not (reference > 0.0 and cycles >= 1):
        raise MeasureError(f"reference of {reference!r} Hz over {cycles!r} cycles opens no window")
    time, value = waveform(time, value)
    window = cycles / reference
    stop = start + window
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"counter window {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies "
                           f"outside the waveform")
    rises = crossings(time, value, level, "rise")
    counts = int(np.count_nonzero((rises >= start) & (rises < stop)))
    if counts == 0:
        raise MeasureError(f"no rising crossing in the counter window from "
                           f"{start * 1e9:.4f} ns; the ring did not oscillate")
    return Counter(counts * reference / cycles, counts, window, 1.0 / counts)


def reference_cycles(period_s, reference, counts=COUNTS):
    """The smallest CS whose window holds at least `counts` periods."""
    if not (period_s > 0.0 and reference > 0.0):
        raise MeasureError(f"period {period_s!r} s or reference {reference!r} Hz is not positive")
    return int(np.ceil(counts * period_s * reference))


# ----------------------------------------------------------------------------
# Stage delays of the heterogeneous ring
# ----------------------------------------------------------------------------

def stage_pair(with_stage, without_stage):
    """Equation 1 of the RTN ring-oscillator paper: the ring's period with
    the stage less its period without it is the stage's rise plus fall
    delay."""
    if not (np.isfinite(with_stage) and np.isfinite(without_stage)) or without_stage <= 0.0:
        raise MeasureError(f"periods {with_stage!r} and {without_stage!r} s give no stage pair")
    return with_stage - without_stage


def stage_shift(with_shifted, with_nominal, without_shifted, without_nominal):
    """Equation 3 of the RTN ring-oscillator paper: the stage's delay shift
    is the shift of the ring with the stage less the shift of the ring
    without it, the ring's own inverters carrying the same shifts in both."""
    figures = (with_shifted, with_nominal, without_shifted, without_nominal)
    if not all(np.isfinite(figure) and figure > 0.0 for figure in figures):
        raise MeasureError(f"periods {figures!r} give no stage shift")
    return (with_shifted - with_nominal) - (without_shifted - without_nominal)
