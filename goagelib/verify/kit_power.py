# Fresh power against the kit

import math
import statistics
from bisect import bisect_right
from itertools import product

from goagelib import corners, kit, logic
from goagelib.char import kitdata
from goagelib.liberty import LibertyError, find, get, parse, unquote
from goagelib.verify.mapping import library_paths

# median entry error that the specification allows, in percent
BOUND_PERCENT = 40.0

# Widen the bound by this share, so that a median of exactly 40% written in
# decimal passes despite binary rounding.
_ROUNDING = 1e-9

# rise and fall tables within this share of the larger entry count as opposite
_OPPOSITE = 0.01

# points closer to an axis end than this share of its span lie on it
_SAME_POINT = 1e-9

TABLES = ("rise_power", "fall_power", "power")

_SLEW_AXES = ("input_transition_time", "input_net_transition", "related_pin_transition",
              "constrained_pin_transition")
_LOAD_AXES = ("total_output_net_capacitance",)

# levels of clear_preset_var1 and clear_preset_var2 that fix a state variable
_LEVELS = {"L": 0, "H": 1}


class KitPowerError(ValueError):
    """A library, table or expression that the check can't read."""


def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


def _text(value):
    return " ".join(unquote(str(value)).split()) if value is not None else ""


def _percent(value):
    return "infinite" if math.isinf(value) else f"{value:.2f}%"


# Units

def units(library, source):
    """Nanoseconds, picofarads and picojoules per unit of a library."""
    try:
        time = kitdata._unit_scale(_text(get(library, "time_unit", "")), "time_unit") / 1e-9
        voltage = kitdata._unit_scale(_text(get(library, "voltage_unit", "")), "voltage_unit")
    except kitdata.KitDataError as error:
        raise KitPowerError(f"{source}: {error}") from None
    load = get(library, "capacitive_load_unit", None)
    if not isinstance(load, list) or len(load) != 2 or _text(load[1]).lower() not in kitdata.SCALE:
        raise KitPowerError(f"{source}: capacitive_load_unit {load!r} can't be read")
    try:
        capacitance = float(_text(load[0])) * kitdata.SCALE[_text(load[1]).lower()] / 1e-12
    except ValueError:
        raise KitPowerError(f"{source}: capacitive_load_unit {load!r} can't be read") from None

    # give energy in the capacitance unit times the voltage unit squared
    return {"time": time, "capacitance": capacitance, "energy": capacitance * voltage * voltage}


# Table reading

def _numbers(values, what):
    if isinstance(values, str):
        values = [values]
    numbers = []
    for text in values:
        for field in unquote(str(text)).split(","):
            if not field.strip():
                continue
            try:
                number = float(field)
            except ValueError:
                raise KitPowerError(f"{what} holds '{field.strip()}', which is not a number") from None
            if not math.isfinite(number):
                raise KitPowerError(f"{what} holds '{field.strip()}'")
            numbers.append(number)
    return numbers


def table_indexes(library, table):
    """Template of a table, None for a scalar, and each index that the table or else its template gives.

    The indexes are (number, values) pairs, values as the library writes them.
    """
    name = _text(table.name) if table.name is not None else "scalar"
    template = None
    if name != "scalar":
        template = find(library, "power_lut_template", name) or find(library, "lu_table_template", name)
        if template is None:
            raise KitPowerError(f"template '{name}' is not in the library")
    indexes = []
    for number in (1, 2, 3):
        values = get(table, f"index_{number}", None)
        if values is None and template is not None:
            values = get(template, f"index_{number}", None)
        if values is not None:
            indexes.append((number, values))
    return template, indexes


