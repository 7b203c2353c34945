# ----------------------------------------------------------------------------
# test_search.py    criteria, bisection and grid on known boundaries
# ----------------------------------------------------------------------------

import string
from pathlib import Path

import numpy as np
import pytest
from scipy.special import expit

from fanos import measure, search, spice
from fanos.corners import Thresholds
from fanos.search import CriterionError, SearchError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "search"
VDD   = 1.6
NS    = 1e-9
PS    = 1e-12

KIT = Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                 slew_lower_rise=0.2, slew_lower_fall=0.2,
                 slew_upper_rise=0.8, slew_upper_fall=0.8, slew_derate=1.0)


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


class Evaluator:
    """Pass or fail from a known boundary per edge, passing on its side,
    recording the size of each batch."""

    def __init__(self, boundaries, sides=None):
        self.boundaries = boundaries
        self.sides      = sides or {edge: "high" for edge in boundaries}
        self.sizes      = []

    def passes(self, edge, offset):
        if self.sides[edge] == "high":
            return offset >= self.boundaries[edge]
        return offset <= self.boundaries[edge]

    def __call__(self, trials):
        self.sizes.append(len(trials))
        return {edge: [self.passes(edge, trial[edge]) for trial in trials]
                for edge in self.boundaries}


def assert_boundary(found, truth, passing, resolution=search.RESOLUTION):
    """The boundary is the passing end of a closed bracket that holds the
    true boundary."""
    low, high = found.bracket
    assert found.passing == passing
    assert low <= truth <= high
    assert high - low <= resolution
    assert found.value == (high if passing == "high" else low)


# ----------------------------------------------------------------------------
# Push-out criterion
# ----------------------------------------------------------------------------

TIME  = np.arange(3001) * PS
CLOCK = 1 * NS
RAMP  = 50 * PS
LONG  = 2.5 * NS
WIDE  = 1.5 * NS


def output_edge(arrival, direction):
    """An output ramp whose 50% crossing lies at arrival, or an output that
    stays where it started where arrival is None."""
    before, after = (0.0, VDD) if direction == "rise" else (VDD, 0.0)
    if arrival is None:
        return np.full(TIME.shape, before)
    return np.interp(TIME, [arrival - RAMP / 2, arrival + RAMP / 2], [before, after])


# Clock-to-Q delay D + A / (offset - C) past the capture limit C, no edge
# before it
FLIP_FLOP = {"rise": (300 * PS, 6000 * PS**2, 20 * PS),
             "fall": (250 * PS, 4000 * PS**2, -40 * PS)}


def clock_to_q(edge, offset):
    delay, scale, limit = FLIP_FLOP[edge]
    return delay + scale / (offset - limit) if offset > limit else None


def flip_flop_output(edge, offset):
    delay = clock_to_q(edge, offset)
    return output_edge(None if delay is None else CLOCK + delay, edge)


def push_out_criteria():
    criteria = {}
    for edge in search.EDGES:
        reference = search.push_out_reference(TIME, flip_flop_output(edge, LONG), edge, VDD, KIT,
                                              CLOCK, CLOCK + WIDE)
        assert reference == pytest.approx(clock_to_q(edge, LONG), abs=1e-6 * PS)
        criteria[edge] = search.criterion("push_out", direction=edge, reference=reference,
                                          vdd=VDD, thresholds=KIT)
    return criteria


def test_push_out_boundaries_of_a_synthetic_flip_flop():
    criteria = push_out_criteria()

    def evaluate(trials):
        return {edge: [criteria[edge].passes(TIME, flip_flop_output(edge, trial[edge]), CLOCK,
                                             CLOCK + WIDE) for trial in trials]
                for edge in search.EDGES}

    found = search.bisect(evaluate)
    for edge in search.EDGES:
        delay, scale, limit = FLIP_FLOP[edge]
        truth = limit + scale / (1.1 * clock_to_q(edge, LONG) - delay)
        assert_boundary(found.boundaries[edge], truth, "high")

    # By hand, 302.419 and 251.575 ps at the long offset
    assert found.boundaries["rise"].value == pytest.approx(203.704 * PS, abs=0.05 * PS)
    assert found.boundaries["fall"].value == pytest.approx(109.632 * PS, abs=0.05 * PS)
    assert (found.doublings, found.rounds) == (0, 6)


