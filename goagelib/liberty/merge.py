# Liberty merge and subset

from __future__ import annotations

import os
from typing import Dict, Iterable, List, Optional, Sequence, Tuple, Union

from .model import Attribute, Group, LibertyError, QStr
from .parse import parse_text, read_text

PathLike = Union[str, os.PathLike]

# most bytes of a per-cell file, a library with one cell
CELL_FILE_BUDGET = 50 * 1024


# Header comparison

def _show(value) -> str:
    return '"' + value + '"' if isinstance(value, QStr) else str(value)


def _show_values(attribute: Attribute) -> str:
    text = ", ".join(_show(value) for value in attribute.values)
    if len(text) > 60:
        text = text[:57] + "..."
    return f"({text})" if attribute.complex else text


def _label(item) -> str:
    if isinstance(item, Group):
        arguments = ", ".join(_show(argument) for argument in item.args)
        return f"{item.kind} ({arguments})"
    return f"attribute '{item.name}'"


def _at(item) -> str:
    return f" (line {item.line})" if getattr(item, "line", None) else ""


def _identity(item):
    """Key that names an item regardless of its content."""
    if isinstance(item, Group):
        return ("group", item.kind, tuple((type(value), str(value)) for value in item.args))
    return ("attribute", item.name)


def _same_arguments(first: Group, second: Group) -> bool:
    return [(type(value), value) for value in first.args] == [(type(value), value) for value in second.args]


def header_items(library: Group) -> List[Union[Group, Attribute]]:
    """Everything in a library group except its cells, in order."""
    return [item for item in library.items if not (isinstance(item, Group) and item.kind == "cell")]


def _first_difference(first_items: Sequence, second_items: Sequence, first_label: str,
                      second_label: str, context: str = "") -> Optional[str]:
    """Sentence on the first item where two item lists differ, or None."""
    for index in range(max(len(first_items), len(second_items))):

        # Report an item past the end of the other list
        if index >= len(first_items):
            item = second_items[index]
            return f"{context}{_label(item)} is in {second_label}{_at(item)} but not in {first_label}"
        if index >= len(second_items):
            item = first_items[index]
            return f"{context}{_label(item)} is in {first_label}{_at(item)} but not in {second_label}"

        first, second = first_items[index], second_items[index]
        if first == second:
            continue

        # Report two values of one attribute
        if isinstance(first, Attribute) and isinstance(second, Attribute) and first.name == second.name:
            return (f"{context}attribute '{first.name}' differs: {_show_values(first)} in {first_label}"
                    f"{_at(first)} vs {_show_values(second)} in {second_label}{_at(second)}")

        # Look inside two groups of one kind and name
        if (isinstance(first, Group) and isinstance(second, Group) and first.kind == second.kind
                and _same_arguments(first, second)):
            inner = _first_difference(first.items, second.items, first_label, second_label,
                                      f"{context}{_label(first)}: ")
            return inner or (f"{context}{_label(first)} differs between {first_label}{_at(first)}"
                             f" and {second_label}{_at(second)}")

        # Report an item missing from one side, else a change of order
        in_second = {_identity(item) for item in second_items}
        in_first = {_identity(item) for item in first_items}
        if _identity(first) not in in_second:
            return f"{context}{_label(first)} is in {first_label}{_at(first)} but not in {second_label}"
        if _identity(second) not in in_first:
            return f"{context}{_label(second)} is in {second_label}{_at(second)} but not in {first_label}"
        return (f"{context}order differs at item {index + 1}: {_label(first)} in {first_label}{_at(first)}"
                f" vs {_label(second)} in {second_label}{_at(second)}")
    return None


def compare_headers(first: Group, second: Group, first_label: str = "first",
                    second_label: str = "second") -> Optional[str]:
    """Why the headers of two libraries differ, or None when they are equal.

    Values compare as written, so 1.2 differs from 1.20 and "1" from 1.
    """
    if first.kind != second.kind or not _same_arguments(first, second):
        return f"library names differ: {_label(first)} in {first_label} vs {_label(second)} in {second_label}"
    return _first_difference(header_items(first), header_items(second), first_label, second_label)


# Splicing

def _load(path: PathLike) -> Tuple[str, Group]:
    text = read_text(path)
    library = parse_text(text, str(path))
    if library.kind != "library":
        raise LibertyError(f"top-level group is '{library.kind}', not 'library'", str(path), library.line)
    return text, library


def _cell_extent(text: str, cell: Group) -> Tuple[int, int]:
    """Source extent of a cell, widened over blank space to whole lines."""
    start, end = cell.span

    # Widen the start to the line start
    line_start = text.rfind("\n", 0, start) + 1
    if not text[line_start:start].strip():
        start = line_start

    # Widen the end past the line end
    line_end = text.find("\n", end)
    if line_end < 0:
        line_end = len(text)
    if not text[end:line_end].strip():
        end = min(line_end + 1, len(text))

    return start, end


