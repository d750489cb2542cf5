# goagelib command line

import argparse
import os
import sys

from goagelib import corners, kit, workers
from goagelib.aging import commands as aging_commands
from goagelib.aging.netlist import NetlistError
from goagelib.aging.stress import StressError
from goagelib.char import commands as char_commands
from goagelib.char.characterize import CharacterizationError
from goagelib.char.kitdata import KitDataError
from goagelib.liberty import commands as liberty_commands
from goagelib.liberty.model import LibertyError
from goagelib.report import commands as report_commands
from goagelib.report.degradation import ReportError
from goagelib.report.extract import ExtractionError
from goagelib.verify import commands as verify_commands
from goagelib.verify.pending import PendingError

# errors of an input that the user gives or the checkout holds
INPUT_ERRORS = (kit.KitError, corners.CornerError, StressError, NetlistError, CharacterizationError,
                KitDataError, LibertyError, PendingError, ReportError, ExtractionError)

# exit status of a refused input, as argparse gives for a bad option
INPUT_STATUS = 2

# exit status after SIGINT or SIGTERM, as a shell reports a command that the signal ended
STOPPED_STATUS = {"SIGINT": 130, "SIGTERM": 143}


def parser():
    """Command line of every stage."""
    top = argparse.ArgumentParser(
        prog="goagelib",
        description="End-of-life Liberty for the IHP SG13G2 sequential cells")
    subparsers = top.add_subparsers(dest="command", required=True)

    # gather every stage's subcommands
    liberty_commands.register(subparsers)
    aging_commands.register(subparsers)
    char_commands.register(subparsers)
    verify_commands.register(subparsers)
    report_commands.register(subparsers)
    return top


def _quiet_stdout():
    """Send further output to /dev/null once the reader of standard output has gone."""
    devnull = os.open(os.devnull, os.O_WRONLY)
    os.dup2(devnull, sys.stdout.fileno())


def main(argv=None):
    arguments = parser().parse_args(argv)
    workers.stop_on_terminate()

    # refuse a foreign kit before any command reads or simulates
    try:
        kit.check_environment()
        corners.specification()
        status = arguments.func(arguments)

        # flush here, so that a reader gone early is met below and not at exit
        sys.stdout.flush()
        return status
    except INPUT_ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return INPUT_STATUS
    except BrokenPipeError:
        _quiet_stdout()
        return 0
    except KeyboardInterrupt as error:
        print(f"goagelib: {str(error) or 'stopped by SIGINT'}", file=sys.stderr)
        return STOPPED_STATUS[getattr(error, "signal_name", "SIGINT")]


if __name__ == "__main__":
    sys.exit(main())
