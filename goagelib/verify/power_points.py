# Power tables at unseen points

import os
from dataclasses import dataclass, field
from pathlib import Path

from goagelib import corners, ngspice
from goagelib.char import bench, characterize, kitdata, lookup, power
from goagelib.liberty import LibertyError, get, parse, unquote
from goagelib.verify import direct, paths, pending

# bound of the specification, 5% of the direct value or 1 fJ, whichever is larger
BOUND_PERCENT = 5.0
BOUND_JOULES = 1e-15

# Place every unseen point 35% into its interval. Refinement measures and
# inserts midpoints only, so no characterization run sits there.
SHARE = 0.35

# index variables of the power templates, slew first
SLEW_VARIABLE = "input_transition_time"
LOAD_VARIABLE = "total_output_net_capacitance"

KINDS = ("output", "hidden")
TABLE_NAMES = ("rise_power", "fall_power")

# dimensions of each kind's tables
DIMENSIONS = {"output": 2, "hidden": 1}


class PowerCheckError(RuntimeError):
    """A library, table or leakage state that the check can't read."""


def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


def _count(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def _text(value):
    """Plain text of an attribute value, or None."""
    return None if value is None else unquote(value).strip()


# Points, interpolation and bound

def unseen_points(indexes):
    """Fixed off-grid points of a table, each 35% into an interval.

    A table of slews and loads gets three points: 35% into the second slew
    interval at the second load, the second slew 35% into the second load
    interval, and 35% into the last interval of both. A table of slews alone
    gets 35% into its second and its last interval.
    """
    for index in indexes:
        if len(index) < 3 or any(high <= low for low, high in zip(index[:-1], index[1:])):
            raise PowerCheckError(f"index {list(index)} needs three or more rising values")

    # place a value 35% into an interval
    def inside(index, interval):
        return index[interval] + SHARE * (index[interval + 1] - index[interval])

    # take the second and last interval of each axis
    if len(indexes) == 1:
        slews = indexes[0]
        points = [(inside(slews, 1),), (inside(slews, len(slews) - 2),)]
    elif len(indexes) == 2:
        slews, loads = indexes
        points = [(inside(slews, 1), loads[1]), (slews[1], inside(loads, 1)),
                  (inside(slews, len(slews) - 2), inside(loads, len(loads) - 2))]
    else:
        raise PowerCheckError(f"a table of {len(indexes)} indexes is no power table")

    # drop a repeat, which a table of three slews gives
    return list(dict.fromkeys(points))


def interpolate(indexes, rows, point):
    """Linear or bilinear value of a table at a point inside its grid, as a timing tool reads it."""
    try:
        return lookup.interpolate(indexes, rows, point)
    except ValueError as error:
        raise PowerCheckError(str(error)) from None


def compare(table, direct, percent=BOUND_PERCENT, joules=BOUND_JOULES):
    """Error of a table value against a direct run in joules, its bound, and whether it lies within."""
    error = table - direct
    bound = max(abs(direct) * percent / 100.0, joules)
    return {"table": table, "direct": direct, "error": error, "bound": bound, "passed": abs(error) <= bound}


def worst(records):
    """Record whose error takes the largest share of its bound."""
    return max(records, key=lambda record: abs(record["error"]) / record["bound"])


# Library reading

def read_library(path):
    """Parsed library, or PowerCheckError when the file is missing or garbled."""
    try:
        return parse(path)
    except (OSError, LibertyError) as error:
        raise PowerCheckError(f"library {path} can't be read: {error}") from error


def library_scales(library):
    """Scales from the library's units to seconds, farads, joules and watts.

    The energy unit of power tables is the capacitance unit times the voltage
    unit squared.
    """
    try:
        time = kitdata._unit_scale(_text(get(library, "time_unit")), "time_unit")
        voltage = kitdata._unit_scale(_text(get(library, "voltage_unit")), "voltage_unit")
        leakage = kitdata._unit_scale(_text(get(library, "leakage_power_unit")), "leakage_power_unit")
        load = get(library, "capacitive_load_unit")
        if not isinstance(load, list) or len(load) != 2:
            raise PowerCheckError(f"capacitive_load_unit {load!r} is not a number and a unit")
        capacitance = float(load[0]) * kitdata.SCALE[_text(load[1]).lower()]
    except (LibertyError, kitdata.KitDataError, ValueError, KeyError) as error:
        raise PowerCheckError(f"library units can't be read: {error}") from error
    return {"time": time, "capacitance": capacitance, "energy": capacitance * voltage ** 2,
            "leakage": leakage}


def _numbers(attribute, what):
    """Numbers of an index or values attribute, across its quoted rows."""
    text = ",".join(str(value) for value in attribute.values)
    try:
        return [float(item) for item in text.replace('"', "").replace("\\", "").split(",") if item.strip()]
    except ValueError:
        raise PowerCheckError(f"{what} can't be read") from None


def power_templates(library):
    """Variables and index vectors of every power_lut_template, by name, in library units."""
    templates = {}
    for group in library.groups("power_lut_template"):
        name = str(group.name)
        variables = []
        for number in (1, 2, 3):
            variable = get(group, f"variable_{number}", None)
            if variable is not None:
                variables.append(_text(variable))
        indexes = []
        for number in range(1, len(variables) + 1):
            found = group.attributes(f"index_{number}")
            indexes.append(_numbers(found[0], f"index_{number} of template {name}") if found else None)
        templates[name] = {"variables": variables, "indexes": indexes}
    return templates


def read_table(table, templates, scales):
    """Index vectors and rows of one power table, in seconds, farads and joules."""
    name = _text(table.name)
    template = templates.get(name)
    if template is None:
        raise PowerCheckError(f"template {name} is no power_lut_template of the library")
    variables = template["variables"]
    if not variables or variables != [SLEW_VARIABLE, LOAD_VARIABLE][:len(variables)]:
        raise PowerCheckError(f"template {name} is indexed by {', '.join(variables) or 'nothing'}, "
                              f"not by slew and load")

    # take each index from the table, or else from its template
    indexes = []
    for number, variable in enumerate(variables, start=1):
        own = table.attributes(f"index_{number}")
        values = _numbers(own[0], f"index_{number}") if own else template["indexes"][number - 1]
        if values is None:
            raise PowerCheckError(f"index_{number} is given by neither the table nor template {name}")
        scale = scales["time"] if variable == SLEW_VARIABLE else scales["capacitance"]
        indexes.append([value * scale for value in values])

    # split the values into rows of the last index's length
    found = table.attributes("values")
    if len(found) != 1:
        raise PowerCheckError(f"the table holds {len(found)} values attributes, not one")
    flat = [value * scales["energy"] for value in _numbers(found[0], "values")]
    width = len(indexes[-1])
    height = len(indexes[0]) if len(indexes) == 2 else 1
    if len(flat) != width * height:
        raise PowerCheckError(f"the table holds {len(flat)} values, not {height} by {width}")
    rows = [flat[start:start + width] for start in range(0, len(flat), width)]
    return indexes, rows


def power_tables(cell_group, templates, scales):
    """Every table of a cell's internal_power groups.

    Each record gives the kind, pin, related pin, when and table name, with
    the indexes and rows, or the error that kept the table from being read.
    A group with a related pin is output power and one without is hidden.
    """
    records = []
    for pin in cell_group.groups("pin"):
        for group in pin.groups("internal_power"):
            related_pin = _text(get(group, "related_pin", None))
            when = _text(get(group, "when", None))
            kind = "output" if related_pin else "hidden"
            tables = group.groups()
            for pin_name in map(str, pin.args):
                base = {"kind": kind, "pin": pin_name, "related_pin": related_pin, "when": when}
                if not tables:
                    records.append(dict(base, table=None, error="the internal_power group holds no table"))
                for table in tables:
                    record = dict(base, table=table.kind)
                    try:
                        if table.kind not in TABLE_NAMES:
                            raise PowerCheckError(f"{table.kind} is no rise_power or fall_power table")
                        indexes, rows = read_table(table, templates, scales)
                        if len(indexes) != DIMENSIONS[kind]:
                            raise PowerCheckError(f"{kind} power tables have {DIMENSIONS[kind]} indexes, "
                                                  f"not {len(indexes)}")
                        record.update(indexes=indexes, rows=rows)
                    except PowerCheckError as error:
                        record["error"] = f"line {table.line}: {error}" if table.line else str(error)
                    records.append(record)
    return records


def leakage_states(cell_group, scale):
    """Leakage states of a cell as state_leakage takes them, in watts."""
    states = []
    for group in cell_group.groups("leakage_power"):
        when, value = _text(get(group, "when", None)), _text(get(group, "value", None))
        if not when or value is None:
            raise PowerCheckError(f"a leakage_power group of {cell_group.name} at line {group.line} "
                                  f"lacks its when or value")
        try:
            states.append({"when": when, "power": float(value) * scale})
        except ValueError:
            raise PowerCheckError(f"leakage_power value {value!r} of {cell_group.name} "
                                  f"when {when} is not a number") from None
    if not states:
        raise PowerCheckError(f"cell {cell_group.name} has no leakage_power states")
    return states


# Planning

def label(key):
    """Readable name of a table from its kind, pin, related pin, when and table name."""
    kind, pin, related_pin, when, table = key
    text = f"{pin} {table or 'internal_power'}"
    if related_pin:
        text += f" from {related_pin}"
    if when:
        text += f" when {when}"
    return text


def expected_tables(description):
    """Power tables that a description produces, each with the edges whose runs give it.

    Output tables map to their arc, edge number and the side states of their
    power group, hidden tables to their entry and the edge direction.
    """
    expected = {}
    for arc in description.get("arc", []):
        try:
            groups = power.arc_power_groups(description, arc)
        except power.PowerError as error:
            raise PowerCheckError(str(error)) from None
        for when, edges in groups:
            for number, states in edges.items():
                key = ("output", arc["pin"], arc["related_pin"], when, f"{arc['edge'][number]['output']}_power")
                if key in expected:
                    raise PowerCheckError(f"two edges of the description give {label(key)}")
                expected[key] = (arc, number, states)
    for entry in description.get("hidden", []):
        for direction in entry["edges"]:
            if direction not in ("rise", "fall"):
                raise PowerCheckError(f"hidden group {entry['pin']} '{entry['when']}' has an edge "
                                      f"{direction!r}, not rise or fall")
            key = ("hidden", entry["pin"], None, entry["when"], f"{direction}_power")
            if key in expected:
                raise PowerCheckError(f"two hidden groups of the description give {label(key)}")
            expected[key] = (entry, direction)
    return expected


def table_edges(description, key, source):
    """Edges whose runs give a table, one for each side state, with the histories characterization takes."""
    if key[0] == "output":
        arc, number, states = source
        try:
            return [edge for index, edge in characterize.arc_edges(description, arc)
                    if index == number and edge.index in states]
        except characterize.CharacterizationError as error:
            raise PowerCheckError(str(error)) from None
    entry, direction = source
    try:
        return [edge for edge_direction, edge in power.hidden_edges(description, entry) if edge_direction == direction]
    except power.PowerError as error:
        raise PowerCheckError(str(error)) from None


@dataclass
class Probe:
    """One table's unseen points and the decks whose runs give them.

    `load` is the load of every hidden run. Output runs take the load of
    their point.
    """

    cell: str
    key: tuple
    indexes: list
    rows: list
    points: list
    decks: list
    description: dict
    leakages: list
    load: float = None
    tasks: list = field(default_factory=list)


def plan_cell(cell_group, corner, netlist, templates, scales):
    """Items of tables that can't be checked, and probes of those that can, for one cell."""
    cell = str(cell_group.name)

    # read the description, the prologue slew, the leakage states and the tables
    description = characterize.description(cell)
    smallest_slew = kitdata.header(cell, corner["name"]).smallest_slew
    leakages = leakage_states(cell_group, scales["leakage"])
    netlist = Path(netlist) if netlist is not None else paths.default_netlist(corner["name"], cell)
    if not netlist.is_file():
        raise PowerCheckError(f"netlist {netlist} not found")
    expected = expected_tables(description)
    records = power_tables(cell_group, templates, scales)
    if not records:
        raise PowerCheckError(f"cell {cell} holds no power table")

    # match the library's tables with the description's
    items, found = [], {}
    listed = set()
    for record in records:
        key = (record["kind"], record["pin"], record["related_pin"], record["when"], record["table"])
        listed.add(key)
        name = f"{cell} {label(key)}"
        if "error" in record:
            items.append(_item(name, False, f"can't be read: {record['error']}", kind=record["kind"]))
        elif key not in expected:
            items.append(_item(name, False, f"is in the library but cells/{cell}.toml does not produce it",
                               kind=record["kind"]))
        elif key in found:
            items.append(_item(name, False, "stands twice in the library", kind=record["kind"]))
        else:
            found[key] = record
    # pass a left-out arc's tables only where the pending list names the arc
    pending_keys = {key for key, _ in pending.rows()}
    for key in expected:
        if key not in listed:
            arc = expected[key][0]
            row = (f"arc:{cell}/{corner['name']}/{arc['pin']}/{arc['related_pin']}/{arc['timing_type']}"
                   if key[0] == "output" else None)
            if row in pending_keys:
                items.append(_item(f"{cell} {label(key)}", True,
                                   f"left out of the library and listed as {row}", kind=key[0]))
                continue
            items.append(_item(f"{cell} {label(key)}", False,
                               f"cells/{cell}.toml produces it but the library lacks it", kind=key[0]))

    # load the hidden runs with the smallest load of the output power grid
    loads = [record["indexes"][1][0] for key, record in found.items() if key[0] == "output"]
    hidden_load = min(loads) if loads else None

    # render a deck for every side state of each table that can be checked
    probes = []
    for key, record in found.items():
        name = f"{cell} {label(key)}"
        if key[0] == "hidden" and hidden_load is None:
            items.append(_item(name, False, "no output power table of the cell gives the load of its hidden runs",
                               kind="hidden"))
            continue
        try:
            points = unseen_points(record["indexes"])
        except PowerCheckError as error:
            items.append(_item(name, False, f"can't be checked: {error}", kind=key[0]))
            continue
        try:
            decks = [bench.render(description, edge, netlist, corner, smallest_slew, direct.SPACING)
                     for edge in table_edges(description, key, expected[key])]
        except (PowerCheckError, bench.BenchError) as error:
            items.append(_item(name, False, f"can't be checked: {error}", kind=key[0]))
            continue
        probes.append(Probe(cell=cell, key=key, indexes=record["indexes"], rows=record["rows"], points=points,
                            decks=decks, description=description, leakages=leakages,
                            load=hidden_load if key[0] == "hidden" else None))
    return items, probes


# Runs

def _run_deck(task):
    """Run one deck's points in this worker's session, keeping each failure's message."""
    deck, points, thresholds = task
    results, simulated = {}, 0
    for slew, load in points:
        before = ngspice.session().runs
        try:
            results[(slew, load)] = bench.run_point(deck, slew, load, thresholds)
        except (bench.BenchError, ngspice.SimulationError) as error:
            results[(slew, load)] = str(error)
        simulated += ngspice.session().runs - before
    return results, simulated


def run_at(probe, point):
    """Slew and load of the runs of an unseen point."""
    if probe.load is not None:
        return point[0], probe.load
    return point[0], point[1]


def point_text(probe, point):
    slew, load = run_at(probe, point)
    return f"slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"


def state_text(edge):
    """Levels of a run's start state."""
    return " ".join(f"{pin}={level}" for pin, level in edge.state)


def direct_energy(probe, deck, values):
    """Internal energy of one side state's run at a point, less its end state's leakage."""
    if isinstance(values, str):
        raise PowerCheckError(f"run failed: {values}")
    try:
        leakage = power.state_leakage(probe.leakages, power.end_values(probe.description, deck.edge, values["levels"]))
    except power.PowerError as error:
        raise PowerCheckError(str(error)) from error
    return power.internal_energy(values, leakage)


def probe_items(probe, measured):
    """Items of one table, each side state's run at each point against the table's interpolation.

    `measured` holds the results of each deck by slew and load, or the
    message of a failed run.
    """
    items = []
    for point in probe.points:
        for deck, values in zip(probe.decks, measured):
            name = (f"{probe.cell} {label(probe.key)} at {point_text(probe, point)}, "
                    f"state {state_text(deck.edge)}, {direct.history_text([deck.edge.history])}")
            try:
                energy = direct_energy(probe, deck, values[run_at(probe, point)])
                table = interpolate(probe.indexes, probe.rows, point)
            except PowerCheckError as error:
                items.append(_item(name, False, str(error), kind=probe.key[0]))
                continue
            record = compare(table, energy)
            items.append(_item(name, record.pop("passed"), _figures(record), kind=probe.key[0],
                               point=point, **record))
    return items


def _figures(record):
    percent = (f"{record['error'] / abs(record['direct']) * 100:+.2f}%" if record["direct"] != 0
               else "no share of a zero value")
    return (f"table {record['table'] * 1e15:.4f} fJ, direct {record['direct'] * 1e15:.4f} fJ, "
            f"error {record['error'] * 1e15:+.4f} fJ ({percent}), bound {record['bound'] * 1e15:.4f} fJ "
            f"({BOUND_PERCENT:g}% or {BOUND_JOULES * 1e15:g} fJ)")


def summary(kind, items):
    """Worst point of one table kind, passing only when every item of the kind passes."""
    mine = [item for item in items if item.get("kind") == kind]
    points = [item for item in mine if "error" in item]
    others = sum(not item["passed"] for item in mine if "error" not in item)
    passing = sum(item["passed"] for item in points)
    name = f"{kind} power at unseen points"
    unchecked = f", and {_count(others, f'other {kind} item')} failed" if others else ""
    if not points:
        return _item(name, False, f"no {kind} power point was compared{unchecked}", kind=kind)
    top = worst(points)
    figures = f"worst at {top['name']}: {_figures(top)}; {passing} of {_count(len(points), 'point')} passed"
    return _item(name, passing == len(points) and not others, figures + unchecked, kind=kind, worst=top)


def check(library_path, corner_name, netlist=None, workers=None):
    """Items comparing every power table of a library with direct runs at unseen points.

    Each side state's run at a point is compared with the table of the
    group that its state selects. The netlist defaults to
    build/netlist/CORNER/CELL.sp of each cell. Raises PowerCheckError when
    the library itself can't be read.
    """
    library = read_library(library_path)
    scales = library_scales(library)
    templates = power_templates(library)
    corner = corners.get(corner_name)
    cell_groups = library.groups("cell")
    if not cell_groups:
        raise PowerCheckError(f"library {library_path} holds no cell")

    # plan the runs of every table of every cell
    items, probes = [], []
    for cell_group in cell_groups:
        cell = str(cell_group.name)
        try:
            cell_items, cell_probes = plan_cell(cell_group, corner, netlist, templates, scales)
            thresholds = kitdata.header(cell, corner_name).measurement_thresholds() if cell_probes else None
        except (PowerCheckError, characterize.CharacterizationError, kitdata.KitDataError,
                bench.BenchError, power.PowerError, OSError) as error:
            items.append(_item(f"{cell} power tables", False, f"can't be checked: {error}", kind=None))
            continue
        items.extend(cell_items)
        for probe in cell_probes:
            runs = [run_at(probe, point) for point in probe.points]
            for deck in probe.decks:
                probe.tasks.append((deck, runs, thresholds))
        probes.extend(cell_probes)

    # run every deck on one pool
    tasks = [task for probe in probes for task in probe.tasks]
    results = []
    if tasks:
        with characterize.Runner(workers or os.cpu_count() or 1) as runner:
            results = runner.map(_run_deck, tasks)

    # compare each probe's runs with its table
    position = 0
    for probe in probes:
        items.extend(probe_items(probe, results[position:position + len(probe.tasks)]))
        position += len(probe.tasks)

    # give the worst point of each kind
    items.extend([summary(kind, items) for kind in KINDS])
    return items