def read_table(library, table, scales):
    """Slews in ns, loads in pF and rows of energies in pJ of one power table.

    rows[slew][load] holds the values; an axis the table lacks is an empty
    list, and the rows then hold one entry along it.
    """
    template, indexes = table_indexes(library, table)

    # place each index on the slew or load axis
    axes = {}
    for number, values in indexes:
        variable = _text(get(template, f"variable_{number}", "")) if template is not None else ""
        if variable in _SLEW_AXES:
            axis, scale = "slews", scales["time"]
        elif variable in _LOAD_AXES:
            axis, scale = "loads", scales["capacitance"]
        else:
            raise KitPowerError(f"index_{number} has the variable '{variable}', neither a slew nor a load")
        if axis in axes:
            raise KitPowerError(f"the template gives two {axis[:-1]} axes")
        points = [value * scale for value in _numbers(values, f"index_{number}")]
        if not points or any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise KitPowerError(f"index_{number} does not rise strictly")
        axes[axis] = (number, points)

    # split the values into rows by slew
    values = get(table, "values", None)
    if values is None:
        raise KitPowerError("the table has no values")
    flat = [value * scales["energy"] for value in _numbers(values, "values")]
    slews = axes.get("slews", (0, []))[1]
    loads = axes.get("loads", (0, []))[1]
    size = max(len(slews), 1) * max(len(loads), 1)
    if len(flat) != size:
        raise KitPowerError(f"the table holds {len(flat)} values for {size} index points")
    columns = len(loads) or 1
    if "loads" in axes and "slews" in axes and axes["loads"][0] < axes["slews"][0]:
        rows = [[flat[load * len(slews) + slew] for load in range(columns)] for slew in range(len(slews))]
    else:
        rows = [flat[start:start + columns] for start in range(0, len(flat), columns)]
    return {"slews": slews, "loads": loads, "rows": rows}


# Interpolation and fit

def _weights(points, value):
    """Positions and weights of value on an axis, or None outside it."""
    if not points:
        return [(0, 1.0)]
    if value is None:
        return None
    tolerance = _SAME_POINT * max(points[-1] - points[0], abs(points[-1]))
    if value < points[0] - tolerance or value > points[-1] + tolerance:
        return None
    if len(points) == 1:
        return [(0, 1.0)]
    position = min(max(bisect_right(points, value) - 1, 0), len(points) - 2)
    share = (value - points[position]) / (points[position + 1] - points[position])
    share = min(max(share, 0.0), 1.0)
    return [(position, 1.0 - share), (position + 1, share)]


def interpolate(table, slew, load):
    """Bilinear value of a table at a slew and load, or None outside its index.

    A table is constant along an axis it lacks, so that axis is ignored.
    """
    rows = _weights(table["slews"], slew)
    columns = _weights(table["loads"], load)
    if rows is None or columns is None:
        return None
    return sum(row_weight * column_weight * table["rows"][row][column]
               for row, row_weight in rows for column, column_weight in columns)


def fit_slope(table):
    """Common load slope of a table in pJ/pF, with one intercept per slew row.

    A table without two loads is constant in load, so its slope is zero.
    """
    loads = table["loads"]
    if len(loads) < 2:
        return 0.0
    mean_load = sum(loads) / len(loads)
    spread = sum((load - mean_load) ** 2 for load in loads) * len(table["rows"])
    covariance = 0.0
    for row in table["rows"]:
        mean_value = sum(row) / len(row)
        covariance += sum((load - mean_load) * (value - mean_value) for load, value in zip(loads, row))
    return covariance / spread


def convert(value, outputs, slope, load):
    """Project output energy in the kit's accounting, in pJ."""
    return value * outputs + slope * load


def entry_error(converted, kit_value):
    """Error of one entry in percent, infinite where the kit value is zero."""
    return abs(signed_error(converted, kit_value))


def signed_error(converted, kit_value):
    """Project less kit value over the kit value's size in percent, infinite where the kit value is zero."""
    if kit_value == 0:
        return math.inf if converted >= 0 else -math.inf
    return (converted - kit_value) / abs(kit_value) * 100.0


