# ----------------------------------------------------------------------------
# test_constraint_sigma.py    OpenSTA setup slack under constraint sigma tables
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from fanos import liberty
from test_liberty import (attribute, block, fails, group_of, passes, sta_check,
                          table_values, write)

ROOT      = Path(__file__).resolve().parents[1]
LIBRARY   = ROOT / "lib" / "hot125" / "sky130_fd_sc_hd__dfrtp_1.lib"
CELL      = "sky130_fd_sc_hd__dfrtp_1"
CHECK     = "constraint_sigma"
TOLERANCE = 1e-6

CORRECT    = "ocv_sigma_{edge}_constraint"
MISSPELLED = "ocv_sigma_{edge}_constraiint"

# Constraint sigma in ns, every corner unlike the others and the fall table
# running the other way, so that a swapped axis or edge shows
SIGMA = {
    "rise": [[0.010, 0.011, 0.012],
             [0.013, 0.014, 0.015],
             [0.016, 0.017, 0.018]],
    "fall": [[0.018, 0.017, 0.016],
             [0.015, 0.014, 0.013],
             [0.012, 0.011, 0.010]],
}

# CLK to Q delay sigma in ns over the 7x7 grid
DELAY_SIGMA = {
    "rise": [[0.020 + 0.002 * row + 0.001 * column for column in range(7)]
             for row in range(7)],
    "fall": [[0.030 + 0.001 * row + 0.002 * column for column in range(7)]
             for row in range(7)],
}

LINE = re.compile(r"^constraint_sigma: (rise|fall) setup slack (\S+) ns, check (\S+) ns, "
                  r"path end slack (\S+) ns, property slack (\S+) ns, arrival (\S+) ns, "
                  r"CLK slew (\S+) ns, D slew (\S+) ns$", re.M)
FIELDS = ("slack", "check", "end_slack", "property", "arrival", "clock_slew", "d_slew")


# ----------------------------------------------------------------------------
# Library variants
# ----------------------------------------------------------------------------

def plain():
    return LIBRARY.read_text()


def timing_of(text, pin, timing_type):
    body = block(block(text, f'cell ("{CELL}")'), f'pin ("{pin}")')
    for match in re.finditer(r"timing \(\)", body):
        group = block(body[match.start():], "timing ()")
        if f"timing_type : {timing_type};" in group:
            return group
    raise AssertionError(f"{CELL} {pin} has no {timing_type} timing group")


def table_of(timing, name):
    group = group_of(timing, name)
    template = re.search(rf'{name} \("([^"]+)"\)', group).group(1)
    index = [[float(value) for value in
              re.search(rf'{axis} \("([^"]*)"\)', group).group(1).split(",")]
             for axis in ("index_1", "index_2")]
    return {"template": template, "index_1": index[0], "index_2": index[1],
            "values": table_values(group)}


def scaled(tables, factor):
    return {edge: [[factor * value for value in row] for row in rows]
            for edge, rows in tables.items()}


def with_sigma(text, pin, timing_type, nominal, name, tables, template=None):
    """The library with one sigma group an edge in a timing group, on the
    template and index of its nominal table and written as the Liberty
    writer writes its delay LVF groups."""
    timing = timing_of(text, pin, timing_type)
    axes = table_of(timing, nominal.format(edge="rise"))
    line = re.search(rf"^( *)timing_type : {timing_type};\n", timing, re.M)
    out = liberty._Text()
    out.depth = len(line.group(1)) // 4
    for edge in ("rise", "fall"):
        out.table(name.format(edge=edge), template or axes["template"],
                  axes["index_1"], axes["index_2"], tables[edge], sigma=True)
    assert text.count(timing) == 1
    return text.replace(timing, timing[:line.end()] + out.text() + timing[line.end():])


def constraint_sigma(text, name=CORRECT, factor=1.0, template=None):
    return with_sigma(text, "D", "setup_rising", "{edge}_constraint", name,
                      scaled(SIGMA, factor), template)


def delay_sigma(text):
    return with_sigma(text, "Q", "rising_edge", "cell_{edge}", "ocv_sigma_cell_{edge}",
                      DELAY_SIGMA)


# ----------------------------------------------------------------------------
# Runs and hand calculation
# ----------------------------------------------------------------------------

def run_check(tmp_path, library, **settings):
    return sta_check(tmp_path, "constraint_sigma.tcl", library, **settings)


