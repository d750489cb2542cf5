# Shipped SG13G2 libraries against liberty-parser

import re
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Optional

import pytest
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, WithUnit

from kit_libraries import KIT_LIB_DIR, KIT_LIBS

from goagelib.liberty import Group, LibertyError, QStr, parse

DAMAGED_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Match the Liberty number syntax only. Python's float() would also take
# 0_1 (underscore digit grouping), inf and nan, which are names in Liberty.
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER_PATTERN = re.compile(NUMBER)
NUMBER_WITH_UNIT_PATTERN = re.compile(f"({NUMBER})([A-Za-z]+)")


@dataclass
class Outcome:
    """Tree or error of one parser on one kit library."""

    tree: object
    error: Optional[Exception]
    seconds: float


# Normalisation
#
# Both sides map every value to a tagged tuple, and the trees are then
# compared element by element with these rules.
#
# 1. Order. liberty-parser keeps the attributes and the child groups of a
#    group in two separate lists, so the order of the attributes and the
#    order of the groups are compared, but not how the two interleave.
# 2. Quoted values. Both parsers keep the text between the quotes as written,
#    escapes and continuations included, so it is compared unchanged, and a
#    quoted value never equals an unquoted one. This covers the values and
#    index_* rows, which stay one quoted string per row on both sides.
# 3. Numbers. liberty-parser turns an unquoted number into int or float and
#    drops its text, so an unquoted goagelib value in the Liberty number
#    syntax is compared as float(text) with float(value).
# 4. Numbers with a unit. liberty-parser reads an unquoted number followed by
#    letters, such as 1k, as WithUnit(value, unit), so goagelib's text is
#    split into its number and its letters the same way.
# 5. Simple or complex. liberty-parser holds a complex attribute's values as
#    a list and a simple one's as a scalar, and that kind is compared.
#
# Any other liberty-parser value type is tagged with its type name, so it
# never matches and shows up as a difference.

def goagelib_value(value):
    """Tagged form of a goagelib value."""
    if isinstance(value, QStr):
        return ("quoted", str(value))
    if NUMBER_PATTERN.fullmatch(value):
        return ("number", float(value))
    match = NUMBER_WITH_UNIT_PATTERN.fullmatch(value)
    if match:
        return ("number with unit", float(match.group(1)), match.group(2))
    return ("word", str(value))


def reference_value(value):
    """Tagged form of a liberty-parser value."""
    if isinstance(value, EscapedString):
        return ("quoted", value.value)
    if isinstance(value, (int, float)):
        return ("number", float(value))
    if isinstance(value, WithUnit):
        return ("number with unit", float(value.value), value.unit)
    if isinstance(value, str):
        return ("word", value)
    return (type(value).__name__, str(value))


def goagelib_attribute(attribute):
    kind = "complex" if attribute.complex else "simple"
    return (attribute.name, kind, [goagelib_value(value) for value in attribute.values])


def reference_attribute(attribute):
    if isinstance(attribute.value, list):
        return (attribute.name, "complex", [reference_value(value) for value in attribute.value])
    return (attribute.name, "simple", [reference_value(attribute.value)])


# Tree comparison

def labels(heads):
    """Path labels such as cell(X), timing[2] or index_1 for sibling heads."""
    texts = []
    for name, arguments in heads:
        texts.append(f"{name}({', '.join(str(argument) for argument in arguments)})" if arguments else name)

    # Number the labels that repeat among the siblings
    seen = {}
    result = []
    for text in texts:
        if texts.count(text) > 1:
            index = seen.get(text, 0)
            seen[text] = index + 1
            result.append(f"{text}[{index}]")
        else:
            result.append(text)
    return result


def compare_groups(mine: Group, theirs, path: str, differences: list) -> None:
    """Append to differences each place where the two trees disagree."""

    # Compare the group heads
    mine_head = (mine.kind, [goagelib_value(argument) for argument in mine.args])
    their_head = (theirs.group_name, [reference_value(argument) for argument in theirs.args])
    if mine_head != their_head:
        differences.append(f"{path}: goagelib has group {mine_head}, liberty-parser has {their_head}")
        return

    # Compare the attributes in order
    attributes = mine.attributes()
    names = labels([(attribute.name, []) for attribute in attributes])
    for name, attribute, other in zip(names, attributes, theirs.attributes):
        left = goagelib_attribute(attribute)
        right = reference_attribute(other)
        if left != right:
            differences.append(f"{path}/{name}: goagelib has {left}, liberty-parser has {right}")
    if len(attributes) != len(theirs.attributes):
        differences.append(f"{path}: goagelib has {len(attributes)} attributes, "
                           f"liberty-parser has {len(theirs.attributes)}")

    # Compare the child groups in order
    groups = mine.groups()
    names = labels([(group.kind, group.args) for group in groups])
    for name, group, other in zip(names, groups, theirs.groups):
        compare_groups(group, other, f"{path}/{name}", differences)
    if len(groups) != len(theirs.groups):
        differences.append(f"{path}: goagelib has {len(groups)} child groups, "
                           f"liberty-parser has {len(theirs.groups)}")


