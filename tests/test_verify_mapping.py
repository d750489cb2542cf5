"""Mapping check: Yosys maps the registers of sta/designs/map.v to goagelib's cells and its logic to the kit's."""

import argparse
import os
from pathlib import Path

import pytest

from goagelib import project
from goagelib.liberty import merge_files, subset_file
from goagelib.verify import mapping
from goagelib.verify.commands import register

CASES = Path(__file__).parent / "cases" / "verify"
INVERTER_ONLY = CASES / "inverter_only.lib"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_TYP = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CORNER = "typ_1p20V_25C_eol"


def cut_library(folder, corner, cells):
    """Merged library CORNER.lib of one-cell files cut from the committed lib/CORNER/CELL.lib."""
    folder.mkdir(parents=True, exist_ok=True)
    pieces = []
    for cell in cells:
        piece = folder / f"{cell}.lib"
        subset_file(piece, project.ROOT / "lib" / corner / f"{cell}.lib", [cell])
        pieces.append(piece)
    library = folder / f"{corner}.lib"
    merge_files(library, pieces)
    return library


@pytest.fixture(scope="module")
def goagelib_library(tmp_path_factory):
    """goagelib's end-of-life library of the flip-flop and the latch."""
    return cut_library(tmp_path_factory.mktemp("both"), CORNER, ["sg13g2_dfrbp_2", "sg13g2_dlhrq_1"])


@pytest.fixture(scope="module")
def flip_flop_only(tmp_path_factory):
    """goagelib's end-of-life library of the flip-flop alone."""
    return cut_library(tmp_path_factory.mktemp("flip_flop"), CORNER, ["sg13g2_dfrbp_2"])


def named_copy(folder, name, source):
    """Copy of a test library under a corner's file name."""
    path = folder / name
    path.write_text(Path(source).read_text())
    return path


def run_command(*options, capsys):
    parser = argparse.ArgumentParser()
    register(parser.add_subparsers())
    arguments = parser.parse_args(["verify", *options])
    status = arguments.func(arguments)
    return status, capsys.readouterr().out


# mapping results

def test_registers_map_to_goagelib_and_logic_to_kit(goagelib_library):
    item = mapping.map_library(goagelib_library)
    print(item["figures"])
    assert item["passed"]
    assert item["kit_library"] == str(KIT_TYP)

    # check the registers and the logic apart
    counts = dict(item["counts"])
    assert {cell: counts.pop(cell) for cell in mapping.REGISTERS} == {"sg13g2_dfrbp_2": 4, "sg13g2_dlhrq_1": 1}
    kit_roles = mapping.cell_roles(KIT_TYP)
    assert counts, "the design maps to no logic cell"
    assert all(kit_roles[cell] == "logic" for cell in counts)


def test_fresh_library_maps(tmp_path):
    library = cut_library(tmp_path, "typ_1p20V_25C", ["sg13g2_dfrbp_2", "sg13g2_dlhrq_1"])
    item = mapping.map_library(library)
    print(item["figures"])
    assert item["passed"]


def test_library_without_latch_fails(flip_flop_only):
    item = mapping.map_library(flip_flop_only)
    print(item["figures"])
    assert not item["passed"]
    assert item["figures"] == "goagelib's library lacks sg13g2_dlhrq_1"


def test_kit_in_place_of_goagelib_fails(tmp_path):
    # link the kit's file under a corner name, since it may not be copied
    library = tmp_path / "typ_1p20V_25C.lib"
    library.symlink_to(KIT_TYP)
    item = mapping.map_library(library)
    print(item["figures"])
    assert not item["passed"]
    assert item["figures"].startswith("0 sg13g2_dfrbp_2 where the design gives 4; unexpected registers ")
    assert "logic held by goagelib's library sg13g2_" in item["figures"]


def test_library_without_flip_flop_fails(tmp_path):
    item = mapping.map_library(named_copy(tmp_path, "typ_1p20V_25C.lib", INVERTER_ONLY))
    print(item["figures"])
    assert not item["passed"]
    assert item["figures"] == "goagelib's library lacks sg13g2_dfrbp_2, sg13g2_dlhrq_1"


