"""Hidden-power condition and coverage checks"""

from pathlib import Path

import pytest

from goagelib.liberty import parse
from goagelib.verify import hidden_conditions, power_events

CASES = Path(__file__).parent / "cases" / "hidden"
NO_HIDDEN = Path(__file__).parent / "cases" / "verify" / "fresh.lib"
COMMITTED = Path(__file__).parent.parent / "lib"
CORNERS = ("typ_1p20V_25C", "typ_1p20V_25C_eol")
COVERAGE = "hidden coverage "

# Count the toggles that move no output, by pin. The flip-flop holds
# 12 stable states (4 under reset, 8 free). A CLK rise is quiet only where D
# equals Q, and a RESET_B toggle only where Q is 0. The latch holds 10 stable
# states (4 under reset, 2 transparent, 4 holding).
FLOP_TOGGLES = {"CLK": 10, "D": 12, "RESET_B": 8}
LATCH_TOGGLES = {"D": 8, "GATE": 8, "RESET_B": 6}

# the issue's event, which only the CLK group when D&RESET_B&!Q covers in flop.lib
ISSUE_EVENT = "CLK fall with D=1 RESET_B=1 Q=0 Q_N=1 (no output moves)"

# hidden groups that the project writes, as pin, when and edges
PROJECT_GROUPS = {
    "sg13g2_dfrbp_2": [
        ("CLK", "D&RESET_B&Q", "rise fall"), ("CLK", "!D&RESET_B&!Q", "rise fall"),
        ("CLK", "D&RESET_B&!Q", "fall"), ("CLK", "!D&RESET_B&Q", "fall"),
        ("CLK", "D&!RESET_B", "rise fall"), ("CLK", "!D&!RESET_B", "rise fall"),
        ("D", "CLK&RESET_B", "rise fall"), ("D", "!CLK&RESET_B", "rise fall"),
        ("D", "CLK&!RESET_B", "rise fall"), ("D", "!CLK&!RESET_B", "rise fall"),
        ("RESET_B", "CLK&D&!Q", "rise fall"), ("RESET_B", "CLK&!D&!Q", "rise fall"),
        ("RESET_B", "!CLK&D&!Q", "rise fall"), ("RESET_B", "!CLK&!D&!Q", "rise fall"),
    ],
    "sg13g2_dlhrq_1": [
        ("GATE", "D&RESET_B&Q", "rise fall"), ("GATE", "!D&RESET_B&!Q", "rise fall"),
        ("GATE", "D&!RESET_B", "rise fall"), ("GATE", "!D&!RESET_B", "rise fall"),
        ("D", "!GATE&RESET_B", "rise fall"), ("D", "!GATE&!RESET_B", "rise fall"),
        ("D", "GATE&!RESET_B", "rise fall"),
        ("RESET_B", "!GATE&!Q", "rise fall"), ("RESET_B", "GATE&!D&!Q", "rise fall"),
    ],
}


def run(*names, folder=CASES):
    """Items of the check on case libraries, printed as the verify command prints them."""
    items = hidden_conditions.check([str(folder / name) for name in names])
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")
    return items


def failures(items):
    return [item for item in items if not item["passed"]]


def by_name(items, name):
    return next(item for item in items if item["name"] == name)


def only_failure(items):
    failed = failures(items)
    assert len(failed) == 1, failed
    return failed[0]


def group_items(items):
    """Items that judge one group or a whole library, leaving out coverage."""
    return [item for item in items if not item["name"].startswith(COVERAGE)]


def coverage_figures(items):
    """Figures of each coverage item, by item name."""
    return {item["name"]: item["figures"] for item in items if item["name"].startswith(COVERAGE)}


def covered(count):
    """Figures of a coverage item that passes."""
    return f"each of {count} toggles that move no output is charged to exactly one group"


def passing(cell, toggles):
    """Figures of the coverage items of a cell whose every pin passes."""
    return {f"{COVERAGE}{cell}/{pin}": covered(count) for pin, count in toggles.items()}


