# Register and logic mapping check

import glob
import json
import os
import re
import shutil
import subprocess
import tempfile
from functools import lru_cache
from pathlib import Path

from goagelib import kit, project
from goagelib.liberty import LibertyError, get, parse

ROOT = project.ROOT
SCRIPT = ROOT / "sta" / "map.tcl"
DESIGN = ROOT / "sta" / "designs" / "map.v"

# goagelib cells that the registers of the design map to, with their counts
REGISTERS = {"sg13g2_dfrbp_2": 4, "sg13g2_dlhrq_1": 1}

# top module of the design, as stat names it
TOP = "\\map"

# groups that make a cell a register
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

# file name of a merged library, as in build/lib/typ_1p20V_25C_eol.lib
CORNER_NAME = re.compile(r"(typ|slow|fast)_\d+p\d+V_m?\d+C(_eol)?")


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


def kit_library_of(library):
    """Kit library that maps the logic beside goagelib's library, found from its corner name.

    Raises kit.KitError when the file name gives no corner, the corner is
    unknown or the kit's file is missing.
    """
    corner = Path(library).stem
    if not CORNER_NAME.fullmatch(corner):
        raise kit.KitError(f"library name {Path(library).name} gives no corner, so no kit library "
                           f"maps the logic (name it CORNER.lib)")
    return kit.liberty_path(corner)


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


# Cache the roles by file and modification time, since the kit's library
# takes seconds to parse and every library item reads it.
@lru_cache(maxsize=None)
def _roles(path, stamp):
    library = parse(path)
    roles = {}

    # sort each cell by its groups and output functions
    for cell in library.groups("cell"):
        outputs = [pin for pin in cell.groups("pin") if str(get(pin, "direction", "")) == "output"]
        if any(cell.groups(kind) for kind in STATE_GROUPS):
            roles[str(cell.name)] = "register"
        elif any(get(pin, "function", None) is not None for pin in outputs):
            roles[str(cell.name)] = "logic"
        else:
            roles[str(cell.name)] = "other"
    return roles


def cell_roles(path):
    """Role of every cell of a library by name: register, logic, or other."""
    path = Path(path).resolve()
    return _roles(str(path), path.stat().st_mtime_ns)


def judge(counts, registers, library_roles, kit_roles):
    """Problems of a mapped netlist, or an empty list when it passes.

    The netlist must hold the register cells with their counts, take every
    register from goagelib's library and every other cell from the kit's
    combinational cells that goagelib's library does not hold.
    """
    problems = []

    # count the expected registers
    for cell, expected in registers.items():
        found = counts.get(cell, 0)
        if found != expected:
            problems.append(f"{found} {cell} where the design gives {expected}")

    # sort the other cells by what they are
    internal, foreign, unexpected, outside, held = [], [], [], [], []
    for kind in sorted(counts):
        if kind.startswith("$"):
            internal.append(kind)
        elif kind in registers or "register" in (library_roles.get(kind), kit_roles.get(kind)):
            if kind not in library_roles:
                foreign.append(kind)
            elif kind not in registers:
                unexpected.append(kind)
        elif kit_roles.get(kind) != "logic":
            outside.append(kind)
        elif kind in library_roles:
            held.append(kind)

    # name each kind of fault once
    if foreign:
        problems.append(f"registers not in goagelib's library {', '.join(foreign)}")
    if unexpected:
        problems.append(f"unexpected registers {', '.join(unexpected)}")
    if outside:
        problems.append(f"no combinational kit cell {', '.join(outside)}")
    if held:
        problems.append(f"logic held by goagelib's library {', '.join(held)}")
    if internal:
        problems.append(f"unmapped cells {', '.join(internal)}")
    return problems


def map_library(library, program=None, design=DESIGN, script=SCRIPT, registers=None, kit_library=None):
    """Item of one goagelib library: its registers and the kit's logic map the design.

    The kit's library comes from the corner in the file name unless kit_library
    is given.
    """
    program = program or yosys_program()
    registers = REGISTERS if registers is None else registers
    library = Path(library)
    name = f"mapping {library}"
    if not library.is_file():
        return _item(name, False, "library file not found")

    # find the kit's library of the corner
    try:
        kit_library = Path(kit_library) if kit_library is not None else kit_library_of(library)
    except kit.KitError as error:
        return _item(name, False, str(error))
    if not kit_library.is_file():
        return _item(name, False, f"kit library {kit_library} not found")

    # Refuse a library without every register cell before the run, since
    # dfflibmap then stops on the internal cell and never names the library cell.
    try:
        library_roles = cell_roles(library)
    except LibertyError as error:
        return _item(name, False, str(error))
    missing = [cell for cell in registers if cell not in library_roles]
    if missing:
        return _item(name, False, f"goagelib's library lacks {', '.join(missing)}")

    with tempfile.TemporaryDirectory(prefix="goagelib-map-", dir="/tmp") as folder:
        stat = Path(folder) / "stat.json"

        # run yosys-abc from /tmp, since it can hang where TMPDIR is long
        environment = dict(os.environ, TMPDIR="/tmp", GOAGELIB_MAP_LIBERTY=str(library.resolve()),
                           GOAGELIB_MAP_KIT_LIBERTY=str(kit_library.resolve()),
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

    # read the kit's cells
    try:
        kit_roles = cell_roles(kit_library)
    except LibertyError as error:
        return _item(name, False, str(error), counts=counts)

    # judge the mapped cells
    listing = ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())) or "no cells"
    problems = judge(counts, registers, library_roles, kit_roles)
    if problems:
        return _item(name, False, f"{'; '.join(problems)} ({listing})", counts=counts,
                     kit_library=str(kit_library))
    return _item(name, True, listing, counts=counts, kit_library=str(kit_library))


def check(patterns, design=DESIGN, script=SCRIPT, registers=None):
    """Items of the mapping check on every goagelib library that the patterns name.

    Raises MappingError when yosys is missing.
    """
    program = yosys_program()
    paths, unmatched = library_paths(patterns)
    items = [_item(f"mapping {pattern}", False, "no library file matches") for pattern in unmatched]
    items.extend(map_library(path, program, design, script, registers) for path in paths)
    if not items:
        items.append(_item("mapping", False, "no library was given"))
    return items
