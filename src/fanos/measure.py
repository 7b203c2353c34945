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
    'fall'), by linear interpolation between the two bracketing points."""
    time, value = waveform(time, value)
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown direction '{direction}'")

    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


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
