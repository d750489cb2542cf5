# Liberty merge and subset tests

import argparse
import os
from pathlib import Path

import pytest

from goagelib.liberty import (LibertyError, cell_names, compare_headers, find, get, header_items, merge,
                              merge_files, parse, parse_text, subset, subset_file)
from goagelib.liberty.commands import register

CASES = Path(__file__).parent / "cases" / "liberty"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_TYP = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

A = CASES / "cell_a.lib"                    # cell_a
B = CASES / "cell_b.lib"                    # cell_b and cell_c with the header of A
B_VOLTAGE = CASES / "cell_b_voltage.lib"    # nom_voltage 1.08 instead of 1.2
B_TEMPLATE = CASES / "cell_b_template.lib"  # other index_2 in template delay_2x2
B_DUPLICATE = CASES / "cell_b_dup.lib"      # a second cell_a


def refused(paths):
    """Message of the LibertyError that merging paths raises."""
    with pytest.raises(LibertyError) as info:
        merge(paths)
    return str(info.value)


# Merge

def test_merge_equal_headers():
    text = merge([A, B])
    library = parse_text(text, "merged")
    assert cell_names(library) == ["cell_a", "cell_b", "cell_c"]
    assert header_items(library) == header_items(parse(A))
    assert find(library, "cell", "cell_b") == find(parse(B), "cell", "cell_b")

    # Keep the compact table rows of cell_a.lib as written
    assert '\nvalues ( \\\n"0.011,0.021", \\\n' in text


def test_merge_other_order():
    library = parse_text(merge([B, A]))
    assert cell_names(library) == ["cell_b", "cell_c", "cell_a"]


def test_merge_single_file_is_unchanged():
    assert merge([A]) == A.read_text()


@pytest.mark.parametrize("first,second", [(A, B_VOLTAGE), (B_VOLTAGE, A)], ids=["a-first", "a-second"])
def test_header_attribute_differs_refused_both_orders(first, second):
    message = refused([first, second])
    assert str(first) in message and str(second) in message
    assert "nom_voltage" in message and "1.2" in message and "1.08" in message


@pytest.mark.parametrize("first,second", [(A, B_TEMPLATE), (B_TEMPLATE, A)], ids=["a-first", "a-second"])
def test_template_differs_refused_both_orders(first, second):
    message = refused([first, second])
    assert str(first) in message and str(second) in message
    assert "lu_table_template (delay_2x2)" in message and "index_2" in message


def test_extra_header_attribute_refused(tmp_path):
    extra = tmp_path / "extra.lib"
    extra.write_text(B.read_text().replace("  nom_temperature : 25;\n",
                                           "  nom_temperature : 25;\n  nom_process : 1;\n"))

    # Refuse the extra attribute in either order
    for order in ([A, extra], [extra, A]):
        message = refused(order)
        assert "nom_process" in message and str(A) in message and str(extra) in message
        assert "but not in" in message


def test_header_order_matters(tmp_path):
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(B.read_text().replace("  nom_voltage : 1.2;\n  nom_temperature : 25;\n",
                                             "  nom_temperature : 25;\n  nom_voltage : 1.2;\n"))
    message = refused([A, swapped])
    assert "nom_voltage" in message and "nom_temperature" in message and "order differs" in message


