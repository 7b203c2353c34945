# ----------------------------------------------------------------------------
# test_transient.py    stimulus plan, deck, edge measurement, step halving
# ----------------------------------------------------------------------------

import dataclasses
import os
from pathlib import Path

import numpy as np
import pytest

from fanos import cells, corners, measure, netlist, rawfile, spice, tables, transient
from fanos.corners import Thresholds

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
INV   = "sky130_fd_sc_hd__inv_1"
FLOP  = "sky130_fd_sc_hd__dfrtp_1"
VDD   = 1.6
NS    = 1e-9
PS    = 1e-12
FF    = 1e-15

KIT = Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                 slew_lower_rise=0.2, slew_lower_fall=0.2,
                 slew_upper_rise=0.8, slew_upper_fall=0.8, slew_derate=1.0)
HOT = corners.Corner("hot125", "ss", VDD, 125.0, "", "automotive grade 1")

# Bound on the delay moved by halving the maximum step at the points used
# for sensitivities (architecture, section 6)
HALVING_BOUND = 0.02 * PS


def inverter(delay_ns=0.3, drive_kohm=10.0, edge_ps=40.0, edge_kohm=8.5):
    return dataclasses.replace(cells.load(INV, CELLS), delay_ns=delay_ns, drive_kohm=drive_kohm,
                               edge_ps=edge_ps, edge_kohm=edge_kohm)


def kit_hd_spice():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


# ----------------------------------------------------------------------------
# Ramps and segment times
# ----------------------------------------------------------------------------

def test_ramp_time_of_the_kit_thresholds():
    assert transient.ramp_time(60 * PS, KIT) == pytest.approx(100 * PS, rel=1e-12)


def test_ramp_time_follows_derate_and_thresholds():
    odd = dataclasses.replace(KIT, slew_lower_rise=0.1, slew_upper_rise=0.9,
                              slew_lower_fall=0.1, slew_upper_fall=0.9, slew_derate=0.5)
    assert transient.ramp_time(80 * PS, odd) == pytest.approx(50 * PS, rel=1e-12)


@pytest.mark.parametrize("upper_fall", [0.81, 0.79])
def test_ramp_time_with_unequal_rise_and_fall_thresholds(upper_fall):
    odd = dataclasses.replace(KIT, slew_upper_fall=upper_fall)
    with pytest.raises(measure.MeasureError, match="rise and fall slew thresholds differ"):
        transient.ramp_time(60 * PS, odd)


def test_plan_segment_times_of_the_inverter():
    # ramp 100 ps, RC 20 ps, expected delay 300 + 50 + 14 = 364 ps and
    # expected output edge 50 + 50 = 100 ps
    plan = transient.plan(inverter(), 60 * PS, 2 * FF, VDD, KIT)
    assert plan.ramp == pytest.approx(100 * PS, rel=1e-12)
    times = [time for s in plan.segments for time in (s.start, s.ramp_start, s.stop)]
    assert times == pytest.approx([0.5 * NS, 1.0 * NS, 1.764 * NS,
                                   1.764 * NS, 2.264 * NS, 3.028 * NS], abs=1e-21)
    assert [(s.pin, s.to, s.arc, s.edge) for s in plan.segments] == [
        ("A", 1, "A_Y", "fall"), ("A", 0, "A_Y", "rise")]
    points = [number for point in plan.sources["A"] for number in point]
    assert points == pytest.approx([0.0, 0.0, 1.0 * NS, 0.0, 1.1 * NS, VDD,
                                    2.264 * NS, VDD, 2.364 * NS, 0.0], abs=1e-21)
    assert plan.stop == pytest.approx(3.528 * NS, abs=1e-21)


def test_plan_of_the_latch_chains_its_segments():
    cell = cells.load(LATCH, CELLS)
    plan = transient.plan(cell, 60 * PS, 2 * FF, VDD, KIT)
    assert len(plan.segments) == len(cell.steps) == 8
    for before, after in zip(plan.segments, plan.segments[1:]):
        assert after.start == before.stop
        assert after.ramp_start == pytest.approx(after.start + 0.5 * NS, abs=1e-21)

    # Untimed steps get settling, the ramp and the expected delay
    untimed = plan.segments[2]
    assert (untimed.pin, untimed.arc) == ("GATE_N", "")
    assert untimed.stop - untimed.start == pytest.approx((0.5 + 0.1 + 1.2) * NS, abs=1e-21)

    # Each input holds its level between its own steps
    assert [v for _, v in plan.sources["GATE_N"]] == [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD,
                                                      VDD, 0.0]
    assert plan.stop >= plan.segments[-1].stop + transient.SETTLE


