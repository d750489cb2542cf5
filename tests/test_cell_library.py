# Compact per-cell Liberty writer

from pathlib import Path

import numpy as np
import pytest

from goagelib import corners, kit
from goagelib.char import characterize, kitdata, static
from goagelib.liberty import cell_library, parse_text, tree
from goagelib.liberty.model import LibertyError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "goagelib.limits.toml"
RUN = "test run of the compact writer"

# made-up profile record of an aged corner's netlist
AGING = {"profile": "test_profile", "probabilities": [("D", 0.5), ("IQ", 0.25)], "digest": "0" * 64}

# timing tables that the writer takes from an arc's edges
DELAY_TABLES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


@pytest.mark.parametrize("value, expected", [
    (1.0, "1"),
    (0.0, "0"),
    (-0.0, "0"),
    (2.5, "2.5"),
    (9.99951, "10"),
    (-9.99951, "-10"),
    (0.099996, "0.1"),
    (999.96, "1000"),
    (9999.6, "1e4"),
    (99999.6, "1e5"),
    (123456.0, "1.235e5"),
    (-0.0123456, "-0.01235"),
    (0.000123456, "0.0001235"),
    (1.23456e-5, "1.235e-5"),
    (-4.5e-20, "-4.5e-20"),
    (1.5e-15, "1.5e-15"),
])
def test_number(value, expected):
    found = cell_library.number(value)
    print(f"{value!r} -> {found}")
    assert found == expected


def test_rows_text_layout():
    found = cell_library.rows_text(np.array([[1.0, 2.5, 0.000123456], [-3.25, 1234.56, 0.1]]))
    print(found)
    assert found == '"1,2.5,0.0001235",\\\n"-3.25,1235,0.1"'
    for line in found.splitlines():
        assert not line.startswith((" ", "\t"))
        assert ", " not in line


def test_index_text():
    found = cell_library.index_text([0.0186, 0.0576, 1.8852, 0.00123456])
    print(found)
    assert found == "0.0186,0.0576,1.8852,0.0012346"


def refined(index, count):
    """Kit index with the midpoints of its first intervals, up to count values."""
    middles = [(low + high) / 2 for low, high in zip(index[:-1], index[1:])]
    return sorted(index + middles[:count - len(index)])


def arc_result(arc, template, slews, loads, generator):
    """Arc result whose tables hold made-up values from 0.1234 to 1.234 ns."""
    tables = {}
    for edge in arc["edge"]:
        for name in (f"cell_{edge['output']}", f"{edge['output']}_transition"):
            tables[name] = generator.uniform(0.1234, 1.234, (len(slews), len(loads))) * 1e-9
    return characterize.ArcResult(arc=arc, template=template, slews=slews, loads=loads, tables=tables)


def library_data(cell, corner_name, arcs, leakage_count, generator):
    """Characterized data in the form that characterize returns, with made-up values."""
    description = characterize.description(cell)
    inputs = [name for name, pin in description["pins"].items() if pin["direction"] == "input"]

    # leakage states with when conditions in the leakage bench's form
    leakages = []
    for vector, stored in static.states(description)[:leakage_count]:
        levels = static.storage_levels(description, vector, stored)
        outputs = {name: levels[name] for name in description["pins"] if name not in inputs}
        terms = [name if level else f"!{name}" for name, level in {**vector, **outputs}.items()]
        leakages.append({"when": "&".join(terms), "power": generator.uniform(123.4, 1234.0) * 1e-12})
    return {
        "cell": cell,
        "corner": corners.get(corner_name, LIMITS),
        "header": kitdata.header(cell, corner_name),
        "description": description,
        "arcs": arcs,
        "capacitances": {name: {"rise": generator.uniform(1.234, 4.321) * 1e-15,
                                "fall": generator.uniform(1.234, 4.321) * 1e-15} for name in inputs},
        "leakages": leakages,
        "area": kitdata.cell_area(cell),
        "netlist": str(ROOT / "build" / "netlist" / corner_name / f"{cell}.sp"),
    }


def dfrbp_data(count):
    """sg13g2_dfrbp_2 at typ_1p20V_25C_eol with every arc on a count by count grid."""
    generator = np.random.default_rng(3)
    grid = kitdata.arc_grid("sg13g2_dfrbp_2", "typ_1p20V_25C_eol", "Q", "CLK", "rising_edge")
    slews = [value * 1e-9 for value in np.geomspace(grid["slews"][0], grid["slews"][-1], count)]
    loads = [value * 1e-12 for value in np.geomspace(grid["loads"][0], grid["loads"][-1], count)]
    arcs = [arc_result(arc, grid["template"], slews, loads, generator)
            for arc in characterize.description("sg13g2_dfrbp_2")["arc"]]
    return library_data("sg13g2_dfrbp_2", "typ_1p20V_25C_eol", arcs, 12, generator)


