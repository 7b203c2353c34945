# ----------------------------------------------------------------------------
# test_constraints.py    constraint arcs, their stimulus and judging
# ----------------------------------------------------------------------------

import copy
import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from fanos import cells, constraints, corners, netlist, search, tables
from fanos.cells import CellError

ROOT  = Path(__file__).resolve().parents[1]
LATCH = "sky130_fd_sc_hd__dlxtn_1"
PS    = 1e-12
NS    = 1e-9


def latch_data():
    with open(ROOT / "cells" / f"{LATCH}.toml", "rb") as handle:
        return tomllib.load(handle)


def parsed(edit):
    data = copy.deepcopy(latch_data())
    edit(data)
    return cells.parse(data, ROOT / "cells" / f"{LATCH}.toml")


# ----------------------------------------------------------------------------
# Descriptions
# ----------------------------------------------------------------------------

def test_latch_names_a_criterion_for_each_constraint_arc():
    cell = cells.load(LATCH)
    found = {c.name: (c.type, c.criterion, c.timed_from, c.edges) for c in cell.constraints}
    assert found == {"D_setup": ("setup_rising", "push_out", "pin", ("rise", "fall")),
                     "D_hold":  ("hold_rising", "glitch", "related", ("rise", "fall"))}
    assert cell.constraint("D_setup").leads and not cell.constraint("D_hold").leads
    assert set(cells.CRITERIA) == set(search.CRITERIA)


@pytest.mark.parametrize("key, value, words", [
    ("criterion", "pushout",       "has criterion 'pushout', not one of push_out, glitch"),
    ("criterion", 3,               "has criterion 3"),
    ("type",      "setup",         "has type 'setup', not one of"),
    ("timed_from", "clock",        "has timed_from 'clock'"),
    ("related",   "CLK",           "joins unknown pins"),
    ("pin",       "GATE_N",        "joins unknown pins"),
])
def test_garbled_constraint_arc_fails_in_one_line(key, value, words):
    def edit(data):
        data["constraint"][0][key] = value
    with pytest.raises(CellError) as error:
        parsed(edit)
    assert words in str(error.value) and "\n" not in str(error.value)


@pytest.mark.parametrize("steps, words", [
    ([{"pin": "D", "to": 1, "edge": "rise", "moved": True}], "rise needs one moved step beside"),
    ([{"pin": "D", "to": 1, "edge": "rise", "moved": True},
      {"pin": "GATE_N", "to": 1}, {"pin": "GATE_N", "to": 0, "edge": "rise"}],
     "rise needs one moved step beside"),
    ([{"pin": "GATE_N", "to": 1, "edge": "rise", "moved": True},
      {"pin": "D", "to": 1, "edge": "rise"}], "moves GATE_N about D"),
    ([{"pin": "D", "to": 1, "edge": "fall", "moved": True},
      {"pin": "GATE_N", "to": 1, "edge": "fall"}], "fall step moves D the other way"),
    ([{"pin": "GATE_N", "to": 1}], "moves no step"),
    ([{"pin": "D", "to": 0}], "moves an unknown pin, to a level other than 0 or 1, or not at all"),
    ([{"pin": "D", "to": 1, "edge": "up", "moved": True}], "names an edge other than rise"),
    ([{"pin": "D", "to": 1, "when": 3}], "is not a pin, a level, an edge"),
])
def test_garbled_constraint_stimulus_fails(steps, words):
    def edit(data):
        data["constraint"][0]["steps"] = steps
    with pytest.raises(CellError, match=words):
        parsed(edit)


def test_constraint_arc_sharing_a_delay_arc_name_fails():
    def edit(data):
        data["constraint"][0]["name"] = "D_Q"
    with pytest.raises(CellError, match="share a name"):
        parsed(edit)


# ----------------------------------------------------------------------------
# Stimulus plan
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def hot125():
    table = corners.load(ROOT / "corners.toml")
    return table.get("hot125"), table.thresholds()


@pytest.mark.parametrize("name, rise, fall, sign", [
    ("D_setup", 120 * PS, -80 * PS, -1), ("D_setup", -80 * PS, 120 * PS, -1),
    ("D_hold", 120 * PS, -80 * PS, 1), ("D_hold", -80 * PS, 120 * PS, 1)])
