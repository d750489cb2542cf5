# Pin capacitance and leakage benches

import itertools

import numpy as np

from goagelib import cache, kit, logic, ngspice
from goagelib.char import bench, history, measure, progress

MEASUREMENT = "static-v2"

# time after the edge over which the input charge is summed
CHARGE_WINDOW = 0.3e-9

# step cap of a capacitance run, since no output switches
CHARGE_STEP = 10e-12


def _outputs(description):
    return [name for name, pin in description["pins"].items() if pin["direction"] == "output"]


def _inputs(description):
    return [name for name, pin in description["pins"].items() if pin["direction"] == "input"]


def _capacitance_run(task):
    """Charge drawn from one input's source over one edge, as a capacitance."""
    deck, pin, direction, slew = task
    vdd = deck.corner["vdd"]
    title = deck.text.splitlines()[0]
    alters, edge_time = bench.point_alters(deck, slew, bench.MINIMUM_LOAD)
    stop = edge_time + slew / 0.6 + CHARGE_WINDOW
    digest = cache.key(deck.text, {"slew": slew, "stop": stop, "alters": "\n".join(alters)}, deck.corner,
                       MEASUREMENT)
    stored = cache.load(digest, required=("capacitance",))
    if stored is not None:
        progress.note(True, title)
        return stored, 0

    # run past the edge by the charge window
    outputs = [name.lower() for name in deck.outputs]
    vectors = [f"i(v{pin.lower()})", *[f"v({name})" for name in outputs]]
    try:
        result = ngspice.session().load(deck.text).transient({}, step=1e-12, stop=stop, max_step=CHARGE_STEP,
                                                             vectors=vectors, alters=alters)
    except ngspice.SimulationError as error:
        raise bench.BenchError(f"{title}: {error}")
    time = result["time"]

    # refuse an edge that moved an output
    for name in outputs:
        trace = result[f"v({name})"]
        if abs(float(np.interp(edge_time, time, trace)) - float(trace[-1])) > 0.1 * vdd:
            raise bench.BenchError(f"{title}: {name} moved while {pin} toggled, so the charge is not the pin's")

    # sum the charge that the source delivers
    charge = -measure.integral(time, result[vectors[0]], edge_time, stop)
    if direction == "fall":
        charge = -charge
    values = {"capacitance": charge / vdd}
    if values["capacitance"] <= 0:
        raise bench.BenchError(f"{title}: {pin} {direction} drew a charge of {charge:.4g} C, "
                               f"which is not a capacitance")
    cache.store(digest, values)
    progress.note(False, title, stop / CHARGE_STEP, len(time))
    return values, 1


def capacitance_edges(description, settings):
    """Rise and fall edges of every input from its capacitance state.

    The description gives, for each input, a state in which toggling it
    changes no output, with the pin itself left out.
    """
    cell = description["cell"]
    edges = []
    for pin in _inputs(description):
        if pin not in settings:
            raise bench.BenchError(f"{cell}: the description gives no capacitance state for {pin}")
        if pin in settings[pin]:
            raise bench.BenchError(f"{cell}: the capacitance state of {pin} sets the pin itself")
        for direction in ("rise", "fall"):
            start = dict(settings[pin], **{pin: 0 if direction == "rise" else 1})
            try:
                chosen = history.choose(description, "pin_capacitance", start).history
            except history.HistoryError as error:
                raise bench.BenchError(f"{cell}: capacitance of {pin}: {error}") from None
            edges.append(bench.Edge(cell=cell, pin=None, related_pin=pin, bench="pin_cap", output=None,
                                    input=direction, state=tuple(sorted(start.items())), history=chosen))
    return edges