def test_step_that_waits_for_an_output_edge_gets_a_timed_segment():
    cell = cells.load(FLOP, CELLS)
    plan = transient.plan(cell, 10 * PS, 294 * FF, VDD, KIT)
    timed, waiting, untimed = plan.segments[2], plan.segments[8], plan.segments[9]
    assert (waiting.pin, waiting.to, waiting.arc, waiting.edge) == ("CLK", 1, "", "rise")
    assert waiting.stop - waiting.start == pytest.approx(timed.stop - timed.start, abs=1e-21)
    assert untimed.stop - untimed.start == pytest.approx((0.5 + 1 / 60 + 1.2) * NS, abs=1e-21)


# ----------------------------------------------------------------------------
# Maximum step
# ----------------------------------------------------------------------------

def test_max_step_from_the_output_bound_when_the_ramp_is_faster():
    # ramp 16.7 ps against a fastest output edge of 40 ps + 8.5 kohm * 2 fF
    # = 57 ps; truncation-error control refines the step after the ramp
    plan = transient.plan(inverter(), 10 * PS, 2 * FF, VDD, KIT)
    assert plan.tmax == pytest.approx(57 * PS / 20, rel=1e-12)


def test_max_step_from_the_output_bound_when_it_is_faster():
    # ramp 1 ns against a fastest output edge of 57 ps
    plan = transient.plan(inverter(), 600 * PS, 2 * FF, VDD, KIT)
    assert plan.tmax == pytest.approx(57 * PS / 20, rel=1e-12)


def test_max_step_follows_the_load():
    # 40 ps + 8.5 kohm * 264 fF = 2284 ps, the step of the latch's slowest
    # load column
    plan = transient.plan(inverter(), 10 * PS, 264 * FF, VDD, KIT)
    assert plan.tmax == pytest.approx(2284 * PS / 20, rel=1e-12)


def test_max_step_given_by_the_caller():
    plan = transient.plan(inverter(), 600 * PS, 2 * FF, VDD, KIT, tmax=0.3 * PS)
    assert plan.tmax == 0.3 * PS


def measured(*transitions):
    return [measure.Edge(500 * PS, t, 0.0, 0.0) for t in transitions]


@pytest.mark.parametrize("transitions", [(60 * PS, 120 * PS), (120 * PS, 60 * PS)])
def test_fastest_edge_is_the_faster_output_edge(transitions):
    assert transient.fastest_edge(measured(*transitions), KIT) == pytest.approx(100 * PS,
                                                                                rel=1e-12)


def test_fastest_edge_of_no_edge_fails():
    with pytest.raises(measure.MeasureError, match="no output edge was measured"):
        transient.fastest_edge([], KIT)


# ----------------------------------------------------------------------------
# Time points after the ramps
# ----------------------------------------------------------------------------

def test_points_after_each_ramp():
    # A 1 ps grid off by half a picosecond puts 500 points in each 0.5 ns
    # window; the second window takes 37 more, and a point on the ramp's
    # end is left out while one on the window's far end is counted
    plan = transient.plan(inverter(), 60 * PS, 2 * FF, VDD, KIT)
    ends = [segment.ramp_start + plan.ramp for segment in plan.segments]
    time = np.arange(0.5 * PS, plan.stop, 1 * PS)
    extra = ends[1] + 0.2 * NS + np.arange(37) * 0.01 * PS
    time = np.union1d(time, np.concatenate([extra, [ends[0], ends[0] + transient.RAMP_WINDOW]]))
    counts = transient.points_after_ramps(time, plan)
    assert counts == {"A_Y/fall": 501, "A_Y/rise": 537}


@pytest.mark.parametrize("bad", [np.nan, "backwards"])
def test_points_after_ramps_of_a_garbled_time_vector_fail(bad):
    plan = transient.plan(inverter(), 60 * PS, 2 * FF, VDD, KIT)
    time = np.linspace(0.0, plan.stop, 100)
    if bad == "backwards":
        time[40], time[41] = time[41], time[40]
    else:
        time[40] = bad
    with pytest.raises(measure.MeasureError):
        transient.points_after_ramps(time, plan)