def coverage(items):
    """Uncovered event count and every other fault of each coverage item, by cell and pin.

    A passing item gives (0, []).
    """
    found = {}
    for item in items:
        if not item["name"].startswith(COVERAGE):
            continue
        faults = [] if item["passed"] else item["figures"].split("; ")
        uncovered = [fault for fault in faults if fault.endswith(" is charged to 0 groups")]
        found[item["name"][len(COVERAGE):]] = (len(uncovered), [fault for fault in faults if fault not in uncovered])
    return found


def bare(cell, toggles):
    """Coverage of a cell whose pins hold no hidden group at all."""
    return {f"{cell}/{pin}": (count, []) for pin, count in toggles.items()}


# correct cells

def test_correct_flip_flop_passes():
    items = run("flop.lib")
    assert len(group_items(items)) == 9
    assert not failures(items)

    # put the coverage items of every pin first
    assert coverage_figures(items[:3]) == passing("flop", FLOP_TOGGLES)

    # leave out the output power group of Q
    assert not [item for item in items if "/Q " in item["name"]]


def test_correct_latch_passes():
    items = run("latch.lib")
    assert len(group_items(items)) == 7
    assert not failures(items)
    assert coverage_figures(items[:3]) == passing("latch", LATCH_TOGGLES)


def test_project_groups_pass():
    items = run("sg13g2_*.lib")
    assert not failures(items)

    # match the items to the project's list
    expected = {f'hidden {cell}/{pin} when "{when}"': edges.split()
                for cell, groups in PROJECT_GROUPS.items() for pin, when, edges in groups}
    assert sorted(item["name"] for item in group_items(items)) == sorted(expected)
    for item in group_items(items):
        judged = [edge for edge in ("rise", "fall") if f"{edge} changes no output" in item["figures"]]
        assert judged == expected[item["name"]], item

    # cover every quiet toggle of both cells
    assert coverage_figures(items) == {**passing("sg13g2_dfrbp_2", FLOP_TOGGLES),
                                       **passing("sg13g2_dlhrq_1", LATCH_TOGGLES)}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_libraries_pass_coverage(corner):
    items = [item for item in run(f"{corner}/*.lib", folder=COMMITTED) if item["name"].startswith(COVERAGE)]
    assert items
    assert not failures(items)

    # count the toggles of the two project cells
    found = coverage_figures(items)
    expected = {**passing("sg13g2_dfrbp_2", FLOP_TOGGLES), **passing("sg13g2_dlhrq_1", LATCH_TOGGLES)}
    assert {name: found.get(name) for name in expected} == expected


# coverage

def test_issue_state_is_covered():
    """The issue's example, CLK falling from CLK=1 D=1 Q=0 RESET_B=1, is charged to one group."""
    items = run("flop.lib")
    assert by_name(items, f"{COVERAGE}flop/CLK")["figures"] == covered(FLOP_TOGGLES["CLK"])

    # find the event among the quiet CLK toggles
    cell_group = parse(CASES / "flop.lib").groups("cell")[0]
    quiet = [event for event in power_events.events(power_events.behaviour(cell_group))
             if event.pin == "CLK" and not event.switched]
    print(*(event.label() for event in quiet), sep="\n")
    assert len(quiet) == FLOP_TOGGLES["CLK"]
    event = next(event for event in quiet if event.label() == ISSUE_EVENT)
    assert event.levels["CLK"] == 1

    # charge it to the fall table of one group
    holding = power_events.input_groups(power_events.power_groups(cell_group), event)
    assert [group["when"] for group in holding] == ["D&RESET_B&!Q"]
    assert "fall_power" in holding[0]["tables"]


def test_uncovered_state_fails_its_pin():
    items = run("flop_uncovered_state.lib")
    assert only_failure(items)["name"] == f"{COVERAGE}flop/CLK"
    assert by_name(items, f"{COVERAGE}flop/CLK")["figures"] == f"{ISSUE_EVENT} is charged to 0 groups"

    # pass the pins whose groups are whole
    assert by_name(items, f"{COVERAGE}flop/D")["figures"] == covered(FLOP_TOGGLES["D"])
    assert by_name(items, f"{COVERAGE}flop/RESET_B")["figures"] == covered(FLOP_TOGGLES["RESET_B"])


