# ----------------------------------------------------------------------------
# cli.py    argument parsing and dispatch
# ----------------------------------------------------------------------------

import argparse
import os
import shlex
import sys
from pathlib import Path

from fanos import cells, corners, jobs, report

CHECKOUT = Path(__file__).resolve().parents[2]

# The folder under the build folder that each command runs its points in,
# which one run at a time may hold
RUN_FOLDERS = {"sens": "sens", "mc": "mc", "lib": "char", "ro": "ro"}

# Defaults lie in the project folder, while paths the user gives are taken
# from the folder fanos was started in
DEFAULTS = {"cells":  "sets/powertrain.txt",
            "build":  "build",
            "output": "build/"}


class Parser(argparse.ArgumentParser):
    """Bad input ends the command with one line and status 2."""

    def error(self, message):
        sys.stderr.write(f"fanos: {message}\n")
        sys.exit(2)

    def options(self):
        return [name for action in self._actions for name in action.option_strings
                if name.startswith("--")]


class ProjectError(ValueError):
    pass


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def samples(text):
    """A sample count, checked before any file is touched: a sigma needs at
    least two samples."""
    value = count(text)
    if value < 2:
        raise argparse.ArgumentTypeError(f"{value} is below 2, and a sigma needs two samples")
    return value


# ----------------------------------------------------------------------------
# Project folder
# ----------------------------------------------------------------------------

def holds_project(folder):
    return (folder / "corners.toml").is_file() and (folder / "cells").is_dir()


def find_project(given=None, start=None, checkout=CHECKOUT):
    if given is not None:
        folder = Path(given).resolve()
        if not holds_project(folder):
            raise ProjectError(f"--project {given}: {folder} holds no corners.toml "
                               f"and cells/ folder")
        return folder

    start = Path(start or Path.cwd()).resolve()
    for folder in (start, *start.parents):
        if holds_project(folder):
            return folder
    if holds_project(checkout):
        return checkout
    raise ProjectError(f"no folder holding corners.toml and cells/ at or above {start}, "
                       f"nor in the checkout {checkout}: name one with --project DIR")


def project_option(argv):
    first = Parser(prog="fanos", add_help=False, allow_abbrev=False)
    first.add_argument("--project", metavar="DIR")
    known, _ = first.parse_known_args(argv)
    return known.project


def from_caller(arguments, caller):
    for name, default in DEFAULTS.items():
        if not hasattr(arguments, name):
            continue
        value = getattr(arguments, name)
        setattr(arguments, name, default if value is None else str(caller / value))


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def parser(corner_names):
    top = Parser(prog="fanos", description="RTN widening of sequential-cell timing",
                 allow_abbrev=False)
    top.add_argument("--project", metavar="DIR",
                     help="folder holding corners.toml and cells/ (default: the first such "
                          "folder from here upward, else the installed checkout)")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    def common(sub, set_option=True):
        sub.add_argument("--corner", required=True, choices=corner_names)
        if set_option:
            sub.add_argument("--cells", metavar="SET",
                             help=f"cell set (default: {DEFAULTS['cells']} in the project)")
        sub.add_argument("--workers", type=count, default=None)
        sub.add_argument("--build", metavar="FOLDER",
                         help=f"build folder (default: {DEFAULTS['build']} in the project)")

    sens = commands.add_parser("sens", help="method 1: linear sensitivities")
    common(sens)
    sens.add_argument("--prove", action="store_true",
                      help="also run each point at half its step, halve it again where a "
                           "figure moves past its bound, and write the step files")

    mc = commands.add_parser("mc", help="method 2: Monte Carlo at the reference point")
    common(mc)
    mc.add_argument("--samples", type=samples, default=200)
    mc.add_argument("--seed", type=int, default=11)

    ro = commands.add_parser("ro", help="method 3: heterogeneous ring")
    ro.add_argument("--cell", required=True)
    ro.add_argument("--stages", type=count, default=25)
    ro.add_argument("--corner", default="hot125", choices=corner_names)
    ro.add_argument("--samples", type=samples, default=None,
                    help="equation 3 over this many Monte Carlo samples")
    ro.add_argument("--seed", type=int, default=11)
    ro.add_argument("--workers", type=count, default=None)
    ro.add_argument("--build", metavar="FOLDER",
                    help=f"build folder (default: {DEFAULTS['build']} in the project)")

    compare = commands.add_parser("compare", help="per-method error histograms and misses")
    compare.add_argument("--corner", required=True, choices=corner_names)

    lib = commands.add_parser("lib", help="Liberty with nominal NLDM and LVF tables")
    common(lib)
    lib.add_argument("-o", "--output", metavar="FOLDER",
                     help=f"Liberty folder (default: {DEFAULTS['output']} in the project)")
    lib.add_argument("--prove", action="store_true",
                     help="also run each table point at half its step, halve it again where "
                          "a figure moves past its bound, and write the step files")
    lib.add_argument("--with-left-out", action="store_true",
                     help="also write the cells that their description leaves out at this "
                          "corner, into an -o folder other than the default")
    return top, {"sens": sens, "mc": mc, "ro": ro, "compare": compare, "lib": lib}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command = "fanos " + " ".join(shlex.quote(word) for word in argv)
    caller = Path.cwd()
    try:
        project = find_project(project_option(argv))
        os.chdir(project)
        table = corners.load("corners.toml")
        top, subcommands = parser(list(table.corners))
        arguments, unknown = top.parse_known_args(argv)
        if unknown:
            accepted = ", ".join(subcommands[arguments.command].options())
            top.error(f"unknown option {' '.join(unknown)} for {arguments.command}: "
                      f"accepted {accepted}")
        if arguments.command == "compare":
            sys.stderr.write(f"fanos {arguments.command}: not built yet "
                             f"(listed in signoff/pending)\n")
            return 2
        from_caller(arguments, caller)
        left_out = getattr(arguments, "with_left_out", False)
        if left_out and Path(arguments.output).resolve() == Path(DEFAULTS["output"]).resolve():
            top.error(f"--with-left-out needs an -o folder other than "
                      f"{DEFAULTS['output']}, whose libraries the committed samples are held to")
        if arguments.command == "ro":
            names = [cells.load(arguments.cell).name]
        else:
            names = cells.read_set(arguments.cells)
        corner = table.get(arguments.corner)
        handler = getattr(report, f"run_{arguments.command}")
        with jobs.claim(Path(arguments.build) / RUN_FOLDERS[arguments.command]):
            return handler(arguments, names, corner, table, command)
    except KeyboardInterrupt:
        sys.stderr.write("fanos: interrupted; finished points are kept\n")
        return 130
    except (ValueError, RuntimeError, OSError) as error:
        sys.stderr.write(f"fanos: {error}\n")
        return 1
    finally:
        os.chdir(caller)


if __name__ == "__main__":
    sys.exit(main())