def test_library_name_differs_refused(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text(B.read_text().replace("library (goage_typ_1p20V_25C)", "library (goage_slow)"))
    message = refused([A, other])
    assert "library names differ" in message and "goage_slow" in message


def test_quoting_is_part_of_the_header(tmp_path):
    bare = tmp_path / "bare.lib"
    bare.write_text(B.read_text().replace('time_unit : "1ns";', "time_unit : 1ns;"))
    assert "time_unit" in refused([A, bare])


def test_duplicate_cell_refused():
    message = refused([A, B_DUPLICATE])
    assert "cell_a" in message and str(A) in message and str(B_DUPLICATE) in message


def test_duplicate_cell_within_one_file_refused(tmp_path):
    twice = tmp_path / "twice.lib"
    twice.write_text(B.read_text().replace("cell (cell_c)", "cell (cell_b)"))
    message = refused([twice])
    assert "cell_b" in message and "twice" in message


def test_missing_input_refused():
    missing = CASES / "no_such_cell.lib"
    message = refused([A, missing])
    assert str(missing) in message


def test_malformed_input_refused():
    message = refused([A, CASES / "bad_stray_token.lib"])
    assert "bad_stray_token.lib:3:14" in message


def test_no_inputs_refused():
    refused([])


def test_merge_files_writes(tmp_path):
    out = tmp_path / "merged.lib"
    assert merge_files(out, [A, B]) == ["cell_a", "cell_b", "cell_c"]
    assert cell_names(parse(out)) == ["cell_a", "cell_b", "cell_c"]


def test_compare_headers_equal():
    # Accept (1,pf) and (1, pf) as the same values
    assert compare_headers(parse(A), parse(B)) is None


# Subset

def test_subset_keeps_header_and_named_cell():
    text = subset(B, ["cell_c"])
    library = parse_text(text)
    assert cell_names(library) == ["cell_c"]
    assert header_items(library) == header_items(parse(B))
    assert library.args == parse(B).args
    assert get(find(library, "cell", "cell_c"), "area") == "2.0"


def test_subset_unknown_cell_refused():
    with pytest.raises(LibertyError) as info:
        subset(B, ["cell_b", "cell_zz"])
    assert "cell_zz" in str(info.value) and str(B) in str(info.value)


def test_subset_file_writes(tmp_path):
    out = tmp_path / "sub.lib"
    subset_file(out, B, ["cell_b"])
    assert cell_names(parse(out)) == ["cell_b"]


def test_kit_subset_then_merge(tmp_path):
    assert KIT_TYP.is_file(), f"kit library {KIT_TYP} is missing"

    # Cut two one-cell libraries from the kit and merge them
    one = tmp_path / "dfrbp_2.lib"
    two = tmp_path / "dlhrq_1.lib"
    one.write_text(subset(KIT_TYP, ["sg13g2_dfrbp_2"]))
    two.write_text(subset(KIT_TYP, ["sg13g2_dlhrq_1"]))
    merged = parse_text(merge([one, two]), "merged")

    # Compare with a two-cell subset, which keeps the file order
    both = parse_text(subset(KIT_TYP, ["sg13g2_dlhrq_1", "sg13g2_dfrbp_2"]), "both")
    assert cell_names(both) == ["sg13g2_dfrbp_2", "sg13g2_dlhrq_1"]
    assert merged == both

    # Compare header and one cell with the kit library
    kit = parse(KIT_TYP)
    assert header_items(merged) == header_items(kit)
    assert find(merged, "cell", "sg13g2_dfrbp_2") == find(kit, "cell", "sg13g2_dfrbp_2")


# Command line

def run_command(words):
    """Exit status of the goagelib command line given its words."""
    parser = argparse.ArgumentParser(prog="goagelib")
    register(parser.add_subparsers(dest="command", required=True))
    arguments = parser.parse_args(words)
    return arguments.func(arguments)


def test_cli_merge_and_subset(tmp_path, capsys):
    # Merge two files
    merged = tmp_path / "m.lib"
    assert run_command(["merge", "-o", str(merged), str(A), str(B)]) == 0
    assert cell_names(parse(merged)) == ["cell_a", "cell_b", "cell_c"]

    # Cut two cells back out
    cut = tmp_path / "s.lib"
    assert run_command(["subset", str(merged), "-c", "cell_c", "cell_a", "-o", str(cut)]) == 0
    assert cell_names(parse(cut)) == ["cell_a", "cell_c"]
    capsys.readouterr()

    # Fail on differing headers without writing
    assert run_command(["merge", "-o", str(tmp_path / "x.lib"), str(A), str(B_VOLTAGE)]) == 2
    assert "nom_voltage" in capsys.readouterr().err
    assert not (tmp_path / "x.lib").exists()

    # Fail on an unknown cell
    assert run_command(["subset", str(merged), "-c", "nope", "-o", str(tmp_path / "y.lib")]) == 2
    assert "nope" in capsys.readouterr().err
