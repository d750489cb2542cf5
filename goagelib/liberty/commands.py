# Liberty subcommands

from __future__ import annotations

import argparse
import sys
from typing import List, Optional, TextIO

from .merge import merge_files, subset_file
from .model import Group, LibertyError
from .parse import parse
from .tree import count


def cell_summary(library: Group) -> List[dict]:
    """Name and pin, timing and power group counts of each cell, outside its test_cell."""
    rows = []
    for cell in library.groups("cell"):
        rows.append({
            "cell": str(cell.name),
            "pins": count(cell, "pin"),
            "timing": count(cell, "timing"),
            "internal_power": count(cell, "internal_power"),
            "leakage_power": count(cell, "leakage_power"),
        })
    return rows


def _fail(error: LibertyError, error_out: Optional[TextIO]) -> int:
    print(f"error: {error}", file=error_out or sys.stderr)
    return 2


# Each run_* function returns the exit status, 0 on success and 2 after it
# prints a Liberty error to error_out, standard error by default.

def run_parse(arguments: argparse.Namespace, out: Optional[TextIO] = None,
              error_out: Optional[TextIO] = None) -> int:
    """Parse FILE and print the library name and the counts of each cell."""
    out = out or sys.stdout
    try:
        library = parse(arguments.file)
    except LibertyError as error:
        return _fail(error, error_out)
    rows = cell_summary(library)

    # Print the title and the table
    print(f"{library.kind} {library.name}: {len(rows)} cells", file=out)
    width = max([len(row["cell"]) for row in rows] + [4])
    print(f"{'cell':<{width}}  pins  timing  internal_power  leakage_power", file=out)
    for row in rows:
        print(f"{row['cell']:<{width}}  {row['pins']:>4}  {row['timing']:>6}  "
              f"{row['internal_power']:>14}  {row['leakage_power']:>13}", file=out)
    return 0


def run_merge(arguments: argparse.Namespace, out: Optional[TextIO] = None,
              error_out: Optional[TextIO] = None) -> int:
    """Merge the input libraries into OUT."""
    try:
        names = merge_files(arguments.output, arguments.inputs)
    except LibertyError as error:
        return _fail(error, error_out)
    print(f"{arguments.output}: {len(names)} cells from {len(arguments.inputs)} files",
          file=out or sys.stdout)
    return 0


def run_subset(arguments: argparse.Namespace, out: Optional[TextIO] = None,
               error_out: Optional[TextIO] = None) -> int:
    """Write the header and the named cells of IN to OUT."""
    try:
        subset_file(arguments.output, arguments.input, arguments.cells)
    except LibertyError as error:
        return _fail(error, error_out)
    print(f"{arguments.output}: {len(set(arguments.cells))} cells of {arguments.input}",
          file=out or sys.stdout)
    return 0


def add_parse(subparsers) -> argparse.ArgumentParser:
    """Add the parse subcommand."""
    parser = subparsers.add_parser("parse", help="parse a Liberty file and list its cells",
                                   description="Parse a Liberty file. Print the library name and, per "
                                               "cell, the counts of pins, timing, internal_power and "
                                               "leakage_power groups.")
    parser.add_argument("file", metavar="FILE", help="Liberty file")
    parser.set_defaults(func=run_parse)
    return parser


def add_merge(subparsers) -> argparse.ArgumentParser:
    """Add the merge subcommand."""
    parser = subparsers.add_parser("merge", help="merge per-cell Liberty files into one library",
                                   description="Merge whole-library files with identical headers into "
                                               "one library. Differing headers and duplicate cells are "
                                               "refused.")
    parser.add_argument("-o", "--output", required=True, metavar="OUT", help="merged library to write")
    parser.add_argument("inputs", nargs="+", metavar="IN", help="input Liberty files")
    parser.set_defaults(func=run_merge)
    return parser


def add_subset(subparsers) -> argparse.ArgumentParser:
    """Add the subset subcommand."""
    parser = subparsers.add_parser("subset", help="keep the header and some cells of a library",
                                   description="Write the header of IN and only the named cells to OUT.")
    parser.add_argument("input", metavar="IN", help="input Liberty file")
    parser.add_argument("-c", "--cell", dest="cells", nargs="+", action="extend", required=True,
                        metavar="CELL", help="cell(s) to keep (repeatable)")
    parser.add_argument("-o", "--output", required=True, metavar="OUT", help="library to write")
    parser.set_defaults(func=run_subset)
    return parser


def register(subparsers) -> None:
    """Add the parse, merge and subset subcommands to subparsers."""
    add_parse(subparsers)
    add_merge(subparsers)
    add_subset(subparsers)
