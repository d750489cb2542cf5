# Liberty tree helpers

from __future__ import annotations

from typing import List, Optional, Sequence, Union

from .model import Attribute, Group, LibertyError, Value

# Look-ups see direct children only. Chain them to go deeper, as in
# find(find(library, "cell", "sg13g2_dfrbp_2"), "pin", "Q").

_MISSING = object()


def _describe(kind: str, name) -> str:
    return f"{kind} ({name})" if name is not None else kind


def _matches(item, kind: str, name: Optional[str]) -> bool:
    return (isinstance(item, Group) and item.kind == kind
            and (name is None or bool(item.args and item.args[0] == name)))


# Group look-ups

def find_all(group: Group, kind: str, name: Optional[str] = None) -> List[Group]:
    """Direct child groups of a kind, with first argument name if given."""
    return [item for item in group.items if _matches(item, kind, name)]


def find(group: Group, kind: str, name: Optional[str] = None) -> Optional[Group]:
    """First direct child group of a kind, with first argument name if given, or None."""
    for item in group.items:
        if _matches(item, kind, name):
            return item
    return None


def require(group: Group, kind: str, name: Optional[str] = None) -> Group:
    """Like find, but raises LibertyError when there is no such group."""
    found = find(group, kind, name)
    if found is None:
        raise LibertyError(f"no {_describe(kind, name)} in {_describe(group.kind, group.name)}")
    return found


def cells(library: Group) -> List[Group]:
    """Cell groups of a library, in order."""
    return find_all(library, "cell")


def cell_names(library: Group) -> List[str]:
    """Cell names of a library, in order."""
    return [str(cell.name) for cell in find_all(library, "cell")]


# Attributes

def get_attr(group: Group, name: str) -> Optional[Attribute]:
    """First direct attribute called name, or None."""
    for item in group.items:
        if isinstance(item, Attribute) and item.name == name:
            return item
    return None


def get(group: Group, name: str, default=_MISSING):
    """Value of attribute name, as a list for a complex attribute.

    Without a default, a missing attribute raises LibertyError.
    """
    attribute = get_attr(group, name)
    if attribute is None:
        if default is _MISSING:
            raise LibertyError(f"no attribute '{name}' in {_describe(group.kind, group.name)}")
        return default
    return list(attribute.values) if attribute.complex else attribute.values[0]


def _insert_position(group: Group) -> int:
    """Index of the first child group, since attributes come first by convention."""
    for index, item in enumerate(group.items):
        if isinstance(item, Group):
            return index
    return len(group.items)


def _as_values(value) -> list:
    return [value] if isinstance(value, (str, bool, int, float)) else list(value)


def set_attr(group: Group, name: str, value, complex: bool = False) -> Attribute:
    """Replace the first attribute called name in place, or add it before the first group.

    Pass a sequence for a complex attribute, and build a quoted value with quote().
    """
    new = Attribute(name, _as_values(value), complex)

    # Replace in place to keep the position
    old = get_attr(group, name)
    if old is not None:
        old.values = new.values
        old.complex = new.complex
        return old

    group.items.insert(_insert_position(group), new)
    return new


def add_attr(group: Group, name: str, value, complex: bool = False,
             index: Optional[int] = None) -> Attribute:
    """Add an attribute even when one of that name exists, such as define.

    It goes at index, else after the last attribute of that name, else before the first group.
    """
    new = Attribute(name, _as_values(value), complex)

    # Place it after the last namesake or before the first group
    if index is None:
        index = _insert_position(group)
        for position, item in enumerate(group.items):
            if isinstance(item, Attribute) and item.name == name:
                index = position + 1

    group.items.insert(index, new)
    return new


def remove_attr(group: Group, name: str) -> int:
    """Remove every direct attribute called name and return how many."""
    before = len(group.items)
    group.items[:] = [item for item in group.items
                      if not (isinstance(item, Attribute) and item.name == name)]
    return before - len(group.items)


# Group edits

def add_group(parent: Group, child: Group, index: Optional[int] = None) -> Group:
    """Add child to parent at index, or at the end."""
    if not isinstance(child, Group):
        raise TypeError("add_group needs a Group")
    if index is None:
        parent.items.append(child)
    else:
        parent.items.insert(index, child)
    return child


def new_group(parent: Group, kind: str, args: Union[Value, Sequence[Value]] = (),
              index: Optional[int] = None) -> Group:
    """Create the empty group `kind (args) {}` in parent and return it."""
    return add_group(parent, Group(kind, args), index)


def remove_group(parent: Group, kind: str, name: Optional[str] = None) -> int:
    """Remove the direct child groups of a kind, named name if given, and return how many."""
    before = len(parent.items)
    parent.items[:] = [item for item in parent.items if not _matches(item, kind, name)]
    return before - len(parent.items)


def count(group: Group, kind: str, skip: Sequence[str] = ("test_cell",)) -> int:
    """Number of groups of a kind anywhere below group, not looking inside skipped kinds."""
    total = 0
    stack = [group]
    while stack:
        current = stack.pop()
        for item in current.items:
            if isinstance(item, Group):
                if item.kind == kind:
                    total += 1
                if item.kind not in skip:
                    stack.append(item)
    return total