# Parses, once per kit library

@pytest.fixture(scope="module", params=KIT_LIBS)
def kit_path(request):
    return KIT_LIB_DIR / request.param


@pytest.fixture(scope="module")
def goagelib_outcome(kit_path):
    start = time.perf_counter()
    try:
        tree, error = parse(kit_path), None
    except LibertyError as caught:
        tree, error = None, caught
    seconds = time.perf_counter() - start
    print(f"\ngoagelib read {kit_path.name} in {seconds:.1f} s")
    return Outcome(tree, error, seconds)


@pytest.fixture(scope="module")
def reference_outcome(kit_path):
    start = time.perf_counter()
    try:
        tree, error = parse_liberty(kit_path.read_text(encoding="utf-8")), None
    except (OSError, LibertyParserError) as caught:
        tree, error = None, caught
    seconds = time.perf_counter() - start
    print(f"\nliberty-parser read {kit_path.name} in {seconds:.1f} s")
    return Outcome(tree, error, seconds)


# Whole libraries

def test_goagelib_reads_every_line(kit_path, goagelib_outcome):
    # The grammar takes one group followed by the end of the text and the
    # parser has no recovery, so a result means no line was left unread.
    assert goagelib_outcome.error is None, f"goagelib stopped: {goagelib_outcome.error}"

    library = goagelib_outcome.tree
    print(f"goagelib tree of {kit_path.name}: {len(library.groups('cell'))} cells")
    assert library.kind == "library" and library.name == kit_path.stem


def test_liberty_parser_reads_library(kit_path, reference_outcome):
    assert reference_outcome.error is None, f"liberty-parser stopped: {reference_outcome.error}"

    library = reference_outcome.tree
    print(f"liberty-parser tree of {kit_path.name}: {len(library.get_groups('cell'))} cells")
    assert library.group_name == "library" and library.args == [kit_path.stem]


@pytest.mark.miss("miss:liberty-parser-wire-load-names")
def test_trees_agree(kit_path, goagelib_outcome, reference_outcome):
    assert goagelib_outcome.error is None, f"goagelib stopped: {goagelib_outcome.error}"
    assert reference_outcome.error is None, f"liberty-parser stopped: {reference_outcome.error}"

    # Walk both trees and collect every disagreement
    start = time.perf_counter()
    differences = []
    library = goagelib_outcome.tree
    compare_groups(library, reference_outcome.tree, f"library({library.name})", differences)
    print(f"compared the trees of {kit_path.name} in {time.perf_counter() - start:.1f} s, "
          f"{len(differences)} differences")

    assert not differences, f"{len(differences)} differences, the first at {differences[0]}"


# Damaged input

def test_damaged_line_is_located(tmp_path):
    text = (KIT_LIB_DIR / DAMAGED_LIB).read_text(encoding="utf-8")
    lines = text.split("\n")

    # Pick the first related_pin line past the middle of the file
    middle = len(lines) // 2
    index = next(number for number in range(middle, len(lines))
                 if lines[number].lstrip().startswith("related_pin :"))
    original = lines[index]

    # Cut the line after the opening quote, as a truncated copy would
    quote_at = original.index('"')
    lines[index] = original[:quote_at + 2]
    damaged = tmp_path / DAMAGED_LIB
    damaged.write_text("\n".join(lines), encoding="utf-8")
    print(f"damaged line {index + 1}: {original.strip()!r} became {lines[index].strip()!r}")

    # Expect the error at the damaged line and its quote
    with pytest.raises(LibertyError) as info:
        parse(damaged)
    error = info.value
    print(f"goagelib reported {error}")
    assert (error.filename, error.line, error.column) == (str(damaged), index + 1, quote_at + 1)
    assert "unterminated string" in error.message
