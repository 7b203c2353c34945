# ----------------------------------------------------------------------------
# test_spice.py    model lines, deck rendering, ngspice runs and checks
# ----------------------------------------------------------------------------

import os
import string
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from fanos import cells, corners, netlist, rawfile, spice, transient
from fanos.spice import SpiceError
from support import data_section

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spice"
CELLS = ROOT / "cells"
INV   = "sky130_fd_sc_hd__inv_1"
NS    = 1e-9


def case_deck(deck, name, ending=""):
    return string.Template((CASES / f"{deck}.sp").read_text()).substitute(name=name,
                                                                           ending=ending)


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


# ----------------------------------------------------------------------------
# Device model lines
# ----------------------------------------------------------------------------

def test_ss_section_lines_in_their_own_order():
    lines = spice.model_lines("ss")
    combined = kit_root() / "libs.tech" / "combined"
    assert lines[:5] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
                         ".param corner_factor=1", ".param process_mc_factor=1",
                         ".param mismatch_factor=1"]
    includes = [line for line in lines if line.startswith(".include")]
    assert len(includes) == len(lines) - 5 == 13
    assert includes[0] == f'.include "{combined}/continuous/parameters_fet_ss.spice"'
    assert includes[4] == f'.include "{combined}/continuous/models_fet.spice"'
    assert includes[-1] == f'.include "{combined}/rescap/res_typical__cap_typical__lin.spice"'
    for line in includes:
        assert Path(line.split('"')[1]).is_file(), line


def test_sections_differ_by_process():
    assert spice.model_lines("tt") != spice.model_lines("ss")
    assert any("parameters_fet_tt" in line for line in spice.model_lines("tt"))


def test_unknown_process_section():
    with pytest.raises(SpiceError) as error:
        spice.model_lines("nokit")
    assert one_line(error).startswith("process section 'nokit' not in ")


def test_missing_model_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError) as error:
        spice.model_lines("ss")
    assert one_line(error) == (f"device model library not found: "
                               f"{tmp_path}/nokit/sky130A/libs.tech/combined/sky130.lib.spice")


def test_section_without_its_end(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib ss\n.include corners/ss.spice\n\n.lib tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError) as error:
        spice.model_lines("ss")
    assert one_line(error) == f"process section 'ss' has no .endl in {library}"


# ----------------------------------------------------------------------------
# Deck templates
# ----------------------------------------------------------------------------

def test_unknown_template():
    with pytest.raises(SpiceError, match="deck template 'nokit' not found in "):
        spice.render("nokit")


def test_template_field_missing():
    with pytest.raises(SpiceError) as error:
        spice.render("arcs", title="t")
    assert one_line(error) == "deck template 'arcs' needs field 'models'"


def test_arcs_template_saves_only_what_it_writes():
    text = (spice.DECKS / "arcs.sp").read_text()
    assert "save $saves" in text and "write $raw $saves" in text and "destroy all" in text
    assert ".meas" not in text.lower()


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def aborted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("aborted")
    with pytest.raises(SpiceError) as error:
        spice.run_ngspice(folder, "aborts", case_deck("aborts", "aborts"))
    return folder, str(error.value)


@pytest.fixture(scope="module")
def rc_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_step")
    return spice.run_ngspice(folder, "rc_step", case_deck("rc_step", "rc_step"))


@pytest.mark.ngspice
def test_timestep_too_small_fails_the_run(aborted):
    folder, message = aborted
    log = (folder / "aborts.log").read_text()
    assert "Timestep too small" in log and "tran simulation(s) aborted" in log
    assert message.startswith("ngspice reported 'doAnalyses: TRAN:  Timestep too small; "
                              "time = 2.00052e-09")
    assert message.endswith(f"on {folder / 'aborts.sp'}")
    assert "\n" not in message


@pytest.mark.ngspice
def test_aborted_transient_exits_0_with_a_short_raw_file(aborted):
    folder, _ = aborted
    plots = rawfile.read(folder / "aborts.raw")
    time = plots[-1].vector("time")
    assert 1.99 * NS < time[-1] < 2.01 * NS
    with pytest.raises(SpiceError) as error:
        spice.check_complete(plots, 10 * NS, ["time", "v(out)", "v(slow)"], "aborts.sp")
    assert one_line(error) == ("transient of aborts.sp stopped at 2.0005 ns, short of its "
                               "stop time 10.0000 ns")


