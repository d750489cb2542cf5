# Internal and hidden power

from dataclasses import dataclass, field

import numpy as np

from goagelib import logic
from goagelib.char import bench, history


class PowerError(RuntimeError):
    """A power table that can't be made from its runs."""


def end_values(description, edge, levels):
    """Pin values once an edge is over: inputs after the edge, outputs as measured."""
    values = {pin: int(level) for pin, level in edge.state if pin != "IQ"}
    values[edge.related_pin] = 1 if edge.input == "rise" else 0
    values.update(levels)
    return values


def state_leakage(leakages, values):
    """Leakage power of the one leakage state whose condition holds for the values."""
    matches = []
    for state in leakages:
        try:
            if logic.evaluate(state["when"], values):
                matches.append(state["power"])
        except ValueError as error:
            raise PowerError(f"leakage state '{state['when']}' can't be judged: {error}") from None
    if len(matches) != 1:
        shown = " ".join(f"{pin}={level}" for pin, level in sorted(values.items()))
        raise PowerError(f"{len(matches)} leakage states hold for {shown}, not one")
    return matches[0]


def internal_energy(values, leakage):
    """Energy of one run less the end state's leakage, shared by the outputs that switched.

    A capture switches Q and Q_N of sg13g2_dfrbp_2 in one event, and OpenSTA
    adds the tables of both, so each takes an even share of the event.
    """
    energy = values["energy"] - leakage * values["window"]
    return energy / max(values["switched"], 1)


def state_levels(description, state):
    """Level of every input and output in a start state, each output by its function."""
    values = {pin: int(level) for pin, level in state.items() if pin != "IQ"}
    stored = {"IQ": int(state["IQ"]), "IQN": 1 - int(state["IQ"])}
    for name, pin in description["pins"].items():
        if pin["direction"] == "output":
            values[name] = logic.evaluate(pin["function"], {**values, **stored})
    return values


def arc_power_groups(description, arc):
    """When of every internal_power group of an arc, with the states of each edge that it takes.

    Returns (when, {edge number: [state numbers]}) for each group. An arc
    without power_when gives one group under its own when, which takes every
    state. With power_when, each state goes to the one when that holds at
    its levels before the edge, and each when must take a state.
    """
    cell = description["cell"]
    name = f"{cell} {arc['pin']} from {arc['related_pin']}"
    whens = arc.get("power_when")
    if whens is None:
        return [(arc.get("when"), {number: list(range(len(edge["states"])))
                                   for number, edge in enumerate(arc["edge"])})]

    # check the list before judging any state
    if "when" in arc:
        raise PowerError(f"{name}: the arc has both a when and power_when")
    if not isinstance(whens, list) or not whens or not all(isinstance(when, str) and when for when in whens):
        raise PowerError(f"{name}: power_when {whens!r} is not a list of conditions")
    if len(set(whens)) != len(whens):
        raise PowerError(f"{name}: power_when names a condition twice")

    # give each state to the one when that holds before its edge
    groups = {when: {} for when in whens}
    for number, edge in enumerate(arc["edge"]):
        for position, state in enumerate(edge["states"]):
            levels = state_levels(description, state)
            shown = " ".join(f"{pin}={level}" for pin, level in sorted(state.items()))
            try:
                holding = [when for when in whens if logic.evaluate(when, levels)]
            except ValueError as error:
                raise PowerError(f"{name}: power_when can't be judged at {shown}: {error}") from None
            if len(holding) != 1:
                raise PowerError(f"{name}: {len(holding)} conditions of power_when hold at {shown}, not one")
            groups[holding[0]].setdefault(number, []).append(position)
    unused = [when for when in whens if not groups[when]]
    if unused:
        raise PowerError(f"{name}: power_when {', '.join(unused)} holds at no state of the arc")
    return list(groups.items())


def output_template(header):
    """Name of the kit's power template indexed by slew and load."""
    return _power_template(header, 2)