def test_writer_refuses_big_file(tmp_path):
    data = dfrbp_data(40)
    path = tmp_path / "sg13g2_dfrbp_2.lib"
    with pytest.raises(LibertyError) as refusal:
        cell_library.write(data, path, RUN, AGING)
    print(refusal.value)
    assert "sg13g2_dfrbp_2" in str(refusal.value)
    assert "typ_1p20V_25C_eol" in str(refusal.value)
    assert not path.exists()


def test_writer_budget_to_the_byte(tmp_path, monkeypatch):
    data = dfrbp_data(7)
    size = len(cell_library.render(data, RUN, AGING).encode())

    # one byte past the budget is refused
    monkeypatch.setattr(cell_library, "BYTE_BUDGET", size - 1)
    with pytest.raises(LibertyError):
        cell_library.write(data, tmp_path / "over.lib", RUN, AGING)

    # a file of exactly the budget is written
    monkeypatch.setattr(cell_library, "BYTE_BUDGET", size)
    written = cell_library.write(data, tmp_path / "at.lib", RUN, AGING)
    print(f"file of {size} bytes refused at a budget of {size - 1}, written at {size}")
    assert written == size
    assert (tmp_path / "at.lib").stat().st_size == size
    assert not (tmp_path / "over.lib").exists()


def kit_timing_groups(cell, corner):
    """Pin, related pin, timing type, sense, when and table names of each kit timing group."""
    library = kit.kit_cell_library(cell, corner)
    groups = []
    for pin in tree.require(library, "cell", cell).groups("pin"):
        for timing in pin.groups("timing"):
            when = tree.get(timing, "when", None)
            condition = tree.get(timing, "sdf_cond", None)
            groups.append({
                "pin": str(pin.args[0]),
                "related_pin": str(tree.get(timing, "related_pin")).strip('"'),
                "timing_type": str(tree.get(timing, "timing_type")),
                "timing_sense": str(tree.get(timing, "timing_sense", "")),
                "when": None if when is None else str(when).strip('"'),
                "sdf_cond": None if condition is None else str(condition).strip('"'),
                "tables": [table.kind for table in timing.groups()],
            })
    return groups


def test_largest_sdfbbp_file_stays_under_budget(tmp_path):
    cell, corner = "sg13g2_sdfbbp_1", "slow_1p08V_150C_eol"
    generator = np.random.default_rng(5)
    groups = kit_timing_groups(cell, "slow_1p08V_125C")

    # give every delay group of the kit the largest refined grid
    arcs, left_out = [], []
    for group in groups:
        if not set(group["tables"]) <= set(DELAY_TABLES):
            left_out.append(group)
            continue
        grid = kitdata.arc_grid(cell, corner, group["pin"], group["related_pin"], group["timing_type"])
        slews = [value * 1e-9 for value in refined(grid["slews"], characterize.MAX_INDEX)]
        loads = [value * 1e-12 for value in refined(grid["loads"], characterize.MAX_INDEX)]
        outputs = sorted({DELAY_TABLES[name] for name in group["tables"]}, reverse=True)
        arc = {key: group[key] for key in ("pin", "related_pin", "timing_type", "timing_sense")}
        for key in ("when", "sdf_cond"):
            if group[key]:
                arc[key] = group[key]
        arc["edge"] = [{"output": output, "input": "rise"} for output in outputs]
        arcs.append(arc_result(arc, grid["template"], slews, loads, generator))
    data = library_data(cell, corner, arcs, 32, generator)

    # write and read back
    path = tmp_path / f"{cell}.lib"
    size = cell_library.write(data, path, RUN, AGING)
    written = tree.require(parse_text(path.read_text(), filename=str(path)), "cell", cell)
    timings = sum(len(pin.groups("timing")) for pin in written.groups("pin"))
    tables = sum(len(timing.groups()) for pin in written.groups("pin") for timing in pin.groups("timing"))
    print(f"{cell} at {corner}: {size} bytes of {cell_library.BYTE_BUDGET}, {timings} timing groups, "
          f"{tables} tables of {characterize.MAX_INDEX} by {characterize.MAX_INDEX}, "
          f"{len(written.groups('leakage_power'))} leakage states")
    for group in left_out:
        print(f"not written, the writer has no form for it: {group['pin']} from {group['related_pin']} "
              f"{group['timing_type']} {group['tables']}")
    assert timings == len(arcs)
    assert tables == sum(len(group["tables"]) for group in groups if group not in left_out)
    assert len(written.groups("leakage_power")) == 32
    assert size < cell_library.BYTE_BUDGET


