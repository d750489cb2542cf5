# Switched start histories

from dataclasses import dataclass

from goagelib import logic

# Histories in the order that the user guide gives them. A T history moves
# every input that must change into its start level, with ramps that end T
# before the first ramp of the measured event. In the held history the
# inputs that the write leaves free sit at their start levels from t = 0.
# In the reopened history a latch closes on the other value and opens
# again in the start state, 2 ns before the event.
HISTORIES = ("0.5ns", "2ns", "10ns", "held", "reopened")
HISTORY_TIMES = {"0.5ns": 0.5e-9, "2ns": 2e-9, "10ns": 10e-9, "held": 10e-9, "reopened": 2e-9}

# Kinds of bench that choose their history apart
KINDS = ("clock_to_output", "data_to_output", "asynchronous", "setup", "hold", "recovery", "removal",
         "pulse_width", "hidden_power", "pin_capacitance")

# kinds that a history serves, where it serves only some
SERVED = {"reopened": ("setup", "hold", "recovery", "removal", "pulse_width")}

# prologue timing in seconds: the first write step, the gap between steps,
# and the start of an event that nothing precedes
FIRST_STEP = 0.1e-9
STAGE = 0.5e-9
LEAD = 50e-12

# Wait after a step that switches an output, per farad of load. A run
# whose outputs sit more than 1% of the supply off a rail when the measured
# edge starts fails, so a wait too short shows.
HOLD_PER_FARAD = 8e-9 / 1e-12


class HistoryError(RuntimeError):
    """A start state that no write of the description reaches under a history."""


def kind_of(timing_type):
    """Bench kind of an arc or constraint by its Liberty timing type."""
    if timing_type in ("rising_edge", "falling_edge"):
        return "clock_to_output"
    if timing_type == "combinational":
        return "data_to_output"
    if timing_type in ("clear", "preset"):
        return "asynchronous"
    if timing_type == "min_pulse_width":
        return "pulse_width"
    for kind in ("setup", "hold", "recovery", "removal"):
        if timing_type.startswith(kind + "_"):
            return kind
    raise HistoryError(f"timing type {timing_type} has no bench kind")


class Storage:
    """Logic of a cell's one ff or latch group, step by step.

    A cell without either group has no stored state, and its outputs
    follow the inputs alone.
    """

    def __init__(self, description):
        self.inputs = [name for name, pin in description["pins"].items() if pin["direction"] == "input"]
        self.functions = {name: pin["function"] for name, pin in description["pins"].items()
                          if pin["direction"] == "output"}
        self.kind = "ff" if "ff" in description else "latch" if "latch" in description else None
        self.group = description.get(self.kind, {}) if self.kind else {}
        if self.kind == "ff":
            self.clock, self.data = self.group["clocked_on"], self.group["next_state"]
        elif self.kind == "latch":
            self.clock, self.data = self.group["enable"], self.group["data_in"]

    def _holds(self, name, vector, stored):
        expression = self.group.get(name)
        return expression is not None and logic.evaluate(expression, _values(vector, stored)) == 1

    def forced(self, vector):
        """Stored value that the inputs alone force, or None where the loop is free."""
        if self.kind is None:
            return 0
        if self._holds("clear", vector, 0):
            return 0
        if self._holds("preset", vector, 0):
            return 1
        if self.kind == "latch" and self._holds("enable", vector, 0):
            return logic.evaluate(self.data, _values(vector, 0))
        return None

    def race(self, before, after):
        """True where one step moves the capturing edge and a pin that it captures.

        A flip-flop captures as clocked_on rises and a latch as its enable
        falls. The step races when the data, clear or preset also move.
        """
        if self.kind is None:
            return False
        captured = logic.names(self.data)
        for name in ("clear", "preset"):
            if name in self.group:
                captured |= logic.names(self.group[name])
        clock_before = logic.evaluate(self.clock, _values(before, 0))
        clock_after = logic.evaluate(self.clock, _values(after, 0))
        capturing = (clock_before, clock_after) == ((0, 1) if self.kind == "ff" else (1, 0))
        return capturing and any(before[pin] != after[pin] for pin in captured if pin in before)

    def step(self, before, after, stored):
        """Stored value after the inputs move from one vector to the next."""
        if self.kind is None:
            return stored
        forced = self.forced(after)
        if forced is not None:
            return forced
        clock_before = logic.evaluate(self.clock, _values(before, stored))
        clock_after = logic.evaluate(self.clock, _values(after, stored))
        if self.kind == "ff" and (clock_before, clock_after) == (0, 1):
            return logic.evaluate(self.data, _values(before, stored))
        if self.kind == "latch" and (clock_before, clock_after) == (1, 0):
            return logic.evaluate(self.data, _values(before, stored))
        return stored

    def outputs(self, vector, stored):
        """Level of every output."""
        return {name: logic.evaluate(function, _values(vector, stored)) for name, function in self.functions.items()}


