# ----------------------------------------------------------------------------
# test_corners.py    corner table and kit header matcher tests
# ----------------------------------------------------------------------------

import json
import os
import shutil
from pathlib import Path

import pytest

from fanos import corners, liberty
from fanos.corners import CornerError, HEADER_KEYS

ROOT     = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "corners"
CASES    = ROOT / "tests" / "cases" / "corners"
COLD     = "ss_n40C_1v60"
HOT      = "ss_100C_1v60"
ORDERS   = {"corners.toml": (COLD, HOT), "swapped.toml": (HOT, COLD)}


def header_file(directory, kit):
    return Path(directory) / f"sky130_fd_sc_hd__{kit}.lib"


def real_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit headers cannot be read"
    return Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def edit(directory, kit, old, new):
    file = header_file(directory, kit)
    text = file.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {file}"
    file.write_text(text.replace(old, new))


def load_case(name):
    return corners.load(CASES / name)


def one_line_error(call, *words):
    with pytest.raises(CornerError) as caught:
        call()
    message = str(caught.value)
    assert "\n" not in message
    for word in words:
        assert str(word) in message, message
    return message


@pytest.fixture
def kit(tmp_path, monkeypatch):
    directory = tmp_path / "kit"
    directory.mkdir()
    for name in (COLD, HOT):
        shutil.copy(header_file(FIXTURES, name), directory)
    monkeypatch.setenv("CORNER_KIT", str(directory))
    return directory


# ----------------------------------------------------------------------------
# Kit headers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [COLD, HOT])
def test_excerpt_names_its_kit_file(name):
    first = header_file(FIXTURES, name).read_text().splitlines()[0]
    assert first.startswith("/* Cut from ")
    assert f"sky130_fd_sc_hd__{name}.lib" in first


@pytest.mark.parametrize("name", [COLD, HOT])
def test_excerpt_header_equals_kit_header(name):
    excerpt = corners.read_header(header_file(FIXTURES, name))
    assert excerpt == corners.read_header(header_file(real_kit(), name))
    assert list(excerpt) == list(HEADER_KEYS)


def test_kit_headers_read_and_matched():
    table = corners.load(ROOT / "corners.toml")
    assert table.header_files == [header_file(real_kit(), COLD),
                                  header_file(real_kit(), HOT)]
    assert table.header["time_unit"] == "1ns"
    assert table.header["capacitive_load_unit"] == (1.0, "pf")
    assert table.scale("time_unit") == pytest.approx(1e-9)
    assert table.scale("capacitive_load_unit") == pytest.approx(1e-12)
    assert table.scale("pulling_resistance_unit") == pytest.approx(1e3)

    thresholds = table.thresholds()
    assert (thresholds.input_rise, thresholds.input_fall,
            thresholds.output_rise, thresholds.output_fall) == (0.5,) * 4
    assert (thresholds.slew_lower_rise, thresholds.slew_lower_fall) \
        == (0.2, 0.2)
    assert (thresholds.slew_upper_rise, thresholds.slew_upper_fall) \
        == (0.8, 0.8)
    assert thresholds.slew_derate == 1.0


def test_thresholds_and_units_follow_the_header(kit):
    for name in (COLD, HOT):
        edit(kit, name, "slew_lower_threshold_pct_fall : 20.000000000",
             "slew_lower_threshold_pct_fall : 30")
        edit(kit, name, "slew_upper_threshold_pct_fall :  80.00000000",
             "slew_upper_threshold_pct_fall : 70")
        edit(kit, name, 'time_unit : "1ns"', 'time_unit : "10ps"')
    table = load_case("corners.toml")
    thresholds = table.thresholds()
    assert thresholds.slew_lower_fall == pytest.approx(0.3)
    assert thresholds.slew_upper_fall == pytest.approx(0.7)
    assert thresholds.slew_lower_rise == pytest.approx(0.2)
    assert table.scale("time_unit") == pytest.approx(1e-11)


def test_reading_stops_at_first_cell(tmp_path):
    file = tmp_path / "header.lib"
    text = header_file(FIXTURES, HOT).read_text()
    file.write_text(text + '\n    cell ("sky130_fd_sc_hd__inv_1") {\n'
                    "    input_threshold_pct_rise : fifty;\n"
                    "    time_unit : \"1ns\";\n")
    assert corners.read_header(file) == corners.read_header(
        header_file(FIXTURES, HOT))


def test_nested_groups_and_comments_are_not_header(tmp_path):
    file = tmp_path / "header.lib"
    text = header_file(FIXTURES, HOT).read_text()
    text = text.replace("        tree_type : \"balanced_tree\";\n",
                        "        tree_type : \"balanced_tree\";\n"
                        "        slew_derate_from_library : 0.5;\n")
    text = text.replace("    /* Wire load tables */\n",
                        "    /* slew_derate_from_library : 0.25;\n"
                        "       time_unit : \"1ps\"; */\n")
    file.write_text(text)
    header = corners.read_header(file)
    assert header["slew_derate_from_library"] == 1.0
    assert header["time_unit"] == "1ns"