def test_push_out_just_past_its_limit():
    reference = 400 * PS
    criterion = search.criterion("push_out", direction="fall", reference=reference, vdd=VDD,
                                 thresholds=KIT)
    for share, passes in ((1 - 1e-6, True), (1 + 1e-6, False)):
        output = output_edge(CLOCK + 1.1 * reference * share, "fall")
        assert criterion.passes(TIME, output, CLOCK, CLOCK + WIDE) is passes


def test_missing_or_returning_output_edge_fails_push_out():
    criterion = search.criterion("push_out", direction="rise", reference=300 * PS, vdd=VDD,
                                 thresholds=KIT)
    assert not criterion.passes(TIME, output_edge(None, "rise"), CLOCK, CLOCK + WIDE)
    late = output_edge(CLOCK + WIDE + 100 * PS, "rise")
    assert not criterion.passes(TIME, late, CLOCK, CLOCK + WIDE)
    returning = output_edge(CLOCK + 300 * PS, "rise") - output_edge(CLOCK + 600 * PS, "rise")
    assert not criterion.passes(TIME, returning, CLOCK, CLOCK + WIDE)


def test_push_out_reference_without_an_edge_fails():
    with pytest.raises(SearchError) as error:
        search.push_out_reference(TIME, output_edge(None, "fall"), "fall", VDD, KIT,
                                  CLOCK, CLOCK + WIDE)
    assert one_line(error) == ("no fall output edge between 1.0000 and 2.5000 ns at the long "
                               "offset, so push-out has no reference")


def test_window_outside_the_waveform_fails():
    criterion = search.criterion("glitch", rail="low", vdd=VDD)
    with pytest.raises(CriterionError) as error:
        criterion.passes(TIME, output_edge(None, "rise"), CLOCK, 4 * NS)
    assert one_line(error) == ("window 1.0000 to 4.0000 ns lies outside the waveform, "
                               "0.0000 to 3.0000 ns")


# ----------------------------------------------------------------------------
# Glitch criterion
# ----------------------------------------------------------------------------

SIGMA = 20 * PS

# The peak steps across 80% of VDD within about 0.1 ps, as a glitch does
STEP = 0.01 * PS

# Rise holds the output low and passes below its middle, fall holds it high
# and passes above
GLITCH = {"rise": ("low",  -150 * PS, -1.0),
          "fall": ("high",   75 * PS,  1.0)}


def glitch_output(edge, offset):
    rail, middle, sense = GLITCH[edge]
    peak = VDD * expit(-sense * (offset - middle) / STEP)
    bump = peak * np.exp(-0.5 * ((TIME - CLOCK - 200 * PS) / SIGMA) ** 2)
    return bump if rail == "low" else VDD - bump


def test_glitch_boundaries_on_both_rails():
    criteria = {edge: search.criterion("glitch", rail=GLITCH[edge][0], vdd=VDD)
                for edge in search.EDGES}

    def evaluate(trials):
        return {edge: [criteria[edge].passes(TIME, glitch_output(edge, trial[edge]), CLOCK,
                                             CLOCK + WIDE) for trial in trials]
                for edge in search.EDGES}

    found = search.bisect(evaluate)

    # Logistic peak of a tenth of VDD
    rise = GLITCH["rise"][1] - STEP * np.log(9.0)
    fall = GLITCH["fall"][1] + STEP * np.log(9.0)
    assert_boundary(found.boundaries["rise"], rise, "low")
    assert_boundary(found.boundaries["fall"], fall, "high")