def test_double_charge_fails():
    items = run("flop_double_charge.lib")
    item = only_failure(items)
    assert item["name"] == f"{COVERAGE}flop/D"

    # name both groups on each D toggle with CLK high
    both = '(when "CLK&RESET_B", when "CLK")'
    reset = '(when "CLK", when "!RESET_B")'
    assert item["figures"].split("; ") == [
        f"D rise with CLK=1 RESET_B=0 Q=0 Q_N=1 (no output moves) is charged to 2 groups {reset}",
        f"D rise with CLK=1 RESET_B=1 Q=0 Q_N=1 (no output moves) is charged to 2 groups {both}",
        f"D rise with CLK=1 RESET_B=1 Q=1 Q_N=0 (no output moves) is charged to 2 groups {both}",
        f"D fall with CLK=1 RESET_B=0 Q=0 Q_N=1 (no output moves) is charged to 2 groups {reset}",
        f"D fall with CLK=1 RESET_B=1 Q=0 Q_N=1 (no output moves) is charged to 2 groups {both}",
        f"D fall with CLK=1 RESET_B=1 Q=1 Q_N=0 (no output moves) is charged to 2 groups {both}",
    ]

    # pass the added group on its own
    assert by_name(items, 'hidden flop/D when "CLK"')["figures"] == (
        "rise changes no output in 3 states, fall changes no output in 3 states")


def test_missing_table_fails():
    items = run("flop_missing_table.lib")
    item = only_failure(items)
    assert item["name"] == f"{COVERAGE}flop/CLK"
    assert item["figures"] == ('CLK rise with D=1 RESET_B=1 Q=1 Q_N=0 (no output moves) falls to the group '
                               'when "D&RESET_B&Q", which gives no rise_power')

    # pass the group itself on the edge it gives
    assert by_name(items, 'hidden flop/CLK when "D&RESET_B&Q"')["figures"] == "fall changes no output in 1 state"


# Expect the coverage of cases written for one group, which cover only some
# states. Each row gives the uncovered event count and the other faults, as
# worked out from the case's groups. A when that can't be read fails every
# toggle of its pin, and its fault stands once.
GARBLED = ("when 'D&(RESET_B' of pin CLK can't be read: "
           "expression 'D&(RESET_B' is garbled: '(' without its ')'")
UNKNOWN = "when 'D&SET_B&Q' of pin CLK names SET_B, which the cell lacks"
PARTIAL = {
    "flop_capture.lib": {**bare("flop", FLOP_TOGGLES), "flop/CLK": (7, [])},
    "flop_clock_condition_on_data.lib": {
        **bare("flop", FLOP_TOGGLES),
        "flop/D": (7, ['D fall with CLK=1 RESET_B=1 Q=1 Q_N=0 (no output moves) '
                       'is charged to 2 groups (when "D&RESET_B&Q", when "CLK&RESET_B")'])},
    "flop_data_condition_on_clock.lib": {
        **bare("flop", FLOP_TOGGLES),
        "flop/CLK": (5, ['CLK fall with D=1 RESET_B=1 Q=1 Q_N=0 (no output moves) '
                         'is charged to 2 groups (when "CLK&RESET_B", when "D&RESET_B&Q")'])},
    "flop_swapped.lib": {**bare("flop", FLOP_TOGGLES), "flop/CLK": (4, []), "flop/D": (8, [])},
    "flop_one_edge.lib": {
        **bare("flop", FLOP_TOGGLES), "flop/CLK": (9, []),
        "flop/RESET_B": (6, ['RESET_B fall with CLK=1 D=1 Q=0 Q_N=1 (no output moves) '
                             'falls to the group when "CLK&D", which gives no fall_power'])},
    "flop_other_edge.lib": {
        **bare("flop", FLOP_TOGGLES),
        "flop/CLK": (9, [f'{ISSUE_EVENT} falls to the group when "D&RESET_B&!Q", which gives no fall_power']),
        "flop/RESET_B": (6, ['RESET_B rise with CLK=1 D=1 Q=0 Q_N=1 (no output moves) '
                             'falls to the group when "CLK&D", which gives no rise_power'])},
    "latch_gate_reset_only.lib": {
        **bare("latch", LATCH_TOGGLES),
        "latch/GATE": (4, [f'GATE {edge} with D=1 RESET_B=1 Q=1 (no output moves) '
                           f'is charged to 2 groups (when "RESET_B", when "D&RESET_B&Q")'
                           for edge in ("rise", "fall")])},
    "flop_set_reset.lib": bare("flop", {"CLK": 18, "D": 20, "RESET_B": 8, "SET_B": 4}),
    "flop_unknown_pin.lib": {**bare("flop", FLOP_TOGGLES), "flop/CLK": (0, [UNKNOWN])},
    "flop_vacuous.lib": {**bare("flop", FLOP_TOGGLES), "flop/CLK": (8, [])},
    "flop_no_when.lib": {**bare("flop", FLOP_TOGGLES), "flop/CLK": (0, [])},
    "flop_garbled_when.lib": {**bare("flop", FLOP_TOGGLES), "flop/CLK": (0, [GARBLED])},
    "flop_set_reset_no_var.lib": {
        "flop": (0, ["can't be judged: clear and preset are both active and clear_preset_var1 is missing"])},
    "flop_statetable.lib": {"flop": (0, ["can't be judged: can't judge a statetable yet"])},
    "buffer.lib": {"buffer": (0, ["can't be judged: has neither an ff nor a latch group"])},
}


