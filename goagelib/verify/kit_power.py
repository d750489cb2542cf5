# Fresh power against the kit

import math
import statistics
from itertools import product

from goagelib import corners, kit, logic
from goagelib.liberty import LibertyError, find, get, parse
from goagelib.verify import kit_events, power_events, sta_reading
from goagelib.verify.mapping import library_paths
from goagelib.verify.power_tables import KitPowerError, fit_slope, interpolate, read_table, units, words

# median entry error that the specification allows, in percent
BOUND_PERCENT = 40.0

# Widen the bound by this share, so that a median of exactly 40% written in
# decimal passes despite binary rounding.
_ROUNDING = 1e-9

# rise and fall tables within this share of the larger entry count as opposite
_OPPOSITE = 0.01

TABLES = ("rise_power", "fall_power", "power")

# levels of clear_preset_var1 and clear_preset_var2 that fix a state variable
_LEVELS = {"L": 0, "H": 1}


def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


def _count(number, word):
    plural = word[:-1] + "ies" if word.endswith("y") else word + "s"
    return f"{number} {word if number == 1 else plural}"


def _percent(value):
    return "infinite" if math.isinf(value) else f"{value:.2f}%"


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
    return words(get(pin, "direction", ""))


def _pins(cell, direction):
    return [words(name) for pin in cell.groups("pin") if _direction(pin) == direction for name in pin.args]


def _state_names(cell):
    """State variables of a cell's ff, latch and statetable groups."""
    names = []
    for group in cell.groups():
        if group.kind in ("ff", "latch"):
            names.extend(words(name) for name in group.args)
        elif group.kind == "statetable" and len(group.args) == 2:
            names.extend(words(group.args[1]).split())
    return names


def outputs_reading_state(cell):
    """Number of output pins whose function reads a state variable."""
    state = set(_state_names(cell))
    count = 0
    for pin in cell.groups("pin"):
        if _direction(pin) != "output":
            continue
        function = get(pin, "function", None) or get(pin, "state_function", None)
        if function is not None and logic.names(words(function)) & state:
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
            free.append(words(group.args[0]))
        elif group.kind == "statetable" and len(group.args) == 2:
            free.extend(words(group.args[1]).split())
    outputs = []
    for pin in cell.groups("pin"):
        function = get(pin, "function", None) or get(pin, "state_function", None)
        if _direction(pin) == "output" and function is not None:
            outputs.extend((words(name), words(function)) for name in pin.args)

    states = []
    names = inputs + free
    for levels in product((0, 1), repeat=len(names)):
        values = dict(zip(names, levels))

        # set the inverse of each state variable
        for group in pairs:
            first = words(group.args[0])
            second = words(group.args[1]) if len(group.args) > 1 else None
            if second:
                values[second] = 1 - values[first]
            clear, preset = get(group, "clear", None), get(group, "preset", None)
            if clear is None or preset is None:
                continue
            if not (logic.evaluate(words(clear), values) and logic.evaluate(words(preset), values)):
                continue
            for variable, attribute in ((first, "clear_preset_var1"), (second, "clear_preset_var2")):
                level = words(get(group, attribute, "N"))
                if variable and level in _LEVELS:
                    values[variable] = _LEVELS[level]
                elif variable and level != "N":
                    raise KitPowerError(f"{attribute} '{level}' of cell {words(cell.name)} can't be read")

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
    kit_groups = power_events.power_groups(kit_cell, TABLES)
    project_groups = power_events.power_groups(project_cell, TABLES)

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


def _convention(name, corner, kit_group, kit_cell, kit_scales, vdd, override, conventions):
    """Convention of one cell and the item that states it with its evidence.

    A convention given by the caller is taken as given. A committed one is
    derived again from the kit's tables, and the item fails where the two
    readings differ.
    """
    if conventions is not None:
        if name not in conventions:
            return None, _item(f"kit convention {name}", False, "no convention was given for the cell")
        given = conventions[name]
        return given, _item(f"kit convention {name}", True, f"given by the caller: {given.text()}")

    committed = kit_events.committed(name)
    sibling_library = sibling_group = None
    if committed.sibling:
        sibling_library = override if override is not None else kit.kit_cell_library(committed.sibling, corner)
        sibling_group = kit_events.library_cell(sibling_library, committed.sibling)
    derived, _ratios = kit_events.derive(kit_group, kit_cell, kit_scales, vdd, sibling_group, sibling_library)

    # give the evidence of each reading
    low, high = derived.slopes
    evidence = [f"kit slopes {low:.4f} to {high:.4f} pJ/pF against {committed.load_share * vdd * vdd:.4f} "
                f"for {kit_events.share_text(committed.load_share)} of VDD^2"]
    if derived.sibling:
        low, high = derived.sibling_ratios
        evidence.append(f"each output over {derived.sibling}'s one at the first index point {low:.3f} to {high:.3f}")
    agree = (derived.load_share, derived.whole_event) == (committed.load_share, committed.whole_event)
    figures = (f"committed: {committed.text()}; " + ("the kit's tables give the same" if agree
                                                       else f"the kit's tables give: {derived.text()}")
               + f" ({', '.join(evidence)})")
    return committed, _item(f"kit convention {name}", agree, figures, derived=derived, committed=committed)


