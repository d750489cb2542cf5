# Constraint tables at unseen points

import dataclasses
import os

from goagelib import corners
from goagelib.char import characterize, constraint, kitdata
from goagelib.liberty import LibertyError, find, get, parse
from goagelib.verify import direct, paths, pending


class ConstraintCheckError(RuntimeError):
    """A library or table that the check can't read."""


def _numbers(attribute, what):
    text = ",".join(str(value) for value in attribute.values)
    try:
        return [float(item) for item in text.replace('"', "").replace("\\", "").split(",") if item.strip()]
    except ValueError:
        raise ConstraintCheckError(f"{what} can't be read") from None


def read_table(library, cell, pin, related_pin, timing_type, table_name):
    """Indexes and rows of one constraint table of a library, in seconds."""
    scale = kitdata._unit_scale(str(get(library, "time_unit")).strip('"'), "time_unit")
    cell_group = find(library, "cell", cell)
    pin_group = find(cell_group, "pin", pin) if cell_group is not None else None
    if pin_group is None:
        raise ConstraintCheckError(f"library has no pin {pin} of {cell}")
    templates = {str(group.args[0]): group for group in library.groups()
                 if group.kind in ("lu_table_template", "power_lut_template")}
    for timing in pin_group.groups("timing"):
        if (str(get(timing, "related_pin", "")).strip('"') != related_pin
                or str(get(timing, "timing_type", "")) != timing_type):
            continue
        table = find(timing, table_name)
        if table is None:
            break
        template = templates.get(str(table.args[0]))
        indexes = []
        for number in (1, 2):
            own = table.attributes(f"index_{number}")
            source = own[0] if own else (template.attributes(f"index_{number}")[0]
                                         if template is not None and template.attributes(f"index_{number}")
                                         else None)
            if source is not None:
                indexes.append([value * scale for value in _numbers(source, f"index_{number}")])
        values = table.attributes("values")
        if not values or not indexes:
            raise ConstraintCheckError(f"{timing_type} {table_name} of {pin} has no values or index")
        flat = [value * scale for value in _numbers(values[0], f"values of {timing_type} {table_name}")]
        width = len(indexes[1]) if len(indexes) == 2 else len(indexes[0])
        if len(flat) != width * (len(indexes[0]) if len(indexes) == 2 else 1):
            raise ConstraintCheckError(f"{timing_type} {table_name} of {pin} holds {len(flat)} values, "
                                       f"not its index size")
        rows = [flat[start:start + width] for start in range(0, len(flat), width)]
        return indexes, rows
    raise ConstraintCheckError(f"library has no {timing_type} {table_name} of {pin} from {related_pin}")


def _search(task):
    value, runs, _ = constraint.search(task)
    return value, runs


def check(library_path, corner_name, netlist=None, cells=None, workers=None):
    """Items comparing every constraint table with direct searches at unseen points.

    Checks each named cell, or each cell of the library whose description
    has constraints, on its own netlist at the corner. A netlist given by
    name serves one cell alone.
    """
    try:
        library = parse(library_path)
    except (OSError, LibertyError) as error:
        raise ConstraintCheckError(f"library {library_path} can't be read: {error}") from error
    corner = corners.get(corner_name)
    if cells is None:
        cells = [str(group.args[0]) for group in library.groups("cell")
                 if characterize.description(str(group.args[0])).get("constraint")]
    if not cells:
        raise ConstraintCheckError(f"library {library_path} holds no cell with constraints")
    if netlist is not None and len(cells) > 1:
        raise ConstraintCheckError(f"one netlist was named for {len(cells)} cells: {', '.join(cells)}")

    # plan the direct searches of every cell
    plans, items = [], []
    for cell in cells:
        cell_netlist = netlist if netlist is not None else paths.default_netlist(corner_name, cell)
        cell_plans, cell_items = _plan(library, cell, corner_name, corner, cell_netlist)
        plans += cell_plans
        items += cell_items

    # run the searches side by side
    with characterize.Runner(workers or os.cpu_count() or 1) as runner:
        results = runner.map(_search, [plan[-1] for plan in plans])

    for (cell, entry, name, point, written, chosen, _), found in zip(plans, results):
        error, passed = constraint.compare(written, found)
        slews = " ".join(f"{value * 1e12:.1f}" for value in point)
        items.append({
            "name": f"{cell} {entry['pin']} {entry['timing_type']} {name} at slews {slews} ps, "
                    f"{direct.history_text([chosen])}",
            "passed": passed,
            "figures": f"table {written * 1e12:.2f} ps, direct search {found * 1e12:.2f} ps, "
                       f"error {error * 1e12:+.2f} ps (bound {constraint.BOUND_PERCENT:g}% or "
                       f"{constraint.BOUND_SECONDS * 1e12:g} ps)",
            "table": written, "direct": found, "error": error,
        })
    return items


def _plan(library, cell, corner_name, corner, netlist):
    """Direct searches at the unseen points of one cell's written tables, and items of those left out.

    A table that the library leaves out must stand in the pending list.
    """
    description = characterize.description(cell)
    header = kitdata.header(cell, corner_name)
    thresholds = header.measurement_thresholds()
    plans, items = [], []
    listed = {key for key, _ in pending.rows()}
    for entry in description.get("constraint", []):
        for table in entry["tables"]:
            try:
                indexes, rows = read_table(library, cell, entry["pin"], entry["related_pin"],
                                           entry["timing_type"], table["name"])
            except ConstraintCheckError as error:
                key = f"arc:{cell}/{corner_name}/{entry['pin']}/{entry['timing_type']}"
                if key not in listed or "has no" not in str(error):
                    raise
                items.append({"name": f"{cell} {entry['pin']} {entry['timing_type']} {table['name']}",
                              "passed": True, "figures": f"left out of the library and listed as {key}"})
                continue
            try:
                probe = constraint.table_check(description, cell, entry, table, header.smallest_slew)
            except constraint.ConstraintError as error:
                items.append({"name": f"{cell} {entry['pin']} {entry['timing_type']} {table['name']}",
                              "passed": False, "figures": f"can't be checked: {error}"})
                continue
            probe = dataclasses.replace(probe, spacing=direct.SPACING)
            text = constraint.render(description, probe, netlist, corner)
            for point in constraint.unseen_points(indexes):
                written = constraint.interpolate(indexes, rows, point)
                constrained, related = (point[0], point[1]) if len(point) == 2 else (point[0], point[0])
                plans.append((cell, entry, table["name"], point, written, probe.plan.history,
                              (text, probe, corner, related, constrained, thresholds, written)))
    return plans, items
