# ----------------------------------------------------------------------------
# test_ring.py    ring periods, the counter ratio and equations 1 and 3
# ----------------------------------------------------------------------------

import re
import string
import tomllib
from dataclasses import replace
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from fanos import cells, cli, corners, measure, rawfile, ring, spice
from fanos.measure import MeasureError
from fanos.ring import RingError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ring"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
FLOP  = "sky130_fd_sc_hd__dfrtp_1"
INV   = "sky130_fd_sc_hd__inv_1"
NS    = 1e-9
PS    = 1e-12
LEVEL = 0.4

IDEAL_PERIOD = 2 * (0.7 + 1.1 + 1.3) * NS


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


def square(period, rises, stop, step, offset=0.13 * PS, edge=20 * PS):
    """Straight-edged square wave of 0 to 0.8 V rising at each time in
    rises, sampled at an even step shifted off every edge."""
    time = np.concatenate(([0.0], np.arange(offset, stop, step), [stop]))
    corners_t, corners_v = [0.0], [0.0]
    for rise in rises:
        corners_t += [rise - edge / 2, rise + edge / 2, rise + period / 2 - edge / 2,
                      rise + period / 2 + edge / 2]
        corners_v += [0.0, 0.8, 0.8, 0.0]
    corners_t.append(stop)
    corners_v.append(0.0)
    return time, np.interp(time, corners_t, corners_v)


# ----------------------------------------------------------------------------
# Periods
# ----------------------------------------------------------------------------

def test_period_drops_the_first_two_periods():
    rises = [0.5 * NS, 1.9 * NS, 3.0 * NS, 4.0 * NS, 5.0 * NS, 6.0 * NS]
    time, value = square(1.0 * NS, rises, 6.8 * NS, 3.7 * PS)
    assert measure.period(time, value, LEVEL) == pytest.approx(1.0 * NS, abs=1e-6 * PS)
    assert measure.period(time, value, LEVEL, discard=0) == pytest.approx(1.1 * NS, abs=1e-6 * PS)


def test_period_between_samples_and_in_the_last_interval():
    period, start = 0.731 * NS, 0.2 * NS
    last = start + period / 4 + 7 * period
    time = np.sort(np.random.default_rng(5).uniform(0.0, last - 1 * PS, 4001))
    time = np.concatenate(([0.0], time, [last + 2.3 * PS]))
    value = 0.4 - 0.4 * np.cos(2 * np.pi * (time - start) / period)
    rises = measure.crossings(time, value, LEVEL, "rise")
    assert not np.any(np.isin(rises, time))
    assert time[-2] < rises[-1] < time[-1]
    assert rises[-1] == pytest.approx(last, abs=0.01 * PS)
    assert measure.period(time, value, LEVEL) == pytest.approx(period, rel=1e-5)


def test_ring_that_did_not_oscillate_gives_no_period():
    time, value = square(1.0 * NS, [0.5 * NS, 1.5 * NS, 2.5 * NS], 3.2 * NS, 3.7 * PS)
    with pytest.raises(MeasureError) as error:
        measure.period(time, value, LEVEL)
    assert one_line(error) == ("the ring did not oscillate: 3 rising crossings of 0.4 V, and 4 "
                               "are needed for one period after 2 discarded")
    flat = np.full_like(time, 0.8)
    with pytest.raises(MeasureError, match="0 rising crossings"):
        measure.period(time, flat, LEVEL)


def test_period_of_a_garbled_waveform_fails():
    time, value = square(1.0 * NS, [0.5 * NS, 1.5 * NS, 2.5 * NS, 3.5 * NS], 4.2 * NS, 3.7 * PS)
    value[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.period(time, value, LEVEL)


# ----------------------------------------------------------------------------
# Counter ratio
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, counts", [
    (1.0 * NS - 0.1 * PS, 3),      # first crossing just inside the window's start
    (1.0 * NS + 0.1 * PS, 2),      # and just past it
])
def test_one_count_either_side_of_the_window_start(start, counts):
    # Five cycles of a 2 GHz reference make a 2.5 ns window, which ends
    # half a period from any crossing.
    rises = [1.0 * NS, 2.0 * NS, 3.0 * NS, 4.0 * NS, 5.0 * NS]
    time, value = square(1.0 * NS, rises, 6.0 * NS, 0.9 * PS)
    found = measure.counter_frequency(time, value, LEVEL, 2e9, 5, start)
    assert found.counts == counts
    assert found.frequency == pytest.approx(counts * 2e9 / 5)
    assert found.quantisation == pytest.approx(1 / counts)
    assert found.window == pytest.approx(2.5 * NS)


@pytest.mark.parametrize("end, counts", [
    (4.0 * NS - 0.1 * PS, 3),      # the window ends just short of the crossing at 4 ns
    (4.0 * NS + 0.1 * PS, 4),      # and just past it
])
def test_one_count_either_side_of_the_window_end(end, counts):
    rises = [1.0 * NS, 2.0 * NS, 3.0 * NS, 4.0 * NS, 5.0 * NS]
    time, value = square(1.0 * NS, rises, 6.0 * NS, 0.9 * PS)
    start = 0.6 * NS
    found = measure.counter_frequency(time, value, LEVEL, 4 / (end - start), 4, start)
    assert found.counts == counts
    assert found.window == pytest.approx(end - start)


def test_counter_window_outside_the_waveform_fails():
    time, value = square(1.0 * NS, [1.0 * NS, 2.0 * NS], 3.0 * NS, 0.9 * PS)
    with pytest.raises(MeasureError, match="counter window 0.5000 to 3.5000 ns lies outside"):
        measure.counter_frequency(time, value, LEVEL, 1e9, 3, 0.5 * NS)


