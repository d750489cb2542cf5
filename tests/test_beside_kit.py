"""Libraries beside the kit's: the OpenSTA recipe in both reading orders, and its refusals."""

import copy
import subprocess
import re
from pathlib import Path

import pytest

from goagelib import kit, project
from goagelib.liberty import QStr, find, find_all, get, parse, parse_text, set_attr, write_file
from goagelib.verify import beside_kit

CASES = Path(__file__).parent / "cases" / "beside_kit"
FRESH = project.ROOT / "lib" / "typ_1p20V_25C" / "sg13g2_dfrbp_2.lib"
AGED = project.ROOT / "lib" / "typ_1p20V_25C_eol" / "sg13g2_dfrbp_2.lib"
CORNER = "typ_1p20V_25C"


def show(items):
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")


def edited(tmp_path, name, change):
    """Copy of the aged committed library with one change made to its tree."""
    library = parse(AGED)
    change(find(library, "cell", "sg13g2_dfrbp_2"))
    path = tmp_path / name
    write_file(path, library)
    return path


def timing_group(cell, pin, timing_type):
    pin_group = find(cell, "pin", pin)
    return next(group for group in find_all(pin_group, "timing") if get(group, "timing_type") == timing_type)


@pytest.fixture(scope="module")
def kit_first():
    return beside_kit.check(FRESH, AGED, CORNER)


# Both reading orders

def test_recipe_order_matches_every_table(kit_first):
    show(kit_first)
    compared = [item for item in kit_first if "worst" in item]
    assert len(compared) == 2 * len(beside_kit.ARCS)
    assert all(item["passed"] for item in kit_first)
    assert max(item["worst"] for item in compared) < 1e-15


def test_other_order_times_goagelib_cells_on_the_kit_tables():
    items = beside_kit.check(FRESH, AGED, CORNER, order="goagelib_first")
    show(items)
    by_name = {item["name"]: item for item in items}
    for corner in ("fresh", "aged"):
        prefix = f"beside the kit goagelib_first {corner}"
        assert not by_name[f"{prefix} clock-to-Q sg13g2_dfrbp_2 CLK to Q"]["passed"]
        assert not by_name[f"{prefix} setup sg13g2_dfrbp_2 CLK to D"]["passed"]
        assert by_name[f"{prefix} kit NAND sg13g2_nand2_1 A to Y"]["passed"]


def test_hold_is_timed_at_both_corners(kit_first):
    slacks = next(item for item in kit_first if item["name"].endswith("hold slack at ff2/D"))["slacks"]
    print(slacks)
    assert set(slacks) == {("fresh", "setup"), ("fresh", "hold"), ("aged", "setup"), ("aged", "hold")}
    assert slacks[("fresh", "hold")] != slacks[("aged", "hold")]


def test_only_supply_ports_and_the_second_kit_read_warn(kit_first):
    warnings = next(item for item in kit_first if item["name"].endswith("warnings left"))["warnings"]
    print("\n".join(warnings))
    for line in warnings:
        assert (re.fullmatch(r"Warning 1110: cell goagelib_\w+/sg13g2_dfrbp_2 port (VDD|VSS) not found in cell "
                             r"sg13g2_stdcell_typ_1p20V_25C/sg13g2_dfrbp_2\.", line)
                or re.fullmatch(r"Warning 1140: .*library sg13g2_stdcell_typ_1p20V_25C already exists\.", line))


# Refusals of the recipe

def test_group_under_another_when_is_refused(tmp_path):
    aged = edited(tmp_path, "when.lib",
                  lambda cell: set_attr(timing_group(cell, "Q", "clear"), "when", QStr("!CLK")))
    items = beside_kit.check(FRESH, aged, CORNER)
    show(items)
    assert len(items) == 1 and not items[0]["passed"]
    assert ("sg13g2_dfrbp_2 at corner aged: goagelib's Reg Set/Clr group RESET_B -> Q has no kit group "
            "with its keys") in items[0]["figures"]
    assert ("sg13g2_dfrbp_2 at corner aged: the kit's Reg Set/Clr group RESET_B -> Q is left out of "
            "goagelib's cell") in items[0]["figures"]


