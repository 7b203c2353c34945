# ----------------------------------------------------------------------------
# test_constraint_sens.py    sensitivities of constraint boundaries
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from fanos import constraints, corners, search, sens
from test_constraints import latch_setting

ROOT  = Path(__file__).resolve().parents[1]
PS    = 1e-12
STEP  = sens.STEP


@pytest.fixture(scope="module")
def hot125():
    table = corners.load(ROOT / "corners.toml")
    return table.get("hot125"), table.thresholds()


# ----------------------------------------------------------------------------
# Implicit form by hand
# ----------------------------------------------------------------------------

# Nominal instance: 550 ps at the boundary against 500 ps at the long
# offset (push-out 10%), 549 ps half a picosecond into the passing side.
# The first shifted instance reads 582.4 against 520 ps (12%), the second
# 545 against 500 ps (9%).
DELAYS = [[550 * PS, 582.4 * PS, 545 * PS],
          [549 * PS, 0.0,        0.0],
          [500 * PS, 520 * PS,   500 * PS]]


@pytest.mark.parametrize("side, sign", [("high", 1), ("low", -1)])
def test_implicit_k_by_hand(side, sign):
    # The push-out falls by 0.002 over 0.5 ps, so 0.02 more push-out moves
    # the boundary by 5 ps and 0.01 less by 2.5 ps, away from the passing
    # side and towards it
    moves = {"rise": sign * constraints.SLOPE_STEP}
    found = constraints.implicit_k({"rise": DELAYS}, moves, STEP)
    moved = [value * STEP / PS for value in found["k"]["rise"]]
    assert moved == pytest.approx([sign * 5.0, -sign * 2.5], rel=1e-9)
    assert found["push_out"]["rise"] == pytest.approx(0.1, rel=1e-12)
    assert found["slope"]["rise"] * PS == pytest.approx(-sign * 0.004, rel=1e-9)


def test_implicit_k_takes_each_instance_its_own_reference():
    # The same delay at the boundary over a reference 4% longer
    delays = [[550 * PS, 550 * PS], [549 * PS, 0.0], [500 * PS, 520 * PS]]
    found = constraints.implicit_k({"fall": delays}, {"fall": constraints.SLOPE_STEP}, STEP)
    shift = 550 / 520 - 1.1
    assert found["k"]["fall"][0] * STEP / PS == pytest.approx(shift / 0.004, rel=1e-9)


def test_push_out_that_grows_into_the_passing_side_fails():
    delays = [[550 * PS, 560 * PS], [551 * PS, 0.0], [500 * PS, 500 * PS]]
    with pytest.raises(constraints.ConstraintError) as error:
        constraints.implicit_k({"rise": delays}, {"rise": constraints.SLOPE_STEP}, STEP)
    assert "does not fall 0.5 ps into the passing side" in str(error.value)
    assert "\n" not in str(error.value)


def test_instances_missing_from_a_trial_fail():
    delays = [[550 * PS, 560 * PS], [549 * PS], [500 * PS, 500 * PS]]
    with pytest.raises(constraints.ConstraintError, match="delays of 2, 1 and 2 instances"):
        constraints.implicit_k({"rise": delays}, {"rise": constraints.SLOPE_STEP}, STEP)


# ----------------------------------------------------------------------------
# Inputs refused before any deck runs
# ----------------------------------------------------------------------------

def test_implicit_form_refuses_a_glitch_boundary(hot125, tmp_path):
    setting = latch_setting(*hot125, "D_hold")
    with pytest.raises(constraints.ConstraintError, match="glitch boundary has no slope"):
        constraints.implicit_sensitivities(tmp_path, setting, {"rise": 0.0, "fall": 0.0},
                                           {"rise": "high", "fall": "high"})
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("boundary, passing, words", [
    ({"rise": 280 * PS}, {"rise": "high", "fall": "high"}, "boundary is given for ['rise']"),
    ({"rise": 280 * PS, "fall": 230 * PS}, {"rise": "high"}, "passing sides"),
    ({"rise": 280 * PS, "fall": 230 * PS}, {"rise": "high", "fall": "up"}, "passing sides"),
])
def test_garbled_boundary_fails(hot125, tmp_path, boundary, passing, words):
    setting = latch_setting(*hot125, "D_setup")
    with pytest.raises((constraints.ConstraintError, search.SearchError)) as error:
        constraints.implicit_sensitivities(tmp_path, setting, boundary, passing)
    assert words in str(error.value) and "\n" not in str(error.value)
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# Glitch boundaries, one search a shifted transistor
# ----------------------------------------------------------------------------