def test_equal_values_written_differently_agree(kit):
    edit(kit, HOT, "input_threshold_pct_rise : 50.000000000",
         "input_threshold_pct_rise : 5e1")
    assert load_case("corners.toml").header["input_threshold_pct_rise"] == 50


# ----------------------------------------------------------------------------
# Missing, garbled and out-of-range header values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [COLD, HOT])
def test_missing_threshold_fails(kit, name):
    edit(kit, name, "    slew_lower_threshold_pct_rise : 20.000000000;\n", "")
    one_line_error(lambda: load_case("corners.toml"),
                   "slew_lower_threshold_pct_rise", "missing",
                   header_file(kit, name))


def test_missing_threshold_fails_in_reader(tmp_path):
    file = tmp_path / "header.lib"
    text = header_file(FIXTURES, COLD).read_text()
    file.write_text(text.replace("    slew_derate_from_library : 1.0000000000;"
                                 "\n", ""))
    one_line_error(lambda: corners.read_header(file),
                   "slew_derate_from_library", "missing", file)


@pytest.mark.parametrize("old, new, key", [
    ("input_threshold_pct_rise : 50.000000000",
     "input_threshold_pct_rise : fifty", "input_threshold_pct_rise"),
    ("output_threshold_pct_fall : 50.000000000",
     "output_threshold_pct_fall : 5_0", "output_threshold_pct_fall"),
    ("slew_derate_from_library : 1.0000000000",
     "slew_derate_from_library : nan", "slew_derate_from_library"),
    ('time_unit : "1ns"', 'time_unit : "1nA"', "time_unit"),
    ('current_unit : "1mA"', 'current_unit : "1MA"', "current_unit"),
    ('capacitive_load_unit(1.0000000000, "pf")',
     'capacitive_load_unit(1.0000000000, "pounds")', "capacitive_load_unit"),
    ('capacitive_load_unit(1.0000000000, "pf")',
     'capacitive_load_unit(1.0000000000)', "capacitive_load_unit"),
    ('capacitive_load_unit(1.0000000000, "pf");',
     'capacitive_load_unit : 1.0;', "capacitive_load_unit"),
])
def test_garbled_value_fails(kit, old, new, key):
    edit(kit, HOT, old, new)
    one_line_error(lambda: load_case("corners.toml"), key, "unparsable",
                   header_file(kit, HOT))


def test_key_given_twice_fails(kit):
    edit(kit, COLD, '    voltage_unit : "1V";\n',
         '    voltage_unit : "1V";\n    voltage_unit : "1V";\n')
    one_line_error(lambda: load_case("corners.toml"), "voltage_unit", "twice")


@pytest.mark.parametrize("old, new, good", [
    ("input_threshold_pct_rise : 50.000000000",
     "input_threshold_pct_rise : 0", False),
    ("input_threshold_pct_rise : 50.000000000",
     "input_threshold_pct_rise : 0.1", True),
    ("output_threshold_pct_fall : 50.000000000",
     "output_threshold_pct_fall : 100", False),
    ("output_threshold_pct_fall : 50.000000000",
     "output_threshold_pct_fall : 99.9", True),
    ("slew_lower_threshold_pct_rise : 20.000000000",
     "slew_lower_threshold_pct_rise : 80", False),
    ("slew_lower_threshold_pct_rise : 20.000000000",
     "slew_lower_threshold_pct_rise : 79.9", True),
    ("slew_upper_threshold_pct_fall :  80.00000000",
     "slew_upper_threshold_pct_fall : 20", False),
    ("slew_derate_from_library : 1.0000000000",
     "slew_derate_from_library : 1.001", False),
    ("slew_derate_from_library : 1.0000000000",
     "slew_derate_from_library : 0", False),
    ("slew_derate_from_library : 1.0000000000",
     "slew_derate_from_library : 0.001", True),
])
def test_header_value_limits(tmp_path, old, new, good):
    file = tmp_path / "header.lib"
    text = header_file(FIXTURES, COLD).read_text()
    assert text.count(old) == 1
    file.write_text(text.replace(old, new))
    key = new.split()[0]
    if good:
        assert corners.read_header(file)[key] == float(new.split()[-1])
    else:
        one_line_error(lambda: corners.read_header(file), key, file)


def test_file_without_library_group_fails(tmp_path):
    file = tmp_path / "header.lib"
    file.write_text('time_unit : "1ns";\ncell ("x") {\n')
    one_line_error(lambda: corners.read_header(file), "no library group")


