"""Hidden-power condition check: no state that a when allows changes an output as its pin toggles."""

from pathlib import Path

from goagelib.verify import hidden_conditions

CASES = Path(__file__).parent / "cases" / "hidden"
NO_HIDDEN = Path(__file__).parent / "cases" / "verify" / "fresh.lib"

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


def run(*names):
    """Items of the check on case libraries, printed as the verify command prints them."""
    items = hidden_conditions.check([str(CASES / name) for name in names])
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


# correct cells

def test_correct_flip_flop_passes():
    items = run("flop.lib")
    assert len(items) == 9
    assert not failures(items)

    # leave out the output power group of Q
    assert not [item for item in items if "/Q " in item["name"]]


def test_correct_latch_passes():
    items = run("latch.lib")
    assert len(items) == 7
    assert not failures(items)


def test_project_groups_pass():
    items = run("sg13g2_*.lib")
    assert not failures(items)

    # match the items to the project's list
    expected = {f'hidden {cell}/{pin} when "{when}"': edges.split()
                for cell, groups in PROJECT_GROUPS.items() for pin, when, edges in groups}
    assert sorted(item["name"] for item in items) == sorted(expected)
    for item in items:
        judged = [edge for edge in ("rise", "fall") if f"{edge} changes no output" in item["figures"]]
        assert judged == expected[item["name"]], item


# moved conditions

def test_clock_condition_on_data_fails():
    item = only_failure(run("flop_clock_condition_on_data.lib"))
    assert item["name"] == 'hidden flop/D when "D&RESET_B&Q"'
    assert item["figures"] == "names its own pin"


def test_data_condition_on_clock_fails():
    item = only_failure(run("flop_data_condition_on_clock.lib"))
    assert item["name"] == 'hidden flop/CLK when "CLK&RESET_B"'
    assert item["figures"] == "names its own pin"


def test_swapped_conditions_fail():
    items = run("flop_swapped.lib")
    assert len(items) == 4
    assert [item["figures"] for item in failures(items)] == ["names its own pin"] * 4


# edges judged alone

def test_capture_fails_on_rise_only():
    item = only_failure(run("flop_capture.lib"))
    assert item["name"] == 'hidden flop/CLK when "D&RESET_B&!Q"'
    assert item["figures"] == "rise with D=1 RESET_B=1 Q=0 Q_N=1 changes Q from 0 to 1 and Q_N from 1 to 0"

    # pass the same group with fall_power alone
    same = by_name(run("flop.lib"), 'hidden flop/CLK when "D&RESET_B&!Q"')
    assert same["passed"]
    assert same["figures"] == "fall changes no output in 1 state"


def test_each_edge_is_judged_alone():
    items = run("flop_one_edge.lib")
    assert not failures(items)
    assert by_name(items, 'hidden flop/CLK when "D&RESET_B&!Q"')["figures"] == "fall changes no output in 1 state"
    assert by_name(items, 'hidden flop/RESET_B when "CLK&D"')["figures"] == "rise changes no output in 1 state"

    # fail the same conditions on the other edge
    items = run("flop_other_edge.lib")
    assert len(failures(items)) == 2
    assert by_name(items, 'hidden flop/CLK when "D&RESET_B&!Q"')["figures"].startswith(
        "rise with D=1 RESET_B=1 Q=0 Q_N=1 changes Q from 0 to 1")
    assert by_name(items, 'hidden flop/RESET_B when "CLK&D"')["figures"].startswith(
        "fall with CLK=1 D=1 Q=1 Q_N=0 changes Q from 1 to 0")


def test_latch_gate_on_reset_alone_fails():
    item = only_failure(run("latch_gate_reset_only.lib"))
    assert item["name"] == 'hidden latch/GATE when "RESET_B"'
    assert item["figures"] == "rise with D=0 RESET_B=1 Q=1 changes Q from 1 to 0"


# clear and preset together

def test_clear_preset_variables_decide(tmp_path):
    assert not failures(run("flop_set_reset.lib"))

    # fail both edges once clear_preset_var2 lets Q_N fall with both active
    text = (CASES / "flop_set_reset.lib").read_text()
    both_low = tmp_path / "flop_set_reset_low.lib"
    both_low.write_text(text.replace("clear_preset_var2 : H", "clear_preset_var2 : L"))
    items = hidden_conditions.check([both_low])
    print(*(item["figures"] for item in items), sep="\n")
    item = only_failure(items)
    assert item["name"] == 'hidden flop/SET_B when "!RESET_B"'
    assert item["figures"] == ("rise with CLK=0 D=0 RESET_B=0 Q=0 Q_N=0 changes Q_N from 0 to 1, "
                               "and fall with CLK=0 D=0 RESET_B=0 Q=0 Q_N=1 changes Q_N from 1 to 0")


def test_clear_and_preset_without_variables_fail():
    items = run("flop_set_reset_no_var.lib")
    assert len(failures(items)) == 2
    for item in items:
        assert item["figures"] == ("can't be judged: clear and preset are both active "
                                   "and clear_preset_var1 is missing")


# conditions that can't be judged

def test_unknown_pin_fails():
    item = only_failure(run("flop_unknown_pin.lib"))
    assert item["name"] == 'hidden flop/CLK when "D&SET_B&Q"'
    assert item["figures"] == "names SET_B, which the cell lacks"


def test_vacuous_condition_fails():
    items = run("flop_vacuous.lib")
    assert len(failures(items)) == 2
    assert by_name(items, 'hidden flop/CLK when "D&!D"')["figures"] == "no state satisfies it, so it can't be judged"

    # fail a condition that only the other edge can meet, since reset holds Q low
    assert by_name(items, 'hidden flop/RESET_B when "CLK&Q"')["figures"] == (
        "no state before a rise satisfies it, so its rise can't be judged")


def test_group_without_when_fails():
    item = only_failure(run("flop_no_when.lib"))
    assert item["name"] == "hidden flop/CLK"
    assert item["figures"] == "has no when"


def test_garbled_when_fails():
    item = only_failure(run("flop_garbled_when.lib"))
    assert item["figures"].startswith("can't be parsed: expression 'D&(RESET_B' is garbled")


# cells the check can't judge

def test_statetable_cell_fails():
    item = only_failure(run("flop_statetable.lib"))
    assert item["figures"] == "can't judge a statetable yet, so its 1 hidden-power group can't be judged"


def test_cell_without_storage_fails():
    item = only_failure(run("buffer.lib"))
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
    items = hidden_conditions.check([NO_HIDDEN])
    print(items)
    assert only_failure(items)["figures"] == "holds no hidden-power group"


def test_no_library_given_fails():
    items = hidden_conditions.check([])
    print(items)
    assert only_failure(items)["figures"] == "no library was given"
