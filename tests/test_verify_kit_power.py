"""Kit power check: the project's fresh power against the kit's, event by event and table by table."""

import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from goagelib import kit, project
from goagelib.liberty import find, get, parse, unquote
from goagelib.verify import kit_events, kit_power
from goagelib.verify.kit_events import Convention
from goagelib.verify.power_tables import units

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
EVENT_LATCH_KIT = CASES / "kit_event_latch.lib"
EVENT_LATCH = CASES / "project_event_latch.lib"
UNKNOWN_PIN_KIT = CASES / "kit_unknown_pin.lib"
UNKNOWN_PIN = CASES / "project_unknown_pin.lib"
GARBLED_VALUES = CASES / "project_garbled_values.lib"
TWO_EVENTS = CASES / "kit_two_events.lib"
TWO_EVENTS_SWAPPED = CASES / "kit_two_events_swapped.lib"
TWO_PAST = CASES / "project_two_past.lib"
TWO_UNDER = CASES / "project_two_under.lib"
TWO_AT_BOUND = CASES / "project_two_at_bound.lib"
LARGEST_GATE = CASES / "project_largest_gate.lib"
LARGEST_D = CASES / "project_largest_d.lib"
LARGEST_TIED = CASES / "project_largest_tied.lib"
SHARE_LIMIT = CASES / "kit_share_limit.lib"
WHOLE_LIMIT = CASES / "kit_whole_limit.lib"

MEDIAN = "kit power median"
TABLE_MEDIAN = "kit power median table by table"
LARGEST = "kit power largest differences"

# the two events that the two-event latches charge
D_EVENT = "latch D rise with GATE=1 RESET_B=1 Q=0 (Q rise)"
GATE_EVENT = "latch GATE rise with D=1 RESET_B=1 Q=0 (Q rise)"

# conventions of the made-up cells, as their output tables are written
CONVENTIONS = {"latch": Convention(cell="latch", load_share=0.0),
               "flop": Convention(cell="flop", load_share=0.5, whole_event=True, sibling="flopq")}

# Give the made-up cases a fixed reading, so that only the real kit runs sta.
READING = {"every_toggle": True, "text": "fixed reading for the test", "default_duty": 1.0, "when_duties": {}}


def show(items):
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")


def run(project_library, kit_library, corner=CORNER, conventions=CONVENTIONS, reading=READING):
    print(f"checking {Path(project_library).name} against {Path(kit_library).name} at {corner}")
    items = kit_power.check([str(project_library)], corner, kit_library=str(kit_library),
                            conventions=conventions, reading=reading)
    show(items)
    return items


def by_name(items, name):
    return next(item for item in items if item["name"] == name)


def failures(items):
    return [item for item in items if not item["passed"]]


def events_of(items, cell="latch"):
    return by_name(items, f"kit power events {cell}")["result"]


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
    median = by_name(items, TABLE_MEDIAN)
    assert median["passed"] and "not gated" in median["figures"]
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


# median bound of 40% on events

# The gate latches charge one table, Q from GATE rise_power, so of the latch's
# 30 events only GATE rise with D=1 RESET_B=1 Q=0 is compared. Every other
# event moves Q on an arc without a table, or moves nothing and charges
# nothing, and is left out.

def test_median_just_past_the_bound_fails():
    items = run(GATE_PAST, KIT_GATE)
    median = by_name(items, MEDIAN)
    assert not median["passed"]
    assert median["median"] == pytest.approx(40.1, abs=1e-6)
    assert (median["entries"], median["events"]) == (9, 1)
    assert "median event entry error 40.10% over 9 entries" in median["figures"]
    assert [item["name"] for item in failures(items)] == [MEDIAN]

    # find the one event compared and the rest left out
    result = events_of(items)
    assert (result.events, result.compared, len(result.left_out)) == (30, 1, 29)
    assert {entry["event"] for entry in result.differences} == {GATE_EVENT}

    # keep the table by table figure beside the gate, not gated
    tables = by_name(items, TABLE_MEDIAN)
    assert tables["passed"] and tables["median"] == pytest.approx(40.1, abs=1e-6)


