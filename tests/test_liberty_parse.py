# Liberty parser and writer tests

import argparse
import subprocess
import time
from pathlib import Path

import pytest

from kit_libraries import KIT_LIB_DIR, KIT_LIBS, PDK_ROOT

from goagelib.liberty import (Attribute, Group, LibertyError, QStr, add_attr, cell_names, count, find,
                              find_all, get, get_attr, new_group, parse, parse_text, quote,
                              remove_attr, remove_group, require, set_attr, unquote, write)
from goagelib.liberty.commands import register

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_TYP = KIT_LIB_DIR / "sg13g2_stdcell_typ_1p20V_25C.lib"
GOOD_CASES = sorted(path.name for path in CASES.glob("*.lib") if not path.name.startswith("bad_"))


def kit_file(name):
    """Path of a kit library, which must exist."""
    path = KIT_LIB_DIR / name
    assert path.is_file(), f"kit library {path} is missing (PDK_ROOT={PDK_ROOT})"
    return path


@pytest.fixture(scope="module")
def features():
    return parse(CASES / "features.lib")


@pytest.fixture(scope="module")
def kit_typ():
    path = kit_file(KIT_TYP.name)
    start = time.perf_counter()
    library = parse(path)
    elapsed = time.perf_counter() - start
    print(f"\nparse time of {path.name}: {elapsed:.2f} s")
    return library, elapsed


# Syntax

def test_library_and_cells(features):
    assert features.kind == "library"
    assert features.name == "features_lib"
    assert cell_names(features) == ["inv_x1", "dff_x1"]


def test_quoted_strings_keep_escapes(features):
    comment = get_attr(features, "comment")
    assert isinstance(comment.value, QStr)
    assert comment.value == 'escaped \\"quotes\\" and a back\\\\slash'
    assert unquote(comment.value) == 'escaped "quotes" and a back\\slash'
    assert get(features, "time_unit") == "1ns"
    assert isinstance(get(features, "delay_model"), str) and not isinstance(get(features, "delay_model"), QStr)


def test_missing_semicolons_before_newline_and_brace(features):
    assert get(features, "time_unit") == "1ns"
    assert get(features, "voltage_unit") == "1V"

    # Read both leakage groups, the second without semicolons
    inverter = find(features, "cell", "inv_x1")
    leakage = find_all(inverter, "leakage_power")
    assert [get(group, "value") for group in leakage] == ["1.0", "2.0"]
    assert [get(group, "when") for group in leakage] == ["A", "!A"]


def test_numbers_stay_text(features):
    assert get(features, "nom_temperature") == "-40"
    assert get(features, "default_max_transition") == "1.27008e+06"
    assert get(features, "nom_voltage") == "1.2"


def test_define_statements(features):
    defines = features.attributes("define")
    assert [define.values for define in defines] == [["my_flag", "cell", "boolean"],
                                                     ["aging_years", "library", "float"]]
    assert all(define.complex for define in defines)

    # Use the defined attributes
    assert get(features, "define_group") == ["aging_info", "library"]
    assert get(features, "aging_years") == "10"
    assert get(find(features, "cell", "inv_x1"), "my_flag") == "true"


def test_unquoted_expressions(features):
    voltage = find(features, "input_voltage", "default")
    assert get(voltage, "vil") == "0.3 * VDD"
    assert get(voltage, "vih") == "0.7*VDD"
    assert get(voltage, "vimin") == "-0.3"
    assert get(voltage, "vimax") == "VDD + 0.3"
    assert get(features, "voltage_map") == ["VDD", "1.2"]


def test_complex_attributes_and_continuations(features):
    assert get(features, "capacitive_load_unit") == ["1", "pf"]

    # Read a table written one row per line
    timing = find(find(find(features, "cell", "inv_x1"), "pin", "Y"), "timing")
    rise = find(timing, "cell_rise", "delay_2x2")
    assert get(rise, "values") == ["0.011, 0.021", "0.012, 0.022"]
    assert all(isinstance(value, QStr) for value in get(rise, "values"))

    # Read a table whose first row sits beside the parenthesis
    fall = find(timing, "cell_fall", "delay_2x2")
    assert get(fall, "values") == ["0.013, 0.023", "0.014, 0.024"]


