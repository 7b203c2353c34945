# ----------------------------------------------------------------------------
# test_rawfile.py    raw reader on built and simulated files
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fanos.rawfile import RawFileError, read, read_vectors

CASES = Path(__file__).parent / "cases" / "rawfile"
TITLE = "* rawfile test deck"
DATE  = "Sun Dec 20 17:02:08  2026"


# ----------------------------------------------------------------------------
# Raw file builder
# ----------------------------------------------------------------------------

def plot_bytes(plotname, columns, form="binary", flags=None, points=None,
               unpadded=False):
    complex_ = any(np.iscomplexobj(values) for _, values in columns.values())
    dtype = np.dtype("<c16" if complex_ else "<f8")
    total = max(len(values) for _, values in columns.values())
    if flags is None:
        flags = ("complex" if complex_ else "real") + (" unpadded" if unpadded else "")

    lines = [f"Title: {TITLE}",
             f"Date: {DATE}",
             "Command: ngspice-45",
             f"Plotname: {plotname}",
             f"Flags: {flags}",
             f"No. Variables: {len(columns)}",
             f"No. Points: {total if points is None else points}",
             "Variables:"]
    for index, (name, (kind, values)) in enumerate(columns.items()):
        dims = f" dims={len(values)}" if len(values) != total else ""
        lines.append(f"\t{index}\t{name}\t{kind}{dims}")

    rows = []
    for row in range(total):
        cells = []
        for _, values in columns.values():
            if row < len(values):
                cells.append(np.asarray(values, dtype=dtype)[row])
            elif not unpadded:
                cells.append(dtype.type(0))
        rows.append(cells)

    if form == "binary":
        lines.append("Binary:")
        body = b"".join(np.array(cells, dtype=dtype).tobytes() for cells in rows)
        return ("\n".join(lines) + "\n").encode() + body

    lines.append("Values:")
    text = "\n".join(lines) + "\n"
    for row, cells in enumerate(rows):
        if complex_:
            words = [f"{value.real:.17e},{value.imag:.17e}" for value in cells]
        else:
            words = [f"{value:.17e}" for value in cells]
        text += f" {row}" + "".join(f"\t{word}\n" for word in words) + "\n"
    return text.encode()


def write(tmp_path, *plots, name="test.raw"):
    path = tmp_path / name
    path.write_bytes(b"".join(plots))
    return path


def assert_same_bits(ours, theirs):
    assert ours.dtype == theirs.dtype
    assert ours.shape == theirs.shape
    assert np.array_equal(np.ascontiguousarray(ours).view(np.uint8),
                          np.ascontiguousarray(theirs).view(np.uint8))


def expect_error(path, *words):
    with pytest.raises(RawFileError) as caught:
        read(path)
    message = str(caught.value)
    assert "\n" not in message
    assert str(path) in message
    for word in words:
        assert word in message, message
    return message


# ----------------------------------------------------------------------------
# Test waveforms
# ----------------------------------------------------------------------------

def transient():
    rng = np.random.default_rng(11)
    time = np.linspace(0.0, 2e-9, 41)
    output = rng.normal(0.9, 0.6, 41)
    output[:3] = (-0.0, 5e-324, 1.7976931348623157e308)
    supply = rng.normal(0.0, 1e-4, 41)
    return {"time":   ("time",    time),
            "v(q)":   ("voltage", output),
            "i(vdd)": ("current", supply)}


def small_signal():
    rng = np.random.default_rng(13)
    frequency = np.logspace(6, 10, 17).astype(complex)
    output = rng.normal(0.0, 1.0, 17) + 1j * rng.normal(0.0, 1.0, 17)
    output[0] = complex(-0.0, 5e-324)
    supply = rng.normal(0.0, 1e-3, 17) - 1j * rng.normal(0.0, 1e-3, 17)
    return {"frequency": ("frequency", frequency),
            "v(q)":      ("voltage",   output),
            "i(vdd)":    ("current",   supply)}