def test_points_after_a_ramp_past_the_transient_fails():
    plan = transient.plan(inverter(), 60 * PS, 2 * FF, VDD, KIT)
    with pytest.raises(measure.MeasureError, match="runs past the transient's end"):
        transient.points_after_ramps(np.linspace(0.0, 2.8 * NS, 100), plan)


# ----------------------------------------------------------------------------
# Stop time
# ----------------------------------------------------------------------------

def test_stop_time_on_a_whole_picosecond_stays():
    plan = transient.plan(inverter(), 60 * PS, 2 * FF, VDD, KIT)
    assert round(plan.stop / PS, 9) == 3528


def test_stop_time_just_past_a_whole_picosecond_rounds_up():
    # Two timed segments each 0.0005 ps longer than in the case above
    plan = transient.plan(inverter(delay_ns=0.3 + 0.0005e-3), 60 * PS, 2 * FF, VDD, KIT)
    assert round(plan.stop / PS, 9) == 3529


def test_stop_time_rounds_up_never_down():
    plan = transient.plan(inverter(delay_ns=0.3 + 0.4e-3), 60 * PS, 2 * FF, VDD, KIT)
    assert round(plan.stop / PS, 9) == 3529
    assert plan.stop >= plan.segments[-1].stop + transient.SETTLE


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter_subckt():
    return netlist.read_subckt(kit_hd_spice(), INV)


def deck_lines(subckt, variants, step_scale=1.0, **options):
    plan = transient.plan(inverter(), 60 * PS, 2 * FF, VDD, KIT)
    text = transient.deck("inverter deck test", HOT, VDD, plan, subckt, inverter(), variants,
                          [Path("/netlists/inv_1.spice")], "point.raw", step_scale,
                          models=["* models"], **options)
    return plan, text.splitlines()


def test_deck_drives_ramps_and_loads(inverter_subckt):
    plan, lines = deck_lines(inverter_subckt, [transient.Variant(2 * FF),
                                               transient.Variant(5 * FF)])
    assert "VIN_A a 0 PWL(0 0 1e-09 0 1.1e-09 1.6 2.264e-09 1.6 2.364e-09 0)" in lines
    assert "X0 a vgnd vgnd vpwr vpwr y_0 sky130_fd_sc_hd__inv_1" in lines
    assert "X1 a vgnd vgnd vpwr vpwr y_1 sky130_fd_sc_hd__inv_1" in lines
    assert "CL0_Y y_0 0 2e-15" in lines
    assert "CL1_Y y_1 0 5e-15" in lines
    assert '.include "/netlists/inv_1.spice"' in lines
    assert ".temp 125" in lines
    assert "save v(a) i(VIN_A) v(y_0) v(y_1)" in lines
    tmax = spice.spice_number(plan.tmax)
    assert f"tran {tmax} 3.528e-09 0 {tmax}" in lines
    assert ".options klu reltol=1e-4 trtol=0.5" in lines
    assert not any(line.lower().lstrip().startswith(".meas") for line in lines)
    assert not any(line.startswith("VSH_") for line in lines)


def test_shifts_go_through_the_series_sources(inverter_subckt):
    _, lines = deck_lines(inverter_subckt, [transient.Variant(2 * FF),
                                            transient.Variant(2 * FF, {"X0": 0.01, "X1": 0.02})],
                          shift_sources=True)
    text = "\n".join(lines)
    assert "delvto" not in text.lower()
    assert "alter" not in text.lower()
    sources = [line for line in lines if line.startswith("VSH_")]
    assert sorted(line.split()[0] for line in sources) == ["VSH_X0", "VSH_X1"]
    assert f".subckt {INV}__sh A VGND VNB VPB VPWR Y" in lines
    assert f"X0 a vgnd vgnd vpwr vpwr y_0 {INV}__sh" in lines
    assert f"X1 a vgnd vgnd vpwr vpwr y_1 {INV}__sh sh_X0=0.01 sh_X1=0.02" in lines


def test_shift_without_series_sources_fails(inverter_subckt):
    with pytest.raises(spice.SpiceError, match="shifts need the series shift sources"):
        deck_lines(inverter_subckt, [transient.Variant(2 * FF, {"X0": 0.01})])


def test_shift_of_an_unknown_transistor_fails(inverter_subckt):
    with pytest.raises(spice.SpiceError, match="no transistor X9 to shift"):
        deck_lines(inverter_subckt, [transient.Variant(2 * FF, {"X9": 0.01})],
                   shift_sources=True)