def _values(vector, stored):
    return dict(vector, IQ=stored, IQN=1 - stored)


@dataclass(frozen=True)
class Plan:
    """Input vectors that write a start state, and the history that places them.

    `vectors` holds the levels at t = 0, after each write step, and in the
    start state, each a tuple of (pin, level). `switching` marks the steps
    that switch an output, whose next step waits for the load to settle.
    """

    history: str
    write: str
    vectors: tuple
    switching: tuple

    def moved(self):
        """Pins that the start step moves."""
        if len(self.vectors) < 2:
            return []
        before, after = dict(self.vectors[-2]), dict(self.vectors[-1])
        return sorted(pin for pin in after if before[pin] != after[pin])


def serves(name, kind):
    """True where a history may start a bench of this kind."""
    return kind in SERVED.get(name, KINDS)


def _writes(description, history_name):
    """Writes of the description that serve a history, each with its steps and the levels it needs of other pins.

    A write that names a history serves that history alone, and the others
    take the writes that name none.
    """
    writes = []
    for entry in description.get("write", []):
        named = entry.get("history")
        if named is not None and named not in SERVED:
            raise HistoryError(f"write {entry['name']} names history {named!r}, which takes no writes of its own")
        if named != (history_name if history_name in SERVED else None):
            continue
        steps = [dict(step) for step in entry["steps"]]
        if not steps:
            raise HistoryError(f"write {entry['name']} has no steps")
        named = set().union(*steps)
        if set(steps[0]) != named:
            raise HistoryError(f"write {entry['name']} moves {', '.join(sorted(named - set(steps[0])))} "
                               f"without setting it in its first step")
        writes.append((entry["name"], steps, dict(entry.get("data", {}))))
    return writes


def plan(description, state, history):
    """Plan of the first write that reaches a start state under a history.

    `state` maps every input and IQ to 0 or 1. A T history needs a write
    after which the start step moves some input. The held history also
    takes the state itself at t = 0 where the inputs force it, and needs a
    write whose other pins can sit at their start levels throughout. The
    start step must switch no output, since the event may follow it within
    0.5 ns. The reopened history takes only the writes that name it, and
    each must end in the start state with a step that opens a latch holding
    the value opposite to the one that it then passes. Raises HistoryError
    where no write serves.
    """
    if history not in HISTORIES:
        raise HistoryError(f"unknown history {history!r}, not one of {', '.join(HISTORIES)}")
    storage = Storage(description)
    unknown = set(state) - set(storage.inputs) - {"IQ"}
    if unknown:
        raise HistoryError(f"state names {', '.join(sorted(unknown))}, which are not inputs")
    missing = [pin for pin in [*storage.inputs, "IQ"] if pin not in state]
    if missing:
        raise HistoryError(f"state leaves {', '.join(missing)} unset")
    start = {pin: int(state[pin]) for pin in storage.inputs}
    stored = int(state["IQ"])

    candidates = _writes(description, history)
    if not candidates and history in SERVED:
        raise HistoryError(f"no write of cells/{description.get('cell', '?')}.toml serves history {history}")
    if history == "held":
        candidates = [("none", [], {})] + candidates
    reasons = []
    for name, steps, data in candidates:
        vectors, reason = _vectors(storage, start, stored, steps, data, history)
        if reason is None:
            switching, reason = _simulate(storage, vectors, stored, history)
        if reason is None:
            return Plan(history=history, write=name, vectors=tuple(tuple(sorted(v.items())) for v in vectors),
                        switching=switching)
        reasons.append(f"{name}: {reason}")
    shown = " ".join(f"{pin}={level}" for pin, level in sorted(state.items()))
    raise HistoryError(f"no write reaches {shown} under history {history} ({'; '.join(reasons)})")


def _vectors(storage, start, stored, steps, data, history):
    """Input vectors of one write, or the reason it does not serve."""
    written = set().union(*steps) if steps else set()
    first = {}
    for pin in storage.inputs:
        if pin in written:
            first[pin] = int(steps[0][pin])
        elif pin in data:
            level = logic.evaluate(data[pin], {"IQ": stored, "IQN": 1 - stored})
            if history == "held" and level != start[pin]:
                return None, f"it needs {pin}={level}, which the start state does not hold"
            first[pin] = level
        else:
            first[pin] = start[pin]
    vectors = [first]
    for step in steps[1:]:
        vectors.append(dict(vectors[-1], **{pin: int(level) for pin, level in step.items()}))
    vectors.append(dict(start))
    if not steps:
        vectors = [dict(start)]
    return vectors, None


