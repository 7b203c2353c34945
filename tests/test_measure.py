# ----------------------------------------------------------------------------
# test_measure.py    crossings, edges and charge on known waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from fanos import measure
from fanos.corners import Thresholds
from fanos.measure import MeasureError

VDD = 1.6
NS  = 1e-9
PS  = 1e-12

KIT = Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                 slew_lower_rise=0.2, slew_lower_fall=0.2,
                 slew_upper_rise=0.8, slew_upper_fall=0.8, slew_derate=1.0)

# Every threshold different, so that a swapped or typed-in level shows
ODD = Thresholds(input_rise=0.4, input_fall=0.6, output_rise=0.45, output_fall=0.55,
                 slew_lower_rise=0.1, slew_lower_fall=0.3,
                 slew_upper_rise=0.9, slew_upper_fall=0.7, slew_derate=0.5)


def grid(stop, step=0.37 * PS, offset=0.11 * PS):
    """Sample times that never land on a ramp corner or a crossing."""
    return np.concatenate(([0.0], np.arange(offset, stop, step), [stop]))


def ramp(time, start, duration, before, after):
    return np.interp(time, [start, start + duration], [before, after])


def rail(direction):
    return (0.0, VDD) if direction == "rise" else (VDD, 0.0)


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_rise_between_sample_points_by_a_cubic():
    # Newton's form through (0, 0), (1, 0.3), (2, 0.9), (3, 1.0) is
    # 0.3 x + 0.15 x (x - 1) - 0.8 x (x - 1) (x - 2) / 6, which meets 0.5
    # at 1.3236689 against the linear crossing at 1.3333333
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 0.3, 0.9, 1.0]
    found = measure.crossings(time, value, 0.5, "rise")
    assert found == pytest.approx([1.3236689], abs=1e-7)
    assert measure.crossings(time, value, 0.5, "fall").size == 0


def test_fall_between_sample_points_by_a_cubic():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [1.0, 0.7, 0.1, 0.0]
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([1.3236689], abs=1e-7)
    assert measure.crossings(time, value, 0.5, "rise").size == 0


@pytest.mark.parametrize("direction, value", [("rise", [0.0, 0.3, 0.9]),
                                              ("fall", [1.0, 0.7, 0.1])])
def test_fewer_than_four_points_cross_linearly(direction, value):
    found = measure.crossings([0.0, 1.0, 2.0], value, 0.5, direction)
    assert found == pytest.approx([1.0 + 0.2 / 0.6], rel=1e-12)


@pytest.mark.parametrize("direction, value", [("rise", [0.0, 0.1, 0.2, 1.0]),
                                              ("fall", [1.0, 0.9, 0.8, 0.0])])
def test_crossing_in_the_last_interval(direction, value):
    level = 0.6 if direction == "rise" else 0.4
    found = measure.crossings([0.0, 1.0, 2.0, 3.0], value, level, direction)
    assert found == pytest.approx([2.5], rel=1e-12)


# A cubic waveform is met exactly by the cubic through any four of its
# points, on a grid that is neither even nor aligned with the crossing. It
# rises to 0.921 at 1.91.
def cubic_wave(time, direction):
    shape = 0.2 + 0.9 * time - 0.35 * time ** 2 + 0.04 * time ** 3
    return shape if direction == "rise" else 1.0 - shape


UNEVEN = np.array([0.0, 0.13, 0.61, 0.97, 1.58, 1.83, 2.41, 2.94, 3.31])


def exact_crossing(level, direction):
    target = level if direction == "rise" else 1.0 - level
    roots = np.roots([0.04, -0.35, 0.9, 0.2 - target])
    roots = roots[np.isreal(roots)].real
    return float(min(roots[(roots >= 0.0) & (roots <= 3.31)]))


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("level", [0.55, 0.77, 0.86])
def test_cubic_crossing_off_the_grid_is_exact(direction, level):
    level = level if direction == "rise" else 1.0 - level
    found = measure.crossings(UNEVEN, cubic_wave(UNEVEN, direction), level, direction)
    exact = exact_crossing(level, direction)
    linear = measure.linear_crossing(UNEVEN, cubic_wave(UNEVEN, direction), level,
                                     np.searchsorted(UNEVEN, [exact]) - 1)
    assert found == pytest.approx([exact], abs=1e-12)
    assert abs(linear[0] - exact) > 1e-4


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_cubic_wave_in_the_last_interval_crosses_linearly(direction):
    # The wave reaches 0.780 at 0.97 and 0.906 at 1.58, the last point, so
    # 0.88 is met in the last interval, with no point beyond the bracket
    time = UNEVEN[:5]
    level = 0.88 if direction == "rise" else 0.12
    value = cubic_wave(time, direction)
    index = np.array([time.size - 2])
    found = measure.crossings(time, value, level, direction)
    assert found == pytest.approx(measure.linear_crossing(time, value, level, index),
                                  rel=1e-15)
    assert time[-2] < found[0] < time[-1]


