"""Kit power check: the project's fresh power tables against the kit's, in the kit's accounting."""

import math
import shutil
from pathlib import Path

import numpy
import pytest

from goagelib import kit
from goagelib.liberty import find, get, parse, unquote
from goagelib.verify import kit_power

CASES = Path(__file__).parent / "cases" / "kit_power"
CORNER = "typ_1p20V_25C"

KIT_FLOP = CASES / "kit_flop.lib"
PROJECT_FLOP = CASES / "project_flop.lib"
NO_POWER = CASES / "project_flop_no_power.lib"
GARBLED = CASES / "garbled.lib"
KIT_LATCH = CASES / "kit_latch.lib"
PROJECT_LATCH = CASES / "project_latch.lib"
KIT_GATE = CASES / "kit_gate.lib"
GATE_PAST = CASES / "project_gate_past.lib"
GATE_UNDER = CASES / "project_gate_under.lib"
GATE_REVERSED = CASES / "project_gate_reversed.lib"

MEDIAN = "kit power median"


def show(items):
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")


def run(project, kit_library, corner=CORNER):
    print(f"checking {Path(project).name} against {Path(kit_library).name} at {corner}")
    items = kit_power.check([str(project)], corner, kit_library=str(kit_library))
    show(items)
    return items


def by_name(items, name):
    return next(item for item in items if item["name"] == name)


def failures(items):
    return [item for item in items if not item["passed"]]


# load slope of the kit's output tables

def test_flop_slope_is_fitted_to_0p72():
    items = run(PROJECT_FLOP, KIT_FLOP)
    for name in ("flop Q from CLK rise_power", "flop Q from CLK fall_power", "flop Q from RESET_B fall_power",
                 "flop Q_N from CLK rise_power", "flop Q_N from RESET_B rise_power"):
        item = by_name(items, name)
        assert item["slope"] == pytest.approx(0.72, abs=1e-6)
        assert "load slope 0.7200 pJ/pF" in item["figures"]


def test_latch_slope_is_fitted_to_zero():
    items = run(PROJECT_LATCH, KIT_LATCH)
    for name in ("latch Q from GATE rise_power", "latch Q from GATE fall_power", "latch Q from RESET_B fall_power"):
        item = by_name(items, name)
        assert item["slope"] == pytest.approx(0.0, abs=1e-6)
        assert "load slope 0.0000 pJ/pF" in item["figures"]


def test_hidden_tables_carry_no_slope():
    items = run(PROJECT_FLOP, KIT_FLOP)
    item = by_name(items, "flop CLK hidden when (D * RESET_B * Q * !Q_N) rise_power")
    assert item["slope"] is None
    assert "slope" not in item["figures"]


# conversion to the kit's accounting

def test_equal_table_in_the_kit_accounting_gives_zero():
    # one output and no load slope, so the project's value is the kit's
    item = by_name(run(PROJECT_LATCH, KIT_LATCH), "latch Q from GATE rise_power")
    assert item["entries"] == 9
    assert item["median"] == pytest.approx(0.0, abs=1e-9)
    assert item["worst"] == pytest.approx(0.0, abs=1e-9)


def test_half_of_the_whole_event_gives_zero():
    # each of Q and Q_N holds half the event, less the load's charge
    items = run(PROJECT_FLOP, KIT_FLOP)
    assert not failures(items)
    for name in ("flop Q from CLK rise_power", "flop Q_N from CLK fall_power"):
        item = by_name(items, name)
        assert item["entries"] == 9
        assert item["worst"] == pytest.approx(0.0, abs=1e-9)
    median = by_name(items, MEDIAN)
    assert median["entries"] == 73
    assert median["median"] == pytest.approx(0.0, abs=1e-9)


def test_hand_calculation_of_one_entry():
    # project 0.015 pJ on each of two outputs, slope 0.72 pJ/pF, load 0.1 pF, kit 0.1 pJ
    converted = kit_power.convert(0.015, 2, 0.72, 0.1)
    print(f"converted {converted:.6f} pJ, error {kit_power.entry_error(converted, 0.1):.6f}%")
    assert converted == pytest.approx(0.03 + 0.072)
    assert kit_power.entry_error(converted, 0.1) == pytest.approx((0.03 + 0.072 - 0.1) / 0.1 * 100)
    assert kit_power.entry_error(converted, 0.1) == pytest.approx(2.0)


