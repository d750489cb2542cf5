# Kit header and pin limits in the written libraries

import re
from pathlib import Path

import pytest

from goagelib import corners, kit
from goagelib.char import kitdata
from goagelib.liberty import parse_text, tree
from goagelib.liberty.merge import header_items
from goagelib.liberty.model import Attribute, Group
from goagelib.verify import power_tables

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = sorted((ROOT / "lib").glob("*/*.lib"))
CELL = "sg13g2_dfrbp_2"
CORNER = "typ_1p20V_25C"

# header items that a written library adds to the kit's
ADDED = ("voltage_map",)

# the pin whose slew or load each table variable reads
SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "constrained_pin_transition",
                  "related_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)


def item_name(item):
    return item.kind if isinstance(item, Group) else item.name


def kit_differences(library, cell, corner_name):
    """Sentences on each header item, cell attribute and pin limit of a written library that differs from the kit's."""
    corner = corners.get(corner_name)
    kit_library = kit.kit_cell_library(cell, corner_name)
    differences = []

    # compare the header, taking the corner's own values from the specification
    written = [item for item in header_items(library) if item_name(item) not in ADDED]
    for item in header_items(kit_library):
        name = item_name(item)
        if name in kitdata.RELEASE:
            continue
        found = [other for other in written if item_name(other) == name]
        if name in ("nom_temperature", "nom_voltage"):
            wanted = corner["temp"] if name == "nom_temperature" else corner["vdd"]
            if len(found) != 1 or float(found[0].value) != wanted:
                differences.append(f"header {name} is {found}, not {wanted:g}")
        elif name == "operating_conditions":
            values = [(float(tree.get(group, "temperature")), float(tree.get(group, "voltage")),
                       tree.get(group, "process")) for group in found if group.name == corner_name]
            if values != [(corner["temp"], corner["vdd"], tree.get(item, "process"))]:
                differences.append(f"header operating_conditions {corner_name} is {values}")
        elif name == "default_operating_conditions":
            if [str(other.value) for other in found] != [corner_name]:
                differences.append(f"header default_operating_conditions is {found}")
        elif item not in found:
            differences.append(f"header {name} is {found}, not the kit's {item}")
    kit_names = {item_name(item) for item in header_items(kit_library)}
    differences += [f"header {item_name(item)} is not in the kit's header" for item in written
                    if item_name(item) not in kit_names]

    # compare the cell's footprint and each pin's limits and next-state type
    kit_cell = tree.require(kit_library, "cell", cell)
    cell_group = tree.require(library, "cell", cell)
    pairs = [("cell", cell_group, kit_cell, kitdata.CELL_ATTRIBUTES)]
    pairs += [(f"pin {pin.name}", pin, tree.require(kit_cell, "pin", str(pin.name)), kitdata.PIN_ATTRIBUTES)
              for pin in cell_group.groups("pin")]
    for label, group, kit_group, names in pairs:
        for name in names:
            mine, theirs = group.attributes(name), kit_group.attributes(name)
            if mine != theirs:
                differences.append(f"{label} {name} is {mine}, not the kit's {theirs}")
    return differences


def committed_library(path):
    return parse_text(path.read_text(), filename=str(path))


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_committed_file_carries_the_kit_header_and_limits(path):
    library = committed_library(path)
    differences = kit_differences(library, path.stem, path.parent.name)
    pins = tree.require(library, "cell", path.stem).groups("pin")
    limits = sum(len(pin.attributes(name)) for pin in pins for name in kitdata.PIN_ATTRIBUTES)
    print(f"{path.relative_to(ROOT)}: {len(header_items(library))} header items, {limits} pin attributes, "
          f"differences {differences}")
    assert differences == []


