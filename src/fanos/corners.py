# ----------------------------------------------------------------------------
# corners.py    corner table and kit Liberty header matcher
# ----------------------------------------------------------------------------

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class CornerError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Header keys
# ----------------------------------------------------------------------------

UNIT_KEYS = {
    "time_unit":               "s",
    "voltage_unit":            "v",
    "current_unit":            "a",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit":      "w",
}

PERCENT_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

HEADER_KEYS = (*UNIT_KEYS, "capacitive_load_unit", *PERCENT_KEYS,
               "slew_derate_from_library")

PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}

# Liberty's process factor scales delays under derating. Every library here
# is characterised at its own corner, so the factor is unity.
PROCESS_FACTOR = 1.0

NUMBER     = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SIMPLE     = re.compile(r"\s*(\w+)\s*:\s*(.*?)\s*;?\s*")
COMPLEX    = re.compile(r"\s*(\w+)\s*\((.*)\)\s*;?\s*")
IDENTIFIER = re.compile(r"\s*([A-Za-z_]\w*)")
CELL       = re.compile(r"\s*cell\s*\(")
KIT_NAME   = re.compile(r"([a-z]+)_(n?)(\d+)C_(\d)v(\d\d)")
VARIABLE   = re.compile(r"\$(\w+)|\$\{(\w+)\}")


# ----------------------------------------------------------------------------
# Kit Liberty header reader
# ----------------------------------------------------------------------------

def _number(text):
    text = text.strip().strip('"').strip()
    if not NUMBER.fullmatch(text):
        raise ValueError(text)
    return float(text)


def _unit_match(key, text):
    return re.fullmatch(rf"(1|10|100)([kmunpf]?)((?i:{UNIT_KEYS[key]}))", text)


def _unit(key, text):
    text = text.strip().strip('"').strip()
    if not _unit_match(key, text):
        raise ValueError(text)
    return text


def _capacitive_unit(text):
    parts = [part.strip() for part in text.split(",")]
    if len(parts) != 2:
        raise ValueError(text)
    value = _number(parts[0])
    unit = parts[1].strip('"').strip()
    if unit.lower() not in ("ff", "pf") or value <= 0:
        raise ValueError(text)
    return (value, unit.lower())


def _parse(key, line):
    if key == "capacitive_load_unit":
        match = COMPLEX.fullmatch(line)
        if not match:
            raise ValueError(line.strip())
        return _capacitive_unit(match.group(2))

    match = SIMPLE.fullmatch(line)
    if not match:
        raise ValueError(line.strip())
    if key in UNIT_KEYS:
        return _unit(key, match.group(2))
    return _number(match.group(2))


def _check_ranges(path, header):
    for key in PERCENT_KEYS:
        if not 0 < header[key] < 100:
            raise CornerError(f"{path}: header key {key} = {header[key]:g} "
                              f"lies outside 0 to 100 percent")
    for edge in ("rise", "fall"):
        lower = header[f"slew_lower_threshold_pct_{edge}"]
        upper = header[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise CornerError(f"{path}: slew_lower_threshold_pct_{edge} "
                              f"{lower:g} is not below "
                              f"slew_upper_threshold_pct_{edge} {upper:g}")
    derate = header["slew_derate_from_library"]
    if not 0 < derate <= 1:
        raise CornerError(f"{path}: header key slew_derate_from_library = "
                          f"{derate:g} lies outside 0 (excluded) to 1")


def _uncomment(line, in_comment):
    text = ""
    while line:
        if in_comment:
            end = line.find("*/")
            line = "" if end < 0 else line[end + 2:]
            in_comment = end < 0
        else:
            start = line.find("/*")
            if start < 0:
                return text + line, False
            text += line[:start] + " "
            line = line[start + 2:]
            in_comment = True
    return text, in_comment


def read_header(path):
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"kit Liberty file not found: {path}")

    header = {}
    depth = 0
    in_comment = False
    opened = False
    with path.open(encoding="utf-8", errors="replace") as lines:
        for number, line in enumerate(lines, 1):
            if CELL.match(line):
                break

            text, in_comment = _uncomment(line, in_comment)

            # Library-level statements only
            match = IDENTIFIER.match(text)
            if depth == 1 and match and match.group(1) in HEADER_KEYS:
                key = match.group(1)
                if key in header:
                    raise CornerError(f"{path}:{number}: header key {key} "
                                      f"given twice")
                try:
                    header[key] = _parse(key, text)
                except ValueError as error:
                    raise CornerError(f"{path}:{number}: header key {key} has "
                                      f"unparsable value '{error}'") from None

            opened = opened or "{" in text
            depth += text.count("{") - text.count("}")

    if not opened:
        raise CornerError(f"{path}: no library group before the first cell")
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        keys = "key" if len(missing) == 1 else "keys"
        raise CornerError(f"{path}: header {keys} {', '.join(missing)} "
                          f"missing")
    _check_ranges(path, header)
    return {key: header[key] for key in HEADER_KEYS}


