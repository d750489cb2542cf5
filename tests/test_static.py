# States, leakage and pin capacitance benches

import tomllib
from pathlib import Path

import numpy as np
import pytest

from goagelib import cache, corners, kit, ngspice
from goagelib.char import characterize, kitdata, measure, static

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "goagelib.limits.toml"
CASES = ROOT / "tests" / "cases" / "pin_cap"
CELL = "sg13g2_dfrbp_2"
CORNER = "typ_1p20V_25C"
NETLIST = ROOT / "build" / "netlist" / CORNER / f"{CELL}.sp"

# agreement of each bench with its second calculation
AGREEMENT = 0.02

# capacitor of the ideal capacitor case, in farads
IDEAL_CAPACITANCE = 2e-15


class InlineRunner:
    """Runs each bench task in this process's session, as a pool worker does."""

    def map(self, function, items):
        return [function(item)[0] for item in items]


@pytest.fixture(scope="module", autouse=True)
def fresh_cache(tmp_path_factory):
    """Point the result cache at an empty folder so that every bench simulates."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cache, "CACHE_ROOT", tmp_path_factory.mktemp("cache"))
        yield


@pytest.fixture(scope="module")
def flop():
    return characterize.description(CELL)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """Fresh netlist of sg13g2_dfrbp_2, written from the kit where the build has none."""
    if NETLIST.exists():
        return NETLIST
    path = tmp_path_factory.mktemp("netlist") / f"{CELL}.sp"
    path.write_text(kit.subcircuit(CELL))
    return path


def test_states_of_dfrbp(flop):
    found = static.states(flop)
    for vector, stored in found:
        print(vector, "stored", stored)
    pairs = [(tuple(sorted(vector.items())), stored) for vector, stored in found]
    assert len(found) == 12
    assert len(set(pairs)) == 12
    assert all(stored == 0 for vector, stored in found if vector["RESET_B"] == 0)

    # every vector with RESET_B high holds either state
    free = [vector for vector, _ in found if vector["RESET_B"] == 1]
    assert len(free) == 8
    assert len({tuple(sorted(vector.items())) for vector in free}) == 4


@pytest.mark.parametrize("vector, stored, expected", [
    # CLK low, the master follows D, the slave holds the stored state
    ({"CLK": 0, "D": 1, "RESET_B": 1}, 0, {"net4": 1, "net6": 0, "net5": 0, "net2": 1, "Q": 0, "Q_N": 1}),
    # CLK high, the master holds the stored state, D is ignored
    ({"CLK": 1, "D": 0, "RESET_B": 1}, 1, {"net4": 1, "net6": 0, "net5": 1, "net2": 0, "Q": 1, "Q_N": 0}),
    # reset clears both latches whatever D and CLK
    ({"CLK": 0, "D": 1, "RESET_B": 0}, 0, {"net4": 0, "net6": 1, "net5": 0, "net2": 1, "Q": 0, "Q_N": 1}),
])
def test_storage_levels(flop, vector, stored, expected):
    found = static.storage_levels(flop, vector, stored)
    print(f"{vector} stored {stored}: {found}")
    assert found == expected


def test_leakage_deck_presets_every_storage_node_and_output(flop, netlist):
    corner = corners.get(CORNER, LIMITS)
    vector = {"CLK": 1, "D": 0, "RESET_B": 1}
    levels = static.storage_levels(flop, vector, 1)
    text = static.leakage_deck(flop, CELL, netlist, corner, vector, levels)
    lines = text.splitlines()
    print("\n".join(line for line in lines if line.startswith((".nodeset", "V"))))
    for node in flop["stress"]["storage"]:
        assert f".nodeset v(xdut.{node})={1.2 * levels[node]:g}" in lines
    for output in ("Q", "Q_N"):
        assert f".nodeset v({output})={1.2 * levels[output]:g}" in lines
    assert len([line for line in lines if line.startswith(".nodeset")]) == 6
    for pin, level in vector.items():
        assert f"V{pin} {pin} 0 {1.2 * level:g}" in lines


def independent_reset_deck(netlist):
    """Operating point of the reset flip-flop with DC sources only and no nodeset."""
    return f"""* {CELL} held in reset, independent leakage deck
