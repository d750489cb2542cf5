# Aging order check

import math
import re

from goagelib.liberty import LibertyError, find, get, parse, unquote

# aged values may sit below fresh ones by this much, in seconds
ALLOWANCE = 1e-12

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
_CAPACITANCE_UNITS = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}

# Widen the allowance by this share, so that a margin of exactly 1 ps written
# in decimal passes despite binary rounding.
_ROUNDING = 1e-9

# index points closer than this share of their size count as one point
_SAME_POINT = 1e-6


class AgingOrderError(RuntimeError):
    """A library that the check can't read."""


def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


# Library reading

def _read(path, role):
    """Parse one library, naming its role in any error."""
    try:
        return parse(path)
    except (OSError, LibertyError) as error:
        raise AgingOrderError(f"{role} library {path} can't be read: {error}") from error


def time_scale(library, path):
    """Seconds per time unit of a library, from its time_unit."""
    text = get(library, "time_unit", None)
    if text is None:
        raise AgingOrderError(f"library {path} has no time_unit")
    found = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*([munpf]?s)\s*", str(text))
    if not found or found.group(2) not in _TIME_UNITS:
        raise AgingOrderError(f"library {path} has an unreadable time_unit '{text}'")
    return float(found.group(1)) * _TIME_UNITS[found.group(2)]


def capacitance_scale(library, path):
    """Farads per capacitance unit of a library, from its capacitive_load_unit."""
    values = get(library, "capacitive_load_unit", None)
    if not isinstance(values, list) or len(values) != 2:
        raise AgingOrderError(f"library {path} has no capacitive_load_unit (VALUE, UNIT)")
    unit = str(values[1]).strip().lower()
    try:
        size = float(values[0])
    except ValueError:
        size = None
    if size is None or unit not in _CAPACITANCE_UNITS:
        raise AgingOrderError(f"library {path} has an unreadable capacitive_load_unit ({values[0]}, {values[1]})")
    return size * _CAPACITANCE_UNITS[unit]


def _numbers(values, what):
    """Floats of a list of comma-separated Liberty strings."""
    if isinstance(values, str):
        values = [values]
    numbers = []
    for text in values:
        for field in unquote(text).split(","):
            try:
                numbers.append(float(field))
            except ValueError:
                raise ValueError(f"{what} holds '{field.strip()}', which is not a number") from None
            if not math.isfinite(numbers[-1]):
                raise ValueError(f"{what} holds '{field.strip()}'")
    return numbers


def read_table(library, table):
    """Axes and values of a timing table.

    Returns a dict with index_1, index_2 (lists, empty for a missing axis),
    axes (the quantity of each axis, from the template) and rows (a list of rows).
    An index the table leaves out is taken from its template.
    """
    template_name = str(table.name) if table.name is not None else "scalar"
    template = None if template_name == "scalar" else find(library, "lu_table_template", template_name)
    if template_name != "scalar" and template is None:
        raise ValueError(f"template '{template_name}' is not in the library")

    # take each index from the table, else from its template
    indexes = []
    axes = []
    for number in (1, 2):
        values = get(table, f"index_{number}", None)
        if values is None and template is not None:
            values = get(template, f"index_{number}", None)
        indexes.append(_numbers(values, f"index_{number}") if values is not None else [])
        variable = get(template, f"variable_{number}", None) if template is not None else None
        axes.append(str(variable) if variable is not None else f"index_{number}")

    # split the values into rows of index_2 points
    values = get(table, "values", None)
    if values is None:
        raise ValueError("the table has no values")
    flat = _numbers(values, "values")
    rows_expected = max(len(indexes[0]), 1)
    columns = max(len(indexes[1]), 1)
    if len(flat) != rows_expected * columns:
        raise ValueError(f"the table holds {len(flat)} values for a {rows_expected} by {columns} grid")
    rows = [flat[start:start + columns] for start in range(0, len(flat), columns)]
    return {"index_1": indexes[0], "index_2": indexes[1], "axes": axes, "rows": rows}


