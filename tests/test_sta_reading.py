"""OpenSTA input power reading: how the groups of D without when are charged."""

import re

import pytest

from kit_libraries import KIT_LIB_DIR
from goagelib.verify import sta_reading

KIT_TYP = KIT_LIB_DIR / "sg13g2_stdcell_typ_1p20V_25C.lib"

# D block as OpenSTA 3.1.0 prints it for the kit latch
BLOCK = """\
power: internal input cell/D cap 0.000
power:        when  act/ns duty  energy    power
power:  D (!GATE*RESET_B)*Q  0.10  0.50  3.52e-15  1.76e-07 no pg_pin
power:  D !RESET_B  0.10  0.00  2.11e-14  0.00e+00 no pg_pin
power:  D   0.10  1.00  2.11e-14  2.11e-06 no pg_pin
"""
NEXT = "power: internal input cell/GATE cap 0.000\n"
EVERY_TOGGLE = BLOCK + NEXT

# same block, with the group without when left the duty that no when takes
FALLBACK = EVERY_TOGGLE.replace("0.10  1.00  2.11e-14  2.11e-06", "0.10  0.50  2.11e-14  1.06e-06")


# real run

def test_kit_latch_is_charged_on_every_toggle():
    if not KIT_TYP.is_file():
        pytest.fail(f"kit library {KIT_TYP} not found")
    print(f"running OpenSTA on {KIT_TYP.name}")
    result = sta_reading.reading(KIT_TYP)
    print(result["text"])
    assert result["default_duty"] == pytest.approx(1.0, abs=sta_reading.TOLERANCE)
    assert result["when_duties"]["(!GATE*RESET_B)*Q"] == pytest.approx(0.5, abs=sta_reading.TOLERANCE)
    assert result["every_toggle"] is True


def test_missing_library_fails(tmp_path):
    library = tmp_path / "absent.lib"
    print(f"running OpenSTA on {library}")
    with pytest.raises(sta_reading.StaReadingError, match="not found"):
        sta_reading.reading(library)


# canned texts

def test_groups_parse_in_printed_order():
    groups = sta_reading.parse_groups(EVERY_TOGGLE)
    print(groups)
    assert groups == [("(!GATE*RESET_B)*Q", 0.5), ("!RESET_B", 0.0), ("", 1.0)]


def test_pg_pin_name_parses():
    text = EVERY_TOGGLE.replace("no pg_pin", "VDD")
    print("groups with the pg pin VDD")
    assert sta_reading.parse_groups(text) == [("(!GATE*RESET_B)*Q", 0.5), ("!RESET_B", 0.0), ("", 1.0)]


def test_fallback_reading():
    print("default duty 0.50 beside when duties 0.50 and 0.00")
    result = sta_reading.interpret(FALLBACK, KIT_TYP)
    print(result["text"])
    assert result["default_duty"] == pytest.approx(0.5)
    assert result["every_toggle"] is False


@pytest.mark.parametrize("text,message", [
    (EVERY_TOGGLE.replace("0.50  3.52e-15", "0.5x  3.52e-15"), "unparsed group line 3"),
    (EVERY_TOGGLE.replace("power:  D !RESET_B  0.10", "power:  D !RESET_B"), "unparsed group line 4"),
    (EVERY_TOGGLE.replace("power:  D   0.10", "power:  GATE   0.10"), "unparsed group line 5"),
    (NEXT, "printed no line 'power: internal input cell/D'"),
    ("power: internal input cell/D cap 0.000\n" + NEXT, "holds no group line"),
    ("power: internal input cell/D cap 0.000\npower:        when  act/ns duty  energy    power\n"
     "   Internal  Switching    Leakage      Total\n", "holds no group line"),
])
def test_garbled_or_missing_block_fails(text, message):
    print(f"output {text!r}")
    with pytest.raises(sta_reading.StaReadingError, match=re.escape(message)):
        sta_reading.parse_groups(text)


@pytest.mark.parametrize("text", [
    EVERY_TOGGLE.replace("0.10  1.00  2.11e-14  2.11e-06", "0.10  0.70  2.11e-14  1.48e-06"),
    EVERY_TOGGLE.replace("power:  D   0.10  1.00  2.11e-14  2.11e-06 no pg_pin\n", ""),
    EVERY_TOGGLE.replace("0.10  0.50  3.52e-15", "0.10  0.00  3.52e-15"),
])
def test_reading_that_cant_be_told_fails(text):
    print(f"output {text!r}")
    with pytest.raises(sta_reading.StaReadingError, match="can't be told"):
        sta_reading.interpret(text, KIT_TYP)