@pytest.mark.parametrize("name", PARTIAL)
def test_partial_cases_coverage(name):
    assert coverage(run(name)) == PARTIAL[name]


# moved conditions

def test_clock_condition_on_data_fails():
    item = only_failure(group_items(run("flop_clock_condition_on_data.lib")))
    assert item["name"] == 'hidden flop/D when "D&RESET_B&Q"'
    assert item["figures"] == "names its own pin"


def test_data_condition_on_clock_fails():
    item = only_failure(group_items(run("flop_data_condition_on_clock.lib")))
    assert item["name"] == 'hidden flop/CLK when "CLK&RESET_B"'
    assert item["figures"] == "names its own pin"


def test_swapped_conditions_fail():
    items = group_items(run("flop_swapped.lib"))
    assert len(items) == 4
    assert [item["figures"] for item in failures(items)] == ["names its own pin"] * 4


# edges judged alone

def test_capture_fails_on_rise_only():
    item = only_failure(group_items(run("flop_capture.lib")))
    assert item["name"] == 'hidden flop/CLK when "D&RESET_B&!Q"'
    assert item["figures"] == "rise with D=1 RESET_B=1 Q=0 Q_N=1 changes Q from 0 to 1 and Q_N from 1 to 0"

    # pass the same group with fall_power alone
    same = by_name(run("flop.lib"), 'hidden flop/CLK when "D&RESET_B&!Q"')
    assert same["passed"]
    assert same["figures"] == "fall changes no output in 1 state"


def test_each_edge_is_judged_alone():
    items = group_items(run("flop_one_edge.lib"))
    assert not failures(items)
    assert by_name(items, 'hidden flop/CLK when "D&RESET_B&!Q"')["figures"] == "fall changes no output in 1 state"
    assert by_name(items, 'hidden flop/RESET_B when "CLK&D"')["figures"] == "rise changes no output in 1 state"

    # fail the same conditions on the other edge
    items = group_items(run("flop_other_edge.lib"))
    assert len(failures(items)) == 2
    assert by_name(items, 'hidden flop/CLK when "D&RESET_B&!Q"')["figures"].startswith(
        "rise with D=1 RESET_B=1 Q=0 Q_N=1 changes Q from 0 to 1")
    assert by_name(items, 'hidden flop/RESET_B when "CLK&D"')["figures"].startswith(
        "fall with CLK=1 D=1 Q=1 Q_N=0 changes Q from 1 to 0")