def test_flip_flop_under_another_name_fails(tmp_path, goagelib_library):
    renamed = tmp_path / f"{CORNER}.lib"
    renamed.write_text(goagelib_library.read_text().replace("cell (sg13g2_dfrbp_2)", "cell (test_dfrbp_2)"))
    item = mapping.map_library(renamed)
    print(item["figures"])
    assert not item["passed"]
    assert item["figures"] == "goagelib's library lacks sg13g2_dfrbp_2"


def test_each_library_of_a_glob_is_mapped(tmp_path, goagelib_library):
    for name in ("typ_1p20V_25C.lib", "typ_1p20V_25C_eol.lib"):
        named_copy(tmp_path, name, goagelib_library)
    named_copy(tmp_path, "slow_1p08V_125C.lib", INVERTER_ONLY)
    items = mapping.check([str(tmp_path / "*.lib")])
    for item in items:
        print(item["name"], item["figures"])
    assert [Path(item["name"].split()[-1]).name for item in items] == [
        "slow_1p08V_125C.lib", "typ_1p20V_25C.lib", "typ_1p20V_25C_eol.lib"]
    assert [item["passed"] for item in items] == [False, True, True]


# judging the mapped cells

GOAGELIB_ROLES = {"sg13g2_dfrbp_2": "register", "sg13g2_dlhrq_1": "register"}
KIT_ROLES = {"sg13g2_dfrbp_2": "register", "sg13g2_dfrbpq_1": "register", "sg13g2_dlhrq_1": "register",
             "sg13g2_xor2_1": "logic", "sg13g2_fill_1": "other"}
MAPPED = {"sg13g2_dfrbp_2": 4, "sg13g2_dlhrq_1": 1, "sg13g2_xor2_1": 3}


def judged(changes, library_roles=GOAGELIB_ROLES):
    counts = {**MAPPED, **changes}
    return mapping.judge({kind: count for kind, count in counts.items() if count}, mapping.REGISTERS,
                         library_roles, KIT_ROLES)


def test_expected_cells_pass():
    assert judged({}) == []


@pytest.mark.parametrize("count", [3, 5])
def test_one_flip_flop_off_fails(count):
    assert judged({"sg13g2_dfrbp_2": count}) == [f"{count} sg13g2_dfrbp_2 where the design gives 4"]


@pytest.mark.parametrize("count", [0, 2])
def test_one_latch_off_fails(count):
    assert judged({"sg13g2_dlhrq_1": count}) == [f"{count} sg13g2_dlhrq_1 where the design gives 1"]


def test_kit_register_fails():
    assert judged({"sg13g2_dfrbp_2": 3, "sg13g2_dfrbpq_1": 1}) == [
        "3 sg13g2_dfrbp_2 where the design gives 4", "registers not in goagelib's library sg13g2_dfrbpq_1"]


def test_register_missing_from_goagelib_library_fails():
    roles = {"sg13g2_dfrbp_2": "register"}
    assert judged({}, roles) == ["registers not in goagelib's library sg13g2_dlhrq_1"]


def test_cell_outside_kit_logic_fails():
    assert judged({"sg13g2_fill_1": 1, "test_inv_1": 2}) == ["no combinational kit cell sg13g2_fill_1, test_inv_1"]


def test_logic_held_by_goagelib_library_fails():
    roles = {**GOAGELIB_ROLES, "sg13g2_xor2_1": "logic"}
    assert judged({}, roles) == ["logic held by goagelib's library sg13g2_xor2_1"]


def test_internal_cell_fails():
    assert judged({"$_XOR_": 1}) == ["unmapped cells $_XOR_"]


def test_kit_roles():
    roles = mapping.cell_roles(KIT_TYP)
    assert (roles["sg13g2_xor2_1"], roles["sg13g2_dlhrq_1"], roles["sg13g2_fill_1"]) == ("logic", "register", "other")


