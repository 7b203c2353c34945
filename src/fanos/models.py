# ----------------------------------------------------------------------------
# models.py    per-cell device model include from the kit files
# ----------------------------------------------------------------------------

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from fanos import netlist, spice

INCLUDE = re.compile(r"\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    path:   Path
    number: int
    text:   str


# ----------------------------------------------------------------------------
# The process section, flattened
# ----------------------------------------------------------------------------

def section_lines(process="ss"):
    """Every physical line the process section reaches, with each .include
    replaced by the lines of its file, in the order ngspice reads them."""
    library = spice.combined_library()
    lines = []
    active = []

    def visit(path):
        path = Path(path).resolve()
        if path in active:
            raise ModelError(f"{path} includes itself")
        if not path.is_file():
            raise ModelError(f"model file not found: {path}")
        active.append(path)
        for number, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            include = INCLUDE.match(text.strip())
            if include:
                visit(path.parent / include.group(1))
            else:
                lines.append(Line(path, number, text))
        active.pop()

    for number, text in enumerate(spice.model_lines(process), start=1):
        include = INCLUDE.match(text)
        if include:
            visit(include.group(1))
        else:
            lines.append(Line(library, number, text))
    return lines


# ----------------------------------------------------------------------------
# Statements
# ----------------------------------------------------------------------------

@dataclass
class Statement:
    lines:   list
    subckt:  str
    word:    str
    name:    str


def statements(lines):
    """Physical lines grouped into statements, each with its continuation
    lines, the subcircuit that holds it and its first two words. Comment
    and blank lines are dropped, as ngspice drops them before joining."""
    found = []
    subckt = ""
    for line in lines:
        stripped = line.text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise ModelError(f"{line.path}:{line.number} continues no statement")
            found[-1].lines.append(line)
            continue
        words = stripped.split()
        word = words[0].lower()
        name = words[1].lower() if len(words) > 1 else ""
        if word == ".subckt":
            if subckt:
                raise ModelError(f"{line.path}:{line.number} opens subckt {name} inside {subckt}")
            subckt = name
            found.append(Statement([line], subckt, word, name))
        elif word == ".ends":
            if not subckt:
                raise ModelError(f"{line.path}:{line.number} closes no subckt")
            found.append(Statement([line], subckt, word, name))
            subckt = ""
        else:
            found.append(Statement([line], subckt, word, name))
    if subckt:
        raise ModelError(f"subckt {subckt} has no .ends")
    return found


def referenced_subckts(items):
    """Subcircuits named by the X lines of each subcircuit body."""
    references = {}
    for item in items:
        if not item.subckt or item.word in (".subckt", ".ends"):
            continue
        if item.word.startswith("x"):
            words = " ".join(line.text.strip().lstrip("+") for line in item.lines).split()
            names = [word.lower() for word in words[1:] if "=" not in word]
            if names:
                references.setdefault(item.subckt, set()).add(names[-1])
    return references


# ----------------------------------------------------------------------------
# The include
# ----------------------------------------------------------------------------

def reached(subckts, bins):
    """The kit subcircuits a set of cells reaches and, in each, the model
    cards that its devices take, from {cell subckt: {transistor: bin}}."""
    cards = {}
    for subckt in subckts:
        chosen = bins.get(subckt.name)
        if chosen is None:
            raise ModelError(f"no model bins for {subckt.name}")
        for transistor in subckt.transistors:
            if transistor.name not in chosen:
                raise ModelError(f"no model bin for {transistor.name} of {subckt.name}")
            cards.setdefault(transistor.model.lower(), set()).add(chosen[transistor.name].lower())
    return cards


def include_text(subckts, bins, process="ss", title=""):
    """The process section less every subcircuit no cell reaches and every
    model card no device takes, with top-level cards kept only where a
    kept line names them."""
    items = statements(section_lines(process))
    cards = reached(subckts, bins)
    references = referenced_subckts(items)

    wanted = set(cards)
    pending = list(wanted)
    while pending:
        for name in references.get(pending.pop(), ()):
            if name not in wanted:
                wanted.add(name)
                pending.append(name)
    defined = {item.name for item in items if item.word == ".subckt"}
    missing = sorted(wanted - defined)
    if missing:
        raise ModelError(f"subckt {', '.join(missing)} not found in the '{process}' model files")

    kept_cards = set()
    body = []
    for item in items:
        if item.subckt:
            if item.subckt not in wanted:
                continue
            if item.word == ".model":
                if item.name not in cards.get(item.subckt, set()):
                    continue
                kept_cards.add((item.subckt, item.name))
        elif item.word == ".model":
            continue
        body.append(item)

    for subckt, names in sorted(cards.items()):
        for name in sorted(names - {card for owner, card in kept_cards if owner == subckt}):
            raise ModelError(f"model card {name} not found in subckt {subckt}")

    text = ["* " + "-" * 76,
            f"* {title or 'models.spice'}    device models that the cells reach",
            "* " + "-" * 76,
            f"* Generated by fanos.models from the '{process}' section of "
            f"{spice.combined_library()}.",
            f"* Cells: {', '.join(subckt.name for subckt in subckts)}.",
            ""]
    for item in body:
        text += [line.text.rstrip() for line in item.lines]
    return "\n".join(text) + "\n"


def write(subckts, folder, process="ss", name=None):
    """Reads each cell's bins from ngspice and writes the include into
    folder, returning its path. The file is rewritten only when its text
    changes, so that concurrent readers never see half of it."""
    subckts = list(subckts)
    if not subckts:
        raise ModelError("no cell to write device models for")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = name or "__".join(subckt.name for subckt in subckts)
    with tempfile.TemporaryDirectory(prefix="bins.", dir=folder) as scratch:
        bins = {subckt.name: netlist.model_bins(Path(scratch) / subckt.name, subckt, process)
                for subckt in subckts}
    path = folder / f"{name}.spice"
    text = include_text(subckts, bins, process, title=path.name)
    if not path.is_file() or path.read_text() != text:
        with tempfile.NamedTemporaryFile("w", dir=folder, prefix=f"{name}.", suffix=".part",
                                         delete=False) as partial:
            partial.write(text)
        Path(partial.name).replace(path)
    return path


def lines(path):
    return [f'.include "{Path(path).resolve()}"']
