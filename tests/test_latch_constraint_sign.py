# Latch constraint signs against the kit

import pytest

from goagelib import kit, project
from goagelib.liberty import parse
from goagelib.verify.constraints import read_table

CELL = "sg13g2_dlhrq_1"
KIT_CORNER = "typ_1p20V_25C"
CORNERS = ("typ_1p20V_25C", "typ_1p20V_25C_eol")

# the point where the kit's slow library has a 19 ps window before the closing edge, D slew and GATE slew
D_SLEW = 2.5074e-9
GATE_SLEW = 18.6e-12

TABLES = [(timing_type, table) for timing_type in ("setup_falling", "hold_falling")
          for table in ("rise_constraint", "fall_constraint")]


def value_at(indexes, rows, constrained, related):
    """Entry of a table at a grid point, which both indexes must hold."""
    row = [number for number, value in enumerate(indexes[0]) if abs(value - constrained) < 1e-15]
    column = [number for number, value in enumerate(indexes[1]) if abs(value - related) < 1e-15]
    assert row and column, f"{constrained:.5g} s and {related:.5g} s are not grid points"
    return rows[row[0]][column[0]]


def negative_share(rows):
    entries = [value for row in rows for value in row]
    return sum(value < 0 for value in entries), len(entries)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("timing_type, table", TABLES)
def test_sign_agrees_with_the_kit(corner, timing_type, table):
    kit_library = kit.kit_cell_library(CELL, KIT_CORNER)
    library = parse(project.LIBRARIES / corner / f"{CELL}.lib")
    kit_indexes, kit_rows = read_table(kit_library, CELL, "D", "GATE", timing_type, table)
    indexes, rows = read_table(library, CELL, "D", "GATE", timing_type, table)

    # compare the signs at the point
    theirs = value_at(kit_indexes, kit_rows, D_SLEW, GATE_SLEW)
    ours = value_at(indexes, rows, D_SLEW, GATE_SLEW)
    print(f"{corner} {timing_type} {table} at D {D_SLEW * 1e12:g} ps, GATE {GATE_SLEW * 1e12:g} ps: "
          f"goagelib {ours * 1e12:+.1f} ps, kit at {KIT_CORNER} {theirs * 1e12:+.1f} ps")

    # report the share of entries before the closing edge
    negative, count = negative_share(rows)
    kit_negative, kit_count = negative_share(kit_rows)
    print(f"  negative entries: goagelib {negative} of {count}, kit {kit_negative} of {kit_count}")
    assert theirs != 0 and (ours > 0) == (theirs > 0)
