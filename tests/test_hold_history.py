# ----------------------------------------------------------------------------
# test_hold_history.py    glitch holds after a recent edge of the pin
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from fanos import cells, constraints, corners, netlist, tables
from support import group_of, table_values, timing_block

ROOT = Path(__file__).resolve().parents[1]
PS   = 1e-12
NS   = 1e-9

# The constrained pin takes its old value 4.5 ns before the related edge's
# middle, just before a 5 ns related ramp begins, and the output follows
# it as that ramp begins. The constrained ramp is 0.01 ns. The latch case
# is the fall edge alone from an open latch; the removal takes the stimulus
# of dfrtp_1's description at that history.
RELATED  = 5.0
PIN      = 0.01
HISTORY  = 4.5 * NS

LATCH_HOLD = {
    "name": "D_hold", "type": "hold_rising", "related": "GATE_N", "pin": "D", "output": "Q",
    "criterion": "glitch", "timed_from": "related", "start": {"D": 0, "GATE_N": 0},
    "steps": [{"pin": "D",      "to": 1, "history": True},
              {"pin": "GATE_N", "to": 1, "edge": "fall"},
              {"pin": "D",      "to": 0, "edge": "fall", "moved": True}]}


def written(corner, cell, constraint, edge):
    """The committed table's value at the case's point, in s."""
    text = (ROOT / "lib" / corner / f"{cell}.lib").read_text()
    timing = timing_block(text, cell, constraint.pin, constraint.related, constraint.type)
    values = table_values(group_of(timing, f"{edge}_constraint"))
    row = constraints.CONSTRAINT_INDEX.index(RELATED)
    column = constraints.CONSTRAINT_INDEX.index(PIN)
    return values[row][column] * NS


# ----------------------------------------------------------------------------
# The written table against the boundary after a recent edge
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("cell_name, corner_name, case, edge", [
    pytest.param("sky130_fd_sc_hd__dlxtn_1", "hot100", LATCH_HOLD, "fall", id="dlxtn_1-hold-fall"),
    pytest.param("sky130_fd_sc_hd__dfrtp_1", "hot125", "RESET_B_removal", "rise",
                 id="dfrtp_1-removal-rise"),
])
def test_written_glitch_hold_covers_a_recent_edge(tmp_path, cell_name, corner_name, case, edge):
    table = corners.load(ROOT / "corners.toml")
    corner, thresholds = table.get(corner_name), table.thresholds()
    cell = cells.load(cell_name)
    constraint = cell.constraint(case) if isinstance(case, str) else \
        cells.parse_constraint(case, "case", cell.inputs, cell.outputs)
    path = tables.extracted_path(cell.name)
    subckt = netlist.read_subckt(path, cell.name)
    _, lines = tables.cell_models(subckt, corner)
    setting = constraints.Setting(cell, constraint, corner, thresholds, RELATED * NS, PIN * NS,
                                  subckt, path, lines, history=HISTORY)

    value = written(corner_name, cell_name, constraint, edge)
    found = constraints.search_point(tmp_path, setting, {edge: value},
                                     *constraints.committed_search(), grid=False)
    boundary = found["bisection"][edge]
    assert abs(value - boundary) <= max(0.05 * abs(boundary), 2 * PS), \
        (value / PS, boundary / PS)
