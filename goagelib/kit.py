# Process kit lookup

import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
STDCELL = "sg13g2_stdcell"

# kit library of each corner; the 150 C corners borrow the 125 C header and grids
KIT_LIBRARY = {
    "typ_1p20V_25C": "typ_1p20V_25C",
    "typ_1p20V_25C_eol": "typ_1p20V_25C",
    "slow_1p08V_125C": "slow_1p08V_125C",
    "slow_1p08V_125C_eol": "slow_1p08V_125C",
    "slow_1p08V_150C": "slow_1p08V_125C",
    "slow_1p08V_150C_eol": "slow_1p08V_125C",
}


class KitError(RuntimeError):
    """A kit, cell or file that the run needs and can't find."""


def check_kit(name, source):
    """Stop on any kit but the one this project supports, naming where the kit was given."""
    if name != KIT:
        raise KitError(f"{source} names kit '{name}', which goagelib does not support: it reads only {KIT}")


def check_environment():
    """Stop when the environment's PDK names another kit.

    The kit's ngspice set-up reads PDK, so a run under another kit's name is
    refused rather than quietly renamed. An unset PDK is set by each session.
    """
    name = os.environ.get("PDK")
    if name is not None and name != KIT:
        raise KitError(f"PDK in the environment names kit '{name}', which goagelib does not support: "
                       f"set PDK={KIT} or unset it")


def pdk_root():
    """Folder that holds the process kits."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT={root}")
    return root


def kit_folder():
    return pdk_root() / KIT


def spiceinit_path():
    return kit_folder() / "libs.tech" / "ngspice" / ".spiceinit"


def netlist_path():
    return kit_folder() / "libs.ref" / STDCELL / "spice" / f"{STDCELL}.spice"


def model_folder():
    return kit_folder() / "libs.tech" / "ngspice" / "models"


def osdi_files():
    return sorted((kit_folder() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))


def versions_text():
    path = kit_folder() / "versions.txt"
    return path.read_text() if path.exists() else ""


def liberty_path(corner):
    """Shipped Liberty that gives a corner its header and grids."""
    if corner not in KIT_LIBRARY:
        raise KitError(f"corner '{corner}' has no kit library: known corners are "
                       f"{', '.join(KIT_LIBRARY)}")
    path = kit_folder() / "libs.ref" / STDCELL / "lib" / f"{STDCELL}_{KIT_LIBRARY[corner]}.lib"
    if not path.exists():
        raise KitError(f"kit library {path} not found for corner {corner}")
    return path


def model_section(process):
    """Section of cornerMOSlv.lib for a process corner."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"process corner '{process}' is not one of tt ss ff sf fs")
    return f"mos_{process}"


def deck_corner(corner, netlist):
    """Template values that place a deck at a corner: model section, netlist, temperature, supply."""
    return {
        "models": model_section(corner["process"]),
        "netlist": str(Path(netlist).resolve()),
        "temp": f"{corner['temp']:g}",
        "vdd": f"{corner['vdd']:g}",
    }


@lru_cache(maxsize=None)
def _netlist_text():
    path = netlist_path()
    if not path.exists():
        raise KitError(f"kit netlist {path} not found")
    return path.read_text()


def subcircuit(cell):
    """Text of a cell's subcircuit in the kit's netlist, .subckt to .ends."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*",
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
    found = pattern.search(_netlist_text())
    if not found:
        raise KitError(f"cell '{cell}' is not in the kit netlist {netlist_path()}")
    return found.group(0) + "\n"


def subcircuit_ports(cell):
    """Port order of a cell's subcircuit."""
    return subcircuit(cell).split("\n", 1)[0].split()[2:]


@lru_cache(maxsize=None)
def _liberty_text(path):
    return Path(path).read_text()


def _cell_block(text, cell, path):
    """Slice one cell group out of a library's text by brace matching."""
    found = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if not found:
        raise KitError(f"cell '{cell}' is not in the kit library {path}")
    depth = 0
    for index in range(found.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[found.start():index + 1]
    raise KitError(f"cell '{cell}' in {path} has no closing brace")


def _header_text(text, path):
    """Library text up to its first cell, closed again."""
    found = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not found:
        raise KitError(f"kit library {path} holds no cell")
    return text[:found.start()]


@lru_cache(maxsize=None)
def kit_cell_library(cell, corner):
    """Parsed tree of the kit library's header with just one cell."""
    from goagelib.liberty import parse_text

    path = liberty_path(corner)
    text = _liberty_text(str(path))
    joined = _header_text(text, path) + _cell_block(text, cell, path) + "\n}\n"
    return parse_text(joined, filename=str(path))