def test_moved_edge_sits_an_offset_from_the_related_edge(hot125, name, rise, fall, sign):
    corner, thresholds = hot125
    cell = cells.load(LATCH)
    constraint = cell.constraint(name)
    trial = {"rise": rise, "fall": fall}
    layout = constraints.plan(cell, constraint, 0.01 * NS, 2.5 * NS, corner.vdd, thresholds,
                              [rise, fall, 300 * PS])
    points = constraints.pin_points(cell, constraint, layout, trial, 2.5 * NS, corner.vdd,
                                    thresholds)
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    for edge, level in (("rise", 0.5), ("fall", 0.5)):
        related = layout.moved[edge]
        window = constraints.windows(constraint, layout, trial)[edge]
        middle = related + sign * trial[edge]
        assert window.moved == pytest.approx(middle, abs=1e-18)
        assert window.start == pytest.approx(min(related, middle), abs=1e-18)
        assert np.interp(middle, times, values) == pytest.approx(level * corner.vdd, rel=1e-9)
        start, stop = layout.windows[edge]
        assert start < min(related, middle) and max(related, middle) < stop


def test_steps_that_time_no_edge_ramp_at_the_fastest_slew(hot125):
    corner, thresholds = hot125
    cell = cells.load(LATCH)
    constraint = cell.constraint("D_hold")
    layout = constraints.plan(cell, constraint, 5 * NS, 2.5 * NS, corner.vdd, thresholds,
                              [-100 * PS])
    points = layout.fixed["GATE_N"][1:]
    ramps = [later - earlier for (earlier, _), (later, _) in zip(points[::2], points[1::2])]
    slow = constraints.transient.ramp_time(5 * NS, thresholds)
    fast = constraints.transient.ramp_time(0.01 * NS, thresholds)
    timed = [bool(step.edge) for step in constraint.steps if step.pin == "GATE_N"]
    assert timed == [True, False, False, False, True]
    assert ramps == pytest.approx([slow if edge else fast for edge in timed], rel=1e-9)


def test_edges_of_one_pin_at_one_time_are_refused(hot125):
    corner, thresholds = hot125
    cell = cells.load(LATCH)
    constraint = cell.constraint("D_setup")
    layout = constraints.plan(cell, constraint, 0.01 * NS, 0.01 * NS, corner.vdd, thresholds,
                              [0.0])
    broken = constraints.Plan(layout.fixed, {"rise": layout.moved["rise"],
                                             "fall": layout.moved["rise"]},
                              layout.windows, layout.stop, layout.tmax, layout.load)
    with pytest.raises(constraints.ConstraintError, match="two edges of D at one time"):
        constraints.pin_points(cell, constraint, broken, {"rise": 0.0, "fall": 0.0}, 0.01 * NS,
                               corner.vdd, thresholds)


# ----------------------------------------------------------------------------
# Judging on made-up waveforms
# ----------------------------------------------------------------------------

def ramp(time, at, width, low, high):
    return np.clip(low + (high - low) * (time - at) / width, min(low, high), max(low, high))


@pytest.mark.parametrize("peak, holds", [(0.159, True), (0.161, False)])
def test_glitch_just_inside_and_past_a_tenth_of_vdd(hot125, peak, holds):
    corner, thresholds = hot125
    constraint = cells.load(LATCH).constraint("D_hold")
    time = np.linspace(0.0, 4 * NS, 4001)
    output = peak * np.exp(-((time - 2 * NS) / (0.1 * NS)) ** 2)
    window = constraints.Window("rise", 1 * NS, 1.2 * NS, 1 * NS, 3.5 * NS)
    assert constraints.judge_edge(constraint, window, time, output, 1.6, thresholds) is holds


@pytest.mark.parametrize("delay, holds", [(109.9 * PS, True), (110.1 * PS, False)])
def test_push_out_just_inside_and_past_ten_percent(hot125, delay, holds):
    corner, thresholds = hot125
    constraint = cells.load(LATCH).constraint("D_setup")
    time = np.linspace(0.0, 4 * NS, 400001)
    window = constraints.Window("rise", 1.5 * NS, 1 * NS, 1 * NS, 3.5 * NS)
    output = ramp(time, 1 * NS + delay - 5 * PS, 10 * PS, 0.0, 1.6)
    assert constraints.judge_edge(constraint, window, time, output, 1.6, thresholds,
                                  {"rise": 100 * PS}) is holds
    reference = constraints.judge_edge(constraint, window, time, output, 1.6, thresholds)
    assert reference == pytest.approx(delay, abs=0.01 * PS)