def test_median_just_under_the_bound_passes():
    items = run(GATE_UNDER, KIT_GATE)
    median = by_name(items, MEDIAN)
    assert median["passed"]
    assert median["median"] == pytest.approx(39.9, abs=1e-6)
    assert (median["entries"], median["events"]) == (9, 1)
    assert not failures(items)


def test_median_of_the_reversed_table_passes():
    # the same nine errors written the other way round
    median = by_name(run(GATE_REVERSED, KIT_GATE), MEDIAN)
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
    result = events_of(items)
    assert (result.kit_zero, result.both_zero, len(result.errors)) == (9, 0, 9)
    assert "9 where only the kit's is 0 counted as infinite" in by_name(items, "kit power events latch")["figures"]

    # Zero the project's first slew row too. Its three entries, where both
    # are 0, leave the median and the other six stay infinite.
    text = GATE_UNDER.read_text()
    assert text.count('"0.1,0.11,0.12"') == 1
    both = tmp_path / "project_gate_zero_row.lib"
    both.write_text(text.replace('"0.1,0.11,0.12"', '"0,0,0"'))
    items = run(both, zeros)
    result = events_of(items)
    assert (result.kit_zero, result.both_zero, len(result.errors)) == (6, 3, 6)
    assert math.isinf(by_name(items, MEDIAN)["median"]) and not by_name(items, MEDIAN)["passed"]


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
    assert by_name(items, TABLE_MEDIAN)["entries"] == 39 + 18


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

    # the event reading charges the table on CLK rise with D=1 RESET_B=1 Q=1
    events = by_name(items, "kit power events flop")
    assert not events["passed"]
    assert "holds 2 values for 3 index points" in events["figures"]
    assert not by_name(items, MEDIAN)["passed"]


def test_no_compared_entry_fails():
    # a project without power against a kit without power charges nothing on any event
    items = run(NO_POWER, NO_POWER)
    median = by_name(items, MEDIAN)
    assert not median["passed"]
    assert median["figures"] == "no event entry was compared"
    result = events_of(items, "flop")
    assert (result.events, result.compared, len(result.left_out)) == (36, 0, 36)
    assert TABLE_MEDIAN not in [item["name"] for item in items]


def test_project_without_power_fails():
    # The six events that move Q and Q_N are left out, since the project
    # charges no table on them. The other 20 events charge the kit's input
    # tables against the project's nothing, each entry 100% off: ten CLK
    # events of three slews, six D events when CLK of the kit's own two
    # slews, and four D events when !CLK*RESET_B of three slews.
    items = run(NO_POWER, KIT_FLOP)
    median = by_name(items, MEDIAN)
    assert not median["passed"]
    assert median["median"] == pytest.approx(100.0)
    assert (median["entries"], median["events"]) == (10 * 3 + 6 * 2 + 4 * 3, 20)
    result = events_of(items, "flop")
    moved = [text for text in result.left_out if "the project charges no table on Q, Q_N" in text]
    assert len(moved) == 6 and len(result.left_out) == 16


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
    built = tmp_path / f"{CELL}.lib"
    _real_project_library(built)
    print(f"checking {built} against the kit's {CELL} at {CORNER}")
    items = kit_power.check([str(built)], CORNER)
    show(items)
    assert not failures(items)
    compared = [item for item in items if item.get("kind") == "compared"]
    assert len(compared) == 30
    assert all(item["worst"] < 1e-6 for item in compared)
    for name in ("Q from CLK rise_power", "Q_N from RESET_B rise_power"):
        assert by_name(items, f"{CELL} {name}")["slope"] == pytest.approx(0.72, abs=0.01)
    assert sum(item.get("kind") == "unmatched" for item in items) == 4
    assert sum(item.get("kind") == "default" for item in items) == 6
    assert by_name(items, TABLE_MEDIAN)["median"] < 1e-6

    # The built library leaves out the kit's RESET_B group without a when,
    # which the kit charges wherever Q=1 before RESET_B falls. Those events
    # lead the largest differences, with the project below the kit.
    assert by_name(items, MEDIAN)["passed"]
    for entry in by_name(items, LARGEST)["largest"]:
        assert entry["event"].startswith(f"{CELL} RESET_B fall with") and "Q=1 Q_N=0" in entry["event"]
        assert entry["difference"] < 0


