# Flip-flop mapping check

import glob
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from goagelib import project

ROOT = project.ROOT
SCRIPT = ROOT / "sta" / "map.tcl"
DESIGN = ROOT / "sta" / "designs" / "map.v"

# the flip-flop that the register of the design must map to
CELL = "sg13g2_dfrbp_2"

# top module of the design, as stat names it
TOP = "\\map"


class MappingError(RuntimeError):
    """A mapping check that can't run at all."""


def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


def yosys_program():
    """Path of yosys on PATH, or MappingError."""
    program = shutil.which("yosys")
    if program is None:
        raise MappingError(f"yosys is not on PATH ({os.environ.get('PATH', '')!r})")
    return program


def library_paths(patterns):
    """Library files that the patterns name, sorted, with the patterns that match nothing."""
    paths = []
    unmatched = []
    for pattern in patterns:
        found = sorted(glob.glob(str(pattern)))
        if not found:
            unmatched.append(str(pattern))
        paths.extend(path for path in found if path not in paths)
    return paths, unmatched


def _error_lines(text):
    """Yosys error lines of a log, or its last lines when none is marked."""
    lines = [line for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("ERROR")]
    return " | ".join((errors or lines[-3:] or ["no output"])[:3])


def cell_counts(stat_text, source):
    """Cell counts by type of the top module in Yosys's stat -json output."""
    try:
        data = json.loads(stat_text)
        counts = data["modules"][TOP]["num_cells_by_type"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{source} is not the stat -json of module map: {error}") from None
    if not isinstance(counts, dict) or not all(isinstance(value, int) for value in counts.values()):
        raise ValueError(f"{source} gives no cell counts by type")
    return counts


def map_library(library, program=None, design=DESIGN, script=SCRIPT, cell=CELL):
    """Item of one library: the design maps its register to cell and leaves no internal cell."""
    program = program or yosys_program()
    library = Path(library)
    name = f"mapping {library}"
    if not library.is_file():
        return _item(name, False, "library file not found")

    with tempfile.TemporaryDirectory(prefix="goagelib-map-", dir="/tmp") as folder:
        stat = Path(folder) / "stat.json"

        # run yosys-abc from /tmp, since it can hang where TMPDIR is long
        environment = dict(os.environ, TMPDIR="/tmp", GOAGELIB_MAP_LIBERTY=str(library.resolve()),
                           GOAGELIB_MAP_DESIGN=str(Path(design).resolve()), GOAGELIB_MAP_STAT=str(stat))
        run = subprocess.run([program, "-q", "-c", str(script)], env=environment, cwd=folder,
                             capture_output=True, text=True)
        if run.returncode != 0:
            return _item(name, False, f"yosys exit {run.returncode}: {_error_lines(run.stdout + run.stderr)}")
        if not stat.is_file():
            return _item(name, False, "yosys wrote no stat output")
        try:
            counts = cell_counts(stat.read_text(), stat.name)
        except ValueError as error:
            return _item(name, False, str(error))

    # judge the mapped cells
    listing = ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())) or "no cells"
    internal = sorted(kind for kind in counts if kind.startswith("$"))
    if counts.get(cell, 0) < 1:
        return _item(name, False, f"no {cell} in the result ({listing})", counts=counts)
    if internal:
        return _item(name, False, f"unmapped cells {', '.join(internal)} ({listing})", counts=counts)
    return _item(name, True, listing, counts=counts)


def check(patterns, design=DESIGN, script=SCRIPT, cell=CELL):
    """Items of the mapping check on every library that the patterns name.

    Raises MappingError when yosys is missing.
    """
    program = yosys_program()
    paths, unmatched = library_paths(patterns)
    items = [_item(f"mapping {pattern}", False, "no library file matches") for pattern in unmatched]
    items.extend(map_library(path, program, design, script, cell) for path in paths)
    if not items:
        items.append(_item("mapping", False, "no library was given"))
    return items
