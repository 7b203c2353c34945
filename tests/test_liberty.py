# ----------------------------------------------------------------------------
# test_liberty.py    Liberty writer, merger, OpenSTA and Yosys checks
# ----------------------------------------------------------------------------

import copy
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fanos import liberty
from fanos.corners import Corner, load
from fanos.liberty import LibertyError
from support import block, group_of, table_values, timing_block

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty" / "hot125"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
INV   = "sky130_fd_sc_hd__inv_1"

# Values unlike the kit's, so that a test sees where each one came from
HEADER = {
    "time_unit":                     "1ns",
    "voltage_unit":                  "1V",
    "current_unit":                  "1mA",
    "pulling_resistance_unit":       "1kohm",
    "leakage_power_unit":            "1nW",
    "capacitive_load_unit":          (1.0, "pf"),
    "input_threshold_pct_rise":      48.0,
    "input_threshold_pct_fall":      52.0,
    "output_threshold_pct_rise":     49.0,
    "output_threshold_pct_fall":     51.0,
    "slew_lower_threshold_pct_rise": 21.0,
    "slew_lower_threshold_pct_fall": 19.0,
    "slew_upper_threshold_pct_rise": 79.0,
    "slew_upper_threshold_pct_fall": 81.0,
    "slew_derate_from_library":      0.9,
}

HOT125 = Corner("hot125", "ss", 1.60, 125.0, "", "automotive grade 1")
HOT150 = Corner("hot150", "ss", 1.60, 150.0, "", "model extrapolation")
COLD40 = Corner("cold40", "ss", 1.60, -40.0, "ss_n40C_1v60", "")


def results(cell=LATCH):
    return liberty.read_results(CASES / f"{cell}.json")


def arc_of(data, name):
    return next(arc for arc in data["arcs"] if arc["name"] == name)


def error_of(call, *arguments):
    with pytest.raises(LibertyError) as caught:
        call(*arguments)
    message = str(caught.value)
    assert "\n" not in message
    return message


# ----------------------------------------------------------------------------
# Reading back
# ----------------------------------------------------------------------------

def attribute(text, name):
    return re.search(rf"^\s*{name} : ([^;]*);", text, re.M).group(1)


# ----------------------------------------------------------------------------
# Header
# ----------------------------------------------------------------------------

def test_header_comes_from_the_header_and_the_corner():
    text = liberty.write_cell(results(), HEADER, HOT125)
    header = text[:text.index("cell (")]

    assert attribute(header, "nom_temperature") == "125.0"
    assert attribute(header, "nom_voltage") == "1.6"
    assert attribute(header, "nom_process") == "1.0"
    assert attribute(header, "input_threshold_pct_rise") == "48.0"
    assert attribute(header, "slew_upper_threshold_pct_fall") == "81.0"
    assert attribute(header, "slew_derate_from_library") == "0.9"
    assert attribute(header, "time_unit") == '"1ns"'
    assert attribute(header, "delay_model") == "table_lookup"
    assert attribute(header, "default_operating_conditions") == '"hot125"'
    assert "capacitive_load_unit (1.0, pf);" in header
    conditions = block(header, 'operating_conditions ("hot125")')
    assert attribute(conditions, "temperature") == "125.0"
    assert attribute(conditions, "voltage") == "1.6"
    for pin, level in (("VPWR", "1.6"), ("VGND", "0.0"), ("VPB", "1.6"),
                       ("VNB", "0.0")):
        assert f'voltage_map ("{pin}", {level});' in header
    assert "100" not in header


def test_header_of_the_cold_corner():
    data = results()
    data["corner"] = "cold40"
    header = liberty.write_cell(data, HEADER, COLD40).split("cell (")[0]
    assert attribute(header, "nom_temperature") == "-40.0"
    assert 'operating_conditions ("cold40")' in header


def test_header_from_the_corner_table():
    table = load(ROOT / "corners.toml")
    text = liberty.write_cell(results(), table.header, table.get("hot125"))
    header = text.split("cell (")[0]
    assert attribute(header, "nom_temperature") == "125.0"
    assert attribute(header, "slew_lower_threshold_pct_rise") == "20.0"


def test_corner_given_as_a_table():
    corner = {"name": "hot125", "vdd": 1.6, "temp": 125, "label": ""}
    text = liberty.write_cell(results(), HEADER, corner)
    assert attribute(text, "nom_temperature") == "125.0"


def test_header_key_missing():
    header = dict(HEADER)
    del header["slew_derate_from_library"]
    message = error_of(liberty.write_cell, results(), header, HOT125)
    assert "slew_derate_from_library" in message


def test_header_in_other_units():
    header = dict(HEADER, time_unit="1ps")
    assert "time_unit" in error_of(liberty.write_cell, results(), header, HOT125)
    header = dict(HEADER, capacitive_load_unit=(1.0, "ff"))
    assert "capacitive_load_unit" in error_of(liberty.write_cell, results(),
                                              header, HOT125)


