# Result cache for simulation points

import hashlib
import json
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

from goagelib import kit, ngspice, project

CACHE_ROOT = project.cache_root()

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


def _finite(value):
    """Whether a value is a finite number, the only kind an entry holds."""
    return isinstance(value, (int, float)) and math.isfinite(value)


def _damaged(path, problem):
    """Warn on one line that an entry is damaged, and count it as a miss."""
    problem = " ".join(str(problem).split())

    # write the line in one call, so that lines of parallel workers don't mix
    sys.stderr.write(f"warning: cache entry {path} {problem}, so its point is simulated again\n")
    sys.stderr.flush()
    return None


def load(digest, required=()):
    """Return the stored measurements of a key, or None on a miss.

    `required` names the measurements that the caller reads. An entry that
    can't be read, is not a JSON object of finite numbers or lacks a
    required name is a miss too. A warning names its file, and the caller's
    store rewrites it.
    """
    path = _path(digest)

    # read the entry, which may vanish or be damaged
    try:
        text = path.read_text()
    except FileNotFoundError:
        return None
    except (OSError, UnicodeDecodeError) as error:
        return _damaged(path, f"can't be read ({error})")

    # check its form and every value
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        return _damaged(path, f"is not JSON ({error})")
    if not isinstance(values, dict):
        return _damaged(path, f"holds a JSON {type(values).__name__}, not an object")
    for name, value in sorted(values.items()):
        if not _finite(value):
            return _damaged(path, f"holds {name} = {value!r}, which is not a finite number")
    missing = [name for name in required if name not in values]
    if missing:
        return _damaged(path, f"lacks {', '.join(missing)}")
    return values


def store(digest, values):
    """Store measurements of a completed run; every value must be a finite number.

    The entry is written under a temporary name in the same folder and then
    renamed, so a reader never sees half a file. A failed write removes the
    temporary file and raises.
    """
    for name, value in values.items():
        if not _finite(value):
            raise ValueError(f"measurement '{name}' is {value!r}, which is not stored")
    project.write_whole(_path(digest), json.dumps(values, sort_keys=True))
