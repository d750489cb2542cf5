# Edge benches for timing and power

from dataclasses import dataclass

import jinja2
import numpy as np

from goagelib import cache, kit, ngspice, project
from goagelib.char import history, measure, progress

DECKS = project.DECKS

# load of an output in the deck text, before a point alters it
MINIMUM_LOAD = 1e-18

# longest a swept edge may take to settle before the run counts as failed
SETTLE_LIMIT = 40e-9

# share of the supply within which an output counts as settled
SETTLED = 0.01

# Step control of every transient. Steps follow the truncation error under
# tightened tolerances, capped at 20 ps. A fixed cap small enough for the
# output edge would spend as many points on a prologue's quiet stretch as on
# the edge. tests/test_bench.py holds the results against runs on a fixed
# 1.25 ps step, and tests/test_constraint_step.py the constraint limits
# against a fixed 2.5 ps step.
STEP_CAP = 20e-12
TOLERANCES = "trtol=1 reltol=1e-5"

# largest rounding of a PWL time that a source takes as no overlap
ROUNDING = 1e-18

# least time that a run goes on after the swept ramp ends. Internal nodes of
# sg13g2_dfrbp_2 drew 1.7 fJ of a 32 fJ capture after Q had settled at 1 fF,
# and a tail of 1 ns left under 0.1 fJ of it out.
POWER_TAIL = 1e-9

MEASUREMENT = "edge-v9"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


class BenchError(RuntimeError):
    """A bench that did not give the expected transition."""


@dataclass(frozen=True)
class Edge:
    """One swept input edge from a start state, and the output it switches.

    `state` gives every input and IQ before the edge, and `history` names
    how the prologue reaches it. An edge whose pin is None switches no
    output, as hidden power and pin capacitance need.
    """

    cell: str
    pin: str
    related_pin: str
    bench: str
    output: str
    input: str
    state: tuple = ()
    index: int = 0
    history: str = "held"


@dataclass
class Deck:
    """A rendered bench and what measuring it needs.

    `plan` holds the prologue's input vectors, `prologue_ramp` the length
    of its ramps, those of the smallest grid slew, and `spacing` the time of
    its first step and the gap between steps.
    """

    text: str
    edge: Edge
    corner: dict
    inputs: list
    outputs: list
    plan: history.Plan
    prologue_ramp: float
    spacing: tuple = (history.FIRST_STEP, history.STAGE)


def _value(level, vdd):
    return f"{vdd if int(level) else 0.0:.6g}"


def pwl_points(start_level, edges, vdd):
    """PWL pairs of one source from its level at t = 0 and its edges.

    Each edge is (start, ramp, new level), and edges must not overlap.
    """
    level = int(start_level)
    points = [(0.0, level)]
    for begin, ramp, new in sorted(edges):
        # Take a ramp that starts within rounding of the last one's end as
        # starting there, since a pulse as wide as its own ramp places its
        # second edge at that end through sums that round either way.
        if points[-1][0] - ROUNDING <= begin < points[-1][0]:
            begin = points[-1][0]
        if begin < points[-1][0]:
            raise BenchError(f"a ramp starting at {begin:.4g} s overlaps the one before it")
        points.append((begin, level))
        points.append((begin + ramp, int(new)))
        level = int(new)
    return " ".join(f"{time:.9g} {_value(value, vdd)}" for time, value in points)