def test_hand_calculation_inside_a_table():
    # the kit row rises by 0.72 pJ/pF from an intercept of 0.028 pJ
    kit_table = {"slews": [0.2], "loads": [0.001, 0.1, 0.3], "rows": [[0.02872, 0.1, 0.244]]}
    project_table = {"slews": [0.2], "loads": [0.001, 0.1, 0.3], "rows": [[0.014, 0.015, 0.014]]}
    item = kit_power.compare_table("hand", kit_table, [project_table], output=True, outputs=2)
    print(item["figures"])
    assert item["slope"] == pytest.approx(0.72, abs=1e-6)
    assert item["errors"] == pytest.approx([0.0, 2.0, 0.0], abs=1e-6)
    assert item["worst_point"] == (0.2, 0.1)


def test_kit_zero_gives_an_infinite_error():
    assert math.isinf(kit_power.entry_error(0.01, 0.0))
    assert kit_power.signed_error(0.01, 0.0) == math.inf
    assert kit_power.signed_error(-0.01, 0.0) == -math.inf


def test_signed_error_in_both_senses():
    # project above the kit is positive, below is negative, against the kit value's size
    assert kit_power.signed_error(0.12, 0.1) == pytest.approx(20.0)
    assert kit_power.signed_error(0.1, 0.12) == pytest.approx(-16.6667, abs=1e-4)
    assert kit_power.signed_error(-0.05, -0.1) == pytest.approx(50.0)
    assert kit_power.entry_error(0.1, 0.12) == pytest.approx(16.6667, abs=1e-4)


def test_signed_errors_inside_a_table():
    kit_table = {"slews": [0.2], "loads": [], "rows": [[0.02]]}
    project_table = {"slews": [0.2], "loads": [], "rows": [[0.015]]}
    item = kit_power.compare_table("hidden", kit_table, [project_table], output=False, outputs=1)
    print(item["figures"], item["signed"])
    assert item["signed"] == pytest.approx([-25.0])
    assert item["errors"] == pytest.approx([25.0])


# median bound of 40%

def test_median_just_past_the_bound_fails():
    items = run(GATE_PAST, KIT_GATE)
    median = by_name(items, MEDIAN)
    assert not median["passed"]
    assert median["median"] == pytest.approx(40.1, abs=1e-6)
    assert "median entry error 40.10% over 9 entries of 1 table (bound 40%)" in median["figures"]
    assert [item["name"] for item in failures(items)] == [MEDIAN]


def test_median_just_under_the_bound_passes():
    items = run(GATE_UNDER, KIT_GATE)
    median = by_name(items, MEDIAN)
    assert median["passed"]
    assert median["median"] == pytest.approx(39.9, abs=1e-6)


def test_infinite_errors_count_in_the_median(tmp_path):
    # a kit of zeros gives nine infinite errors
    zeros = tmp_path / "kit_gate_zero.lib"
    zeros.write_text(KIT_GATE.read_text().replace('"0.1, 0.1, 0.1"', '"0, 0, 0"')
                     .replace('"0.2, 0.2, 0.2"', '"0, 0, 0"').replace('"0.4, 0.4, 0.4"', '"0, 0, 0"'))
    items = run(GATE_UNDER, zeros)
    median = by_name(items, MEDIAN)
    assert not median["passed"]
    assert math.isinf(median["median"])
    assert "infinite" in median["figures"]


# the worst entry, in both orders

def test_worst_entry_last():
    item = by_name(run(GATE_UNDER, KIT_GATE), "latch Q from GATE rise_power")
    assert item["worst"] == pytest.approx(80.0)
    assert item["worst_point"] == (1.0, 0.3)
    assert "worst error 80.00% at slew 1 ns, load 0.3 pF" in item["figures"]


def test_worst_entry_first():
    item = by_name(run(GATE_REVERSED, KIT_GATE), "latch Q from GATE rise_power")
    assert item["worst"] == pytest.approx(80.0)
    assert item["worst_point"] == (0.02, 0.001)
    assert "worst error 80.00% at slew 0.02 ns, load 0.001 pF" in item["figures"]


# interpolation of the project's table

