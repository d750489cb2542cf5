# Pending list gate

from pathlib import Path

import pytest

from goagelib.verify import pending

CASES = Path(__file__).resolve().parent / "cases" / "pending"
ROOT = Path(__file__).resolve().parents[1]


def test_clean_list_passes():
    assert pending.accuracy_rows(CASES / "clean") == []
    assert pending.main(CASES / "clean") == 0


def test_reference_row_fails():
    found = pending.accuracy_rows(CASES / "accuracy")
    assert [key for key, _ in found] == ["goagelib:reference:typ_1p20V_25C"]
    assert pending.main(CASES / "accuracy") == 1


def test_path_row_fails():
    assert pending.main(CASES / "path_gate") == 1


def test_power_gate_rows_fail():
    found = pending.accuracy_rows(CASES / "power_gates")
    print(found)
    assert [key for key, _ in found] == ["goagelib:power:typ_1p20V_25C", "goagelib:kit_power:typ_1p20V_25C"]
    assert pending.main(CASES / "power_gates") == 1


def test_row_without_reason_fails():
    with pytest.raises(pending.PendingError, match="gives no reason"):
        pending.rows(CASES / "no_reason")


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="not found"):
        pending.rows(tmp_path / "pending")


def test_project_list_names_no_accuracy_check():
    assert pending.accuracy_rows(ROOT / "signoff" / "pending") == []
