"""Flip-flop mapping check: Yosys maps the register of sta/designs/map.v to sg13g2_dfrbp_2."""

import argparse
import os
from pathlib import Path

import pytest

from goagelib.liberty import subset_file
from goagelib.verify import mapping
from goagelib.verify.commands import register

CASES = Path(__file__).parent / "cases" / "verify"
INVERTER_ONLY = CASES / "inverter_only.lib"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_TYP = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture(scope="module")
def kit_flip_flop(tmp_path_factory):
    """One-cell library of the kit's sg13g2_dfrbp_2, cut into a temporary folder."""
    path = tmp_path_factory.mktemp("kit") / "sg13g2_dfrbp_2.lib"
    subset_file(path, KIT_TYP, ["sg13g2_dfrbp_2"])
    return path


def run_command(*options, capsys):
    parser = argparse.ArgumentParser()
    register(parser.add_subparsers())
    arguments = parser.parse_args(["verify", *options])
    status = arguments.func(arguments)
    return status, capsys.readouterr().out


# mapping results

def test_flip_flop_library_maps(kit_flip_flop):
    item = mapping.map_library(kit_flip_flop)
    print(item["figures"])
    assert item["passed"]
    assert item["counts"] == {"sg13g2_dfrbp_2": 2}


def test_library_without_flip_flop_fails():
    item = mapping.map_library(INVERTER_ONLY)
    print(item["figures"])
    assert not item["passed"]
    assert item["figures"].startswith("yosys exit 1: ERROR")


def test_flip_flop_under_another_name_fails(tmp_path, kit_flip_flop):
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(kit_flip_flop.read_text().replace("cell (sg13g2_dfrbp_2)", "cell (test_dfrbp_2)"))
    item = mapping.map_library(renamed)
    print(item["figures"])
    assert not item["passed"]
    assert item["figures"] == "no sg13g2_dfrbp_2 in the result (2 test_dfrbp_2)"


def test_each_library_of_a_glob_is_mapped(tmp_path, kit_flip_flop):
    for name in ("a.lib", "b.lib"):
        (tmp_path / name).write_text(kit_flip_flop.read_text())
    (tmp_path / "c.lib").write_text(INVERTER_ONLY.read_text())
    items = mapping.check([str(tmp_path / "*.lib")])
    assert [Path(item["name"].split()[-1]).name for item in items] == ["a.lib", "b.lib", "c.lib"]
    assert [item["passed"] for item in items] == [True, True, False]


# missing and broken inputs

def test_glob_matching_nothing_fails(tmp_path):
    items = mapping.check([str(tmp_path / "*.lib")])
    assert len(items) == 1 and not items[0]["passed"]
    assert items[0]["figures"] == "no library file matches"


def test_missing_library_fails(tmp_path):
    item = mapping.map_library(tmp_path / "missing.lib")
    assert not item["passed"] and item["figures"] == "library file not found"


def test_garbled_library_fails():
    item = mapping.map_library(CASES / "garbled.lib")
    print(item["figures"])
    assert not item["passed"]
    assert "yosys exit" in item["figures"]


def test_missing_yosys_fails(monkeypatch, kit_flip_flop):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.check([str(kit_flip_flop)])


@pytest.mark.parametrize("text", ["", "{", '{"modules": {}}', '{"modules": {"\\\\map": {}}}',
                                  '{"modules": {"\\\\map": {"num_cells_by_type": {"x": "2"}}}}'])
def test_garbled_stat_output_fails(text):
    with pytest.raises(ValueError):
        mapping.cell_counts(text, "stat.json")


def test_stat_output_parses():
    text = '{"modules": {"\\\\map": {"num_cells_by_type": {"sg13g2_dfrbp_2": 2}}}}'
    assert mapping.cell_counts(text, "stat.json") == {"sg13g2_dfrbp_2": 2}


# command line

def test_command_passes(capsys, kit_flip_flop):
    status, out = run_command("--libraries", str(kit_flip_flop), capsys=capsys)
    print(out)
    assert status == 0
    assert out.splitlines()[-1] == "VERIFY PASS: mapping"


def test_command_fails_without_flip_flop(capsys, kit_flip_flop):
    status, out = run_command("--libraries", str(kit_flip_flop), str(INVERTER_ONLY), capsys=capsys)
    print(out)
    assert status == 1
    assert f"FAIL mapping {INVERTER_ONLY}: yosys exit 1" in out
    assert out.splitlines()[-1] == "VERIFY FAIL: mapping"


def test_command_fails_without_yosys(capsys, monkeypatch, kit_flip_flop):
    monkeypatch.setenv("PATH", "")
    status, out = run_command("--only", "mapping", "--libraries", str(kit_flip_flop), capsys=capsys)
    assert status == 1
    assert out.startswith("FAIL mapping: could not run: yosys is not on PATH")