def timing_groups(library):
    """Delay timing groups of every cell, keyed by cell, pin, related pin, timing type and when.

    Only groups that hold a delay or transition table count, so constraint
    groups, which a library may leave out at one corner, stay out of the check.
    A key that appears twice maps to a list of several groups, which the
    check reports, since it can't tell them apart.
    """
    groups = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                if not any(table.kind in TABLES for table in timing.groups()):
                    continue
                related = " ".join(str(get(timing, "related_pin", "")).split())
                timing_type = str(get(timing, "timing_type", "combinational"))
                when = str(get(timing, "when", ""))
                for pin_name in pin.args:
                    key = (str(cell.name), str(pin_name), related, timing_type, when)
                    groups.setdefault(key, []).append(timing)
    return groups


# Comparison

def _axis_scale(quantity, scales):
    """SI size of one unit of an axis: time for a slew, capacitance for a load."""
    if quantity in ("input_net_transition", "constrained_pin_transition", "related_pin_transition"):
        return scales["time"]
    if quantity == "total_output_net_capacitance":
        return scales["capacitance"]
    return 1.0


def _shared_positions(fresh, aged, number, fresh_scales, aged_scales):
    """Pairs of positions at which an axis of two tables holds the same point."""
    index = f"index_{number}"
    first, second = fresh[index], aged[index]
    if not first and not second:
        return [(0, 0)]
    if fresh["axes"][number - 1] != aged["axes"][number - 1]:
        return []
    first_scale = _axis_scale(fresh["axes"][number - 1], fresh_scales)
    second_scale = _axis_scale(aged["axes"][number - 1], aged_scales)
    pairs = []
    for position, point in enumerate(first):
        for other, candidate in enumerate(second):
            if math.isclose(point * first_scale, candidate * second_scale, rel_tol=_SAME_POINT, abs_tol=0.0):
                pairs.append((position, other))
                break
    return pairs


def _label(key, table_kind=None):
    cell, pin, related, timing_type, when = key
    text = f"{cell} {pin} from {related or '-'} {timing_type}"
    if when:
        text += f" when {when}"
    if table_kind:
        text += f" {table_kind}"
    return text


def _point_text(table, row, column):
    """Slew and load of one table point, in library units."""
    parts = []
    for axis, index, position in ((0, "index_1", row), (1, "index_2", column)):
        if table[index]:
            quantity = table["axes"][axis]
            name = {"input_net_transition": "slew",
                    "total_output_net_capacitance": "load"}.get(quantity, quantity)
            parts.append(f"{name} {table[index][position]:.6g}")
    return ", ".join(parts) or "scalar"


def compare_tables(key, table_kind, fresh, aged, fresh_scales, aged_scales, allowance=ALLOWANCE):
    """Items of one table pair: its summary and one item for each violation.

    Each of fresh_scales and aged_scales gives the SI size of the library's
    time and capacitance units.
    """
    label = _label(key, table_kind)
    rows = _shared_positions(fresh, aged, 1, fresh_scales, aged_scales)
    columns = _shared_positions(fresh, aged, 2, fresh_scales, aged_scales)
    fresh_scale, aged_scale = fresh_scales["time"], aged_scales["time"]
    if not rows or not columns:
        return [_item(label, False, "the fresh and aged tables share no index point")]

    # compare in seconds at every shared point
    margins = []
    ratios = []
    violations = []
    for fresh_row, aged_row in rows:
        for fresh_column, aged_column in columns:
            fresh_value = fresh["rows"][fresh_row][fresh_column] * fresh_scale
            aged_value = aged["rows"][aged_row][aged_column] * aged_scale
            margin = aged_value - fresh_value
            margins.append(margin)
            if fresh_value != 0:
                ratios.append(aged_value / fresh_value)
            if margin < -allowance * (1 + _ROUNDING):
                point = _point_text(fresh, fresh_row, fresh_column)
                violations.append(_item(
                    f"{label} at {point}", False,
                    f"aged {aged_value * 1e12:.4f} ps below fresh {fresh_value * 1e12:.4f} ps "
                    f"by {-margin * 1e12:.4f} ps",
                    margin=margin, fresh=fresh_value, aged=aged_value))

    # summarize the table
    least = min(margins)
    ratio_text = (f"aged/fresh {min(ratios):.4f} to {max(ratios):.4f}" if ratios
                  else "aged/fresh undefined, every fresh value is 0")
    summary = _item(
        label, not violations,
        f"least margin {least * 1e12:+.4f} ps, {ratio_text}, {len(margins)} points"
        + (f", {len(violations)} below fresh by more than {allowance * 1e12:g} ps" if violations else ""),
        margin=least, ratios=(min(ratios), max(ratios)) if ratios else None, points=len(margins))
    return [summary, *violations]


