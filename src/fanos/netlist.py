# ----------------------------------------------------------------------------
# netlist.py    cell transistors, shift sources and delvto copies
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from fanos import spice


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name:     str
    kind:     str
    model:    str
    width_m:  float
    length_m: float
    drain:    str
    gate:     str
    source:   str
    bulk:     str


@dataclass
class Subckt:
    name:        str
    ports:       list
    parameters:  list
    transistors: list
    lines:       list
    path:        Path


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

SUFFIXES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "mil": 25.4e-6,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)


def parse_value(text):
    """A SPICE number in SI units; letters after the scale suffix are
    ignored, as ngspice does."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


# ----------------------------------------------------------------------------
# Logical lines
# ----------------------------------------------------------------------------

def logical_lines(text):
    """(first line number, text) for each statement, with '+' continuation
    lines joined on and comment lines dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise NetlistError(f"line {number} continues no statement")
            first, joined = statements[-1]
            statements[-1] = (first, f"{joined} {stripped[1:].strip()}")
        else:
            statements.append((number, stripped))
    return statements


# ----------------------------------------------------------------------------
# Width scale
# ----------------------------------------------------------------------------

SCALE_OPTION = re.compile(r"\.options?\b(.*)", re.IGNORECASE)
SCALE_VALUE  = re.compile(r"\bscale\s*=\s*(\S+)", re.IGNORECASE)
INCLUDE      = re.compile(r"\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


def scale_option(paths):
    """The ngspice scale option set in the model files, following their
    includes. The 'parser' form is Xyce's and is skipped."""
    found = {}
    seen = set()
    pending = [Path(path) for path in paths]
    while pending:
        path = pending.pop(0).resolve()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise NetlistError(f"model file not found: {path}")
        for number, statement in logical_lines(path.read_text(errors="replace")):
            include = INCLUDE.match(statement)
            if include:
                pending.append(path.parent / include.group(1))
                continue
            option = SCALE_OPTION.match(statement)
            if not option:
                continue
            words = option.group(1).lower().split()
            if "parser" in words:
                continue
            value = SCALE_VALUE.search(option.group(1))
            if value:
                found[f"{path}:{number}"] = parse_value(value.group(1))
    if not found:
        raise NetlistError("no '.option scale' in the model files")
    if len(set(found.values())) > 1:
        settings = ", ".join(f"{where} = {value:g}" for where, value in found.items())
        raise NetlistError(f"model files set different scale options: {settings}")
    return next(iter(found.values()))


@lru_cache(maxsize=None)
def width_scale(process="ss"):
    """Metres per unit of a W or L value, from the models of one process
    section. W in metres is the netlist value times this scale."""
    includes = []
    for line in spice.model_lines(process):
        include = INCLUDE.match(line)
        if include:
            includes.append(Path(include.group(1)))
    if not includes:
        raise NetlistError(f"process section '{process}' includes no model file")
    return scale_option(includes)


# ----------------------------------------------------------------------------
# Subcircuit reading
# ----------------------------------------------------------------------------

MOSFET_MODEL = re.compile(r"sky130_fd_pr__(special_)?([np])fet_\w+", re.IGNORECASE)


def device_kind(model):
    match = MOSFET_MODEL.fullmatch(model)
    if not match:
        raise NetlistError(f"model '{model}' is not a sky130_fd_pr MOSFET")
    return match.group(2).lower()


def split_parameters(statement):
    return re.sub(r"\s*=\s*", "=", statement).split()


def read_transistor(words, scale, where):
    nodes = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if len(nodes) != 6 or words[:6] != nodes:
        raise NetlistError(f"{where}: device line '{' '.join(words)}' does not read "
                           f"as name, drain, gate, source, bulk and model")
    name, drain, gate, source, bulk, model = nodes
    try:
        kind = device_kind(model)
    except NetlistError as error:
        raise NetlistError(f"{where}: {name} has unknown model kind, {error}") from None

    values = {}
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: {name} has no {key}")
    try:
        width = parse_value(values["w"]) * scale
        length = parse_value(values["l"]) * scale
    except NetlistError as error:
        raise NetlistError(f"{where}: {name}: {error}") from None
    if width <= 0.0 or length <= 0.0:
        raise NetlistError(f"{where}: {name} has a non-positive w or l")
    return Transistor(name, kind, model, width, length, drain, gate, source, bulk)


def read_subckt(path, cell, scale=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NetlistError(f"netlist {path} is empty")
    if scale is None:
        scale = width_scale()

    statements = logical_lines(text)
    start = None
    for index, (_, statement) in enumerate(statements):
        words = statement.split()
        if (len(words) >= 2 and words[0].lower() == ".subckt"
                and words[1].lower() == cell.lower()):
            start = index
            break
    if start is None:
        raise NetlistError(f"cell {cell} not found in {path}")

    header = split_parameters(statements[start][1])
    ports = [word for word in header[2:] if "=" not in word and word.lower() != "params:"]
    parameters = [word for word in header[2:] if "=" in word]
    lines = [statements[start][1]]
    transistors = []
    for number, statement in statements[start + 1:]:
        lines.append(statement)
        first = statement.split()[0].lower()
        if first == ".ends":
            break
        if first == ".subckt":
            raise NetlistError(f"{path}:{number}: .subckt inside cell {cell}")
        if first[0] == "x":
            transistors.append(read_transistor(split_parameters(statement), scale,
                                               f"{path}:{number}"))
        elif first[0] == "m":
            raise NetlistError(f"{path}:{number}: {statement.split()[0]} is a bare MOSFET, "
                               f"not an instance of a sky130_fd_pr subcircuit")
    else:
        raise NetlistError(f"cell {cell} in {path} has no .ends")
    if not transistors:
        raise NetlistError(f"cell {cell} in {path} has no transistor")
    return Subckt(header[1], ports, parameters, transistors, lines, path)


# ----------------------------------------------------------------------------
# Gate shift sources
# ----------------------------------------------------------------------------

def shifted_gate(transistor):
    return f"g_{transistor.name}"


def shift_parameter(transistor, prefix="sh_"):
    return f"{prefix}{transistor.name}"


def insert_shift_sources(subckt, prefix="sh_", name=None):
    """The cell text with a series source on every gate, raising the
    device's |Vth| by the parameter {sh_<name>} in volts. Each parameter
    defaults to 0 on the .subckt line."""
    name = name or subckt.name
    nets = set()
    for transistor in subckt.transistors:
        nets.update(net.lower() for net in (transistor.drain, transistor.gate,
                                            transistor.source, transistor.bulk))
    for transistor in subckt.transistors:
        if shifted_gate(transistor).lower() in nets:
            raise NetlistError(f"net {shifted_gate(transistor)} already exists in {subckt.name}")

    defaults = [f"{shift_parameter(transistor, prefix)}=0" for transistor in subckt.transistors]
    text = [f".subckt {name} {' '.join(subckt.ports)}"]
    for parameter_set in (subckt.parameters, defaults):
        for start in range(0, len(parameter_set), 6):
            text.append("+ " + " ".join(parameter_set[start:start + 6]))

    devices = {transistor.name: transistor for transistor in subckt.transistors}
    for statement in subckt.lines[1:-1]:
        words = split_parameters(statement)
        transistor = devices.get(words[0])
        if transistor is None:
            text.append(statement)
            continue

        gate = shifted_gate(transistor)
        parameter = shift_parameter(transistor, prefix)
        words[2] = gate
        text.append(" ".join(words))
        if transistor.kind == "n":
            text.append(f"VSH_{transistor.name} {transistor.gate} {gate} DC {{{parameter}}}")
        else:
            text.append(f"VSH_{transistor.name} {gate} {transistor.gate} DC {{{parameter}}}")
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Inner BSIM4 devices
# ----------------------------------------------------------------------------

# The kit's sky130_fd_pr subcircuits hold one BSIM4 device named M plus
# the subcircuit name. BSIM4 adds delvto to vth0 in the device's own sign
# convention, so the sign that raises |Vth| is negative for pMOS.
RAISING_DELVTO_SIGN = {
    "n": +1.0,
    "p": -1.0,
}


def inner_device_paths(subckt, instance):
    """The ngspice name of each transistor's inner BSIM4 device, with the
    cell instantiated as `instance` at top level (ngspice lowercases)."""
    prefix = instance.lower()
    return {transistor.name: f"m.{prefix}.{transistor.name.lower()}.m{transistor.model.lower()}"
            for transistor in subckt.transistors}


def delvto_alter_lines(subckt, instance, shifts):
    """Control lines that raise each named device's |Vth| by shifts[name]
    volts through its inner delvto, on top of the kit's own value. They go
    before the first analysis."""
    paths = inner_device_paths(subckt, instance)
    kinds = {transistor.name: transistor.kind for transistor in subckt.transistors}
    lines = []
    for name, shift in shifts.items():
        if name not in paths:
            raise NetlistError(f"no transistor {name} in {subckt.name}")
        vector = f"delvto_kit_{instance}_{name}".lower().replace(".", "_")
        delta = RAISING_DELVTO_SIGN[kinds[name]] * shift
        lines.append(f"let {vector} = @{paths[name]}[delvto]")
        lines.append(f"alter @{paths[name]}[delvto] = {vector} + ({delta:.9g})")
    return lines


# ----------------------------------------------------------------------------
# Mobility-field terms
# ----------------------------------------------------------------------------

# The kit's cards use mobmod = 0, whose mobility is built from the field
# (Vgsteff + 2 Vth)/toxe. A delvto raises that field and a gate source
# does not, so the two routes are compared with these terms at zero.
MOBILITY_FIELD_TERMS = (
    "ua", "lua", "wua", "pua", "ua1", "lua1", "wua1", "pua1",
    "ub", "lub", "wub", "pub", "ub1", "lub1", "wub1", "pub1",
    "uc", "luc", "wuc", "puc", "uc1", "luc1", "wuc1", "puc1",
)

BIN_PROBE    = "Xbin"
SHOWN_DEVICE = re.compile(r"^(m\.\S+):\s*$")
SHOWN_MODEL  = re.compile(r"^\s+model\s+=\s+([^\s:]+):(\S+)\s*$")


def bin_probe_deck(subckt, process="ss"):
    """A deck that has ngspice report the model of each inner device of
    the cell, instantiated once with every port on ground."""
    paths = inner_device_paths(subckt, BIN_PROBE)
    return spice.render(
        "bins",
        title=f"size bins of {subckt.name}",
        models="\n".join(spice.model_lines(process)),
        cell="\n".join(subckt.lines),
        instance=f"{BIN_PROBE} {' '.join('0' for _ in subckt.ports)} {subckt.name}",
        shows="\n".join(f"show {path} : l" for path in paths.values()),
    )


def read_model_bins(text, subckt, instance=BIN_PROBE):
    """Each transistor's model bin, as {name: bin}, from the report of
    ngspice's show command under `set altshow`."""
    paths = inner_device_paths(subckt, instance)
    devices = {path: name for name, path in paths.items()}
    lines = text.splitlines()
    bins = {}
    for index, line in enumerate(lines):
        shown = SHOWN_DEVICE.match(line)
        if not shown or shown.group(1) not in devices:
            continue
        name = devices[shown.group(1)]
        model = SHOWN_MODEL.match(lines[index + 1]) if index + 1 < len(lines) else None
        if not model:
            raise NetlistError(f"ngspice's report on {name} of {subckt.name} names no model")
        if model.group(1) != f"{instance}.{name}".lower():
            raise NetlistError(f"ngspice reports model {model.group(1)}:{model.group(2)} for "
                               f"{name} of {subckt.name}, outside instance {instance}")
        if name in bins:
            raise NetlistError(f"ngspice reports the model of {name} of {subckt.name} twice")
        bins[name] = model.group(2)
    missing = [name for name in paths if name not in bins]
    if missing:
        raise NetlistError(f"ngspice reports no model for {', '.join(missing)} of {subckt.name}")
    return bins


def model_bins(folder, subckt, process="ss"):
    """Each transistor's model bin, as ngspice chose it. At a bin edge the
    choice depends on the ngspice version and its options, so it is read
    from ngspice rather than computed from lmin, lmax, wmin and wmax."""
    run = spice.run_ngspice(folder, "bins", bin_probe_deck(subckt, process))
    return read_model_bins(run.log.read_text(errors="replace"), subckt)


def mobility_field_lines(subckt, instance, bins):
    """Control lines that set every mobility-field term of each device of
    the cell, instantiated as `instance` (a dotted path when nested), to
    zero, on the device's own copy of its bin. altermod sets only the
    first parameter of a line, so each term takes a line of its own."""
    names = [transistor.name for transistor in subckt.transistors]
    unknown = sorted(set(bins) - set(names))
    if unknown:
        raise NetlistError(f"bins name {', '.join(unknown)}, not in {subckt.name}")
    lines = []
    for name in names:
        if name not in bins:
            raise NetlistError(f"no model bin for {name} of {subckt.name}")
        model = f"{instance}.{name}:{bins[name]}".lower()
        lines += [f"altermod {model} {term}=0" for term in MOBILITY_FIELD_TERMS]
    return lines


def deck_mobility_field_lines(subckt, instances, bins):
    """The same lines for every instance of the cell in a deck."""
    instances = list(instances)
    if not instances:
        raise NetlistError(f"no instance of {subckt.name} to zero")
    if len(set(instance.lower() for instance in instances)) != len(instances):
        raise NetlistError(f"an instance of {subckt.name} is named twice")
    return [line for instance in instances for line in mobility_field_lines(subckt, instance, bins)]


# ----------------------------------------------------------------------------
# Run-time delvto copies
# ----------------------------------------------------------------------------

COPY_SUFFIX    = "__dv"
COPY_PARAMETER = "dv"
COPIES_FILE    = "delvto_copies.spice"

DELVTO = re.compile(r"\bdelvto\s*=\s*(\{[^{}]*\}|[^\s{}]+)", re.IGNORECASE)


def copy_name(model):
    return f"{model}{COPY_SUFFIX}"


def included_files(paths):
    """Every model file reached from paths, depth first in include order,
    each once."""
    seen = set()
    order = []

    def visit(path):
        path = Path(path).resolve()
        if path in seen:
            return
        if not path.is_file():
            raise NetlistError(f"model file not found: {path}")
        seen.add(path)
        order.append(path)
        for line in path.read_text(errors="replace").splitlines():
            include = INCLUDE.match(line.strip())
            if include:
                visit(path.parent / include.group(1))

    for path in paths:
        visit(path)
    return order


def process_files(process="ss"):
    includes = [Path(INCLUDE.match(line).group(1)) for line in spice.model_lines(process)
                if INCLUDE.match(line)]
    if not includes:
        raise NetlistError(f"process section '{process}' includes no model file")
    return included_files(includes)


def find_kit_subckts(models, files):
    """The physical lines of each model's .subckt up to its .ends, as
    {model: (path, first line number, lines)}."""
    wanted = {model.lower(): model for model in models}
    found = {}
    for path in files:
        lines = path.read_text(errors="replace").splitlines()
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() not in wanted:
                continue
            model = wanted[words[1].lower()]
            if model in found:
                first = found[model]
                raise NetlistError(f"subckt {model} is defined twice, in {first[0]}:{first[1]} "
                                   f"and {path}:{index + 1}")
            end = next((stop for stop in range(index + 1, len(lines))
                        if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends"),
                       None)
            if end is None:
                raise NetlistError(f"subckt {model} in {path}:{index + 1} has no .ends")
            found[model] = (path, index + 1, lines[index:end + 1])
    return found


def copy_subckt(model, path, first, lines):
    """The kit subcircuit renamed with the copy suffix, taking dv=0 on its
    .subckt line and adding dv to its inner device's delvto."""
    where = f"{model} in {path}:{first}"
    device = f"m{model}".lower()
    statement = None
    device_line = None
    delvto_lines = []
    for index, line in enumerate(lines[:-1]):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if re.search(rf"\b{COPY_PARAMETER}\b", stripped, re.IGNORECASE):
            raise NetlistError(f"{where} already uses the name '{COPY_PARAMETER}'")
        if not stripped.startswith("+"):
            statement = stripped.split()[0].lower()
            if statement == device:
                device_line = index
        if DELVTO.search(stripped):
            if statement != device:
                raise NetlistError(f"{where} sets delvto outside its inner device M{model}")
            delvto_lines.append(index)
    if device_line is None:
        raise NetlistError(f"{where} has no inner device M{model}")
    if len(delvto_lines) > 1:
        raise NetlistError(f"{where} sets delvto on {len(delvto_lines)} lines")

    name = copy_name(model)
    copied = list(lines)
    header = copied[0].split()
    copied[0] = " ".join([header[0], name] + header[2:] + [f"{COPY_PARAMETER}=0"])
    copied[-1] = f".ends {name}"
    if delvto_lines:
        index = delvto_lines[0]
        copied[index] = DELVTO.sub(lambda match: f"delvto = {{({match.group(1).strip('{}')})"
                                                 f" + {COPY_PARAMETER}}}", copied[index], count=1)
    else:
        # The special_nfet_01v8 models set no delvto, so BSIM4 takes 0 and
        # the copy's device gets dv alone on a continuation line of its own.
        copied.insert(device_line + 1, f"+ delvto = {{{COPY_PARAMETER}}}")
    return copied


def delvto_copies(folder, models, process="ss"):
    """Writes into folder one SPICE file holding a copy of each kit
    subcircuit in models whose inner delvto takes the added parameter dv,
    in the raw BSIM4 sign (positive raises an nMOS |Vth|)."""
    models = list(dict.fromkeys(models))
    if not models:
        raise NetlistError("no device model to copy")
    for model in models:
        device_kind(model)
    files = process_files(process)
    found = find_kit_subckts(models, files)
    for model in models:
        if model not in found:
            raise NetlistError(f"subckt {model} not found in the '{process}' model files")

    text = ["* " + "-" * 76,
            f"* {COPIES_FILE}    kit subcircuits with an added delvto term",
            "* " + "-" * 76]
    for model in models:
        path, first, lines = found[model]
        text += ["", f"* Copy of {model}, {path}:{first}"]
        text += copy_subckt(model, path, first, lines)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / COPIES_FILE
    output.write_text("\n".join(text) + "\n")
    return output


def copy_parameter(transistor, prefix="dv_"):
    return f"{prefix}{transistor.name}"


def rewrite_with_copies(subckt, name, prefix="dv_"):
    """The cell text renamed `name`, every device on its delvto copy with
    dv={<prefix><device>}, each defaulting to 0 on the .subckt line."""
    defaults = [f"{copy_parameter(transistor, prefix)}=0" for transistor in subckt.transistors]
    text = [f".subckt {name} {' '.join(subckt.ports)}"]
    for parameter_set in (subckt.parameters, defaults):
        for start in range(0, len(parameter_set), 6):
            text.append("+ " + " ".join(parameter_set[start:start + 6]))

    devices = {transistor.name: transistor for transistor in subckt.transistors}
    for statement in subckt.lines[1:-1]:
        words = split_parameters(statement)
        transistor = devices.get(words[0])
        if transistor is None:
            text.append(statement)
            continue
        words[5] = copy_name(transistor.model)
        words.append(f"{COPY_PARAMETER}={{{copy_parameter(transistor, prefix)}}}")
        text.append(" ".join(words))
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Current comparison
# ----------------------------------------------------------------------------

POLARITY_BOUND = 0.005


def largest_relative_difference(values, references):
    values = np.asarray(values, dtype=float)
    references = np.asarray(references, dtype=float)
    if values.size == 0 or values.shape != references.shape:
        raise NetlistError(f"cannot compare {values.size} currents with {references.size} references")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(references))):
        raise NetlistError("a compared current is not finite")
    if np.any(references == 0.0):
        raise NetlistError("a reference current is zero")
    return float(np.max(np.abs(values - references) / np.abs(references)))


def currents_agree(values, references, bound=POLARITY_BOUND):
    return largest_relative_difference(values, references) <= bound


# ----------------------------------------------------------------------------
# Mean delay shift comparison
# ----------------------------------------------------------------------------

MEAN_SHIFT_FRACTION = 0.05
MEAN_SHIFT_FLOOR    = 0.1e-12


@dataclass(frozen=True)
class MeanShift:
    method:     float
    reference:  float
    difference: float
    limit:      float
    ok:         bool


def mean_shift_agrees(method, reference):
    """Compares the mean delay shift of two routes on the same samples,
    each given as {(arc, edge): per-sample delay shifts in s}. The limit
    is 5% of the reference mean or 0.1 ps, whichever is larger. Returns
    (every edge within, {(arc, edge): MeanShift})."""
    if not method or not reference:
        raise NetlistError("no delay shifts to compare")
    if set(method) != set(reference):
        missing = sorted(map(str, set(method) ^ set(reference)))
        raise NetlistError(f"method and reference cover different edges: {', '.join(missing)}")

    figures = {}
    for key in sorted(reference):
        shifts = np.asarray(method[key], dtype=float).ravel()
        references = np.asarray(reference[key], dtype=float).ravel()
        if shifts.size == 0 or shifts.size != references.size:
            raise NetlistError(f"{key}: {shifts.size} method shifts against "
                               f"{references.size} reference shifts")
        if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(references))):
            raise NetlistError(f"{key}: a delay shift is not finite")
        method_mean = float(np.mean(shifts))
        reference_mean = float(np.mean(references))
        difference = method_mean - reference_mean
        limit = max(MEAN_SHIFT_FRACTION * abs(reference_mean), MEAN_SHIFT_FLOOR)
        figures[key] = MeanShift(method_mean, reference_mean, difference, limit,
                                 abs(difference) <= limit)
    return all(figure.ok for figure in figures.values()), figures
