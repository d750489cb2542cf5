# History spread at the corners of each table

import dataclasses
import json

from goagelib import corners, project
from goagelib.char import bench, characterize, constraint, history, kitdata, power, static

# quantity that each kind compares, its unit and its scale from SI
QUANTITIES = {
    "clock_to_output": ("delay", "ps", 1e12),
    "data_to_output": ("delay", "ps", 1e12),
    "asynchronous": ("delay", "ps", 1e12),
    "setup": ("constraint", "ps", 1e12),
    "hold": ("constraint", "ps", 1e12),
    "recovery": ("constraint", "ps", 1e12),
    "removal": ("constraint", "ps", 1e12),
    "pulse_width": ("constraint", "ps", 1e12),
    "hidden_power": ("energy", "fJ", 1e15),
    "pin_capacitance": ("capacitance", "fF", 1e15),
}

OUTPUT = project.BUILD / "history"


class SpreadError(RuntimeError):
    """A spread that can't be measured or ranked."""


def _admits(description, state, name):
    try:
        history.plan(description, state, name)
        return True
    except history.HistoryError:
        return False


def _corners(index):
    """First and last value of an index, once each."""
    return sorted({index[0], index[-1]})


def arc_benches(description, cell, netlist, corner, header):
    """Decks and corner points of every arc edge and side state under every admitted history."""
    benches = []
    for arc in description["arc"]:
        grid = characterize.arc_grid(cell, arc, corner, header)
        points = [(slew, load) for slew in _corners(grid["slews"]) for load in _corners(grid["loads"])]
        for _, edge in characterize.arc_edges(description, arc):
            label = (f"{arc['pin']} {edge.output} from {arc['related_pin']} {edge.input}"
                     f"{' when ' + arc['when'] if arc.get('when') else ''} ({edge.index})")
            for name in _served(arc["timing_type"]):
                if _admits(description, dict(edge.state), name):
                    keyed = dataclasses.replace(edge, history=name)
                    deck = bench.render(description, keyed, netlist, corner, header.smallest_slew)
                    benches.append((history.kind_of(arc["timing_type"]), label, name, deck, points))
    return benches


def hidden_benches(description, netlist, corner, header, load):
    """Decks and slews of every hidden-power edge and capacitance edge under every admitted history."""
    benches = []
    _, slews = power.hidden_template(header)
    for entry in description.get("hidden", []):
        for _, edge in power.hidden_edges(description, entry):
            label = f"{entry['pin']} {edge.input} when {entry['when']} ({edge.index})"
            benches += _each_history(description, "hidden_power", label, edge, netlist, corner, header,
                                     [(slew, load) for slew in _corners(slews)])
    for edge in static.capacitance_edges(description, description.get("capacitance", {})):
        label = f"{edge.related_pin} {edge.input}"
        benches += _each_history(description, "pin_capacitance", label, edge, netlist, corner, header,
                                 [(header.smallest_slew, bench.MINIMUM_LOAD)])
    return benches


def _served(timing_type):
    """Histories that may start a bench of this Liberty timing type."""
    return [name for name in history.HISTORIES if history.serves(name, history.kind_of(timing_type))]


def _each_history(description, kind, label, edge, netlist, corner, header, points):
    found = []
    for name in history.HISTORIES:
        if not history.serves(name, kind):
            continue
        if _admits(description, dict(edge.state), name):
            deck = bench.render(description, dataclasses.replace(edge, history=name), netlist, corner,
                                header.smallest_slew)
            found.append((kind, label, name, deck, points))
    return found


def constraint_searches(description, cell, netlist, corner, header):
    """Search tasks at the corners of every constraint table under every admitted history."""
    thresholds = header.measurement_thresholds()
    tasks = []
    for entry in description.get("constraint", []):
        _, indexes = constraint.entry_indexes(entry, cell, corner, header)
        if len(indexes) == 2:
            points = [(related, constrained) for constrained in _corners(indexes[0])
                      for related in _corners(indexes[1])]
        else:
            points = [(slew, slew) for slew in _corners(indexes[0])]
        for table in entry["tables"]:
            check = constraint.table_check(description, cell, entry, table, header.smallest_slew)
            label = constraint.table_label(entry, table)
            for name in _served(entry["timing_type"]):
                if not _admits(description, table["state"], name):
                    continue
                planned = dataclasses.replace(check, plan=history.plan(description, table["state"], name))
                text = constraint.render(description, planned, netlist, corner)
                for related, constrained in points:
                    tasks.append(((history.kind_of(entry["timing_type"]), label, name, (constrained, related)),
                                  (text, planned, corner, related, constrained, thresholds, None)))
    return tasks