def test_multiline_string_with_continuation(features):
    statetable = find(find(features, "cell", "dff_x1"), "statetable")
    assert statetable.args == ["CLK D", "int_Q"]

    # Keep the continuation as written and decode it on request
    table = get(statetable, "table")
    assert "\\\n" in table
    assert unquote(table).splitlines()[0] == "L L : - : L ,"


def test_group_arguments(features):
    flip_flop = find(features, "cell", "dff_x1")
    assert find(flip_flop, "ff").args == ["IQ", "IQN"]
    bus = find(flip_flop, "bus", "Q")
    assert [pin.name for pin in find_all(bus, "pin")] == ["Q[0]", "Q[1:1]"]
    assert find(find(features, "cell", "inv_x1"), "leakage_power").args == []


def test_comments_are_not_in_tree(features):
    text = write(features)
    assert "comment between groups" not in text and "//" not in text and "/*" not in text


def test_counts(features):
    inverter = find(features, "cell", "inv_x1")
    assert count(inverter, "pin") == 2
    assert count(inverter, "timing") == 1
    assert count(inverter, "internal_power") == 1
    assert count(inverter, "leakage_power") == 2


def test_source_lines_recorded(features):
    assert features.line == 5
    assert find(features, "cell", "inv_x1").line == 32


def test_crlf_line_ends():
    text = (CASES / "features.lib").read_text().replace("\n", "\r\n")
    crlf = parse_text(text)

    # Drop CR before comparing, since the continuation inside the quoted table
    # string keeps its CR as written.
    assert write(crlf).replace("\r\n", "\n") == write(parse(CASES / "features.lib"))


# Round trips

@pytest.mark.parametrize("name", GOOD_CASES)
def test_round_trip_cases(name):
    tree = parse(CASES / name)
    text = write(tree)

    # Parse the written text and write it again
    again = parse_text(text, f"write({name})")
    assert again == tree
    assert write(again) == text


def test_equality_tells_quoted_from_bare():
    quoted = parse_text('library (x) { a : "1"; }')
    bare = parse_text("library (x) { a : 1; }")
    assert quoted != bare
    assert get(quoted, "a") == get(bare, "a") == "1"


def test_round_trip_kit_typ(kit_typ):
    library, _ = kit_typ
    text = write(library)

    # Parse the written text and count the cells
    again = parse_text(text, "write(kit typ)")
    assert again == library
    assert len(again.groups("cell")) == 84


def test_kit_typ_parse_time(kit_typ):
    _, elapsed = kit_typ
    assert elapsed < 20.0, f"parsing the kit typ library took {elapsed:.1f} s"


# Kit libraries

@pytest.mark.parametrize("name", KIT_LIBS)
def test_kit_library_parses(name):
    path = kit_file(name)
    library = parse(path)

    # Count the cells independently with grep
    grep = subprocess.run(["grep", "-c", "^  cell (", str(path)], capture_output=True, text=True, check=True)
    assert len(library.groups("cell")) == int(grep.stdout.strip())
    assert library.kind == "library" and library.name == path.stem

    # Look into one flip-flop
    dfrbp = require(library, "cell", "sg13g2_dfrbp_2")
    assert count(dfrbp, "pin") >= 4 and count(dfrbp, "timing") > 0


# Errors

def error_of(path=None, text=None, filename="<text>"):
    """LibertyError raised by parsing a file or a text."""
    with pytest.raises(LibertyError) as info:
        if path is not None:
            parse(path)
        else:
            parse_text(text, filename)
    return info.value


def test_unterminated_string_position():
    path = CASES / "bad_unterminated_string.lib"
    error = error_of(path)
    assert (error.filename, error.line, error.column) == (str(path), 2, 15)
    assert str(error).startswith(f"{path}:2:15: ")
    assert "unterminated string" in str(error)


def test_missing_brace_position():
    path = CASES / "bad_missing_brace.lib"
    error = error_of(path)
    assert (error.filename, error.line, error.column) == (str(path), 8, 1)
    assert "end of file" in str(error) and "'}'" in str(error)


def test_stray_token_position():
    path = CASES / "bad_stray_token.lib"
    error = error_of(path)
    assert (error.filename, error.line, error.column) == (str(path), 3, 14)
    assert "'2'" in str(error)


def test_stray_paren_position():
    path = CASES / "bad_stray_paren.lib"
    error = error_of(path)
    assert (error.line, error.column) == (3, 16)
    assert str(error).startswith(f"{path}:3:16: unexpected ')'")