def test_results_of_another_corner():
    message = error_of(liberty.write_cell, results(), HEADER, HOT150)
    assert "hot125" in message and "hot150" in message


# ----------------------------------------------------------------------------
# Comments
# ----------------------------------------------------------------------------

def test_first_comment_names_the_command_and_commit():
    first = ("/* Generated by fanos lib: `fanos lib --corner hot125 -o build/` "
             "at commit 0000000. */")
    text = liberty.write_cell(results(), HEADER, HOT125)
    assert text.splitlines()[0] == first
    merged = liberty.merge([results(LATCH), results(INV)], HEADER, HOT125)
    assert merged.splitlines()[0] == first


def test_model_extrapolation_at_hot150():
    data = results()
    data["corner"] = "hot150"
    text = liberty.write_cell(data, HEADER, HOT150)
    comments = " ".join(re.findall(r"/\*.*?\*/", text))
    assert "model extrapolation" in comments
    assert "model extrapolation" not in liberty.write_cell(results(), HEADER,
                                                           HOT125)
    merged = liberty.merge([data], HEADER, HOT150)
    assert "model extrapolation" in merged.split("library (")[0]


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def test_latch_cell():
    data = results()
    cell = block(liberty.write_cell(data, HEADER, HOT125), f'cell ("{LATCH}")')

    assert attribute(cell, "area") == "15.0144"
    latch = block(cell, 'latch ("IQ", "IQ_N")')
    assert attribute(latch, "data_in") == '"D"'
    assert attribute(latch, "enable") == '"!GATE_N"'

    for pin, kind, bias in (("VGND", "primary_ground", '"VNB"'),
                            ("VPWR", "primary_power", '"VPB"'),
                            ("VNB", "pwell", None), ("VPB", "nwell", None)):
        group = block(cell, f'pg_pin ("{pin}")')
        assert attribute(group, "pg_type") == kind
        if bias:
            assert attribute(group, "related_bias_pin") == bias
        else:
            assert "related_bias_pin" not in group

    gate = block(cell, 'pin ("GATE_N")')
    assert attribute(gate, "clock") == "true"
    assert attribute(gate, "rise_capacitance") == "0.001774"
    assert attribute(gate, "fall_capacitance") == "0.001651"
    assert attribute(gate, "capacitance") == "0.0017125"
    data_pin = block(cell, 'pin ("D")')
    assert "clock" not in data_pin
    output = block(cell, 'pin ("Q")')
    assert attribute(output, "function") == '"IQ"'
    assert attribute(output, "direction") == "output"
    for pin in (gate, data_pin, output):
        assert attribute(pin, "related_power_pin") == '"VPWR"'
        assert attribute(pin, "related_ground_pin") == '"VGND"'

    timing = timing_block(cell, LATCH, "Q", "GATE_N")
    assert attribute(timing, "timing_type") == "falling_edge"
    assert attribute(timing, "timing_sense") == "non_unate"


def test_tables_keep_seven_significant_digits():
    data = results()
    text = liberty.write_cell(data, HEADER, HOT125)
    timing = timing_block(text, LATCH, "Q", "D")
    arc = arc_of(data, "D_Q")
    for table in liberty.DELAY_TABLES:
        group = group_of(timing, table)
        slews = ", ".join(map(liberty.number, data["index_1"]))
        loads = ", ".join(map(liberty.number, data["index_2"]["Q"]))
        assert f'index_1 ("{slews}");' in group
        assert f'index_2 ("{loads}");' in group
        np.testing.assert_allclose(table_values(group), arc[table],
                                   rtol=5e-7)

    lvf = data["lvf"]["D_Q"]
    for table in liberty.DELAY_TABLES:
        for form in liberty.LVF_FORMS:
            group = group_of(timing, f"ocv_{form}_{table}")
            assert ('sigma_type : early_and_late;' in group) == (form == "sigma")
            assert '("ocv_delay_4x4")' in group
            np.testing.assert_allclose(table_values(group),
                                       lvf[table][form], rtol=5e-7)


def test_number_format():
    assert liberty.number(0.123456789) == "0.1234568"
    assert liberty.number(1.5e-5) == "0.000015"
    assert liberty.number(125) == "125.0"
    assert "e" not in liberty.number(2.5e-9)


def test_sigma_template_under_both_names():
    text = liberty.write_cell(results(), HEADER, HOT125)
    for group in ("ocv_table_template", "lu_table_template"):
        template = block(text, f'{group} ("ocv_delay_4x4")')
        assert attribute(template, "variable_1") == "input_net_transition"
        assert attribute(template, "variable_2") == "total_output_net_capacitance"