def opposite(first, second):
    """Whether two tables are equal in size and opposite in sign at every entry."""
    if (first["slews"], first["loads"]) != (second["slews"], second["loads"]):
        return False
    for first_row, second_row in zip(first["rows"], second["rows"]):
        for one, other in zip(first_row, second_row):
            larger = max(abs(one), abs(other))
            if larger == 0 or abs(one + other) > _OPPOSITE * larger:
                return False
    return True


# Cell states

def _direction(pin):
    return _text(get(pin, "direction", ""))


def _pins(cell, direction):
    return [_text(name) for pin in cell.groups("pin") if _direction(pin) == direction for name in pin.args]


def _state_names(cell):
    """State variables of a cell's ff, latch and statetable groups."""
    names = []
    for group in cell.groups():
        if group.kind in ("ff", "latch"):
            names.extend(_text(name) for name in group.args)
        elif group.kind == "statetable" and len(group.args) == 2:
            names.extend(_text(group.args[1]).split())
    return names


def outputs_reading_state(cell):
    """Number of output pins whose function reads a state variable."""
    state = set(_state_names(cell))
    count = 0
    for pin in cell.groups("pin"):
        if _direction(pin) != "output":
            continue
        function = get(pin, "function", None) or get(pin, "state_function", None)
        if function is not None and logic.names(_text(function)) & state:
            count += len(pin.args)
    return count


def cell_states(cell):
    """Every state of a cell as a dict of pin and state variable levels.

    Inputs and the first variable of each ff or latch take both levels; the
    second variable is its inverse, except where clear and preset both hold
    and clear_preset_var1 and clear_preset_var2 fix the pair. Outputs follow
    their functions.
    """
    inputs = _pins(cell, "input")
    pairs, free = [], []
    for group in cell.groups():
        if group.kind in ("ff", "latch") and group.args:
            pairs.append(group)
            free.append(_text(group.args[0]))
        elif group.kind == "statetable" and len(group.args) == 2:
            free.extend(_text(group.args[1]).split())
    outputs = []
    for pin in cell.groups("pin"):
        function = get(pin, "function", None) or get(pin, "state_function", None)
        if _direction(pin) == "output" and function is not None:
            outputs.extend((_text(name), _text(function)) for name in pin.args)

    states = []
    names = inputs + free
    for levels in product((0, 1), repeat=len(names)):
        values = dict(zip(names, levels))

        # set the inverse of each state variable
        for group in pairs:
            first = _text(group.args[0])
            second = _text(group.args[1]) if len(group.args) > 1 else None
            if second:
                values[second] = 1 - values[first]
            clear, preset = get(group, "clear", None), get(group, "preset", None)
            if clear is None or preset is None:
                continue
            if not (logic.evaluate(_text(clear), values) and logic.evaluate(_text(preset), values)):
                continue
            for variable, attribute in ((first, "clear_preset_var1"), (second, "clear_preset_var2")):
                level = _text(get(group, attribute, "N"))
                if variable and level in _LEVELS:
                    values[variable] = _LEVELS[level]
                elif variable and level != "N":
                    raise KitPowerError(f"{attribute} '{level}' of cell {_text(cell.name)} can't be read")

        # give each output the level of its function
        for name, function in outputs:
            values[name] = logic.evaluate(function, values)
        states.append(values)
    return states


def when_set(when, states):
    """Positions of the states in which a when holds; every state without one."""
    if not when:
        return frozenset(range(len(states)))
    try:
        return frozenset(position for position, values in enumerate(states) if logic.evaluate(when, values))
    except ValueError as error:
        raise KitPowerError(f"when '{when}' can't be read: {error}") from None


# Power groups

def power_groups(cell):
    """Internal power groups of a cell as dicts of pin, related pin, when and tables."""
    groups = []
    for pin in cell.groups("pin"):
        for group in pin.groups("internal_power"):
            tables = {kind: find(group, kind) for kind in TABLES if find(group, kind) is not None}
            when = get(group, "when", None)
            for name in pin.args:
                groups.append({"pin": _text(name), "direction": _direction(pin),
                               "related": _text(get(group, "related_pin", "")),
                               "when": _text(when) if when is not None else None, "tables": tables})
    return groups