def check(fresh_path, aged_path, allowance=ALLOWANCE):
    """Items of the aging order check between a fresh and an aged library.

    Raises AgingOrderError when either library can't be read or lacks a
    time or capacitance unit.
    """
    fresh_library = _read(fresh_path, "fresh")
    aged_library = _read(aged_path, "aged")
    fresh_scales = {"time": time_scale(fresh_library, fresh_path),
                    "capacitance": capacitance_scale(fresh_library, fresh_path)}
    aged_scales = {"time": time_scale(aged_library, aged_path),
                   "capacitance": capacitance_scale(aged_library, aged_path)}
    fresh_groups = timing_groups(fresh_library)
    aged_groups = timing_groups(aged_library)
    items = []

    # name cells that only one library holds
    fresh_cells = {str(cell.name) for cell in fresh_library.groups("cell")}
    aged_cells = {str(cell.name) for cell in aged_library.groups("cell")}
    for cell in sorted(fresh_cells ^ aged_cells):
        where, missing = ("fresh", "aged") if cell in fresh_cells else ("aged", "fresh")
        items.append(_item(cell, False, f"in the {where} library only, not in the {missing} one"))
    if not fresh_cells & aged_cells:
        items.append(_item("cells", False, "the libraries share no cell"))

    # name timing groups that only one library holds
    for key in sorted(set(fresh_groups) ^ set(aged_groups)):
        if key[0] not in fresh_cells & aged_cells:
            continue
        where, missing = ("fresh", "aged") if key in fresh_groups else ("aged", "fresh")
        items.append(_item(_label(key), False, f"timing group in the {where} library only, "
                                               f"not in the {missing} one"))

    # compare each table of every shared timing group
    for key in sorted(set(fresh_groups) & set(aged_groups)):
        if len(fresh_groups[key]) > 1 or len(aged_groups[key]) > 1:
            items.append(_item(_label(key), False,
                               f"{len(fresh_groups[key])} fresh and {len(aged_groups[key])} aged "
                               f"timing groups share this key, so they can't be paired"))
            continue
        fresh_timing, aged_timing = fresh_groups[key][0], aged_groups[key][0]
        for table_kind in TABLES:
            fresh_table = find(fresh_timing, table_kind)
            aged_table = find(aged_timing, table_kind)
            if fresh_table is None and aged_table is None:
                continue
            if fresh_table is None or aged_table is None:
                where = "fresh" if aged_table is None else "aged"
                items.append(_item(_label(key, table_kind), False, f"table in the {where} library only"))
                continue
            try:
                fresh = read_table(fresh_library, fresh_table)
                aged = read_table(aged_library, aged_table)
            except (ValueError, LibertyError) as error:
                items.append(_item(_label(key, table_kind), False, f"unreadable table: {error}"))
                continue
            items.extend(compare_tables(key, table_kind, fresh, aged, fresh_scales, aged_scales, allowance))

    # fail when no table was compared at all
    if not any(item["passed"] or "margin" in item for item in items):
        items.append(_item("tables", False, "no timing table was compared"))
    return items