def setup(tmp_path, text, name, **settings):
    """Figures of the setup check at capture/D by edge of D, from a run that
    printed nothing but its own lines."""
    run = run_check(tmp_path, write(tmp_path, text, name), **settings)
    passes(run)
    output = (run.stdout + run.stderr).strip().splitlines()
    assert all(line.startswith(f"{CHECK}: ") for line in output), run.stdout + run.stderr
    found = {match[0]: dict(zip(FIELDS, (float(value) for value in match[1:])))
             for match in LINE.findall(run.stdout)}
    assert sorted(found) == ["fall", "rise"], run.stdout
    return found


def one_line_failure(run, *words):
    output = (run.stdout + run.stderr).strip().splitlines()
    assert run.returncode == 1 and len(output) == 1, run.stdout + run.stderr
    fails(run, *words, check=CHECK)


def interpolated(table, x, y):
    """Bilinear value of a table at a point inside its grid, as OpenSTA
    looks a two-axis table up."""
    def segment(index, value):
        assert index[0] <= value <= index[-1], f"{value} outside {index}"
        position = max(k for k in range(len(index) - 1) if index[k] <= value)
        return position, (value - index[position]) / (index[position + 1] - index[position])

    row, s = segment(table["index_1"], x)
    column, t = segment(table["index_2"], y)
    values = table["values"]
    return ((1 - s) * (1 - t) * values[row][column]
            + s * (1 - t) * values[row + 1][column]
            + (1 - s) * t * values[row][column + 1]
            + s * t * values[row + 1][column + 1])


def constraint_hand(text, figures, edge, name):
    """Constraint sigma of an edge of D at the CLK and D slews OpenSTA reports."""
    table = table_of(timing_of(text, "D", "setup_rising"), name.format(edge=edge))
    return interpolated(table, figures["clock_slew"], figures["d_slew"])


def delay_hand(text, figures, edge):
    """CLK to Q delay sigma of the launch flop at its CLK slew and a load of
    the capture flop's D capacitance on that edge."""
    table = table_of(timing_of(text, "Q", "rising_edge"), f"ocv_sigma_cell_{edge}")
    pin = block(block(text, f'cell ("{CELL}")'), 'pin ("D")')
    load = float(attribute(pin, f"{edge}_capacitance"))
    return interpolated(table, figures["clock_slew"], load)


def same(left, right, fields=FIELDS):
    for edge in ("rise", "fall"):
        for field in fields:
            assert left[edge][field] == pytest.approx(right[edge][field], abs=TOLERANCE), \
                (edge, field)


# ----------------------------------------------------------------------------
# Constraint sigma as OpenSTA 3.1.0 reads it
# ----------------------------------------------------------------------------

@pytest.mark.sta
def test_operating_point_lies_off_the_grid(tmp_path):
    figures = setup(tmp_path, plain(), "plain.lib")
    axes = table_of(timing_of(plain(), "D", "setup_rising"), "rise_constraint")
    for edge in ("rise", "fall"):
        assert figures[edge]["clock_slew"] == pytest.approx(0.2, abs=TOLERANCE)
        assert axes["index_1"][0] < figures[edge]["clock_slew"] < axes["index_1"][1]
        assert axes["index_2"][0] < figures[edge]["d_slew"] < axes["index_2"][1]

    # Without sigma every reading of the slack agrees
    for edge in ("rise", "fall"):
        assert figures[edge]["end_slack"] == pytest.approx(figures[edge]["slack"],
                                                           abs=TOLERANCE)
        assert figures[edge]["property"] == pytest.approx(figures[edge]["slack"],
                                                          abs=TOLERANCE)


@pytest.mark.sta
def test_correctly_spelled_constraint_sigma_is_ignored(tmp_path):
    base = setup(tmp_path, plain(), "plain.lib")
    single = setup(tmp_path, constraint_sigma(plain()), "sigma.lib")
    double = setup(tmp_path, constraint_sigma(plain(), factor=2.0), "double.lib")
    same(single, base)
    same(double, base)


@pytest.mark.sta
def test_correctly_spelled_constraint_sigma_is_never_read(tmp_path):
    # The correct group may name a template the library lacks and still reads
    # without a warning, while the misspelled one is looked up and warns.
    base = setup(tmp_path, plain(), "plain.lib")
    text = constraint_sigma(plain(), template="ocv_constraint_3x3")
    same(setup(tmp_path, text, "correct.lib"), base)

    text = constraint_sigma(plain(), name=MISSPELLED, template="ocv_constraint_3x3")
    run = run_check(tmp_path, write(tmp_path, text, "misspelled.lib"))
    one_line_failure(run, "read_liberty: Warning", "ocv_constraint_3x3 not found")