@pytest.mark.ngspice
def test_raw_file_short_of_the_stop_time(rc_step):
    plots = rawfile.read(rc_step.raw)
    assert plots[-1].vector("time")[-1] == 5 * NS
    assert spice.check_complete(plots, 5 * NS, ["time", "v(out)"], rc_step.deck) is plots[-1]
    assert spice.check_complete(plots, 5 * NS * (1 + 0.5e-9), ["v(out)"], rc_step.deck)
    for stop in (5 * NS * (1 + 2e-9), 10 * NS):
        with pytest.raises(SpiceError) as error:
            spice.check_complete(plots, stop, ["v(out)"], rc_step.deck)
        assert one_line(error) == (f"transient of {rc_step.deck} stopped at 5.0000 ns, "
                                   f"short of its stop time {stop / NS:.4f} ns")


@pytest.mark.ngspice
def test_vector_missing_from_the_raw_file(rc_step):
    plots = rawfile.read(rc_step.raw)
    with pytest.raises(SpiceError) as error:
        spice.check_complete(plots, 5 * NS, ["time", "v(out)", "v(q_0)"], rc_step.deck)
    assert one_line(error) == f"vector 'v(q_0)' missing from the raw file of {rc_step.deck}"


def test_raw_file_without_a_plot():
    with pytest.raises(SpiceError, match="no plot in the raw file of point.sp"):
        spice.check_complete([], 5 * NS, ["time"], "point.sp")


@pytest.mark.ngspice
def test_non_zero_exit_fails_the_run(tmp_path):
    with pytest.raises(SpiceError) as error:
        spice.run_ngspice(tmp_path, "point", case_deck("rc_step", "point", "quit 3"))
    assert one_line(error) == f"ngspice exited 3 on {tmp_path / 'point.sp'}"


@pytest.mark.ngspice
def test_error_line_fails_a_run_that_exits_0(tmp_path):
    with pytest.raises(SpiceError) as error:
        spice.run_ngspice(tmp_path, "point", case_deck("lost_vector", "point"))
    assert one_line(error) == (f"ngspice reported 'Error during 'write': no writable vector "
                               f"found.' on {tmp_path / 'point.sp'}")