def test_arc_without_lvf_has_no_ocv_groups():
    data = results()
    del data["lvf"]["GATE_N_Q"]
    text = liberty.write_cell(data, HEADER, HOT125)
    assert "ocv_" not in timing_block(text, LATCH, "Q", "GATE_N")
    assert "ocv_sigma_cell_rise" in timing_block(text, LATCH, "Q", "D")

    del data["lvf"]
    text = liberty.write_cell(data, HEADER, HOT125)
    assert "ocv_" not in text


def test_recovery_with_its_rise_constraint_alone():
    data = results()
    index = [0.01, 2.5, 5.0]
    rows = [[0.12, 0.13, 0.15], [0.11, 0.125, 0.14], [0.09, 0.105, 0.16]]
    data["arcs"].append({"name": "D_recovery", "related": "GATE_N", "pin": "D",
                         "type": "recovery_rising", "index_1": index, "index_2": index,
                         "rise_constraint": rows})
    timing = timing_block(liberty.write_cell(data, HEADER, HOT125), LATCH, "D", "GATE_N")
    assert table_values(group_of(timing, "rise_constraint")) == rows
    assert "fall_constraint" not in timing

    del data["arcs"][-1]["rise_constraint"]
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "D_recovery" in message and "neither rise_constraint nor fall_constraint" in message


def test_constraint_sigma_only_when_given():
    data = results()
    index = [0.01, 0.2236068, 5.0]
    rows = [[0.12, 0.13, 0.15], [0.11, 0.125, 0.14], [0.09, 0.105, 0.16]]
    data["arcs"].append({"name": "D_setup", "related": "GATE_N", "pin": "D",
                         "type": "setup_rising", "index_1": index,
                         "index_2": index, "rise_constraint": rows,
                         "fall_constraint": rows})
    text = liberty.write_cell(data, HEADER, HOT125)
    timing = timing_block(text, LATCH, "D", "GATE_N")
    assert attribute(timing, "timing_type") == "setup_rising"
    assert table_values(group_of(timing, "rise_constraint")) == rows
    assert "ocv_" not in timing

    sigma = [[0.01, 0.011, 0.013], [0.012, 0.014, 0.015], [0.016, 0.017, 0.02]]
    data["lvf"]["D_setup"] = {"index_1": index, "index_2": index,
                              "rise_constraint": {"sigma": sigma},
                              "fall_constraint": {"sigma": sigma}}
    text = liberty.write_cell(data, HEADER, HOT125)
    timing = timing_block(text, LATCH, "D", "GATE_N")
    group = group_of(timing, "ocv_sigma_rise_constraint")
    assert '("ocv_constraint_3x3")' in group
    assert table_values(group) == sigma
    assert "ocv_sigma_fall_constraint" in timing
    assert "constraiint" not in text
    template = block(text, 'ocv_table_template ("ocv_constraint_3x3")')
    assert attribute(template, "variable_1") == "related_pin_transition"

    data["lvf"]["D_setup"]["rise_constraint"] = {"std_dev": sigma}
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "D_setup" in message and "rise_constraint sigma" in message


def clear_of_d(data):
    """The latch's D to Q arc turned into a clear, with its fall tables alone."""
    arc = arc_of(data, "D_Q")
    arc["type"] = "clear"
    for table in ("cell_rise", "rise_transition"):
        del arc[table], data["lvf"]["D_Q"][table]
    return data


def test_clear_arc_carries_its_fall_tables_alone():
    text = liberty.write_cell(clear_of_d(results()), HEADER, HOT125)
    timing = timing_block(text, LATCH, "Q", "D")
    assert attribute(timing, "timing_type") == "clear"
    assert attribute(timing, "timing_sense") == "positive_unate"
    groups = re.findall(r'^\s*(\w+) \("\w+"\) \{', timing, re.M)
    assert groups == ["cell_fall", "fall_transition"] + [
        f"ocv_{form}_{table}" for table in ("cell_fall", "fall_transition")
        for form in liberty.LVF_FORMS]


def test_clear_arc_without_its_fall_delay():
    data = clear_of_d(results())
    del arc_of(data, "D_Q")["cell_fall"]
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "D_Q" in message and "table cell_fall missing" in message


@pytest.mark.parametrize("kind", ["clr", "Clear", "clear_rising", ""])
def test_unknown_arc_type(kind):
    data = results()
    arc_of(data, "D_Q")["type"] = kind
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert f"D_Q: type {kind!r} is not one of" in message


# ----------------------------------------------------------------------------
# Bad results
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("table", liberty.DELAY_TABLES)
def test_missing_table(table):
    data = results()
    del arc_of(data, "GATE_N_Q")[table]
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert LATCH in message and "GATE_N_Q" in message and table in message


