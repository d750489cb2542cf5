# Hidden power condition check

import itertools
from pathlib import Path

from goagelib import logic
from goagelib.liberty import LibertyError, get, parse
from goagelib.verify.mapping import library_paths
from goagelib.verify.power_events import (Cell, EventError, Undecided, events, input_groups, plain_text,
                                          power_groups)

# edge name, table that gives its energy, level of the pin before and after
EDGES = (("rise", "rise_power", 0, 1), ("fall", "fall_power", 1, 0))

def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


def _plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# Judging one group

def _state_text(cell, pin, inputs, outputs):
    levels = [f"{name}={inputs[name]}" for name in cell.inputs if name != pin]
    levels += [f"{name}={level}" for name, level in outputs.items()]
    return " ".join(levels)


def _states(cell, pin, when, level):
    """States before an edge that the condition allows, as (inputs, pair, outputs)."""
    others = [name for name in cell.inputs if name != pin]
    reads_outputs = bool(logic.names(when) & set(cell.functions))
    found = []
    for levels in itertools.product((0, 1), repeat=len(others) + 1):
        inputs = {**dict(zip(others, levels)), pin: level}

        # skip early when the condition reads inputs only
        if not reads_outputs and logic.evaluate(when, inputs) == 0:
            continue

        pair = cell.settled(inputs, levels[-1])
        if pair is None:
            continue
        outputs = cell.outputs(inputs, pair)
        if reads_outputs and logic.evaluate(when, {**inputs, **outputs}) == 0:
            continue
        found.append((inputs, pair, outputs))
    return found


def _judge_edge(cell, pin, when, edge, old, new):
    """Number of allowed states and the first output change, or None, for one edge."""
    states = _states(cell, pin, when, old)
    for inputs, pair, outputs in states:
        after_inputs = {**inputs, pin: new}
        after = cell.outputs(after_inputs, cell.toggled(inputs, after_inputs, pair))
        changes = [f"{name} from {outputs[name]} to {after[name]}" for name in outputs if after[name] != outputs[name]]
        if changes:
            return len(states), (f"{edge} with {_state_text(cell, pin, inputs, outputs)} "
                                 f"changes {' and '.join(changes)}")
    return len(states), None


def judge_group(cell, pin, group):
    """Item of one hidden-power group of a pin."""
    when = plain_text(get(group, "when", None))
    name = f"hidden {cell.name}/{pin}" + (f' when "{when}"' if when is not None else "")
    edges = [edge for edge in EDGES if group.groups(edge[1])]

    # judge the condition itself
    if when is None:
        return _item(name, False, "has no when")
    if not edges:
        return _item(name, False, "gives neither rise_power nor fall_power")
    try:
        read = logic.names(when)
    except ValueError as error:
        return _item(name, False, f"can't be parsed: {error}")
    if pin in read:
        return _item(name, False, "names its own pin")
    unknown = sorted(read - set(cell.inputs) - set(cell.functions))
    if unknown:
        return _item(name, False, f"names {', '.join(unknown)}, which the cell lacks")

    # judge each edge that the group gives energy for
    try:
        if not _states(cell, pin, when, 0) and not _states(cell, pin, when, 1):
            return _item(name, False, "no state satisfies it, so it can't be judged")
        passes = []
        breaks = []
        for edge, _table, old, new in edges:
            count, change = _judge_edge(cell, pin, when, edge, old, new)
            if count == 0:
                breaks.append(f"no state before a {edge} satisfies it, so its {edge} can't be judged")
            elif change is not None:
                breaks.append(change)
            else:
                passes.append(f"{edge} changes no output in {_plural(count, 'state')}")
    except ValueError as error:
        return _item(name, False, f"can't be judged: {error}")
    if breaks:
        return _item(name, False, ", and ".join(breaks))
    return _item(name, True, ", ".join(passes))


# Libraries

def hidden_groups(cell):
    """Pin name and group of each internal_power group without related_pin on a non-output pin."""
    found = []
    for pin in cell.groups("pin"):
        if plain_text(get(pin, "direction", None)) == "output":
            continue
        for group in pin.groups("internal_power"):
            if get(group, "related_pin", None) is None:
                found.extend((str(pin_name), group) for pin_name in pin.args)
    return found


def _condition(group):
    return f'when "{group["when"]}"' if group["when"] is not None else "without a when"


def coverage(cell_group):
    """Items of each input pin: every toggle that moves no output is charged to exactly one hidden group.

    The events are those of the kit power comparison, and the group that
    holds must give the table of the edge.
    """
    name = str(cell_group.name)
    try:
        model = Cell(cell_group)
        quiet = [event for event in events(model) if not event.switched]
        groups = power_groups(cell_group)
    except (EventError, ValueError) as error:
        return [_item(f"hidden coverage {name}", False, f"can't be judged: {error}")]

    items = []
    for pin in model.inputs:
        own = [event for event in quiet if event.pin == pin]
        faults = []
        for event in own:
            try:
                holding = input_groups(groups, event)
            except EventError as error:
                faults.append(str(error))
                continue
            if len(holding) != 1:
                whens = ", ".join(_condition(group) for group in holding)
                faults.append(f"{event.label()} is charged to {_plural(len(holding), 'group')}"
                              + (f" ({whens})" if holding else ""))
            elif f"{event.edge}_power" not in holding[0]["tables"]:
                faults.append(f"{event.label()} falls to the group {_condition(holding[0])}, "
                              f"which gives no {event.edge}_power")
        label = f"hidden coverage {name}/{pin}"
        if faults:
            items.append(_item(label, False, "; ".join(dict.fromkeys(faults))))
        else:
            items.append(_item(label, True, f"each of {_plural(len(own), 'toggle')} that move no output "
                                            f"is charged to exactly one group"))
    return items


def check_library(path):
    """Items of every hidden-power group of one library."""
    try:
        library = parse(path)
    except (OSError, LibertyError) as error:
        return [_item(f"hidden {path}", False, f"can't be read: {error}")]
    cells = library.groups("cell")
    if not cells:
        return [_item(f"hidden {path}", False, "holds no cell")]

    items = []
    for group in cells:
        groups = hidden_groups(group)
        items.extend(coverage(group))
        if not groups:
            continue

        # fail the whole cell when its behaviour can't be read
        try:
            cell = Cell(group)
        except Undecided as error:
            items.append(_item(f"hidden {group.name}", False,
                               f"{error}, so its {_plural(len(groups), 'hidden-power group')} can't be judged"))
            continue
        items.extend(judge_group(cell, pin, power) for pin, power in groups)

    if not items:
        items.append(_item(f"hidden {path}", False, "holds no hidden-power group"))
    return items


def check(patterns):
    """Items of the hidden-power condition check on every library that the patterns name."""
    if isinstance(patterns, (str, Path)):
        patterns = [patterns]
    paths, unmatched = library_paths(patterns)
    items = [_item(f"hidden {pattern}", False, "no library file matches") for pattern in unmatched]
    for path in paths:
        items.extend(check_library(path))
    if not items:
        items.append(_item("hidden", False, "no library was given"))
    return items