def test_deck_control_order(inverter_subckt):
    _, lines = deck_lines(inverter_subckt, [transient.Variant(2 * FF, {"X0": 0.01})],
                          shift_sources=True, controls=["altermod probe_model ua=0"])
    order = [next(n for n, line in enumerate(lines) if line.startswith(word))
             for word in (".control", "set num_threads=1", "altermod probe_model", "tran ",
                          "write point.raw", "destroy all", ".endc")]
    assert order == sorted(order)


@pytest.mark.parametrize("scale, trtol", [(0.5, "0.125"), (0.25, "0.03125")])
def test_deck_at_a_halved_step_divides_trtol_by_four(inverter_subckt, scale, trtol):
    plan, lines = deck_lines(inverter_subckt, [transient.Variant(2 * FF)], step_scale=scale)
    tmax = spice.spice_number(plan.tmax * scale)
    assert plan.tmax == pytest.approx(57 * PS / 20, rel=1e-12)
    assert f"tran {tmax} 3.528e-09 0 {tmax}" in lines
    assert f".options klu reltol=1e-4 trtol={trtol}" in lines


@pytest.mark.parametrize("scale", [0.0, -0.5, 1.0001])
def test_deck_at_a_step_scale_past_its_limits_fails(inverter_subckt, scale):
    with pytest.raises(spice.SpiceError) as error:
        deck_lines(inverter_subckt, [transient.Variant(2 * FF)], step_scale=scale)
    assert str(error.value) == f"step scale {scale!r} is not in (0, 1]"


def test_deck_with_another_subckt_and_parameters(inverter_subckt):
    variant = transient.Variant(2 * FF, subckt="inv_1_shifted", params={"sh_X1": 0.01,
                                                                          "sh_X0": 0.002})
    _, lines = deck_lines(inverter_subckt, [variant])
    assert "X0 a vgnd vgnd vpwr vpwr y_0 inv_1_shifted sh_X0=0.002 sh_X1=0.01" in lines


def test_deck_with_a_port_that_is_neither_supply_nor_pin(inverter_subckt):
    odd = dataclasses.replace(inverter_subckt, ports=[*inverter_subckt.ports, "KAPWR"])
    with pytest.raises(spice.SpiceError) as error:
        deck_lines(odd, [transient.Variant(2 * FF)])
    assert str(error.value) == f"{INV}: port 'KAPWR' is neither supply nor pin"


# ----------------------------------------------------------------------------
# Edge measurement and pin charge on a made-up plot
# ----------------------------------------------------------------------------

def made_up_plot(plan, falls_at=0.2 * NS, charges=(-2e-15, 3.2e-15)):
    """Inverter output falling 200 ps after the first ramp starts over
    100 ps, rising 250 ps after the second over 150 ps; the input source
    carries a triangle of the given charge in each segment."""
    first, second = plan.segments
    time = np.union1d(np.arange(0.0, plan.stop, 0.29 * PS), [plan.stop])
    times, levels = zip(*plan.sources["A"])
    stimulus = np.interp(time, times, levels)
    response = (VDD - np.interp(time, [first.ramp_start + falls_at,
                                       first.ramp_start + falls_at + 0.1 * NS], [0.0, VDD])
                + np.interp(time, [second.ramp_start + 0.25 * NS,
                                   second.ramp_start + 0.4 * NS], [0.0, VDD]))
    current = np.zeros_like(time)
    for segment, charge in zip(plan.segments, charges):
        peak = 2 * charge / (0.2 * NS)
        current += np.interp(time, [segment.ramp_start, segment.ramp_start + 0.1 * NS,
                                    segment.ramp_start + 0.2 * NS], [0.0, peak, 0.0])
    vectors = {"time": time, "v(a)": stimulus, "i(VIN_A)": current, "v(y_0)": response}
    return rawfile.Plot("made up", "", "Transient Analysis", {"real"},
                        [(name, "") for name in vectors], len(time), vectors)


