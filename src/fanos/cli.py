# ----------------------------------------------------------------------------
# cli.py    argument parsing and dispatch
# ----------------------------------------------------------------------------

import argparse
import shlex
import sys
from pathlib import Path

from fanos import cells, corners, report

DEFAULT_SET = "sets/powertrain.txt"


class Parser(argparse.ArgumentParser):
    """Bad input ends the command with one line and status 2."""

    def error(self, message):
        sys.stderr.write(f"fanos: {message}\n")
        sys.exit(2)

    def options(self):
        return [name for action in self._actions for name in action.option_strings
                if name.startswith("--")]


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def parser(corner_names):
    top = Parser(prog="fanos", description="RTN widening of sequential-cell timing")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    def common(sub, set_option=True):
        sub.add_argument("--corner", required=True, choices=corner_names)
        if set_option:
            sub.add_argument("--cells", default=DEFAULT_SET, metavar="SET")
        sub.add_argument("--workers", type=count, default=None)
        sub.add_argument("--build", default="build", metavar="FOLDER")

    sens = commands.add_parser("sens", help="method 1: linear sensitivities")
    common(sens)

    mc = commands.add_parser("mc", help="method 2: Monte Carlo at the reference point")
    common(mc)
    mc.add_argument("--samples", type=count, default=200)
    mc.add_argument("--seed", type=int, default=11)

    ro = commands.add_parser("ro", help="method 3: heterogeneous ring")
    ro.add_argument("--cell", required=True)
    ro.add_argument("--stages", type=count, default=25)

    compare = commands.add_parser("compare", help="per-method error histograms and misses")
    compare.add_argument("--corner", required=True, choices=corner_names)

    lib = commands.add_parser("lib", help="Liberty with nominal NLDM and LVF tables")
    common(lib)
    lib.add_argument("-o", "--output", default="build/", metavar="FOLDER")
    return top, {"sens": sens, "mc": mc, "ro": ro, "compare": compare, "lib": lib}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command = "fanos " + " ".join(shlex.quote(word) for word in argv)
    try:
        table = corners.load("corners.toml")
        top, subcommands = parser(list(table.corners))
        arguments, unknown = top.parse_known_args(argv)
        if unknown:
            accepted = ", ".join(subcommands[arguments.command].options())
            top.error(f"unknown option {' '.join(unknown)} for {arguments.command}: "
                      f"accepted {accepted}")
        if arguments.command in ("ro", "compare"):
            sys.stderr.write(f"fanos {arguments.command}: not built yet "
                             f"(listed in signoff/pending)\n")
            return 2
        names = cells.read_set(arguments.cells)
        corner = table.get(arguments.corner)
        handler = getattr(report, f"run_{arguments.command}")
        return handler(arguments, names, corner, table, command)
    except KeyboardInterrupt:
        sys.stderr.write("fanos: interrupted; finished points are kept\n")
        return 130
    except (ValueError, RuntimeError, OSError) as error:
        sys.stderr.write(f"fanos: {error}\n")
        return 1


if __name__ == "__main__":
    sys.exit(main())
