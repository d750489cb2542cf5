# Liberty writer

from __future__ import annotations

import re
from typing import List

from .model import Attribute, Group, LibertyError, QStr

# Refuse these in unquoted values, since the parser would read them as syntax
_BAD_BARE = set('";{},\n\r') | {"//", "/*"}
_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def _check_name(name, what: str) -> None:
    if not isinstance(name, str) or not _IDENTIFIER.match(name):
        raise LibertyError(f"{what} name {name!r} is not a Liberty identifier")


def _check_bare(value: str, where: str) -> None:
    if not value or not value.strip():
        raise LibertyError(f"{where}: empty unquoted value (use quote('') for an empty string)")
    for bad in _BAD_BARE:
        if bad in value:
            raise LibertyError(f"{where}: unquoted value {value!r} contains {bad!r}; quote it")


def _check_quoted(value: str, where: str) -> None:
    """Refuse a raw quote or line end outside an escape."""
    index, length = 0, len(value)
    while index < length:
        character = value[index]

        # Step over an escape, which may be a backslash before CR LF
        if character == "\\":
            index += 3 if value.startswith("\r\n", index + 1) else 2
            continue

        if character == '"' or character == "\n":
            raise LibertyError(f"{where}: quoted value {value!r} has a raw {character!r}; "
                               "build it with quote()")
        index += 1


def format_value(value, where: str = "value") -> str:
    """Liberty text of one value, a QStr in quotes and other text as it is."""
    if isinstance(value, QStr):
        _check_quoted(value, where)
        return '"' + value + '"'
    if not isinstance(value, str):
        raise LibertyError(f"{where}: value {value!r} is not text")
    _check_bare(value, where)
    return value


def _multiline(attribute: Attribute) -> bool:
    """Whether to write one quoted row per line, as for a values table."""
    if not attribute.values or not all(isinstance(value, QStr) for value in attribute.values):
        return False
    return (attribute.name == "values"
            or (len(attribute.values) > 1 and sum(len(value) for value in attribute.values) > 100))


def _write_attribute(attribute: Attribute, pad: str, indent: str, out: List[str]) -> None:
    _check_name(attribute.name, "attribute")
    where = f"attribute '{attribute.name}'"

    # Write name : value;
    if not attribute.complex:
        out.append(f"{pad}{attribute.name} : {format_value(attribute.value, where)};\n")

    # Write a table with continued rows
    elif _multiline(attribute):
        rows = [format_value(value, where) for value in attribute.values]
        inner = pad + indent
        out.append(f"{pad}{attribute.name} ( \\\n")
        out.append(", \\\n".join(inner + row for row in rows))
        out.append(f" \\\n{pad});\n")

    # Write name (a, b);
    else:
        arguments = ", ".join(format_value(value, where) for value in attribute.values)
        out.append(f"{pad}{attribute.name} ({arguments});\n")


def _write_group(group: Group, pad: str, indent: str, out: List[str]) -> None:
    _check_name(group.kind, "group")
    where = f"group '{group.kind}'"

    # Open the group
    arguments = ", ".join(format_value(argument, where) for argument in group.args)
    out.append(f"{pad}{group.kind} ({arguments}) {{\n")

    # Write the items one level deeper
    inner = pad + indent
    for item in group.items:
        if isinstance(item, Group):
            _write_group(item, inner, indent, out)
        elif isinstance(item, Attribute):
            _write_attribute(item, inner, indent, out)
        else:
            raise LibertyError(f"{where}: item {item!r} is neither Group nor Attribute")

    # Close the group
    out.append(f"{pad}}}\n")


def write_item(item, indent: str = "  ") -> str:
    """Liberty text of one attribute, or of a group and everything below it."""
    out: List[str] = []
    if isinstance(item, Group):
        _write_group(item, "", indent, out)
    elif isinstance(item, Attribute):
        _write_attribute(item, "", indent, out)
    else:
        raise LibertyError(f"item {item!r} is neither Group nor Attribute")
    return "".join(out)


def write(group: Group, indent: str = "  ") -> str:
    """Liberty text of a group and everything below it, without comments."""
    out: List[str] = []
    _write_group(group, "", indent, out)
    return "".join(out)


def write_file(path, group: Group, indent: str = "  ") -> None:
    """Write a group to path as Liberty text."""
    with open(path, "w", encoding="utf-8", newline="\n") as handle:
        handle.write(write(group, indent))