def pin_capacitances(description, cell, netlist, corner, header, runner):
    """Rise and fall capacitance of every input, in farads.

    Each pin toggles at the smallest grid slew in a state that the
    description gives, in which no output changes, so the charge is the
    pin's own.
    """
    slew = header.smallest_slew
    tasks = []
    for edge in capacitance_edges(description, description.get("capacitance", {})):
        deck = bench.render(description, edge, netlist, corner, slew)
        tasks.append((deck, edge.related_pin, edge.input, slew))
    results = runner.map(_capacitance_run, tasks)
    capacitances = {}
    for (deck, pin, direction, _), values in zip(tasks, results):
        capacitances.setdefault(pin, {})[direction] = values["capacitance"]
    return capacitances


def states(description):
    """Every input vector with each stored state it can hold.

    Returns (vector, stored) pairs, with the stored state once the vector is
    applied, each pair once.
    """
    inputs = _inputs(description)
    stored_expression = description["stress"]["stored"]
    seen = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, levels))
        for written in (0, 1):
            stored = logic.evaluate(stored_expression, dict(vector, IQ=written))
            if (vector, stored) not in seen:
                seen.append((vector, stored))
    return seen


def storage_levels(description, vector, stored):
    """Logic level of every storage node and output in a state."""
    values = dict(vector, IQ=stored, IQN=1 - stored)
    levels = {}
    for node, expression in description["stress"]["storage"].items():
        levels[node] = logic.evaluate(expression, {**values, **levels})
    for name in _outputs(description):
        levels[name] = logic.evaluate(description["pins"][name]["function"], values)
    return levels


def leakage_deck(description, cell, netlist, corner, vector, levels):
    """Operating-point deck of one state, with its storage loops preset."""
    vdd = corner["vdd"]
    outputs = set(_outputs(description))
    template = bench._environment.get_template("leakage.sp.j2")
    text = template.render(
        title=f"{cell} leakage " + " ".join(f"{pin}={level}" for pin, level in vector.items()),
        **kit.deck_corner(corner, netlist),
        sources=[{"pin": pin, "level": f"{vdd * level:g}"} for pin, level in vector.items()],
        ports=kit.subcircuit_ports(cell),
        cell=cell,
        nodesets=[{"name": name if name in outputs else f"xdut.{name}", "level": f"{vdd * level:g}"}
                  for name, level in levels.items()],
    )
    return text


def _leakage_run(task):
    """Supply power of one state at its operating point, in watts."""
    text, corner, levels, outputs = task
    digest = cache.key(text, {}, corner, MEASUREMENT)
    stored = cache.load(digest, required=("power",))
    progress.note(stored is not None, text.splitlines()[0])
    if stored is not None:
        return stored, 0
    vdd = corner["vdd"]
    probes = {name: f"v({name.lower()})" if name in outputs else f"v(xdut.{name.lower()})"
              for name in levels}
    try:
        result = ngspice.session().load(text).operating_point({}, ["i(vvdd)", *probes.values()])
    except ngspice.SimulationError as error:
        raise bench.BenchError(f"{text.splitlines()[0]}: {error}")

    # refuse a state whose storage nodes or outputs left their levels
    for name, level in levels.items():
        value = result[probes[name]]
        if abs(value - level * vdd) > 0.1 * vdd:
            raise bench.BenchError(f"{text.splitlines()[0]}: {name} sits at {value:.4g} V, not at {level}")

    values = {"power": -result["i(vvdd)"] * vdd}
    cache.store(digest, values)
    return values, 1


def leakage_states(description, cell, netlist, corner, header, runner):
    """Leakage power of every state, with its when condition, in watts."""
    tasks, conditions = [], []
    for vector, stored in states(description):
        levels = storage_levels(description, vector, stored)
        text = leakage_deck(description, cell, netlist, corner, vector, levels)
        tasks.append((text, corner, levels, set(_outputs(description))))
        outputs = {name: levels[name] for name in _outputs(description)}
        terms = [name if level else f"!{name}" for name, level in {**vector, **outputs}.items()]
        conditions.append("&".join(terms))
    results = runner.map(_leakage_run, tasks)
    return [{"when": condition, "power": values["power"]} for condition, values in zip(conditions, results)]