# events that sum alike where the tables differ

def test_event_sums_agree_where_the_tables_differ():
    # The kit keeps 18 fJ of every D edge in D's group without a when and
    # +0.5 or -0.5 fJ on Q, the project keeps 18.5 and 17.5 fJ on Q when
    # GATE&RESET_B and 18 fJ in D's hidden groups where the latch is shut.
    items = run(EVENT_LATCH, EVENT_LATCH_KIT)
    assert not failures(items)
    median = by_name(items, MEDIAN)
    assert median["median"] == pytest.approx(0.0, abs=1e-9)

    # find two open D events of nine points and eight shut ones of three slews
    assert (median["entries"], median["events"]) == (2 * 9 + 8 * 3, 10)
    result = events_of(items)
    assert (result.events, result.compared, len(result.left_out)) == (30, 10, 20)
    sums = {}
    for entry in result.differences:
        assert entry["project"] == pytest.approx(entry["kit"], abs=1e-9)
        sums.setdefault(entry["event"], set()).add(round(entry["kit"], 9))
    print(f"event sums in fJ: {sums}")
    assert sums[D_EVENT] == {18.5}
    assert sums["latch D fall with GATE=1 RESET_B=1 Q=1 (Q fall)"] == {17.5}
    assert sum(values == {18.0} for values in sums.values()) == 8

    # Expect the tables apart by 3600%, as 18.5 fJ against 0.5 fJ and 17.5
    # fJ against -0.5 fJ are both 18 fJ over 0.5 fJ.
    tables = by_name(items, TABLE_MEDIAN)
    assert tables["passed"] and (tables["entries"], tables["tables"]) == (18, 2)
    assert tables["median"] == pytest.approx(3600.0)


# gate on two events, about the bound

@pytest.mark.parametrize("project_library, kit_library, expected, passed", [
    (TWO_PAST, TWO_EVENTS, 40.1, False),
    (TWO_PAST, TWO_EVENTS_SWAPPED, 40.1, False),
    (TWO_UNDER, TWO_EVENTS, 39.9, True),
    (TWO_UNDER, TWO_EVENTS_SWAPPED, 39.9, True),
])
def test_median_of_two_events_about_the_bound(project_library, kit_library, expected, passed):
    # Nine entries of one event err by 30% and nine of the other by 50.2% or
    # 49.8%, so the median of the 18 is the mean of 30% and the other.
    items = run(project_library, kit_library)
    median = by_name(items, MEDIAN)
    assert median["passed"] is passed
    assert median["median"] == pytest.approx(expected, abs=1e-6)
    assert (median["entries"], median["events"]) == (18, 2)
    errors = {}
    for entry in events_of(items).differences:
        errors.setdefault(entry["event"], set()).add(round(entry["error"], 6))
    assert errors[GATE_EVENT] == {30.0}
    assert errors[D_EVENT] == {50.2 if expected > 40 else 49.8}


def test_median_at_the_bound_passes_despite_rounding():
    # 0.14 against 0.1 pJ gives 40.00000000000001% in binary
    items = run(TWO_AT_BOUND, TWO_EVENTS)
    median = by_name(items, MEDIAN)
    print(f"median {median['median']!r}%")
    assert median["median"] > kit_power.BOUND_PERCENT
    assert median["median"] == pytest.approx(40.0, abs=1e-9)
    assert median["passed"]