def latch_data(corner_name):
    """sg13g2_dlhrq_1 at a corner on its kit grid, with made-up values."""
    generator = np.random.default_rng(7)
    grid = kitdata.arc_grid("sg13g2_dlhrq_1", corner_name, "Q", "GATE", "rising_edge")
    slews = [value * 1e-9 for value in grid["slews"]]
    loads = [value * 1e-12 for value in grid["loads"]]
    arcs = [arc_result(arc, grid["template"], slews, loads, generator)
            for arc in characterize.description("sg13g2_dlhrq_1")["arc"]]
    return library_data("sg13g2_dlhrq_1", corner_name, arcs, 4, generator)


@pytest.mark.parametrize("corner_name", ["slow_1p08V_150C", "slow_1p08V_150C_eol"])
def test_header_of_a_150C_library_states_extrapolation(corner_name):
    text = cell_library.render(latch_data(corner_name), RUN, AGING)
    comment = " ".join(text.split("*/", 1)[0].split())
    print(comment)

    # name the corner, the kit's hottest library and the shift law's missing temperature term
    assert f"Corner {corner_name} at 150 C is extrapolated." in comment
    assert "no library hotter than slow_1p08V_125C at 125 C" in comment
    assert "threshold-shift law has no temperature term" in comment
    assert "same threshold shifts" in comment

    # state the corner's own temperature wherever the library states one, not that of
    # the kit library whose header it takes
    library = parse_text(text)
    stated = [(group.kind, attribute.name, str(attribute.value)) for group in library.walk()
              for attribute in group.attributes() if "temperature" in attribute.name]
    print(stated)
    assert [name for _, name, _ in stated] == ["nom_temperature", "temperature"]
    assert all(float(value) == 150 for _, _, value in stated)
    assert tree.require(library, "operating_conditions", corner_name)
    assert tree.get(library, "default_operating_conditions") == corner_name


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C_eol"])
def test_header_of_a_kit_corner_has_no_extrapolation_note(corner_name):
    text = cell_library.render(latch_data(corner_name), RUN, AGING)
    comment = text.split("*/", 1)[0]
    assert "extrapolated" not in comment
    assert "temperature term" not in comment


def test_hottest_kit_corner_and_extrapolation():
    hottest = corners.hottest_kit_corner(LIMITS)
    flags = {name: corners.extrapolated(corner, LIMITS) for name, corner in corners.load(LIMITS).items()}
    print(hottest["name"], flags)
    assert hottest["name"] == "slow_1p08V_125C"
    assert [name for name, flag in flags.items() if flag] == ["slow_1p08V_150C", "slow_1p08V_150C_eol"]


# Timing groups keyed as the kit's

def test_every_written_timing_group_takes_a_kit_key():
    text = cell_library.render(dfrbp_data(7), RUN, AGING)
    written = tree.require(parse_text(text), "cell", "sg13g2_dfrbp_2")
    keys = [kitdata.timing_key(str(pin.name), timing) for pin in written.groups("pin")
            for timing in pin.groups("timing")]
    kit_keys = [key for key in kitdata.timing_keys("sg13g2_dfrbp_2", "typ_1p20V_25C_eol")
                if key[2] in ("rising_edge", "clear", "preset")]
    print(f"{len(keys)} written groups, {len(kit_keys)} kit delay groups")
    assert sorted(keys) == sorted(kit_keys)


@pytest.mark.parametrize("change, message", [
    ({"when": "!CLK"}, "clear from RESET_B when !CLK positive_unate at typ_1p20V_25C_eol has no kit timing group"),
    ({"timing_sense": "negative_unate"}, "clear from RESET_B negative_unate at typ_1p20V_25C_eol has no kit"),
    ({"sdf_cond": "CLK == 1'b0"}, "has no kit timing group with its keys"),
])
def test_writer_refuses_a_group_under_another_key(change, message):
    data = dfrbp_data(7)
    clear = next(result for result in data["arcs"] if result.arc["timing_type"] == "clear")
    clear.arc.update(change)
    with pytest.raises(LibertyError) as refusal:
        cell_library.render(data, RUN, AGING)
    print(refusal.value)
    assert message in str(refusal.value)


def test_writer_refuses_two_groups_under_one_key():
    data = dfrbp_data(7)
    clear = next(result for result in data["arcs"] if result.arc["timing_type"] == "clear")
    data["arcs"].append(clear)
    with pytest.raises(LibertyError) as refusal:
        cell_library.render(data, RUN, AGING)
    print(refusal.value)
    assert "sg13g2_dfrbp_2 Q clear from RESET_B positive_unate at typ_1p20V_25C_eol is written twice" \
        in str(refusal.value)
