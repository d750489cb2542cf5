# Edge benches for timing and power

from dataclasses import dataclass

import jinja2
import numpy as np

from goagelib import cache, kit, logic, ngspice, project
from goagelib.char import measure, progress

DECKS = project.DECKS

# prologue timing in seconds: each stage lasts STAGE with edges of PROLOGUE_EDGE,
# and a hold that grows with the load lets a loaded output settle before the edge
STAGE = 0.5e-9
HOLD_PER_FARAD = 8e-9 / 1e-12
PROLOGUE_EDGE = 20e-12

# start of the swept edge in a bench that starts in a preset state
EDGE_START = 20e-12

# longest a swept edge may take to settle before the run counts as failed
SETTLE_LIMIT = 40e-9

# share of the supply within which an output counts as settled
SETTLED = 0.01

# step cap at the smallest grid slew, and the share of the faster edge otherwise
MAX_STEP_CAP = 2.5e-12
STEP_SHARE = 12

# step cap of every run, a quarter of the fastest internal edge. Inside
# sg13g2_dfrbp_2 net1 and net2 switch in 42 ps from 20% to 80% even at
# 2.5 ns input slew and 600 fF, where a cap from the pins' edges alone came
# to 100 ps and moved the delay by 0.91% when halved. At 1.26 ns slew an
# 83 ps step also put the energy of sg13g2_dlhrq_1 2.3% high.
INTERNAL_STEP_CAP = 10e-12

# least time that a run goes on after the swept ramp ends. Internal nodes of
# sg13g2_dfrbp_2 drew 1.7 fJ of a 32 fJ capture after Q had settled at 1 fF,
# and a tail of 1 ns left under 0.1 fJ of it out.
POWER_TAIL = 1e-9

MEASUREMENT = "edge-v6"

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
    """One output transition caused by one swept input edge.

    An edge whose pin is None switches no output, as hidden power needs.
    """

    cell: str
    pin: str
    related_pin: str
    bench: str
    output: str
    input: str
    prologue: tuple = ()
    state: tuple = ()
    index: int = 0


@dataclass
class Deck:
    """A rendered bench and what measuring it needs."""

    text: str
    edge: Edge
    corner: dict
    stages: int
    outputs: list
    start: float = 0.0


def _value(level, vdd):
    return f"{vdd if int(level) else 0.0:.6g}"


def stimulus(inputs, prologue, related_pin, direction, vdd):
    """PWL points of every input: the staged prologue, then the swept edge.

    Times are expressions of the parameter stage, the length of one stage.
    Returns the sources, the number of stages and the final input levels.
    """
    if related_pin is not None and related_pin not in inputs:
        raise BenchError(f"related pin {related_pin} is not an input")
    levels = {}
    points = {pin: [] for pin in inputs}
    for stage, settings in enumerate(prologue):
        unknown = set(settings) - set(inputs)
        if unknown:
            raise BenchError(f"prologue names pins that are not inputs: {', '.join(sorted(unknown))}")
        for pin in inputs:
            if stage == 0:
                if pin not in settings:
                    raise BenchError(f"the first prologue stage leaves input {pin} unset")
                levels[pin] = int(settings[pin])
                points[pin].append(f"0 {_value(levels[pin], vdd)}")
            elif pin in settings and int(settings[pin]) != levels[pin]:
                points[pin].append(f"{{{stage}*stage}} {_value(levels[pin], vdd)}")
                levels[pin] = int(settings[pin])
                points[pin].append(f"{{{stage}*stage+{PROLOGUE_EDGE:.6g}}} {_value(levels[pin], vdd)}")

    # swept edge of the related pin, whose length is the parameter ramp
    stages = len(prologue)
    if related_pin is None:
        return [{"pin": pin, "points": " ".join(points[pin])} for pin in inputs], stages, levels
    before = 0 if direction == "rise" else 1
    if levels[related_pin] != before:
        raise BenchError(f"the prologue leaves {related_pin} at {levels[related_pin]}, "
                         f"so it can't {direction}")
    points[related_pin].append(f"{{{stages}*stage+hold}} {_value(before, vdd)}")
    points[related_pin].append(f"{{{stages}*stage+hold+ramp}} {_value(1 - before, vdd)}")
    sources = [{"pin": pin, "points": " ".join(points[pin])} for pin in inputs]
    return sources, stages, levels


