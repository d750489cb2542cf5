# Header values and grids from the kit

import re
from dataclasses import dataclass

from goagelib import kit
from goagelib.liberty import tree
from goagelib.liberty.merge import header_items
from goagelib.liberty.model import Attribute, Group

# header attributes that every bench and every written file takes from the kit
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
         "leakage_power_unit")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

# header attributes that stamp the kit's own file and its release, which
# goagelib's files don't take
RELEASE = ("comment", "date", "revision")

# cell and pin attributes that a written cell takes from the kit's cell as the kit writes them
CELL_ATTRIBUTES = ("cell_footprint",)
PIN_LIMITS = ("max_transition", "min_capacitance", "max_capacitance")
PIN_ATTRIBUTES = ("nextstate_type", *PIN_LIMITS)

SCALE = {"ns": 1e-9, "ps": 1e-12, "pf": 1e-12, "ff": 1e-15, "pw": 1e-12, "nw": 1e-9, "uw": 1e-6,
         "v": 1.0, "mv": 1e-3, "ua": 1e-6, "ma": 1e-3, "kohm": 1e3, "ohm": 1.0}


class KitDataError(RuntimeError):
    """A header value or index that is missing or can't be read."""


@dataclass
class Header:
    """Units, thresholds and templates of a kit library."""

    corner: str
    units: dict
    capacitive_load_unit: tuple
    thresholds: dict
    templates: list
    items: list

    @property
    def time_scale(self):
        return _unit_scale(self.units["time_unit"], "time_unit")

    @property
    def capacitance_scale(self):
        number, unit = self.capacitive_load_unit
        return float(number) * SCALE[unit.lower()]

    @property
    def leakage_scale(self):
        return _unit_scale(self.units["leakage_power_unit"], "leakage_power_unit")

    @property
    def smallest_slew(self):
        """Least slew of every index by transition, in seconds, at which prologue edges run."""
        slews = [index[0] for template in self.templates
                 for variable, index in zip(template["variables"], template["indexes"])
                 if variable.endswith("transition") or variable == "input_transition_time"]
        if not slews:
            raise KitDataError(f"the kit header of {self.corner} has no template indexed by slew")
        return min(slews) * self.time_scale

    def measurement_thresholds(self):
        """Thresholds in the form that the edge measurement takes."""
        values = self.thresholds
        return {
            "input": {"rise": values["input_threshold_pct_rise"], "fall": values["input_threshold_pct_fall"]},
            "output": {"rise": values["output_threshold_pct_rise"], "fall": values["output_threshold_pct_fall"]},
            "slew_lower": {"rise": values["slew_lower_threshold_pct_rise"],
                           "fall": values["slew_lower_threshold_pct_fall"]},
            "slew_upper": {"rise": values["slew_upper_threshold_pct_rise"],
                           "fall": values["slew_upper_threshold_pct_fall"]},
            "slew_derate": values["slew_derate_from_library"],
        }


def _unit_scale(text, name):
    found = re.fullmatch(r"\s*\"?\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*\"?\s*", str(text))
    if not found or found.group(2).lower() not in SCALE:
        raise KitDataError(f"unit {name} = {text!r} can't be read")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def _number(group, name, source):
    value = tree.get(group, name, None)
    if value is None:
        raise KitDataError(f"{source} lacks header attribute {name}")
    try:
        return float(str(value).strip('"'))
    except ValueError:
        raise KitDataError(f"{source}: {name} = {value!r} is not a number") from None


def _index(group, name, source):
    """Read an index vector as floats."""
    attribute = tree.get_attr(group, name)
    if attribute is None:
        return None
    text = ",".join(str(value) for value in attribute.values)
    try:
        return [float(item) for item in text.replace('"', "").split(",") if item.strip()]
    except ValueError:
        raise KitDataError(f"{source}: {name} of {group.kind} {group.args} can't be read") from None


