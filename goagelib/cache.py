# Result cache for simulation points

import hashlib
import json
import os
import re
from functools import lru_cache
from pathlib import Path

from goagelib import kit, ngspice

CACHE_ROOT = Path(os.environ.get("GOAGELIB_CACHE", "build/cache"))

_INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.IGNORECASE | re.MULTILINE)


def expand_includes(deck_text, depth=0):
    """Inline every .include so that the key sees the netlists themselves."""
    if depth > 8:
        raise ValueError("includes nested more than 8 deep")

    def inline(match):
        path = Path(match.group(1))
        if not path.is_absolute() or not path.exists():
            raise FileNotFoundError(f"deck includes {path}, which is not an existing absolute path")
        return f"* begin {path.name}\n{expand_includes(path.read_text(), depth + 1)}\n* end {path.name}"

    return _INCLUDE.sub(inline, deck_text)


@lru_cache(maxsize=None)
def environment_digest():
    """Digest of the simulator and kit files that every run depends on."""
    digest = hashlib.sha256()
    digest.update(kit.spiceinit_path().read_bytes())
    for path in kit.osdi_files():
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    digest.update(Path(ngspice.library_path()).read_bytes())
    digest.update(kit.versions_text().encode())
    return digest.hexdigest()


def key(deck_text, point, corner, measurement):
    """SHA-256 over the expanded deck, the point, the corner and the environment.

    `corner` is a mapping with process, vdd and temp. `measurement` names the
    measuring code and its version, so a changed measurement misses too.
    """
    record = {
        "deck": expand_includes(deck_text),
        "point": {name: repr(value) for name, value in sorted(point.items())},
        "process": corner["process"],
        "models": kit.model_section(corner["process"]),
        "vdd": repr(float(corner["vdd"])),
        "temp": repr(float(corner["temp"])),
        "measurement": measurement,
        "environment": environment_digest(),
    }
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


def _path(digest):
    return CACHE_ROOT / digest[:2] / f"{digest}.json"


def load(digest):
    """Return the stored measurements of a key, or None."""
    path = _path(digest)
    if not path.exists():
        return None
    return json.loads(path.read_text())


def store(digest, values):
    """Store measurements of a completed run; every value must be a finite number."""
    for name, value in values.items():
        if not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
            raise ValueError(f"measurement '{name}' is {value!r}, which is not stored")
    path = _path(digest)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(values, sort_keys=True))
    temporary.replace(path)