@pytest.mark.parametrize("reference, cycles", [(0.0, 3), (-1e9, 3), (1e9, 0)])
def test_counter_without_a_window_fails(reference, cycles):
    time, value = square(1.0 * NS, [1.0 * NS, 2.0 * NS], 3.0 * NS, 0.9 * PS)
    with pytest.raises(MeasureError, match="opens no window"):
        measure.counter_frequency(time, value, LEVEL, reference, cycles, 0.1 * NS)


def test_reference_cycles_give_at_least_the_counts():
    assert measure.reference_cycles(3.5 * NS, 1e9) == 770
    assert measure.reference_cycles(3.5 * NS, 1e9, counts=1) == 4
    assert 770 / 1e9 / (3.5 * NS) >= measure.COUNTS


# ----------------------------------------------------------------------------
# Equations 1 and 3, by hand
# ----------------------------------------------------------------------------

def test_stage_pair_is_the_period_difference():
    assert measure.stage_pair(4.4562 * NS, 3.5 * NS) == pytest.approx(956.2 * PS)


def test_stage_shift_takes_the_ring_shift_out():
    # The ring with the stage moves by 5.3 ps, of which 1.9 ps is the
    # ring's own inverters, so the stage moved by 3.4 ps.
    shift = measure.stage_shift(4461.5 * PS, 4456.2 * PS, 3501.9 * PS, 3500.0 * PS)
    assert shift == pytest.approx(3.4 * PS, abs=1e-6 * PS)
    swapped = measure.stage_shift(3501.9 * PS, 3500.0 * PS, 4461.5 * PS, 4456.2 * PS)
    assert swapped == pytest.approx(-3.4 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("figures", [(np.nan, 1e-9, 1e-9, 1e-9), (1e-9, 0.0, 1e-9, 1e-9),
                                     (1e-9, 1e-9, -1e-9, 1e-9)])
def test_stage_shift_of_garbled_periods_fails(figures):
    with pytest.raises(MeasureError, match="give no stage shift"):
        measure.stage_shift(*figures)


@pytest.mark.parametrize("periods", [(np.inf, 1e-9), (1e-9, 0.0)])
def test_stage_pair_of_garbled_periods_fails(periods):
    with pytest.raises(MeasureError, match="give no stage pair"):
        measure.stage_pair(*periods)


# ----------------------------------------------------------------------------
# A ring of ideal elements in ngspice
# ----------------------------------------------------------------------------

def ideal_ring(folder, stop, inverting=True):
    text = string.Template((CASES / "ideal.sp").read_text()).substitute(
        invert="-" if inverting else "+", stop=spice.spice_number(stop))
    run = spice.run_ngspice(folder, "ring", text)
    plot = spice.check_complete(rawfile.read(run.raw), stop, ["time", "v(i1)"], run.deck)
    return plot.vector("time").real, plot.vector("v(i1)").real


@pytest.mark.ngspice
def test_ideal_ring_period_and_counter(tmp_path):
    cycles = measure.reference_cycles(IDEAL_PERIOD, 1e9)
    time, value = ideal_ring(tmp_path, 10 * NS + cycles * NS)
    rises = measure.crossings(time, value, LEVEL, "rise")
    assert not np.any(np.isin(rises, time))
    assert measure.period(time, value, LEVEL) == pytest.approx(IDEAL_PERIOD, abs=0.01 * PS)

    found = measure.counter_frequency(time, value, LEVEL, 1e9, cycles, 10 * NS)
    assert found.counts >= measure.COUNTS
    assert abs(found.frequency - 1 / IDEAL_PERIOD) <= found.quantisation * found.frequency


@pytest.mark.ngspice
def test_ideal_ring_with_no_inversion_does_not_oscillate(tmp_path):
    time, value = ideal_ring(tmp_path, 40 * NS, inverting=False)
    with pytest.raises(MeasureError, match="the ring did not oscillate"):
        measure.period(time, value, LEVEL)


# ----------------------------------------------------------------------------
# Ring path, stage count and deck
# ----------------------------------------------------------------------------


def latch_with(table):
    cell = cells.load(LATCH, ROOT / "cells")
    cell.ring = table
    return cell


def test_latch_ring_path_is_d_to_q_while_open():
    path = ring.ring_path(cells.load(LATCH, ROOT / "cells"))
    assert path == ring.RingPath("D", "Q", {"GATE_N": 0}, False)


@pytest.mark.parametrize("table, message", [
    ({},                                                   "describes no ring path"),
    ({"path": "D -> Q", "conditions": {"GATE_N": 0}},      "is not 'PIN to PIN'"),
    ({"path": "Q to D", "conditions": {"GATE_N": 0}},      "does not run from an input to an output"),
    ({"path": "D to Q"},                                   "must hold 0 or 1 for each of GATE_N"),
    ({"path": "D to Q", "conditions": {"GATE_N": 2}},      "must hold 0 or 1 for each of GATE_N"),
    ({"path": "D to Q", "conditions": {"GATE_N": True}},   "must hold 0 or 1 for each of GATE_N"),
    ({"path": "GATE_N to Q", "conditions": {"D": 1}},      "needs one unate arc"),
])
def test_bad_ring_path_is_refused(table, message):
    with pytest.raises(RingError, match=message) as error:
        ring.ring_path(latch_with(table))
    one_line(error)


@pytest.mark.parametrize("stages, message", [(2, "is below 3"), (4, "is even"), (26, "is even")])
def test_bad_stage_count_is_refused(stages, message):
    path = ring.RingPath("D", "Q", {"GATE_N": 0}, False)
    with pytest.raises(RingError, match=message):
        ring.check_stages(stages, path)


@pytest.mark.parametrize("stages", [3, 25])
def test_odd_stage_counts_from_three_are_taken(stages):
    assert ring.check_stages(stages, ring.RingPath("D", "Q", {"GATE_N": 0}, False)) == stages


def test_inverting_path_is_refused():
    with pytest.raises(RingError, match="inverting path"):
        ring.check_stages(25, ring.RingPath("A", "Y", {}, True))


@pytest.mark.parametrize("ring_pair, direct, holds", [
    (104.99 * PS, 100.0 * PS, True), (105.01 * PS, 100.0 * PS, False),
    (94.99 * PS, 100.0 * PS, False), (11.99 * PS, 10.0 * PS, True), (12.01 * PS, 10.0 * PS, False),
    (8.01 * PS, 10.0 * PS, True), (7.99 * PS, 10.0 * PS, False),
])
def test_stage_pair_bound(ring_pair, direct, holds):
    assert ring.pair_holds(ring_pair, direct) is holds


@pytest.mark.parametrize("ring_pair, direct", [(np.nan, 1e-10), (1e-10, 0.0), (1e-10, np.inf)])
def test_stage_pairs_that_cannot_be_compared(ring_pair, direct):
    with pytest.raises(RingError, match="can't be compared"):
        ring.pair_holds(ring_pair, direct)


def chain_waveforms(cycles, rise_delay, fall_delay, period=1.0 * NS, edge=20 * PS,
                    follows=False):
    """A drive of `cycles` pulses and an end that falls rise_delay after
    each rising drive and rises fall_delay after each falling one, or
    that follows the drive the same way round."""
    stop = 1.0 * NS + (cycles + 1) * period
    time = np.concatenate(([0.0], np.arange(0.13 * PS, stop, 1.7 * PS), [stop]))
    rest = 0.0 if follows else 0.8
    drive_t, drive_v, end_t, end_v = [0.0], [0.0], [0.0], [rest]
    for cycle in range(cycles):
        rise = 1.0 * NS + cycle * period
        fall = rise + period / 2
        drive_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        drive_v += [0.0, 0.8, 0.8, 0.0]
        end_t += [rise + rise_delay - edge / 2, rise + rise_delay + edge / 2,
                  fall + fall_delay - edge / 2, fall + fall_delay + edge / 2]
        end_v += [rest, 0.8 - rest, 0.8 - rest, rest]
    drive_t.append(stop)
    drive_v.append(0.0)
    end_t.append(stop)
    end_v.append(rest)
    return time, np.interp(time, drive_t, drive_v), np.interp(time, end_t, end_v)


@pytest.mark.parametrize("rise_delay, fall_delay", [(0.31 * NS, 0.17 * NS),
                                                    (0.17 * NS, 0.31 * NS)])
def test_section_pair_is_rise_plus_fall_delay(rise_delay, fall_delay):
    time, drive, end = chain_waveforms(ring.CHAIN_CYCLES, rise_delay, fall_delay)
    assert ring.section_pair(time, drive, end, LEVEL) == pytest.approx(0.48 * NS, abs=1e-6 * PS)


def test_chain_with_a_cycle_too_few_fails():
    time, drive, end = chain_waveforms(ring.CHAIN_CYCLES - 1, 0.31 * NS, 0.17 * NS)
    with pytest.raises(RingError) as error:
        ring.section_pair(time, drive, end, LEVEL)
    assert one_line(error) == (f"the chain gave {ring.CHAIN_CYCLES - 2} of "
                               f"{ring.CHAIN_CYCLES - 1} measured cycles")


cell_waveforms = partial(chain_waveforms, period=1.2 * NS, edge=30 * PS, follows=True)


LEVELS = {"rise": (LEVEL, LEVEL), "fall": (LEVEL, LEVEL)}


@pytest.mark.parametrize("rise_delay, fall_delay", [(0.26 * NS, 0.19 * NS),
                                                    (0.19 * NS, 0.26 * NS)])
def test_cell_pair_is_its_own_rise_and_fall(rise_delay, fall_delay):
    time, source, output = cell_waveforms(ring.CHAIN_CYCLES, rise_delay, fall_delay)
    edges = ring.cell_pair(time, source, output, LEVELS)
    assert edges["rise"] == pytest.approx(rise_delay, abs=1e-3 * PS)
    assert edges["fall"] == pytest.approx(fall_delay, abs=1e-3 * PS)


def test_cell_pair_takes_each_edge_at_its_own_levels():
    time, source, output = cell_waveforms(ring.CHAIN_CYCLES, 0.26 * NS, 0.19 * NS,
                                          edge=100 * PS)
    levels = {"rise": (0.2, 0.6), "fall": (0.6, 0.2)}
    edges = ring.cell_pair(time, source, output, levels)
    assert edges["rise"] == pytest.approx(0.26 * NS + 50 * PS, abs=1e-3 * PS)
    assert edges["fall"] == pytest.approx(0.19 * NS + 50 * PS, abs=1e-3 * PS)


def test_cell_pair_with_a_cycle_too_few_fails():
    time, source, output = cell_waveforms(ring.CHAIN_CYCLES - 1, 0.26 * NS, 0.19 * NS)
    with pytest.raises(RingError) as error:
        ring.cell_pair(time, source, output, LEVELS)
    assert one_line(error) == (f"the cell in the chain gave {ring.CHAIN_CYCLES - 2} of "
                               f"{ring.CHAIN_CYCLES - 1} measured rise delays")


def test_cell_pair_of_an_output_stuck_after_its_first_edge_fails():
    time, source, output = cell_waveforms(ring.CHAIN_CYCLES, 0.26 * NS, 0.19 * NS)
    output = np.where(time > 1.3 * NS, 0.8, output)
    with pytest.raises(RingError, match="gave 0 of .* measured rise delays"):
        ring.cell_pair(time, source, output, LEVELS)


@pytest.mark.parametrize("garbled", ["input", "output"])
def test_cell_pair_of_a_garbled_waveform_fails(garbled):
    time, source, output = cell_waveforms(ring.CHAIN_CYCLES, 0.26 * NS, 0.19 * NS)
    {"input": source, "output": output}[garbled][400] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        ring.cell_pair(time, source, output, LEVELS)


def toggled_section(cycles, sections, period=2.0 * NS, edge=20 * PS):
    """A drive of `cycles` pulses and a last stage that toggles a section
    after each drive edge, the two sections taken in turn."""
    stop = 1.0 * NS + (cycles + 1) * period
    time = np.concatenate(([0.0], np.arange(0.13 * PS, stop, 1.7 * PS), [stop]))
    drive_t, drive_v, end_t, end_v = [0.0], [0.0], [0.0], [0.0]
    level = 0.0
    for index in range(2 * cycles):
        at = 1.0 * NS + index * period / 2
        drive_t += [at - edge / 2, at + edge / 2]
        drive_v += [drive_v[-1], 0.8 - drive_v[-1]]
        toggle = at + sections[index % 2]
        end_t += [toggle - edge / 2, toggle + edge / 2]
        end_v += [level, 0.8 - level]
        level = 0.8 - level
    drive_t.append(stop)
    drive_v.append(drive_v[-1])
    end_t.append(stop)
    end_v.append(end_v[-1])
    return time, np.interp(time, drive_t, drive_v), np.interp(time, end_t, end_v), period


@pytest.mark.parametrize("sections", [(0.93 * NS, 1.08 * NS), (1.08 * NS, 0.93 * NS)])
def test_toggle_section_pair_is_two_toggles(sections):
    time, drive, end, period = toggled_section(ring.CHAIN_CYCLES, sections)
    found = ring.toggle_section_pair(time, drive, end, LEVEL, period)
    assert found == pytest.approx(sum(sections), abs=1e-3 * PS)


@pytest.mark.parametrize("section, holds", [(0.74, True), (0.76, False), (0.26, True),
                                            (0.24, False)])
def test_toggle_section_window(section, holds):
    time, drive, end, period = toggled_section(ring.CHAIN_CYCLES, (section * 2.0 * NS,) * 2)
    if holds:
        assert ring.toggle_section_pair(time, drive, end, LEVEL, period) == pytest.approx(
            2 * section * period, abs=1e-3 * PS)
        return
    with pytest.raises(RingError) as error:
        ring.toggle_section_pair(time, drive, end, LEVEL, period)
    assert re.fullmatch(r"the opened toggle loop's section of \d+\.\d ps lies outside a "
                        r"quarter to three quarters of its 2000\.0 ps period", one_line(error))


def test_toggle_section_with_a_cycle_too_few_fails():
    time, drive, end, period = toggled_section(ring.CHAIN_CYCLES - 1, (0.93 * NS, 1.08 * NS))
    with pytest.raises(RingError) as error:
        ring.toggle_section_pair(time, drive, end, LEVEL, period)
    assert one_line(error) == (f"the opened toggle loop gave {2 * (ring.CHAIN_CYCLES - 2)} of "
                               f"{2 * (ring.CHAIN_CYCLES - 1)} measured toggles")


@pytest.mark.parametrize("garbled", ["drive", "end"])
def test_toggle_section_of_a_garbled_waveform_fails(garbled):
    time, drive, end, period = toggled_section(ring.CHAIN_CYCLES, (0.93 * NS, 1.08 * NS))
    {"drive": drive, "end": end}[garbled][500] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        ring.toggle_section_pair(time, drive, end, LEVEL, period)


def test_ring_that_stopped_is_no_period():
    time, value = square(1.0 * NS, [0.5 * NS, 1.5 * NS, 2.5 * NS], 3.2 * NS, 3.7 * PS)
    with pytest.raises(RingError) as error:
        ring.ring_periods(time, value, LEVEL, "with")
    assert one_line(error) == "the ring with the stage did not oscillate: 3 rising crossings, 4 needed"


@pytest.fixture(scope="module")
def latch_ring():
    table = corners.load(ROOT / "corners.toml")
    return ring.setup(LATCH, table.get("hot125"), 5), table.thresholds()


RAMPS = {"rise": 61 * PS, "fall": 43 * PS}


def test_ring_deck_holds_both_rings_and_the_open_latch(latch_ring):
    run, _ = latch_ring
    text = ring.ring_deck(replace(run, ramps=RAMPS), ring.plan(run), "ring.raw")
    stages = [line for line in text.splitlines() if line.startswith("X")]
    assert len(stages) == 2 * 5 + 3
    subckt = run.parts[LATCH]
    for name, output in (("Xwith_c ", "with_c"), ("Xwithout_copy ", "without_copy")):
        latch = next(line for line in stages if line.startswith(name))
        pins = dict(zip(subckt.ports, latch.split()[1:1 + len(subckt.ports)]))
        assert pins["Q"] == output and pins["GATE_N"] == "vgnd", name
        assert pins["D"] == latch.split()[0][1:].split("_")[0] + "_0", name
    assert next(line for line in stages if line.startswith("Xwith_1 ")).split()[1] == "with_c"
    assert next(line for line in stages if line.startswith("Xwithout_1 ")).split()[1] == "without_e"
    assert next(line for line in stages if line.startswith("Xwithout_0 ")).split()[1] == "without_4"
    assert next(line for line in stages
                if line.startswith("Xwithout_copy_load ")).split()[1] == "without_copy"
    assert "Awithout_adc [without_0] [without_ed] buffer_adc" in text
    assert "Awithout_dac [without_ed] [without_e] buffer_dac" in text
    assert "t_rise=6.1e-11 t_fall=4.3e-11" in text
    assert text.count(".ic ") == 2
    assert "reltol=1e-4" in text


def test_ring_without_the_ramps_is_refused(latch_ring):
    run, _ = latch_ring
    with pytest.raises(RingError) as error:
        ring.ring_deck(run, ring.plan(run), "ring.raw")
    assert one_line(error) == (f"{LATCH}: the ring without the cell needs the ramps of the "
                               f"cell's output edge from a first run")


# ----------------------------------------------------------------------------
# Buffer element
# ----------------------------------------------------------------------------

def trapezoids(count, rise, fall, period=1.0 * NS, stop=None):
    """Pulses of straight edges, rise and fall long from rail to rail."""
    stop = stop or (count + 1) * period
    time = grid(stop, step=0.7 * PS)
    corners_t, corners_v = [0.0], [0.0]
    for index in range(count):
        start = 0.5 * NS + index * period
        corners_t += [start, start + rise, start + period / 2, start + period / 2 + fall]
        corners_v += [0.0, 0.8, 0.8, 0.0]
    corners_t.append(stop)
    corners_v.append(0.0)
    return time, np.interp(time, corners_t, corners_v)


@pytest.mark.parametrize("rise, fall", [(50 * PS, 80 * PS), (80 * PS, 50 * PS)])
def test_edge_times_and_ramps_by_hand(rise, fall):
    thresholds = corners.load(ROOT / "corners.toml").thresholds()
    time, value = trapezoids(6, rise, fall)
    times = ring.edge_times(time, value, 0.8, thresholds)
    share_rise = thresholds.slew_upper_rise - thresholds.slew_lower_rise
    share_fall = thresholds.slew_upper_fall - thresholds.slew_lower_fall
    assert times["rise"] == pytest.approx(share_rise * rise, abs=1e-3 * PS)
    assert times["fall"] == pytest.approx(share_fall * fall, abs=1e-3 * PS)
    assert ring.full_ramp(times["rise"], thresholds, "rise") == pytest.approx(rise, abs=1e-3 * PS)
    assert ring.full_ramp(times["fall"], thresholds, "fall") == pytest.approx(fall, abs=1e-3 * PS)


def test_edge_times_by_hand_at_twenty_and_eighty_percent():
    thresholds = corners.load(ROOT / "corners.toml").thresholds()
    assert (thresholds.slew_lower_rise, thresholds.slew_upper_rise) == (0.2, 0.8)
    assert ring.full_ramp(30 * PS, thresholds, "rise") == pytest.approx(50 * PS)


def test_edge_times_with_too_few_edges_fail():
    thresholds = corners.load(ROOT / "corners.toml").thresholds()
    time, value = trapezoids(measure.DISCARDED_PERIODS + 1, 50 * PS, 80 * PS)
    with pytest.raises(RingError) as error:
        ring.edge_times(time, value, 0.8, thresholds)
    assert one_line(error) == "the cell's output in the ring gave 1 rise edges to time, 2 needed"


def test_edge_times_of_a_garbled_waveform_fail():
    thresholds = corners.load(ROOT / "corners.toml").thresholds()
    time, value = trapezoids(6, 50 * PS, 80 * PS)
    value[900] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        ring.edge_times(time, value, 0.8, thresholds)


def delayed(rise_delay, fall_delay, count=6):
    """Pulses at stage 0 and the element's copy of them, each edge late by
    its own delay."""
    time, source = trapezoids(count, 30 * PS, 30 * PS)
    corners_t, corners_v = [0.0], [0.0]
    for index in range(count):
        start = 0.5 * NS + index * NS
        corners_t += [start + rise_delay, start + rise_delay + 30 * PS,
                      start + NS / 2 + fall_delay, start + NS / 2 + fall_delay + 30 * PS]
        corners_v += [0.0, 0.8, 0.8, 0.0]
    corners_t.append(time[-1])
    corners_v.append(0.0)
    return time, source, np.interp(time, corners_t, corners_v)


@pytest.mark.parametrize("rise, fall", [(31 * PS, 24 * PS), (24 * PS, 31 * PS)])
def test_element_delays_by_edge(rise, fall):
    time, source, output = delayed(rise, fall)
    delays = ring.element_delays(time, source, output, 0.4)
    assert delays["rise"] == pytest.approx(rise, abs=1e-3 * PS)
    assert delays["fall"] == pytest.approx(fall, abs=1e-3 * PS)


def test_element_with_no_output_edge_fails():
    time, source, _ = delayed(31 * PS, 24 * PS)
    with pytest.raises(RingError) as error:
        ring.element_delays(time, source, np.zeros_like(source), 0.4)
    assert one_line(error) == "the buffer element gave no rise edge after stage 0"


@pytest.mark.parametrize("garbled", ["source", "output"])
def test_element_of_a_garbled_waveform_fails(garbled):
    time, source, output = delayed(31 * PS, 24 * PS)
    {"source": source, "output": output}[garbled][700] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        ring.element_delays(time, source, output, 0.4)


@pytest.mark.parametrize("digital, holds", [(4.99 * PS, True), (5.01 * PS, False)])
def test_element_limit(digital, holds):
    delays = {"rise": RAMPS["rise"] / 2 + digital, "fall": RAMPS["fall"] / 2 + 2 * PS}
    if holds:
        assert ring.element_holds(delays, RAMPS) == pytest.approx(digital)
        return
    with pytest.raises(RingError) as error:
        ring.element_holds(delays, RAMPS)
    assert one_line(error) == ("the buffer element's delay less half its ramp, 5.01 ps, is not "
                               "under 5 ps, so the ring without the cell is void")


@pytest.mark.parametrize("rise, fall", [(3.1 * PS, 2.2 * PS), (2.2 * PS, 3.1 * PS)])
def test_element_takes_the_worse_edge(rise, fall):
    delays = {"rise": RAMPS["rise"] / 2 + rise, "fall": RAMPS["fall"] / 2 + fall}
    assert ring.element_holds(delays, RAMPS) == pytest.approx(3.1 * PS)


def test_element_limit_of_a_garbled_delay_fails():
    with pytest.raises(RingError) as error:
        ring.element_holds({"rise": np.nan, "fall": 30 * PS}, RAMPS)
    assert one_line(error) == "the buffer element gave no finite delay to judge"


# ----------------------------------------------------------------------------
# A short ring of the latch against its direct transient
# ----------------------------------------------------------------------------

def short_ring(run, thresholds, folder):
    """The pair of a short ring by equation 1, with its element added back,
    and the chains it opens into. The rings run the sample decks' periods,
    two discarded and four measured."""
    run, _ = ring.measure_ramps(folder / "edges", run, thresholds)
    found, _, _, the_plan = ring.simulate_rings(folder / "rings", run, thresholds,
                                                periods=ring.SAMPLE_PERIODS)
    pair = measure.stage_pair(found["with"].period, found["without"].period)
    chains = ring.simulate_chains(folder / "chains", run, found, the_plan.tmax, thresholds)
    return found, pair + found["without"].added, chains


@pytest.mark.ngspice
def test_ring_pair_of_a_short_ring_matches_the_direct_transient(latch_ring, tmp_path):
    run, thresholds = latch_ring
    found, pair, chains = short_ring(run, thresholds, tmp_path)
    for name in ring.RINGS:
        assert chains.sections[name] == pytest.approx(found[name].period, rel=0.02), name
    assert chains.difference == pytest.approx(pair, rel=0.01)
    assert 0 < found["without"].element < 5 * PS
    assert 0.5 * NS < chains.own < 1.5 * NS
    assert chains.own == pytest.approx(chains.edges["rise"] + chains.edges["fall"])
    assert ring.pair_holds(pair, chains.own), (f"ring {pair / PS:.2f} ps, own pair "
                                               f"{chains.own / PS:.2f} ps")


# The clock gates' stage 0 drives a CLK pin heavier than an inv_1 input, and
# these short rings hold the cases where that interface term broke the bound.
def own_pair_cases():
    table = tomllib.loads((CASES / "own_pairs.toml").read_text())
    return [pytest.param(case["cell"], case["corner"], case["stages"],
                         id=f"{case['cell'].removeprefix('sky130_fd_sc_hd__')}-{case['corner']}")
            for case in table["case"]]


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, corner, stages", own_pair_cases())
def test_short_ring_against_the_cells_own_pair(cell, corner, stages, tmp_path):
    table = corners.load(ROOT / "corners.toml")
    run = ring.setup(cell, table.get(corner), stages, folder=tmp_path / "models")
    _, pair, chains = short_ring(run, table.thresholds(), tmp_path)
    figures = (f"ring {pair / PS:.2f} ps, own pair {chains.own / PS:.2f} ps, "
               f"chain difference {chains.difference / PS:.2f} ps")
    assert chains.difference == pytest.approx(pair, rel=0.01), figures
    assert ring.pair_holds(pair, chains.own), figures


# ----------------------------------------------------------------------------
# Toggle loop of a flip-flop
# ----------------------------------------------------------------------------

FLOP_PATH = ring.RingPath("CLK", "Q", {"RESET_B": 1}, False, "D")


def flop_with(**table):
    cell = cells.load(FLOP, ROOT / "cells")
    return replace(cell, ring={**cell.ring, **table})


def test_flop_ring_path_is_clock_to_output_toggling_on_d():
    assert ring.ring_path(cells.load(FLOP, ROOT / "cells")) == FLOP_PATH


@pytest.mark.parametrize("table, message", [
    ({"toggle": "Q"},                                 "ring toggle pin 'Q' is not another input"),
    ({"toggle": "CLK"},                               "ring toggle pin 'CLK' is not another input"),
    ({"conditions": {}},                              "must hold 0 or 1 for each of RESET_B"),
    ({"conditions": {"RESET_B": 1, "D": 0}},          "must hold 0 or 1 for each of RESET_B"),
])
def test_bad_toggle_description_is_refused(table, message):
    with pytest.raises(RingError, match=message) as error:
        ring.ring_path(flop_with(**table))
    one_line(error)


def test_toggle_path_without_a_rising_edge_arc_is_refused():
    cell = cells.load(FLOP, ROOT / "cells")
    cell = replace(cell, arcs=[replace(arc, type="falling_edge") for arc in cell.arcs])
    with pytest.raises(RingError) as error:
        ring.ring_path(cell)
    assert one_line(error) == f"{FLOP}: toggle path CLK to Q needs one rising_edge arc"


@pytest.mark.parametrize("stages", [4, 26])
def test_even_toggle_loop_is_refused(stages):
    with pytest.raises(RingError) as error:
        ring.check_stages(stages, FLOP_PATH)
    assert one_line(error) == (f"--stages {stages} is even, which leaves the edge-to-pulse "
                               f"stage low at rest, so the loop would run round its short side")


@pytest.mark.parametrize("stages", [3, 5, 25])
def test_odd_toggle_loops_are_taken(stages):
    assert ring.check_stages(stages, FLOP_PATH) == stages


@pytest.fixture(scope="module")
def flop_ring():
    table = corners.load(ROOT / "corners.toml")
    return ring.setup(FLOP, table.get("hot125"), 11), table.thresholds()


def pins_of(line, subckt):
    words = line.split()
    assert words[1 + len(subckt.ports)] == subckt.name, line
    return dict(zip(subckt.ports, words[1:1 + len(subckt.ports)]))


def test_toggle_deck_wires_the_flop_the_pulse_stage_and_the_reference(flop_ring):
    run, _ = flop_ring
    text = ring.ring_deck(run, ring.plan(run), "ring.raw")
    lines = text.splitlines()
    stages = {line.split()[0]: line for line in lines if line.startswith("X")}
    inverter, pulser, flop = run.parts[INV], run.parts[ring.PULSER], run.parts[FLOP]
    assert len(stages) == 2 * 11 + 2 + 2

    # flip-flop and its feedback
    assert pins_of(stages["Xwith_c"], flop) == {
        "CLK": "with_clk", "D": "with_t", "RESET_B": "vpwr", "Q": "with_c",
        "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    assert pins_of(stages["Xwith_feedback"], inverter)["A"] == "with_c"
    assert pins_of(stages["Xwith_feedback"], inverter)["Y"] == "with_t"

    # pulse stage and the loop
    for name in ring.RINGS:
        pulse = pins_of(stages[f"X{name}_pulse"], pulser)
        assert (pulse["A"], pulse["B"], pulse["Y"]) == (f"{name}_10", f"{name}_0", f"{name}_clk")
        assert pins_of(stages[f"X{name}_0"], inverter)["A"] == f"{name}_c"
        assert pins_of(stages[f"X{name}_10"], inverter)["A"] == f"{name}_9"

    # toggle element behind its bridges
    elements = [line.split() for line in lines if line.startswith("A")]
    assert elements == [
        ["Awithout_one", "without_one", "toggle_one"],
        ["Awithout_adc", "[without_clk]", "[without_dclk]", "toggle_adc"],
        ["Awithout_tff", "without_one", "without_dclk", "null", "null", "without_dq", "null",
         "toggle_tff"],
        ["Awithout_dac", "[without_dq]", "[without_c]", "toggle_dac"]]
    models = {line.split()[1]: dict(re.findall(r"(\w+)=([^\s)]+)", line))
              for line in lines if line.startswith(".model toggle_")}
    delays = [float(value) for values in models.values() for key, value in values.items()
              if key.endswith(("delay", "rise", "fall"))]
    assert sorted(models) == ["toggle_adc", "toggle_dac", "toggle_one", "toggle_tff"]
    assert delays == [1e-12] * 9
    assert float(models["toggle_adc"]["in_low"]) == float(models["toggle_adc"]["in_high"]) == 0.8
    assert float(models["toggle_dac"]["out_high"]) == run.corner.vdd == 1.6

    # start-up state
    initial = [dict(re.findall(r"v\((\w+)\)=(\S+)", line)) for line in lines
               if line.startswith(".ic ")]
    assert len(initial) == 2
    assert initial[0]["with_clk"] == "0" and initial[0]["with_c"] == "0"
    assert initial[0]["with_t"] == "1.6"
    assert initial[1]["without_clk"] == "0"


def toggled(time, clocks, delays, low, edge=4 * PS):
    """A clock that rises at each time in clocks and falls low after it,
    and an output that starts low and toggles after each rising clock by
    the delays in turn."""
    clock_t, clock_v, out_t, out_v = [0.0], [0.0], [0.0], [0.0]
    level = 0.0
    for index, rise in enumerate(clocks):
        clock_t += [rise - edge / 2, rise + edge / 2, rise + low - edge / 2, rise + low + edge / 2]
        clock_v += [0.0, 0.8, 0.8, 0.0]
        if delays:
            change = rise + delays[index % len(delays)]
            out_t += [change - edge / 2, change + edge / 2]
            out_v += [level, 0.8 - level]
            level = 0.8 - level
    clock_t.append(time[-1])
    clock_v.append(0.0)
    out_t.append(time[-1])
    out_v.append(level)
    clock, output = np.interp(time, clock_t, clock_v), np.interp(time, out_t, out_v)
    for value in (clock, output):
        assert not np.any(np.isin(measure.crossings(time, value, LEVEL, "rise"), time))
    return clock, output


def grid(stop, step=0.41 * PS):
    return np.concatenate(([0.0], np.arange(0.13 * PS, stop, step), [stop]))


def element_run(delays, count=12, spacing=0.6 * NS):
    clocks = [0.5 * NS + index * spacing for index in range(count)]
    time = grid(clocks[-1] + spacing)
    return (time,) + toggled(time, clocks, delays, low=spacing / 2)


@pytest.mark.parametrize("delay, holds", [(4.99 * PS, True), (5.01 * PS, False)])
def test_toggle_element_limit(delay, holds):
    time, clock, output = element_run([delay])
    delays = ring.toggle_delays(time, clock, output, LEVEL)
    assert delays.size == 12 - 2 * measure.DISCARDED_PERIODS
    if holds:
        assert ring.toggle_holds(delays) == pytest.approx(delay, abs=1e-6 * PS)
        return
    with pytest.raises(RingError) as error:
        ring.toggle_holds(delays)
    assert one_line(error) == ("the toggle element's delay of 5.01 ps is not under 5 ps, so "
                               "the ring without the flip-flop is void")


@pytest.mark.parametrize("rise, fall", [(3.1 * PS, 4.2 * PS), (4.2 * PS, 3.1 * PS)])
def test_toggle_element_takes_the_worse_edge(rise, fall):
    time, clock, output = element_run([rise, fall])
    assert ring.toggle_holds(ring.toggle_delays(time, clock, output, LEVEL)) == pytest.approx(
        4.2 * PS, abs=1e-6 * PS)


def test_toggle_element_with_no_output_edge_fails():
    time, clock, output = element_run([])
    with pytest.raises(RingError) as error:
        ring.toggle_delays(time, clock, output, LEVEL)
    assert one_line(error) == "the toggle element gave no output edge after a clock edge"


def test_toggle_element_of_a_garbled_waveform_fails():
    time, clock, output = element_run([3.1 * PS])
    output[200] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        ring.toggle_delays(time, clock, output, LEVEL)


@pytest.mark.parametrize("delays", [[3.1 * PS, np.nan], []])
def test_toggle_limit_of_a_garbled_delay_fails(delays):
    with pytest.raises(RingError) as error:
        ring.toggle_holds(np.array(delays))
    assert one_line(error) == "the toggle element gave no finite delay to judge"


def opened_run(rise, fall, count=2 * ring.CHAIN_CYCLES, spacing=1.0 * NS):
    clocks = [0.5 * NS + index * spacing for index in range(count)]
    time = grid(clocks[-1] + spacing, step=1.7 * PS)
    return (time,) + toggled(time, clocks, [rise, fall], low=0.7 * NS, edge=20 * PS)


@pytest.mark.parametrize("rise, fall", [(0.41 * NS, 0.57 * NS), (0.57 * NS, 0.41 * NS)])
def test_clock_to_output_gives_rise_and_fall(rise, fall):
    time, clock, output = opened_run(rise, fall)
    delays = ring.clock_to_output(time, clock, output, LEVEL)
    assert delays["rise"] == pytest.approx(rise, abs=1e-3 * PS)
    assert delays["fall"] == pytest.approx(fall, abs=1e-3 * PS)


def test_opened_loop_with_a_cycle_too_few_fails():
    time, clock, output = opened_run(0.41 * NS, 0.57 * NS, count=2 * ring.CHAIN_CYCLES - 2)
    with pytest.raises(RingError) as error:
        ring.clock_to_output(time, clock, output, LEVEL)
    cycles = ring.CHAIN_CYCLES - 1
    assert one_line(error) == (f"the opened toggle loop gave {cycles - 1} rising and "
                               f"{cycles - 1} falling outputs of {cycles} each")


@pytest.mark.parametrize("garbled", ["clock", "output"])
def test_opened_loop_of_a_garbled_waveform_fails(garbled):
    time, clock, output = opened_run(0.41 * NS, 0.57 * NS)
    {"clock": clock, "output": output}[garbled][300] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        ring.clock_to_output(time, clock, output, LEVEL)


# The loop's low clock pulse lasts as long as its inverters take, and at
# 5 stages it is too short for the flip-flop's master latch, so these runs
# take 11.
@pytest.fixture(scope="module")
def flop_loop(flop_ring, tmp_path_factory):
    run, thresholds = flop_ring
    folder = tmp_path_factory.mktemp("flop_loop")
    found, _, _, the_plan = ring.simulate_rings(folder / "rings", run, thresholds, periods=7)
    chains = ring.simulate_chains(folder / "chains", run, found, the_plan.tmax, thresholds)
    return found, chains


@pytest.mark.ngspice
@pytest.mark.xdist_group("flop_loop")
def test_toggle_loop_against_the_flop_alone(flop_loop):
    found, chains = flop_loop
    pair, delays = chains.own, chains.edges
    for name in ring.RINGS:
        assert found[name].rises >= measure.DISCARDED_PERIODS + 2, name
    assert 2 * PS < found["without"].element < 5 * PS
    assert 0.8 * NS < found["with"].period - found["without"].period < 2.5 * NS

    assert 0.3 * NS < delays["rise"] < 1.0 * NS
    assert 0.3 * NS < delays["fall"] < 1.0 * NS
    assert pair == pytest.approx(delays["rise"] + delays["fall"])

    ring_pair = found["with"].period - found["without"].period
    for name in ring.RINGS:
        assert chains.sections[name] == pytest.approx(found[name].period, rel=0.02), name
    assert chains.difference == pytest.approx(ring_pair, rel=0.01)


@pytest.mark.ngspice
@pytest.mark.xdist_group("flop_loop")
@pytest.mark.xfail(strict=True, reason="listed miss method:ring:sky130_fd_sc_hd__dfrtp_1, "
                   "the reference loop's 1 ps ramp into stage 0 and its unloaded pulse stage")
def test_toggle_ring_pair_matches_the_flop_alone(flop_loop):
    found, chains = flop_loop
    direct = chains.own
    pair = measure.stage_pair(found["with"].period, found["without"].period)
    assert ring.pair_holds(pair, direct), f"ring {pair / PS:.2f} ps, direct {direct / PS:.2f} ps"


# simulate_rings builds its deck with the element's default delay, so the
# slow element goes in through ring_deck.
@pytest.mark.ngspice
def test_slow_toggle_element_fails_the_run(flop_ring, tmp_path, monkeypatch):
    run, thresholds = flop_ring
    monkeypatch.setattr(ring, "ring_deck", partial(ring.ring_deck, delay=10 * PS))
    with pytest.raises(RingError) as error:
        ring.simulate_rings(tmp_path, run, thresholds, periods=5)
    assert re.fullmatch(r"the toggle element's delay of \d+\.\d\d ps is not under 5 ps, so "
                        r"the ring without the flip-flop is void", one_line(error))


# ----------------------------------------------------------------------------
# fanos ro refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("words, message", [
    (["--cell", INV],                        f"fanos: {INV} describes no ring path"),
    (["--cell", LATCH, "--stages", "4"],     "fanos: --stages 4 is even, and a ring of an even "
                                             "count of inverters does not oscillate"),
    (["--cell", LATCH, "--stages", "2"],     "fanos: --stages 2 is below 3"),
    (["--cell", "nokit_cell"],               "fanos: unknown cell 'nokit_cell': accepted "),
])
def test_fanos_ro_refuses_bad_input_with_one_line(tmp_path, capsys, words, message):
    status = cli.main(["ro"] + words + ["--build", str(tmp_path)])
    assert status == 1
    text = capsys.readouterr().err.strip()
    assert "\n" not in text and text.startswith(message)