def render(description, edge, netlist, corner, smallest_slew, spacing=(history.FIRST_STEP, history.STAGE)):
    """Deck text of one edge at one corner.

    Every input starts at its level of the plan's first step, and nothing
    else is set at t = 0. `spacing` places the prologue's steps. The run
    ends once the swept input has arrived, the power window has closed and
    every output sits at a rail.
    """
    pins = description["pins"]
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    outputs = [name for name, pin in pins.items() if pin["direction"] == "output"]
    ports = kit.subcircuit_ports(edge.cell)
    vdd = corner["vdd"]

    # plan the switched prologue of the start state
    state = dict(edge.state)
    if edge.related_pin not in inputs:
        raise BenchError(f"related pin {edge.related_pin} is not an input")
    missing = [pin for pin in [*inputs, "IQ"] if pin not in state]
    if missing:
        raise BenchError(f"the edge's state leaves {', '.join(missing)} unset")
    before = 0 if edge.input == "rise" else 1
    if int(state[edge.related_pin]) != before:
        raise BenchError(f"the edge's state holds {edge.related_pin} at {state[edge.related_pin]}, "
                         f"so it can't {edge.input}")
    try:
        plan = history.plan(description, state, edge.history)
    except history.HistoryError as error:
        raise BenchError(f"{edge.cell}: {error}") from None
    deck = Deck(text="", edge=edge, corner=corner, inputs=inputs, outputs=outputs, plan=plan,
                prologue_ramp=smallest_slew / 0.6, spacing=tuple(spacing))

    # settle once the input ramp and the power tail are over and every output sits at a rail
    high, low = (1 - SETTLED) * vdd, SETTLED * vdd
    target = []
    if edge.pin is not None:
        target = [f"(v({edge.pin}) > {high:.6g})" if edge.output == "rise" else f"(v({edge.pin}) < {low:.6g})"]
    others = [f"((v({name}) > {high:.6g}) + (v({name}) < {low:.6g}))"
              for name in outputs if name != edge.pin]
    final = f"(v({edge.related_pin}) > {high:.6g})" if edge.input == "rise" else f"(v({edge.related_pin}) < {low:.6g})"
    settle = " * ".join([final, "(v(window) > 0.5)", *target, *others])

    # write the sources of the smallest slew and load, which each point alters
    waves, _ = input_waves(deck, smallest_slew, MINIMUM_LOAD)
    sides = " ".join(f"{pin}={level}" for pin, level in edge.state if pin != edge.related_pin)
    title = (f"{edge.cell} {edge.related_pin} {edge.input} to {edge.pin} {edge.output} ({edge.index})"
             if edge.pin is not None else f"{edge.cell} {edge.related_pin} {edge.input} with {sides}")
    deck.text = _environment.get_template(f"{edge.bench}.sp.j2").render(
        title=f"{title}, history {edge.history}",
        **kit.deck_corner(corner, netlist),
        minimum_load=f"{MINIMUM_LOAD:g}",
        outputs=outputs,
        sources=[{"pin": pin, "points": waves[pin]} for pin in inputs],
        ports=ports,
        cell=edge.cell,
        settle_expression=settle,
        tolerances=TOLERANCES,
    )
    return deck


def input_waves(deck, slew, load):
    """PWL text of every input at a point, and the start of the swept edge.

    The prologue's steps wait for an output to settle at this load, so
    its times follow the load.
    """
    transitions, event = history.schedule(deck.plan, deck.prologue_ramp, load, deck.spacing)
    first = dict(deck.plan.vectors[0])
    edges = {pin: [] for pin in deck.inputs}
    for time, pin, level in transitions:
        edges[pin].append((time, deck.prologue_ramp, level))
    edges[deck.edge.related_pin].append((event, slew / 0.6, 1 if deck.edge.input == "rise" else 0))
    try:
        waves = {pin: pwl_points(first[pin], edges[pin], deck.corner["vdd"]) for pin in deck.inputs}
    except BenchError as error:
        raise BenchError(f"{deck.edge.cell} {deck.edge.related_pin}: {error}") from None
    return waves, event


def point_alters(deck, slew, load):
    """Alter lines of one point, and the start of its swept edge.

    They set every input's waveform, the power window that closes a tail
    after the swept ramp, and every output's load. Every output carries
    the point's load. With Q_N of sg13g2_dfrbp_2 left open, its fast edge
    coupled back through the gate of its driver and made Q 20 ps slower at
    173 fF than with both outputs loaded alike.
    """
    waves, event = input_waves(deck, slew, load)
    lines = [f"@v{pin.lower()}[pwl] = [ {waves[pin]} ]" for pin in deck.inputs]
    closed = event + slew / 0.6 + POWER_TAIL
    lines.append(f"@vwindow[pwl] = [ 0 0 {closed:.9g} 0 {closed + 1e-12:.9g} 1 ]")
    for output in deck.outputs:
        lines.append(f"cload_{output.lower()} = {load:.9g}")
    return lines, event


def transient(circuit, stop, step_cap, vectors, stop_when, alters):
    """Run a transient, and once more at half the step cap where the first run fails.

    ngspice gave up with a time step too small at the end of a 4.18 ns
    ramp in one aged run of sg13g2_dfrbp_2, and a second failure raises.
    """
    try:
        return circuit.transient({}, step=min(step_cap, 1e-12), stop=stop, max_step=step_cap,
                                 vectors=vectors, stop_when=stop_when, alters=alters)
    except ngspice.SimulationError:
        half = step_cap / 2
        return circuit.transient({}, step=min(half, 1e-12), stop=stop, max_step=half,
                                 vectors=vectors, stop_when=stop_when, alters=alters)


