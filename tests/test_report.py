# ----------------------------------------------------------------------------
# test_report.py    pending-list rows that fanos mc and CI read
# ----------------------------------------------------------------------------

from fanos import corners, report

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


def test_accuracy_rows_are_found_and_others_are_not(tmp_path):
    path = pending(tmp_path, "gate:sens_mc  missed\nfanos:reference:cold40  missed\n"
                             "fanos:liberty:hot100/present  not built yet\n"
                             "check:step_halving  a miss\n# gate:commented  out\n")
    assert report.accuracy_rows(path) == ["fanos:reference:cold40", "gate:sens_mc"]
    assert report.accuracy_rows(pending(tmp_path, "check:x  a miss\n")) == []


def test_the_committed_list_holds_no_accuracy_row():
    assert report.accuracy_rows() == []