def test_output_between_the_rails_before_the_edges_fails(hot125):
    _, thresholds = hot125
    constraint = cells.load(LATCH).constraint("D_hold")
    time = np.linspace(0.0, 4 * NS, 401)
    window = constraints.Window("rise", 1 * NS, 1.2 * NS, 1 * NS, 3.5 * NS)
    with pytest.raises(constraints.ConstraintError, match="between the rails"):
        constraints.judge_edge(constraint, window, time, np.full_like(time, 0.8), 1.6,
                               thresholds)


# ----------------------------------------------------------------------------
# Committed whole-bracket values
# ----------------------------------------------------------------------------

def committed(tmp_path, data):
    corner = type("Corner", (), {"name": "hot125"})()
    path = constraints.committed_path(corner, cells.load(LATCH), tmp_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return corner


def table(value):
    return [[value] * 3 for _ in range(3)]


def test_committed_values_are_read(tmp_path):
    data = {name: {"rise": table(1e-10), "fall": table(2e-10)} for name in ("D_setup", "D_hold")}
    corner = committed(tmp_path, data)
    assert constraints.read_committed(corner, cells.load(LATCH), tmp_path) == data


@pytest.mark.parametrize("data, words", [
    ("{\"D_setup\": ", "Expecting value"),
    ({"D_setup": {"rise": table(1e-10)}}, "D_setup fall is not a 3 x 3 table"),
    ({"D_setup": {"rise": [[1e-10] * 3] * 2, "fall": table(1e-10)}}, "D_setup rise is not a 3 x 3"),
    ({"D_setup": {"rise": table(float("nan")), "fall": table(1e-10)}}, "D_setup rise is not"),
])
def test_garbled_committed_values_fail(tmp_path, data, words):
    corner = committed(tmp_path, data)
    with pytest.raises(constraints.ConstraintError) as error:
        constraints.read_committed(corner, cells.load(LATCH), tmp_path)
    assert words in str(error.value) and "\n" not in str(error.value)


def test_missing_committed_values_name_the_study(tmp_path):
    corner = type("Corner", (), {"name": "hot125"})()
    with pytest.raises(constraints.ConstraintError, match="run fanos lib --corner hot125 --prove"):
        constraints.read_committed(corner, cells.load(LATCH), tmp_path)


def latch_setting(corner, thresholds, name):
    cell = cells.load(LATCH)
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    _, lines = tables.cell_models(subckt, corner)
    return constraints.Setting(cell, cell.constraint(name), corner, thresholds, 0.01 * NS,
                               0.01 * NS, subckt, path, lines)


def test_stored_search_key_follows_the_deck(hot125, monkeypatch):
    corner, thresholds = hot125
    setting = latch_setting(corner, thresholds, "D_setup")
    first = constraints.deck_key(setting)
    assert constraints.deck_key(setting) == first
    assert constraints.deck_key(latch_setting(corner, thresholds, "D_hold")) != first
    monkeypatch.setattr(constraints.transient, "SETTLE", 0.6e-9)
    assert constraints.deck_key(setting) != first


# ----------------------------------------------------------------------------
# A second simulation at the boundary
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["D_setup", "D_hold"])
def test_boundary_passes_and_a_step_short_of_it_fails(hot125, tmp_path, name):
    # A search from 0 to 600 ps (setup) or -600 to 0 ps (hold) at the fast
    # corner of the index, then one deck of its own on both sides of each
    # boundary: 0.2 ps on the passing side passes and 0.2 ps short fails.
    corner, thresholds = hot125
    setting = latch_setting(corner, thresholds, name)
    centre = 300 * PS if name == "D_setup" else -300 * PS
    found = constraints.search_point(tmp_path / "search", setting, centre, 300 * PS, 0, 8,
                                     search.RESOLUTION, grid=False)
    reference = found["reference"]
    evaluate = constraints.Evaluator(tmp_path / "check", setting, reference)
    sides = {}
    for edge in ("rise", "fall"):
        value = found["bisection"][edge]
        sign = 1 if found["passing"][edge] == "high" else -1
        sides[edge] = (value + sign * 0.2 * PS, value - sign * 0.2 * PS)

    # Each edge on either side with the other edge on both, since the fall
    # edge's outcome once followed the rise edge's
    plan = [(0, 0), (1, 1), (0, 1), (1, 0)]
    verdicts = evaluate([{"rise": sides["rise"][r], "fall": sides["fall"][f]} for r, f in plan])
    assert verdicts["rise"] == [r == 0 for r, _ in plan], found["bisection"]
    assert verdicts["fall"] == [f == 0 for _, f in plan], found["bisection"]


