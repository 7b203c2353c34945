# ----------------------------------------------------------------------------
# test_library.py    which LVF tables reach the written library
# ----------------------------------------------------------------------------

import pytest

from fanos import cells, library

LATCH = "sky130_fd_sc_hd__dlxtn_1"
LABELS = [f"{arc}/{edge}/{quantity}" for arc in ("D_Q", "GATE_N_Q")
          for edge in ("rise", "fall") for quantity in ("delay", "transition")]


def table(value):
    return [[value * (1 + 0.1 * row + 0.01 * column) for column in range(4)] for row in range(4)]


def summary(missed=()):
    return {
        "index_1": [0.01, 0.0794, 0.63, 5.0],
        "index_2": [0.0005, 0.004, 0.0327, 0.264],
        "tables": {label: {"std_dev": table(2e-12), "mean_shift": table(8e-12),
                           "skewness": table(1.0)} for label in LABELS},
        "interpolation": {label: {"holds": label not in missed} for label in LABELS},
        "reference": {label: {"std": 2e-12} for label in LABELS},
    }


@pytest.mark.parametrize("passed, missed, written", [
    ({"D_Q": True, "GATE_N_Q": True}, (), ["D_Q", "GATE_N_Q"]),
    ({"D_Q": True, "GATE_N_Q": False}, (), ["D_Q"]),
    ({"D_Q": False, "GATE_N_Q": True}, (), ["GATE_N_Q"]),
    ({"D_Q": True, "GATE_N_Q": True}, ("D_Q/rise/delay",), ["GATE_N_Q"]),
    ({"D_Q": True, "GATE_N_Q": True}, ("GATE_N_Q/fall/transition",), ["D_Q"]),
])
def test_lvf_only_for_arcs_that_passed_both_checks(passed, missed, written):
    cell = cells.load(LATCH)
    assert sorted(library.lvf_tables(cell, summary(missed), passed)) == written


def test_lvf_tables_are_in_ns_with_sigma_equal_to_std_dev():
    cell = cells.load(LATCH)
    lvf = library.lvf_tables(cell, summary(), {"D_Q": True, "GATE_N_Q": True})
    rise = lvf["D_Q"]["cell_rise"]
    assert rise["sigma"][0][0] == pytest.approx(0.002, rel=1e-12)
    assert rise["std_dev"] == rise["sigma"]
    assert rise["mean_shift"][3][3] == pytest.approx(0.008 * 1.33, rel=1e-12)
    assert rise["skewness"][0][0] == 1.0


def test_verdict_of_an_earlier_sensitivity_run_is_refused():
    cell = cells.load(LATCH)
    found = {"rows": {label: {"linear_sigma": 2e-12} for label in LABELS}}
    library.check_current(found, summary(), cell)
    found["rows"]["D_Q/rise/delay"]["linear_sigma"] = 2e-12 * (1 + 0.9e-6)
    library.check_current(found, summary(), cell)
    found["rows"]["D_Q/rise/delay"]["linear_sigma"] = 2e-12 * (1 + 1.1e-6)
    with pytest.raises(library.LibraryError, match="predates the sensitivity run"):
        library.check_current(found, summary(), cell)


def test_area_comes_from_the_kit_lef():
    assert library.area_um2("sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72, rel=1e-9)
    with pytest.raises(library.LibraryError, match="nokit"):
        library.area_um2("sky130_fd_sc_hd__nokit_1")


def test_verdict_missing_a_figure_of_the_summary_is_refused():
    cell = cells.load(LATCH)
    found = {"rows": {"D_Q/rise/nokit": {"linear_sigma": 2e-12}}}
    with pytest.raises(library.LibraryError, match="D_Q/rise/nokit"):
        library.check_current(found, summary(), cell)