def _label(cell, group, kind):
    text = f"{cell} {group['pin']} " + (f"from {group['related']}" if group["related"] else "hidden")
    if group["when"] is not None:
        text += f" when {group['when']}"
    elif group["direction"] != "output":
        text += " without a when"
    return f"{text} {kind}"


def _repeated(group, kind, kit_groups, library, scales):
    """When of the kit group whose table of this kind a default group repeats, or None."""
    own = read_table(library, group["tables"][kind], scales)
    for other in kit_groups:
        if (other is group or other["when"] is None or other["pin"] != group["pin"]
                or other["related"] != group["related"] or kind not in other["tables"]):
            continue
        try:
            table = read_table(library, other["tables"][kind], scales)
        except (KitPowerError, LibertyError):
            continue
        if (table["slews"], table["loads"]) == (own["slews"], own["loads"]) and all(
                math.isclose(one, two, rel_tol=1e-9, abs_tol=0.0)
                for first, second in zip(table["rows"], own["rows"]) for one, two in zip(first, second)):
            return other["when"]
    return None


# Comparison of one kit table

def compare_table(label, kit_table, project_tables, output, outputs):
    """Item of one kit table against the mean of the project's tables.

    Returns the item, whose errors go into the check's median.
    """
    # Take an axis that the kit table lacks from the project's first table,
    # since the kit table is constant along it, as a scalar zero is.
    first = project_tables[0]
    slews = kit_table["slews"] or first["slews"]
    loads = kit_table["loads"] or first["loads"]
    slope = fit_slope(kit_table) if output else None

    # convert the project's mean at each kit point and compare
    errors, signed, points, outside = [], [], [], 0
    for slew in slews or [None]:
        for load in loads or [None]:
            values = [interpolate(table, slew, load) for table in project_tables]
            if any(value is None for value in values):
                outside += 1
                continue
            mean = sum(values) / len(values)
            converted = convert(mean, outputs, slope, load or 0.0) if output else mean
            kit_value = interpolate(kit_table, slew, load)
            errors.append(entry_error(converted, kit_value))
            signed.append(signed_error(converted, kit_value))
            points.append((slew, load))
    if outside:
        return _item(label, False, f"the project's tables do not reach {outside} of the kit's "
                                   f"{outside + len(errors)} index points, so the table is not compared",
                     kind="unreadable", errors=[])

    # report the median and the worst entry
    worst = max(range(len(errors)), key=lambda position: errors[position])
    slew, load = points[worst]
    where = ", ".join(part for part in (f"slew {slew:g} ns" if slew is not None else "",
                                        f"load {load:g} pF" if load is not None else "") if part)
    median = statistics.median(errors)
    figures = (f"median error {_percent(median)}, worst error {_percent(errors[worst])}"
               + (f" at {where}" if where else "") + f", {len(errors)} entries")
    if output:
        figures = f"load slope {slope:.4f} pJ/pF, " + figures
    return _item(label, True, figures, kind="compared", errors=errors, signed=signed, median=median,
                 worst=errors[worst], worst_point=points[worst], entries=len(errors), slope=slope)