def test_tanh_edge_cubic_against_linear():
    # A tanh edge sampled at a fifth of its 10-90% time: the cubic is far
    # closer to the exact crossing than the linear one
    time = np.arange(0.0, 10.0, 0.4) + 0.0731
    value = 0.5 * (1.0 + np.tanh(time - 4.9))
    exact = 4.9 + np.arctanh(2 * 0.8 - 1.0)
    found = measure.crossings(time, value, 0.8, "rise")[0]
    linear = measure.linear_crossing(time, value, 0.8, np.nonzero(time < exact)[0][-1:])[0]
    assert abs(found - exact) < 0.002
    assert abs(linear - exact) > 5 * abs(found - exact)


def test_crossing_on_a_sample_point_counts_once():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 0.5, 1.0, 0.5, 0.0]
    assert list(measure.crossings(time, value, 0.5, "rise")) == [1.0]
    assert list(measure.crossings(time, value, 0.5, "fall")) == [3.0]


def test_pulse_gives_one_crossing_each_way():
    time = grid(3 * NS)
    value = ramp(time, 1 * NS, 0.2 * NS, 0.0, VDD) - ramp(time, 2 * NS, 0.1 * NS, 0.0, VDD)
    assert measure.crossings(time, value, 0.8, "rise") == pytest.approx([1.1 * NS], abs=1e-21)
    assert measure.crossings(time, value, 0.8, "fall") == pytest.approx([2.05 * NS], abs=1e-21)


def test_unknown_direction():
    with pytest.raises(MeasureError) as error:
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    assert one_line(error) == "unknown direction 'up'"


@pytest.mark.parametrize("function", [measure.first_crossing, measure.last_crossing])
@pytest.mark.parametrize("level", [VDD + 0.01, -0.01])
def test_level_never_crossed(function, level):
    time = grid(2 * NS)
    value = ramp(time, 0.5 * NS, 0.1 * NS, 0.0, VDD)
    with pytest.raises(MeasureError) as error:
        function(time, value, level, "rise", 0.0, 2 * NS)
    assert one_line(error) == (f"no rise crossing of {level:.4g} V between "
                               f"0.0000 and 2.0000 ns")


@pytest.mark.parametrize("time", [[0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 0.9, 2.0]])
def test_time_not_increasing(time):
    with pytest.raises(MeasureError) as error:
        measure.crossings(time, [0.0, 0.2, 0.6, 1.0], 0.5, "rise")
    assert one_line(error) == "time does not increase monotonically"


@pytest.mark.parametrize("where", ["time", "value"])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_sample(where, bad):
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 0.2, 0.6, 1.0]
    (time if where == "time" else value)[3] = bad
    with pytest.raises(MeasureError) as error:
        measure.crossings(time, value, 0.5, "rise")
    assert one_line(error) == "waveform holds a non-finite value"


@pytest.mark.parametrize("time, value", [([0.0, 1.0, 2.0], [0.0, 1.0]),
                                         ([0.0], [0.0]),
                                         ([[0.0, 1.0]], [[0.0, 1.0]])])
def test_waveform_of_wrong_shape(time, value):
    with pytest.raises(MeasureError, match="one-dimensional and of equal length"):
        measure.crossings(time, value, 0.5, "rise")


# ----------------------------------------------------------------------------
# First and last crossing in a window
# ----------------------------------------------------------------------------

def two_pulses():
    """Rising 0.8 V crossings at 1.05 and 4.3 ns, falling ones at 2.025
    and 5.15 ns."""
    time = grid(6 * NS)
    value = (ramp(time, 1.0 * NS, 0.1 * NS, 0.0, VDD) - ramp(time, 2.0 * NS, 0.05 * NS, 0.0, VDD)
             + ramp(time, 4.0 * NS, 0.6 * NS, 0.0, VDD) - ramp(time, 5.0 * NS, 0.3 * NS, 0.0, VDD))
    return time, value


@pytest.mark.parametrize("direction, early, late", [("rise", 1.05 * NS, 4.3 * NS),
                                                    ("fall", 2.025 * NS, 5.15 * NS)])
def test_first_and_last_of_two_crossings(direction, early, late):
    time, value = two_pulses()
    first = measure.first_crossing(time, value, 0.8, direction, 0.0, 6 * NS)
    last = measure.last_crossing(time, value, 0.8, direction, 0.0, 6 * NS)
    assert first == pytest.approx(early, abs=1e-21)
    assert last == pytest.approx(late, abs=1e-21)