# ----------------------------------------------------------------------------
# CI's search about the committed value
# ----------------------------------------------------------------------------

def made_up(boundaries):
    def evaluate(trials):
        return {edge: [trial[edge] >= boundary for trial in trials]
                for edge, boundary in boundaries.items()}
    return evaluate


def test_search_about_the_committed_value_closes_in_three_rounds():
    half_width, doublings, rounds, resolution = constraints.committed_search()
    assert (half_width, doublings, rounds) == (50 * PS, 0, 3)
    assert resolution == pytest.approx(100 * PS / 512, rel=1e-5)
    found = search.bisect(made_up({"rise": 217.3 * PS, "fall": 190.1 * PS}),
                          {"rise": 200 * PS, "fall": 230 * PS}, half_width, doublings, rounds,
                          resolution)
    assert found.rounds == 3
    for edge, boundary in (("rise", 217.3 * PS), ("fall", 190.1 * PS)):
        value = found.boundaries[edge].value
        assert boundary <= value <= boundary + resolution


@pytest.mark.parametrize("moved", [50.5 * PS, -50.5 * PS])
def test_committed_value_more_than_50_ps_off_fails(moved):
    half_width, doublings, rounds, resolution = constraints.committed_search()
    with pytest.raises(search.SearchError, match="no pass/fail edge"):
        search.bisect(made_up({"rise": 200 * PS + moved, "fall": 200 * PS}),
                      {"rise": 200 * PS, "fall": 200 * PS}, half_width, doublings, rounds,
                      resolution)


def test_fixed_edges_of_the_constrained_pin_start_from_the_moved_level(hot125):
    # dfrtp_1's hold moves D up after CLK and later brings it down with a
    # fixed step, which must ramp from the high level the moved edge left
    corner, thresholds = hot125
    cell = cells.load("sky130_fd_sc_hd__dfrtp_1")
    constraint = cell.constraint("D_hold")
    layout = constraints.plan(cell, constraint, 0.01 * NS, 0.01 * NS, corner.vdd, thresholds,
                              [50 * PS])
    points = constraints.pin_points(cell, constraint, layout, {"rise": 50 * PS, "fall": 50 * PS},
                                    0.01 * NS, corner.vdd, thresholds)
    assert all(value in (0.0, corner.vdd) for _, value in points)
    ramp = constraints.transient.ramp_time(0.01 * NS, thresholds)
    edges = [(b > a, t1 - t0) for (t0, a), (t1, b) in zip(points, points[1:]) if a != b]
    assert [rising for rising, _ in edges] == [True, False] * 3
    assert all(length == pytest.approx(ramp, rel=1e-6) for _, length in edges)


def test_stored_search_missing_or_garbled_fails(tmp_path, hot125):
    corner, _ = hot125
    cell = cells.load(LATCH)
    constraint = cell.constraint("D_hold")
    with pytest.raises(constraints.ConstraintError, match="1_2.json not found; run fanos lib"):
        constraints.stored_search(tmp_path, corner, cell, constraint, 1, 2)
    path = tmp_path / "constraints" / "hot125" / LATCH / "D_hold" / "1_2.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"bisection": ')
    with pytest.raises(constraints.ConstraintError) as error:
        constraints.stored_search(tmp_path, corner, cell, constraint, 1, 2)
    assert str(error.value).startswith(f"{path}: ") and "\n" not in str(error.value)
    path.write_text('{"bisection": {"rise": 1e-10}}')
    assert constraints.stored_search(tmp_path, corner, cell, constraint, 1, 2) == \
        {"bisection": {"rise": 1e-10}}


# ----------------------------------------------------------------------------
# History steps
# ----------------------------------------------------------------------------

def hold_steps(data):
    return next(entry for entry in data["constraint"] if entry["name"] == "D_hold")


@pytest.mark.parametrize("edit, words", [
    (lambda hold: hold["steps"].__delitem__(slice(0, 2)),
     "rise needs a history step of D just before"),
    (lambda hold: hold["steps"].__delitem__(slice(7, 9)),
     "fall needs a history step of D just before"),
    (lambda hold: hold["steps"][1].update(edge="rise"), "sets a history but is not an untimed"),
    (lambda hold: hold["steps"][1].update(history="yes"), "sets a history but is not an untimed"),
    (lambda hold: hold.update(steps=[{"pin": "GATE_N", "to": 1, "history": True}]
                              + hold["steps"][2:]), "sets a history but is not an untimed"),
])
def test_glitch_hold_without_a_history_step_fails(edit, words):
    def change(data):
        edit(hold_steps(data))
    with pytest.raises(CellError) as error:
        parsed(change)
    assert words in str(error.value) and "\n" not in str(error.value)


