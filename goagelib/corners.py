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



def hottest_kit_corner(path=LIMITS):
    """Hottest corner of the specification for which the kit ships a library of its own."""
    shipped = [corner for name, corner in load(path).items() if kit.KIT_LIBRARY.get(name) == name]
    if not shipped:
        raise CornerError(f"specification {path} has no corner with a kit library of its own")
    return max(shipped, key=lambda corner: corner["temp"])


def extrapolated(corner, path=LIMITS):
    """Whether a corner lies hotter than every kit library."""
    return corner["temp"] > hottest_kit_corner(path)["temp"]


def temperature_notes(corner, path=LIMITS):
    """Sentences that a library or report at a corner past the kit's hottest library must carry."""
    if not extrapolated(corner, path):
        return []
    hottest = hottest_kit_corner(path)
    return [
        f"Corner {corner['name']} at {corner['temp']:g} C is extrapolated. The kit ships no "
        f"library hotter than {hottest['name']} at {hottest['temp']:g} C, so this corner takes "
        f"that library's header and grids, and no kit table stands beside its values.",
        "The threshold-shift law has no temperature term, so every aged corner, this one "
        "included, carries the same threshold shifts.",
    ]