@pytest.mark.parametrize("text,line,column", [
    pytest.param("library (x) {\n  a : 1 b : 2;\n}\n", 2, 9, id="simple-without-semicolon"),
    pytest.param("library (x) {\n  a (1, 2) b : 3;\n}\n", 2, 12, id="complex-without-semicolon"),
    pytest.param("library (x) { a : 1; }\ntrailing", 2, 1, id="text-after-library"),
    pytest.param("library (x) {\n  a : * 3;\n}\n", 2, 7, id="leading-operator"),
    pytest.param("library (x) {\n  /* never closed\n}\n", 2, 3, id="open-comment"),
    pytest.param("", 1, 1, id="empty"),
    pytest.param("library (x) {\n  b : \"abc\n\";\n}\n", 2, 7, id="line-end-in-string"),
])
def test_error_positions(text, line, column):
    error = error_of(text=text, filename="mem.lib")
    assert (error.filename, error.line, error.column) == ("mem.lib", line, column), str(error)
    assert str(error).startswith(f"mem.lib:{line}:{column}: ")


def test_missing_file():
    error = error_of(CASES / "no_such_file.lib")
    assert "no_such_file.lib" in str(error)


# Edits and writer

def test_edit_helpers(features):
    library = features.copy()
    assert library == features
    inverter = require(library, "cell", "inv_x1")

    # Replace an attribute in place
    set_attr(inverter, "area", "2.25")
    assert get(inverter, "area") == "2.25"
    assert inverter.items[0].name == "area"

    # Set a quoted and a boolean value
    set_attr(inverter, "cell_footprint", quote('say "hi"'))
    set_attr(inverter, "dont_use", True)
    assert get_attr(inverter, "dont_use").value == "true"

    # Add a second define
    add_attr(library, "define", ["extra", "cell", "string"], complex=True)
    assert library.attributes("define")[-1].values == ["extra", "cell", "string"]

    # Remove an attribute and replace the leakage groups
    assert remove_attr(inverter, "my_flag") == 1
    assert get(inverter, "my_flag", None) is None
    assert remove_group(inverter, "leakage_power") == 2
    new = new_group(inverter, "leakage_power")
    set_attr(new, "value", 1.5)
    assert library != features

    # Write, parse again and read the edits back
    again = parse_text(write(library))
    assert again == library
    written_inverter = find(again, "cell", "inv_x1")
    assert unquote(get(written_inverter, "cell_footprint")) == 'say "hi"'
    assert get(find(written_inverter, "leakage_power"), "value") == "1.5"

    # Refuse a missing attribute and a missing cell
    with pytest.raises(LibertyError):
        get(written_inverter, "no_such_attribute")
    with pytest.raises(LibertyError):
        require(again, "cell", "nope")


def test_writer_refuses_unwritable_values():
    # Refuse unquoted values that would read back as syntax
    for bad in ["two; statements", "", 'a"b']:
        group = Group("library", ["x"], [Attribute("a", bad)])
        with pytest.raises(LibertyError):
            write(group)

    # Refuse a raw line end in a quoted value and a kind with a blank
    with pytest.raises(LibertyError):
        write(Group("library", ["x"], [Attribute("a", QStr("raw\nline"))]))
    with pytest.raises(LibertyError):
        write(Group("bad kind", ["x"]))

    # Accept the same line end when quote() escapes it
    assert parse_text(write(Group("library", ["x"], [Attribute("a", quote("raw\nline"))]))) is not None


# Command line

def run_command(words):
    """Exit status of the goagelib command line given its words."""
    parser = argparse.ArgumentParser(prog="goagelib")
    register(parser.add_subparsers(dest="command", required=True))
    arguments = parser.parse_args(words)
    return arguments.func(arguments)


def test_cli_parse(capsys):
    assert run_command(["parse", str(CASES / "features.lib")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "library features_lib: 2 cells"
    assert out[2].split() == ["inv_x1", "2", "1", "1", "2"]
    assert out[3].split() == ["dff_x1", "2", "0", "0", "0"]


def test_cli_parse_error(capsys):
    assert run_command(["parse", str(CASES / "bad_stray_token.lib")]) == 2
    assert "bad_stray_token.lib:3:14:" in capsys.readouterr().err