def _check_unique(library: Group, path: str) -> Dict[str, Group]:
    """Cells of a library by name, refusing a name used twice."""
    seen: Dict[str, Group] = {}
    for cell in library.groups("cell"):
        name = str(cell.name)
        if name in seen:
            raise LibertyError(f"cell '{name}' appears twice in {path}"
                               f" (lines {seen[name].line} and {cell.line})")
        seen[name] = cell
    return seen


def merge(paths: Iterable[PathLike], check: bool = True) -> str:
    """Text of one library merged from whole-library files with equal headers.

    Raises LibertyError on a missing or malformed file, differing headers or a cell in two files.
    """
    return _merge(paths, check)[0]


def _merge(paths: Iterable[PathLike], check: bool) -> Tuple[str, List[str]]:
    """Merged text and its cell names in output order."""
    paths = [str(path) for path in paths]
    if not paths:
        raise LibertyError("merge needs at least one input file")
    loaded = [_load(path) for path in paths]
    base_text, base = loaded[0]

    # Refuse a per-cell file over its budget
    for path, (text, library) in zip(paths, loaded):
        size = len(text.encode("utf-8", errors="surrogateescape"))
        if len(library.groups("cell")) == 1 and size > CELL_FILE_BUDGET:
            raise LibertyError(f"per-cell file of {size} bytes, over the {CELL_FILE_BUDGET} byte budget", path)

    # Check headers against the first file and cells across all files
    owner: Dict[str, str] = {}
    for index, (path, (text, library)) in enumerate(zip(paths, loaded)):
        if index > 0:
            why = compare_headers(base, library, paths[0], path)
            if why:
                raise LibertyError(f"headers of {paths[0]} and {path} differ: {why}")
        for name in _check_unique(library, path):
            if name in owner:
                raise LibertyError(f"cell '{name}' is in both {owner[name]} and {path}")
            owner[name] = path

    # Cut the cells of the other files out as written
    # Splicing text rather than printing the tree keeps the first file whole
    # and each cell as it was written.
    chunks: List[str] = []
    for path, (text, library) in zip(paths[1:], loaded[1:]):
        for cell in library.groups("cell"):
            start, end = _cell_extent(text, cell)
            chunk = text[start:end]
            if not chunk.endswith("\n"):
                chunk += "\n"
            chunks.append(chunk)

    # Insert them before the closing '}' of the first file
    close = base.span[1] - 1
    line_start = base_text.rfind("\n", 0, close) + 1
    cut = line_start if not base_text[line_start:close].strip() else close
    head = base_text[:cut]
    if chunks and head and not head.endswith("\n"):
        head += "\n"
    out = head + "".join(chunks) + base_text[cut:]

    # Parse the result again
    if check:
        _verify(out, "<merged>", list(owner))
    return out, list(owner)


def merge_files(out: PathLike, paths: Iterable[PathLike], check: bool = True) -> List[str]:
    """Merge paths, write the library to out and return its cell names."""
    text, names = _merge(paths, check)
    _write(out, text)
    return names


def subset(path: PathLike, cells: Iterable[str], check: bool = True) -> str:
    """Text of a library with its header and only the named cells, in file order.

    Raises LibertyError when a named cell is not in the library.
    """
    path = str(path)
    text, library = _load(path)
    present = _check_unique(library, path)

    # Check the wanted names
    wanted = list(dict.fromkeys(str(cell) for cell in cells))
    if not wanted:
        raise LibertyError("subset needs at least one cell name")
    missing = [cell for cell in wanted if cell not in present]
    if missing:
        raise LibertyError(f"no cell {', '.join(repr(name) for name in missing)} in {path}")

    # Cut out every other cell
    keep = set(wanted)
    pieces: List[str] = []
    position = 0
    for cell in library.groups("cell"):
        if str(cell.name) in keep:
            continue
        start, end = _cell_extent(text, cell)
        pieces.append(text[position:start])
        position = end
    pieces.append(text[position:])
    out = "".join(pieces)

    # Parse the result again
    if check:
        kept = [str(cell.name) for cell in library.groups("cell") if str(cell.name) in keep]
        _verify(out, f"<subset of {path}>", kept)
    return out


def subset_file(out: PathLike, path: PathLike, cells: Iterable[str], check: bool = True) -> None:
    """Write the subset of a library to out."""
    _write(out, subset(path, cells, check))


def _verify(text: str, label: str, names: List[str]) -> None:
    """Parse spliced text and refuse it unless it holds exactly the expected cells."""
    library = parse_text(text, label)
    found = [str(cell.name) for cell in library.groups("cell")]
    if sorted(found) != sorted(names):  # pragma: no cover
        raise LibertyError(f"internal error: {label} has cells {found}, expected {names}")


def _write(out: PathLike, text: str) -> None:
    # Write the text back byte for byte, as read_text read it
    try:
        with open(out, "w", encoding="utf-8", errors="surrogateescape", newline="") as handle:
            handle.write(text)
    except OSError as error:
        raise LibertyError(f"cannot write: {error.strerror or error}", str(out)) from None