def run_point(deck, slew, load, thresholds, step_cap=STEP_CAP):
    """Simulate one point of an edge and measure it.

    Returns delay and transition in seconds where the edge switches a pin,
    the supply energy of the window less the charge that rising outputs took
    (energy, in joules), the window's length, the number of outputs that
    switched, every output's end level, and the run's time points, its
    simulated time over its step cap, beside the steps that ngspice took.
    The result is cached by the key of the expanded deck and the point's
    alter lines.
    """
    alters, edge_time = point_alters(deck, slew, load)
    point = {"slew": slew, "load": load, "step_cap": step_cap, "tail": POWER_TAIL, "alters": "\n".join(alters)}
    digest = cache.key(deck.text, point, deck.corner, MEASUREMENT)
    stored = cache.load(digest, required=stored_names(deck))
    if stored is not None:
        progress.note(True, deck.text.splitlines()[0])
        return _unpacked(stored)

    vdd = deck.corner["vdd"]
    circuit = ngspice.session().load(deck.text)
    edge = deck.edge
    where = f"{deck.text.splitlines()[0]} at slew {slew:.4g} s, load {load:.4g} F"
    stop = edge_time + slew / 0.6 + SETTLE_LIMIT
    outputs = {name: f"v({name.lower()})" for name in deck.outputs}
    vectors = [f"v({edge.related_pin.lower()})", *outputs.values(), "i(vvdd)"]
    try:
        result = transient(circuit, stop, step_cap, vectors, ["v(settle) > 0.5"], alters)
    except ngspice.SimulationError as error:
        raise BenchError(f"{where}: {error}")
    if not result["stopped"]:
        settling = edge.pin or "the outputs"
        raise BenchError(f"{where}: {settling} did not settle within {SETTLE_LIMIT:.3g} s of the edge")

    # check that every output starts the edge at a rail
    time = result["time"]
    before = {name: float(np.interp(edge_time, time, result[vector])) for name, vector in outputs.items()}
    after = {name: float(result[vector][-1]) for name, vector in outputs.items()}
    for name, level in before.items():
        if min(abs(level), abs(level - vdd)) > SETTLED * vdd:
            raise BenchError(f"{where}: {name} sits at {level:.4g} V when the edge starts, not at a rail")
    if edge.pin is not None:
        start_level = 0.0 if edge.output == "rise" else vdd
        if abs(before[edge.pin] - start_level) > SETTLED * vdd:
            raise BenchError(f"{where}: {edge.pin} sits at {before[edge.pin]:.4g} V when the edge starts, "
                             f"not at its rail")

    # count the switched outputs; a hidden-power edge must switch none
    switched = [name for name in outputs if abs(after[name] - before[name]) > 0.5 * vdd]
    if edge.pin is None and switched:
        raise BenchError(f"{where}: {', '.join(switched)} switched, so the edge is no hidden power")

    # take supply energy over the window, less the charge that rising outputs drew
    try:
        supply = -vdd * measure.integral(time, result["i(vvdd)"], edge_time, float(time[-1]))
    except measure.MeasurementError as error:
        raise BenchError(f"{where}: {error}")
    loads = sum(load * vdd * (after[name] - before[name]) for name in switched if after[name] > before[name])
    values = {"energy": supply - loads, "supply": supply, "window": float(time[-1]) - edge_time,
              "switched": len(switched), "end": float(time[-1]), "points": float(time[-1]) / step_cap,
              "steps": len(time)}
    values.update({f"level_{name}": int(after[name] > vdd / 2) for name in outputs})

    # measure delay and transition from the start of the swept edge
    if edge.pin is not None:
        try:
            delay, transition = measure.edge(
                time, result[vectors[0]], result[outputs[edge.pin]], vdd,
                edge.input, edge.output, thresholds, after=edge_time)
        except measure.MeasurementError as error:
            raise BenchError(f"{where}: {error}")
        values.update(delay=delay, transition=transition)
    cache.store(digest, values)
    progress.note(False, deck.text.splitlines()[0], values["points"], values["steps"])
    return _unpacked(values)


def stored_names(deck):
    """Names of every measurement that a run of the deck stores.

    A cached entry that lacks one of them is a miss. Delay and transition
    belong only to an edge that switches a pin.
    """
    names = ["energy", "supply", "window", "switched", "end", "points", "steps"]
    names.extend(f"level_{name}" for name in deck.outputs)
    if deck.edge.pin is not None:
        names.extend(["delay", "transition"])
    return names


def _unpacked(values):
    """Measurements with the output end levels gathered under levels."""
    result = {name: value for name, value in values.items() if not name.startswith("level_")}
    result["levels"] = {name[len("level_"):]: value for name, value in values.items()
                        if name.startswith("level_")}
    return result
