# ----------------------------------------------------------------------------
# test_cells.py    cell descriptions, cell sets and index constants
# ----------------------------------------------------------------------------

import copy
import tomllib
from pathlib import Path

import pytest

from fanos import cells
from fanos.cells import CellError

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "cells"
SETS  = CASES / "sets"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
INV   = "sky130_fd_sc_hd__inv_1"
FLOP  = "sky130_fd_sc_hd__dfrtp_1"


def case_data(name="inverter"):
    with open(CASES / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


def parse_edited(edit, name="inverter"):
    data = copy.deepcopy(case_data(name))
    edit(data)
    return cells.parse(data, CASES / f"{name}.toml")


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


# ----------------------------------------------------------------------------
# Shipped descriptions
# ----------------------------------------------------------------------------

def test_latch_description_loads():
    cell = cells.load(LATCH, CELLS)
    assert cell.inputs == ["D", "GATE_N"]
    assert cell.outputs == ["Q"]
    assert [arc.name for arc in cell.arcs] == ["D_Q", "GATE_N_Q"]
    assert [(number, step.arc, step.edge) for number, step in cell.timed_steps] == [
        (0, "D_Q", "rise"), (1, "D_Q", "fall"), (4, "GATE_N_Q", "rise"), (7, "GATE_N_Q", "fall")]
    assert cell.arc("GATE_N_Q").type == "falling_edge"
    assert cell.source == CELLS / f"{LATCH}.toml"


def test_flop_description_times_its_reset_on_the_fall_alone():
    cell = cells.load(FLOP, CELLS)
    assert [(arc.name, arc.type, arc.edges) for arc in cell.arcs] == [
        ("CLK_Q", "rising_edge", ("rise", "fall")), ("RESET_B_Q", "clear", ("fall",))]
    assert [(number, step.arc, step.edge) for number, step in cell.timed_steps] == [
        (2, "CLK_Q", "rise"), (5, "CLK_Q", "fall"), (10, "RESET_B_Q", "fall")]
    assert (cell.steps[8].arc, cell.steps[8].edge) == ("", "rise")


def test_every_shipped_description_loads():
    names = cells.known_cells(CELLS)
    assert {LATCH, INV} <= set(names)
    for name in names:
        assert cells.load(name, CELLS).name == name


def test_unknown_arc_of_a_cell():
    cell = cells.load(INV, CELLS)
    with pytest.raises(CellError) as error:
        cell.arc("D_Q")
    assert one_line(error) == f"{INV} has no arc 'D_Q'"


def test_unknown_cell_lists_the_accepted_names():
    with pytest.raises(CellError) as error:
        cells.load("nokit", CELLS)
    accepted = ", ".join(cells.known_cells(CELLS))
    assert one_line(error) == f"unknown cell 'nokit': accepted {accepted}"
    assert LATCH in one_line(error) and INV in one_line(error)


def test_unknown_cell_in_an_empty_folder(tmp_path):
    with pytest.raises(CellError) as error:
        cells.load("nokit", tmp_path)
    assert one_line(error) == "unknown cell 'nokit': accepted none"


# ----------------------------------------------------------------------------
# Malformed descriptions
# ----------------------------------------------------------------------------

def test_case_inverter_parses():
    cell = cells.load("inverter", CASES)
    assert cell.load_index == (0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05)
    assert (cell.delay_ns, cell.drive_kohm) == (0.3, 10.0)


@pytest.mark.parametrize("name, words", [
    ("missing_outputs", "'outputs' missing from the cell"),
    ("one_direction",   "arc A_Y is not timed in both output directions"),
    ("still_step",      "does not move its pin"),
    ("unknown_sense",   "arc A_Y has sense 'inverting' or type 'combinational' outside "
                        "['negative_unate', 'non_unate', 'positive_unate']"),
    ("other_name",      "name 'inverter' differs from the file name"),
    ("garbled",         "Invalid value (at line 34, column 14)"),
])
def test_malformed_description(name, words):
    with pytest.raises(CellError) as error:
        cells.load(name, CASES)
    text = one_line(error)
    assert text.startswith(str(CASES / f"{name}.toml"))
    assert words in text


@pytest.mark.parametrize("kind", ["level", "clr", "Clear", "clear "])
def test_unknown_type(kind):
    def edit(data):
        data["arc"][0]["type"] = kind
    with pytest.raises(CellError, match=f"type '{kind}' outside"):
        parse_edited(edit)


def untimed_rise(data):
    data["arc"][0]["type"] = "clear"
    del data["stimulus"]["steps"][1]["arc"], data["stimulus"]["steps"][1]["edge"]


def test_clear_arc_timed_on_the_fall_alone():
    cell = parse_edited(untimed_rise)
    assert cell.arc("A_Y").edges == ("fall",)
    assert [(step.arc, step.edge) for _, step in cell.timed_steps] == [("A_Y", "fall")]


def test_clear_arc_timed_on_a_rise_is_refused():
    def edit(data):
        data["arc"][0]["type"] = "clear"
    with pytest.raises(CellError, match="times an unknown arc or edge"):
        parse_edited(edit)


def test_clear_arc_left_untimed_is_refused():
    def edit(data):
        untimed_rise(data)
        del data["stimulus"]["steps"][0]["arc"]
    with pytest.raises(CellError, match="arc A_Y is not timed in the output's fall"):
        parse_edited(edit)


@pytest.mark.parametrize("edge", ["down", "Rise"])
def test_step_waiting_for_an_unknown_edge_is_refused(edge):
    def edit(data):
        data["stimulus"]["steps"].append({"pin": "A", "to": 1, "edge": edge})
    with pytest.raises(CellError, match="waits for an unknown output edge"):
        parse_edited(edit)


def test_arc_joining_an_unknown_pin():
    def edit(data):
        data["arc"][0]["related"] = "B"
    with pytest.raises(CellError, match="arc A_Y joins unknown pins"):
        parse_edited(edit)


def test_two_arcs_sharing_a_name():
    def edit(data):
        data["arc"].append(dict(data["arc"][0]))
    with pytest.raises(CellError, match="two arcs share a name"):
        parse_edited(edit)


def test_pin_without_its_table():
    def edit(data):
        del data["pin"]["Y"]
    with pytest.raises(CellError, match=r"pin 'Y' has no \[pin.Y\] table"):
        parse_edited(edit)


@pytest.mark.parametrize("key", ["delay_ns", "drive_kohm"])
def test_estimate_key_missing(key):
    def edit(data):
        del data["estimate"][key]
    with pytest.raises(CellError, match=f"'{key}' missing from \\[estimate\\]"):
        parse_edited(edit)


def test_step_without_its_level():
    def edit(data):
        del data["stimulus"]["steps"][0]["to"]
    with pytest.raises(CellError, match="'to' missing from a step"):
        parse_edited(edit)


# ----------------------------------------------------------------------------
# Limits of the load index and the stimulus
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loads", [
    [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02],
    [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1],
    [0.0005, 0.001, 0.002, 0.002, 0.01, 0.02, 0.05],
    [0.0005, 0.001, 0.002, 0.001, 0.01, 0.02, 0.05],
    [0.0, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05],
])
def test_load_index_outside_its_limits(loads):
    def edit(data):
        data["load_index"] = loads
    with pytest.raises(CellError, match="load_index must hold 7 increasing positive loads"):
        parse_edited(edit)