def test_history_step_on_a_setup_or_before_a_state_step_fails():
    def on_setup(data):
        data["constraint"][0]["steps"][:0] = [{"pin": "D", "to": 1, "history": True},
                                              {"pin": "D", "to": 0}]

    def before_a_state_step(data):
        hold_steps(data)["steps"][2:2] = [{"pin": "GATE_N", "to": 1},
                                          {"pin": "GATE_N", "to": 0}]
    for edit in (on_setup, before_a_state_step):
        with pytest.raises(CellError, match="only stands just before a related edge of a hold"):
            parsed(edit)


def history_ramps(cell, constraint, layout, trial, pin_slew, corner, thresholds):
    """Begin and end of every ramp of the constrained pin."""
    points = constraints.pin_points(cell, constraint, layout, trial, pin_slew, corner.vdd,
                                    thresholds)
    return [(t0, t1) for (t0, a), (t1, b) in zip(points, points[1:]) if a != b]


@pytest.mark.parametrize("related, pin, offset, binding", [
    (5.0,  0.01, -60 * PS, "ramp"),
    (0.01, 0.01, -60 * PS, "settle"),
    (0.01, 5.0,  -60 * PS, "moved"),
])
def test_history_step_ends_before_the_related_ramp_and_the_output_settles(
        hot125, related, pin, offset, binding):
    corner, thresholds = hot125
    cell = cells.load(LATCH)
    constraint = cell.constraint("D_hold")
    trial = {"rise": offset, "fall": offset}
    layout = constraints.plan(cell, constraint, related * NS, pin * NS, corner.vdd, thresholds,
                              [offset])
    related_ramp = constraints.transient.ramp_time(related * NS, thresholds)
    pin_ramp = constraints.transient.ramp_time(pin * NS, thresholds)
    fast = constraints.transient.ramp_time(0.01 * NS, thresholds)
    rc = cell.drive_kohm * 1e3 * layout.load
    settle = cell.delay_ns * NS + 0.5 * fast + 0.7 * rc + 3 * (50 * PS + 2.5 * rc)
    ramps = history_ramps(cell, constraint, layout, trial, pin * NS, corner, thresholds)
    assert len(ramps) == 6
    for edge, (begin, end) in (("rise", ramps[1]), ("fall", ramps[4])):
        middle = layout.moved[edge]
        moved_begin = middle + offset - 0.5 * pin_ramp
        gaps = {"ramp":   middle - 0.5 * related_ramp - end,
                "settle": min(middle, middle + offset) - end - settle,
                "moved":  moved_begin - end}
        assert end - begin == pytest.approx(fast, rel=1e-9)
        assert gaps["ramp"] >= fast * (1 - 1e-9) and gaps["moved"] >= fast * (1 - 1e-9)
        assert gaps["settle"] >= -1e-18
        limit = 0.0 if binding == "settle" else fast
        assert gaps[binding] == pytest.approx(limit, abs=1e-15)


def test_history_given_in_seconds_is_kept_and_a_crossing_ramp_is_refused(hot125):
    corner, thresholds = hot125
    cell = cells.load(LATCH)
    constraint = cell.constraint("D_hold")
    trial = {"rise": -60 * PS, "fall": -60 * PS}
    layout = constraints.plan(cell, constraint, 5 * NS, 0.01 * NS, corner.vdd, thresholds,
                              [-60 * PS], history=4.5 * NS)
    ramps = history_ramps(cell, constraint, layout, trial, 0.01 * NS, corner, thresholds)
    for edge, (begin, end) in (("rise", ramps[1]), ("fall", ramps[4])):
        assert layout.moved[edge] - 0.5 * (begin + end) == pytest.approx(4.5 * NS, abs=1e-18)

    # The history ramp laid across the moved edge's ramp
    crossing = constraints.plan(cell, constraint, 5 * NS, 0.01 * NS, corner.vdd, thresholds,
                                [-60 * PS], history=60 * PS)
    with pytest.raises(constraints.ConstraintError, match="two edges of D at one time"):
        constraints.pin_points(cell, constraint, crossing, trial, 0.01 * NS, corner.vdd,
                               thresholds)
