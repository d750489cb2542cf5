# Compact per-cell Liberty writer

import textwrap
from pathlib import Path

import jinja2

from goagelib import corners, project
from goagelib.char import kitdata, power
from goagelib.liberty.merge import CELL_FILE_BUDGET
from goagelib.liberty.model import LibertyError
from goagelib.liberty.write import format_value, write_item

TEMPLATES = project.TEMPLATES

# size past which a per-cell file is refused, as merge refuses it
BYTE_BUDGET = CELL_FILE_BUDGET

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def number(value):
    """Four significant digits, as short as they print."""
    text = f"{value:.4g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        text = f"{mantissa}e{int(exponent)}"
    return "0" if text in ("-0", "0") else text


def index_text(values):
    return ",".join(f"{value:.5g}" for value in values)


def rows_text(table):
    """Value rows, one line each, unindented and without spaces."""
    rows = ['"' + ",".join(number(value) for value in row) + '"' for row in table]
    return ",\\\n".join(rows)


def library_name(corner):
    return f"goagelib_{corner['name']}"


def render(data, run, aging=None):
    """Text of one cell's library from characterized data in library units.

    `data` holds cell, corner, header, description, arcs, capacitances and
    leakages in SI units, as characterize returns them. `aging` gives the
    mission profile of an aged corner's netlist, as `aging_record` returns it.
    """
    header = data["header"]
    corner = data["corner"]
    description = data["description"]
    time_scale = header.time_scale
    capacitance_scale = header.capacitance_scale
    template_indexes = {template["name"]: template["indexes"] for template in header.templates}

    # build output pins with their timing groups
    timings = {}
    for result in data["arcs"]:
        arc = result.arc
        slews = [value / time_scale for value in result.slews]
        loads = [value / capacitance_scale for value in result.loads]
        template = result.template
        indexes = template_indexes[template]
        tables = []
        for edge in arc["edge"]:
            for name in (f"cell_{edge['output']}", f"{edge['output']}_transition"):
                tables.append({
                    "name": name,
                    "template": template,
                    "index_1": None if _same(slews, indexes[0]) else index_text(slews),
                    "index_2": None if _same(loads, indexes[1]) else index_text(loads),
                    "rows": rows_text(result.tables[name] / time_scale),
                })
        order = {"cell_rise": 0, "rise_transition": 1, "cell_fall": 2, "fall_transition": 3}
        tables.sort(key=lambda table: order[table["name"]])
        timings.setdefault(arc["pin"], []).append({
            "when": arc.get("when"),
            "sdf_cond": arc.get("sdf_cond"),
            "related_pin": arc["related_pin"],
            "timing_sense": arc["timing_sense"],
            "timing_type": arc["timing_type"],
            "tables": tables,
        })

    # build output power groups beside the timing groups
    energy_scale = capacitance_scale * kitdata._unit_scale(header.units["voltage_unit"], "voltage_unit") ** 2
    powers = {}
    for result in data["arcs"]:
        if not result.power:
            continue
        arc = result.arc
        slews = [value / time_scale for value in result.slews]
        loads = [value / capacitance_scale for value in result.loads]
        template = power.output_template(header)
        indexes = template_indexes[template]
        for group in result.power:
            tables = [{"name": name, "template": template,
                       "index_1": None if _same(slews, indexes[0]) else index_text(slews),
                       "index_2": None if _same(loads, indexes[1]) else index_text(loads),
                       "rows": rows_text(group["tables"][name] / energy_scale)}
                      for name in ("rise_power", "fall_power") if name in group["tables"]]
            powers.setdefault(arc["pin"], []).append({"when": group["when"], "related_pin": arc["related_pin"],
                                                      "tables": tables})

    # build hidden power groups on the toggling input pins
    for result in data.get("hidden", []):
        entry = result.entry
        slews = [value / time_scale for value in result.slews]
        index = template_indexes[result.template][0]
        tables = [{"name": name, "template": result.template,
                   "index_1": None if _same(slews, index) else index_text(slews), "index_2": None,
                   "rows": rows_text([result.tables[name] / energy_scale])}
                  for name in ("rise_power", "fall_power") if name in result.tables]
        powers.setdefault(entry["pin"], []).append({"when": entry["when"], "related_pin": None,
                                                    "tables": tables})

    # build constraint groups on the constrained input pins
    for result in data.get("constraints", []):
        entry = result["constraint"]
        template = result["template"]
        defaults = template_indexes[template]
        indexes = [[value / time_scale for value in index] for index in result["indexes"]]
        tables = []
        for name in ("rise_constraint", "fall_constraint"):
            if name not in result["tables"] or name in result.get("missed", {}):
                continue
            tables.append({
                "name": name,
                "template": template,
                "index_1": None if _same(indexes[0], defaults[0]) else index_text(indexes[0]),
                "index_2": (None if len(indexes) < 2 or _same(indexes[1], defaults[1])
                            else index_text(indexes[1])),
                "rows": rows_text(result["tables"][name] / time_scale),
            })
        if not tables:
            continue
        timings.setdefault(entry["pin"], []).append({
            "when": None,
            "sdf_cond": None,
            "related_pin": entry["related_pin"],
            "timing_sense": None,
            "timing_type": entry["timing_type"],
            "tables": tables,
        })

    # Refuse a timing group that no kit group of the cell keys, or two that
    # one kit group keys, since OpenSTA would time either on the kit's table
    # when the kit's library is read first.
    refuse_unkeyed(data["cell"], corner["name"], timings)

    # build every pin in the description's order, with the kit cell's limits
    kit_cell = kitdata.cell_attributes(data["cell"], corner["name"])
    pins = []
    for name, pin in description["pins"].items():
        kit_pin = {attribute.name: format_value(attribute.value) for attribute in kit_cell["pins"].get(name, [])}
        attributes = []
        if pin["direction"] == "input":
            if pin.get("clock"):
                attributes.append(("clock", "true"))
            if "nextstate_type" in kit_pin:
                attributes.append(("nextstate_type", kit_pin["nextstate_type"]))
            capacitance = data["capacitances"][name]
            rise, fall = capacitance["rise"] / capacitance_scale, capacitance["fall"] / capacitance_scale
            attributes += [("capacitance", number((rise + fall) / 2)),
                           ("rise_capacitance", number(rise)),
                           ("fall_capacitance", number(fall))]
        else:
            attributes.append(("function", f'"{pin["function"]}"'))
        attributes += [(limit, kit_pin[limit]) for limit in kitdata.PIN_LIMITS if limit in kit_pin]
        pins.append({"name": name, "direction": pin["direction"], "attributes": attributes,
                     "timings": timings.get(name, []), "powers": powers.get(name, [])})

    # build the leakage states
    leakage_scale = header.leakage_scale
    states = [{"value": number(state["power"] / leakage_scale), "when": state["when"]}
              for state in data["leakages"]]
    average = sum(state["power"] for state in data["leakages"]) / len(data["leakages"])

    # take the ff or latch group from the description
    storage = None
    for kind in ("ff", "latch"):
        if kind in description:
            group = description[kind]
            storage = {"kind": kind, "variables": group["variables"],
                       "attributes": [(key, value) for key, value in group.items() if key != "variables"]}

    cell = {
        "name": data["cell"],
        "area": number(data["area"]),
        "attributes": [(attribute.name, format_value(attribute.value)) for attribute in kit_cell["cell"]],
        "leakage": number(average / leakage_scale),
        "leakage_states": states,
        "storage": storage,
        "pins": pins,
    }
    written_corner = {"name": corner["name"], "temp": number(corner["temp"]), "vdd": number(corner["vdd"])}
    text = _environment.get_template("library.lib.j2").render(
        comment=comment(data["cell"], corner, run, project_path(data["netlist"]), aging),
        library=library_name(corner),
        header="".join(write_item(item, indent="") for item in kitdata.written_header(header, written_corner)),
        cell=cell,
    )
    return text


