# Liberty expression evaluator

import pytest

from goagelib import logic


@pytest.mark.parametrize("expression, values, expected", [
    ("!A", {"A": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("A & B", {"A": 1, "B": 0}, 0),
    ("A * B", {"A": 1, "B": 1}, 1),
    ("A | B", {"A": 0, "B": 1}, 1),
    ("A + B", {"A": 0, "B": 0}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A ^ B", {"A": 1, "B": 0}, 1),
    ("1", {}, 1),
    ("0 | A", {"A": 0}, 0),
    ("(SCE*SCD)+(!SCE*D)", {"SCE": 1, "SCD": 0, "D": 1}, 0),
    ("(SCE*SCD)+(!SCE*D)", {"SCE": 0, "SCD": 0, "D": 1}, 1),
])
def test_operators(expression, values, expected):
    print(f"{expression} with {values}")
    assert logic.evaluate(expression, values) == expected


def test_binding_order():
    print("AND binds tighter than OR, XOR tighter than AND, inversion tightest")
    assert logic.evaluate("A | B & C", {"A": 1, "B": 0, "C": 0}) == 1
    assert logic.evaluate("A & B | C", {"A": 0, "B": 1, "C": 1}) == 1
    assert logic.evaluate("A & B ^ C", {"A": 0, "B": 1, "C": 1}) == 0
    assert logic.evaluate("!A & B", {"A": 0, "B": 1}) == 1
    assert logic.evaluate("(A & B)'", {"A": 1, "B": 1}) == 0
    assert logic.evaluate("A' & B", {"A": 1, "B": 1}) == 0


def test_ternary():
    print("ternary selects, binds loosest and nests to the right")
    values = {"GATE": 1, "D": 0, "IQ": 1}
    assert logic.evaluate("GATE ? D : IQ", values) == 0
    assert logic.evaluate("GATE ? D : IQ", {**values, "GATE": 0}) == 1
    assert logic.evaluate("GATE & D ? 1 : 0", values) == 0
    assert logic.evaluate("0 ? 1 : GATE ? IQ : 0", values) == 1


def test_names():
    assert logic.names("!SET_B | (RESET_B & (CLK ? IQ : D))") == {"SET_B", "RESET_B", "CLK", "IQ", "D"}
    assert logic.names("1") == set()


def test_unknown_name_is_refused():
    with pytest.raises(ValueError, match="'IQ'"):
        logic.evaluate("RESET_B & IQ", {"RESET_B": 1})


@pytest.mark.parametrize("expression", [
    "", "A B", "A &", "& A", "(A", "A)", "A ? B", "A : B", "!", "A $ B", "10", "2A", "A ? : B",
])
def test_garbled_expression_is_refused(expression):
    print(f"garbled: '{expression}'")
    with pytest.raises(ValueError):
        logic.evaluate(expression, {"A": 1, "B": 0})


def test_unknown_name_in_untaken_branch_is_refused():
    with pytest.raises(ValueError, match="'QQ'"):
        logic.evaluate("1 ? A : QQ", {"A": 1})


def test_value_other_than_zero_or_one_is_refused():
    with pytest.raises(ValueError, match="'A'"):
        logic.evaluate("A", {"A": 2})
