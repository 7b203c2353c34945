# ----------------------------------------------------------------------------
# rawfile.py    ngspice raw file reader
# ----------------------------------------------------------------------------

import re
from itertools import compress
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Format
# ----------------------------------------------------------------------------

FLAGS         = {"real", "complex", "padded", "unpadded"}
HEADER_KEYS   = {"title", "date", "command", "option", "plotname", "flags",
                 "no. variables", "no. points", "dimensions", "variables",
                 "binary", "values"}
REQUIRED      = {"plotname":      "Plotname:",
                 "flags":         "Flags:",
                 "no. variables": "No. Variables:",
                 "no. points":    "No. Points:",
                 "variables":     "Variables:"}
VARIABLE_KEYS = {"min", "max", "color", "scale", "grid", "plot", "dims"}
REAL_TYPE     = np.dtype("<f8")
COMPLEX_TYPE  = np.dtype("<c16")
LINE_START    = re.compile(rb"^\S", re.MULTILINE)
NON_SPACE     = re.compile(rb"\S")
NEXT_PLOT     = re.compile(rb"(?:Title|Date|Command|Plotname):")


@dataclass
class Plot:
    title:     str
    date:      str
    plotname:  str
    flags:     set[str]
    variables: list[tuple[str, str]]
    points:    int
    vectors:   dict[str, np.ndarray] = field(repr=False)
    path:      str = field(default="", repr=False)

    def vector(self, name):
        wanted = name.lower()
        for key, values in self.vectors.items():
            if key.lower() == wanted:
                return values
        names = list(self.vectors)
        shown = ", ".join(names[:12]) + (", ..." if len(names) > 12 else "")
        raise RawFileError(f"{self.path}: plot '{self.plotname}' has no vector "
                           f"'{name}' (it holds {shown})")