def header(cell, corner):
    """Header of the kit library that serves a corner, read with one cell's slice."""
    library = kit.kit_cell_library(cell, corner)
    source = str(kit.liberty_path(corner))

    # read units and thresholds
    units = {}
    for name in UNITS:
        value = tree.get(library, name, None)
        if value is None:
            raise KitDataError(f"{source} lacks header attribute {name}")
        units[name] = str(value).strip('"')
        _unit_scale(units[name], name)
    load_unit = tree.get_attr(library, "capacitive_load_unit")
    if load_unit is None or len(load_unit.values) != 2:
        raise KitDataError(f"{source} lacks capacitive_load_unit")
    capacitive = (str(load_unit.values[0]), str(load_unit.values[1]).strip('"'))
    if capacitive[1].lower() not in SCALE:
        raise KitDataError(f"{source}: capacitive_load_unit {capacitive} can't be read")
    thresholds = {name: _number(library, name, source) for name in THRESHOLDS}

    # keep the templates with their index vectors
    templates = []
    for group in library.groups():
        if group.kind in ("lu_table_template", "power_lut_template"):
            variables = [str(tree.get(group, f"variable_{n}", "")) for n in (1, 2, 3)]
            indexes = [_index(group, f"index_{n}", source) for n in (1, 2, 3)]
            templates.append({"kind": group.kind, "name": str(group.args[0]),
                              "variables": [v for v in variables if v],
                              "indexes": [i for i in indexes if i is not None]})

    # require the default limits and the values that each corner replaces
    for name in ("default_max_transition", "default_max_capacitance", "nom_process", "nom_temperature",
                 "nom_voltage"):
        _number(library, name, source)
    operating = tree.find(library, "operating_conditions")
    if operating is None or tree.get(library, "default_operating_conditions", None) is None:
        raise KitDataError(f"{source} lacks header group operating_conditions or default_operating_conditions")
    _number(operating, "process", source)
    return Header(corner=corner, units=units, capacitive_load_unit=capacitive,
                  thresholds=thresholds, templates=templates, items=header_items(library))


def written_header(header, corner):
    """Header items of a written library: the kit's, with the corner's own values in their place.

    The kit's release stamps are left out. `corner` holds the name, `temp`
    and `vdd` of a specification corner, written in the form `number` gives.
    """
    items = []
    for item in header.items:
        name = item.kind if isinstance(item, Group) else item.name
        if name in RELEASE:
            continue
        if name == "nom_temperature":
            items.append(Attribute(name, corner["temp"]))
        elif name == "nom_voltage":
            items += [Attribute(name, corner["vdd"]),
                      Attribute("voltage_map", ["VDD", corner["vdd"]], complex=True),
                      Attribute("voltage_map", ["VSS", "0"], complex=True)]
        elif name == "operating_conditions":
            items.append(Group(name, [corner["name"]], [Attribute("process", tree.get(item, "process")),
                                                       Attribute("temperature", corner["temp"]),
                                                       Attribute("voltage", corner["vdd"])]))
        elif name == "default_operating_conditions":
            items.append(Attribute(name, corner["name"]))
        else:
            items.append(item)
    return items


def cell_attributes(cell, corner):
    """Footprint of a kit cell and the limits and next-state type of each pin, as the kit writes them.

    Returns the cell's attributes and a list for each pin. A limit that
    is not a number stops the run.
    """
    library = kit.kit_cell_library(cell, corner)
    source = str(kit.liberty_path(corner))
    cell_group = tree.require(library, "cell", cell)
    found = {"cell": [attribute for name in CELL_ATTRIBUTES for attribute in cell_group.attributes(name)],
             "pins": {}}
    for pin in cell_group.groups("pin"):
        attributes = [attribute for name in PIN_ATTRIBUTES for attribute in pin.attributes(name)]
        for attribute in attributes:
            if attribute.name in PIN_LIMITS:
                _number(pin, attribute.name, f"{source}: cell {cell} pin {pin.name}")
        found["pins"][str(pin.name)] = attributes
    return found