def _show(value):
    if isinstance(value, tuple):
        return f"({value[0]:g}, {value[1]})"
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def match_headers(headers):
    """headers: (path, header) pairs; returns the common header."""
    if len(headers) < 2:
        raise CornerError("header matching needs at least two kit files")
    first_path, first = headers[0]
    for path, other in headers[1:]:
        for key in HEADER_KEYS:
            if first[key] != other[key]:
                raise CornerError(f"header key {key} disagrees: "
                                  f"{_show(first[key])} in {first_path}, "
                                  f"{_show(other[key])} in {path}")
    return dict(first)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    kit:     str
    label:   str

    @property
    def extrapolated(self):
        return self.label == "model extrapolation"

    @property
    def note(self):
        words = [self.process, f"{self.vdd:.2f} V", f"{self.temp:g} C"]
        if self.label:
            words.append(self.label)
        return f"{self.name} ({', '.join(words)})"


@dataclass(frozen=True)
class Thresholds:
    input_rise:      float
    input_fall:      float
    output_rise:     float
    output_fall:     float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate:     float


class CornerTable:

    def __init__(self, corners, header, header_files):
        self.corners = corners
        self.header = header
        self.header_files = header_files

    def get(self, name):
        if isinstance(name, Corner):
            name = name.name
        if name not in self.corners:
            raise CornerError(f"unknown corner '{name}': accepted "
                              f"{', '.join(self.corners)}")
        return self.corners[name]

    def thresholds(self):
        header = self.header
        return Thresholds(
            input_rise      = header["input_threshold_pct_rise"] / 100,
            input_fall      = header["input_threshold_pct_fall"] / 100,
            output_rise     = header["output_threshold_pct_rise"] / 100,
            output_fall     = header["output_threshold_pct_fall"] / 100,
            slew_lower_rise = header["slew_lower_threshold_pct_rise"] / 100,
            slew_lower_fall = header["slew_lower_threshold_pct_fall"] / 100,
            slew_upper_rise = header["slew_upper_threshold_pct_rise"] / 100,
            slew_upper_fall = header["slew_upper_threshold_pct_fall"] / 100,
            slew_derate     = header["slew_derate_from_library"],
        )

    def scale(self, key):
        """SI value of one header unit, e.g. 1e-9 for time_unit "1ns"."""
        if key == "capacitive_load_unit":
            value, unit = self.header[key]
            return value * PREFIXES[unit[0]]
        if key not in UNIT_KEYS:
            raise CornerError(f"unknown unit key '{key}': accepted "
                              f"{', '.join(UNIT_KEYS)}, capacitive_load_unit")
        match = _unit_match(key, self.header[key])
        return float(match.group(1)) * PREFIXES[match.group(2)]


# ----------------------------------------------------------------------------
# Corner table reader
# ----------------------------------------------------------------------------

TOP_KEYS    = ("kit_liberty", "header_from", "corner")
CORNER_KEYS = ("name", "process", "vdd", "temp", "kit", "label")


def _kit_conditions(path, owner, kit):
    match = KIT_NAME.fullmatch(kit)
    if not match:
        raise CornerError(f"{path}: {owner} names '{kit}', which is not a kit "
                          f"corner name such as ss_100C_1v60")
    process, minus, temp, volts, hundredths = match.groups()
    temp = -float(temp) if minus else float(temp)
    vdd = float(f"{volts}.{hundredths}")
    return process, vdd, temp