def test_latch_gate_on_reset_alone_fails():
    item = only_failure(group_items(run("latch_gate_reset_only.lib")))
    assert item["name"] == 'hidden latch/GATE when "RESET_B"'
    assert item["figures"] == "rise with D=0 RESET_B=1 Q=1 changes Q from 1 to 0"


# clear and preset together

def test_clear_preset_variables_decide(tmp_path):
    assert not failures(group_items(run("flop_set_reset.lib")))

    # fail both edges once clear_preset_var2 lets Q_N fall with both active
    text = (CASES / "flop_set_reset.lib").read_text()
    both_low = tmp_path / "flop_set_reset_low.lib"
    both_low.write_text(text.replace("clear_preset_var2 : H", "clear_preset_var2 : L"))
    items = hidden_conditions.check([both_low])
    print(*(item["figures"] for item in items), sep="\n")
    item = only_failure(group_items(items))
    assert item["name"] == 'hidden flop/SET_B when "!RESET_B"'
    assert item["figures"] == ("rise with CLK=0 D=0 RESET_B=0 Q=0 Q_N=0 changes Q_N from 0 to 1, "
                               "and fall with CLK=0 D=0 RESET_B=0 Q=0 Q_N=1 changes Q_N from 1 to 0")


def test_clear_and_preset_without_variables_fail():
    items = group_items(run("flop_set_reset_no_var.lib"))
    assert len(failures(items)) == 2
    for item in items:
        assert item["figures"] == ("can't be judged: clear and preset are both active "
                                   "and clear_preset_var1 is missing")


# conditions that can't be judged

def test_unknown_pin_fails():
    item = only_failure(group_items(run("flop_unknown_pin.lib")))
    assert item["name"] == 'hidden flop/CLK when "D&SET_B&Q"'
    assert item["figures"] == "names SET_B, which the cell lacks"


def test_vacuous_condition_fails():
    items = group_items(run("flop_vacuous.lib"))
    assert len(failures(items)) == 2
    assert by_name(items, 'hidden flop/CLK when "D&!D"')["figures"] == "no state satisfies it, so it can't be judged"

    # fail a condition that only the other edge can meet, since reset holds Q low
    assert by_name(items, 'hidden flop/RESET_B when "CLK&Q"')["figures"] == (
        "no state before a rise satisfies it, so its rise can't be judged")


def test_group_without_when_fails():
    item = only_failure(group_items(run("flop_no_when.lib")))
    assert item["name"] == "hidden flop/CLK"
    assert item["figures"] == "has no when"


def test_garbled_when_fails():
    item = only_failure(group_items(run("flop_garbled_when.lib")))
    assert item["figures"].startswith("can't be parsed: expression 'D&(RESET_B' is garbled")


# cells the check can't judge

def test_statetable_cell_fails():
    item = only_failure(group_items(run("flop_statetable.lib")))
    assert item["figures"] == "can't judge a statetable yet, so its 1 hidden-power group can't be judged"


def test_cell_without_storage_fails():
    item = only_failure(group_items(run("buffer.lib")))
    assert item["figures"].startswith("has neither an ff nor a latch group")


# libraries that can't be read

def test_garbled_library_fails():
    item = only_failure(run("flop_garbled.lib"))
    assert item["figures"].startswith("can't be read: ")
    assert "stray token" in item["figures"]


def test_missing_file_fails():
    item = only_failure(run("missing.lib", "flop.lib"))
    assert item["name"] == f"hidden {CASES / 'missing.lib'}"
    assert item["figures"] == "no library file matches"


def test_library_without_cell_fails():
    assert only_failure(run("no_cell.lib"))["figures"] == "holds no cell"


def test_library_without_hidden_groups_fails():
    """A cell without hidden groups fails coverage on every quiet toggle, and no group is judged."""
    items = run(NO_HIDDEN.name, folder=NO_HIDDEN.parent)
    assert not group_items(items)
    assert not [item for item in items if item["passed"]]
    assert coverage(items) == bare("test_dff_1", FLOP_TOGGLES)


def test_no_library_given_fails():
    items = hidden_conditions.check([])
    print(items)
    assert only_failure(items)["figures"] == "no library was given"