@pytest.mark.parametrize("form", liberty.LVF_FORMS)
def test_missing_lvf_table(form):
    data = results()
    del data["lvf"]["D_Q"]["cell_fall"][form]
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert LATCH in message and "D_Q" in message
    assert f"cell_fall {form}" in message

    data = results()
    del data["lvf"]["D_Q"]["rise_transition"]
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "D_Q" in message and "rise_transition" in message


def test_table_left_out_for_an_unconverged_label():
    data = results()
    del data["lvf"]["D_Q"]["cell_fall"]
    data["lvf"]["D_Q"]["left_out"] = ["cell_fall"]
    timing = timing_block(liberty.write_cell(data, HEADER, HOT125), LATCH, "Q", "D")
    assert "ocv_sigma_cell_fall" not in timing and "ocv_mean_shift_cell_fall" not in timing
    assert "ocv_sigma_cell_rise" in timing and "ocv_sigma_fall_transition" in timing


@pytest.mark.parametrize("left_out, words", [
    (["cell_fall", "cell_rise"], "table cell_rise is given and left out"),
    (["cell_nokit"], "left_out must list tables among"),
    ("cell_fall", "left_out must list tables among"),
])
def test_garbled_left_out_tables(left_out, words):
    data = results()
    del data["lvf"]["D_Q"]["cell_fall"]
    data["lvf"]["D_Q"]["left_out"] = left_out
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "D_Q" in message and words in message


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_value(value):
    data = results()
    arc_of(data, "D_Q")["cell_rise"][6][6] = value
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "D_Q" in message and "cell_rise" in message and "[6][6]" in message

    data = results()
    data["lvf"]["D_Q"]["cell_rise"]["skewness"][0][3] = value
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "skewness" in message and "[0][3]" in message

    data = results()
    data["index_1"][3] = value
    assert "index_1" in error_of(liberty.write_cell, data, HEADER, HOT125)


def test_value_not_a_number():
    data = results()
    arc_of(data, "D_Q")["fall_transition"][2][2] = "0.3"
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "fall_transition" in message and "[2][2]" in message


def test_wrong_shape():
    data = results()
    table = arc_of(data, "D_Q")["cell_fall"]
    for row in table:
        row.pop()
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "cell_fall" in message and "7x6" in message and "7x7" in message

    data = results()
    arc_of(data, "D_Q")["rise_transition"].pop()
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "6x7" in message

    data = results()
    arc_of(data, "D_Q")["cell_rise"][4].append(1.0)
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "cell_rise" in message and "rows of 7 to 8" in message

    data = results()
    data["lvf"]["D_Q"]["fall_transition"]["sigma"].pop()
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "fall_transition sigma" in message and "3x4" in message


def test_index_not_increasing():
    data = results()
    data["index_2"]["Q"][2], data["index_2"]["Q"][3] = \
        data["index_2"]["Q"][3], data["index_2"]["Q"][2]
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "index_2" in message and "increasing" in message


def test_negative_sigma():
    data = results()
    data["lvf"]["D_Q"]["cell_rise"]["std_dev"][1][1] = -0.001
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "std_dev" in message and "negative" in message

    # A mean shift may be negative when the sensitivities differ in sign
    data = results()
    data["lvf"]["D_Q"]["cell_rise"]["mean_shift"][1][1] = -0.001
    liberty.write_cell(data, HEADER, HOT125)


def test_lvf_for_an_unknown_arc():
    data = results()
    data["lvf"]["D_QN"] = data["lvf"]["D_Q"]
    assert "D_QN" in error_of(liberty.write_cell, data, HEADER, HOT125)


def test_missing_results_key():
    for key in ("area", "capacitance", "commit", "arcs"):
        data = results()
        del data[key]
        assert key in error_of(liberty.write_cell, data, HEADER, HOT125)

    data = results()
    del data["capacitance"]["GATE_N"]
    message = error_of(liberty.write_cell, data, HEADER, HOT125)
    assert "GATE_N" in message and "capacitance" in message


