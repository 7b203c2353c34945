# ----------------------------------------------------------------------------
# support.py    helpers shared by several test files
# ----------------------------------------------------------------------------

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