@pytest.mark.parametrize("direction, early, late", [("rise", 1.05 * NS, 4.3 * NS),
                                                    ("fall", 2.025 * NS, 5.15 * NS)])
def test_window_edges_just_inside_and_just_past_a_crossing(direction, early, late):
    time, value = two_pulses()
    found = measure.crossings(time, value, 0.8, direction)
    assert found == pytest.approx([early, late], abs=1e-21)
    early, late = found

    assert measure.first_crossing(time, value, 0.8, direction, early, 6 * NS) == early
    assert measure.first_crossing(time, value, 0.8, direction, early + 1e-18, 6 * NS) == late
    assert measure.last_crossing(time, value, 0.8, direction, 0.0, late) == late
    assert measure.last_crossing(time, value, 0.8, direction, 0.0, late - 1e-18) == early

    with pytest.raises(MeasureError, match=f"no {direction} crossing"):
        measure.first_crossing(time, value, 0.8, direction, early + 1e-18, late - 1e-18)


# ----------------------------------------------------------------------------
# Edge delay and transition on straight ramps
# ----------------------------------------------------------------------------

def straight_edge(in_direction, out_direction, input_start, input_ramp, output_start,
                  output_ramp, stop=4 * NS):
    time = grid(stop)
    stimulus = ramp(time, input_start, input_ramp, *rail(in_direction))
    response = ramp(time, output_start, output_ramp, *rail(out_direction))
    return time, stimulus, response


def closed_form(thresholds, in_direction, out_direction, input_start, input_ramp,
                output_start, output_ramp):
    def crossing(start, duration, fraction, direction):
        return start + (fraction if direction == "rise" else 1.0 - fraction) * duration

    if in_direction == "rise":
        level_in = thresholds.input_rise
    else:
        level_in = thresholds.input_fall
    if out_direction == "rise":
        level_out = thresholds.output_rise
        swing = thresholds.slew_upper_rise - thresholds.slew_lower_rise
    else:
        level_out = thresholds.output_fall
        swing = thresholds.slew_upper_fall - thresholds.slew_lower_fall
    t_in = crossing(input_start, input_ramp, level_in, in_direction)
    t_out = crossing(output_start, output_ramp, level_out, out_direction)
    return t_out - t_in, swing * output_ramp / thresholds.slew_derate


@pytest.mark.parametrize("thresholds", [KIT, ODD], ids=["kit", "odd"])
@pytest.mark.parametrize("in_direction, out_direction", [("rise", "fall"), ("fall", "rise"),
                                                         ("rise", "rise"), ("fall", "fall")])
def test_edge_on_straight_ramps(thresholds, in_direction, out_direction):
    shape = (1.0 * NS, 0.25 * NS, 1.3 * NS, 0.4 * NS)
    time, stimulus, response = straight_edge(in_direction, out_direction, *shape)
    found = measure.edge(time, stimulus, response, VDD, in_direction, out_direction,
                         0.5 * NS, 4 * NS, thresholds)
    delay, transition = closed_form(thresholds, in_direction, out_direction, *shape)
    assert found.delay == pytest.approx(delay, abs=1e-19)
    assert found.transition == pytest.approx(transition, abs=1e-19)
    assert found.output_time - found.input_time == found.delay


def test_kit_delay_and_transition_in_numbers():
    time, stimulus, response = straight_edge("rise", "fall", 1.0 * NS, 0.25 * NS,
                                             1.3 * NS, 0.4 * NS)
    found = measure.edge(time, stimulus, response, VDD, "rise", "fall", 0.5 * NS, 4 * NS, KIT)
    assert found.delay == pytest.approx(375 * PS, abs=1e-19)
    assert found.transition == pytest.approx(240 * PS, abs=1e-19)


def test_response_crossing_before_the_stimulus_gives_a_negative_delay():
    time, stimulus, response = straight_edge("rise", "fall", 1.0 * NS, 2.0 * NS,
                                             1.5 * NS, 0.1 * NS)
    found = measure.edge(time, stimulus, response, VDD, "rise", "fall", 0.5 * NS, 4 * NS, KIT)
    assert found.delay == pytest.approx(-450 * PS, abs=1e-19)
    assert found.transition == pytest.approx(60 * PS, abs=1e-19)


def test_response_in_the_wrong_direction():
    time, stimulus, response = straight_edge("rise", "fall", 1.0 * NS, 0.25 * NS,
                                             1.3 * NS, 0.4 * NS)
    with pytest.raises(MeasureError, match="no rise crossing of 0.8 V"):
        measure.edge(time, stimulus, response, VDD, "rise", "rise", 0.5 * NS, 4 * NS, KIT)