def test_absent_header_file_fails(tmp_path):
    one_line_error(lambda: corners.read_header(tmp_path / "none.lib"),
                   "not found", tmp_path / "none.lib")


# ----------------------------------------------------------------------------
# Header matching
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ORDERS)
@pytest.mark.parametrize("edited", [COLD, HOT])
def test_disagreeing_threshold_fails(kit, case, edited):
    edit(kit, edited, "slew_upper_threshold_pct_rise :  80.00000000",
         "slew_upper_threshold_pct_rise : 70")
    message = one_line_error(lambda: load_case(case),
                             "slew_upper_threshold_pct_rise", "disagrees",
                             header_file(kit, COLD), header_file(kit, HOT))
    first, second = ORDERS[case]
    values = {COLD: "80", HOT: "80"}
    values[edited] = "70"
    assert (f"{values[first]} in {header_file(kit, first)}, "
            f"{values[second]} in {header_file(kit, second)}") in message


@pytest.mark.parametrize("case", ORDERS)
@pytest.mark.parametrize("edited", [COLD, HOT])
def test_disagreeing_unit_fails(kit, case, edited):
    edit(kit, edited, 'capacitive_load_unit(1.0000000000, "pf")',
         'capacitive_load_unit(1000, "ff")')
    one_line_error(lambda: load_case(case), "capacitive_load_unit",
                   "disagrees", "(1, pf)", "(1000, ff)")


@pytest.mark.parametrize("edited", [0, 1])
def test_match_headers_in_both_orders(edited):
    header = corners.read_header(header_file(FIXTURES, HOT))
    other = dict(header, output_threshold_pct_fall=45.0)
    pairs = [("a.lib", header), ("b.lib", header)]
    pairs[edited] = (pairs[edited][0], other)
    message = one_line_error(lambda: corners.match_headers(pairs),
                             "output_threshold_pct_fall", "a.lib", "b.lib")
    assert ("45 in a.lib" in message) == (edited == 0)
    assert ("45 in b.lib" in message) == (edited == 1)


def test_match_headers_needs_two_files():
    header = corners.read_header(header_file(FIXTURES, HOT))
    one_line_error(lambda: corners.match_headers([("a.lib", header)]),
                   "two")


def test_only_listed_keys_are_taken(kit):
    table = load_case("corners.toml")
    assert list(table.header) == list(HEADER_KEYS)
    for name in ("nom_temperature", "nom_voltage", "nom_process",
                 "operating_conditions", "default_operating_conditions"):
        assert name not in table.header


# ----------------------------------------------------------------------------
# Corners and Liberty headers
# ----------------------------------------------------------------------------

def test_corners_in_file_order(kit):
    table = load_case("corners.toml")
    assert list(table.corners) == ["cold40", "hot100", "hot125", "hot150"]
    cold = table.get("cold40")
    assert (cold.process, cold.vdd, cold.temp, cold.kit) \
        == ("ss", 1.6, -40.0, COLD)
    assert table.get("hot125").kit == ""


def written_header(table, corner):
    """The library header that the Liberty writer gives for this corner,
    from the example results of the writer's own tests."""
    results = json.loads((ROOT / "tests" / "cases" / "liberty" / "hot125" /
                          "sky130_fd_sc_hd__inv_1.json").read_text())
    results["corner"] = corner.name
    text = liberty.write_cell(results, table.header, corner)
    return text[:text.index("cell (")]


def test_nom_temperature_ignores_the_kit_file(kit):
    # ss_100C_1v60 carries nom_temperature 100 and operating conditions
    # named after itself, which a copied header would pass on to hot125
    text = header_file(kit, HOT).read_text()
    assert "nom_temperature : 100.00000000;" in text
    assert 'default_operating_conditions : "ss_100C_1v60";' in text

    table = load_case("swapped.toml")
    for name in ("hot100", "hot125", "hot150"):
        corner = table.get(name)
        header = written_header(table, corner)
        assert f"nom_temperature : {corner.temp:.1f};" in header
        assert f"temperature : {corner.temp:.1f};" in header.split("operating_conditions")[1]
        assert f'default_operating_conditions : "{name}";' in header
        assert "ss_100C_1v60" not in header
    assert "nom_temperature : 100.0;" not in written_header(table, table.get("hot125"))


def test_hot150_labelled_model_extrapolation(kit):
    table = load_case("corners.toml")
    hot150 = table.get("hot150")
    assert hot150.extrapolated
    assert "model extrapolation" in hot150.note
    assert "model extrapolation" in written_header(table, hot150)
    assert "150 C" in hot150.note
    for name in ("cold40", "hot100", "hot125"):
        corner = table.get(name)
        assert not corner.extrapolated
        assert "extrapolation" not in corner.note
        assert "extrapolation" not in written_header(table, corner)
    assert "automotive grade 1" in table.get("hot125").note