def test_arc_left_out_is_refused(tmp_path):
    def leave_out(cell):
        pin = find(cell, "pin", "RESET_B")
        pin.items.remove(timing_group(cell, "RESET_B", "removal_rising"))
    aged = edited(tmp_path, "left_out.lib", leave_out)
    items = beside_kit.check(FRESH, aged, CORNER)
    show(items)
    assert len(items) == 1 and not items[0]["passed"]
    assert "the kit's removal group CLK -> RESET_B is left out of goagelib's cell" in items[0]["figures"]


def test_signal_port_under_another_name_is_refused(tmp_path):
    path = tmp_path / "renamed.lib"
    path.write_text(AGED.read_text().replace("pin (Q_N)", "pin (QN)"))
    items = beside_kit.check(FRESH, path, CORNER)
    show(items)
    assert not items[0]["passed"]
    assert "goagelib's port QN is not in the kit's cell" in items[0]["figures"]
    assert "the kit's port Q_N is not in goagelib's cell" in items[0]["figures"]


def test_sequential_kit_cell_that_goagelib_lacks_is_refused():
    with pytest.raises(beside_kit.BesideKitError) as refusal:
        beside_kit.run(kit.liberty_path(CORNER), FRESH, AGED, design=CASES / "other_flop.v")
    print(refusal.value)
    assert "ff2 (sg13g2_dfrbpq_1) is not in goagelib_typ_1p20V_25C_eol" in str(refusal.value)


def test_same_library_at_both_corners_is_refused():
    items = beside_kit.check(FRESH, FRESH, CORNER)
    show(items)
    assert not items[0]["passed"]
    assert "added 0 libraries, not one" in items[0]["figures"]


# Table reading and comparison

def test_table_value_against_a_hand_calculation():
    library = parse(CASES / "swapped_axes.lib")
    variables = {"input_net_transition": 0.04, "total_output_net_capacitance": 0.0775}
    value, table = beside_kit.table_value(library, "swapped_axes.lib", beside_kit.ARCS[2], ("^", "v"), "delay",
                                          variables, {"time": 1e-9, "capacitance": 1e-12})
    # load 3/4 into its last interval and slew 1/4 into its own:
    # 0.035 on the 0.01 pF row, 0.125 on the 0.1 pF row, so 0.035 + 0.75 * 0.09
    print(table, value)
    assert table == "cell_fall"
    assert value == pytest.approx(0.1025e-9, rel=1e-12)


def test_point_outside_the_table_fails():
    library = parse(CASES / "swapped_axes.lib")
    variables = {"input_net_transition": 0.01, "total_output_net_capacitance": 0.0775}
    with pytest.raises(beside_kit.BesideKitError, match="outside the index"):
        beside_kit.table_value(library, "swapped_axes.lib", beside_kit.ARCS[2], ("^", "v"), "delay",
                               variables, {"time": 1e-9, "capacitance": 1e-12})


@pytest.fixture(scope="module")
def recorded():
    """Output of one run in the recipe's order and its libraries, read once."""
    text = beside_kit.run(kit.liberty_path(CORNER), FRESH, AGED)
    libraries = {"kit": (parse(kit.liberty_path(CORNER)), "kit"), "fresh": (parse(FRESH), "fresh"),
                 "aged": (parse(AGED), "aged")}
    return text, libraries


