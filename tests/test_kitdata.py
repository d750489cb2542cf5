# Kit header values, grids and area

import re

import pytest

from goagelib import kit
from goagelib.char import kitdata
from goagelib.liberty import parse_text

CELL = "sg13g2_dfrbp_2"
CORNER = "typ_1p20V_25C"


def kit_slice_text():
    """Kit library text of the header and one cell, as the kit lookup slices it."""
    path = kit.liberty_path(CORNER)
    text = kit._liberty_text(str(path))
    return kit._header_text(text, path) + kit._cell_block(text, CELL, path) + "\n}\n"


def test_header_of_kit_corner():
    header = kitdata.header(CELL, "slow_1p08V_150C_eol")
    print(header.units, header.capacitive_load_unit, header.thresholds)
    assert header.time_scale == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert header.capacitance_scale == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert header.leakage_scale == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert header.measurement_thresholds()["slew_upper"] == {"rise": 80.0, "fall": 80.0}


@pytest.mark.parametrize("pattern, replacement, attribute", [
    (r"^\s*slew_derate_from_library\s*:.*$", "", "slew_derate_from_library"),
    (r"^\s*input_threshold_pct_rise\s*:.*$", "input_threshold_pct_rise : fifty;", "input_threshold_pct_rise"),
    (r"^\s*time_unit\s*:.*$", 'time_unit : "1xs";', "time_unit"),
    (r"^\s*time_unit\s*:.*$", "", "time_unit"),
    (r"^\s*capacitive_load_unit\s*\(.*$", "", "capacitive_load_unit"),
    (r"^\s*capacitive_load_unit\s*\(.*$", "capacitive_load_unit (1,xf);", "capacitive_load_unit"),
    (r"^\s*default_max_transition\s*:.*$", "", "default_max_transition"),
    (r"^\s*nom_voltage\s*:.*$", "", "nom_voltage"),
    (r"^\s*nom_process\s*:.*$", "nom_process : one;", "nom_process"),
    (r"^\s*default_operating_conditions\s*:.*$", "", "default_operating_conditions"),
    (r"^\s*operating_conditions\s*\(", "other_conditions (", "operating_conditions"),
])
def test_missing_or_garbled_header_value_stops(monkeypatch, pattern, replacement, attribute):
    edit_kit(monkeypatch, pattern, replacement)
    with pytest.raises(kitdata.KitDataError) as refusal:
        kitdata.header(CELL, CORNER)
    print(refusal.value)
    assert attribute in str(refusal.value)


def edit_kit(monkeypatch, pattern, replacement):
    """Let the kit lookup return the kit slice with the first line that matches replaced."""
    text, count = re.subn(pattern, replacement, kit_slice_text(), count=1, flags=re.MULTILINE)
    assert count == 1
    library = parse_text(text, filename="edited kit slice")
    monkeypatch.setattr(kit, "kit_cell_library", lambda cell, corner: library)


@pytest.mark.parametrize("pattern, replacement, named", [
    (r"^(\s*)max_transition : 2\.5074;", r"\g<1>max_transition : wide;", "pin CLK: max_transition"),
    (r"^(\s*)max_capacitance : 0\.6;", r"\g<1>max_capacitance : 0.6.1;", "pin Q: max_capacitance"),
])
def test_a_garbled_kit_limit_stops(monkeypatch, pattern, replacement, named):
    edit_kit(monkeypatch, pattern, replacement)
    with pytest.raises(kitdata.KitDataError) as refusal:
        kitdata.cell_attributes(CELL, CORNER)
    print(refusal.value)
    assert named in str(refusal.value)


def test_arc_grid_takes_the_table_index():
    grid = kitdata.arc_grid(CELL, CORNER, "Q", "CLK", "rising_edge")
    template = {item["name"]: item for item in kitdata.header(CELL, CORNER).templates}[grid["template"]]
    print(f"{grid['template']}: slews {grid['slews']}, loads {grid['loads']}, "
          f"template loads {template['indexes'][1]}")
    assert grid["slews"] == template["indexes"][0]
    assert grid["loads"][-1] == 0.6
    assert template["indexes"][1][-1] == 0.3


@pytest.mark.parametrize("pin, related_pin, timing_type", [
    ("QX", "CLK", "rising_edge"),
    ("Q", "D", "rising_edge"),
    ("Q", "CLK", "falling_edge"),
])
def test_arc_grid_of_missing_arc_stops(pin, related_pin, timing_type):
    with pytest.raises(kitdata.KitDataError) as refusal:
        kitdata.arc_grid(CELL, CORNER, pin, related_pin, timing_type)
    print(refusal.value)
    assert CELL in str(refusal.value)


def test_cell_area():
    # the kit LEF gives sg13g2_inv_1 a SIZE of 1.44 BY 3.78
    area = kitdata.cell_area("sg13g2_inv_1")
    print(f"sg13g2_inv_1 area {area:.4f} um2, expected {1.44 * 3.78:.4f} um2")
    assert area == pytest.approx(1.44 * 3.78, rel=1e-12, abs=0)
    with pytest.raises(kitdata.KitDataError) as refusal:
        kitdata.cell_area("sg13g2_nocell_1")
    print(refusal.value)