def test_garbled_results_file(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"cell": "sky130_fd_sc_hd__dlxtn_1", ')
    assert "broken.json" in error_of(liberty.read_results, path)
    assert "not found" in error_of(liberty.read_results, tmp_path / "none.json")


# ----------------------------------------------------------------------------
# Merger
# ----------------------------------------------------------------------------

def test_merged_library_holds_each_cell_once():
    text = liberty.merge([results(INV), results(LATCH)], HEADER, HOT125)
    assert text.count('cell ("') == 2
    assert text.count(f'cell ("{LATCH}")') == 1
    assert text.count(f'cell ("{INV}")') == 1
    assert text.index(LATCH) < text.index(f'cell ("{INV}")')
    assert text.count('library ("fanos_hot125")') == 1
    assert text.count('lu_table_template ("delay_7x7")') == 1


def test_merger_rejects_a_cell_twice():
    message = error_of(liberty.merge, [results(LATCH), results(INV),
                                       results(LATCH)], HEADER, HOT125)
    assert LATCH in message and "twice" in message


def test_merger_rejects_two_corners():
    other = results(INV)
    other["corner"] = "hot150"
    for order in ([results(LATCH), other], [other, results(LATCH)]):
        message = error_of(liberty.merge, order, HEADER, HOT125)
        assert "hot125" in message and "hot150" in message


def test_merger_with_two_commits():
    other = results(INV)
    other["commit"] = "1111111"
    message = error_of(liberty.merge, [results(LATCH), other], HEADER, HOT125)
    assert "commit" in message
    text = liberty.merge([results(LATCH), other], HEADER, HOT125,
                         command="fanos lib --corner hot125 -o build/",
                         commit="2222222")
    assert "at commit 2222222. */" in text.splitlines()[0]
    assert f"/* {INV} from `fanos lib --corner hot125 -o build/` at commit " \
           f"1111111. */" in text


def test_merger_given_nothing():
    assert "no results" in error_of(liberty.merge, [], HEADER, HOT125)


def test_files(tmp_path):
    path = liberty.write_cell_file(results(), HEADER, HOT125, tmp_path)
    assert path == tmp_path / "lib" / "hot125" / f"{LATCH}.lib"
    merged = liberty.write_merged_file([results(LATCH), results(INV)], HEADER,
                                       HOT125, tmp_path)
    assert merged == tmp_path / "lib" / "fanos_hot125.lib"
    assert sorted(p.name for p in (tmp_path / "lib").rglob("*")) == \
        ["fanos_hot125.lib", "hot125", f"{LATCH}.lib"]


# ----------------------------------------------------------------------------
# OpenSTA load check
# ----------------------------------------------------------------------------

def write(tmp_path, text, name="check.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def sta_check(tmp_path, script, library, **settings):
    """An OpenSTA check under sta/ on a library, its settings alone in the
    environment."""
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("FANOS_LVF")}
    env["FANOS_LVF_LIBRARY"] = str(library)
    for key, value in settings.items():
        env[f"FANOS_LVF_{key.upper()}"] = value
    return subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "sta" / script)],
                          cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=300)


def lvf_load(tmp_path, library, **settings):
    return sta_check(tmp_path, "lvf_load.tcl", library, **settings)


def passes(run):
    assert run.returncode == 0, run.stdout + run.stderr
    assert "passed" in run.stdout


def fails(run, *words, check="lvf_load"):
    # OpenSTA sends the Tcl stderr channel to its standard output
    assert run.returncode != 0, run.stdout
    reason = (run.stdout + run.stderr).strip().splitlines()[-1]
    assert reason.startswith(f"{check}: "), reason
    for word in words:
        assert word in reason, reason


def hand(data, arc, point=(1, 2), quantile=3.0):
    """Arrivals in ns at a sigma-index point, worked out from the results."""
    entry = arc_of(data, arc)
    lvf = data["lvf"][arc]
    slew = lvf["index_1"][point[0]]
    load = lvf["index_2"][point[1]]
    row = data["index_1"].index(slew)
    column = data["index_2"][entry["pin"]].index(load)
    arrivals = {}
    for edge in ("rise", "fall"):
        nominal = entry[f"cell_{edge}"][row][column]
        value = {form: lvf[f"cell_{edge}"][form][point[0]][point[1]]
                 for form in liberty.LVF_FORMS}
        corrected = quantile + (quantile ** 2 - 1) * value["skewness"] / 6
        arrivals[f"scalar_{edge}"] = nominal
        arrivals[f"normal_{edge}"] = nominal + quantile * value["sigma"]
        arrivals[f"skew_normal_{edge}"] = (nominal + value["mean_shift"]
                                           + corrected * value["std_dev"])
    return arrivals


def expected(arrivals):
    return " ".join(f"{key} {value:.9f}" for key, value in arrivals.items())


@pytest.mark.sta
def test_lvf_load_passes_on_the_written_libraries(tmp_path):
    inv = write(tmp_path, liberty.write_cell(results(INV), HEADER, HOT125),
                "inv.lib")
    passes(lvf_load(tmp_path, inv))
    merged = write(tmp_path, liberty.merge([results(LATCH), results(INV)],
                                           HEADER, HOT125), "merged.lib")
    passes(lvf_load(tmp_path, merged))
    passes(lvf_load(tmp_path, merged, cell=LATCH))
    passes(lvf_load(tmp_path, merged, cell=LATCH, point="3 0"))


@pytest.mark.sta
def test_lvf_load_against_the_hand_calculation(tmp_path):
    data = results(INV)
    library = write(tmp_path, liberty.write_cell(data, HEADER, HOT125))
    arrivals = hand(data, "A_Y")

    # The skewness term is larger than the bound at this point
    assert abs(arrivals["skew_normal_rise"] - arrivals["scalar_rise"]
               - data["lvf"]["A_Y"]["cell_rise"]["mean_shift"][1][2]
               - 3 * data["lvf"]["A_Y"]["cell_rise"]["std_dev"][1][2]) > 0.001
    passes(lvf_load(tmp_path, library, expected=expected(arrivals)))

    arrivals = hand(data, "A_Y", point=(2, 1), quantile=2.0)
    passes(lvf_load(tmp_path, library, expected=expected(arrivals),
                    point="2 1", quantile="2"))