@pytest.mark.sta
@pytest.mark.parametrize("quantile, transition", [(3.0, 0.2), (1.5, 1.0)])
def test_misspelled_constraint_sigma_moves_the_setup_check(tmp_path, quantile,
                                                           transition):
    settings = {"quantile": str(quantile), "clock_transition": str(transition)}
    base = setup(tmp_path, plain(), "plain.lib", **settings)
    text = constraint_sigma(plain(), name=MISSPELLED)
    moved = setup(tmp_path, text, "misspelled.lib", **settings)
    same(moved, base, fields=("property", "arrival", "clock_slew", "d_slew"))

    for edge in ("rise", "fall"):
        assert moved[edge]["clock_slew"] == pytest.approx(transition, abs=TOLERANCE)
        shift = quantile * constraint_hand(text, moved[edge], edge, MISSPELLED)
        assert shift > 0.01
        assert moved[edge]["check"] - base[edge]["check"] == \
            pytest.approx(shift, abs=TOLERANCE)
        assert base[edge]["slack"] - moved[edge]["slack"] == \
            pytest.approx(shift, abs=TOLERANCE)

        # The path end's slack takes the sigma on the optimistic side
        assert moved[edge]["end_slack"] - base[edge]["end_slack"] == \
            pytest.approx(shift, abs=TOLERANCE)


@pytest.mark.sta
def test_delay_sigma_moves_the_slack(tmp_path):
    base = setup(tmp_path, plain(), "plain.lib")
    text = delay_sigma(plain())
    moved = setup(tmp_path, text, "delay.lib")
    same(moved, base, fields=("check", "property", "clock_slew", "d_slew"))

    for edge in ("rise", "fall"):
        shift = 3.0 * delay_hand(text, moved[edge], edge)
        assert shift > 0.05
        assert moved[edge]["arrival"] - base[edge]["arrival"] == \
            pytest.approx(shift, abs=TOLERANCE)
        assert base[edge]["slack"] - moved[edge]["slack"] == \
            pytest.approx(shift, abs=TOLERANCE)
        assert moved[edge]["end_slack"] - base[edge]["end_slack"] == \
            pytest.approx(shift, abs=TOLERANCE)


@pytest.mark.sta
def test_delay_and_constraint_sigma_add_in_quadrature(tmp_path):
    base = setup(tmp_path, plain(), "plain.lib")
    text = delay_sigma(constraint_sigma(plain(), name=MISSPELLED))
    moved = setup(tmp_path, text, "both.lib")
    for edge in ("rise", "fall"):
        delay = delay_hand(text, moved[edge], edge)
        check = constraint_hand(text, moved[edge], edge, MISSPELLED)
        shift = 3.0 * math.hypot(delay, check)
        assert 3.0 * (delay + check) - shift > 0.01
        assert base[edge]["slack"] - moved[edge]["slack"] == \
            pytest.approx(shift, abs=TOLERANCE)
        assert moved[edge]["end_slack"] - base[edge]["end_slack"] == \
            pytest.approx(shift, abs=TOLERANCE)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.sta
def test_constraint_sigma_bad_settings(tmp_path):
    library = write(tmp_path, plain(), "plain.lib")
    run = subprocess.run(["sta", "-no_splash", "-exit",
                          str(ROOT / "sta" / "constraint_sigma.tcl")], cwd=tmp_path,
                         env={key: value for key, value in os.environ.items()
                              if not key.startswith("FANOS_LVF")},
                         capture_output=True, text=True, timeout=300)
    one_line_failure(run, "FANOS_LVF_LIBRARY is not set")
    one_line_failure(run_check(tmp_path, ""), "FANOS_LVF_LIBRARY is not set")
    one_line_failure(run_check(tmp_path, tmp_path / "none.lib"), "not found")
    one_line_failure(run_check(tmp_path, library, quantile="three"), "FANOS_LVF_QUANTILE")
    one_line_failure(run_check(tmp_path, library, clock_transition="-0.2"),
                     "FANOS_LVF_CLOCK_TRANSITION")


@pytest.mark.sta
def test_constraint_sigma_garbled_library(tmp_path):
    text = plain()
    one_line_failure(run_check(tmp_path, write(tmp_path, text[:len(text) // 2])),
                     "read_liberty failed")


@pytest.mark.sta
def test_constraint_sigma_without_the_cell(tmp_path):
    text = plain().replace(f'cell ("{CELL}")', 'cell ("sky130_fd_sc_hd__dfrtp_2")')
    one_line_failure(run_check(tmp_path, write(tmp_path, text)), f"holds no {CELL}")


@pytest.mark.sta
def test_constraint_sigma_without_a_setup_path(tmp_path):
    text = plain()
    text = text.replace(timing_of(text, "D", "setup_rising"), "")
    one_line_failure(run_check(tmp_path, write(tmp_path, text)),
                     "no setup path to capture/D rise")
