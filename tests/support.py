# ----------------------------------------------------------------------------
# support.py    helpers shared by several test files
# ----------------------------------------------------------------------------

import re
from pathlib import Path


def group_members(group):
    """Live processes of a process group, as process numbers."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[2]) == group and fields[0] != "Z":
            found.append(int(stat.parent.name))
    return found


def data_section(path):
    """The binary data of a raw file holding one plot, past its header."""
    data = Path(path).read_bytes()
    marker = b"\nBinary:\n"
    assert data.count(marker) == 1, f"{path} holds more than one binary plot"
    return data[data.index(marker) + len(marker):]


# ----------------------------------------------------------------------------
# Liberty read back
# ----------------------------------------------------------------------------

def block(text, opening):
    start = text.index(opening)
    depth = 0
    for position in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position + 1]
    raise AssertionError(f"{opening} is not closed")


def timing_block(text, cell, pin, related, kind=None):
    body = block(block(text, f'cell ("{cell}")'), f'pin ("{pin}")')
    for match in re.finditer(r"timing \(\)", body):
        group = block(body[match.start():], "timing ()")
        if f'related_pin : "{related}";' in group and \
                (kind is None or f"timing_type : {kind};" in group):
            return group
    raise AssertionError(f"{cell} {pin} has no {kind or 'timing'} from {related}")


def table_values(group):
    text = re.search(r"values \((.*?)\);", group, re.S).group(1)
    return [[float(value) for value in row.split(",")]
            for row in re.findall(r'"([^"]*)"', text)]


def group_of(timing, name):
    match = re.search(rf"^\s*{name} \(", timing, re.M)
    return block(timing[match.start():], f"{name} (")