def storage_levels(description, vector, stored):
    """Logic level of every storage node and output in a state."""
    values = dict(vector, IQ=stored, IQN=1 - stored)
    levels = {}
    for node, expression in description["stress"]["storage"].items():
        levels[node] = logic.evaluate(expression, {**values, **levels})
    for name, pin in description["pins"].items():
        if pin["direction"] == "output":
            levels[name] = logic.evaluate(pin["function"], values)
    return levels


def state_stimulus(inputs, state, related_pin, direction, vdd):
    """Held inputs and the swept edge of a bench that starts in a given state."""
    if related_pin not in inputs:
        raise BenchError(f"related pin {related_pin} is not an input")
    vector = dict(state)
    missing = [pin for pin in inputs if pin not in vector]
    if missing or "IQ" not in vector:
        raise BenchError(f"the edge's state leaves {', '.join(missing + ['IQ'] * ('IQ' not in vector))} unset")
    before = 0 if direction == "rise" else 1
    if int(vector[related_pin]) != before:
        raise BenchError(f"the edge's state holds {related_pin} at {vector[related_pin]}, so it can't {direction}")
    sources = []
    for pin in inputs:
        level = _value(vector[pin], vdd)
        if pin == related_pin:
            points = f"0 {level} {EDGE_START:.6g} {level} {{{EDGE_START:.6g}+ramp}} {_value(1 - before, vdd)}"
        else:
            points = f"0 {level}"
        sources.append({"pin": pin, "points": points})
    return sources


def render(description, edge, netlist, corner, settle=None):
    """Deck text of one edge at one corner.

    By default the run ends once the measured output has settled. A bench
    that switches no output gives its own settle expression.
    """
    pins = description["pins"]
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    outputs = [name for name, pin in pins.items() if pin["direction"] == "output"]
    ports = kit.subcircuit_ports(edge.cell)
    vdd = corner["vdd"]

    # start from a preset state, or write it through the pins
    initial = []
    if edge.state:
        state = dict(edge.state)
        sources = state_stimulus(inputs, edge.state, edge.related_pin, edge.input, vdd)
        stages, start = 0, EDGE_START
        vector = {pin: int(state[pin]) for pin in inputs}
        for node, level in storage_levels(description, vector, int(state["IQ"])).items():
            name = node if node in outputs else f"xdut.{node}"
            initial.append(f"v({name})={_value(level, vdd)}")
    else:
        sources, stages, _ = stimulus(inputs, edge.prologue, edge.related_pin, edge.input, vdd)
        start = None
    if settle is not None:
        settle = settle.format(stages=stages)

    # settle once the input ramp and the power tail are over and every output sits at a rail
    high, low = (1 - SETTLED) * vdd, SETTLED * vdd
    target = []
    if edge.pin is not None:
        target = [f"(v({edge.pin}) > {high:.6g})" if edge.output == "rise" else f"(v({edge.pin}) < {low:.6g})"]
    others = [f"((v({name}) > {high:.6g}) + (v({name}) < {low:.6g}))"
              for name in outputs if name != edge.pin]
    if settle is None and edge.state:
        final = f"(v({edge.related_pin}) > {high:.6g})" if edge.input == "rise" else f"(v({edge.related_pin}) < {low:.6g})"
        settle = " * ".join([final, "(v(window) > 0.5)", *target, *others])
    elif settle is None:
        settle = " * ".join([f"(time > {stages}*stage + hold + ramp)", *target, *others])

    text = _environment.get_template(f"{edge.bench}.sp.j2").render(
        title=(f"{edge.cell} {edge.related_pin} {edge.input} to {edge.pin} {edge.output} ({edge.index})"
               if edge.pin is not None else
               f"{edge.cell} {edge.related_pin} {edge.input} with " + " ".join(
                   f"{pin}={level}" for pin, level in edge.state if pin != edge.related_pin)),
        **kit.deck_corner(corner, netlist),
        ramp="100p",
        stage=f"{STAGE:g}",
        minimum_load="1e-18",
        outputs=outputs,
        sources=sources,
        ports=ports,
        cell=edge.cell,
        settle_expression=settle,
        initial=initial,
        window=bool(edge.state),
    )
    return Deck(text=text, edge=edge, corner=corner, stages=stages, outputs=outputs,
                start=start if start is not None else 0.0)