def test_glitch_just_past_its_limit():
    for rail, level in (("low", 0.0), ("high", VDD)):
        criterion = search.criterion("glitch", rail=rail, vdd=VDD)
        for share, passes in ((1 - 1e-6, True), (1 + 1e-6, False)):
            deviation = 0.1 * VDD * share
            output = np.full(TIME.shape, level)
            output[1400] = level + (deviation if rail == "low" else -deviation)
            assert criterion.passes(TIME, output, CLOCK, CLOCK + WIDE) is passes


def test_glitch_outside_its_window_is_not_seen():
    criterion = search.criterion("glitch", rail="low", vdd=VDD)
    output = np.zeros(TIME.shape)
    output[900] = VDD
    assert criterion.passes(TIME, output, CLOCK, CLOCK + WIDE)
    assert criterion.peak(TIME, output, CLOCK, CLOCK + WIDE) == 0.0


def test_held_wrong_rail_fails_glitch():
    criterion = search.criterion("glitch", rail="high", vdd=VDD)
    assert criterion.peak(TIME, np.zeros(TIME.shape), CLOCK, CLOCK + WIDE) == VDD


# ----------------------------------------------------------------------------
# Criterion names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["pushout", "Push_out", "glitch ", "", None])
def test_garbled_criterion_name_fails(name):
    with pytest.raises(CriterionError) as error:
        search.criterion(name, rail="low", vdd=VDD)
    assert one_line(error) == f"unknown criterion {name!r}; accepted: glitch, push_out"


def test_garbled_criterion_settings_fail():
    with pytest.raises(CriterionError) as error:
        search.criterion("glitch", rail="middle", vdd=VDD)
    assert one_line(error) == "unknown rail 'middle'; accepted: low, high"
    with pytest.raises(CriterionError) as error:
        search.criterion("push_out", direction="rise", vdd=VDD, thresholds=KIT)
    assert one_line(error).startswith("criterion 'push_out': ")
    assert "reference" in one_line(error)
    with pytest.raises(CriterionError) as error:
        search.criterion("push_out", direction="up", reference=1e-10, vdd=VDD, thresholds=KIT)
    assert one_line(error) == "unknown output direction 'up'; accepted: rise, fall"
    with pytest.raises(CriterionError) as error:
        search.criterion("push_out", direction="rise", reference=float("nan"), vdd=VDD,
                         thresholds=KIT)
    assert one_line(error) == "push-out reference delay nan s is not positive"


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def test_one_batch_of_seven_a_round_while_the_brackets_agree():
    evaluate = Evaluator({"rise": 123.456 * PS, "fall": 123.456 * PS})
    found = search.bisect(evaluate)
    assert evaluate.sizes == [2] + [7] * 6
    assert (found.rounds, found.doublings, found.batches, found.transients) == (6, 0, 7, 44)


@pytest.mark.parametrize("rise, fall", [(-812.3 * PS, 1234.5 * PS), (1234.5 * PS, -812.3 * PS)])
def test_unequal_rise_and_fall_in_both_orders(rise, fall):
    evaluate = Evaluator({"rise": rise, "fall": fall}, {"rise": "high", "fall": "low"})
    found = search.bisect(evaluate)
    assert_boundary(found.boundaries["rise"], rise, "high")
    assert_boundary(found.boundaries["fall"], fall, "low")
    assert max(evaluate.sizes) <= search.BATCH
    assert found.boundaries["rise"].value >= rise
    assert found.boundaries["fall"].value <= fall


def test_bracket_needing_one_doubling():
    # dfrtp_1 removal at cold40 in the kit's own tables
    truth = 4.39 * NS
    evaluate = Evaluator({"rise": truth, "fall": -3.21 * NS})
    found = search.bisect(evaluate)
    assert found.doublings == 1
    assert evaluate.sizes[:2] == [2, 2]
    for edge in search.EDGES:
        assert_boundary(found.boundaries[edge], evaluate.boundaries[edge], "high")