def comment(cell, corner, run, netlist, aging=None):
    """Header comment: what wrote the file, from which netlist, under which profile, and any extrapolation."""
    if corner["aged"]:
        if aging is None:
            raise LibertyError(f"{cell} at {corner['name']} is aged, but no mission profile was given")
        source = f"aged, by the stress-probability method under mission profile {aging['profile']}"
    else:
        source = "fresh kit subcircuit"
    lines = [f"/* {cell} at {corner['name']}: generated by goagelib, do not edit.",
             f"   Run: {run}",
             f"   Netlist: {netlist} ({source})"]

    # name the profile's probabilities and shift table, so that two profiles' files differ
    if corner["aged"]:
        probabilities = ", ".join(f"{pin} {value:g}" for pin, value in aging["probabilities"])
        lines += [f"   Mission profile {aging['profile']}, probability high: {probabilities}",
                  f"   Shift table sha256: {aging['digest']}"]

    # say why a corner past the kit's hottest library is extrapolated
    notes = corners.temperature_notes(corner)
    if notes:
        lines.append("")
        for note in notes:
            lines += ["   " + line for line in textwrap.wrap(note, 88)]
    return "\n".join(lines) + " */"


def written_key(pin, group):
    """Matching keys of a timing group that render is about to write."""
    return kitdata.matching_key(pin, group["related_pin"], group["timing_type"], group["timing_sense"],
                                group["when"], group["sdf_cond"])


def refuse_unkeyed(cell, corner_name, timings):
    """Raise LibertyError unless each timing group matches one kit group of the cell alone."""
    kit_keys = set(kitdata.timing_keys(cell, corner_name))
    seen = set()
    for pin, groups in timings.items():
        for group in groups:
            key = written_key(pin, group)
            described = (f"{cell} {pin} {key[2]} from {key[1]}" + (f" when {key[4]}" if key[4] else "")
                         + (f" {key[3]}" if key[3] else ""))
            if key not in kit_keys:
                raise LibertyError(f"{described} at {corner_name} has no kit timing group with its keys "
                                   f"(related pin, type, sense, when and sdf_cond), so OpenSTA would time "
                                   f"it on the kit's table beside the kit's library")
            if key in seen:
                raise LibertyError(f"{described} at {corner_name} is written twice")
            seen.add(key)


def project_path(path):
    """Path as the checkout names it, so that a header reads the same in every clone."""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(project.ROOT):
        return path.relative_to(project.ROOT)
    return path


def _same(values, index):
    return len(values) == len(index) and all(number(a) == number(b) for a, b in zip(values, index))


def write(data, path, run, aging=None):
    """Write one cell's library, refusing a file over the byte budget."""
    text = render(data, run, aging)
    size = len(text.encode())
    if size > BYTE_BUDGET:
        raise LibertyError(f"{data['cell']} at {data['corner']['name']} would take {size} bytes, "
                           f"over the {BYTE_BUDGET} byte budget of a per-cell file")
    project.write_whole(path, text)
    return size
