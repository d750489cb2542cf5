# Step control of the constraint trials

import pytest
from conftest import built_netlist

from goagelib import cache, corners
from goagelib.char import bench, characterize, constraint, kitdata

CELL = "sg13g2_dfrbp_2"
CORNER = "typ_1p20V_25C"

# search resolution of this test, a quarter of the characterizer's
FINE = 0.25e-12

# fixed step cap of the trials before step control by truncation error
FIXED_STEP = 2.5e-12

# related and constrained slews of the point, where hold moved most with the start
RELATED = 1.263e-9
CONSTRAINED = 18.6e-12


@pytest.fixture(scope="module")
def netlist():
    return built_netlist(CELL, CORNER)


@pytest.fixture(scope="module")
def isolated_cache(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cache, "CACHE_ROOT", tmp_path_factory.mktemp("cache"))
        yield


def limit(netlist, timing_type, table_name):
    """Limit of one table at the point, searched to a quarter picosecond."""
    corner = corners.get(CORNER)
    description = characterize.description(CELL)
    header = kitdata.header(CELL, CORNER)
    thresholds = header.measurement_thresholds()
    entry = next(entry for entry in description["constraint"] if entry["timing_type"] == timing_type)
    table = next(table for table in entry["tables"] if table["name"] == table_name)
    check = constraint.table_check(description, CELL, entry, table, header.smallest_slew)
    text = constraint.render(description, check, netlist, corner)
    trial = constraint.Trial(text, check, corner, RELATED, CONSTRAINED, thresholds)
    trial.reference, _ = constraint.reference_delay(text, check, corner, RELATED, CONSTRAINED, thresholds)
    value, calls, _ = constraint.search_limit(trial.margin, 0.0, constraint.FIRST_STEP, resolution=FINE)
    return value, calls


@pytest.mark.parametrize("timing_type, table_name", [("hold_rising", "rise_constraint"),
                                                     ("recovery_rising", "rise_constraint")])
def test_truncation_error_steps_agree_with_a_fixed_step(netlist, isolated_cache, monkeypatch, timing_type,
                                                         table_name):
    controlled, calls = limit(netlist, timing_type, table_name)
    print(f"{timing_type} {table_name}: {controlled * 1e12:.2f} ps with steps of at most "
          f"{bench.STEP_CAP * 1e12:g} ps under {bench.TOLERANCES}, {calls} trials")

    # search again with the fixed step and the default tolerances
    monkeypatch.setattr(bench, "STEP_CAP", FIXED_STEP)
    monkeypatch.setattr(bench, "TOLERANCES", "trtol=7 reltol=1e-3")
    fixed, calls = limit(netlist, timing_type, table_name)
    print(f"{timing_type} {table_name}: {fixed * 1e12:.2f} ps with a fixed {FIXED_STEP * 1e12:g} ps step, "
          f"{calls} trials, difference {(controlled - fixed) * 1e12:+.2f} ps")
    assert abs(controlled - fixed) <= constraint.RESOLUTION