@pytest.mark.parametrize("pattern, replacement, named", [
    (r"^(max_transition : 2\.507)4;", r"\g<1>5;", "pin CLK max_transition"),
    (r"^(min_capacitance : 0\.00)1;", r"\g<1>2;", "pin Q min_capacitance"),
    (r"^(max_capacitance : 0\.)6;", r"\g<1>5;", "pin Q max_capacitance"),
    (r"^nextstate_type : \"data\";", "nextstate_type : data;", "pin D nextstate_type"),
    (r"^cell_footprint : \"dfrbp\";\n", "", "cell cell_footprint"),
    (r"^(default_max_transition : 2\.507)4;", r"\g<1>3;", "header default_max_transition"),
    (r"^(default_fanout_load : )1;", r"\g<1>2;", "header default_fanout_load"),
    (r"^(nom_temperature : )25;", r"\g<1>125;", "header nom_temperature"),
    (r"^(fanout_length \(20, 146)\.8\);", r"\g<1>.9);", "header wire_load"),
])
def test_a_changed_copy_differs_from_the_kit(pattern, replacement, named):
    path = ROOT / "lib" / CORNER / f"{CELL}.lib"
    text, count = re.subn(pattern, replacement, path.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1, pattern
    differences = kit_differences(parse_text(text, filename="changed copy"), CELL, CORNER)
    print(f"{pattern} -> {replacement}: {differences}")
    assert len(differences) == 1
    assert differences[0].startswith(named)


def table_axes(pin, group, table, library):
    """Pin and kind, slew or load, of each axis of a table in a pin's group, with the axis's greatest value."""
    template, indexes = power_tables.table_indexes(library, table)
    axes = []
    for number, values in indexes:
        variable = str(tree.get(template, f"variable_{number}"))
        related = str(tree.get(group, "related_pin", "")).strip('"') or pin
        if variable in LOAD_VARIABLES:
            axes.append((pin, "load", max(power_tables.numbers(values, variable))))
        elif variable in SLEW_VARIABLES:
            owner = pin if variable == "constrained_pin_transition" else related
            axes.append((owner, "slew", max(power_tables.numbers(values, variable))))
    return axes


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: f"{path.parent.name}/{path.stem}")
def test_limits_lie_within_every_table(path):
    """No table reaches short of an output's max_capacitance or of the max_transition of the input it reads."""
    library = committed_library(path)
    cell = tree.require(library, "cell", path.stem)
    least = {}
    for pin in cell.groups("pin"):
        for group in pin.groups("timing") + pin.groups("internal_power"):
            for table in group.groups():
                for owner, kind, top in table_axes(str(pin.name), group, table, library):
                    least[(owner, kind)] = min(top, least.get((owner, kind), top))
    checked = 0
    for pin in cell.groups("pin"):
        for kind, limit in (("slew", "max_transition"), ("load", "max_capacitance")):
            value = tree.get(pin, limit, None)
            if value is None:
                continue
            top = least[(str(pin.name), kind)]
            print(f"{path.relative_to(ROOT)} pin {pin.name}: {limit} {value}, least table top {top:g}")
            assert float(value) <= top * (1 + 1e-9)
            checked += 1
    assert checked == len(cell.groups("pin"))


def test_written_header_takes_the_corner_values_and_leaves_out_the_release():
    header = kitdata.header(CELL, "slow_1p08V_150C_eol")
    items = kitdata.written_header(header, {"name": "slow_1p08V_150C_eol", "temp": "150", "vdd": "1.08"})
    names = [item_name(item) for item in items]
    print(names)
    for name in kitdata.RELEASE:
        assert name not in names
    assert Attribute("nom_temperature", "150") in items
    assert Attribute("nom_voltage", "1.08") in items
    assert Attribute("default_operating_conditions", "slow_1p08V_150C_eol") in items
    operating = [item for item in items if item_name(item) == "operating_conditions"]
    assert operating == [Group("operating_conditions", ["slow_1p08V_150C_eol"],
                               [Attribute("process", "1"), Attribute("temperature", "150"),
                                Attribute("voltage", "1.08")])]
    assert names.count("voltage_map") == 2