@pytest.mark.parametrize("position", [0, 1])
@pytest.mark.parametrize("shift, passes", [(0.09e-3, True), (0.11e-3, False)])
def test_bound_just_past_in_either_lookup(recorded, position, shift, passes):
    text, libraries = recorded
    output = beside_kit.parse_output(text)
    lookups = copy.deepcopy(output["lookups"])
    key = ("aged", "ff1/CLK", "ff1/Q")
    delays = [index for index, lookup in enumerate(lookups[key]) if lookup[2] == "delay"]
    index = delays[position]
    lookups[key][index] = lookups[key][index][:4] + (lookups[key][index][4] + shift,)
    items = beside_kit.compare(dict(output, lookups=lookups), libraries, "kit_first")
    item = next(item for item in items if item["name"].startswith("beside the kit kit_first aged clock-to-Q"))
    print(item["figures"])
    assert item["passed"] == passes
    assert item["worst"] == pytest.approx(shift * 1e-9, rel=1e-4)


def test_unparsed_line_fails(recorded):
    text, _ = recorded
    with pytest.raises(beside_kit.BesideKitError, match="unparsed report_dcalc line"):
        beside_kit.parse_output(text.replace("Delay = ", "Delay is ", 1))
    with pytest.raises(beside_kit.BesideKitError, match="unparsed OpenSTA output line"):
        beside_kit.parse_output("stray line\n" + text)


@pytest.mark.parametrize("cut, message", [
    (r"slack aged hold [^\n]*\n", "no hold slack at corner aged"),
    (r"begin dcalc fresh g1/A g1/Y\n", "unparsed OpenSTA output line"),
])
def test_missing_part_fails(recorded, cut, message):
    text, _ = recorded
    garbled = re.sub(cut, "", text, count=1)
    assert garbled != text
    with pytest.raises(beside_kit.BesideKitError, match=message):
        beside_kit.parse_output(garbled)


def test_output_cut_short_fails(recorded):
    text, _ = recorded
    with pytest.raises(beside_kit.BesideKitError, match="has no end"):
        beside_kit.parse_output(text[:text.rindex("end dcalc")])


def test_missing_library_fails(tmp_path):
    with pytest.raises(beside_kit.BesideKitError, match="not found"):
        beside_kit.run(kit.liberty_path(CORNER), FRESH, tmp_path / "missing.lib")


def test_unknown_order_fails():
    with pytest.raises(beside_kit.BesideKitError, match="reading order"):
        beside_kit.run(kit.liberty_path(CORNER), FRESH, AGED, order="aged_first")


def test_suppressed_warning_is_taken_back(tmp_path):
    aged = edited(tmp_path, "when.lib",
                  lambda cell: set_attr(timing_group(cell, "Q", "clear"), "when", QStr("!CLK")))
    script = tmp_path / "suppressed.tcl"
    script.write_text(f"suppress_msg 1110 1111\n"
                      f"source {project.ROOT / 'sta' / 'beside_kit.tcl'}\n"
                      f"goagelib_read_libraries {kit.liberty_path(CORNER)} {FRESH} {aged}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(done.stdout[-600:], done.stderr[-600:])
    assert done.returncode != 0
    assert "goagelib's Reg Set/Clr group RESET_B -> Q has no kit group with its keys" in done.stdout + done.stderr


@pytest.mark.parametrize("old, new, message", [
    ('"0.11, 0.17"', '"0.11, O.17"', "'O.17', which is not a number"),
    ('"0.11, 0.17"', '"0.11"', "holds 5 values, not its index size"),
    ("variable_2 : input_net_transition;", "", "index_2 without a variable"),
])
def test_garbled_table_fails(old, new, message):
    text = (CASES / "swapped_axes.lib").read_text()
    assert old in text
    library = parse_text(text.replace(old, new))
    variables = {"input_net_transition": 0.04, "total_output_net_capacitance": 0.0775}
    with pytest.raises(beside_kit.BesideKitError) as failure:
        beside_kit.table_value(library, "swapped_axes.lib", beside_kit.ARCS[2], ("^", "v"), "delay",
                               variables, {"time": 1e-9, "capacitance": 1e-12})
    print(failure.value)
    assert message in str(failure.value)
