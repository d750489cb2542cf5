# Hidden power condition check

import itertools
from pathlib import Path

from goagelib import logic
from goagelib.liberty import LibertyError, get, parse, unquote
from goagelib.verify.mapping import library_paths

# edge name, table that gives its energy, level of the pin before and after
EDGES = (("rise", "rise_power", 0, 1), ("fall", "fall_power", 1, 0))

# levels that clear_preset_var1 and clear_preset_var2 may give
_LEVELS = {"L": 0, "H": 1}


class Undecided(ValueError):
    """A cell or state that the check can't judge."""


def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


def _text(value):
    """Plain text of an attribute value, with a complex one joined by commas."""
    if value is None:
        return None
    if isinstance(value, list):
        return ", ".join(unquote(part).strip() for part in value)
    return unquote(value).strip()


def _plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


# Cell behaviour

class Cell:
    """Pins and storage of one cell, as its ff or latch group gives them.

    Raises Undecided when the cell has no ff or latch group, or when a pin or
    an expression can't be read.
    """

    def __init__(self, group):
        self.name = str(group.name)
        self.inputs = []
        self.functions = {}

        # sort the pins by direction
        for pin in group.groups("pin"):
            direction = _text(get(pin, "direction", None))
            for pin_name in map(str, pin.args):
                if direction == "input":
                    self.inputs.append(pin_name)
                elif direction == "output":
                    function = _text(get(pin, "function", None))
                    if not function:
                        raise Undecided(f"output {pin_name} has no function")
                    self.functions[pin_name] = function
                elif direction is None:
                    raise Undecided(f"pin {pin_name} has no direction")
                else:
                    raise Undecided(f"pin {pin_name} has direction {direction}, "
                                    f"which the check can't judge")

        # take the one ff or latch group
        storage = group.groups("ff") + group.groups("latch")
        if not storage:
            if group.groups("statetable"):
                raise Undecided("can't judge a statetable yet")
            raise Undecided("has neither an ff nor a latch group")
        if len(storage) > 1:
            raise Undecided(f"holds {len(storage)} ff and latch groups, and the check judges one")
        self.storage = storage[0]
        self.kind = self.storage.kind
        if len(self.storage.args) != 2:
            raise Undecided(f"{self.kind} group names {len(self.storage.args)} variables, not 2")
        self.state, self.inverse = map(str, self.storage.args)

        # read the storage expressions
        if self.kind == "ff":
            required, refused = ("clocked_on", "next_state"), ("clocked_on_also", "next_state_also")
        else:
            required, refused = ("enable", "data_in"), ("enable_also", "data_in_also")
        for attribute in refused:
            if get(self.storage, attribute, None) is not None:
                raise Undecided(f"{self.kind} group has {attribute}, which the check can't judge")
        self.expressions = {}
        for attribute in (*required, "clear", "preset"):
            expression = _text(get(self.storage, attribute, None))
            if expression is None and attribute in required:
                raise Undecided(f"{self.kind} group has no {attribute}")
            if expression is not None:
                self.expressions[attribute] = expression
        self.clear_preset = [_text(get(self.storage, f"clear_preset_var{number}", None))
                             for number in (1, 2)]

        # check every name that the expressions read
        known = set(self.inputs) | {self.state, self.inverse}
        readers = [(f"{self.kind} {attribute}", expression)
                   for attribute, expression in self.expressions.items()]
        readers += [(f"function of {pin_name}", function) for pin_name, function in self.functions.items()]
        for reader, expression in readers:
            try:
                unknown = sorted(logic.names(expression) - known)
            except ValueError as error:
                raise Undecided(f"{reader} can't be read: {error}") from None
            if unknown:
                raise Undecided(f"{reader} '{expression}' reads {', '.join(unknown)}, "
                                f"which is neither an input nor {self.state} or {self.inverse}")

    def _holds(self, attribute, values):
        expression = self.expressions.get(attribute)
        return expression is not None and logic.evaluate(expression, values) == 1

    def forced(self, values):
        """Stored pair that clear or preset forces at these values, or None."""
        clear = self._holds("clear", values)
        preset = self._holds("preset", values)
        if clear and preset:

            # Refuse a missing or unusual clear_preset_var, since N, T and X
            # give no level that a settled state could hold.
            levels = []
            for number, level in enumerate(self.clear_preset, 1):
                if level not in _LEVELS:
                    given = f"is {level}" if level is not None else "is missing"
                    raise Undecided(f"clear and preset are both active and clear_preset_var{number} {given}")
                levels.append(_LEVELS[level])
            return tuple(levels)
        if clear:
            return (0, 1)
        if preset:
            return (1, 0)
        return None

    def settled(self, inputs, stored):
        """Stored pair of a state that the cell can hold with these inputs, or None."""
        values = {**inputs, self.state: stored, self.inverse: 1 - stored}
        forced = self.forced(values)
        if forced is not None:
            return forced if forced[0] == stored else None
        if self.kind == "latch" and self._holds("enable", values):
            return (stored, 1 - stored) if logic.evaluate(self.expressions["data_in"], values) == stored else None
        return (stored, 1 - stored)

    def toggled(self, before, after, pair):
        """Stored pair after the inputs move from before to after."""
        old = {**before, self.state: pair[0], self.inverse: pair[1]}
        new = {**after, self.state: pair[0], self.inverse: pair[1]}
        forced = self.forced(new)
        if forced is not None:
            return forced
        if self.kind == "ff":
            clocked_on = self.expressions["clocked_on"]
            if logic.evaluate(clocked_on, old) == 0 and logic.evaluate(clocked_on, new) == 1:
                stored = logic.evaluate(self.expressions["next_state"], old)
                return (stored, 1 - stored)
            return pair
        if self._holds("enable", new):
            stored = logic.evaluate(self.expressions["data_in"], new)
            return (stored, 1 - stored)
        return pair

    def outputs(self, inputs, pair):
        """Level of every output pin."""
        values = {**inputs, self.state: pair[0], self.inverse: pair[1]}
        return {pin_name: logic.evaluate(function, values) for pin_name, function in self.functions.items()}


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
    when = _text(get(group, "when", None))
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
        if _text(get(pin, "direction", None)) == "output":
            continue
        for group in pin.groups("internal_power"):
            if get(group, "related_pin", None) is None:
                found.extend((str(pin_name), group) for pin_name in pin.args)
    return found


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
