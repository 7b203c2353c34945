# ----------------------------------------------------------------------------
# liberty.py    Liberty writer per cell and corner, and merger
# ----------------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

import numpy as np

from fanos.corners import HEADER_KEYS, PROCESS_FACTOR


class LibertyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Groups and pins
# ----------------------------------------------------------------------------

DELAY_TABLES      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CLEAR_TABLES      = ("cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
LVF_FORMS         = ("sigma", "mean_shift", "std_dev", "skewness")

DELAY_TYPES = {"combinational", "rising_edge", "falling_edge", "clear"}
CHECK_TYPES = {"setup_rising", "setup_falling", "hold_rising", "hold_falling",
               "recovery_rising", "recovery_falling", "removal_rising",
               "removal_falling"}
SENSES      = {"positive_unate", "negative_unate", "non_unate"}

DELAY_AXES      = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("related_pin_transition", "constrained_pin_transition")

RESULT_KEYS = ("cell", "corner", "command", "commit", "description",
               "index_1", "index_2", "arcs", "capacitance", "area")
PIN_KEYS    = ("direction", "clock", "function")
STORAGE     = ("latch", "ff")

# Power and bias pins of every hd cell, as the kit's own libraries give them
POWER_PINS = (
    ("VGND", "primary_ground", "VNB",  False),
    ("VNB",  "pwell",          None,   True),
    ("VPB",  "nwell",          None,   True),
    ("VPWR", "primary_power",  "VPB",  False),
)
GROUND_RAILS = ("VGND", "VNB")

SIGNIFICANT = 7


# ----------------------------------------------------------------------------
# Corner and header access
# ----------------------------------------------------------------------------

def _corner_value(corner, key):
    if isinstance(corner, dict):
        if key not in corner:
            raise LibertyError(f"corner has no '{key}'")
        return corner[key]
    if not hasattr(corner, key):
        raise LibertyError(f"corner has no '{key}'")
    return getattr(corner, key)


def _corner_number(corner, key):
    value = _corner_value(corner, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise LibertyError(f"corner {_corner_value(corner, 'name')}: {key} "
                           f"{value!r} is not a number")
    return float(value)


def _header_keys(header):
    attributes = header
    if not isinstance(attributes, dict):
        raise LibertyError("library header is not a table of header keys")
    missing = [key for key in HEADER_KEYS if key not in attributes]
    if missing:
        raise LibertyError(f"library header key {', '.join(missing)} missing")

    # Results are in ns and pF, so the units must say so
    if attributes["time_unit"] != "1ns":
        raise LibertyError(f"library header time_unit is "
                           f"{attributes['time_unit']}, but results are in ns")
    load = attributes["capacitive_load_unit"]
    if tuple(load) != (1.0, "pf"):
        raise LibertyError(f"library header capacitive_load_unit is {load}, "
                           f"but results are in pF")
    return attributes


# ----------------------------------------------------------------------------
# Validation of one result
# ----------------------------------------------------------------------------

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: value {value} is not finite")
    return float(value)


def _index(values, where):
    if not isinstance(values, (list, tuple)) or not values:
        raise LibertyError(f"{where}: not a list of numbers")
    index = tuple(_number(value, where) for value in values)
    if any(b <= a for a, b in zip(index, index[1:])):
        raise LibertyError(f"{where}: not strictly increasing")
    if index[0] < 0:
        raise LibertyError(f"{where}: negative first point {index[0]}")
    return index


def _table(values, index_1, index_2, where, least=None):
    shape = (len(index_1), len(index_2))
    try:
        rows = [list(row) for row in values]
    except TypeError:
        raise LibertyError(f"{where}: not a table of rows") from None
    widths = sorted({len(row) for row in rows})
    if len(widths) > 1:
        raise LibertyError(f"{where}: rows of {widths[0]} to {widths[-1]} "
                           f"values, expected {shape[1]} each")
    found = (len(rows), widths[0] if widths else 0)
    if found != shape:
        raise LibertyError(f"{where}: shape {found[0]}x{found[1]}, expected "
                           f"{shape[0]}x{shape[1]} (index_1 x index_2)")
    table = np.empty(shape)
    for i, row in enumerate(rows):
        for j, value in enumerate(row):
            table[i, j] = _number(value, f"{where} at [{i}][{j}]")
    if least is not None and table.min() < least:
        i, j = np.unravel_index(table.argmin(), shape)
        raise LibertyError(f"{where} at [{i}][{j}]: {table[i, j]} is "
                           f"negative")
    return table


def _lvf(cell, arc, entry, tables, required):
    where = f"{cell} arc {arc['name']} LVF"
    if not isinstance(entry, dict):
        raise LibertyError(f"{where}: not a table")
    index_1 = _index(entry.get("index_1"), f"{where} index_1")
    index_2 = _index(entry.get("index_2"), f"{where} index_2")

    # A table may be missing only where the entry names it as left out
    left_out = entry.get("left_out", [])
    if not isinstance(left_out, list) or any(name not in tables for name in left_out):
        raise LibertyError(f"{where}: left_out must list tables among {', '.join(tables)}")
    groups = {}
    for name in tables:
        if name in left_out:
            if name in entry:
                raise LibertyError(f"{where}: table {name} is given and left out")
            continue
        if name not in entry:
            if required:
                raise LibertyError(f"{where}: table {name} missing")
            continue
        forms = entry[name]
        if not isinstance(forms, dict):
            raise LibertyError(f"{where}: table {name} is not a table of "
                               f"sigma and moments")
        unknown = sorted(set(forms) - set(LVF_FORMS))
        if unknown:
            raise LibertyError(f"{where}: table {name} has unknown form "
                               f"'{unknown[0]}': accepted "
                               f"{', '.join(LVF_FORMS)}")
        needed = LVF_FORMS if required else ("sigma",)
        for form in needed:
            if form not in forms:
                raise LibertyError(f"{where}: table {name} {form} missing")
        for form in LVF_FORMS:
            if form in forms:
                least = 0.0 if form in ("sigma", "std_dev") else None
                groups[f"ocv_{form}_{name}"] = _table(
                    forms[form], index_1, index_2,
                    f"{where} table {name} {form}", least)

    unknown = sorted(set(entry) - {"index_1", "index_2", "left_out", *tables})
    if unknown:
        raise LibertyError(f"{where}: unknown table '{unknown[0]}': accepted "
                           f"{', '.join(tables)}")
    return {"index_1": index_1, "index_2": index_2, "groups": groups}


def _arc(cell, entry, description, index_1, index_2):
    if not isinstance(entry, dict) or "name" not in entry:
        raise LibertyError(f"{cell}: an arc has no name")
    name = entry["name"]
    where = f"{cell} arc {name}"
    for key in ("related", "pin", "type"):
        if key not in entry:
            raise LibertyError(f"{where}: {key} missing")

    inputs, outputs = description["inputs"], description["outputs"]
    kind = entry["type"]
    if kind in DELAY_TYPES:
        tables = CLEAR_TABLES if kind == "clear" else DELAY_TABLES
        if entry["related"] not in inputs or entry["pin"] not in outputs:
            raise LibertyError(f"{where}: joins {entry['related']} to "
                               f"{entry['pin']}, not an input to an output")
        if entry.get("sense") not in SENSES:
            raise LibertyError(f"{where}: sense {entry.get('sense')!r} is not "
                               f"one of {', '.join(sorted(SENSES))}")
        if entry["pin"] not in index_2:
            raise LibertyError(f"{where}: no load index for pin {entry['pin']}")
        first = index_1
        second = _index(index_2[entry["pin"]], f"{cell} index_2 {entry['pin']}")
    elif kind in CHECK_TYPES:
        # A recovery or removal constrains the release edge alone, so its
        # arc carries rise_constraint only, as the kit's do
        tables = tuple(table for table in CONSTRAINT_TABLES if table in entry)
        if not tables:
            raise LibertyError(f"{where}: neither {' nor '.join(CONSTRAINT_TABLES)} is given")
        if entry["related"] not in inputs or entry["pin"] not in inputs:
            raise LibertyError(f"{where}: constrains {entry['pin']} by "
                               f"{entry['related']}, not an input by an input")
        first = _index(entry.get("index_1"), f"{where} index_1")
        second = _index(entry.get("index_2"), f"{where} index_2")
    else:
        raise LibertyError(f"{where}: type {kind!r} is not one of "
                           f"{', '.join(sorted(DELAY_TYPES | CHECK_TYPES))}")

    groups = {}
    for table in tables:
        if table not in entry:
            raise LibertyError(f"{where}: table {table} missing")
        groups[table] = _table(entry[table], first, second,
                               f"{where} table {table}")
    return {"name": name, "related": entry["related"], "pin": entry["pin"],
            "type": kind, "sense": entry.get("sense"), "tables": tables,
            "index_1": first, "index_2": second, "groups": groups,
            "lvf": None}


def _description(cell, description):
    if not isinstance(description, dict):
        raise LibertyError(f"{cell}: description is not a table")
    for key in ("name", "inputs", "outputs", "pin"):
        if key not in description:
            raise LibertyError(f"{cell}: description has no '{key}'")
    if description["name"] != cell:
        raise LibertyError(f"{cell}: description names cell "
                           f"{description['name']}")
    pins = description["pin"]
    for pin in description["inputs"] + description["outputs"]:
        if pin not in pins:
            raise LibertyError(f"{cell}: description has no [pin.{pin}]")
        unknown = sorted(set(pins[pin]) - set(PIN_KEYS))
        if unknown:
            raise LibertyError(f"{cell}: pin {pin} key '{unknown[0]}' is not "
                               f"written: accepted {', '.join(PIN_KEYS)}")
    for pin in description["outputs"]:
        if "function" not in pins[pin]:
            raise LibertyError(f"{cell}: output pin {pin} has no function")
    return description


def check_results(results, corner):
    """The result of one cell at one corner, checked and put in order."""
    if not isinstance(results, dict):
        raise LibertyError("results are not a table")
    cell = results.get("cell", "results")
    for key in RESULT_KEYS:
        if key not in results:
            raise LibertyError(f"{cell}: results key {key} missing")
    name = _corner_value(corner, "name")
    if results["corner"] != name:
        raise LibertyError(f"{cell}: results are for corner "
                           f"{results['corner']}, not {name}")
    for key in ("command", "commit"):
        if not isinstance(results[key], str) or not results[key].strip():
            raise LibertyError(f"{cell}: results {key} is empty")

    description = _description(cell, results["description"])
    area = _number(results["area"], f"{cell} area")
    if area <= 0:
        raise LibertyError(f"{cell} area: {area} is not positive")

    # Input capacitance
    capacitance = {}
    if not isinstance(results["capacitance"], dict):
        raise LibertyError(f"{cell} capacitance: not a table of pins")
    for pin in description["inputs"]:
        entry = results["capacitance"].get(pin)
        if not isinstance(entry, dict) or not {"rise", "fall"} <= set(entry):
            raise LibertyError(f"{cell} pin {pin}: rise and fall capacitance "
                               f"missing")
        values = {}
        for edge in ("rise", "fall"):
            value = _number(entry[edge], f"{cell} pin {pin} {edge} capacitance")
            if value <= 0:
                raise LibertyError(f"{cell} pin {pin} {edge} capacitance: "
                                   f"{value} is not positive")
            values[edge] = value
        capacitance[pin] = values

    # Arcs and their LVF tables
    index_1 = _index(results["index_1"], f"{cell} index_1")
    if not isinstance(results["index_2"], dict):
        raise LibertyError(f"{cell} index_2: not a table of loads per pin")
    if not isinstance(results["arcs"], list) or not results["arcs"]:
        raise LibertyError(f"{cell}: no arcs")
    arcs = {}
    for entry in results["arcs"]:
        arc = _arc(cell, entry, description, index_1, results["index_2"])
        if arc["name"] in arcs:
            raise LibertyError(f"{cell} arc {arc['name']}: given twice")
        arcs[arc["name"]] = arc

    lvf = results.get("lvf") or {}
    if not isinstance(lvf, dict):
        raise LibertyError(f"{cell} LVF: not a table of arcs")
    for name, entry in lvf.items():
        if name not in arcs:
            raise LibertyError(f"{cell} LVF: arc {name} is not among the "
                               f"arcs {', '.join(arcs)}")
        arc = arcs[name]
        arc["lvf"] = _lvf(cell, arc, entry, arc["tables"],
                          required=arc["type"] in DELAY_TYPES)

    return {"cell": cell, "command": results["command"].strip(),
            "commit": results["commit"].strip(), "description": description,
            "area": area, "capacitance": capacitance,
            "arcs": list(arcs.values())}


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def number(value):
    return np.format_float_positional(float(value), precision=SIGNIFICANT,
                                      unique=True, fractional=False, trim="0")


def _list(values):
    return ", ".join(number(value) for value in values)


def _template(arc, sigma=False):
    """Template name and axes of the nominal or the sigma tables of an arc."""
    check = arc["type"] in CHECK_TYPES
    kind = ("ocv_" if sigma else "") + ("constraint" if check else "delay")
    tables = arc["lvf"] if sigma else arc
    size = f"{len(tables['index_1'])}x{len(tables['index_2'])}"
    return f"{kind}_{size}", CONSTRAINT_AXES if check else DELAY_AXES


class _Text:

    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("    " * self.depth + text if text else "")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, group, template, index_1, index_2, values, sigma=False):
        self.open(f'{group} ("{template}")')
        if sigma:
            self.line("sigma_type : early_and_late;")
        self.line(f'index_1 ("{_list(index_1)}");')
        self.line(f'index_2 ("{_list(index_2)}");')
        rows = [f'"{_list(row)}"' for row in values]
        if len(rows) == 1:
            self.line(f"values ({rows[0]});")
        else:
            self.line(f"values ({rows[0]}, \\")
            for row in rows[1:-1]:
                self.line(f"        {row}, \\")
            self.line(f"        {rows[-1]});")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


# ----------------------------------------------------------------------------
# Library header
# ----------------------------------------------------------------------------

def _comments(out, command, commit, corner):
    name = _corner_value(corner, "name")
    vdd = _corner_number(corner, "vdd")
    temp = _corner_number(corner, "temp")
    label = _corner_value(corner, "label") or ""

    out.line(f"/* Generated by fanos lib: `{command}` at commit {commit}. */")
    words = f"{name} at {vdd:.2f} V and {temp:g} C"
    if label:
        words += f", {label}"
    out.line(f"/* Corner {words}. */")
    if label == "model extrapolation":
        out.line(f"/* Model extrapolation: {temp:g} C lies outside the range "
                 f"over which the kit's device models were fitted. */")


def _templates(out, cells):
    nominal, sigma = {}, {}
    for cell in cells:
        for arc in cell["arcs"]:
            name, axes = _template(arc)
            nominal[name] = axes
            if arc["lvf"]:
                name, axes = _template(arc, sigma=True)
                sigma[name] = axes

    def template(group, name, axes):
        size = [int(count) for count in name.rsplit("_", 1)[1].split("x")]
        out.open(f'{group} ("{name}")')
        out.line(f"variable_1 : {axes[0]};")
        out.line(f"variable_2 : {axes[1]};")
        out.line(f'index_1 ("{_list(range(1, size[0] + 1))}");')
        out.line(f'index_2 ("{_list(range(1, size[1] + 1))}");')
        out.close()

    for name in sorted(nominal):
        template("lu_table_template", name, nominal[name])

    # OpenSTA 3.1.0 looks up the template of an ocv group among the
    # lu_table_templates only and warns when it is an ocv_table_template, so
    # each sigma template is written under both group names.
    for name in sorted(sigma):
        template("ocv_table_template", name, sigma[name])
        template("lu_table_template", name, sigma[name])


def _library(out, name, attributes, corner, cells):
    corner_name = _corner_value(corner, "name")
    vdd = _corner_number(corner, "vdd")
    temp = _corner_number(corner, "temp")

    out.open(f'library ("{name}")')
    out.line("delay_model : table_lookup;")
    for key in HEADER_KEYS:
        value = attributes[key]
        if key == "capacitive_load_unit":
            out.line(f"capacitive_load_unit ({number(value[0])}, {value[1]});")
        elif isinstance(value, str):
            out.line(f'{key} : "{value}";')
        else:
            out.line(f"{key} : {number(value)};")

    # Operating conditions from the corner itself
    out.line(f"nom_process : {number(PROCESS_FACTOR)};")
    out.line(f"nom_voltage : {number(vdd)};")
    out.line(f"nom_temperature : {number(temp)};")
    out.open(f'operating_conditions ("{corner_name}")')
    out.line(f"process : {number(PROCESS_FACTOR)};")
    out.line(f"voltage : {number(vdd)};")
    out.line(f"temperature : {number(temp)};")
    out.close()
    out.line(f'default_operating_conditions : "{corner_name}";')
    for pin, _, _, _ in sorted(POWER_PINS, key=lambda row: row[0] != "VPWR"):
        level = 0.0 if pin in GROUND_RAILS else vdd
        out.line(f'voltage_map ("{pin}", {number(level)});')

    out.line()
    _templates(out, cells)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def _timing(out, arc):
    out.open("timing ()")
    out.line(f'related_pin : "{arc["related"]}";')
    if arc["sense"]:
        out.line(f"timing_sense : {arc['sense']};")
    out.line(f"timing_type : {arc['type']};")

    template, _ = _template(arc)
    for table in arc["tables"]:
        out.table(table, template, arc["index_1"], arc["index_2"],
                  arc["groups"][table])

    lvf = arc["lvf"]
    if lvf:
        template, _ = _template(arc, sigma=True)
        for table in arc["tables"]:
            for form in LVF_FORMS:
                group = f"ocv_{form}_{table}"
                if group in lvf["groups"]:
                    out.table(group, template, lvf["index_1"], lvf["index_2"],
                              lvf["groups"][group], sigma=form == "sigma")
    out.close()


def _pin(out, cell, pin):
    description = cell["description"]
    entry = description["pin"][pin]
    output = pin in description["outputs"]

    out.open(f'pin ("{pin}")')
    out.line(f"direction : {'output' if output else 'input'};")
    if output:
        out.line(f'function : "{entry["function"]}";')
    else:
        values = cell["capacitance"][pin]
        mean = (values["rise"] + values["fall"]) / 2
        out.line(f"capacitance : {number(mean)};")
        out.line(f"rise_capacitance : {number(values['rise'])};")
        out.line(f"fall_capacitance : {number(values['fall'])};")
        if entry.get("clock") is True:
            out.line("clock : true;")
    out.line('related_ground_pin : "VGND";')
    out.line('related_power_pin : "VPWR";')
    for arc in cell["arcs"]:
        if arc["pin"] == pin:
            _timing(out, arc)
    out.close()


def _cell(out, cell):
    description = cell["description"]
    out.open(f'cell ("{cell["cell"]}")')
    out.line(f"area : {number(cell['area'])};")
    if description.get("footprint"):
        out.line(f'cell_footprint : "{description["footprint"]}";')

    # Storage
    for kind in STORAGE:
        if kind in description:
            storage = dict(description[kind])
            state = storage.pop("state", None)
            if not isinstance(state, list) or len(state) != 2:
                raise LibertyError(f"{cell['cell']}: [{kind}] state is not a "
                                   f"pair of names")
            out.open(f'{kind} ("{state[0]}", "{state[1]}")')
            for key, value in storage.items():
                out.line(f'{key} : "{value}";')
            out.close()

    # Power and bias pins
    for pin, kind, bias, well in POWER_PINS:
        out.open(f'pg_pin ("{pin}")')
        out.line(f"pg_type : {kind};")
        if bias:
            out.line(f'related_bias_pin : "{bias}";')
        if well:
            out.line("physical_connection : device_layer;")
        out.line(f'voltage_name : "{pin}";')
        out.close()

    for pin in description["inputs"] + description["outputs"]:
        _pin(out, cell, pin)
    out.close()


# ----------------------------------------------------------------------------
# Per-cell libraries and the merger
# ----------------------------------------------------------------------------

def write_cell(results, header, corner):
    """Text of the whole library of one cell at one corner."""
    attributes = _header_keys(header)
    cell = check_results(results, corner)
    name = f"fanos_{_corner_value(corner, 'name')}_{cell['cell']}"

    out = _Text()
    _comments(out, cell["command"], cell["commit"], corner)
    _library(out, name, attributes, corner, [cell])
    out.line()
    _cell(out, cell)
    out.close()
    return out.text()


def merge(results_list, header, corner, command=None, commit=None):
    """Text of the merged library of several cells at one corner. Without
    command and commit, every result must carry the same ones."""
    attributes = _header_keys(header)
    results_list = list(results_list)
    if not results_list:
        raise LibertyError("merger given no results")

    # One corner, each cell once
    name = _corner_value(corner, "name")
    corners = sorted({str(results.get("corner")) for results in results_list
                      if isinstance(results, dict)})
    if len(corners) > 1:
        raise LibertyError(f"merger given results from corners "
                           f"{', '.join(corners)}")
    cells = {}
    for results in results_list:
        cell = check_results(results, corner)
        if cell["cell"] in cells:
            raise LibertyError(f"merger given cell {cell['cell']} twice")
        cells[cell["cell"]] = cell
    cells = [cells[key] for key in sorted(cells)]

    for key, given in (("command", command), ("commit", commit)):
        if given is None:
            values = sorted({cell[key] for cell in cells})
            if len(values) > 1:
                raise LibertyError(f"results differ in {key} "
                                   f"({', '.join(values)}); give the merger "
                                   f"its own")
    command = command or cells[0]["command"]
    commit = commit or cells[0]["commit"]

    out = _Text()
    _comments(out, command, commit, corner)
    _library(out, f"fanos_{name}", attributes, corner, cells)
    for cell in cells:
        out.line()
        out.line(f"/* {cell['cell']} from `{cell['command']}` at commit "
                 f"{cell['commit']}. */")
        _cell(out, cell)
    out.close()
    return out.text()


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_results(path):
    path = Path(path)
    try:
        results = json.loads(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"results not found: {path}") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    if not isinstance(results, dict):
        raise LibertyError(f"{path}: results are not a table")
    return results


def cell_path(build, corner, cell):
    return Path(build) / "lib" / _corner_value(corner, "name") / f"{cell}.lib"


def merged_path(build, corner):
    return Path(build) / "lib" / f"fanos_{_corner_value(corner, 'name')}.lib"


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".{os.getpid()}.part")
    partial.write_text(text)
    partial.replace(path)
    return path


def write_cell_file(results, header, corner, build):
    text = write_cell(results, header, corner)
    return _write(cell_path(build, corner, results["cell"]), text)


def write_merged_file(results_list, header, corner, build, command=None,
                      commit=None):
    text = merge(results_list, header, corner, command, commit)
    return _write(merged_path(build, corner), text)
