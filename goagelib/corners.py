# Corners of the specification

from goagelib import kit, project

LIMITS = project.LIMITS


class CornerError(ValueError):
    """A corner that the specification does not define."""


def load(path=LIMITS):
    """Corners of the locked specification, by name, in file order."""
    data = specification(path)
    corners = {}
    for entry in data.get("corner", []):
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise CornerError(f"corner {entry.get('name', '?')} in {path} lacks '{key}'")
        corners[entry["name"]] = {
            "name": entry["name"],
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "aged": "unlike_kit" in entry and entry["name"].endswith("_eol"),
        }
    if not corners:
        raise CornerError(f"specification {path} defines no corner")
    return corners


def specification(path=LIMITS):
    """Locked specification, after checking that it names the supported kit."""
    data = project.read_toml(path, "specification", CornerError)
    kit.check_kit(data.get("kit"), f"specification {path}")
    return data


def get(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"corner '{name}' is not in {path}: {', '.join(corners)}")
    return corners[name]


def cells(path=LIMITS):
    """Cells that the specification names."""
    data = specification(path)
    if "cells" not in data.get("library", {}):
        raise CornerError(f"specification {path} names no cells under [library]")
    return list(data["library"]["cells"])


def described_cells(path=LIMITS):
    """Cells of the specification that have a description in the project's cells folder."""
    return [cell for cell in cells(path) if (project.CELLS / f"{cell}.toml").exists()]

