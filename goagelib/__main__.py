# goagelib command line

import argparse
import sys

from goagelib.aging import commands as aging_commands
from goagelib.char import commands as char_commands
from goagelib.liberty import commands as liberty_commands
from goagelib.verify import commands as verify_commands


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="goagelib",
        description="End-of-life Liberty for the IHP SG13G2 sequential cells")
    subparsers = parser.add_subparsers(dest="command", required=True)

    # gather every stage's subcommands
    liberty_commands.register(subparsers)
    aging_commands.register(subparsers)
    char_commands.register(subparsers)
    verify_commands.register(subparsers)

    arguments = parser.parse_args(argv)
    return arguments.func(arguments)


if __name__ == "__main__":
    sys.exit(main())