def test_smallest_positive_first_load_is_accepted():
    def edit(data):
        data["load_index"][0] = 1e-9
    assert parse_edited(edit).load_index[0] == 1e-9


@pytest.mark.parametrize("level", [2, -1])
def test_start_level_other_than_0_or_1(level):
    def edit(data):
        data["stimulus"]["start"]["A"] = level
    with pytest.raises(CellError, match="start must set every input to 0 or 1"):
        parse_edited(edit)


def test_start_missing_an_input():
    def edit(data):
        data["stimulus"]["start"] = {}
    with pytest.raises(CellError, match="start must set every input to 0 or 1"):
        parse_edited(edit)


@pytest.mark.parametrize("pin, level", [("A", 2), ("B", 1)])
def test_step_to_an_unknown_pin_or_level(pin, level):
    def edit(data):
        data["stimulus"]["steps"][0].update(pin=pin, to=level)
    with pytest.raises(CellError, match="moves an unknown pin or to a level other than 0 or 1"):
        parse_edited(edit)


@pytest.mark.parametrize("arc, edge", [("B_Y", "fall"), ("A_Y", "down"), ("A_Y", "")])
def test_step_timing_an_unknown_arc_or_edge(arc, edge):
    def edit(data):
        data["stimulus"]["steps"][0].update(arc=arc, edge=edge)
    with pytest.raises(CellError, match="times an unknown arc or edge"):
        parse_edited(edit)


