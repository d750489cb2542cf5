# Corners of the specification

import tomllib
from pathlib import Path

LIMITS = Path("signoff/goagelib.limits.toml")


class CornerError(ValueError):
    """A corner that the specification does not define."""


def load(path=LIMITS):
    """Corners of the locked specification, by name, in file order."""
    path = Path(path)
    if not path.exists():
        raise CornerError(f"specification {path} not found")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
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


def get(name, path=LIMITS):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"corner '{name}' is not in {path}: {', '.join(corners)}")
    return corners[name]


def cells(path=LIMITS):
    """Cells that the specification names."""
    with Path(path).open("rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])