def assert_plot(plot, plotname, columns, flags):
    assert plot.title == TITLE
    assert plot.date == DATE
    assert plot.plotname == plotname
    assert plot.flags == flags
    assert plot.variables == [(name, kind) for name, (kind, _) in columns.items()]
    assert plot.points == max(len(values) for _, values in columns.values())
    assert list(plot.vectors) == list(columns)
    dtype = np.complex128 if "complex" in flags else np.float64
    for name, (_, values) in columns.items():
        assert_same_bits(plot.vectors[name], np.asarray(values, dtype=dtype))


# ----------------------------------------------------------------------------
# Normal reading
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_real_plot_reads_back_exactly(tmp_path, form):
    path = write(tmp_path, plot_bytes("Transient Analysis", transient(), form))
    plots = read(path)
    assert len(plots) == 1
    assert_plot(plots[0], "Transient Analysis", transient(), {"real"})


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_complex_plot_reads_back_exactly(tmp_path, form):
    path = write(tmp_path, plot_bytes("AC Analysis", small_signal(), form))
    plots = read(path)
    assert len(plots) == 1
    assert_plot(plots[0], "AC Analysis", small_signal(), {"complex"})


@pytest.mark.parametrize("first, second", [("binary", "binary"),
                                           ("ascii", "ascii"),
                                           ("ascii", "binary")])
def test_two_plots_read_back_exactly(tmp_path, first, second):
    path = write(tmp_path,
                 plot_bytes("Transient Analysis", transient(), first),
                 plot_bytes("AC Analysis", small_signal(), second))
    plots = read(path)
    assert len(plots) == 2
    assert_plot(plots[0], "Transient Analysis", transient(), {"real"})
    assert_plot(plots[1], "AC Analysis", small_signal(), {"complex"})


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_unpadded_short_vector_keeps_its_length(tmp_path, form):
    columns = transient()
    columns["short"] = ("notype", np.array([3.0, -1.0, 2.5]))
    path = write(tmp_path, plot_bytes("Transient Analysis", columns, form,
                                      unpadded=True))
    plot = read(path)[0]
    assert plot.flags == {"real", "unpadded"}
    assert_plot(plot, "Transient Analysis", columns, {"real", "unpadded"})


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_padded_short_vector_drops_its_padding(tmp_path, form):
    columns = small_signal()
    columns["short"] = ("notype", np.array([1 + 2j, 3 - 4j]))
    path = write(tmp_path, plot_bytes("AC Analysis", columns, form))
    assert_plot(read(path)[0], "AC Analysis", columns, {"complex"})


def test_padded_flag_is_accepted(tmp_path):
    path = write(tmp_path, plot_bytes("Transient Analysis", transient(),
                                      flags="real padded"))
    assert read(path)[0].flags == {"real", "padded"}


def test_vector_lookup_ignores_case(tmp_path):
    path = write(tmp_path, plot_bytes("Transient Analysis", transient()))
    plot = read(path)[0]
    assert plot.vector("V(Q)") is plot.vectors["v(q)"]
    assert plot.vector("TIME") is plot.vectors["time"]
    assert plot.vector("i(VDD)") is plot.vectors["i(vdd)"]


def test_read_vectors_takes_the_last_plot_unless_told(tmp_path):
    path = write(tmp_path,
                 plot_bytes("Transient Analysis", transient()),
                 plot_bytes("AC Analysis", small_signal()))
    last = read_vectors(path, ["V(Q)", "frequency"])
    assert list(last) == ["V(Q)", "frequency"]
    assert_same_bits(last["V(Q)"], small_signal()["v(q)"][1])
    first = read_vectors(path, "v(q)", plot=0)
    assert_same_bits(first["v(q)"], transient()["v(q)"][1])


# ----------------------------------------------------------------------------
# Missing vectors and plots
# ----------------------------------------------------------------------------

def test_missing_vector_names_vector_and_file(tmp_path):
    path = write(tmp_path, plot_bytes("Transient Analysis", transient()))
    plot = read(path)[0]
    with pytest.raises(RawFileError) as caught:
        plot.vector("v(qn)")
    message = str(caught.value)
    assert "\n" not in message
    assert str(path) in message and "'v(qn)'" in message