def test_arc_timed_twice_in_one_direction():
    def edit(data):
        data["stimulus"]["steps"][1]["edge"] = "fall"
    with pytest.raises(CellError, match="arc A_Y is not timed in both output directions"):
        parse_edited(edit)


# ----------------------------------------------------------------------------
# Cell sets
# ----------------------------------------------------------------------------

def test_set_with_comments_and_blank_lines():
    assert cells.read_set(SETS / "commented.txt", CELLS) == [INV, LATCH]


def test_shipped_set_reads():
    assert cells.read_set(ROOT / "sets" / "powertrain.txt", CELLS) == [LATCH, INV]


def test_set_of_comments_only():
    path = SETS / "empty.txt"
    with pytest.raises(CellError) as error:
        cells.read_set(path, CELLS)
    assert one_line(error) == f"cell set {path} names no cell"


def test_set_of_no_bytes(tmp_path):
    path = tmp_path / "nothing.txt"
    path.write_text("")
    with pytest.raises(CellError, match="names no cell"):
        cells.read_set(path, CELLS)


def test_set_naming_an_unknown_cell():
    with pytest.raises(CellError) as error:
        cells.read_set(SETS / "unknown.txt", CELLS)
    assert one_line(error).startswith("unknown cell 'nokit': accepted ")


def test_set_naming_a_cell_twice():
    path = SETS / "twice.txt"
    with pytest.raises(CellError) as error:
        cells.read_set(path, CELLS)
    assert one_line(error) == f"cell set {path} names {LATCH} more than once"


def test_set_with_two_names_on_a_line():
    path = SETS / "two_a_line.txt"
    with pytest.raises(CellError) as error:
        cells.read_set(path, CELLS)
    assert one_line(error) == f"{path}:5: one cell name a line, found '{LATCH} {INV}'"


def test_set_file_missing(tmp_path):
    path = tmp_path / "nokit.txt"
    with pytest.raises(CellError) as error:
        cells.read_set(path, CELLS)
    assert one_line(error) == f"cell set {path} not found"


def test_set_with_dos_line_endings():
    assert cells.read_set(SETS / "crlf.txt", CELLS) == [LATCH, INV]


@pytest.mark.parametrize("content, line, offset", [
    (b"\xff\xfe" + INV.encode(), 1, 0),
    (f"{INV}\n".encode() + b"\x00\x00", 2, len(INV) + 1),
    (f"{INV}\n{LATCH}\n".encode() + b"sky130_\xc3(", 3, len(INV) + len(LATCH) + 9),
    (f"{INV}\x1f\n".encode(), 1, len(INV)),
    (f"{INV}\n\x7f".encode(), 2, len(INV) + 1),
    (b"\x00\n\xff", 1, 0),
    (b"\xff\n\x00", 1, 0),
])
def test_set_of_binary_bytes_names_file_and_line(tmp_path, content, line, offset):
    path = tmp_path / "binary.txt"
    path.write_bytes(content)
    with pytest.raises(CellError) as error:
        cells.read_set(path, CELLS)
    assert one_line(error) == f"{path}:{line}: not text at byte offset {offset}"


# ----------------------------------------------------------------------------
# Index constants
# ----------------------------------------------------------------------------