def arc_grid(cell, corner, pin, related_pin, timing_type):
    """Slew and load index vectors of a timing arc's kit tables, in library units.

    A kit table may carry its own index in place of its template's, so each
    arc's grid comes from its own tables. Only index vectors are read.
    """
    grid = table_grid(cell, corner, pin, related_pin, timing_type)
    if len(grid["indexes"]) < 2:
        raise KitDataError(f"{kit.liberty_path(corner)}: the {timing_type} table of {cell} pin {pin} "
                           f"has one index, not slews and loads")
    return {"template": grid["template"], "slews": grid["indexes"][0], "loads": grid["indexes"][1]}


def table_grid(cell, corner, pin, related_pin, timing_type):
    """Template and index vectors of any timing group's first kit table, in library units.

    Unlike arc_grid it takes one-dimensional templates too, as pulse widths use.
    """
    library = kit.kit_cell_library(cell, corner)
    source = str(kit.liberty_path(corner))
    cell_group = tree.require(library, "cell", cell)
    templates = {template["name"]: template for template in header(cell, corner).templates}

    pin_group = tree.find(cell_group, "pin", pin)
    if pin_group is None:
        raise KitDataError(f"{source}: cell {cell} has no pin {pin}")
    for timing in pin_group.groups("timing"):
        if (str(tree.get(timing, "related_pin", "")).strip('"') == related_pin
                and str(tree.get(timing, "timing_type", "")) == timing_type):
            for table in timing.groups():
                template = templates.get(str(table.args[0]))
                if template is None:
                    continue
                indexes = []
                for number, default in enumerate(template["indexes"], start=1):
                    indexes.append(_index(table, f"index_{number}", source) or default)
                return {"template": template["name"], "indexes": indexes}
    raise KitDataError(f"{source}: cell {cell} pin {pin} has no {timing_type} table from {related_pin}")


def matching_key(pin, related_pin, timing_type, timing_sense, when, sdf_cond):
    """Keys by which OpenSTA matches a timing group between two libraries.

    Each value loses its quotes and spaces, a missing one reads as empty,
    and an absent type reads as combinational.
    """
    def text(value):
        return "".join(str(value or "").strip('"').split())
    return (pin, text(related_pin), text(timing_type) or "combinational", text(timing_sense), text(when),
            text(sdf_cond))


def timing_key(pin, group):
    """Matching keys of a timing group of a parsed library."""
    return matching_key(pin, *(tree.get(group, name, "") for name in
                               ("related_pin", "timing_type", "timing_sense", "when", "sdf_cond")))


def timing_keys(cell, corner):
    """Keys of every timing group of a kit cell, the groups that a written cell must match."""
    library = kit.kit_cell_library(cell, corner)
    cell_group = tree.require(library, "cell", cell)
    return [timing_key(str(pin.name), timing) for pin in cell_group.groups("pin")
            for timing in pin.groups("timing")]


def described_index(entry, name, kit_index, cell):
    """Index values that a cell description gives in library units, else the kit's.

    Refined values must rise and hold every kit value, so that each kit
    point stays a table point.
    """
    given = entry.get(name)
    if given is None:
        return list(kit_index)
    missing = [value for value in kit_index if not any(abs(value - item) <= 1e-9 for item in given)]
    if missing or sorted(given) != list(given) or len(set(given)) != len(given):
        raise KitDataError(f"{cell} {entry['pin']} {entry['timing_type']}: {name} {list(given)} must rise "
                           f"and hold the kit's values {list(kit_index)}")
    return list(given)


def cell_area(cell):
    """Cell area in square micrometres from the kit's LEF SIZE."""
    path = kit.kit_folder() / "libs.ref" / kit.STDCELL / "lef" / f"{kit.STDCELL}.lef"
    text = path.read_text()
    found = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not found:
        raise KitDataError(f"cell {cell} is not in {path}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", found.group(1))
    if not size:
        raise KitDataError(f"cell {cell} in {path} has no SIZE")
    return float(size.group(1)) * float(size.group(2))
