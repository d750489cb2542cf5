# Constraint table reader of the unseen-point check

from pathlib import Path

import pytest

from goagelib.liberty import parse, parse_text
from goagelib.verify import constraints

CASE = Path(__file__).resolve().parent / "cases" / "constraint" / "setup.lib"


def test_template_index_and_values_in_seconds():
    indexes, rows = constraints.read_table(parse(CASE), "flop", "D", "CLK", "setup_rising", "rise_constraint")
    print(indexes, rows)
    assert indexes == [pytest.approx([0.1e-9, 0.5e-9]), pytest.approx([0.1e-9, 0.3e-9, 0.9e-9])]
    assert rows[1] == pytest.approx([0.03e-9, 0.05e-9, 0.08e-9])


def test_a_short_table_fails():
    # the fall table gives its own index_1 but only two values a row for a three-wide template
    with pytest.raises(constraints.ConstraintCheckError, match="holds 4 values"):
        constraints.read_table(parse(CASE), "flop", "D", "CLK", "setup_rising", "fall_constraint")


@pytest.mark.parametrize("pin, related, timing_type, table", [
    ("Q", "CLK", "setup_rising", "rise_constraint"),
    ("D", "CLK", "hold_rising", "rise_constraint"),
    ("D", "RESET_B", "setup_rising", "rise_constraint"),
])
def test_missing_group_fails(pin, related, timing_type, table):
    with pytest.raises(constraints.ConstraintCheckError):
        constraints.read_table(parse(CASE), "flop", pin, related, timing_type, table)


def test_garbled_values_fail():
    text = CASE.read_text().replace('"0.03,0.05,0.08"', '"0.03,zero,0.08"')
    with pytest.raises(constraints.ConstraintCheckError, match="can't be read"):
        constraints.read_table(parse_text(text), "flop", "D", "CLK", "setup_rising", "rise_constraint")


def test_missing_library_fails(tmp_path):
    with pytest.raises(constraints.ConstraintCheckError, match="can't be read"):
        constraints.check(tmp_path / "missing.lib", "typ_1p20V_25C", tmp_path / "missing.sp")


def library_of(tmp_path, cells):
    """Library file of empty cells, enough for the check to pick its cells."""
    text = "library (cells) {\ntime_unit : \"1ns\";\n" + "".join(f"cell ({cell}) {{\n}}\n" for cell in cells) + "}\n"
    path = tmp_path / "cells.lib"
    path.write_text(text)
    return path


def test_one_netlist_for_two_cells_fails(tmp_path):
    path = library_of(tmp_path, ["sg13g2_dfrbp_2", "sg13g2_dlhrq_1"])
    with pytest.raises(constraints.ConstraintCheckError, match="one netlist was named for 2 cells") as refusal:
        constraints.check(path, "typ_1p20V_25C", tmp_path / "flop.sp")
    print(refusal.value)


def test_library_without_a_constrained_cell_fails(tmp_path, monkeypatch):
    # a made-up cell whose description gives no constraint
    monkeypatch.setattr(constraints.characterize, "description", lambda cell: {"cell": cell})
    path = library_of(tmp_path, ["plain_cell"])
    with pytest.raises(constraints.ConstraintCheckError, match="holds no cell with constraints") as refusal:
        constraints.check(path, "typ_1p20V_25C")
    print(refusal.value)