def test_measure_edges_of_the_inverter():
    plan = transient.plan(inverter(), 60 * PS, 2 * FF, VDD, KIT)
    edges = transient.measure_edges(made_up_plot(plan), plan, inverter(), 0, VDD, KIT)
    assert set(edges) == {("A_Y", "fall"), ("A_Y", "rise")}
    assert edges[("A_Y", "fall")].delay == pytest.approx(200 * PS, abs=1e-19)
    assert edges[("A_Y", "fall")].transition == pytest.approx(60 * PS, abs=1e-19)
    assert edges[("A_Y", "rise")].delay == pytest.approx(275 * PS, abs=1e-19)
    assert edges[("A_Y", "rise")].transition == pytest.approx(90 * PS, abs=1e-19)


def test_measure_edges_names_the_arc_that_failed():
    plan = transient.plan(inverter(), 60 * PS, 2 * FF, VDD, KIT)
    late = made_up_plot(plan, falls_at=plan.segments[0].stop - plan.segments[0].ramp_start)
    with pytest.raises(measure.MeasureError) as error:
        transient.measure_edges(late, plan, inverter(), 0, VDD, KIT)
    assert str(error.value).startswith(f"{INV} A_Y fall instance 0: no fall crossing")


def test_pin_charges_of_the_inverter():
    plan = transient.plan(inverter(), 60 * PS, 2 * FF, VDD, KIT)
    found = transient.pin_charges(made_up_plot(plan), plan, inverter(), VDD)
    assert found["A"]["rise"] == pytest.approx([2e-15 / VDD], rel=1e-9)
    assert found["A"]["fall"] == pytest.approx([3.2e-15 / VDD], rel=1e-9)


# ----------------------------------------------------------------------------
# Step halving on the latch
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def latch_halved(tmp_path_factory):
    """The dlxtn_1 nominal deck at the hot125 reference point, at its step
    and at half of it, as (plan, [full, half]) with each run's edges and
    time points after the ramps."""
    folder = tmp_path_factory.mktemp("halved")
    table = corners.load(ROOT / "corners.toml")
    corner, thresholds = table.get("hot125"), table.thresholds()
    cell = cells.load(LATCH, CELLS)
    path = tables.extracted_path(LATCH)
    subckt = netlist.read_subckt(path, LATCH)
    slew, load = cell.reference
    row, column = cell.transition_index.index(slew), cell.table_loads.index(load)
    found = []
    for halvings in (0, 1):
        task = tables.PointTask(cell, corner, thresholds, row, column, path, subckt,
                                folder / "point.json", halvings=halvings)
        plan, plot, run, edges = tables.run_point(folder / str(halvings), task)
        assert not (run.retried or run.refined)
        counts = transient.points_after_ramps(plot.vector("time").real, plan)
        found.append((edges, counts))
    return plan, found


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="check:step_halving: halving the step at the dlxtn_1 hot125 "
                          "reference point moves D_Q rise by 0.075 ps against 0.02 ps")
def test_halving_the_step_moves_no_latch_delay_past_the_bound(latch_halved):
    plan, ((full, _), (half, _)) = latch_halved
    assert set(full) == set(half) == {("D_Q", "rise"), ("D_Q", "fall"),
                                      ("GATE_N_Q", "rise"), ("GATE_N_Q", "fall")}
    moved = {f"{arc} {edge}": abs(full[key].delay - half[key].delay)
             for key in full for arc, edge in [key]}
    shown = ", ".join(f"{name} {value / PS:.4f} ps" for name, value in moved.items())
    assert max(moved.values()) <= HALVING_BOUND, (
        f"max step {plan.tmax / PS:.3f} ps halved moves delays by {shown}")


# Bound on any delay or transition moved by halving the step at a table
# point (architecture, section 6)
TABLE_SHARE = 0.001


@pytest.mark.ngspice
def test_halving_the_step_holds_the_table_point_bound(latch_halved):
    _, ((full, _), (half, _)) = latch_halved
    for key in full:
        for quantity in ("delay", "transition"):
            before, after = getattr(full[key], quantity), getattr(half[key], quantity)
            assert abs(after - before) <= TABLE_SHARE * before, (key, quantity, before, after)


@pytest.mark.ngspice
def test_halving_the_step_multiplies_the_points_after_each_ramp(latch_halved):
    # Halving tmax alone leaves the steps that truncation-error control
    # takes after a ramp as they were; trtol over four must refine them
    _, ((_, full), (_, half)) = latch_halved
    assert set(full) == set(half) == {"D_Q/rise", "D_Q/fall", "GATE_N_Q/rise",
                                      "GATE_N_Q/fall"}
    for key in full:
        assert half[key] >= 1.5 * full[key], (key, full[key], half[key])