@pytest.mark.parametrize("rise, lacking", [(30 * NS, "rise and fall"), (1 * NS, "fall")])
def test_bracket_without_an_edge_after_three_doublings_fails(rise, lacking):
    evaluate = Evaluator({"rise": rise, "fall": 30 * NS})
    with pytest.raises(SearchError) as error:
        search.bisect(evaluate)
    assert one_line(error) == (f"{lacking}: no pass/fail edge in -24000.0000 to 24000.0000 ps "
                               f"after 3 doublings")
    assert evaluate.sizes == [2, 2, 2, 2]


def test_edge_just_inside_the_last_doubling():
    evaluate = Evaluator({"rise": 23.99 * NS, "fall": -23.99 * NS}, {"rise": "high", "fall": "low"})
    found = search.bisect(evaluate)
    assert found.doublings == 3
    assert_boundary(found.boundaries["rise"], 23.99 * NS, "high")
    assert_boundary(found.boundaries["fall"], -23.99 * NS, "low")


def test_committed_bracket_without_an_edge_fails():
    evaluate = Evaluator({"rise": 160 * PS, "fall": 120 * PS})
    with pytest.raises(SearchError) as error:
        search.bisect(evaluate, centre=100 * PS, half_width=50 * PS, doublings=0)
    assert one_line(error) == "rise: no pass/fail edge in 50.0000 to 150.0000 ps after 0 doublings"


def test_committed_brackets_about_each_edge():
    evaluate = Evaluator({"rise": 131.7 * PS, "fall": 377.2 * PS})
    found = search.bisect(evaluate, centre={"rise": 130 * PS, "fall": 400 * PS},
                          half_width=50 * PS, doublings=0, rounds=4)
    assert evaluate.sizes == [2] + [7] * 4
    for edge in search.EDGES:
        assert_boundary(found.boundaries[edge], evaluate.boundaries[edge], "high")


def test_grid_bracket_refined_by_bisection():
    # The grid of the hand calculation below leaves 101 to 102 ps (rise)
    # and 96.5 to 98 ps (fall)
    evaluate = Evaluator({"rise": 101.3 * PS, "fall": 97.2 * PS}, {"rise": "high", "fall": "low"})
    found = search.bisect(evaluate, centre={"rise": 101.5 * PS, "fall": 97.25 * PS},
                          half_width={"rise": 0.5 * PS, "fall": 0.75 * PS}, doublings=0)
    assert found.rounds == 2
    assert_boundary(found.boundaries["rise"], 101.3 * PS, "high")
    assert_boundary(found.boundaries["fall"], 97.2 * PS, "low")


def test_committed_bracket_closes_in_four_rounds():
    evaluate = Evaluator({"rise": 131.7 * PS, "fall": 77.2 * PS})
    found = search.bisect(evaluate, centre=100 * PS, half_width=50 * PS, doublings=0, rounds=4)
    assert (found.rounds, found.doublings) == (4, 0)
    for edge in search.EDGES:
        assert_boundary(found.boundaries[edge], evaluate.boundaries[edge], "high")


def test_an_edge_already_closed_is_placed_at_an_offset_it_has_seen():
    # The rise bracket closes a round before the fall bracket. Its
    # placements in the later transients repeat an offset it has seen, and
    # their verdicts, here made wrong on purpose, are not taken again.
    truth = Evaluator({"rise": 101.3 * PS, "fall": 377.2 * PS})
    placed = []

    def evaluate(trials):
        placed.append([dict(trial) for trial in trials])
        found = truth(trials)
        if len(placed) > 3:
            found["rise"] = [not verdict for verdict in found["rise"]]
        return found

    found = search.bisect(evaluate, centre={"rise": 100 * PS, "fall": 400 * PS},
                          half_width={"rise": 2 * PS, "fall": 50 * PS}, doublings=0, rounds=4,
                          resolution=0.2 * PS)
    assert found.rounds == 3 and truth.sizes == [2] + [7] * 3
    seen = {trial["rise"] for batch in placed[:3] for trial in batch}
    assert all(trial["rise"] in seen for batch in placed[3:] for trial in batch)
    for edge in search.EDGES:
        assert_boundary(found.boundaries[edge], truth.boundaries[edge], "high", 0.2 * PS)