# largest differences, in both orders of the events

def _largest(items):
    return [(entry["event"], entry["slew"], entry["load"], round(entry["difference"], 6))
            for entry in by_name(items, LARGEST)["largest"]]


def _ranked(first, second):
    """Five largest when the first event differs by +9, +7, +5 fJ and the second by -8, -6, 0 fJ."""
    return [(first, 0.02, 0.001, 9.0), (second, 0.02, 0.001, -8.0), (first, 0.02, 0.1, 7.0),
            (second, 0.02, 0.1, -6.0), (first, 0.02, 0.3, 5.0)]


@pytest.mark.parametrize("kit_library, first_event", [(TWO_EVENTS, D_EVENT), (TWO_EVENTS_SWAPPED, GATE_EVENT)])
@pytest.mark.parametrize("project_library, expected", [
    (LARGEST_GATE, _ranked(GATE_EVENT, D_EVENT)),
    (LARGEST_D, _ranked(D_EVENT, GATE_EVENT)),
])
def test_largest_differences_by_size(project_library, expected, kit_library, first_event):
    items = run(project_library, kit_library)

    # check that the kit's pin order set the event order
    assert events_of(items).differences[0]["event"] == first_event

    # rank by size whatever the event order
    largest = _largest(items)
    print(largest)
    assert largest == expected
    figures = by_name(items, LARGEST)["figures"]
    assert figures.startswith(f"1. {expected[0][0]} at slew 0.02 ns, load 0.001 pF: project 109.000 fJ, "
                              f"kit 100.000 fJ, +9.000 fJ; 2. ")


@pytest.mark.parametrize("kit_library, first, second", [
    (TWO_EVENTS, D_EVENT, GATE_EVENT),
    (TWO_EVENTS_SWAPPED, GATE_EVENT, D_EVENT),
])
def test_tied_differences_keep_the_event_order(kit_library, first, second):
    # both events are off by +9 fJ at the first load and +4 fJ at the second
    largest = _largest(run(LARGEST_TIED, kit_library))
    print(largest)
    assert largest[:4] == [(first, 0.02, 0.001, 9.0), (second, 0.02, 0.001, 9.0),
                           (first, 0.02, 0.1, 4.0), (second, 0.02, 0.1, 4.0)]


# unreadable conditions and tables

def test_kit_when_naming_a_missing_pin_fails():
    items = run(EVENT_LATCH, UNKNOWN_PIN_KIT)
    events = by_name(items, "kit power events latch")
    assert not events["passed"]
    assert "when 'TE' of pin D names TE, which the cell lacks" in events["figures"]
    assert by_name(items, MEDIAN)["figures"] == "no event entry was compared"
    assert not by_name(items, MEDIAN)["passed"]

    # the table by table reading can't place the kit's group either
    item = by_name(items, "latch D hidden when TE rise_power")
    assert not item["passed"] and "can't be read" in item["figures"]


def test_project_when_naming_a_missing_pin_fails():
    items = run(UNKNOWN_PIN, EVENT_LATCH_KIT)
    events = by_name(items, "kit power events latch")
    assert not events["passed"]
    assert "when 'GATE&RESET_B&!TE' of pin Q names TE, which the cell lacks" in events["figures"]
    assert not by_name(items, MEDIAN)["passed"]
    for edge in ("rise_power", "fall_power"):
        item = by_name(items, f"latch Q from D {edge}")
        assert not item["passed"] and "project group can't be read" in item["figures"]


def test_garbled_values_fail():
    items = run(GARBLED_VALUES, EVENT_LATCH_KIT)
    events = by_name(items, "kit power events latch")
    assert not events["passed"]
    assert "values holds 'O.018', which is not a number" in events["figures"]
    assert by_name(items, MEDIAN)["figures"] == "no event entry was compared"
    assert failures(items)