@pytest.mark.sta
@pytest.mark.parametrize("key, shift, result", [
    ("normal_rise",      +0.0002,  False),
    ("normal_rise",      -0.0002,  False),
    ("skew_normal_fall", +0.0002,  False),
    ("skew_normal_fall", -0.0002,  False),
    ("scalar_fall",      +0.0002,  False),
    ("normal_fall",      +0.00011, False),
    ("skew_normal_rise", -0.00011, False),
    ("normal_fall",      +0.00009, True),
    ("skew_normal_rise", -0.00009, True),
])
def test_lvf_load_bound(tmp_path, key, shift, result):
    data = results(INV)
    library = write(tmp_path, liberty.write_cell(data, HEADER, HOT125))
    arrivals = hand(data, "A_Y")
    arrivals[key] += shift
    run = lvf_load(tmp_path, library, expected=expected(arrivals))
    if result:
        passes(run)
    else:
        mode, edge = key.rsplit("_", 1)
        fails(run, f"{edge} {mode} at", "ps)")


@pytest.mark.sta
def test_lvf_load_without_std_dev_tables(tmp_path):
    text = liberty.write_cell(results(INV), HEADER, HOT125)
    for edge in ("rise", "fall"):
        group = block(text, f"ocv_std_dev_cell_{edge} (")
        text = text.replace(group, "")
    assert "ocv_std_dev_cell" not in text
    fails(lvf_load(tmp_path, write(tmp_path, text)), "ocv_std_dev_cell_rise missing")


@pytest.mark.sta
def test_lvf_load_with_an_unused_std_dev(tmp_path):
    # OpenSTA 3.1.0 in normal mode takes ocv_std_dev over ocv_sigma when an
    # arc carries both, so the check fails once the two differ.
    data = results(INV)
    for table in liberty.DELAY_TABLES:
        forms = data["lvf"]["A_Y"][table]
        forms["std_dev"] = [[1.5 * value for value in row]
                            for row in forms["sigma"]]
    library = write(tmp_path, liberty.write_cell(data, HEADER, HOT125))
    fails(lvf_load(tmp_path, library), "normal at")


@pytest.mark.sta
def test_lvf_load_fails_on_a_warning(tmp_path):
    text = liberty.write_cell(results(INV), HEADER, HOT125)
    text = text.replace(block(text, 'lu_table_template ("ocv_delay_4x4")'), "")
    fails(lvf_load(tmp_path, write(tmp_path, text)), "Warning", "ocv_delay_4x4")


@pytest.mark.sta
def test_lvf_load_bad_settings(tmp_path):
    library = write(tmp_path, liberty.write_cell(results(INV), HEADER, HOT125))
    run = subprocess.run(["sta", "-no_splash", "-exit",
                          str(ROOT / "sta" / "lvf_load.tcl")], cwd=tmp_path,
                         env={k: v for k, v in os.environ.items()
                              if not k.startswith("FANOS_LVF")},
                         capture_output=True, text=True, timeout=300)
    fails(run, "FANOS_LVF_LIBRARY")
    fails(lvf_load(tmp_path, tmp_path / "none.lib"), "not found")
    fails(lvf_load(tmp_path, library, cell=LATCH), LATCH)
    fails(lvf_load(tmp_path, library, cell="nokit_inv_1"), "accepted")
    fails(lvf_load(tmp_path, library, point="4 1"), "outside the sigma index")
    fails(lvf_load(tmp_path, library, quantile="three"), "FANOS_LVF_QUANTILE")
    fails(lvf_load(tmp_path, library, expected="normal_rise"), "pairs")