def test_read_vectors_missing_vector(tmp_path):
    path = write(tmp_path, plot_bytes("Transient Analysis", transient()))
    with pytest.raises(RawFileError, match=r"no vector 'v\(d\)'"):
        read_vectors(path, ["v(q)", "v(d)"])


def test_read_vectors_missing_plot(tmp_path):
    path = write(tmp_path, plot_bytes("Transient Analysis", transient()))
    with pytest.raises(RawFileError, match="no plot 1, the file holds 1"):
        read_vectors(path, ["v(q)"], plot=1)


# ----------------------------------------------------------------------------
# Length errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("data", [b"", b"\n \n"])
def test_empty_file(tmp_path, data):
    expect_error(write(tmp_path, data), "empty file")


def test_missing_file(tmp_path):
    expect_error(tmp_path / "absent.raw", "cannot read")


@pytest.mark.parametrize("cut", [1, 8])
def test_binary_truncated(tmp_path, cut):
    data = plot_bytes("Transient Analysis", transient())
    expect_error(write(tmp_path, data[:-cut]), "truncated")


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_point_count_one_above_data(tmp_path, form):
    data = plot_bytes("Transient Analysis", transient(), form, points=42)
    expect_error(write(tmp_path, data), "truncated", "42 points")


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_point_count_one_below_data(tmp_path, form):
    data = plot_bytes("Transient Analysis", transient(), form, points=40)
    expect_error(write(tmp_path, data), "more data than its 40 points")


def test_binary_one_value_past_the_end(tmp_path):
    data = plot_bytes("Transient Analysis", transient()) + bytes(8)
    expect_error(write(tmp_path, data), "more data", "8 bytes")


@pytest.mark.parametrize("points, words", [
    (40, ("more data than its 40 points", "24 bytes")),
    (42, ("truncated", "1008 bytes", "984 bytes follow")),
])
def test_first_of_two_plots_with_wrong_point_count(tmp_path, points, words):
    data = (plot_bytes("Transient Analysis", transient(), points=points)
            + plot_bytes("AC Analysis", small_signal()))
    expect_error(write(tmp_path, data), "plot 1 'Transient Analysis'", *words)


def test_ascii_missing_last_value(tmp_path):
    data = plot_bytes("AC Analysis", small_signal(), "ascii")
    lines = data.decode().rstrip("\n").split("\n")
    expect_error(write(tmp_path, "\n".join(lines[:-1]).encode() + b"\n"),
                 "truncated")


# ----------------------------------------------------------------------------
# Flag and header errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flags, words", [
    ("real forward",       ("unknown flag 'forward'",)),
    ("complex log",        ("unknown flag 'log'",)),
    ("real complex",       ("neither or both",)),
    ("",                   ("neither or both",)),
    ("real padded unpadded", ("both padded and unpadded",)),
])
def test_bad_flags(tmp_path, flags, words):
    data = plot_bytes("Transient Analysis", transient(), flags=flags)
    expect_error(write(tmp_path, data), *words)


@pytest.mark.parametrize("line, words", [
    ("No. Variables: 3\n", ("'No. Variables:'",)),
    ("No. Points: 41\n",   ("'No. Points:'",)),
    ("Plotname: Transient Analysis\n", ("'Plotname:'",)),
    ("Flags: real\n",      ("'Flags:'",)),
])
def test_header_line_missing(tmp_path, line, words):
    data = plot_bytes("Transient Analysis", transient()).replace(line.encode(), b"", 1)
    expect_error(write(tmp_path, data), *words)