def max_step(slew, smallest_slew, output_transition=None):
    """Step cap: a twelfth of the faster of the input ramp and the output edge.

    It is never more than 10 ps, a quarter of the fastest internal edge.
    Where the output edge is not known yet, and at the smallest grid slew,
    the cap is 2.5 ps. A 5 ps cap moved the smallest slew of sg13g2_dfrbp_2
    by 0.6% when halved, and a 20 ps one by 30%. An eighth of a 600 fF edge
    moved its delay by 0.48% when halved, too near the 0.5% bound.
    """
    ramp = slew / 0.6
    faster = ramp if output_transition is None else min(ramp, output_transition)
    step = min(faster / STEP_SHARE, INTERNAL_STEP_CAP)
    if output_transition is None or slew <= smallest_slew * 1.0001:
        step = min(step, MAX_STEP_CAP)
    return float(f"{step:.2g}")


def hold_time(load):
    """Wait after the prologue that lets an output at this load settle."""
    return HOLD_PER_FARAD * load


def point_parameters(deck, slew, load):
    """ngspice parameters of one point: the ramp and the loads.

    Every output carries the point's load. With Q_N of sg13g2_dfrbp_2 left
    open, its fast edge coupled back through the gate of its driver and made
    Q 20 ps slower at 173 fF than with both outputs loaded alike.
    """
    parameters = {"ramp": slew / 0.6, "stage": STAGE, "hold": hold_time(load)}
    for output in deck.outputs:
        parameters[f"cload_{output.lower()}"] = load
    return parameters


def state_alters(deck, slew, load):
    """Alter lines that set the swept ramp and every output load of a point."""
    vdd = deck.corner["vdd"]
    before = 0 if deck.edge.input == "rise" else 1
    first, last = _value(before, vdd), _value(1 - before, vdd)
    end = EDGE_START + slew / 0.6
    lines = [f"@v{deck.edge.related_pin.lower()}[pwl] = [ 0 {first} {EDGE_START:.9g} {first} {end:.9g} {last} ]"]
    closed = end + POWER_TAIL
    lines.append(f"@vwindow[pwl] = [ 0 0 {closed:.9g} 0 {closed + 1e-12:.9g} 1 ]")
    for output in deck.outputs:
        lines.append(f"cload_{output.lower()} = {load:.9g}")
    return lines


def run_point(deck, slew, load, step_cap, thresholds):
    """Simulate one point of an edge and measure it.

    Returns delay and transition in seconds where the edge switches a pin,
    the supply energy of the window less the charge that rising outputs took
    (energy, in joules), the window's length, the number of outputs that
    switched, and every output's end level. The result is cached by the key
    of the expanded deck and the point.
    """
    parameters = point_parameters(deck, slew, load)
    if deck.edge.state:
        parameters = {name: value for name, value in parameters.items() if name not in ("stage", "hold")}
    point = dict(parameters, step_cap=step_cap, tail=POWER_TAIL)
    digest = cache.key(deck.text, point, deck.corner, MEASUREMENT)
    stored = cache.load(digest, required=stored_names(deck))
    progress.note(stored is not None, deck.text.splitlines()[0])
    if stored is not None:
        return _unpacked(stored)

    vdd = deck.corner["vdd"]
    circuit = ngspice.session().load(deck.text)
    edge = deck.edge
    where = f"{deck.text.splitlines()[0]} at slew {slew:.4g} s, load {load:.4g} F"
    if deck.edge.state:
        edge_time = deck.start
    else:
        edge_time = deck.stages * parameters["stage"] + parameters["hold"]
    stop = edge_time + slew / 0.6 + SETTLE_LIMIT
    outputs = {name: f"v({name.lower()})" for name in deck.outputs}
    vectors = [f"v({edge.related_pin.lower()})", *outputs.values(), "i(vvdd)"]
    # change a preset-state bench by device alters, which need no reset
    alters = ()
    if deck.edge.state:
        alters = state_alters(deck, slew, load)
        parameters = {}
    try:
        result = circuit.transient(parameters, step=min(step_cap, 1e-12), stop=stop,
                                   max_step=step_cap, vectors=vectors,
                                   stop_when=["v(settle) > 0.5"], alters=alters)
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
              "switched": len(switched), "end": float(time[-1])}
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
    return _unpacked(values)


def stored_names(deck):
    """Names of every measurement that a run of the deck stores.

    A cached entry that lacks one of them is a miss. Delay and transition
    belong only to an edge that switches a pin.
    """
    names = ["energy", "supply", "window", "switched", "end"]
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
