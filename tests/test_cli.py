# ----------------------------------------------------------------------------
# test_cli.py    command line refusals, project folder, unbuilt commands
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import pytest

from fanos import cli

ROOT = Path(__file__).resolve().parents[1]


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


@pytest.mark.parametrize("words", [("compare", "--corner", "hot125")])
def test_unbuilt_commands_say_so(capsys, words):
    status, error = run(capsys, *words)
    assert status == 2
    assert "not built yet" in error


@pytest.mark.parametrize("output", [(), ("-o", str(ROOT / "build"))])
def test_left_out_cells_only_into_a_folder_of_their_own(capsys, output):
    status, error = run(capsys, "lib", "--corner", "cold40", "--with-left-out", *output)
    assert status == 2
    assert "--with-left-out needs an -o folder other than build/" in error
    assert error.count("\n") == 1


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


def test_set_of_binary_bytes_is_one_line(capsys, tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"sky130_fd_sc_hd__inv_1\n\x89PNG\r\n")
    status, error = run(capsys, "sens", "--corner", "hot125", "--cells", str(path))
    assert status == 1
    assert error == f"fanos: {path}:2: not text at byte offset 23\n"


# ----------------------------------------------------------------------------
# Project folder
# ----------------------------------------------------------------------------

def fanos(folder, *words):
    return subprocess.run([sys.executable, "-m", "fanos.cli", *words], cwd=folder,
                          capture_output=True, text=True, timeout=60)


def project(folder, corners=True, cell_folder=True):
    folder.mkdir(parents=True, exist_ok=True)
    if corners:
        (folder / "corners.toml").write_text("")
    if cell_folder:
        (folder / "cells").mkdir()
    return folder


@pytest.mark.parametrize("words, shown", [(("--help",), "--project DIR"),
                                          (("sens", "--help"), "--cells SET")])
def test_help_from_another_folder(tmp_path, words, shown):
    done = fanos(tmp_path, *words)
    assert done.returncode == 0, done.stderr
    assert shown in done.stdout
    assert done.stderr == ""


def test_argument_error_from_another_folder(tmp_path):
    done = fanos(tmp_path, "sens", "--corner", "warm")
    assert done.returncode == 2
    assert "'warm'" in done.stderr and "hot125" in done.stderr
    assert done.stderr.count("\n") == 1


@pytest.mark.parametrize("corners, cell_folder", [(False, True), (True, False), (False, False)])
def test_project_without_its_table_or_cells_is_one_line(tmp_path, corners, cell_folder):
    folder = project(tmp_path / "nokit", corners, cell_folder)
    done = fanos(tmp_path, "--project", "nokit", "sens", "--corner", "hot125")
    assert done.returncode == 1
    assert done.stderr == (f"fanos: --project nokit: {folder} holds no corners.toml "
                           f"and cells/ folder\n")


def test_relative_cell_set_is_taken_from_the_callers_folder(capsys, tmp_path, monkeypatch):
    (tmp_path / "set.txt").write_text("# nothing here\n")
    monkeypatch.chdir(tmp_path)
    status, error = run(capsys, "--project", os.path.relpath(ROOT, tmp_path), "sens",
                        "--corner", "hot125", "--cells", "set.txt")
    assert status == 1
    assert error == f"fanos: cell set {tmp_path / 'set.txt'} names no cell\n"
    assert Path.cwd() == tmp_path


def test_given_paths_from_the_caller_and_defaults_from_the_project(tmp_path):
    arguments = argparse.Namespace(cells=None, build="out", output="/nokit/lib")
    cli.from_caller(arguments, tmp_path)
    assert arguments.cells == "sets/powertrain.txt"
    assert arguments.build == str(tmp_path / "out")
    assert arguments.output == "/nokit/lib"


def test_project_found_upward_nearest_first(tmp_path):
    outer = project(tmp_path)
    inner = project(tmp_path / "a" / "b")
    (inner / "c").mkdir()
    assert cli.find_project(start=inner / "c", checkout=tmp_path / "nokit") == inner
    assert cli.find_project(start=tmp_path / "a", checkout=tmp_path / "nokit") == outer


def test_project_from_the_checkout_when_none_lies_above(tmp_path):
    checkout = project(tmp_path / "checkout")
    (tmp_path / "elsewhere").mkdir()
    assert cli.find_project(start=tmp_path / "elsewhere", checkout=checkout) == checkout


def test_no_project_anywhere_names_the_option(tmp_path):
    with pytest.raises(cli.ProjectError) as error:
        cli.find_project(start=tmp_path, checkout=project(tmp_path / "nokit", corners=False))
    text = str(error.value)
    assert "\n" not in text and "--project DIR" in text


def test_given_project_wins_over_the_one_above(tmp_path):
    project(tmp_path)
    given = project(tmp_path / "given")
    assert cli.find_project(str(given), start=tmp_path, checkout=tmp_path) == given