def test_unknown_corner_lists_accepted(kit):
    table = load_case("corners.toml")
    message = one_line_error(lambda: table.get("warm"))
    assert message == ("unknown corner 'warm': accepted cold40, hot100, "
                       "hot125, hot150")


def test_unknown_unit_key_fails(kit):
    table = load_case("corners.toml")
    one_line_error(lambda: table.scale("length_unit"), "length_unit",
                   "time_unit")


# ----------------------------------------------------------------------------
# Malformed corner tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, words", [
    ("no_vdd.toml",     ["hot125", "vdd", "missing"]),
    ("twice.toml",      ["hot125", "twice"]),
    ("vdd_text.toml",   ["hot100", "vdd", "'1.60'", "not a number"]),
    ("nokit.toml",      ["cold40", "nokit", "not a kit corner name"]),
    ("cold30.toml",     ["cold40", "-30 C", COLD]),
    ("supply.toml",     ["hot125", "1.80 V", "1.60 V"]),
    ("one_source.toml", ["header_from", "two or more"]),
    ("syntax.toml",     ["syntax.toml", "line 20"]),
])
def test_malformed_table_fails(kit, case, words):
    one_line_error(lambda: load_case(case), CASES / case, *words)


@pytest.mark.parametrize("old, new, words", [
    ('header_from', 'header_source', ["header_source", "accepted"]),
    ('kit_liberty = "$CORNER_KIT/sky130_fd_sc_hd__{name}.lib"\n', '',
     ["kit_liberty", "missing"]),
    ('sky130_fd_sc_hd__{name}.lib', 'sky130_fd_sc_hd__ss_100C_1v60.lib',
     ["kit_liberty", "{name}"]),
    ('"ss_n40C_1v60", "ss_100C_1v60"', '"ss_100C_1v60", "ss_100C_1v60"',
     ["header_from", "twice"]),
    ('"ss_n40C_1v60", "ss_100C_1v60"', '"ss_100C_1v40", "ss_100C_1v60"',
     ["header_from", "differ", "ss_100C_1v40"]),
    ('name      = "hot100"', 'name      = "hot 100"',
     ["hot 100", "plain word"]),
    ('label     = "automotive grade 1"', 'label     = 1',
     ["hot125", "label", "not a string"]),
    ('label     = "automotive grade 1"',
     'label     = "automotive grade 1"\nsupply    = 1.6',
     ["hot125", "supply", "accepted"]),
    ('temp      = 150', 'temp      = nan', ["hot150", "temp", "not a number"]),
    ('vdd       = 1.60\ntemp      = 150', 'vdd       = true\ntemp      = 150',
     ["hot150", "vdd", "not a number"]),
])
def test_malformed_table_variant_fails(kit, tmp_path, old, new, words):
    text = (CASES / "corners.toml").read_text()
    assert old in text
    file = tmp_path / "corners.toml"
    file.write_text(text.replace(old, new))
    one_line_error(lambda: corners.load(file), file, *words)


def test_corner_entry_not_a_table_fails(kit, tmp_path):
    file = tmp_path / "corners.toml"
    file.write_text('kit_liberty = "$CORNER_KIT/sky130_fd_sc_hd__{name}.lib"\n'
                    'header_from = ["ss_n40C_1v60", "ss_100C_1v60"]\n'
                    'corner      = [1]\n')
    one_line_error(lambda: corners.load(file), "corner 1", "not a table")


def test_relative_kit_path_follows_the_table(tmp_path):
    text = (CASES / "corners.toml").read_text()
    file = tmp_path / "corners.toml"
    file.write_text(text.replace("$CORNER_KIT", "kit"))
    (tmp_path / "kit").mkdir()
    for name in (COLD, HOT):
        shutil.copy(header_file(FIXTURES, name), tmp_path / "kit")
    table = corners.load(file)
    assert table.header_files == [header_file(tmp_path / "kit", COLD),
                                  header_file(tmp_path / "kit", HOT)]


@pytest.mark.parametrize("case", ORDERS)
@pytest.mark.parametrize("absent", [COLD, HOT])
def test_header_from_file_absent_fails(kit, case, absent):
    header_file(kit, absent).unlink()
    one_line_error(lambda: load_case(case), "header_from", "not found",
                   header_file(kit, absent))


def test_unset_variable_fails(kit, monkeypatch):
    monkeypatch.delenv("CORNER_KIT")
    one_line_error(lambda: load_case("corners.toml"), "$CORNER_KIT",
                   "not set")


def test_absent_table_fails(tmp_path):
    one_line_error(lambda: corners.load(tmp_path / "corners.toml"),
                   "not found")
    one_line_error(lambda: corners.load(tmp_path), "cannot be read")