# missing and broken inputs

def test_glob_matching_nothing_fails(tmp_path):
    items = mapping.check([str(tmp_path / "*.lib")])
    assert len(items) == 1 and not items[0]["passed"]
    assert items[0]["figures"] == "no library file matches"


def test_missing_library_fails(tmp_path):
    item = mapping.map_library(tmp_path / f"{CORNER}.lib")
    assert not item["passed"] and item["figures"] == "library file not found"


def test_garbled_library_fails(tmp_path):
    item = mapping.map_library(named_copy(tmp_path, f"{CORNER}.lib", CASES / "garbled.lib"))
    print(item["figures"])
    assert not item["passed"]
    assert "unexpected end of file" in item["figures"]


def test_library_name_without_corner_fails(tmp_path, goagelib_library):
    item = mapping.map_library(named_copy(tmp_path, "merged.lib", goagelib_library))
    print(item["figures"])
    assert not item["passed"]
    assert item["figures"].startswith("library name merged.lib gives no corner")


def test_unknown_corner_fails(tmp_path, goagelib_library):
    item = mapping.map_library(named_copy(tmp_path, "typ_1p50V_25C.lib", goagelib_library))
    print(item["figures"])
    assert not item["passed"]
    assert item["figures"].startswith("corner 'typ_1p50V_25C' has no kit library")


def test_missing_kit_library_fails(tmp_path, monkeypatch, goagelib_library):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    item = mapping.map_library(goagelib_library)
    print(item["figures"])
    assert not item["passed"]
    assert item["figures"].startswith("kit library ") and item["figures"].endswith(f"not found for corner {CORNER}")


def test_missing_kit_file_fails(tmp_path, goagelib_library):
    item = mapping.map_library(goagelib_library, kit_library=tmp_path / "missing.lib")
    assert not item["passed"] and item["figures"] == f"kit library {tmp_path / 'missing.lib'} not found"


def test_garbled_kit_library_fails(goagelib_library):
    item = mapping.map_library(goagelib_library, kit_library=CASES / "garbled.lib")
    print(item["figures"])
    assert not item["passed"]
    assert "yosys exit" in item["figures"]


def test_missing_yosys_fails(monkeypatch, goagelib_library):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(mapping.MappingError, match="yosys is not on PATH"):
        mapping.check([str(goagelib_library)])


@pytest.mark.parametrize("text", ["", "{", '{"modules": {}}', '{"modules": {"\\\\map": {}}}',
                                  '{"modules": {"\\\\map": {"num_cells_by_type": {"x": "2"}}}}'])
def test_garbled_stat_output_fails(text):
    with pytest.raises(ValueError):
        mapping.cell_counts(text, "stat.json")


def test_stat_output_parses():
    text = '{"modules": {"\\\\map": {"num_cells_by_type": {"sg13g2_dfrbp_2": 2}}}}'
    assert mapping.cell_counts(text, "stat.json") == {"sg13g2_dfrbp_2": 2}


# command line

def test_command_passes(capsys, goagelib_library):
    status, out = run_command("--libraries", str(goagelib_library), capsys=capsys)
    print(out)
    assert status == 0
    assert out.splitlines()[-1] == "VERIFY PASS: mapping"


def test_command_fails_without_latch(capsys, goagelib_library, flip_flop_only):
    status, out = run_command("--libraries", str(goagelib_library), str(flip_flop_only), capsys=capsys)
    print(out)
    assert status == 1
    assert f"FAIL mapping {flip_flop_only}: goagelib's library lacks sg13g2_dlhrq_1" in out
    assert out.splitlines()[-1] == "VERIFY FAIL: mapping"


def test_command_fails_without_yosys(capsys, monkeypatch, goagelib_library):
    monkeypatch.setenv("PATH", "")
    status, out = run_command("--only", "mapping", "--libraries", str(goagelib_library), capsys=capsys)
    assert status == 1
    assert out.startswith("FAIL mapping: could not run: yosys is not on PATH")