def test_response_cut_before_its_upper_threshold():
    time, stimulus, response = straight_edge("fall", "rise", 1.0 * NS, 0.25 * NS,
                                             1.3 * NS, 0.4 * NS)
    with pytest.raises(MeasureError) as error:
        measure.edge(time, stimulus, response, VDD, "fall", "rise", 0.5 * NS, 1.6 * NS, KIT)
    assert one_line(error).startswith("no rise crossing of 1.28 V between 1.5000 and 1.6000 ns")


def drifting(out_direction, miss):
    """A rising or falling response that creeps back from its rail to miss
    times VDD away from it at the stop time, 4 ns."""
    time, stimulus, response = straight_edge("rise", out_direction, 1.0 * NS, 0.25 * NS,
                                             1.3 * NS, 0.4 * NS)
    sign = -1.0 if out_direction == "rise" else 1.0
    response = response + sign * ramp(time, 2.0 * NS, 2.0 * NS, 0.0, miss * VDD)
    return time, stimulus, response


@pytest.mark.parametrize("out_direction", ["rise", "fall"])
def test_response_just_inside_the_settling_tolerance(out_direction):
    time, stimulus, response = drifting(out_direction, 0.0199)
    found = measure.edge(time, stimulus, response, VDD, "rise", out_direction,
                         0.5 * NS, 4 * NS, KIT)
    assert found.transition == pytest.approx(240 * PS, abs=1e-19)


@pytest.mark.parametrize("out_direction", ["rise", "fall"])
def test_response_just_past_the_settling_tolerance(out_direction):
    time, stimulus, response = drifting(out_direction, 0.0201)
    with pytest.raises(MeasureError) as error:
        measure.edge(time, stimulus, response, VDD, "rise", out_direction,
                     0.5 * NS, 4 * NS, KIT)
    final, settle = (1.568, "1.60") if out_direction == "rise" else (0.032, "0.00")
    assert one_line(error) == (f"output at {final:.3f} V, not settled at {settle} V by "
                               f"4.0000 ns; the segment is too short")


def test_settling_point_outside_the_waveform():
    time = grid(2 * NS)
    with pytest.raises(MeasureError, match="settling point 2.0010 ns lies outside"):
        measure.settled_at(time, np.zeros_like(time), 0.0, VDD, 2.001 * NS)


def test_settling_on_a_garbled_waveform():
    time = grid(2 * NS)
    value = np.zeros_like(time)
    value[-1] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.settled_at(time, value, 0.0, VDD, 2 * NS)


# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

def triangle():
    """-2 mA peak at 1.2 ns on a base from 1.0 to 1.5 ns: -0.5 pC in all."""
    corners = [1.0 * NS, 1.2 * NS, 1.5 * NS]
    time = np.union1d(grid(3 * NS, step=7.3 * PS), corners)
    current = np.interp(time, corners, [0.0, -2e-3, 0.0])
    return time, current


@pytest.mark.parametrize("start, stop", [(0.5 * NS, 2.0 * NS), (0.0, 3.0 * NS),
                                         (1.0 * NS, 1.5 * NS)])
def test_charge_of_the_whole_pulse(start, stop):
    time, current = triangle()
    assert measure.charge(time, current, start, stop) == pytest.approx(-0.5e-12, rel=1e-12)


def test_charge_of_part_of_the_pulse():
    time, current = triangle()
    found = measure.charge(time, current, 1.1 * NS, 1.3 * NS)
    expected = -(1.5e-3 * 0.1 * NS + (2e-3 + 4e-3 / 3) / 2 * 0.1 * NS)
    assert found == pytest.approx(expected, rel=1e-12)


def test_charge_of_a_window_without_current():
    time, current = triangle()
    assert measure.charge(time, current, 2.0 * NS, 2.5 * NS) == 0.0


@pytest.mark.parametrize("start, stop, words", [
    (-1e-18, 2.0 * NS, "lies outside the waveform"),
    (0.5 * NS, 3.0 * NS + 1e-18, "lies outside the waveform"),
    (1.0 * NS, 1.0 * NS, "is empty"),
    (1.2 * NS, 1.0 * NS, "is empty"),
])
def test_charge_window_past_its_limits(start, stop, words):
    time, current = triangle()
    with pytest.raises(MeasureError) as error:
        measure.charge(time, current, start, stop)
    assert words in one_line(error)


def test_charge_of_a_garbled_current():
    time, current = triangle()
    current[len(current) // 2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.charge(time, current, 0.5 * NS, 2.0 * NS)
