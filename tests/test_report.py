# ----------------------------------------------------------------------------
# test_report.py    pending-list rows that fanos mc and CI read
# ----------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path

import pytest

from fanos import cells, corners, library, report

LATCH = "sky130_fd_sc_hd__dlxtn_1"


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_pending_keys_skip_comments_and_blank_lines(tmp_path):
    path = pending(tmp_path, "# heading\n\n  cell:x   not built yet\ncheck:y  a miss\n")
    assert report.pending_keys(path) == {"cell:x", "check:y"}
    assert report.pending_keys(tmp_path / "nokit") == set()


def test_unlisted_misses_in_both_orders():
    corner = corners.load("corners.toml").get("hot125")
    listed = {f"lvf:hot125:{LATCH}:D_Q"}
    assert report.unlisted_misses({"D_Q": False, "GATE_N_Q": False}, corner, LATCH, listed) \
        == [f"lvf:hot125:{LATCH}:GATE_N_Q"]
    assert report.unlisted_misses({"GATE_N_Q": False, "D_Q": False}, corner, LATCH, listed) \
        == [f"lvf:hot125:{LATCH}:GATE_N_Q"]
    assert report.unlisted_misses({"D_Q": False, "GATE_N_Q": True}, corner, LATCH, listed) == []


def test_miss_at_another_seed_is_listed_by_its_seed():
    corner = type("Corner", (), {"name": "hot125"})()
    listed = {f"mc:seed20261221:hot125:{LATCH}:GATE_N_Q"}
    passed = {"D_Q": True, "GATE_N_Q": False}
    assert report.unlisted_misses(passed, corner, LATCH, listed, 20261221) == []
    assert report.unlisted_misses(passed, corner, LATCH, listed, 12) == [
        f"lvf:hot125:{LATCH}:GATE_N_Q"]
    assert report.unlisted_misses(passed, corner, LATCH, listed) == [
        f"lvf:hot125:{LATCH}:GATE_N_Q"]


def test_a_listed_miss_at_the_ci_seed_fails_ci(tmp_path):
    path = pending(tmp_path, f"mc:seed11:hot125:{LATCH}:GATE_N_Q  a miss\n"
                             f"mc:seed20261221:hot125:{LATCH}:GATE_N_Q  a miss\n")
    assert report.accuracy_rows(path) == [f"mc:seed11:hot125:{LATCH}:GATE_N_Q"]


def test_accuracy_rows_are_found_and_others_are_not(tmp_path):
    path = pending(tmp_path, "gate:sens_mc  missed\nfanos:reference:cold40  missed\n"
                             "fanos:liberty:hot100/present  not built yet\n"
                             "check:step_halving  a miss\n# gate:commented  out\n")
    assert report.accuracy_rows(path) == ["fanos:reference:cold40", "gate:sens_mc"]
    assert report.accuracy_rows(pending(tmp_path, "check:x  a miss\n")) == []


def test_the_committed_list_holds_no_accuracy_row():
    assert report.accuracy_rows() == []


def test_every_left_out_cell_stands_on_the_list():
    listed = report.pending_keys()
    for name in cells.known_cells():
        for corner in cells.load(name).left_out:
            assert f"fanos:liberty:{name}/{corner}/present" in listed, (name, corner)


def test_a_set_whose_every_cell_is_left_out_fails(tmp_path, monkeypatch):
    table = corners.load("corners.toml")
    monkeypatch.setattr(cells, "load", lambda name: dataclasses.replace(
        cells.parse(tomllib.loads(Path(f"cells/{name}.toml").read_text()),
                    Path(f"cells/{name}.toml")),
        left_out={"cold40": "a test reason"}))
    with pytest.raises(library.LibraryError, match="every cell of the set is left out at cold40"):
        library.write([LATCH], table.get("cold40"), table, tmp_path, tmp_path, "test")


def test_lvf_expected_leaves_out_listed_and_left_out_cells(tmp_path):
    names = [LATCH, "sky130_fd_sc_hd__inv_1"]
    empty = pending(tmp_path, "# nothing\n")
    assert report.lvf_expected("hot125", names, empty) == names
    assert report.lvf_expected("hot125", names[::-1], empty) == names[::-1]
    listed = pending(tmp_path, f"lvf:hot125:{LATCH}:D_Q  a miss\n")
    assert report.lvf_expected("hot125", names, listed) == ["sky130_fd_sc_hd__inv_1"]
    assert report.lvf_expected("cold40", names, listed) == [LATCH]


def test_unlisted_lvf_in_both_orders():
    corner = corners.load("corners.toml").get("hot125")
    listed = {f"lvf:hot125:{LATCH}:D_Q"}
    inv = "sky130_fd_sc_hd__inv_1"
    for missed in ([(LATCH, "D_Q"), (inv, "A_Y")], [(inv, "A_Y"), (LATCH, "D_Q")]):
        assert report.unlisted_lvf(missed, corner, listed) == [f"lvf:hot125:{inv}:A_Y"]
    assert report.unlisted_lvf([(LATCH, "D_Q")], corner, listed) == []


def test_committed_libraries_leave_out_only_listed_lvf():
    corner = corners.load("corners.toml").get("hot125")
    listed = report.pending_keys()
    for name in cells.read_set("sets/powertrain.txt"):
        text = Path(f"lib/hot125/{name}.lib").read_text()
        missed = [(name, arc.name) for arc in cells.load(name).arcs
                  if f'related_pin : "{arc.related}"' in text and "ocv_sigma_cell_rise" not in text]
        assert report.unlisted_lvf(missed, corner, listed) == []