def hidden_template(header):
    """Name and slews of the kit's power template indexed by slew alone."""
    name = _power_template(header, 1)
    template = next(template for template in header.templates if template["name"] == name)
    return name, [value * header.time_scale for value in template["indexes"][0]]


def _power_template(header, dimensions):
    found = [template["name"] for template in header.templates
             if template["kind"] == "power_lut_template" and len(template["variables"]) == dimensions
             and template["variables"][0] == "input_transition_time"]
    if len(found) != 1:
        raise PowerError(f"the kit header of {header.corner} holds {len(found)} power templates "
                         f"of {dimensions} index by input slew, not one")
    return found[0]


def hidden_edges(description, entry):
    """Edges of one hidden-power group, one for each edge direction and state.

    Each takes the first history of the hidden-power ranking that its
    start state admits.
    """
    cell = description["cell"]
    edges = []
    for direction in entry["edges"]:
        if direction not in ("rise", "fall"):
            raise PowerError(f"{cell}: hidden group {entry['pin']} '{entry['when']}' "
                             f"has an edge {direction!r}, not rise or fall")
        for index, state in enumerate(entry["states"]):
            if entry["pin"] in state:
                raise PowerError(f"{cell}: a state of hidden group {entry['pin']} '{entry['when']}' "
                                 f"sets the toggling pin itself")
            start = dict(state, **{entry["pin"]: 0 if direction == "rise" else 1})
            try:
                chosen = history.choose(description, "hidden_power", start).history
            except history.HistoryError as error:
                raise PowerError(f"{cell}: hidden group {entry['pin']} '{entry['when']}': {error}") from None
            edges.append((direction, bench.Edge(cell=cell, pin=None, related_pin=entry["pin"],
                                                bench="hidden_power", output=None, input=direction,
                                                state=tuple(sorted(start.items())), index=index,
                                                history=chosen)))
    return edges


@dataclass
class HiddenResult:
    """Hidden-power tables of one group on its input pin, in joules."""

    entry: dict
    template: str
    slews: list
    tables: dict = field(default_factory=dict)


class HiddenCharacterizer:
    """Measures the hidden-power groups of a cell, one deck per edge and state.

    Each group's table takes the mean over its listed states, which its when
    allows with equal weight. Outputs carry the smallest load of the output
    power grid, since none of them switches.
    """

    def __init__(self, description, cell, netlist, corner, header, runner, load):
        self.description = description
        self.cell = cell
        self.corner = corner
        self.runner = runner
        self.load = load
        self.template, self.slews = hidden_template(header)
        self.thresholds = header.measurement_thresholds()
        self.decks = []
        for number, entry in enumerate(description.get("hidden", [])):
            for direction, edge in hidden_edges(description, entry):
                self.decks.append((number, direction, bench.render(description, edge, netlist, corner,
                                                                   header.smallest_slew)))
        self.measured = []

    def run(self):
        """Simulate every deck at every slew of the hidden-power grid."""
        from goagelib.char.characterize import Job

        jobs = [Job(deck=deck, points=[(slew, self.load) for slew in self.slews], thresholds=self.thresholds)
                for _, _, deck in self.decks]
        self.measured = self.runner.run(jobs) if jobs else []
        return self

    def results(self, leakages):
        """Tables of every group, each the mean over its states, less leakage."""
        groups = {}
        for (number, direction, deck), measured in zip(self.decks, self.measured):
            row = []
            for slew in self.slews:
                values = measured[(slew, self.load)]
                leakage = state_leakage(leakages, end_values(self.description, deck.edge, values["levels"]))
                row.append(internal_energy(values, leakage))
            groups.setdefault(number, {}).setdefault(f"{direction}_power", []).append(row)
        results = []
        for number, entry in enumerate(self.description.get("hidden", [])):
            tables = {name: np.mean(np.array(rows), axis=0) for name, rows in groups.get(number, {}).items()}
            results.append(HiddenResult(entry=entry, template=self.template, slews=list(self.slews),
                                        tables=tables))
        return results