def test_error_on_the_last_line_of_the_log(tmp_path, monkeypatch):
    # A stand-in ngspice whose log ends without a newline
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text("#!/bin/sh\nprintf 'Circuit: * point\\nError: no such vector'\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SpiceError) as error:
        spice.run_ngspice(tmp_path / "run", "point", "* point\n.end\n")
    assert one_line(error) == (f"ngspice reported 'Error: no such vector' on "
                               f"{tmp_path / 'run' / 'point.sp'}")


# ----------------------------------------------------------------------------
# Simulate with one retry
# ----------------------------------------------------------------------------

class Decks:
    """make_deck for spice.simulate: one case deck a step scale."""

    def __init__(self, **by_scale):
        self.by_scale = by_scale
        self.scales = []

    def __call__(self, scale):
        self.scales.append(scale)
        deck, _, ending = self.by_scale[str(scale)].partition(":")
        return case_deck(deck, "point", ending)


@pytest.mark.ngspice
def test_first_run_passes_without_a_retry(tmp_path):
    decks = Decks(**{"1.0": "rc_step", "0.5": "aborts"})
    run, plot = spice.simulate(tmp_path, "point", decks, 5 * NS, ["time", "v(out)"])
    assert decks.scales == [1.0]
    assert run.retried is False
    assert plot.vector("time")[-1] == 5 * NS


@pytest.mark.ngspice
def test_retry_at_half_the_step_is_recorded(tmp_path):
    decks = Decks(**{"1.0": "aborts", "0.5": "rc_step"})
    run, plot = spice.simulate(tmp_path, "point", decks, 5 * NS, ["time", "v(out)"])
    assert decks.scales == [1.0, 0.5]
    assert run.retried is True
    retry = tmp_path / "retry"
    assert (run.deck, run.raw) == (retry / "point.sp", retry / "point.raw")
    assert plot.vector("time")[-1] == 5 * NS
    assert (tmp_path / "point.sp").read_text() == case_deck("aborts", "point")
    assert "Timestep too small" in (tmp_path / "point.log").read_text()


@pytest.mark.ngspice
def test_second_failure_fails_the_point(tmp_path):
    decks = Decks(**{"1.0": "aborts", "0.5": "rc_step:quit 3"})
    with pytest.raises(SpiceError) as error:
        spice.simulate(tmp_path, "point", decks, 5 * NS, ["time", "v(out)"])
    assert decks.scales == [1.0, 0.5]
    text = one_line(error)
    assert text.startswith(f"ngspice exited 3 on {tmp_path / 'retry' / 'point.sp'} (after a "
                           f"retry at half the step; first: ngspice reported 'doAnalyses: "
                           f"TRAN:  Timestep too small;")
    assert text.endswith(f"on {tmp_path / 'point.sp'})")
    assert (tmp_path / "point.sp").read_text() == case_deck("aborts", "point")
    assert (tmp_path / "retry" / "point.sp").read_text() == case_deck("rc_step", "point",
                                                                      "quit 3")


@pytest.mark.ngspice
def test_short_transient_fails_after_its_retry(tmp_path):
    decks = Decks(**{"1.0": "rc_step", "0.5": "rc_step"})
    with pytest.raises(SpiceError) as error:
        spice.simulate(tmp_path, "point", decks, 10 * NS, ["time", "v(out)"])
    assert decks.scales == [1.0, 0.5]
    assert one_line(error).startswith(f"transient of {tmp_path / 'retry' / 'point.sp'} "
                                      f"stopped at 5.0000 ns, short of its stop time "
                                      f"10.0000 ns")


@pytest.mark.ngspice
def test_stale_raw_file_is_never_read_back(tmp_path):
    rc = Decks(**{"1.0": "rc_step"})
    spice.simulate(tmp_path, "point", rc, 5 * NS, ["time", "v(out)"])
    silent = Decks(**{"1.0": "no_write", "0.5": "no_write"})
    with pytest.raises(SpiceError) as error:
        spice.simulate(tmp_path, "point", silent, 5 * NS, ["time", "v(out)"])
    assert "point.raw: cannot read" in one_line(error)
    assert spice.point_files() == [tmp_path / "point.sp", tmp_path / "point.log",
                                   tmp_path / "retry" / "point.sp",
                                   tmp_path / "retry" / "point.log"]


# ----------------------------------------------------------------------------
# Runs of the point in hand
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_point_files_are_those_of_the_latest_simulate(tmp_path):
    retried = Decks(**{"1.0": "aborts", "0.5": "rc_step"})
    spice.simulate(tmp_path, "point", retried, 5 * NS, ["time", "v(out)"])
    both = [tmp_path / "point.sp", tmp_path / "point.log", tmp_path / "point.raw"]
    both += [tmp_path / "retry" / name for name in ("point.sp", "point.log", "point.raw")]
    assert spice.point_files() == both

    # The retry folder of the earlier point is left out
    first_time = Decks(**{"1.0": "rc_step"})
    spice.simulate(tmp_path, "point", first_time, 5 * NS, ["time", "v(out)"])
    assert spice.point_files() == both[:3]
    assert (tmp_path / "retry" / "point.sp").is_file()

    spice.begin_point()
    assert spice.point_files() == []


@pytest.mark.ngspice
def test_point_files_of_a_run_outside_simulate(tmp_path):
    spice.begin_point()
    spice.run_ngspice(tmp_path / "a", "rc_step", case_deck("rc_step", "rc_step"))
    spice.run_ngspice(tmp_path / "b", "rc_step", case_deck("rc_step", "rc_step"))
    assert spice.point_files() == [tmp_path / folder / f"rc_step.{suffix}"
                                   for folder in ("a", "b") for suffix in ("sp", "log", "raw")]


# ----------------------------------------------------------------------------
# Direct model includes against .lib and the whole hd SPICE file
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_direct_includes_give_the_same_raw_file_as_lib_and_whole_hd_file(tmp_path):
    table = corners.load(ROOT / "corners.toml")
    corner, thresholds = table.get("hot125"), table.thresholds()
    cell = cells.load(INV, CELLS)
    hd = kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    subckt = netlist.read_subckt(hd, INV)
    alone = tmp_path / "inv_1.spice"
    alone.write_text("\n".join(subckt.lines) + "\n")

    combined = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    plan = transient.plan(cell, cells.TRANSITION_INDEX[0] * 1e-9, cell.load_index[0] * 1e-12,
                          corner.vdd, thresholds)
    setups = {"direct": (spice.model_lines("ss"), [alone]),
              "whole":  ([f'.lib "{combined}" ss'], [hd])}
    decks = {name: transient.deck("inv_1 include test", corner, corner.vdd, plan, subckt, cell,
                                  [transient.Variant(plan.load)], paths, f"{name}.raw",
                                  models=models)
             for name, (models, paths) in setups.items()}
    assert decks["direct"] != decks["whole"]

    def run(name):
        return spice.run_ngspice(tmp_path / name, name, decks[name])

    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(decks, pool.map(run, decks)))

    direct, whole = (rawfile.read(runs[name].raw) for name in ("direct", "whole"))
    plot = spice.check_complete(direct, plan.stop, ["time", "v(a)", "v(y_0)", "i(VIN_A)"],
                                runs["direct"].deck)
    assert plot.points > 1000
    assert data_section(runs["direct"].raw) == data_section(runs["whole"].raw)
    assert [p.variables for p in direct] == [p.variables for p in whole]
    for name, values in plot.vectors.items():
        assert np.array_equal(values, whole[-1].vectors[name]), name