def _events_item(result):
    """Item of one cell's event entries under the gate's reading."""
    counts = (f"{_count(len(result.errors), 'entry')} of {_count(result.compared, 'event')} ({result.events} in all), "
              f"{result.both_zero} entries where both are 0 left out, {result.kit_zero} where only the kit's "
              f"is 0 counted as infinite")
    median = f"median error {_percent(result.median)} over " if result.errors else "no entry compared, "
    figures = median + counts
    if result.left_out:
        figures += f"; {_count(len(result.left_out), 'event')} left out: " + "; ".join(result.left_out)
    return _item(f"kit power events {result.cell}", True, figures, result=result)


def _pooled(results):
    errors = [error for result in results for error in result.errors]
    return (statistics.median(errors) if errors else None), len(errors)


def check(libraries, corner, kit_library=None, conventions=None, reading=None):
    """Items comparing the project's fresh power with the kit's, event by event.

    libraries are globs of project libraries at a fresh corner; kit_library
    is a kit-like library that stands in for the kit's file. conventions
    maps each cell to its kit convention, taken as given; without it each
    cell's committed convention is read and derived again from the kit.
    reading is OpenSTA's reading as sta_reading.reading gives it; without
    it sta is run on the kit's library of the corner.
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

    # take OpenSTA's reading of a group without a when from a run
    items = []
    if reading is None:
        try:
            reading = sta_reading.reading(kit.liberty_path(corner))
        except (sta_reading.StaReadingError, kit.KitError, OSError) as error:
            items.append(_item("OpenSTA's reading", False, f"can't be taken: {error}"))
    if reading is not None:
        items.append(_item("OpenSTA's reading", True, reading["text"]))

    # read the project's libraries
    found = {}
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
            found.setdefault(words(cell.name), []).append((path, library, scales, cell))

    # compare every cell with the kit
    table_items, results = [], {kit_events.GATE: [], kit_events.TWICE: [], kit_events.OPENSTA: []}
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
        table_items.extend(_cell_items(name, cell, library, scales, kit_cell, kit_group, kit_scales))

        # sum each event under the gate's reading and beside it
        try:
            vdd = kit_events.supply(kit_group, "the kit library")
            convention, item = _convention(name, corner, kit_group, kit_cell, kit_scales, vdd, kit_override,
                                           conventions)
            own = kit_events.project_slopes(library, cell, scales)
            if own is not None:
                item["figures"] += f"; goagelib's own slopes {own[0]:.4f} to {own[1]:.4f} pJ/pF"
            item["own_slopes"] = own
            items.append(item)
            if convention is None:
                continue
            compare = (name, kit_group, kit_cell, kit_scales, library, cell, scales, convention, vdd)
            gate = kit_events.compare_cell(*compare, reading=kit_events.GATE)
            results[kit_events.GATE].append(gate)
            results[kit_events.TWICE].append(kit_events.compare_cell(*compare, reading=kit_events.TWICE))
            if reading is not None:
                results[kit_events.OPENSTA].append(kit_events.compare_cell(
                    *compare, reading=kit_events.OPENSTA, default_always=reading["every_toggle"]))
        except (KitPowerError, LibertyError, kit.KitError, OSError) as error:
            items.append(_item(f"kit power events {name}", False, f"can't be compared: {error}"))
            continue
        items.append(_events_item(gate))

    # gate on the median of every event entry
    median, entries = _pooled(results[kit_events.GATE])
    if median is None:
        items.append(_item("kit power median", False, "no event entry was compared"))
    else:
        events = sum(result.compared for result in results[kit_events.GATE])
        items.append(_item("kit power median", median <= BOUND_PERCENT * (1 + _ROUNDING),
                           f"median event entry error {_percent(median)} over {_count(entries, 'entry')} of "
                           f"{_count(events, 'event')} of {_count(len(results[kit_events.GATE]), 'cell')} "
                           f"(bound {BOUND_PERCENT:g}%)",
                           median=median, entries=entries, events=events, results=results[kit_events.GATE]))
        largest = kit_events.largest(results[kit_events.GATE])
        items.append(_item("kit power largest differences", True,
                           "; ".join(f"{number}. {kit_events.difference_text(entry)}"
                                     for number, entry in enumerate(largest, 1)), largest=largest))

    # print the other readings beside the gate
    items.extend(table_items)
    table_errors = [error for item in table_items for error in item.get("errors", [])]
    tables = sum(item.get("kind") == "compared" for item in table_items)
    if table_errors:
        table_median = statistics.median(table_errors)
        items.append(_item("kit power median table by table", True,
                           f"median entry error {_percent(table_median)} over {len(table_errors)} entries of "
                           f"{tables} table{'' if tables == 1 else 's'}, not gated",
                           median=table_median, entries=len(table_errors), tables=tables))
    for key, label in ((kit_events.TWICE, "with a two-output event counted on each output"),
                       (kit_events.OPENSTA, "under OpenSTA's reading")):
        other, count = _pooled(results[key])
        if other is not None:
            items.append(_item(f"kit power median {label}", True,
                               f"median event entry error {_percent(other)} over {count} entries, not gated",
                               median=other, entries=count, results=results[key]))
    return items