@pytest.mark.sta
def test_lvf_load_garbled_library(tmp_path):
    text = liberty.write_cell(results(INV), HEADER, HOT125)
    fails(lvf_load(tmp_path, write(tmp_path, text[:len(text) // 2])), "read_liberty")


# ----------------------------------------------------------------------------
# Yosys mapping check
# ----------------------------------------------------------------------------

def yosys_map(tmp_path, library):
    env = dict(os.environ)
    if library is None:
        env.pop("FANOS_LIBERTY", None)
    else:
        env["FANOS_LIBERTY"] = str(library)
    return subprocess.run(["yosys", "-q", "-c", str(ROOT / "yosys" / "map.ys")],
                          cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=300)


@pytest.mark.parametrize("cells, design", [
    ((LATCH, INV), "inv_latch"),
    ((INV, LATCH), "inv_latch"),
    ((LATCH,),     "latch"),
    ((INV,),       "inverters"),
])
def test_yosys_maps_the_design_of_the_cells_written(tmp_path, cells, design):
    if len(cells) == 1:
        text = liberty.write_cell(results(cells[0]), HEADER, HOT125)
    else:
        text = liberty.merge([results(cell) for cell in cells], HEADER, HOT125)
    run = yosys_map(tmp_path, write(tmp_path, text))
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"map: {design} mapped" in run.stdout


def test_yosys_maps_a_flip_flop_onto_the_committed_dfrtp_1_library(tmp_path):
    run = yosys_map(tmp_path, ROOT / "lib" / "hot125" / "sky130_fd_sc_hd__dfrtp_1.lib")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "map: flop mapped" in run.stdout


def test_yosys_map_fails(tmp_path):
    other = liberty.write_cell(results(INV), HEADER, HOT125).replace(INV, "sky130_fd_sc_hd__nokit_1")
    run = yosys_map(tmp_path, write(tmp_path, other, "other.lib"))
    assert run.returncode != 0 and "holds none of" in run.stderr

    merged = liberty.merge([results(LATCH), results(INV)], HEADER, HOT125)
    run = yosys_map(tmp_path, write(tmp_path, merged[:len(merged) // 3]))
    assert run.returncode != 0

    run = yosys_map(tmp_path, None)
    assert run.returncode != 0 and "FANOS_LIBERTY is not set" in run.stderr


# ----------------------------------------------------------------------------
# OpenSTA transition sigma check
# ----------------------------------------------------------------------------

def lvf_transition(tmp_path, library, **settings):
    return sta_check(tmp_path, "lvf_transition.tcl", library, **settings)


def transition_fails(run, *words):
    fails(run, *words, check="lvf_transition")


def transition_hand(data, arc, point=(1, 2), quantile=3.0):
    """First-stage slews in ns at a sigma-index point, worked out from the results."""
    entry = arc_of(data, arc)
    lvf = data["lvf"][arc]
    slew = lvf["index_1"][point[0]]
    load = lvf["index_2"][point[1]]
    row = data["index_1"].index(slew)
    column = data["index_2"][entry["pin"]].index(load)
    slews = {}
    for edge in ("rise", "fall"):
        nominal = entry[f"{edge}_transition"][row][column]
        value = {form: lvf[f"{edge}_transition"][form][point[0]][point[1]]
                 for form in liberty.LVF_FORMS}
        corrected = quantile + (quantile ** 2 - 1) * value["skewness"] / 6
        shifted = nominal + value["mean_shift"]
        slews.update({
            f"scalar_{edge}_late":       nominal,
            f"scalar_{edge}_early":      nominal,
            f"normal_{edge}_late":       nominal + quantile * value["sigma"],
            f"normal_{edge}_early":      nominal - quantile * value["sigma"],
            f"skew_normal_{edge}_late":  shifted + corrected * value["std_dev"],
            f"skew_normal_{edge}_early": shifted - corrected * value["std_dev"],
        })
    return slews


def doubled(data, arc, edge, form):
    table = data["lvf"][arc][f"{edge}_transition"]
    table[form] = [[2 * value for value in row] for row in table[form]]


@pytest.mark.sta
def test_lvf_transition_passes_on_the_written_libraries(tmp_path):
    inv = write(tmp_path, liberty.write_cell(results(INV), HEADER, HOT125),
                "inv.lib")
    passes(lvf_transition(tmp_path, inv))
    merged = write(tmp_path, liberty.merge([results(LATCH), results(INV)],
                                           HEADER, HOT125), "merged.lib")
    passes(lvf_transition(tmp_path, merged))
    passes(lvf_transition(tmp_path, merged, cell=LATCH))
    passes(lvf_transition(tmp_path, merged, cell=LATCH, point="3 1"))


@pytest.mark.sta
def test_lvf_transition_against_the_hand_calculation(tmp_path):
    data = results(INV)
    library = write(tmp_path, liberty.write_cell(data, HEADER, HOT125))
    slews = transition_hand(data, "A_Y")
    assert slews["normal_rise_late"] - slews["scalar_rise_late"] > 0.001
    passes(lvf_transition(tmp_path, library, expected=expected(slews)))

    slews = transition_hand(data, "A_Y", point=(2, 3), quantile=2.0)
    passes(lvf_transition(tmp_path, library, expected=expected(slews),
                          point="2 3", quantile="2"))

    latch = results(LATCH)
    merged = write(tmp_path, liberty.merge([latch, results(INV)], HEADER, HOT125),
                   "merged.lib")
    passes(lvf_transition(tmp_path, merged, cell=LATCH,
                          expected=expected(transition_hand(latch, "GATE_N_Q"))))


@pytest.mark.sta
def test_lvf_transition_follows_a_doubled_sigma(tmp_path):
    data = results(INV)
    before = transition_hand(data, "A_Y")
    for edge in ("rise", "fall"):
        for form in ("sigma", "std_dev"):
            doubled(data, "A_Y", edge, form)
    after = transition_hand(data, "A_Y")
    sigma = results(INV)["lvf"]["A_Y"]["rise_transition"]["sigma"][1][2]
    assert after["normal_rise_late"] - before["normal_rise_late"] == \
        pytest.approx(3 * sigma)
    library = write(tmp_path, liberty.write_cell(data, HEADER, HOT125))
    passes(lvf_transition(tmp_path, library, expected=expected(after)))
    transition_fails(lvf_transition(tmp_path, library, expected=expected(before)),
                     "rise normal late at", "ps)")


# OpenSTA 3.1.0 takes ocv_std_dev over ocv_sigma, so a doubled ocv_sigma table
# leaves its slews at the results' figures and fails only against the library's
# own figures.
@pytest.mark.sta
@pytest.mark.parametrize("edge, form, from_results, failure", [
    ("rise", "sigma",      False, "rise normal late at"),
    ("fall", "sigma",      False, "fall normal late at"),
    ("rise", "sigma",      True,  None),
    ("rise", "std_dev",    True,  "rise normal late at"),
    ("fall", "std_dev",    False, "fall normal late at"),
    ("fall", "mean_shift", True,  "fall skew_normal late at"),
    ("rise", "mean_shift", False, None),
])
def test_lvf_transition_with_a_doubled_table(tmp_path, edge, form, from_results,
                                             failure):
    data = results(INV)
    slews = transition_hand(data, "A_Y")
    doubled(data, "A_Y", edge, form)
    library = write(tmp_path, liberty.write_cell(data, HEADER, HOT125))
    settings = {"expected": expected(slews)} if from_results else {}
    run = lvf_transition(tmp_path, library, **settings)
    if failure is None:
        passes(run)
    else:
        transition_fails(run, failure, "first-stage slew")


@pytest.mark.sta
@pytest.mark.parametrize("key, shift, result", [
    ("normal_rise_late",       +0.0002,  False),
    ("normal_fall_early",      -0.0002,  False),
    ("skew_normal_rise_early", +0.0002,  False),
    ("scalar_fall_late",       -0.0002,  False),
    ("skew_normal_fall_late",  +0.00011, False),
    ("skew_normal_fall_late",  +0.00009, True),
    ("normal_rise_early",      -0.00009, True),
])
def test_lvf_transition_bound(tmp_path, key, shift, result):
    data = results(INV)
    library = write(tmp_path, liberty.write_cell(data, HEADER, HOT125))
    slews = transition_hand(data, "A_Y")
    slews[key] += shift
    run = lvf_transition(tmp_path, library, expected=expected(slews))
    if result:
        passes(run)
    else:
        mode, edge, side = re.fullmatch(r"(.*)_(rise|fall)_(late|early)", key).groups()
        transition_fails(run, f"{edge} {mode} {side} at", "ps)")


@pytest.mark.sta
def test_lvf_transition_without_a_transition_table(tmp_path):
    text = liberty.write_cell(results(INV), HEADER, HOT125)
    text = text.replace(block(text, "ocv_sigma_fall_transition ("), "")
    transition_fails(lvf_transition(tmp_path, write(tmp_path, text)),
                     "ocv_sigma_fall_transition missing")


@pytest.mark.sta
def test_lvf_transition_bad_settings(tmp_path):
    library = write(tmp_path, liberty.write_cell(results(INV), HEADER, HOT125))
    latch = write(tmp_path, liberty.write_cell(results(LATCH), HEADER, HOT125),
                  "latch.lib")
    transition_fails(lvf_transition(tmp_path, ""), "FANOS_LVF_LIBRARY")
    transition_fails(lvf_transition(tmp_path, tmp_path / "none.lib"), "not found")
    transition_fails(lvf_transition(tmp_path, library, cell=LATCH), LATCH)
    transition_fails(lvf_transition(tmp_path, library, cell="nokit_inv_1"), "accepted")
    transition_fails(lvf_transition(tmp_path, latch, cell=LATCH), f"{INV} 0 times")
    transition_fails(lvf_transition(tmp_path, library, point="1 0"),
                     "below the sky130_fd_sc_hd__inv_1 A capacitance")
    transition_fails(lvf_transition(tmp_path, library, point="4 1"),
                     "outside the sigma index")
    transition_fails(lvf_transition(tmp_path, library, quantile="three"),
                     "FANOS_LVF_QUANTILE")
    transition_fails(lvf_transition(tmp_path, library, expected="normal_rise 0.1"),
                     "MODE_EDGE_SIDE")
    transition_fails(lvf_transition(tmp_path, library, expected="normal_rise_late"),
                     "pairs")