def test_bracket_not_closed_in_the_round_limit_fails():
    # 100 ps over 8**3 leaves 0.195 ps after three rounds
    evaluate = Evaluator({"rise": 131.7 * PS, "fall": 77.2 * PS})
    with pytest.raises(SearchError) as error:
        search.bisect(evaluate, centre=100 * PS, half_width=50 * PS, doublings=0, rounds=3)
    message = one_line(error)
    assert message.startswith("rise: bracket 131.6406 to 131.8359 ps; fall: bracket ")
    assert message.endswith(" not closed to 0.05 ps after 3 rounds")


def test_default_bracket_not_closed_in_five_rounds_fails():
    evaluate = Evaluator({"rise": 0.3 * NS, "fall": 0.3 * NS})
    with pytest.raises(SearchError, match="not closed to 0.05 ps after 5 rounds"):
        search.bisect(evaluate, rounds=5)


def test_passing_side_is_read_from_the_ends():
    evaluate = Evaluator({"rise": -1.2 * NS, "fall": -1.2 * NS}, {"rise": "low", "fall": "low"})
    found = search.bisect(evaluate)
    for edge in search.EDGES:
        assert_boundary(found.boundaries[edge], -1.2 * NS, "low")


def test_failure_between_passes_leaves_the_boundary_on_the_passing_side():
    # Passes above 500 ps and in a pocket about -1 ns
    def evaluate(trials):
        return {edge: [trial[edge] >= 500 * PS or abs(trial[edge] + 1 * NS) < 100 * PS
                       for trial in trials]
                for edge in search.EDGES}

    found = search.bisect(evaluate)
    assert_boundary(found.boundaries["rise"], 500 * PS, "high")


@pytest.mark.parametrize("returned, message", [
    ({"rise": [True, True]}, "evaluate returned ['rise'], not pass or fail for each of rise, fall"),
    (None, "evaluate returned NoneType, not pass or fail for each of rise, fall"),
    ({"rise": [True], "fall": [False]}, "evaluate returned 1 rise results for 2 transients"),
    ({"rise": [True, None], "fall": [False, True]},
     "rise result at 3000.0000 ps is None, not pass or fail"),
    ({"rise": [1, 0], "fall": [False, True]},
     "rise result at -3000.0000 ps is 1, not pass or fail"),
])
def test_evaluate_results_are_checked(returned, message):
    with pytest.raises(SearchError) as error:
        search.bisect(lambda offsets: returned)
    assert one_line(error) == message


@pytest.mark.parametrize("settings, message", [
    ({"doublings": -1}, "doubling limit -1 is not a count"),
    ({"rounds": 2.5}, "round limit 2.5 is not a count"),
    ({"half_width": 0.0}, "rise half width 0.0 s is not positive"),
    ({"half_width": {"rise": 1e-9, "fall": -1e-9}}, "fall half width -1e-09 s is not positive"),
    ({"centre": {"rise": 0.0}}, "centre is given for ['rise'], not for each of rise, fall"),
    ({"centre": {"rise": 0.0, "fall": "1n"}}, "fall centre '1n' is not a number of seconds"),
    ({"centre": float("inf")}, "rise centre inf is not a number of seconds"),
    ({"resolution": 0.0}, "resolution 0.0 s is not positive"),
    ({"edges": ("rise", "rise")}, "edges ('rise', 'rise') are not distinct names among rise, fall"),
])
def test_garbled_search_settings_fail(settings, message):
    with pytest.raises(SearchError) as error:
        search.bisect(Evaluator({"rise": 0.0, "fall": 0.0}), **settings)
    assert one_line(error) == message


