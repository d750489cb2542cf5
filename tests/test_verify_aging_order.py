"""Aging order check: aged timing tables never fall below fresh ones by more than 1 ps."""

import argparse
from pathlib import Path

import pytest

from goagelib.verify import aging_order
from goagelib.verify.commands import register

CASES = Path(__file__).parent / "cases" / "verify"

FRESH = CASES / "fresh.lib"
AGED = CASES / "aged.lib"                    # every value later, cell_rise refined by a slew
INSIDE = CASES / "aged_inside_limit.lib"     # one cell_rise value 0.9 ps below fresh
PAST = CASES / "aged_past_limit.lib"         # the same value 1.1 ps below fresh
NO_CLEAR = CASES / "aged_no_clear.lib"       # lacks the clear timing group
FRESH_NO_CLEAR = CASES / "fresh_no_clear.lib"  # fresh.lib without the clear timing group
BAD_VALUE = CASES / "aged_bad_value.lib"     # one cell_rise value is not a number
PS_UNIT = CASES / "aged_ps_unit.lib"         # aged.lib in picoseconds
GARBLED = CASES / "garbled.lib"              # fresh.lib cut off inside a table

CELL_RISE = "test_dff_1 Q from CLK rising_edge cell_rise"


def failures(items):
    return [item for item in items if not item["passed"]]


def by_name(items, name):
    return next(item for item in items if item["name"] == name)


def show(items):
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")


# later aged values

def test_aged_later_everywhere_passes():
    items = aging_order.check(FRESH, AGED)
    show(items)
    assert not failures(items)
    assert len(items) == 6
    cell_rise = by_name(items, CELL_RISE)

    # the refined slew 0.11 has no fresh point, so 2 slews by 2 loads are compared
    assert cell_rise["points"] == 4
    assert cell_rise["margin"] == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert "least margin +10.0000 ps" in cell_rise["figures"]


def test_table_summary_figures():
    cell_rise = by_name(aging_order.check(FRESH, AGED), CELL_RISE)
    low, high = cell_rise["ratios"]
    assert low == pytest.approx(0.2600 / 0.2500)
    assert high == pytest.approx(0.2950 / 0.2800)


def test_time_unit_scales_values():
    nanoseconds = aging_order.check(FRESH, AGED)
    picoseconds = aging_order.check(FRESH, PS_UNIT)
    show(picoseconds)
    assert not failures(picoseconds)
    for first, second in zip(nanoseconds, picoseconds):
        assert first["name"] == second["name"]
        assert first["margin"] == pytest.approx(second["margin"], abs=1e-16)


# the 1 ps allowance

def test_just_inside_the_limit_passes():
    items = aging_order.check(FRESH, INSIDE)
    show(items)
    assert not failures(items)
    assert by_name(items, CELL_RISE)["margin"] == pytest.approx(-0.9e-12, rel=1e-6, abs=0)


def test_exactly_at_the_limit_passes(tmp_path):
    at_limit = tmp_path / "aged_at_limit.lib"
    at_limit.write_text(INSIDE.read_text().replace('"0.2950, 0.4291"', '"0.2950, 0.4290"'))
    items = aging_order.check(FRESH, at_limit)
    assert not failures(items)
    assert by_name(items, CELL_RISE)["margin"] == pytest.approx(-1e-12, rel=1e-6, abs=0)


def test_just_past_the_limit_fails():
    items = aging_order.check(FRESH, PAST)
    show(items)
    failed = failures(items)
    assert [item["name"] for item in failed] == [CELL_RISE, f"{CELL_RISE} at slew 0.2, load 0.1"]
    violation = failed[1]
    assert violation["fresh"] == pytest.approx(430e-12, rel=1e-6, abs=0)
    assert violation["aged"] == pytest.approx(428.9e-12, rel=1e-6, abs=0)
    assert "aged 428.9000 ps below fresh 430.0000 ps by 1.1000 ps" in violation["figures"]


# unequal values in both orders

def test_aged_below_fresh_fails():
    # swap the roles, so the later values stand for the fresh library
    items = aging_order.check(AGED, FRESH)
    show(items)
    assert len(failures(items)) > 6
    assert all(item["margin"] < -1e-12 for item in failures(items))


def test_fresh_below_aged_passes():
    assert not failures(aging_order.check(FRESH, AGED))


# missing and broken inputs