TABLE = {"slews": [0.02, 0.2, 1.0], "loads": [0.001, 0.1, 0.3],
         "rows": [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, 20.0]]}


@pytest.mark.parametrize("slew, load, expected", [
    (0.6, 0.2, (5 + 9 + 10 + 20) / 4),      # off the grid in both axes, last intervals
    (0.11, 0.0505, (1 + 2 + 3 + 5) / 4),    # off the grid in both axes, first intervals
    (0.2, 0.2, (5 + 9) / 2),                # off the grid in load only
    (0.6, 0.1, (5 + 10) / 2),               # off the grid in slew only
    (1.0, 0.3, 20.0),                       # last corner
    (0.02, 0.001, 1.0),                     # first corner
])
def test_interpolation(slew, load, expected):
    value = kit_power.interpolate(TABLE, slew, load)
    print(f"slew {slew} ns, load {load} pF: {value}")
    assert value == pytest.approx(expected)


@pytest.mark.parametrize("slew, load", [(1.5, 0.1), (0.2, 0.4), (0.01, 0.1)])
def test_interpolation_outside_the_table_gives_none(slew, load):
    assert kit_power.interpolate(TABLE, slew, load) is None


def test_kit_slews_between_the_project_points():
    items = run(PROJECT_FLOP, KIT_FLOP)
    for name in ("flop D hidden when CLK rise_power", "flop D hidden when CLK fall_power"):
        item = by_name(items, name)
        assert item["entries"] == 2
        assert item["worst"] == pytest.approx(0.0, abs=1e-9)


def test_project_table_short_of_the_kit_points_fails(tmp_path):
    short = tmp_path / "project_flop_short.lib"
    text = PROJECT_FLOP.read_text()
    assert text.count('index_2 ("0.001, 0.1, 0.3");') == 1
    short.write_text(text.replace('index_2 ("0.001, 0.1, 0.3");', 'index_2 ("0.001, 0.1, 0.2");'))
    items = run(short, KIT_FLOP)
    item = by_name(items, "flop Q from CLK rise_power")
    assert not item["passed"]
    assert "do not reach 3 of the kit's 9 index points" in item["figures"]


# matching of when groups

def test_kit_when_matches_the_project_when():
    items = run(PROJECT_FLOP, KIT_FLOP)
    item = by_name(items, "flop CLK hidden when (D * RESET_B * Q * !Q_N) rise_power")
    assert item["matched"] == ["D&RESET_B&Q"]


def test_kit_when_matches_the_mean_of_two_project_groups():
    items = run(PROJECT_FLOP, KIT_FLOP)
    item = by_name(items, "flop D hidden when CLK rise_power")
    assert item["matched"] == ["CLK&RESET_B", "CLK&!RESET_B"]
    item = by_name(items, "flop Q from RESET_B fall_power")
    assert item["matched"] == ["!CLK", "CLK"]


def test_state_sets_of_the_flop():
    library = parse(str(KIT_FLOP))
    states = kit_power.cell_states(find(library, "cell", "flop"))
    assert len(states) == 16
    kit_set = kit_power.when_set("(D * RESET_B * Q * !Q_N)", states)
    project_set = kit_power.when_set("D&RESET_B&Q", states)
    print(f"kit states {sorted(kit_set)}, project states {sorted(project_set)}")
    assert kit_set == project_set and len(kit_set) == 2
    assert kit_power.when_set(None, states) == frozenset(range(16))


def test_clear_arc_scalar_zero_is_listed_unmatched():
    items = run(PROJECT_FLOP, KIT_FLOP)
    for name in ("flop Q from RESET_B rise_power", "flop Q_N from RESET_B fall_power",
                 "flop CLK hidden when (D * RESET_B * !Q * Q_N) rise_power"):
        item = by_name(items, name)
        assert item["passed"] and item["kind"] == "unmatched"
        assert "unmatched, not compared" in item["figures"]
        assert not item["errors"]


def test_kit_output_group_without_when_takes_the_project_arc_states():
    # the kit's arc from D has no when, the project's holds only when GATE&RESET_B
    items = run(PROJECT_LATCH, KIT_LATCH)
    for edge in ("rise_power", "fall_power"):
        item = by_name(items, f"latch Q from D {edge}")
        print(item["figures"])
        assert item["kind"] == "compared" and item["matched"] == ["GATE&RESET_B"]


