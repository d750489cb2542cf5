# Project folders

import os
import threading
import tomllib
from pathlib import Path

# checkout that holds the package, its inputs and its build folder
ROOT = Path(__file__).resolve().parents[1]

# inputs of the project, read wherever a command is run from
CELLS = ROOT / "cells"
DECKS = ROOT / "decks"
PROFILES = ROOT / "profiles"
TEMPLATES = ROOT / "templates"
STA = ROOT / "sta"
LIMITS = ROOT / "signoff" / "goagelib.limits.toml"
PENDING = ROOT / "signoff" / "pending"

# committed per-cell libraries and every generated file
LIBRARIES = ROOT / "lib"
BUILD = ROOT / "build"


def cache_root():
    """Folder of the result cache, GOAGELIB_CACHE if set."""
    return Path(os.environ.get("GOAGELIB_CACHE") or BUILD / "cache")


def read_toml(path, what, error):
    """Table of a TOML file, raising `error` that names `what` and the file when it is missing or bad."""
    path = Path(path)
    if not path.exists():
        raise error(f"{what} {path} not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} is not valid TOML: {problem}") from None


def write_whole(path, text):
    """Write a file beside its place and rename it there, so that no reader sees half of it.

    The temporary name holds the process and thread, and a failed write
    removes it and raises.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    try:
        temporary.write_text(text)
        temporary.replace(path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