def test_batches_are_even_and_at_most_seven():
    assert [len(part) for part in search.batches(range(14))] == [7, 7]
    assert [len(part) for part in search.batches(range(12))] == [6, 6]
    assert [len(part) for part in search.batches(range(8))] == [4, 4]
    assert [len(part) for part in search.batches(range(2))] == [2]
    assert search.batches([]) == []


# ----------------------------------------------------------------------------
# Grid stepping
# ----------------------------------------------------------------------------

def test_grid_offsets():
    offsets = np.array(search.GRID_OFFSETS) / PS
    steps = np.diff(offsets)
    assert offsets.size == 12
    assert (offsets[0], offsets[-1]) == pytest.approx((-10.0, 10.0), abs=1e-9)
    assert offsets == pytest.approx(-offsets[::-1], abs=1e-9)
    assert steps.min() == pytest.approx(0.5) and steps.max() == pytest.approx(4.0)
    assert np.all(np.diff(steps[:6]) < 0) and np.all(np.diff(steps[5:]) > 0)


def test_grid_result_and_error_by_hand():
    centre = 100 * PS
    evaluate = Evaluator({"rise": 101.3 * PS, "fall": 97.2 * PS}, {"rise": "high", "fall": "low"})
    grid = search.step_grid(evaluate, centre)
    assert evaluate.sizes == [6, 6]
    assert (grid.batches, grid.transients) == (2, 12)

    # Grid about 100 ps: ... 96.5, 98, 99, 99.75, 100.25, 101, 102, 103.5 ...
    assert grid.points["rise"].value == pytest.approx(102.0 * PS, abs=1e-9 * PS)
    assert grid.points["rise"].step == pytest.approx(1.0 * PS, abs=1e-9 * PS)
    assert grid.points["fall"].value == pytest.approx(96.5 * PS, abs=1e-9 * PS)
    assert grid.points["fall"].step == pytest.approx(1.5 * PS, abs=1e-9 * PS)

    found = search.bisect(evaluate)
    errors = search.grid_error(grid, found)
    assert errors["rise"] == grid.points["rise"].value - found.boundaries["rise"].value
    assert 0.65 * PS - 1e-9 * PS <= errors["rise"] <= 0.70 * PS + 1e-9 * PS
    assert -0.70 * PS - 1e-9 * PS <= errors["fall"] <= -0.65 * PS + 1e-9 * PS


def test_grid_about_each_edge_uses_its_own_offsets():
    # The fall grid's 101.5 ps lies between the rise grid's 101 and 102 ps
    evaluate = Evaluator({"rise": 101.3 * PS, "fall": 106.3 * PS})
    grid = search.step_grid(evaluate, {"rise": 100 * PS, "fall": 105 * PS})
    assert evaluate.sizes == [6, 6]
    assert grid.points["rise"].value == pytest.approx(102.0 * PS, abs=1e-9 * PS)
    assert grid.points["rise"].step == pytest.approx(1.0 * PS, abs=1e-9 * PS)
    assert grid.points["fall"].value == pytest.approx(107.0 * PS, abs=1e-9 * PS)
    assert grid.points["fall"].step == pytest.approx(1.0 * PS, abs=1e-9 * PS)


def test_grid_without_an_edge_fails():
    evaluate = Evaluator({"rise": 100 * PS, "fall": 115 * PS})
    with pytest.raises(SearchError) as error:
        search.step_grid(evaluate, 100 * PS)
    assert one_line(error) == "fall: no pass/fail edge in 90.0000 to 110.0000 ps on the grid"