def test_uncovered_kit_states_are_listed_unmatched(tmp_path):
    # a kit hidden group whose states the project's groups cover only in part
    text = KIT_LATCH.read_text()
    assert text.count('when : "!RESET_B";') == 1
    wider = tmp_path / "kit_latch_wider.lib"
    wider.write_text(text.replace('when : "!RESET_B";', 'when : "!RESET_B|GATE";'))
    items = run(PROJECT_LATCH, wider)
    item = by_name(items, "latch D hidden when !RESET_B|GATE rise_power")
    print(item["figures"])
    assert item["passed"] and item["kind"] == "unmatched"
    assert "the project's groups cover" in item["figures"]


# kit groups that are named rather than compared

def test_kit_default_group_is_named_and_not_compared():
    items = run(PROJECT_FLOP, KIT_FLOP)
    rise = by_name(items, "flop CLK hidden without a when rise_power")
    fall = by_name(items, "flop CLK hidden without a when fall_power")
    for item in (rise, fall):
        assert item["passed"] and item["kind"] == "default"
        assert item["figures"].startswith("not compared")
    assert "repeats the group when (D * RESET_B * Q * !Q_N)" in rise["figures"]
    assert "repeats the group when (D * RESET_B * !Q * Q_N)" in fall["figures"]


def test_equal_and_opposite_tables_are_named():
    items = run(PROJECT_LATCH, KIT_LATCH)
    for edge in ("rise_power", "fall_power"):
        item = by_name(items, f"latch Q from D {edge}")
        assert item["opposite"]
        assert "no physical value can match this table" in item["figures"]
    assert not by_name(items, "latch Q from GATE rise_power")["opposite"]


def test_equal_and_opposite_tables_stay_in_the_median(tmp_path):
    # without its when, the project's arc from D covers every state
    every_state = tmp_path / "project_latch_every_state.lib"
    text = PROJECT_LATCH.read_text()
    assert text.count('when : "GATE&RESET_B";') == 1
    every_state.write_text(text.replace('when : "GATE&RESET_B";', ""))
    items = run(every_state, KIT_LATCH)
    rise = by_name(items, "latch Q from D rise_power")
    fall = by_name(items, "latch Q from D fall_power")
    assert rise["opposite"] and fall["opposite"] and rise["kind"] == fall["kind"] == "compared"
    assert "no physical value can match this table" in fall["figures"]

    # the project's 0.0004 pJ against the kit's 0.0003 pJ, and 0.0003 against -0.0003, at 0.001 pF
    assert rise["errors"][0] == pytest.approx((0.0004 + rise["slope"] * 0.001 - 0.0003) / 0.0003 * 100)
    assert fall["errors"][0] == pytest.approx((0.0003 + fall["slope"] * 0.001 + 0.0003) / 0.0003 * 100)
    assert fall["errors"][0] > 100.0
    assert by_name(items, MEDIAN)["entries"] == 39 + 18


# corners

@pytest.mark.parametrize("corner, reason", [
    ("typ_1p20V_25C_eol", "is aged"),
    ("slow_1p08V_150C", "has no kit library of its own"),
    ("typ_1p20V_99C", "is not in"),
])
def test_corner_without_fresh_kit_tables_is_refused(corner, reason):
    items = run(PROJECT_FLOP, KIT_FLOP, corner)
    assert len(items) == 1 and not items[0]["passed"]
    assert reason in items[0]["figures"]


# missing and broken inputs

def test_garbled_library_fails():
    items = run(GARBLED, KIT_FLOP)
    assert not by_name(items, f"library {GARBLED}")["passed"]
    assert not by_name(items, MEDIAN)["passed"]


def test_missing_file_fails():
    missing = CASES / "no_such_library.lib"
    items = run(missing, KIT_FLOP)
    assert "no file matches" in by_name(items, f"library {missing}")["figures"]
    assert not by_name(items, MEDIAN)["passed"]


def test_garbled_kit_library_fails():
    items = run(PROJECT_FLOP, GARBLED)
    assert len(items) == 1 and not items[0]["passed"]
    assert "can't be read" in items[0]["figures"]


