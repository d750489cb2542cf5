# Aged asynchronous arcs under a rarely asserted reset

from pathlib import Path

import pytest

from goagelib import corners, kit
from goagelib.aging import netlist, stress
from goagelib.char import bench, characterize, kitdata

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_dfrbp_2"
PROFILE = ROOT / "profiles" / "reset_rarely.toml"
SLEWS = (0.0186e-9, 2.5074e-9)
LOAD = 1e-15
ALLOWANCE = 1e-12


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Fresh kit netlist and one aged under the profile, in a temporary folder."""
    folder = tmp_path_factory.mktemp("profile")
    tsp = stress.analyse_cell(CELL, PROFILE, output_root=folder / "stress")
    shifts = stress.shifts(tsp)
    print(f"XN13 {tsp['XN13']:.3f} ({shifts['XN13'] * 1e3:.1f} mV), "
          f"XP13 {tsp['XP13']:.3f} ({shifts['XP13'] * 1e3:.1f} mV)")
    fresh = folder / "fresh.sp"
    fresh.write_text(kit.subcircuit(CELL))
    aged = folder / "aged.sp"
    aged.write_text(netlist.age_subcircuit(kit.subcircuit(CELL), shifts))
    return fresh, aged, tsp


def test_profile_moves_reset_devices(netlists):
    _, _, tsp = netlists

    # check the reset transistors follow the profile
    assert tsp["XN13"] == pytest.approx(0.999)
    assert tsp["XP13"] == pytest.approx(0.001)


@pytest.mark.parametrize("timing_type", ["clear", "preset"])
def test_aged_reset_arcs_are_not_faster(netlists, timing_type, tmp_path, monkeypatch):
    # The reset inverter's switching point moves up by about 17 mV under this
    # profile, so a falling RESET_B crosses it earlier; the aged path is still
    # slower, because every other transistor in it is shifted too.
    fresh, aged, _ = netlists
    monkeypatch.setattr(bench.cache, "CACHE_ROOT", tmp_path / "cache")
    description = characterize.description(CELL)
    thresholds = kitdata.header(CELL, "typ_1p20V_25C").measurement_thresholds()
    for arc in description["arc"]:
        if arc["timing_type"] != timing_type:
            continue
        # run each clock phase that the arc lists
        for _, key in characterize.arc_edges(description, arc):
            state = dict(key.state)
            for slew in SLEWS:
                delays = {}
                for name, path, corner in (("fresh", fresh, "typ_1p20V_25C"),
                                           ("aged", aged, "typ_1p20V_25C_eol")):
                    deck = bench.render(description, key, path, corners.get(corner), SLEWS[0])
                    values = bench.run_point(deck, slew, LOAD, thresholds)
                    delays[name] = values["delay"]
                print(f"{arc['pin']} {timing_type} with CLK={state['CLK']} at {slew * 1e12:.0f} ps: "
                      f"fresh {delays['fresh'] * 1e12:.2f} ps, aged {delays['aged'] * 1e12:.2f} ps")
                assert delays["aged"] >= delays["fresh"] - ALLOWANCE