def test_grid_and_bisection_passing_on_opposite_sides_fail():
    grid = search.step_grid(Evaluator({"rise": 3 * PS, "fall": 3 * PS}), 0.0)
    found = search.bisect(Evaluator({"rise": 3 * PS, "fall": 3 * PS},
                                    {"rise": "high", "fall": "low"}))
    with pytest.raises(SearchError) as error:
        search.grid_error(grid, found)
    assert one_line(error) == ("fall: the grid passes on the high side and the bisection on "
                               "the low side")


# ----------------------------------------------------------------------------
# Ideal delay lines in ngspice
# ----------------------------------------------------------------------------

# The deck's lines, the hand calculation's only inputs
DATA_LINE  = 0.7 * NS
CLOCK_LINE = {"rise": 0.5 * NS, "fall": 0.4 * NS}

EDGE_RAMP    = 20 * PS
CLOCK_RISES  = (4 * NS, 10 * NS)
CLOCK_HIGH   = 2 * NS
WINDOW       = 1.5 * NS
IDEAL_STOP   = 11.5 * NS
REACH        = 3.5 * NS
SAFE         = 2.5 * NS
IDEAL_SAVES  = ["v(clock)", "v(rise)", "v(fall)"]


def ideal_deck(trials, name, scale):
    if any(abs(offset) > REACH for trial in trials for offset in trial.values()):
        raise SearchError(f"offsets {trials} lie beyond the ideal deck's reach")
    number = spice.spice_number

    def data_pulse(trial):
        rise = CLOCK_RISES[0] - trial["rise"] - EDGE_RAMP / 2
        fall = CLOCK_RISES[1] - trial["fall"] - EDGE_RAMP / 2
        return " ".join(number(value) for value in (0.0, VDD, rise, EDGE_RAMP, EDGE_RAMP,
                                                    fall - rise - EDGE_RAMP, 0.0))

    runs = []
    for index, trial in enumerate(trials):
        runs += [f"alter @vdata[pulse] = [ {data_pulse(trial)} ]",
                 f"tran {number(1 * PS * scale)} {number(IDEAL_STOP)} 0 {number(2 * PS * scale)}",
                 f"write {name}_{index}.raw {' '.join(IDEAL_SAVES)}",
                 "destroy all", "reset"]
    return string.Template((CASES / "ideal.sp").read_text()).substitute(
        vdd=number(VDD), ramp=number(EDGE_RAMP),
        clock_start=number(CLOCK_RISES[0] - EDGE_RAMP / 2),
        clock_width=number(CLOCK_HIGH - EDGE_RAMP),
        clock_period=number(CLOCK_RISES[1] - CLOCK_RISES[0]),
        data_pulse=data_pulse(trials[0]), saves=" ".join(IDEAL_SAVES), runs="\n".join(runs))


def clock_edges(plot):
    time = plot.vector("time").real
    clock = plot.vector("v(clock)").real
    level = VDD * KIT.input_rise
    return time, {edge: measure.first_crossing(time, clock, level, "rise", at - 0.5 * NS, at + 0.5 * NS)
                  for edge, at in zip(search.EDGES, CLOCK_RISES)}