def test_glitch_k_comes_from_one_search_a_transistor(hot125, tmp_path, monkeypatch):
    setting = latch_setting(*hot125, "D_hold")
    names = [transistor.name for transistor in setting.subckt.transistors]
    moves = {name: (number - 3) * 0.25 * PS for number, name in enumerate(names)}
    calls = []

    def fake_search(folder, shifted, centre, half_width, rounds, resolution):
        (shift,) = shifted.shifts
        calls.append((Path(folder).name, dict(shift), dict(centre),
                      (half_width, rounds, resolution)))
        if not shift:
            return {"rise": centre["rise"] + 0.3 * PS, "fall": centre["fall"] - 0.2 * PS}
        (name, volts), = shift.items()
        assert volts == STEP
        return {"rise": centre["rise"] + moves[name], "fall": centre["fall"] - 2 * moves[name]}

    monkeypatch.setattr(constraints, "boundary_search", fake_search)
    found = constraints.glitch_sensitivities(tmp_path, setting, {"rise": -255 * PS,
                                                                 "fall": -207 * PS})
    assert found["transistors"] == names
    assert found["boundary"] == pytest.approx({"rise": -254.7 * PS, "fall": -207.2 * PS})
    assert [value * STEP for value in found["k"]["rise"]] == \
        pytest.approx([moves[name] for name in names], abs=1e-18)
    assert [value * STEP for value in found["k"]["fall"]] == \
        pytest.approx([-2 * moves[name] for name in names], abs=1e-18)

    # The nominal search first, then each shifted one about its result
    assert calls[0][0] == "nominal" and calls[0][1] == {}
    assert [call[0] for call in calls[1:]] == names
    assert all(call[2] == found["boundary"] for call in calls[1:])
    assert all(call[3] == (5 * PS, 4, 0.02 * PS) for call in calls)


# ----------------------------------------------------------------------------
# Implicit k against a search on the shifted netlist
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def latch_setup_k(hot125, tmp_path_factory):
    """The nominal D_setup boundary of dlxtn_1 at 0.01 ns and 0.01 ns on
    the netlist with shift sources, and implicit k there."""
    folder = tmp_path_factory.mktemp("implicit")
    setting = latch_setting(*hot125, "D_setup")
    corner, _ = hot125
    committed = constraints.read_committed(corner, setting.cell)
    centre = {edge: committed["D_setup"][edge][0][0] for edge in ("rise", "fall")}
    found = constraints.search_point(folder / "nominal", constraints.shifted_setting(setting, None),
                                     centre, 50 * PS, 0, 5, search.RESOLUTION, grid=False)
    implicit = constraints.implicit_sensitivities(folder / "implicit", setting,
                                                  found["bisection"], found["passing"])
    return setting, found, implicit, folder


# At hot125 the rise edge's k on its strongest transistor (X15) came out
# 5.84 ps for 10 mV against 5.06 ps from the search, and signoff/pending
# lists that miss. Both edges share one xdist group, so that one worker
# runs the costly fixture once.
@pytest.mark.ngspice
@pytest.mark.xdist_group("latch_setup_k")
@pytest.mark.parametrize("edge", [
    pytest.param("rise", marks=pytest.mark.xfail(
        strict=True, reason="listed miss check:setup_k:sky130_fd_sc_hd__dlxtn_1:D_setup:rise")),
    "fall"])
def test_implicit_k_against_a_search_on_the_shifted_netlist(latch_setup_k, edge):
    setting, found, implicit, folder = latch_setup_k
    k = implicit["k"][edge]
    strongest = max(range(len(k)), key=lambda number: abs(k[number]))
    name = implicit["transistors"][strongest]
    centre = {other: found["bisection"][other] + implicit["k"][other][strongest] * STEP
              for other in ("rise", "fall")}
    shifted = constraints.search_point(folder / f"shifted_{edge}",
                                       constraints.shifted_setting(setting, {name: STEP}),
                                       centre, 50 * PS, 0, 5, search.RESOLUTION, grid=False)
    searched = shifted["bisection"][edge] - found["bisection"][edge]
    predicted = k[strongest] * STEP
    assert abs(searched) > 1 * PS
    assert abs(predicted - searched) <= max(0.1 * abs(searched), 0.2 * PS), (name, predicted,
                                                                             searched)


def test_glitch_k_names_every_transistor_that_leaves_the_bracket(hot125, tmp_path, monkeypatch):
    setting = latch_setting(*hot125, "D_hold")
    names = [transistor.name for transistor in setting.subckt.transistors]
    far = {names[2], names[5]}

    def fake_search(folder, shifted, centre, half_width, rounds, resolution):
        (shift,) = shifted.shifts
        if set(shift) & far:
            raise search.SearchError("rise: no pass/fail edge in -260.0000 to -250.0000 ps "
                                     "after 0 doublings")
        return dict(centre)

    monkeypatch.setattr(constraints, "boundary_search", fake_search)
    with pytest.raises(constraints.ConstraintError) as error:
        constraints.glitch_sensitivities(tmp_path, setting, {"rise": -255 * PS, "fall": -207 * PS})
    text = str(error.value)
    assert f"2 of {len(names)} shifted transistors move the boundary out of the 5 ps bracket" in text
    assert f"{names[2]}, {names[5]} (first: rise: no pass/fail edge" in text
    assert "\n" not in text
