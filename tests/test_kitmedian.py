# ----------------------------------------------------------------------------
# test_kitmedian.py    per-cell medians from signoff's reference tables
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from fanos import kitmedian
from fanos.kitmedian import KitMedianError

CASES = Path(__file__).parent / "cases" / "kitmedian"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
INV   = "sky130_fd_sc_hd__inv_1"


def test_medians_by_hand():
    found = kitmedian.medians(CASES / "two_cells")
    figure, cells = found["cold40"]
    assert figure == 5.0
    assert cells[LATCH] == (3, pytest.approx(5.0))
    assert cells[INV] == (4, pytest.approx((5.0 + 11.0) / 2))
    assert found["hot100"][1][LATCH] == (1, pytest.approx(10.1))


@pytest.mark.parametrize("case, holds, misses", [
    ("two_cells", ("cold40", INV),   ("hot100", LATCH)),
    ("swapped",   ("cold40", INV),   ("cold40", LATCH)),
])
def test_verdicts_in_either_order(case, holds, misses):
    lines = kitmedian.report_lines(kitmedian.medians(CASES / case), "test")

    def verdict(corner, cell):
        return next(line for line in lines if line.startswith(corner) and cell in line).split()[-1]
    assert verdict(*holds) == "holds"
    assert verdict(*misses) == "misses"


def test_median_exactly_at_the_bound_holds():
    lines = kitmedian.report_lines(kitmedian.medians(CASES / "swapped"), "test")
    assert any(INV in line and line.endswith("10.00 holds") for line in lines)


@pytest.mark.parametrize("case, message", [
    ("garbled",     "own_ps or kit_ps is not a number"),
    ("no_figure",   "reference tables for corners hot100 against figures for cold40"),
    ("no_table",    "reference tables for corners cold40 against figures for cold40, hot100"),
    ("bad_report",  "report.json holds no readable reference figures"),
    ("no_median",   "report.json holds no kit-table median"),
    ("other_header", "header cell,arc,own_ps,kit_ps is not"),
    ("no_cell",     "no cell name"),
    ("empty",       "is empty"),
    ("nokit",       "report.json not found"),
])
def test_bad_signoff_output_fails(case, message):
    with pytest.raises(KitMedianError, match=message) as error:
        kitmedian.medians(CASES / case)
    assert "\n" not in str(error.value)


def test_missing_reference_tables_fail(tmp_path):
    shutil.copy(CASES / "swapped" / "report.json", tmp_path / "report.json")
    with pytest.raises(KitMedianError, match="reference tables for corners none against"):
        kitmedian.medians(tmp_path)


def test_short_row_fails(tmp_path):
    (tmp_path / "table.csv").write_text(",".join(kitmedian.COLUMNS) + f"\n{INV},A-Y,1,2\n")
    with pytest.raises(KitMedianError, match="4 fields against 7"):
        kitmedian.read_reference(tmp_path / "table.csv")


def test_command_fails_with_one_line(capsys):
    assert kitmedian.main([str(CASES / "garbled")]) == 1
    assert capsys.readouterr().err.count("\n") == 1


def test_constraint_entries_are_left_out_of_the_median(tmp_path):
    rows = [f"{LATCH},D-Q,combinational,cell_rise,0 0,110,100",
            f"{LATCH},D-Q,combinational,cell_fall,0 0,95,100",
            f"{LATCH},GATE_N-D,setup_rising,rise_constraint,0 0,300,100",
            f"{LATCH},GATE_N-D,hold_rising,fall_constraint,0 0,-50,100"]
    (tmp_path / "table.csv").write_text(",".join(kitmedian.COLUMNS) + "\n" + "\n".join(rows) + "\n")
    assert kitmedian.read_reference(tmp_path / "table.csv") == {LATCH: [
        pytest.approx(10.0), pytest.approx(5.0)]}