def test_unreadable_table_fails(tmp_path):
    broken = tmp_path / "project_flop_broken.lib"
    text = PROJECT_FLOP.read_text()
    assert text.count('values ("0.011,0.0107,0.012");') == 1
    broken.write_text(text.replace('values ("0.011,0.0107,0.012");', 'values ("0.011,0.0107");'))
    items = run(broken, KIT_FLOP)
    item = by_name(items, "flop CLK hidden when (D * RESET_B * Q * !Q_N) rise_power")
    assert not item["passed"]
    assert "holds 2 values for 3 index points" in item["figures"]


def test_no_compared_entry_fails():
    items = run(NO_POWER, KIT_FLOP)
    median = by_name(items, MEDIAN)
    assert not median["passed"]
    assert median["figures"] == "no kit table entry was compared"


def test_cell_missing_from_the_kit_fails():
    items = run(PROJECT_LATCH, KIT_FLOP)
    assert "cell latch is not in the kit library" in by_name(items, "latch")["figures"]
    assert not by_name(items, MEDIAN)["passed"]


def test_cell_in_two_libraries_fails(tmp_path):
    shutil.copy(PROJECT_FLOP, tmp_path / "first.lib")
    shutil.copy(PROJECT_FLOP, tmp_path / "second.lib")
    items = run(tmp_path / "*.lib", KIT_FLOP)
    assert "in 2 libraries" in by_name(items, "flop")["figures"]
    assert not by_name(items, MEDIAN)["passed"]


# the real kit tables of sg13g2_dfrbp_2

CELL = "sg13g2_dfrbp_2"
BOTH = ("rise_power", "fall_power")

# project groups by pin, related pin and when, with the kit group whose values
# they take (None for the kit's group without a when) and their tables
GROUPS = [
    ("Q", "CLK", None, None, BOTH),
    ("Q", "RESET_B", "!CLK", None, ("fall_power",)),
    ("Q", "RESET_B", "CLK", None, ("fall_power",)),
    ("Q_N", "CLK", None, None, BOTH),
    ("Q_N", "RESET_B", "!CLK", None, ("rise_power",)),
    ("Q_N", "RESET_B", "CLK", None, ("rise_power",)),
    ("CLK", "", "D&RESET_B&Q", "(D * RESET_B * Q * !Q_N)", BOTH),
    ("CLK", "", "!D&RESET_B&!Q", "(!D * RESET_B * !Q * Q_N)", BOTH),
    ("CLK", "", "D&RESET_B&!Q", "(D * RESET_B * !Q * Q_N)", ("fall_power",)),
    ("CLK", "", "!D&RESET_B&Q", "(!D * RESET_B * Q * !Q_N)", ("fall_power",)),
    ("CLK", "", "D&!RESET_B", "(D * !RESET_B * !Q * Q_N)", BOTH),
    ("CLK", "", "!D&!RESET_B", "(!D * !RESET_B * !Q * Q_N)", BOTH),
    ("D", "", "CLK&RESET_B", "CLK", BOTH),
    ("D", "", "!CLK&RESET_B", "(!CLK * RESET_B)", BOTH),
    ("D", "", "CLK&!RESET_B", "CLK", BOTH),
    ("D", "", "!CLK&!RESET_B", "(!CLK * !RESET_B)", BOTH),
    ("RESET_B", "", "CLK&D&!Q", "(CLK * D * !Q * Q_N)", BOTH),
    ("RESET_B", "", "CLK&!D&!Q", "(CLK * !D * !Q * Q_N)", BOTH),
    ("RESET_B", "", "!CLK&D&!Q", "(!CLK * D * !Q * Q_N)", BOTH),
    ("RESET_B", "", "!CLK&!D&!Q", "(!CLK * !D * !Q * Q_N)", BOTH),
]


def _floats(values):
    values = [values] if isinstance(values, str) else values
    return [float(field) for text in values for field in unquote(str(text)).split(",") if field.strip()]


def _kit_table(cell, pin, related, when, kind):
    """Index strings and values of one kit table of the real cell."""
    for group in find(cell, "pin", pin).groups("internal_power"):
        group_related = " ".join(unquote(str(get(group, "related_pin", ""))).split())
        group_when = get(group, "when", None)
        if group_related == related and (unquote(str(group_when)) if group_when is not None else None) == when:
            table = find(group, kind)
            return ([unquote(str(get(table, f"index_{number}")[0])) for number in (1, 2)
                     if get(table, f"index_{number}", None) is not None], _floats(get(table, "values")))
    raise AssertionError(f"the kit has no {kind} of {pin} from {related!r} when {when!r}")


