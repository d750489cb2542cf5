# Power events of a cell

import itertools
from dataclasses import dataclass

from goagelib import logic
from goagelib.liberty import get, unquote
from goagelib.verify.power_tables import words

TABLES = ("rise_power", "fall_power")

# levels that clear_preset_var1 and clear_preset_var2 may give
_LEVELS = {"L": 0, "H": 1}


class EventError(ValueError):
    """A cell, group or condition that the event reading can't judge."""


class Undecided(ValueError):
    """A cell or state that the check can't judge."""


def plain_text(value):
    """Plain text of an attribute value, with a complex one joined by commas."""
    if value is None:
        return None
    if isinstance(value, list):
        return ", ".join(unquote(part).strip() for part in value)
    return unquote(value).strip()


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
            direction = plain_text(get(pin, "direction", None))
            for pin_name in map(str, pin.args):
                if direction == "input":
                    self.inputs.append(pin_name)
                elif direction == "output":
                    function = plain_text(get(pin, "function", None))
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
            expression = plain_text(get(self.storage, attribute, None))
            if expression is None and attribute in required:
                raise Undecided(f"{self.kind} group has no {attribute}")
            if expression is not None:
                self.expressions[attribute] = expression
        self.clear_preset = [plain_text(get(self.storage, f"clear_preset_var{number}", None))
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


@dataclass(frozen=True)
class Event:
    """One input edge from one stable state of a cell.

    before holds every input and output level before the edge, and switched
    the outputs that the edge moves with their direction, in pin order.
    """

    pin: str
    edge: str
    before: tuple
    switched: tuple

    @property
    def levels(self):
        return dict(self.before)

    def label(self):
        state = " ".join(f"{name}={level}" for name, level in self.before if name != self.pin)
        moved = ", ".join(f"{output} {direction}" for output, direction in self.switched)
        return f"{self.pin} {self.edge} with {state}" + (f" ({moved})" if moved else " (no output moves)")


@dataclass(frozen=True)
class Charge:
    """One table that a Liberty reader charges for an event."""

    group: dict
    table: str
    output: str = ""


# Events

def behaviour(cell_group):
    """Logic model of a cell group, raising EventError where it can't be read."""
    try:
        return Cell(cell_group)
    except Undecided as error:
        raise EventError(f"cell {cell_group.name}: {error}") from None


def stable_states(cell):
    """Every input vector with each stored pair that the cell can hold there."""
    states = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, levels))
        pairs = []
        for stored in (0, 1):
            pair = cell.settled(inputs, stored)
            if pair is not None and pair not in pairs:
                pairs.append(pair)
        states.extend((inputs, pair) for pair in pairs)
    return states


def events(cell):
    """Every event of a cell: each input edge from each stable state, in a fixed order."""
    found = []
    for inputs, pair in stable_states(cell):
        outputs = cell.outputs(inputs, pair)
        for pin in cell.inputs:
            after_inputs = {**inputs, pin: 1 - inputs[pin]}
            after = cell.outputs(after_inputs, cell.toggled(inputs, after_inputs, pair))
            switched = tuple((name, "rise" if after[name] else "fall")
                             for name in cell.functions if after[name] != outputs[name])
            found.append(Event(pin=pin, edge="rise" if inputs[pin] == 0 else "fall",
                               before=tuple({**inputs, **outputs}.items()), switched=switched))
    return found


# Power groups

def power_groups(cell_group, kinds=TABLES):
    """Internal power groups of a cell as dicts of pin, direction, related pin, when and tables of the kinds."""
    groups = []
    for pin in cell_group.groups("pin"):
        direction = words(get(pin, "direction", ""))
        for group in pin.groups("internal_power"):
            tables = {kind: group.groups(kind)[0] for kind in kinds if group.groups(kind)}
            when = get(group, "when", None)
            for name in pin.args:
                groups.append({"pin": words(name), "direction": direction,
                               "related": words(get(group, "related_pin", "")),
                               "when": words(when) if when is not None else None, "tables": tables})
    return groups


def holds(group, levels):
    """Whether a group's when holds at the levels; a group without one always does."""
    if group["when"] is None:
        return True
    try:
        unknown = sorted(logic.names(group["when"]) - set(levels))
    except ValueError as error:
        raise EventError(f"when '{group['when']}' of pin {group['pin']} can't be read: {error}") from None
    if unknown:
        raise EventError(f"when '{group['when']}' of pin {group['pin']} names {', '.join(unknown)}, "
                         f"which the cell lacks")
    return bool(logic.evaluate(group["when"], levels))


def input_groups(groups, event, default_always=False):
    """Groups of the toggling pin that a reader charges.

    Every group whose when holds is charged. A group without a when is the
    default, charged only where no other group of the pin holds, or on
    every edge when default_always is set, as OpenSTA reads it.
    """
    levels = event.levels
    own = [group for group in groups if group["pin"] == event.pin and group["direction"] != "output"]
    related = [group for group in own if group["related"]]
    if related:
        raise EventError(f"input pin {event.pin} holds a power group related to {related[0]['related']}, "
                         f"which the event reading can't charge")
    conditional = [group for group in own if group["when"] is not None and holds(group, levels)]
    defaults = [group for group in own if group["when"] is None]
    return conditional + (defaults if default_always or not conditional else [])


def output_groups(groups, event):
    """Group charged on each switched output, or None where the output has no group from the pin."""
    levels = event.levels
    found = {}
    for output, _direction in event.switched:
        candidates = [group for group in groups
                      if group["pin"] == output and group["related"] == event.pin]
        holding = [group for group in candidates if holds(group, levels)]
        if len(holding) > 1:
            raise EventError(f"{len(holding)} power groups of {output} from {event.pin} hold before "
                             f"{event.label()}, so a reader can't tell which to charge")
        found[output] = holding[0] if holding else None
    return found


def charges(groups, event, default_always=False):
    """Tables that a Liberty reader charges for an event.

    Returns the charges and the switched outputs on which no table of the
    toggling pin is charged. An input group lacking the table of its edge
    is charged nothing.
    """
    found, uncovered = [], []
    covering = output_groups(groups, event)
    for output, direction in event.switched:
        group = covering[output]
        if group is None or f"{direction}_power" not in group["tables"]:
            uncovered.append(output)
        else:
            found.append(Charge(group=group, table=f"{direction}_power", output=output))
    for group in input_groups(groups, event, default_always):
        if f"{event.edge}_power" in group["tables"]:
            found.append(Charge(group=group, table=f"{event.edge}_power"))
    return found, uncovered