.lib cornerMOSlv.lib mos_tt
.include {Path(netlist).resolve()}
.temp 25
Vsupply supply 0 1.2
Vground ground 0 0
Vclock clock 0 0
Vdata data 0 1.2
Vreset reset 0 0
Xflop q qn clock data reset supply ground {CELL}
.end
"""


def test_leakage_of_reset_state_matches_independent_operating_point(flop, netlist):
    assert kit.subcircuit_ports(CELL) == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    corner = corners.get(CORNER, LIMITS)
    vector = {"CLK": 0, "D": 1, "RESET_B": 0}
    levels = static.storage_levels(flop, vector, 0)

    # leakage bench
    text = static.leakage_deck(flop, CELL, netlist, corner, vector, levels)
    values, simulated = static._leakage_run((text, corner, levels, {"Q", "Q_N"}))

    # second calculation
    result = ngspice.session().load(independent_reset_deck(netlist)).operating_point(
        {}, ["i(vsupply)", "v(q)", "v(qn)"])
    independent = -result["i(vsupply)"] * 1.2
    print(f"reset state {vector}: bench {values['power'] * 1e12:.4f} pW ({simulated} run), "
          f"independent {independent * 1e12:.4f} pW, Q {result['v(q)']:.3f} V, Q_N {result['v(qn)']:.3f} V, "
          f"ratio {values['power'] / independent:.5f}")
    assert simulated == 1
    assert result["v(q)"] < 0.1 * 1.2 and result["v(qn)"] > 0.9 * 1.2
    assert values["power"] > 0
    assert values["power"] == pytest.approx(independent, rel=AGREEMENT, abs=0)


@pytest.fixture(scope="module")
def inverter():
    with (CASES / "sg13g2_inv_1.toml").open("rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def inverter_netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("inverter") / "sg13g2_inv_1.sp"
    path.write_text(kit.subcircuit("sg13g2_inv_1"))
    return path


def bench_capacitance(description, netlist):
    corner = corners.get(CORNER, LIMITS)
    header = kitdata.header("sg13g2_inv_1", CORNER)
    return static.pin_capacitances(description, "sg13g2_inv_1", netlist, corner, header, InlineRunner())["A"]


def test_capacitance_bench_on_ideal_capacitor(inverter):
    found = bench_capacitance(inverter, CASES / "ideal_capacitor.sp")
    print(f"ideal {IDEAL_CAPACITANCE * 1e15:.3f} fF: rise {found['rise'] * 1e15:.4f} fF, "
          f"fall {found['fall'] * 1e15:.4f} fF")
    for direction in ("rise", "fall"):
        assert found[direction] == pytest.approx(IDEAL_CAPACITANCE, rel=AGREEMENT, abs=0)


def independent_inverter_charge(netlist, ramp):
    """Input charge of the kit inverter over 2 ns after each edge, from a deck of its own."""
    text = f"""* sg13g2_inv_1 input charge, independent deck
.lib cornerMOSlv.lib mos_tt
.include {Path(netlist).resolve()}
.temp 25
Vsupply supply 0 1.2
Vground ground 0 0
Vin in 0 pwl(0 0 1n 0 {1e-9 + ramp:.6g} 1.2 3n 1.2 {3e-9 + ramp:.6g} 0)
Xinv out in supply ground sg13g2_inv_1
.end
"""
    result = ngspice.session().load(text).transient({}, step=1e-12, stop=5e-9, max_step=2.5e-12,
                                                    vectors=["i(vin)", "v(out)"])
    time, current = result["time"], result["i(vin)"]
    rise = -measure.integral(time, current, 1e-9, 3e-9)
    fall = measure.integral(time, current, 3e-9, 5e-9)
    swing = float(np.max(result["v(out)"]) - np.min(result["v(out)"]))
    return rise, fall, swing


def test_capacitance_bench_on_kit_inverter(inverter, inverter_netlist):
    found = bench_capacitance(inverter, inverter_netlist)
    slew = kitdata.header("sg13g2_inv_1", CORNER).templates[0]["indexes"][0][0] * 1e-9
    rise, fall, swing = independent_inverter_charge(inverter_netlist, slew / 0.6)
    independent = {"rise": rise / 1.2, "fall": fall / 1.2}
    for direction in ("rise", "fall"):
        print(f"sg13g2_inv_1 A {direction}: bench {found[direction] * 1e15:.4f} fF, "
              f"charge over 2 ns {independent[direction] * 1e15:.4f} fF, "
              f"ratio {found[direction] / independent[direction]:.4f}, output swing {swing:.3f} V")
    assert swing > 0.9 * 1.2
    for direction in ("rise", "fall"):
        assert found[direction] == pytest.approx(independent[direction], rel=AGREEMENT, abs=0)