def _cell_items(name, project_cell, project_library, project_scales, kit_cell, kit_library, kit_scales):
    """Items of every kit power table of one cell."""
    items = []
    try:
        states = cell_states(kit_cell)
        outputs = outputs_reading_state(project_cell)
    except ValueError as error:
        return [_item(f"{name} states", False, f"the cell's states can't be built: {error}",
                      kind="unreadable", errors=[])]
    kit_groups = power_groups(kit_cell)
    project_groups = power_groups(project_cell)

    # evaluate each when once
    sets = {}

    def held(when):
        if when not in sets:
            sets[when] = when_set(when, states)
        return sets[when]

    for group in kit_groups:

        # name the kit's equal and opposite rise and fall tables
        flagged = False
        if "rise_power" in group["tables"] and "fall_power" in group["tables"]:
            try:
                flagged = opposite(read_table(kit_library, group["tables"]["rise_power"], kit_scales),
                                   read_table(kit_library, group["tables"]["fall_power"], kit_scales))
            except (KitPowerError, LibertyError):
                flagged = False
        note = ("no physical value can match this table, since the kit's rise and fall tables "
                "are equal and opposite; " if flagged else "")

        for kind, table in group["tables"].items():
            label = _label(name, group, kind)

            # leave out a default group on an input pin
            if group["direction"] != "output" and group["when"] is None:
                try:
                    repeated = _repeated(group, kind, kit_groups, kit_library, kit_scales)
                except (KitPowerError, LibertyError) as error:
                    items.append(_item(label, False, f"kit table can't be read: {error}",
                                       kind="unreadable", errors=[]))
                    continue
                source = (f"it repeats the group when {repeated}" if repeated
                          else "it repeats none of the kit's when groups on this pin")
                items.append(_item(label, True, f"not compared, a kit group without a when on an input pin; "
                                                f"{source}", kind="default", errors=[]))
                continue

            # read the kit table and the states its when covers
            try:
                kit_table = read_table(kit_library, table, kit_scales)
                wanted = held(group["when"])
            except (KitPowerError, LibertyError) as error:
                items.append(_item(label, False, f"{note}kit table can't be read: {error}",
                                   kind="unreadable", errors=[], opposite=flagged))
                continue

            # An output arc exists only where its when lets the related pin switch the
            # output, so a kit output group without a when covers the project's states.
            if group["direction"] == "output" and group["when"] is None:
                try:
                    arcs = [held(other["when"]) for other in project_groups
                            if other["pin"] == group["pin"] and other["related"] == group["related"]
                            and kind in other["tables"]]
                except KitPowerError as error:
                    items.append(_item(label, False, f"{note}project group can't be read: {error}",
                                       kind="unreadable", errors=[], opposite=flagged))
                    continue
                if arcs:
                    wanted = frozenset().union(*arcs)

            # gather the project's groups that share states and hold this table
            candidates, lacking = [], []
            try:
                for other in project_groups:
                    if other["pin"] != group["pin"] or other["related"] != group["related"]:
                        continue
                    covered = held(other["when"]) & wanted
                    if covered and kind in other["tables"]:
                        candidates.append((other, covered))
                    elif covered:
                        lacking.append(other)
            except KitPowerError as error:
                items.append(_item(label, False, f"{note}project group can't be read: {error}",
                                   kind="unreadable", errors=[], opposite=flagged))
                continue
            covered = frozenset().union(*(states_held for _, states_held in candidates))
            if covered != wanted:
                if not candidates and lacking:
                    reason = f"the project has no {kind} table for these states"
                elif not candidates:
                    reason = "the project has no group on this pin and related pin for these states"
                else:
                    reason = (f"the project's groups cover {len(covered)} of the kit's "
                              f"{len(wanted)} states")
                items.append(_item(label, True, f"{note}unmatched, not compared: {reason}",
                                   kind="unmatched", errors=[], opposite=flagged))
                continue

            # read the matched project tables and compare
            try:
                project_tables = [read_table(project_library, other["tables"][kind], project_scales)
                                  for other, _ in candidates]
            except (KitPowerError, LibertyError) as error:
                items.append(_item(label, False, f"{note}project table can't be read: {error}",
                                   kind="unreadable", errors=[], opposite=flagged))
                continue
            output = group["direction"] == "output"
            if output and outputs == 0:
                items.append(_item(label, False, f"{note}no output of the project's cell reads its state, "
                                                 f"so its share can't be scaled",
                                   kind="unreadable", errors=[], opposite=flagged))
                continue
            item = compare_table(label, kit_table, project_tables, output, outputs)
            item.update(cell=name, output=output, table=kind)
            item["figures"] = note + item["figures"]
            item["opposite"] = flagged
            item["matched"] = [other["when"] or "" for other, _ in candidates]
            items.append(item)
    return items


