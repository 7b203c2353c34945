# ----------------------------------------------------------------------------
# test_cli.py    command line refusals and unbuilt commands
# ----------------------------------------------------------------------------

import pytest

from fanos import cli


def run(capsys, *words):
    with pytest.raises(SystemExit) as ended:
        status = cli.main(list(words))
        raise SystemExit(status)
    return ended.value.code, capsys.readouterr().err


def test_unknown_corner_lists_the_accepted_ones(capsys):
    status, error = run(capsys, "lib", "--corner", "warm")
    assert status == 2
    assert "'warm'" in error and "cold40" in error and "hot150" in error
    assert error.count("\n") == 1


def test_unknown_option_lists_the_accepted_ones(capsys):
    status, error = run(capsys, "sens", "--corner", "hot125", "--frob", "2")
    assert status == 2
    assert "--frob" in error and "--corner" in error and "--cells" in error


def test_unknown_command_lists_the_commands(capsys):
    status, error = run(capsys, "nokit")
    assert status == 2
    assert "sens" in error and "lib" in error


@pytest.mark.parametrize("words", [("ro", "--cell", "sky130_fd_sc_hd__dlxtn_1"),
                                   ("compare", "--corner", "hot125")])
def test_unbuilt_commands_say_so(capsys, words):
    status, error = run(capsys, *words)
    assert status == 2
    assert "not built yet" in error


@pytest.mark.parametrize("count", ["0", "-3", "two"])
def test_sample_count_below_one_or_garbled_is_refused(capsys, count):
    status, error = run(capsys, "mc", "--corner", "hot125", "--samples", count)
    assert status == 2
    assert "--samples" in error


def test_missing_cell_set_is_one_line(capsys, tmp_path):
    status, error = run(capsys, "sens", "--corner", "hot125", "--cells",
                        str(tmp_path / "nokit.txt"))
    assert status == 1
    assert "not found" in error and error.count("\n") == 1


def test_empty_cell_set_is_refused(capsys, tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing here\n\n")
    status, error = run(capsys, "sens", "--corner", "hot125", "--cells", str(empty))
    assert status == 1
    assert "names no cell" in error


def test_unknown_cell_in_a_set_lists_the_accepted_ones(capsys, tmp_path):
    named = tmp_path / "set.txt"
    named.write_text("sky130_fd_sc_hd__nokit_1\n")
    status, error = run(capsys, "lib", "--corner", "cold40", "--cells", str(named))
    assert status == 1
    assert "sky130_fd_sc_hd__nokit_1" in error and "sky130_fd_sc_hd__dlxtn_1" in error