def _project_values(indexes, values, output):
    """Kit values in the project's accounting: less the fitted load slope, halved."""
    if not output:
        return values
    slews, loads = (_floats(index) for index in indexes)
    rows = numpy.array(values).reshape(len(slews), len(loads))

    # fit one intercept per slew row and a common slope
    design = numpy.zeros((rows.size, len(slews) + 1))
    for row in range(len(slews)):
        design[row * len(loads):(row + 1) * len(loads), row] = 1.0
        design[row * len(loads):(row + 1) * len(loads), -1] = loads
    slope = numpy.linalg.lstsq(design, rows.ravel(), rcond=None)[0][-1]
    print(f"  kit slope {slope:.4f} pJ/pF")
    return list(((rows - slope * numpy.array(loads)) / 2).ravel())


def _real_project_library(path):
    """Project library of sg13g2_dfrbp_2 built from the kit's own tables."""
    library = kit.kit_cell_library(CELL, CORNER)
    cell = find(library, "cell", CELL)
    templates = []
    for name in ("POWER_7x7ds1", "passive_POWER_7x1ds1"):
        template = find(library, "power_lut_template", name)
        lines = [f"    {attribute.name} : {attribute.values[0]};" if not attribute.complex
                 else f"    {attribute.name} (\"{unquote(attribute.values[0])}\");"
                 for attribute in template.attributes()]
        templates.append(f"  power_lut_template ({name}) {{\n" + "\n".join(lines) + "\n  }")

    pins = {}
    for pin, related, when, kit_when, kinds in GROUPS:
        lines = ["      internal_power () {"]
        if related:
            lines.append(f"        related_pin : \"{related}\";")
        if when:
            lines.append(f"        when : \"{when}\";")
        for kind in kinds:
            print(f"reading the kit's {kind} of {pin} from {related or '-'} when {kit_when}")
            indexes, values = _kit_table(cell, pin, related, kit_when, kind)
            converted = _project_values(indexes, values, output=bool(related))
            template = "POWER_7x7ds1" if related else "passive_POWER_7x1ds1"
            lines.append(f"        {kind} ({template}) {{")
            lines.extend(f"          index_{number} (\"{index}\");" for number, index in enumerate(indexes, 1))
            lines.append("          values (\"" + ",".join(repr(float(value)) for value in converted) + "\");")
            lines.append("        }")
        lines.append("      }")
        pins.setdefault(pin, []).extend(lines)

    body = []
    for pin, direction, function in (("CLK", "input", None), ("D", "input", None), ("RESET_B", "input", None),
                                     ("Q", "output", "IQ"), ("Q_N", "output", "IQN")):
        body.append(f"    pin ({pin}) {{\n      direction : {direction};")
        if function:
            body.append(f"      function : \"{function}\";")
        body.extend(pins.get(pin, []))
        body.append("    }")
    path.write_text(
        "library (real_dfrbp) {\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
        "  capacitive_load_unit (1,pf);\n" + "\n".join(templates) + "\n"
        f"  cell ({CELL}) {{\n    ff (IQ,IQN) {{\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n"
        "      clear : \"!RESET_B\";\n    }\n" + "\n".join(body) + "\n  }\n}\n")


def test_real_kit_tables_of_dfrbp_2(tmp_path):
    project = tmp_path / f"{CELL}.lib"
    _real_project_library(project)
    print(f"checking {project} against the kit's {CELL} at {CORNER}")
    items = kit_power.check([str(project)], CORNER)
    show(items)
    assert not failures(items)
    compared = [item for item in items if item.get("kind") == "compared"]
    assert len(compared) == 30
    assert all(item["worst"] < 1e-6 for item in compared)
    for name in ("Q from CLK rise_power", "Q_N from RESET_B rise_power"):
        assert by_name(items, f"{CELL} {name}")["slope"] == pytest.approx(0.72, abs=0.01)
    assert sum(item.get("kind") == "unmatched" for item in items) == 4
    assert sum(item.get("kind") == "default" for item in items) == 6
    assert by_name(items, MEDIAN)["median"] < 1e-6