def read(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not NON_SPACE.search(data):
        raise RawFileError(f"{path}: empty file")
    return _Reader(path, data).plots()


def read_vectors(path, names, plot=-1):
    plots = read(path)
    if isinstance(names, str):
        names = [names]
    try:
        chosen = plots[plot]
    except IndexError:
        raise RawFileError(f"{path}: no plot {plot}, the file holds "
                           f"{len(plots)}") from None
    return {name: chosen.vector(name) for name in names}


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

class _Reader:

    def __init__(self, path, data):
        self.path     = path
        self.data     = data
        self.position = 0
        self.number   = 0
        self.label    = ""
        self.title    = ""
        self.date     = ""

    def fail(self, message):
        raise RawFileError(f"{self.path}: {message}")

    def line(self):
        if self.position >= len(self.data):
            return None
        end = self.data.find(b"\n", self.position)
        end = len(self.data) if end < 0 else end
        text = self.data[self.position:end].decode("utf-8", errors="replace")
        self.position = end + 1
        return text.rstrip("\r")

    def starts_plot(self, position):
        end = self.data.find(b"\n", position, position + 200)
        end = position + 200 if end < 0 else end
        text = self.data[position:end].decode("utf-8", errors="replace")
        key, colon, _ = text.partition(":")
        return bool(colon) and key.strip().lower() in HEADER_KEYS

    def plots(self):
        plots = []
        while NON_SPACE.search(self.data, self.position):
            self.number += 1
            self.label = f"plot {self.number}"
            plots.append(self.plot())
        return plots

    # ------------------------------------------------------------------------
    # Header
    # ------------------------------------------------------------------------

    def plot(self):
        fields = {}
        variables = None
        while True:
            text = self.line()
            if text is None:
                self.fail(f"{self.label} ends inside its header, before "
                          f"'Binary:' or 'Values:'")
            text = text.strip()
            if not text:
                continue
            key, colon, value = text.partition(":")
            key = key.strip().lower()
            value = value.strip()
            if not colon or key not in HEADER_KEYS:
                self.fail(f"{self.label} has a garbled header line '{text[:40]}'")
            if key in ("binary", "values"):
                section = key
                break
            if key in ("command", "option", "dimensions"):
                continue
            if key == "plotname":
                if "plotname" in fields:
                    self.fail(f"{self.label} '{fields['plotname']}' has no "
                              f"'Binary:' or 'Values:' section")
                self.label = f"plot {self.number} '{value}'"
            if key == "variables":
                variables = self.variables(fields, value)
            fields[key] = value

        for key, line in REQUIRED.items():
            if key not in fields:
                self.fail(f"{self.label} header has no '{line}' line")
        flags = self.flags(fields["flags"])
        points = self.count(fields, "no. points")
        self.title = fields.get("title", self.title)
        self.date = fields.get("date", self.date)

        names = [name for name, _, _ in variables]
        lengths = np.array([points if length is None else length
                            for _, _, length in variables])
        if (lengths > points).any():
            self.fail(f"{self.label} gives a vector more points than its "
                      f"'No. Points: {points}'")
        if "unpadded" in flags:
            present = np.arange(points)[:, None] < lengths[None, :]
        else:
            present = np.ones((points, len(names)), dtype=bool)

        dtype = COMPLEX_TYPE if "complex" in flags else REAL_TYPE
        if section == "binary":
            flat = self.binary(dtype, present, points)
        else:
            flat = self.ascii(dtype, present, points)
        if present.all():
            table = flat.reshape(points, len(names))
        else:
            table = np.zeros(present.shape, dtype=dtype)
            table[present] = flat

        vectors = {name: np.ascontiguousarray(table[:length, column])
                   for column, (name, length) in enumerate(zip(names, lengths))}
        return Plot(title=self.title, date=self.date,
                    plotname=fields["plotname"], flags=flags,
                    variables=[(name, kind) for name, kind, _ in variables],
                    points=points, vectors=vectors, path=str(self.path))

    def count(self, fields, key):
        value = fields[key]
        try:
            number = int(value)
        except ValueError:
            number = -1
        if number < 0:
            self.fail(f"{self.label} '{REQUIRED[key]}' is not a count: '{value}'")
        return number

    def flags(self, value):
        words = value.lower().split()
        for word in words:
            if word not in FLAGS:
                self.fail(f"{self.label} has an unknown flag '{word}'")
        words = set(words)
        if len(words & {"real", "complex"}) != 1:
            self.fail(f"{self.label} flags '{value}' name neither or both of "
                      f"real and complex")
        if {"padded", "unpadded"} <= words:
            self.fail(f"{self.label} flags '{value}' name both padded and "
                      f"unpadded")
        return words

    def variables(self, fields, first):
        if "no. variables" not in fields:
            self.fail(f"{self.label} header has no 'No. Variables:' line "
                      f"before 'Variables:'")
        total = self.count(fields, "no. variables")
        if total == 0:
            self.fail(f"{self.label} lists no variables")

        variables = []
        seen = set()
        for index in range(total):
            text = first if index == 0 and first else self.line()
            words = (text or "").split()
            if len(words) < 3 or words[0] != str(index):
                self.fail(f"{self.label} variable {index} of {total} is missing "
                          f"or garbled ('{(text or '').strip()[:40]}')")
            name, kind = words[1], words[2]
            if name.lower() in seen:
                self.fail(f"{self.label} lists vector '{name}' twice")
            seen.add(name.lower())
            variables.append((name, kind, self.length(name, words[3:])))
        return variables

    def length(self, name, attributes):
        length = None
        for attribute in attributes:
            key, equals, value = attribute.partition("=")
            if not equals or key.lower() not in VARIABLE_KEYS:
                self.fail(f"{self.label} vector '{name}' has an unknown "
                          f"attribute '{attribute}'")
            if key.lower() == "dims":
                try:
                    length = int(np.prod([int(size) for size in value.split(",")]))
                except ValueError:
                    self.fail(f"{self.label} vector '{name}' has garbled "
                              f"dimensions '{value}'")
        return length

    # ------------------------------------------------------------------------
    # Data
    # ------------------------------------------------------------------------

    def binary(self, dtype, present, points):
        count = int(present.sum())
        need = count * dtype.itemsize
        end = self.position + need

        # A plot may follow directly, with no line break after the data, so a
        # wrong point count shows as data running into or short of a header.
        if end > len(self.data) or (end < len(self.data)
                                    and not self.starts_plot(end)):
            following = NEXT_PLOT.search(self.data, self.position)
            room = (following.start() if following else len(self.data)) - self.position
            if room < need:
                self.fail(f"{self.label} is truncated: its header states {points} "
                          f"points ({need} bytes) but {room} bytes follow")
            self.fail(f"{self.label} holds more data than its {points} points: "
                      f"{room - need} bytes follow that begin no new plot")

        flat = np.frombuffer(self.data, dtype=dtype, count=count,
                             offset=self.position)
        self.position = end
        return flat

    def ascii(self, dtype, present, points):
        match = LINE_START.search(self.data, self.position)
        end = match.start() if match else len(self.data)
        words = self.data[self.position:end].decode("utf-8", errors="replace").split()
        self.position = end

        counts = 1 + present.sum(axis=1)
        need = int(counts.sum())
        if len(words) < need:
            self.fail(f"{self.label} is truncated: its header states {points} "
                      f"points ({need} words) but {len(words)} words follow")
        if len(words) > need:
            self.fail(f"{self.label} holds more data than its {points} points: "
                      f"{len(words) - need} words follow them")

        starts = (np.cumsum(counts) - counts).tolist()
        numbering = [words[start] for start in starts]
        if numbering != [str(point) for point in range(points)]:
            point = next(point for point, word in enumerate(numbering)
                         if word != str(point))
            self.fail(f"{self.label} point {point} is numbered '{numbering[point]}'")
        is_value = np.ones(need, dtype=bool)
        is_value[starts] = False
        values = list(compress(words, is_value.tolist()))

        if dtype == COMPLEX_TYPE:
            pairs = [value.split(",") for value in values]
            for value, pair in zip(values, pairs):
                if len(pair) != 2:
                    self.fail(f"{self.label} complex value '{value}' is not of "
                              f"the form real,imaginary")
            values = [part for pair in pairs for part in pair]
        try:
            numbers = np.array(values, dtype=REAL_TYPE)
        except ValueError as error:
            self.fail(f"{self.label} holds a value that is not a number ({error})")
        return numbers.view(dtype)