# limits of the convention reading

def _derive(path, cell, sibling=None):
    """Convention that kit_events.derive reads from a kit-like library, with its sibling ratios."""
    library = parse(str(path))
    sibling_group = kit_events.library_cell(library, sibling) if sibling else None
    print(f"deriving the convention of {cell} in {path.name}" + (f" against {sibling}" if sibling else ""))
    return kit_events.derive(library, kit_events.library_cell(library, cell), units(library, str(path)),
                             kit_events.supply(library, str(path)), sibling_group, library if sibling else None)


def test_load_share_just_past_the_tolerance_is_refused():
    # 0.7925 pJ/pF is 0.5503 of VDD^2, just past 0.05 from a half
    with pytest.raises(kit_power.KitPowerError, match=r"rises by 0\.7925 pJ/pF with load, which is 0\.550"):
        _derive(SHARE_LIMIT, "latch_past")


def test_load_share_just_inside_the_tolerance_is_a_half():
    # 0.7915 pJ/pF is 0.5497 of VDD^2, just inside 0.05 from a half
    convention, _ = _derive(SHARE_LIMIT, "latch_under")
    print(convention.text())
    assert convention.load_share == 0.5
    assert convention.slopes == pytest.approx((0.7915, 0.7915))


@pytest.mark.parametrize("cell, ratio, whole", [("flop_whole", 0.708, True), ("flop_split", 0.707, False)])
def test_sibling_ratio_about_the_whole_event_limit(cell, ratio, whole):
    # every two-output event holds 0.0708 or 0.0707 pJ on each output against the sibling's 0.1 pJ
    convention, ratios = _derive(WHOLE_LIMIT, cell, "flopq")
    print(convention.text())
    assert len(ratios) == 2 * 6
    assert all(value == pytest.approx(ratio) for _, value in ratios)
    assert (ratio >= kit_events.WHOLE_RATIO) is whole
    assert convention.whole_event is whole and convention.sibling == "flopq"


# the committed libraries against the real kit

ROOT_LIBRARIES = project.ROOT / "lib" / CORNER
LATCH_CELL = "sg13g2_dlhrq_1"

# events summed in the test with its own reader, at the first slew and load of the kit's grid
CAPTURE = f"{CELL} CLK rise with D=1 RESET_B=1 Q=0 Q_N=1 (Q rise, Q_N fall)"
PASS_THROUGH = f"{LATCH_CELL} D rise with GATE=1 RESET_B=1 Q=0 (Q rise)"
SLEW, LOAD = 0.0186, 0.001


@pytest.fixture(scope="module")
def real_items():
    print(f"checking {ROOT_LIBRARIES}/*.lib against the kit at {CORNER}, with OpenSTA's own reading")
    items = kit_power.check([str(ROOT_LIBRARIES / "*.lib")], CORNER)
    show(items)
    return items


def test_real_kit_event_gate(real_items):
    print(f"gate: {by_name(real_items, MEDIAN)['figures']}")
    assert not failures(real_items)
    assert "on every toggle" in by_name(real_items, "OpenSTA's reading")["figures"]
    median = by_name(real_items, MEDIAN)
    assert median["median"] == pytest.approx(16.60, abs=0.005)
    assert (median["entries"], median["events"]) == (1001, 65)
    assert "of 2 cells" in median["figures"]

    # check each cell's events
    flop = events_of(real_items, CELL)
    assert flop.median == pytest.approx(13.57, abs=0.005)
    assert (len(flop.errors), flop.compared, flop.events, flop.left_out) == (504, 36, 36, [])
    latch = events_of(real_items, LATCH_CELL)
    assert latch.median == pytest.approx(29.08, abs=0.005)
    assert (len(latch.errors), latch.compared, latch.events, latch.kit_zero) == (497, 29, 30, 31)
    assert latch.left_out == ["RESET_B rise with D=1 GATE=1 Q=0 (Q rise): the project charges no table on Q"]

    # pass a cell's own median, which is not gated
    assert by_name(real_items, f"kit power events {LATCH_CELL}")["passed"]

    # print the other readings beside the gate
    for name, expected in ((TABLE_MEDIAN, 37.46), ("kit power median with a two-output event counted on each output",
                                                   38.74), ("kit power median under OpenSTA's reading", 68.92)):
        item = by_name(real_items, name)
        assert item["passed"] and "not gated" in item["figures"]
        assert item["median"] == pytest.approx(expected, abs=0.005)