def test_transition_index_spans_10_ps_to_5_ns_evenly_in_log():
    index = cells.TRANSITION_INDEX
    assert len(index) == 7
    assert index[0] == 0.01 and index[-1] == 5.0
    ratios = [b / a for a, b in zip(index, index[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-6)
    assert ratios[0] == pytest.approx(500.0 ** (1 / 6), rel=1e-6)


@pytest.mark.parametrize("parts", [1, 2, 3, 4])
def test_refined_index_keeps_its_points_and_splits_evenly_in_log(parts):
    index = cells.refined(cells.TRANSITION_INDEX, parts)
    assert len(index) == 6 * parts + 1
    assert index[::parts] == cells.TRANSITION_INDEX
    for low, high in zip(cells.TRANSITION_INDEX, cells.TRANSITION_INDEX[1:]):
        inner = [x for x in index if low <= x <= high]
        ratios = [b / a for a, b in zip(inner, inner[1:])]
        assert ratios == pytest.approx([(high / low) ** (1 / parts)] * parts, rel=1e-6)


def test_refined_index_of_two_points():
    assert cells.refined((1.0, 4.0), 2) == (1.0, 2.0, 4.0)


@pytest.mark.parametrize("refine", [1, 4])
def test_index_refine_at_its_limits(refine):
    def edit(data):
        data["index_refine"] = refine
    cell = parse_edited(edit)
    assert len(cell.transition_index) == len(cell.table_loads) == 6 * refine + 1
    assert cell.reference == (cells.TRANSITION_INDEX[3], cell.load_index[3])
    assert cell.reference[0] in cell.transition_index
    assert cell.reference[1] in cell.table_loads


@pytest.mark.parametrize("refine", [0, 5, True, 2.0, "2"])
def test_index_refine_past_its_limits(refine):
    def edit(data):
        data["index_refine"] = refine
    with pytest.raises(CellError, match="index_refine must be a whole number from 1 to 4"):
        parse_edited(edit)


def test_index_refine_defaults_to_1():
    cell = cells.load("inverter", CASES)
    assert cell.refine == 1
    assert cell.transition_index == cells.TRANSITION_INDEX
    assert cell.table_loads == cell.load_index


def test_sigma_points_and_reference_point_lie_in_the_index():
    assert cells.SIGMA_POINTS == (0, 2, 4, 6)
    assert all(0 <= row < len(cells.TRANSITION_INDEX) for row in cells.REFERENCE_POINT)
    assert cells.REFERENCE_POINT == (3, 3)


@pytest.mark.parametrize("key, value", [("edge_ps", 0.0), ("edge_kohm", -8.5),
                                        ("drive_kohm", True), ("delay_ns", "1.2")])
def test_estimate_that_is_not_a_positive_number_is_refused(key, value):
    def edit(data):
        data["estimate"][key] = value
    with pytest.raises(CellError, match=f"\\[estimate\\] {key} must be a positive number"):
        parse_edited(edit)


def test_estimate_without_its_edge_bound_is_refused():
    def edit(data):
        del data["estimate"]["edge_kohm"]
    with pytest.raises(CellError, match="'edge_kohm' missing from \\[estimate\\]"):
        parse_edited(edit)


# ----------------------------------------------------------------------------
# Sigma index and left-out corners
# ----------------------------------------------------------------------------

def test_sigma_index_defaults_to_the_plan():
    cell = cells.load("inverter", CASES)
    assert cell.sigma.slews == cell.sigma.loads == (0, 2, 4, 6)
    assert cell.sigma_slews == (0.01, cells.TRANSITION_INDEX[2], cells.TRANSITION_INDEX[4], 5.0)
    assert cell.unseen_points() == [cell.reference,
                                    (cells.TRANSITION_INDEX[5], cell.load_index[5])]


def test_unseen_point_between_index_points_lies_evenly_in_log():
    def edit(data):
        data["sigma"] = {"slews": [0, 2, 3, 4, 5, 6], "loads": [0, 2, 3, 4, 5, 6],
                         "unseen": [[5.5, 5.5], [1, 1]]}
    cell = parse_edited(edit)
    slew, load = cell.unseen_points()[0]
    assert slew == pytest.approx((cells.TRANSITION_INDEX[5] * 5.0) ** 0.5, rel=1e-6)
    assert load == pytest.approx((cell.load_index[5] * cell.load_index[6]) ** 0.5, rel=1e-6)
    assert len(cell.unseen_points()) == 2


@pytest.mark.parametrize("sigma, message", [
    ({"slews": [0, 2, 4]},                       "slews must be increasing positions"),
    ({"loads": [0, 4, 2, 6]},                    "loads must be increasing positions"),
    ({"loads": [0, 2.5, 2.5, 6]},                "loads must be increasing positions"),
    ({"loads": [0.5, 2, 6]},                     "loads must be increasing positions"),
    ({"loads": [0, 2, 6.5]},                     "loads must be increasing positions"),
    ({"loads": [0, "2", 6]},                     "loads must be increasing positions"),
    ({"unseen": [[5, 6]]},                       "is not two positions inside the index"),
    ({"unseen": [[0, 5]]},                       "is not two positions inside the index"),
    ({"unseen": [[4, 4]]},                       "lies on the sigma index"),
    ({"unseen": [[1, 1]]},                       "needs an unseen point in the last interval"),
    ({"unseen": [[3.9, 4.1]]},                   "needs an unseen point in the last interval"),
    ({"slews": [0, 2, 3, 4, 6], "loads": [0, 2, 3, 4, 6], "unseen": [[5, 5]]},
     "needs at least two unseen points"),
    ({"unseen": [[4.1, 3.9]]},                   "needs an unseen point in the last interval"),
    ({"unseen": "5 5"},                          "unseen must be a list of points"),
    ({"unseen": 5},                              "unseen must be a list of points"),
    ({"unseen": [[5, 5], [5, 5]]},               "names an unseen point twice"),
    ({"unseen": [[5, 5], [3, 3]]},               "names an unseen point twice"),
    ({"steps": [0, 6]},                          "unknown keys steps"),
])
def test_bad_sigma_index_is_refused(sigma, message):
    def edit(data):
        data["sigma"] = sigma
    with pytest.raises(CellError, match=message) as error:
        parse_edited(edit)
    one_line(error)


def test_fractional_sigma_position_lies_between_index_points_in_log():
    def edit(data):
        data["sigma"] = {"slews": [0, 2, 4, 5, 5.5, 6], "loads": [0, 2, 4, 5.5, 6],
                         "unseen": [[1, 1], [5.75, 5.75]]}
    cell = parse_edited(edit)
    assert cell.sigma.slews == (0, 2, 4, 5, 5.5, 6)
    assert isinstance(cell.sigma.slews[0], int) and isinstance(cell.sigma.slews[4], float)
    assert cell.sigma_slews[4] == pytest.approx((cells.TRANSITION_INDEX[5] * 5.0) ** 0.5,
                                                rel=1e-6)
    assert cell.sigma_loads[3] == pytest.approx((cell.load_index[5] * cell.load_index[6]) ** 0.5,
                                                rel=1e-6)
    assert cell.sigma_slews[3] == cells.TRANSITION_INDEX[5]
    assert cell.unseen_points()[-1][0] == pytest.approx(
        cells.TRANSITION_INDEX[5] ** 0.25 * 5.0 ** 0.75, rel=1e-6)


def test_unseen_point_on_a_fractional_sigma_position_is_refused():
    def edit(data):
        data["sigma"] = {"slews": [0, 2, 4, 5.5, 6], "loads": [0, 2, 4, 5.5, 6],
                         "unseen": [[1, 1], [5.5, 5.5]]}
    with pytest.raises(CellError, match="lies on the sigma index"):
        parse_edited(edit)


def test_index_that_grows_moves_its_unseen_points():
    before = cells.SigmaIndex((0, 2, 3, 4, 5, 6), (0, 2, 3, 4, 5, 6), ((1, 1), (5.5, 5.5)))
    after = cells.grow(before, 5.5, 5.5)
    assert after.slews == after.loads == (0, 2, 3, 4, 5, 5.5, 6)
    assert after.unseen == ((1, 1), (5.25, 5.25), (5.75, 5.75))
    assert after.grown == ((5.5, 5.5),)

    # Growing again where a moved point missed halves its interval once more
    again = cells.grow(after, 5.75, 5.75)
    assert again.slews == (0, 2, 3, 4, 5, 5.5, 5.75, 6)
    assert again.unseen == ((1, 1), (5.25, 5.25), (5.625, 5.625), (5.875, 5.875))
    assert again.grown == ((5.5, 5.5), (5.75, 5.75))


def test_index_that_grows_at_the_first_unseen_point_keeps_the_last():
    before = cells.SigmaIndex((0, 2, 4, 6), (0, 2, 4, 6), ((1, 1), (5, 5)))
    after = cells.grow(before, 1, 1)
    assert after.slews == (0, 1, 2, 4, 6)
    assert after.unseen == ((0.5, 0.5), (1.5, 1.5), (5, 5))
    assert all(isinstance(value, int) for value in after.slews)


@pytest.mark.parametrize("place", [0, 6, 7, -1])
def test_index_grown_outside_its_inner_positions_is_refused(place):
    before = cells.SigmaIndex((0, 2, 4, 6), (0, 2, 4, 6), ((1, 1), (5, 5)))
    with pytest.raises(CellError, match="lies outside the sigma"):
        cells.grow(before, place, 3)


def test_grown_index_reads_back_from_its_lines():
    grown = cells.grow(cells.SigmaIndex((0, 2, 3, 4, 5, 6), (0, 2, 3, 4, 5, 6),
                                        ((1, 1), (5.5, 5.5))), 5.5, 5.5)
    table = tomllib.loads("\n".join(cells.sigma_lines(grown)))

    def edit(data):
        data["sigma"] = table
    assert parse_edited(edit).sigma == grown


@pytest.mark.parametrize("grown, message", [
    ([[5.5, 5.5]],  "grown position [5.5, 5.5] is not an inner position of both axes"),
    ([[0, 2]],      "grown position [0, 2] is not an inner position"),
    ([[2, "x"]],    "is not an inner position"),
    ([2, 2],        "grown position 2 is not"),
    ("2",           "grown must be a list of positions"),
])
def test_garbled_grown_positions_are_refused(grown, message):
    def edit(data):
        data["sigma"] = {"grown": grown}
    with pytest.raises(CellError, match=message.replace("[", "\\[").replace("]", "\\]")) as error:
        parse_edited(edit)
    one_line(error)


def test_unseen_point_just_inside_the_last_interval_is_taken():
    def edit(data):
        data["sigma"] = {"unseen": [[4.01, 4.01]]}
    assert parse_edited(edit).sigma.unseen == ((4.01, 4.01),)


@pytest.mark.parametrize("left_out", [{"cold40": ""}, {"cold40": 13.9}, "cold40"])
def test_left_out_corner_needs_a_reason(left_out):
    def edit(data):
        data["left_out"] = left_out
    with pytest.raises(CellError, match="\\[left_out\\] must give each corner a reason"):
        parse_edited(edit)


def test_left_out_corners_are_read():
    def edit(data):
        data["left_out"] = {"cold40": "own kit median 13.9%"}
    assert parse_edited(edit).left_out == {"cold40": "own kit median 13.9%"}


def test_sigma_positions_follow_a_refined_index():
    def edit(data):
        data["index_refine"] = 2
    cell = parse_edited(edit)
    assert cell.sigma.slews == cell.sigma.loads == (0, 4, 8, 12)
    assert cell.sigma.unseen == ((10, 10),)
    assert cell.reference_position == (6, 6)
    assert cell.sigma_slews == (0.01, cells.TRANSITION_INDEX[2], cells.TRANSITION_INDEX[4], 5.0)
    assert cell.unseen_points()[0] == cell.reference


def test_refined_sigma_index_reaches_its_last_position():
    def edit(data):
        data["index_refine"] = 2
        data["sigma"] = {"slews": list(range(13)), "loads": list(range(13)),
                         "unseen": [[0.5, 0.5], [11.5, 11.5]]}
    cell = parse_edited(edit)
    assert len(cell.sigma_slews) == 13
    assert cell.unseen_points()[1][0] == pytest.approx((cell.transition_index[11] * 5.0) ** 0.5,
                                                       rel=1e-6)

    def past(data):
        edit(data)
        data["sigma"]["slews"] = list(range(14))
    with pytest.raises(CellError, match="slews must be increasing positions from 0 to 12"):
        parse_edited(past)


def test_sigma_that_is_not_a_table_is_refused():
    def edit(data):
        data["sigma"] = 3
    with pytest.raises(CellError, match="\\[sigma\\] must be a table"):
        parse_edited(edit)


def test_left_out_reason_of_two_lines_is_refused():
    def edit(data):
        data["left_out"] = {"cold40": "first line\nsecond line"}
    with pytest.raises(CellError, match="reason of one line"):
        parse_edited(edit)