@pytest.mark.parametrize("old, new, words", [
    ("No. Points: 41", "No. Points: many", ("not a count", "'many'")),
    ("No. Points: 41", "No. Points: -41",  ("not a count",)),
    ("No. Variables: 3", "No. Variables: 4", ("variable 3 of 4",)),
    ("\t1\tv(q)\tvoltage", "\t1\tv(q)", ("variable 1 of 3",)),
    ("\t1\tv(q)\tvoltage", "\t2\tv(q)\tvoltage", ("variable 1 of 3",)),
    ("\t2\ti(vdd)\tcurrent", "\t2\tV(Q)\tcurrent", ("'V(Q)' twice",)),
    ("\t2\ti(vdd)\tcurrent", "\t2\ti(vdd)\tcurrent weight=2",
     ("unknown attribute 'weight=2'",)),
    ("\t2\ti(vdd)\tcurrent", "\t2\ti(vdd)\tcurrent dims=42",
     ("more points than",)),
    ("\t2\ti(vdd)\tcurrent", "\t2\ti(vdd)\tcurrent dims=x",
     ("garbled dimensions",)),
    ("Command: ngspice-45", "Offset: 0", ("garbled header line 'Offset: 0'",)),
    ("Title: ", "Tilte: ", ("garbled header line",)),
])
def test_garbled_header(tmp_path, old, new, words):
    data = plot_bytes("Transient Analysis", transient())
    assert old.encode() in data
    expect_error(write(tmp_path, data.replace(old.encode(), new.encode(), 1)), *words)


def test_header_without_data_section(tmp_path):
    data = plot_bytes("Transient Analysis", transient())
    header = data[:data.index(b"Binary:")]
    expect_error(write(tmp_path, header), "ends inside its header")


def test_second_plotname_before_data(tmp_path):
    data = plot_bytes("Transient Analysis", transient())
    header = data[:data.index(b"Binary:")]
    expect_error(write(tmp_path, header + data), "has no 'Binary:' or 'Values:'")


def test_ascii_point_numbered_wrongly(tmp_path):
    data = plot_bytes("Transient Analysis", transient(), "ascii")
    data = data.replace(b"\n 7\t", b"\n 8\t", 1)
    expect_error(write(tmp_path, data), "point 7 is numbered '8'")


def test_ascii_complex_value_without_imaginary_part(tmp_path):
    data = plot_bytes("AC Analysis", small_signal(), "ascii")
    data = data.replace(b",", b";", 1)
    expect_error(write(tmp_path, data), "real,imaginary")


def test_ascii_value_not_a_number(tmp_path):
    data = plot_bytes("Transient Analysis", transient(), "ascii")
    start = data.index(b"\n 5\t") + 4
    end = data.index(b"\n", start)
    data = data[:start] + b"1.0e-12x" + data[end:]
    expect_error(write(tmp_path, data), "not a number")


# ----------------------------------------------------------------------------
# Cross-check against spicelib on ngspice output
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("rawfile")
    shutil.copy(CASES / "rc_tran_ac.sp", folder)
    run = subprocess.run(["ngspice", "-b", "rc_tran_ac.sp"], cwd=folder,
                         env={**os.environ, "OMP_NUM_THREADS": "1"},
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw", "rc_append.raw"])
def test_agrees_with_spicelib(simulated, name):
    from spicelib import RawRead

    path = simulated / name
    ours = read(path)
    theirs = RawRead(str(path), verbose=False).plots
    assert [plot.plotname for plot in ours] == ["Transient Analysis", "AC Analysis"]
    assert [plot.get_plot_name() for plot in theirs] == [plot.plotname for plot in ours]
    assert [plot.flags for plot in ours] == [{"real"}, {"complex"}]

    for plot, other in zip(ours, theirs):
        names = [name for name, _ in plot.variables]
        assert names == other.get_trace_names()
        assert plot.points > 40
        for vector in names:
            assert_same_bits(plot.vectors[vector], np.asarray(other.get_wave(vector)))


@pytest.mark.ngspice
def test_appended_plots_equal_one_write(simulated):
    together = read(simulated / "rc.raw")
    appended = read(simulated / "rc_append.raw")
    for plot, other in zip(together, appended):
        assert plot.variables == other.variables
        for name in plot.vectors:
            assert_same_bits(plot.vectors[name], other.vectors[name])