def test_timing_group_in_fresh_library_only_fails():
    items = aging_order.check(FRESH, NO_CLEAR)
    show(items)
    failed = failures(items)
    assert [item["name"] for item in failed] == ["test_dff_1 Q from RESET_B clear"]
    assert "in the fresh library only" in failed[0]["figures"]


def test_timing_group_in_aged_library_only_fails():
    items = aging_order.check(FRESH_NO_CLEAR, AGED)
    show(items)
    failed = failures(items)
    assert [item["name"] for item in failed] == ["test_dff_1 Q from RESET_B clear"]
    assert "in the aged library only" in failed[0]["figures"]


def test_unparsable_value_fails():
    failed = failures(aging_order.check(FRESH, BAD_VALUE))
    assert [item["name"] for item in failed] == [CELL_RISE]
    assert "0.45x0" in failed[0]["figures"]


def test_cell_in_one_library_fails(tmp_path):
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(AGED.read_text().replace("cell (test_dff_1)", "cell (test_dff_2)"))
    names = [item["name"] for item in failures(aging_order.check(FRESH, renamed))]
    assert names == ["test_dff_1", "test_dff_2", "cells", "tables"]


@pytest.mark.parametrize("fresh,aged", [(FRESH, CASES / "missing.lib"), (CASES / "missing.lib", AGED)])
def test_missing_file_fails(fresh, aged):
    with pytest.raises(aging_order.AgingOrderError, match="missing.lib"):
        aging_order.check(fresh, aged)


@pytest.mark.parametrize("fresh,aged", [(FRESH, GARBLED), (GARBLED, AGED)])
def test_garbled_file_fails(fresh, aged):
    with pytest.raises(aging_order.AgingOrderError, match="garbled.lib"):
        aging_order.check(fresh, aged)


def test_missing_time_unit_fails(tmp_path):
    unitless = tmp_path / "unitless.lib"
    unitless.write_text(AGED.read_text().replace('  time_unit : "1ns";\n', ""))
    with pytest.raises(aging_order.AgingOrderError, match="no time_unit"):
        aging_order.check(FRESH, unitless)


# command line

def run_command(*options, capsys):
    parser = argparse.ArgumentParser()
    register(parser.add_subparsers())
    arguments = parser.parse_args(["verify", *options])
    status = arguments.func(arguments)
    return status, capsys.readouterr().out


def test_command_passes(capsys):
    status, out = run_command("--fresh", str(FRESH), "--aged", str(AGED), capsys=capsys)
    print(out)
    assert status == 0
    assert out.splitlines()[-1] == "VERIFY PASS: aging"
    assert all(line.startswith("PASS ") for line in out.splitlines()[:6])


def test_command_fails_past_the_limit(capsys):
    status, out = run_command("--fresh", str(FRESH), "--aged", str(PAST), capsys=capsys)
    assert status == 1
    assert f"FAIL {CELL_RISE} at slew 0.2, load 0.1: " in out
    assert out.splitlines()[-1] == "VERIFY FAIL: aging"


def test_command_fails_on_missing_file(capsys):
    status, out = run_command("--fresh", str(FRESH), "--aged", str(CASES / "missing.lib"), capsys=capsys)
    assert status == 1
    assert out.startswith(f"FAIL aging: could not run: --aged {CASES / 'missing.lib'} matches no file")


def test_command_fails_without_its_options(capsys):
    status, out = run_command("--only", "aging", "--fresh", str(FRESH), capsys=capsys)
    assert status == 1
    assert "FAIL aging: could not run: the aging check needs --aged" in out


def test_constraint_group_in_one_library_only_is_not_compared(tmp_path):
    # a setup group written at the aged corner alone carries no delay table
    fresh = CASES / "fresh.lib"
    text = (CASES / "aged.lib").read_text()
    marker = "pin (D) {"
    assert marker in text, "the case library has no input pin D to hold the setup group"
    setup = ('pin (D) {\ntiming () {\nrelated_pin : "CLK";\ntiming_type : setup_rising;\n'
             'rise_constraint (scalar) {\nvalues ("0.05");\n}\n}\n')
    aged = tmp_path / "aged.lib"
    aged.write_text(text.replace(marker, setup, 1))
    items = aging_order.check(fresh, aged)
    print([item["name"] for item in items])
    assert all(item["passed"] for item in items)
    assert not any("setup_rising" in item["name"] for item in items)