def _expand(path, template):
    def value(match):
        name = match.group(1) or match.group(2)
        if name not in os.environ:
            raise CornerError(f"{path}: kit_liberty names ${name}, which is "
                              f"not set")
        return os.environ[name]

    return VARIABLE.sub(value, template)


def _kit_file(path, template, kit):
    file = Path(template.replace("{name}", kit))
    if not file.is_absolute():
        file = path.parent / file
    return file


def _corner(path, index, entry):
    where = f"{path}: corner {index + 1}"
    if not isinstance(entry, dict):
        raise CornerError(f"{where} is not a table")
    name = entry.get("name")
    if isinstance(name, str):
        where = f"{path}: corner {name}"

    for key in entry:
        if key not in CORNER_KEYS:
            raise CornerError(f"{where}: unknown key '{key}': accepted "
                              f"{', '.join(CORNER_KEYS)}")
    for key in CORNER_KEYS:
        if key not in entry:
            raise CornerError(f"{where}: key {key} missing")

    for key in ("name", "process", "kit", "label"):
        if not isinstance(entry[key], str):
            raise CornerError(f"{where}: {key} is not a string")
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", entry["name"]):
        raise CornerError(f"{where}: name '{entry['name']}' is not a plain "
                          f"word")
    for key in ("vdd", "temp"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CornerError(f"{where}: {key} {value!r} is not a number")

    return Corner(name=entry["name"], process=entry["process"],
                  vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                  kit=entry["kit"], label=entry["label"])


def load(path="corners.toml"):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"corner table not found: {path}") from None
    except OSError as error:
        raise CornerError(f"corner table cannot be read: {path}: "
                          f"{error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    # Top-level keys
    for key in data:
        if key not in TOP_KEYS:
            raise CornerError(f"{path}: unknown key '{key}': accepted "
                              f"{', '.join(TOP_KEYS)}")
    for key in TOP_KEYS:
        if key not in data:
            raise CornerError(f"{path}: key {key} missing")
    template = data["kit_liberty"]
    if not isinstance(template, str) or "{name}" not in template:
        raise CornerError(f"{path}: kit_liberty is not a path holding "
                          f"{{name}}")
    template = _expand(path, template)
    sources = data["header_from"]
    if not isinstance(sources, list) or len(sources) < 2 \
            or not all(isinstance(kit, str) for kit in sources):
        raise CornerError(f"{path}: header_from is not a list of two or more "
                          f"kit corner names")
    if len(set(sources)) != len(sources):
        raise CornerError(f"{path}: header_from names a kit corner twice")
    if not isinstance(data["corner"], list) or not data["corner"]:
        raise CornerError(f"{path}: no [[corner]] entries")

    # Shared process and supply
    supplies = {kit: _kit_conditions(path, "header_from", kit)[:2]
                for kit in sources}
    if len(set(supplies.values())) != 1:
        raise CornerError(f"{path}: header_from kit corners differ in process "
                          f"or supply: {', '.join(sources)}")
    process, vdd = supplies[sources[0]]
    header_files = [_kit_file(path, template, kit) for kit in sources]
    for file in header_files:
        if not file.is_file():
            raise CornerError(f"{path}: header_from file not found: {file}")

    # Corners
    corners = {}
    for index, entry in enumerate(data["corner"]):
        corner = _corner(path, index, entry)
        if corner.name in corners:
            raise CornerError(f"{path}: corner {corner.name} given twice")
        if (corner.process, corner.vdd) != (process, vdd):
            raise CornerError(f"{path}: corner {corner.name} is "
                              f"{corner.process} {corner.vdd:.2f} V, but the "
                              f"header comes from {process} {vdd:.2f} V")
        if corner.kit:
            conditions = _kit_conditions(path, f"corner {corner.name} kit",
                                         corner.kit)
            if conditions != (corner.process, corner.vdd, corner.temp):
                raise CornerError(f"{path}: corner {corner.name} at "
                                  f"{corner.temp:g} C does not match kit "
                                  f"corner {corner.kit}")
        corners[corner.name] = corner

    # Header keys from every source, compared
    headers = [(file, read_header(file)) for file in header_files]
    return CornerTable(corners, match_headers(headers), header_files)