# Check

def _kit_cell(name, corner, kit_library):
    """Kit library and the cell group of one cell."""
    if kit_library is not None:
        library = kit_library
    else:
        library = kit.kit_cell_library(name, corner)
    cell = find(library, "cell", name)
    if cell is None:
        raise KitPowerError(f"cell {name} is not in the kit library")
    return library, cell


def _refusal(corner):
    """Reason why a corner can't be compared with the kit, or None."""
    try:
        specified = corners.get(corner)
    except corners.CornerError as error:
        return str(error)
    if specified["aged"]:
        return f"corner {corner} is aged, and the kit's tables describe fresh cells only"
    if kit.KIT_LIBRARY.get(corner) != corner:
        return f"corner {corner} has no kit library of its own"
    return None


def check(libraries, corner, kit_library=None):
    """Items comparing every kit internal power table with the project's libraries.

    libraries are globs of project libraries at a fresh corner; kit_library
    is a kit-like library that stands in for the kit's file.
    """
    refusal = _refusal(corner)
    if refusal:
        return [_item(f"kit power at {corner}", False, f"refused: {refusal}")]
    if isinstance(libraries, str):
        libraries = [libraries]

    # read the kit stand-in once
    kit_override = None
    if kit_library is not None:
        try:
            kit_override = parse(kit_library)
            kit_scales = units(kit_override, kit_library)
        except (OSError, LibertyError, KitPowerError) as error:
            return [_item(f"kit library {kit_library}", False, f"can't be read: {error}")]

    # read the project's libraries
    items, found = [], {}
    paths, unmatched = library_paths(libraries)
    for pattern in unmatched:
        items.append(_item(f"library {pattern}", False, "no file matches"))
    for path in paths:
        try:
            library = parse(path)
            scales = units(library, path)
        except (OSError, LibertyError, KitPowerError) as error:
            items.append(_item(f"library {path}", False, f"can't be read: {error}"))
            continue
        cells = library.groups("cell")
        if not cells:
            items.append(_item(f"library {path}", False, "holds no cell"))
        for cell in cells:
            found.setdefault(_text(cell.name), []).append((path, library, scales, cell))

    # compare every cell with the kit
    for name, places in sorted(found.items()):
        if len(places) > 1:
            items.append(_item(name, False, f"in {len(places)} libraries "
                                            f"({', '.join(str(place[0]) for place in places)}), "
                                            f"so the check can't tell which to compare"))
            continue
        path, library, scales, cell = places[0]
        try:
            kit_group, kit_cell = _kit_cell(name, corner, kit_override)
            if kit_override is None:
                kit_scales = units(kit_group, str(kit.liberty_path(corner)))
        except (kit.KitError, LibertyError, KitPowerError, OSError) as error:
            items.append(_item(name, False, f"kit cell can't be read: {error}"))
            continue
        items.extend(_cell_items(name, cell, library, scales, kit_cell, kit_group, kit_scales))

    # gate on the median of every compared entry
    errors = [error for item in items for error in item.get("errors", [])]
    tables = sum(item.get("kind") == "compared" for item in items)
    if not errors:
        items.append(_item("kit power median", False, "no kit table entry was compared"))
        return items
    median = statistics.median(errors)
    items.append(_item("kit power median", median <= BOUND_PERCENT * (1 + _ROUNDING),
                       f"median entry error {_percent(median)} over {len(errors)} entries of "
                       f"{tables} table{'' if tables == 1 else 's'} (bound {BOUND_PERCENT:g}%)",
                       median=median, entries=len(errors), tables=tables))
    return items