@pytest.mark.ngspice
def test_ideal_lines_set_the_boundary(tmp_path):
    vectors = ["time"] + IDEAL_SAVES
    reference = search.run_batch(tmp_path, "reference",
                                 lambda scale: ideal_deck([{"rise": SAFE, "fall": SAFE}],
                                                          "reference", scale),
                                 1, IDEAL_STOP, vectors)
    time, starts = clock_edges(reference.plots[0])
    criteria = {}
    for edge in search.EDGES:
        output = reference.plots[0].vector(f"v({edge})").real
        delay = search.push_out_reference(time, output, edge, VDD, KIT, starts[edge],
                                          starts[edge] + WINDOW)
        assert delay == pytest.approx(CLOCK_LINE[edge], abs=0.001 * PS)
        criteria[edge] = search.criterion("push_out", direction=edge, reference=delay, vdd=VDD,
                                          thresholds=KIT)

    def judge(plot, trial):
        time, starts = clock_edges(plot)
        return {edge: criteria[edge].passes(time, plot.vector(f"v({edge})").real, starts[edge],
                                            starts[edge] + WINDOW)
                for edge in search.EDGES}

    evaluate = search.DeckEvaluator(tmp_path, "search", ideal_deck, judge, IDEAL_STOP, vectors)
    found = search.bisect(evaluate)
    assert (found.doublings, found.rounds) == (0, 6)
    assert len(evaluate.runs) == found.batches
    assert not any(run.retried for run in evaluate.runs)
    assert len(list(tmp_path.glob("search*.raw"))) == found.transients

    # Setup by hand: the data line less 1.1 times the clock line
    for edge in search.EDGES:
        hand = DATA_LINE - search.PUSH_OUT_LIMIT * CLOCK_LINE[edge]
        boundary = found.boundaries[edge]
        assert boundary.passing == "high"
        assert -0.0011 * PS <= boundary.value - hand <= search.RESOLUTION + 0.0011 * PS
    assert found.boundaries["rise"].value == pytest.approx(150 * PS, abs=0.06 * PS)
    assert found.boundaries["fall"].value == pytest.approx(260 * PS, abs=0.06 * PS)

    # Grid about committed values off the boundaries: rise fails at 149.85
    # and passes at 150.6 ps, fall fails at 259.9 and passes at 260.65 ps
    grid = search.step_grid(evaluate, {"rise": 149.6 * PS, "fall": 260.9 * PS})
    errors = search.grid_error(grid, found)
    for edge, value in (("rise", 150.6 * PS), ("fall", 260.65 * PS)):
        assert grid.points[edge].value == pytest.approx(value, abs=1e-6 * PS)
        assert grid.points[edge].step == pytest.approx(0.75 * PS, abs=1e-6 * PS)
        hand = value - (DATA_LINE - search.PUSH_OUT_LIMIT * CLOCK_LINE[edge])
        assert hand - search.RESOLUTION - 0.0011 * PS <= errors[edge] <= hand + 0.0011 * PS


@pytest.mark.ngspice
def test_batch_short_of_a_raw_file_is_retried_at_half_the_step(tmp_path):
    trials = [{"rise": SAFE, "fall": SAFE}, {"rise": -SAFE, "fall": SAFE}]

    def make_deck(scale):
        return ideal_deck(trials[:1] if scale == 1.0 else trials, "short", scale)

    batch = search.run_batch(tmp_path, "short", make_deck, 2, IDEAL_STOP, ["time"] + IDEAL_SAVES)
    assert batch.run.retried
    assert batch.run.deck == tmp_path / "retry" / "short.sp"
    assert len(batch.plots) == 2


@pytest.mark.ngspice
def test_batch_short_of_a_raw_file_twice_fails(tmp_path):
    with pytest.raises(spice.SpiceError) as error:
        search.run_batch(tmp_path, "short",
                         lambda scale: ideal_deck([{"rise": SAFE, "fall": SAFE}], "short", scale),
                         2, IDEAL_STOP, ["time"] + IDEAL_SAVES)
    message = one_line(error)
    assert message.startswith(f"{tmp_path / 'retry' / 'short_1.raw'}: cannot read")
    assert message.endswith("(after a retry at half the step; first: "
                            f"{tmp_path / 'short_1.raw'}: cannot read (No such file or directory))")


@pytest.mark.parametrize("count", [0, 8, True])
def test_batch_size_outside_one_to_seven_fails(tmp_path, count):
    with pytest.raises(SearchError) as error:
        search.run_batch(tmp_path, "batch", lambda scale: "", count, IDEAL_STOP, ["time"])
    assert one_line(error) == f"a batch holds 1 to 7 transients, not {count!r}"
