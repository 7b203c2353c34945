# ----------------------------------------------------------------------------
# test_library.py    which LVF tables reach the written library
# ----------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

import pytest

from fanos import cells, corners, liberty, library, sens

INV = "sky130_fd_sc_hd__inv_1"
LIBERTY_CASES = Path(__file__).parent / "cases" / "liberty" / "hot125"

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
        "interpolation": [{"slew": slew, "load": load,
                           "labels": {label: {"holds": (number, label) not in missed}
                                      for label in LABELS}}
                          for number, (slew, load) in enumerate(((0.224, 0.0115),
                                                                 (1.77, 0.0929)))],
        "reference": {label: {"std": 2e-12} for label in LABELS},
        "unconverged": {},
    }


@pytest.mark.parametrize("passed, missed, written", [
    ({"D_Q": True, "GATE_N_Q": True}, (), ["D_Q", "GATE_N_Q"]),
    ({"D_Q": True, "GATE_N_Q": False}, (), ["D_Q"]),
    ({"D_Q": False, "GATE_N_Q": True}, (), ["GATE_N_Q"]),
    ({"D_Q": True, "GATE_N_Q": True}, ((0, "D_Q/rise/delay"),), ["GATE_N_Q"]),
    ({"D_Q": True, "GATE_N_Q": True}, ((1, "D_Q/rise/delay"),), ["GATE_N_Q"]),
    ({"D_Q": True, "GATE_N_Q": True}, ((0, "GATE_N_Q/fall/transition"),), ["D_Q"]),
    ({"D_Q": True, "GATE_N_Q": True}, ((1, "GATE_N_Q/fall/transition"),), ["D_Q"]),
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


def unsettled(*labels):
    return {label: [{"point": "6_6", "sigma": 0.03e-12, "mean": -0.002e-12}] for label in labels}


def test_unconverged_labels_leave_out_only_their_tables():
    cell = cells.load(LATCH)
    made = dict(summary(), unconverged=unsettled("D_Q/fall/delay", "GATE_N_Q/rise/transition"))
    lvf = library.lvf_tables(cell, made, {"D_Q": True, "GATE_N_Q": True})
    assert lvf["D_Q"]["left_out"] == ["cell_fall"]
    assert lvf["GATE_N_Q"]["left_out"] == ["rise_transition"]
    assert "cell_fall" not in lvf["D_Q"] and "cell_rise" in lvf["D_Q"]
    notes = library.unconverged_notes(cell, type("Corner", (), {"name": "hot125"})(), made)
    assert notes == [
        f"{LATCH} hot125 D_Q/fall/delay: LVF table left out, sigma or mean shift unconverged "
        f"after two further halvings (6_6 sigma +0.0300 ps mean shift -0.0020 ps)",
        f"{LATCH} hot125 GATE_N_Q/rise/transition: LVF table left out, sigma or mean shift "
        f"unconverged after two further halvings (6_6 sigma +0.0300 ps mean shift -0.0020 ps)"]


def test_arc_whose_every_label_is_unconverged_carries_no_lvf():
    cell = cells.load(LATCH)
    made = dict(summary(), unconverged=unsettled(*[label for label in LABELS
                                                   if label.startswith("D_Q/")]))
    assert sorted(library.lvf_tables(cell, made, {"D_Q": True, "GATE_N_Q": True})) == [
        "GATE_N_Q"]


def test_summary_that_does_not_say_what_converged_is_refused():
    made = summary()
    del made["unconverged"]
    with pytest.raises(library.LibraryError, match="does not say which labels converged"):
        library.lvf_tables(cells.load(LATCH), made, {"D_Q": True, "GATE_N_Q": True})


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


# ----------------------------------------------------------------------------
# Sigma index of the summary and left-out corners
# ----------------------------------------------------------------------------

def test_summary_of_another_sigma_index_is_refused():
    cell = cells.load(LATCH)
    made = summary()
    made["sigma"] = sens.sigma_record(cell)
    library.check_sigma_index(made, cell)
    made["sigma"]["unseen"] = [[1, 1]]
    with pytest.raises(library.LibraryError, match="another sigma index"):
        library.check_sigma_index(made, cell)
    del made["sigma"]
    with pytest.raises(library.LibraryError, match="another sigma index"):
        library.check_sigma_index(made, cell)


def test_summary_of_the_earlier_form_is_refused():
    made = summary()
    made["interpolation"] = {label: {"holds": True} for label in LABELS}
    with pytest.raises(library.LibraryError, match="holds no interpolation checks"):
        library.lvf_tables(cells.load(LATCH), made, {"D_Q": True, "GATE_N_Q": True})


def left_out_at(corner):
    def load(name):
        cell = cells.parse(tomllib.loads(Path(f"cells/{name}.toml").read_text()),
                           Path(f"cells/{name}.toml"))
        return dataclasses.replace(cell, left_out={corner: "a test reason"}) \
            if name == INV else cell
    return load


def test_left_out_cell_is_not_written_and_its_old_file_goes(tmp_path, monkeypatch):
    table = corners.load("corners.toml")
    corner = table.get("hot125")
    monkeypatch.setattr(cells, "load", left_out_at("hot125"))
    monkeypatch.setattr(library, "results",
                        lambda cell, *rest, **options: (liberty.read_results(
                            LIBERTY_CASES / f"{cell.name}.json"), [], ["D_Q"]))
    stale = liberty.cell_path(tmp_path, corner, INV)
    stale.parent.mkdir(parents=True)
    stale.write_text("an earlier run's library")

    written, notes, missed = library.write([LATCH, INV], corner, table, tmp_path, tmp_path,
                                           "test")
    assert missed == [(LATCH, "D_Q")]
    assert [path.name for path in written] == [f"{LATCH}.lib", "fanos_hot125.lib"]
    assert not stale.exists()
    assert notes == [f"{INV} hot125: left out of the library, a test reason"]
    merged = liberty.merged_path(tmp_path, corner).read_text()
    assert f'cell ("{LATCH}")' in merged and INV not in merged


def test_left_out_corner_that_is_unknown_is_refused(tmp_path, monkeypatch):
    table = corners.load("corners.toml")
    monkeypatch.setattr(cells, "load", left_out_at("cold_40"))
    with pytest.raises(library.LibraryError, match="unknown corners cold_40: accepted cold40"):
        library.write([LATCH, INV], table.get("cold40"), table, tmp_path, tmp_path, "test")


def test_left_out_cell_is_written_when_asked(tmp_path, monkeypatch):
    table = corners.load("corners.toml")
    corner = table.get("hot125")
    monkeypatch.setattr(cells, "load", left_out_at("hot125"))
    monkeypatch.setattr(library, "results",
                        lambda cell, *rest, **options: (liberty.read_results(
                            LIBERTY_CASES / f"{cell.name}.json"), [], []))

    written, notes, _ = library.write([LATCH, INV], corner, table, tmp_path, tmp_path, "test",
                                      with_left_out=True)
    assert [path.name for path in written] == [f"{LATCH}.lib", f"{INV}.lib", "fanos_hot125.lib"]
    assert notes == [f"{INV} hot125: written although the description leaves it out, "
                     f"a test reason"]
