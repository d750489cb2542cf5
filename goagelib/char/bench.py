# Edge benches for timing and power

from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from goagelib import cache, kit, ngspice
from goagelib.char import measure

DECKS = Path(__file__).resolve().parents[2] / "decks"

# prologue timing in seconds: each stage lasts long enough for a loaded output to
# settle, and its edges take PROLOGUE_EDGE
STAGE_BASE = 0.5e-9
STAGE_PER_FARAD = 8e-9 / 1e-12
PROLOGUE_EDGE = 20e-12

# longest a swept edge may take to settle before the run counts as failed
SETTLE_LIMIT = 40e-9

# share of the supply within which an output counts as settled
SETTLED = 0.01

# step cap at the smallest grid slew, and the share of the faster edge otherwise
MAX_STEP_CAP = 2.5e-12
STEP_SHARE = 8

MEASUREMENT = "edge-v1"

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
    """One output transition caused by one swept input edge."""

    cell: str
    pin: str
    related_pin: str
    bench: str
    output: str
    input: str
    prologue: tuple
    index: int = 0


@dataclass
class Deck:
    """A rendered bench and what measuring it needs."""

    text: str
    edge: Edge
    corner: dict
    stages: int
    outputs: list
    finals: dict = field(default_factory=dict)


def _value(level, vdd):
    return f"{vdd if int(level) else 0.0:.6g}"


def stimulus(inputs, prologue, related_pin, direction, vdd):
    """PWL points of every input: the staged prologue, then the swept edge.

    Times are expressions of the parameter stage, the length of one stage.
    Returns the sources, the number of stages and the final input levels.
    """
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
    points[related_pin].append(f"{{{stages}*stage}} {_value(before, vdd)}")
    points[related_pin].append(f"{{{stages}*stage+ramp}} {_value(1 - before, vdd)}")
    sources = [{"pin": pin, "points": " ".join(points[pin])} for pin in inputs]
    return sources, stages, levels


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

    sources, stages, _ = stimulus(inputs, edge.prologue, edge.related_pin, edge.input, vdd)
    if settle is not None:
        settle = settle.format(stages=stages)

    # settle once the input ramp is over and the measured output sits at its new rail
    high, low = (1 - SETTLED) * vdd, SETTLED * vdd
    target = f"(v({edge.pin}) > {high:.6g})" if edge.output == "rise" else f"(v({edge.pin}) < {low:.6g})"
    others = [f"((v({name}) > {high:.6g}) + (v({name}) < {low:.6g}))"
              for name in outputs if name != edge.pin]
    if settle is None:
        settle = " * ".join([f"(time > {stages}*stage + ramp)", target, *others])

    text = _environment.get_template(f"{edge.bench}.sp.j2").render(
        title=f"{edge.cell} {edge.related_pin} {edge.input} to {edge.pin} {edge.output} ({edge.index})",
        models=kit.model_section(corner["process"]),
        netlist=str(Path(netlist).resolve()),
        temp=f"{corner['temp']:g}",
        vdd=f"{vdd:g}",
        ramp="100p",
        stage=f"{STAGE_BASE:g}",
        minimum_load="1e-18",
        outputs=outputs,
        sources=sources,
        ports=ports,
        cell=edge.cell,
        settle_expression=settle,
    )
    return Deck(text=text, edge=edge, corner=corner, stages=stages, outputs=outputs)


def max_step(slew, smallest_slew, output_transition=None):
    """Step cap: an eighth of the faster of the input ramp and the output edge.

    Where the output edge is not known yet, and at the smallest grid slew,
    the cap is 2.5 ps. A 5 ps cap moved the smallest slew of sg13g2_dfrbp_2
    by 0.6% when halved, and a 20 ps one by 30%.
    """
    ramp = slew / 0.6
    faster = ramp if output_transition is None else min(ramp, output_transition)
    step = faster / STEP_SHARE
    if output_transition is None or slew <= smallest_slew * 1.0001:
        step = min(step, MAX_STEP_CAP)
    return float(f"{step:.2g}")


def stage_length(load):
    """Length of one prologue stage at an output load."""
    return STAGE_BASE + STAGE_PER_FARAD * load


def point_parameters(deck, slew, load):
    """ngspice parameters of one point: the ramp and the loads."""
    parameters = {"ramp": slew / 0.6, "stage": stage_length(load)}
    for output in deck.outputs:
        parameters[f"cload_{output.lower()}"] = load if output == deck.edge.pin else 1e-18
    return parameters


def run_point(deck, slew, load, step_cap, thresholds, with_energy=False):
    """Simulate one point of an edge and measure it.

    Returns delay and transition in seconds, plus the supply charge when asked.
    The result is cached by the key of the expanded deck and the point.
    """
    parameters = point_parameters(deck, slew, load)
    point = dict(parameters, step_cap=step_cap, energy=int(with_energy))
    digest = cache.key(deck.text, point, deck.corner, MEASUREMENT)
    stored = cache.load(digest)
    if stored is not None:
        return stored

    vdd = deck.corner["vdd"]
    circuit = ngspice.session().load(deck.text)
    edge = deck.edge
    edge_time = deck.stages * parameters["stage"]
    stop = edge_time + slew / 0.6 + SETTLE_LIMIT
    vectors = [f"v({edge.related_pin.lower()})", f"v({edge.pin.lower()})"]
    if with_energy:
        vectors.append("i(vvdd)")
    try:
        result = circuit.transient(parameters, step=min(step_cap, 1e-12), stop=stop,
                                   max_step=step_cap, vectors=vectors,
                                   stop_when=["v(settle) > 0.5"])
    except ngspice.SimulationError as error:
        raise BenchError(f"{deck.text.splitlines()[0]} at slew {slew:.4g} s, load {load:.4g} F: {error}")
    if not result["stopped"]:
        raise BenchError(f"{deck.text.splitlines()[0]} at slew {slew:.4g} s, load {load:.4g} F: "
                         f"{edge.pin} did not settle within {SETTLE_LIMIT:.3g} s of the edge")

    # check that the output starts the edge at its old rail
    time = result["time"]
    before = float(np.interp(edge_time, time, result[vectors[1]]))
    start_level = 0.0 if edge.output == "rise" else vdd
    if abs(before - start_level) > SETTLED * vdd:
        raise BenchError(f"{deck.text.splitlines()[0]} at slew {slew:.4g} s, load {load:.4g} F: "
                         f"{edge.pin} sits at {before:.4g} V when the edge starts, not at its rail")

    # measure delay and transition from the start of the swept edge
    try:
        delay, transition = measure.edge(
            result["time"], result[vectors[0]], result[vectors[1]], vdd,
            edge.input, edge.output, thresholds, after=edge_time)
    except measure.MeasurementError as error:
        raise BenchError(f"{deck.text.splitlines()[0]} at slew {slew:.4g} s, load {load:.4g} F: {error}")
    values = {"delay": delay, "transition": transition, "end": float(result["time"][-1])}
    cache.store(digest, values)
    return values