def measure(cell, corner_name, netlist, workers, report=print):
    """Value of every bench at its table corners under every history it admits.

    Returns records of kind, bench, history, point and value in SI units.
    """
    corner = corners.get(corner_name)
    header = kitdata.header(cell, corner_name)
    description = characterize.description(cell)
    thresholds = header.measurement_thresholds()
    load = min(characterize.arc_grid(cell, arc, corner, header)["loads"][0] for arc in description["arc"])

    # plan the edge runs and the searches
    edges = arc_benches(description, cell, netlist, corner, header)
    others = hidden_benches(description, netlist, corner, header, load)
    searches = constraint_searches(description, cell, netlist, corner, header)
    report(f"history spread of {cell} at {corner_name}: {len(edges) + len(others)} edge decks and "
           f"{len(searches)} searches on {workers} workers")

    records = []
    with characterize.Runner(workers, report=report) as runner:

        # run the edges, each deck's points in one job
        timed = [item for item in edges + others if item[0] != "pin_capacitance"]
        jobs = [characterize.Job(deck=deck, points=list(points), thresholds=thresholds)
                for _, _, _, deck, points in timed]
        for (kind, label, name, _, points), measured in zip(timed, runner.run(jobs)):
            quantity = QUANTITIES[kind][0]
            for point in points:
                records.append({"kind": kind, "bench": label, "history": name, "point": list(point),
                                "value": measured[point][quantity]})

        # measure pin capacitance, one edge a run
        capacitances = [item for item in others if item[0] == "pin_capacitance"]
        tasks = [(deck, deck.edge.related_pin, deck.edge.input, points[0][0])
                 for _, _, _, deck, points in capacitances]
        for (kind, label, name, _, points), values in zip(capacitances, runner.map(static._capacitance_run, tasks)):
            records.append({"kind": kind, "bench": label, "history": name, "point": list(points[0]),
                            "value": values["capacitance"]})

        # search the constraints
        for (key, _), value in zip(searches, runner.map(constraint._search_job, [task for _, task in searches])):
            kind, label, name, point = key
            records.append({"kind": kind, "bench": label, "history": name, "point": list(point), "value": value})
    return records


def rank(records, by="kind"):
    """Histories of each kind, or of each constraint table, strictest first, with the figures behind the order.

    At each bench and point the strictest value is the largest over the
    histories that ran there: the latest output, the largest constraint,
    the most energy or capacitance. A history's shortfall is how far its
    value lies below that. Histories rank by their worst shortfall, then
    by their mean shortfall, then in the order of the user guide. With
    `by` "table" the records of each constraint table rank apart, keyed by
    the table's name. Returns a dict by kind or table with the kind, the
    ranking, the spread (the largest difference between two histories at
    one point), each history's worst shortfall and the count of points
    where it did not apply, over the histories that serve the kind.
    """
    if by not in ("kind", "table"):
        raise SpreadError(f"records rank by kind or by table, not by {by!r}")
    groups = {}
    for record in records:
        if record["history"] not in history.HISTORIES or record["kind"] not in QUANTITIES:
            raise SpreadError(f"record {record} names an unknown history or kind")
        if not history.serves(record["history"], record["kind"]):
            raise SpreadError(f"record {record} names a history that serves no {record['kind']} bench")
        value = float(record["value"])
        if value != value:
            raise SpreadError(f"record {record} holds no number")
        if by == "table" and QUANTITIES[record["kind"]][0] != "constraint":
            continue
        group = record["kind"] if by == "kind" else record["bench"]
        point = (record["bench"], tuple(record["point"]), record.get("corner"))
        kinds, points = groups.setdefault(group, (set(), {}))
        kinds.add(record["kind"])
        points.setdefault(point, {})[record["history"]] = value

    result = {}
    for group, (kinds, points) in groups.items():
        if len(kinds) > 1:
            raise SpreadError(f"records of {group} name the kinds {', '.join(sorted(kinds))}")
        [kind] = kinds
        served = [name for name in history.HISTORIES if history.serves(name, kind)]
        shortfalls = {name: [] for name in served}
        spread, widest = 0.0, None
        for point, values in points.items():
            strictest = max(values.values())
            if strictest - min(values.values()) > spread:
                spread, widest = strictest - min(values.values()), point
            for name, value in values.items():
                shortfalls[name].append(strictest - value)
        ran = [name for name in served if shortfalls[name]]
        order = sorted(ran, key=lambda name: (max(shortfalls[name]), sum(shortfalls[name]) / len(shortfalls[name]),
                                              history.HISTORIES.index(name)))
        order += [name for name in served if name not in order]
        result[group] = {
            "kind": kind,
            "ranking": order,
            "spread": spread,
            "widest": widest,
            "worst_shortfall": {name: max(shortfalls[name]) for name in ran},
            "not_applicable": {name: len(points) - len(shortfalls[name]) for name in served},
            "points": len(points),
        }
    return result


def write(cell, records, ranking, tables=None, path=None):
    """Write the records and the rankings of a cell by kind and by table as JSON, and return the path."""
    path = path or OUTPUT / f"{cell}.json"
    project.write_whole(path, json.dumps({"cell": cell, "ranking": ranking, "tables": tables or {},
                                          "records": records}, indent=1))
    return path
