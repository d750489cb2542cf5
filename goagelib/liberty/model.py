# Liberty data model

from __future__ import annotations

import re
from typing import Iterable, Iterator, List, Optional, Sequence, Union


class LibertyError(Exception):
    """Error of the Liberty toolkit, prefixed with FILE:LINE:COLUMN where known."""

    def __init__(self, message: str, filename: Optional[str] = None,
                 line: Optional[int] = None, column: Optional[int] = None):
        self.message = message
        self.filename = filename
        self.line = line
        self.column = column

        # Build the location prefix
        where = ""
        if filename is not None:
            where = str(filename)
            if line is not None:
                where += f":{line}"
                if column is not None:
                    where += f":{column}"
            where += ": "
        super().__init__(where + message)


# Values stay text exactly as written. An unquoted value is a plain str, and a
# quoted one is a QStr holding the text between the quotes with its escapes
# kept, so writing it back loses nothing. QStr("a") == "a" holds, so look-ups
# by name ignore quoting, but Attribute and Group equality does not.

class QStr(str):
    """Quoted Liberty string holding the text between the quotes."""

    __slots__ = ()

    def __repr__(self) -> str:
        return "QStr(" + str.__repr__(self) + ")"


Value = Union[str, QStr]

_UNESCAPE = re.compile(r"\\(\r\n|[\s\S])")


def quote(text: str) -> QStr:
    """Quoted value of plain text, with a line end written as a continuation."""
    escaped = text.replace("\\", "\\\\").replace('"', '\\"').replace("\n", "\\\n")
    return QStr(escaped)


def unquote(value: str) -> str:
    """Plain text of a value, with the escapes of a quoted value decoded."""
    if not isinstance(value, QStr) or "\\" not in value:
        return str(value)

    # Turn a continuation into a line end and any other \x into x
    def replace(match):
        escaped = match.group(1)
        return "\n" if escaped in ("\n", "\r\n") else escaped

    return _UNESCAPE.sub(replace, value)


def _coerce(value) -> Value:
    """Keep text as it is and turn a bool or number into its text."""
    if isinstance(value, str):
        return value
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    raise TypeError(f"a Liberty value must be str, QStr, bool, int or float, not {type(value).__name__}")


def _key(values: Sequence[Value]):
    """Comparison key that tells quoted from unquoted values."""
    return [(value.__class__ is QStr, str(value)) for value in values]


# Parsed nodes keep their source line and span for messages and splicing.
# Neither takes part in equality.

class Attribute:
    """Simple attribute `name : value ;` or complex one `name (v1, v2) ;`."""

    __slots__ = ("name", "values", "complex", "line", "span")

    def __init__(self, name: str, values, complex: bool = False,
                 line: Optional[int] = None, span=None):
        self.name = name

        # Store values as a list, exactly one for a simple attribute
        if isinstance(values, (str, bool, int, float)):
            values = [values]
        self.values: List[Value] = [_coerce(value) for value in values]
        self.complex = bool(complex)
        if not self.complex and len(self.values) != 1:
            raise LibertyError(f"simple attribute '{name}' needs exactly one value, got {len(self.values)}")

        self.line = line
        self.span = span

    @property
    def value(self) -> Value:
        """The single value, refused when there are several."""
        if len(self.values) != 1:
            raise LibertyError(f"attribute '{self.name}' has {len(self.values)} values, not one")
        return self.values[0]

    @value.setter
    def value(self, value) -> None:
        self.values = [_coerce(value)]

    def __eq__(self, other) -> bool:
        if not isinstance(other, Attribute):
            return NotImplemented
        return (self.name == other.name and self.complex == other.complex
                and _key(self.values) == _key(other.values))

    # Leave attributes unhashable, since they are mutable
    __hash__ = None

    def copy(self) -> "Attribute":
        return Attribute(self.name, list(self.values), self.complex, self.line, self.span)

    def __repr__(self) -> str:
        if self.complex:
            return f"Attribute({self.name!r}, {self.values!r}, complex=True)"
        return f"Attribute({self.name!r}, {self.values[0]!r})"


class Group:
    """Group `kind (args) { items }` with its attributes and groups in order."""

    __slots__ = ("kind", "args", "items", "line", "span")

    def __init__(self, kind: str, args=(), items: Iterable = (),
                 line: Optional[int] = None, span=None):
        self.kind = kind
        if isinstance(args, (str, bool, int, float)):
            args = [args]
        self.args: List[Value] = [_coerce(argument) for argument in args]
        self.items: List[Union["Group", Attribute]] = list(items)
        self.line = line
        self.span = span

    @property
    def name(self) -> Optional[Value]:
        """First argument, X of `cell (X)`, or None."""
        return self.args[0] if self.args else None

    def groups(self, kind: Optional[str] = None) -> List["Group"]:
        """Direct child groups, optionally of one kind only."""
        return [item for item in self.items
                if isinstance(item, Group) and (kind is None or item.kind == kind)]

    def attributes(self, name: Optional[str] = None) -> List[Attribute]:
        """Direct attributes, optionally of one name only."""
        return [item for item in self.items
                if isinstance(item, Attribute) and (name is None or item.name == name)]

    def walk(self) -> Iterator["Group"]:
        """This group and every group below it, depth first in source order."""
        stack = [self]
        while stack:
            group = stack.pop()
            yield group

            # Push children reversed so the first one comes out next
            stack.extend(reversed([item for item in group.items if isinstance(item, Group)]))

    def __eq__(self, other) -> bool:
        if not isinstance(other, Group):
            return NotImplemented
        return (self.kind == other.kind and _key(self.args) == _key(other.args)
                and self.items == other.items)

    # Leave groups unhashable, since they are mutable
    __hash__ = None

    def copy(self) -> "Group":
        """Deep copy."""
        return Group(self.kind, list(self.args), [item.copy() for item in self.items], self.line, self.span)

    def __repr__(self) -> str:
        return f"Group({self.kind!r}, {self.args!r}, <{len(self.items)} items>)"