# own reader of the real libraries for the hand sums

_TOKENS = re.compile(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+')


def _liberty(path):
    """Library group of a Liberty file as nested dicts of kind, arguments, attributes and groups."""
    text = re.sub(r"/\*.*?\*/", " ", Path(path).read_text(), flags=re.DOTALL)
    tokens = _TOKENS.findall(re.sub(r"\\[ \t]*\r?\n", " ", text))
    top = {"kind": "", "args": [], "attributes": {}, "groups": []}
    stack, position = [top], 0
    while position < len(tokens):
        name = tokens[position]

        # close a group or skip a stray semicolon
        if name in ("}", ";"):
            if name == "}":
                stack.pop()
            position += 1

        # read a simple attribute up to its semicolon
        elif tokens[position + 1] == ":":
            end = tokens.index(";", position)
            stack[-1]["attributes"][name] = " ".join(tokens[position + 2:end]).strip('"')
            position = end + 1

        # read a complex attribute or open a group
        else:
            end = tokens.index(")", position)
            args = [token.strip('"') for token in tokens[position + 2:end] if token != ","]
            if tokens[end + 1] == "{":
                group = {"kind": name, "args": args, "attributes": {}, "groups": []}
                stack[-1]["groups"].append(group)
                stack.append(group)
                position = end + 2
            else:
                stack[-1]["attributes"][name] = args
                position = end + 1
    assert len(stack) == 1, f"{path}: {len(stack) - 1} groups left open"
    return next(group for group in top["groups"] if group["kind"] == "library")


def _child(group, kind, name):
    found = [child for child in group["groups"] if child["kind"] == kind and child["args"] == [name]]
    assert len(found) == 1, f"{len(found)} {kind} groups named {name}"
    return found[0]


def _power_group(cell, pin, related, when):
    """The internal_power group of a pin with this related pin and when, None for neither."""
    found = [group for group in _child(cell, "pin", pin)["groups"] if group["kind"] == "internal_power"
             and group["attributes"].get("related_pin") == related and group["attributes"].get("when") == when]
    assert len(found) == 1, f"{len(found)} groups of {pin} from {related} when {when}"
    return found[0]


def _value(library, group, kind, slew, load):
    """Value of a group's table at one index point of it, in the library's units."""
    tables = [table for table in group["groups"] if table["kind"] == kind]
    assert len(tables) == 1, f"{len(tables)} {kind} tables"
    table = tables[0]
    values = [float(field) for text in table["attributes"]["values"] for field in text.split(",")]
    if table["args"] == ["scalar"]:
        return values[0]

    # take each index from the table, else from its template
    template = _child(library, "power_lut_template", table["args"][0])
    point = {"input_transition_time": slew, "total_output_net_capacitance": load}
    position, stride = 0, 1
    for number in (2, 1):
        variable = template["attributes"].get(f"variable_{number}")
        if variable is None:
            continue
        index = table["attributes"].get(f"index_{number}") or template["attributes"][f"index_{number}"]
        points = [float(field) for field in index[0].split(",")]
        position += points.index(point[variable]) * stride
        stride *= len(points)
    assert stride == len(values)
    return values[position]


def _reported(items, cell, event):
    """Entry that the check reports for an event at the hand-summed point."""
    found = [entry for entry in events_of(items, cell).differences
             if entry["event"] == event and entry["slew"] == pytest.approx(SLEW)
             and entry["load"] == pytest.approx(LOAD)]
    assert len(found) == 1, f"{len(found)} entries of {event} at slew {SLEW} ns and load {LOAD} pF"
    print(f"reported: project {found[0]['project']:.6f} fJ, kit {found[0]['kit']:.6f} fJ")
    return found[0]


def test_real_capture_of_dfrbp_2_summed_by_hand(real_items):
    kit_library = _liberty(kit.liberty_path(CORNER))
    project_library = _liberty(ROOT_LIBRARIES / f"{CELL}.lib")
    assert float(kit_library["attributes"]["nom_voltage"]) == 1.2
    kit_cell = _child(kit_library, "cell", CELL)
    project_cell = _child(project_library, "cell", CELL)

    # take each kit output less half of C VDD^2, count the two once as their mean, add CLK's group that holds
    share = 0.5 * LOAD * 1.2 ** 2
    kit_q = _value(kit_library, _power_group(kit_cell, "Q", "CLK", None), "rise_power", SLEW, LOAD)
    kit_q_n = _value(kit_library, _power_group(kit_cell, "Q_N", "CLK", None), "fall_power", SLEW, LOAD)
    kit_clk = _value(kit_library, _power_group(kit_cell, "CLK", None, "(D * RESET_B * !Q * Q_N)"), "rise_power",
                     SLEW, LOAD)
    kit_sum = ((kit_q - share) + (kit_q_n - share)) / 2 + kit_clk
    print(f"kit: Q {kit_q} pJ, Q_N {kit_q_n} pJ, CLK {kit_clk} pJ, less {share} pJ on each output: {kit_sum} pJ")

    # The project's CLK group when D&RESET_B&!Q holds but has only a fall
    # table, so the rising edge charges Q and Q_N alone.
    project_q = _value(project_library, _power_group(project_cell, "Q", "CLK", None), "rise_power", SLEW, LOAD)
    project_q_n = _value(project_library, _power_group(project_cell, "Q_N", "CLK", None), "fall_power", SLEW, LOAD)
    clk = _power_group(project_cell, "CLK", None, "D&RESET_B&!Q")
    assert [table["kind"] for table in clk["groups"]] == ["fall_power"]
    project_sum = project_q + project_q_n
    print(f"project: Q {project_q} pJ, Q_N {project_q_n} pJ: {project_sum} pJ")

    entry = _reported(real_items, CELL, CAPTURE)
    assert entry["kit"] == pytest.approx(kit_sum * 1e3, abs=1e-6)
    assert entry["project"] == pytest.approx(project_sum * 1e3, abs=1e-6)


def test_real_pass_through_of_dlhrq_1_summed_by_hand(real_items):
    kit_library = _liberty(kit.liberty_path(CORNER))
    project_library = _liberty(ROOT_LIBRARIES / f"{LATCH_CELL}.lib")
    kit_cell = _child(kit_library, "cell", LATCH_CELL)
    project_cell = _child(project_library, "cell", LATCH_CELL)

    # Add Q from D to D's group without a when, which the kit charges as
    # neither of D's whens holds with GATE=1 RESET_B=1 Q=0.
    kit_whens = {group["attributes"].get("when") for group in _child(kit_cell, "pin", "D")["groups"]
                 if group["kind"] == "internal_power"}
    assert kit_whens == {"(!GATE * RESET_B * Q)", "!RESET_B", None}
    kit_q = _value(kit_library, _power_group(kit_cell, "Q", "D", None), "rise_power", SLEW, LOAD)
    kit_d = _value(kit_library, _power_group(kit_cell, "D", None, None), "rise_power", SLEW, LOAD)
    kit_sum = kit_q + kit_d
    print(f"kit: Q {kit_q} pJ, D {kit_d} pJ: {kit_sum} pJ")

    # None of the project's D groups holds with GATE=1 RESET_B=1, so Q from D stands alone.
    project_whens = {group["attributes"].get("when") for group in _child(project_cell, "pin", "D")["groups"]
                     if group["kind"] == "internal_power"}
    assert project_whens == {"!GATE&RESET_B", "!GATE&!RESET_B", "GATE&!RESET_B"}
    project_sum = _value(project_library, _power_group(project_cell, "Q", "D", None), "rise_power",
                         SLEW, LOAD)
    print(f"project: Q {project_sum} pJ")

    entry = _reported(real_items, LATCH_CELL, PASS_THROUGH)
    assert entry["kit"] == pytest.approx(kit_sum * 1e3, abs=1e-6)
    assert entry["project"] == pytest.approx(project_sum * 1e3, abs=1e-6)


# committed conventions

def test_real_kit_conventions_pass(real_items):
    for cell in (CELL, LATCH_CELL):
        item = by_name(real_items, f"kit convention {cell}")
        print(f"{cell}: {item['figures']}")
        assert item["passed"] and "the kit's tables give the same" in item["figures"]


def _digits(value):
    return len(repr(float(value)).split(".")[1])


@pytest.mark.parametrize("cell", [CELL, LATCH_CELL])
def test_committed_figures_match_the_kit(cell):
    committed = kit_events.committed(cell)
    library = kit.kit_cell_library(cell, CORNER)
    scales = units(library, str(kit.liberty_path(CORNER)))
    sibling_library = kit.kit_cell_library(committed.sibling, CORNER) if committed.sibling else None
    sibling_group = kit_events.library_cell(sibling_library, committed.sibling) if committed.sibling else None
    derived, _ = kit_events.derive(library, kit_events.library_cell(library, cell), scales,
                                   kit_events.supply(library, "the kit library"), sibling_group, sibling_library)
    print(f"committed: {committed}\nderived: {derived}")
    assert (derived.load_share, derived.whole_event, derived.sibling) == (
        committed.load_share, committed.whole_event, committed.sibling)

    # round each derived figure to the digits committed
    for name in ("slopes", "sibling_ratios"):
        written, found = getattr(committed, name), getattr(derived, name)
        assert len(written) == len(found)
        for value, derived_value in zip(written, found):
            assert round(derived_value, _digits(value)) == value, f"{name}: {derived_value} against {value}"


def test_split_reading_of_dfrbp_2_gives_a_larger_median(real_items):
    split = {CELL: Convention(cell=CELL, load_share=0.5, whole_event=False)}
    print(f"checking {CELL} with each output holding a share of a two-output event")
    items = kit_power.check([str(ROOT_LIBRARIES / f"{CELL}.lib")], CORNER, conventions=split, reading=READING)
    show(items)
    committed = events_of(real_items, CELL).median
    print(f"median {events_of(items, CELL).median:.2f}% split against {committed:.2f}% committed")
    assert events_of(items, CELL).median > committed


def test_wrong_committed_share_fails(tmp_path, monkeypatch):
    # commit no load share for the flip-flop in a copy of its description
    text = (project.CELLS / f"{CELL}.toml").read_text()
    assert text.count("load_share = 0.5\n") == 1
    (tmp_path / f"{CELL}.toml").write_text(text.replace("load_share = 0.5\n", "load_share = 0.0\n"))
    monkeypatch.setattr(project, "CELLS", tmp_path)

    print(f"checking {CELL} against a description that commits no load share")
    items = kit_power.check([str(ROOT_LIBRARIES / f"{CELL}.lib")], CORNER, reading=READING)
    show(items)
    item = by_name(items, f"kit convention {CELL}")
    assert not item["passed"]
    assert "the kit's tables give: each output table holds half of C VDD^2" in item["figures"]

    # With no share taken out, the kit keeps 0.72 pJ/pF of load energy that
    # the project's sums lack, so the gate fails too.
    assert not by_name(items, MEDIAN)["passed"]