def _simulate(storage, vectors, stored, history):
    """Steps that switch an output, or the reason the vectors do not write the state."""
    value = storage.forced(vectors[0])
    if value is None:
        return None, "its first step leaves the storage free"
    switching = []
    for number, (before, after) in enumerate(zip(vectors[:-1], vectors[1:]), start=1):
        if storage.race(before, after):
            return None, f"step {number} moves the capturing edge and a pin that it captures together"
        new = storage.step(before, after, value)
        switching.append(storage.outputs(before, value) != storage.outputs(after, new))
        value = new
    if value != stored:
        return None, f"it stores {value}, not {stored}"
    if len(vectors) > 1 and switching[-1]:
        return None, "its start step switches an output"
    if history == "reopened":
        reason = _reopens(storage, vectors)
        if reason is not None:
            return None, reason
    elif history != "held" and (len(vectors) < 2 or vectors[-2] == vectors[-1]):
        return None, "no input moves into the start state after it"
    return tuple(switching), None


def _reopens(storage, vectors):
    """Reason that a write does not reopen a latch on the other value, or None where it does.

    `vectors` ends with the start state, after the write's last step.
    """
    if storage.kind != "latch":
        return "only a latch can be reopened"
    if len(vectors) < 3 or vectors[-2] != vectors[-1]:
        return "it does not end in the start state"
    before, after = vectors[-3], vectors[-2]
    opens = (logic.evaluate(storage.clock, _values(before, 0)), logic.evaluate(storage.clock, _values(after, 0)))
    if opens != (0, 1):
        return "its last step does not open the latch"

    # replay the steps before the opening to find the value the closed latch holds
    held = storage.forced(vectors[0])
    for first, second in zip(vectors[:-3], vectors[1:-2]):
        held = storage.step(first, second, held)
    passed = logic.evaluate(storage.data, _values(after, held))
    if held == passed:
        return f"the latch holds {held} before it opens, the value that it then passes"
    return None


def hold_time(load):
    """Wait after a step that switches an output at this load."""
    return HOLD_PER_FARAD * load


def schedule(plan_, ramp, load, spacing=(FIRST_STEP, STAGE)):
    """Prologue transitions and the start of the measured event, in seconds.

    Returns ((time, pin, level), ...) with each ramp starting at its time
    and lasting `ramp`, and the event's start. The first step starts at
    the first time of `spacing`, and steps follow one another its second
    apart. A step that switches an output also waits for it to settle at
    this load. The start step's ramps end T before the event. A step that
    moves nothing is left out.
    """
    first, stage = spacing
    vectors = [dict(vector) for vector in plan_.vectors]
    transitions = []
    time = first
    last_end = None
    for number, (before, after) in enumerate(zip(vectors[:-1], vectors[1:]), start=1):
        moved = [pin for pin in after if before[pin] != after[pin]]
        if not moved:
            continue
        transitions.extend((time, pin, after[pin]) for pin in sorted(moved))
        last_end = time + ramp
        time = last_end + stage + (hold_time(load) if plan_.switching[number - 1] else 0.0)
    if last_end is None:
        return tuple(transitions), LEAD
    return tuple(transitions), last_end + HISTORY_TIMES[plan_.history]


def ranking(description, kind, table=None):
    """Histories of a kind, strictest first, as the description gives them.

    A constraint table named as in `[history.tables]`, such as "D
    hold_falling fall_constraint", takes its own ranking there where the
    description gives one, and its kind's ranking where it gives none.
    """
    histories = description.get("history", {})
    own = histories.get("tables", {}).get(table) if table is not None else None
    chosen = own or histories.get(kind)
    if not chosen:
        raise HistoryError(f"cells/{description.get('cell', '?')}.toml gives no history for {kind}")
    what = f"history of {table}" if own else f"history of {kind}"
    unknown = [name for name in chosen if name not in HISTORIES]
    if unknown:
        raise HistoryError(f"{what} names {', '.join(unknown)}, not one of {', '.join(HISTORIES)}")
    unserved = [name for name in chosen if not serves(name, kind)]
    if unserved:
        raise HistoryError(f"{what} names {', '.join(unserved)}, which serves no {kind} bench")
    return list(chosen)


def choose(description, kind, state, table=None):
    """Plan under the first history of the ranking that the state admits, the table's where it has one."""
    reasons = []
    for name in ranking(description, kind, table):
        try:
            return plan(description, state, name)
        except HistoryError as error:
            reasons.append(str(error))
    raise HistoryError(f"{table or kind}: {'; '.join(reasons)}")
