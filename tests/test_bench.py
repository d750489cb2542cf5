# Edge bench stimulus, step cap and step halving

from pathlib import Path

import pytest

from goagelib import cache, corners, kit
from goagelib.aging import netlist, stress
from goagelib.char import bench, characterize, kitdata

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "goagelib.limits.toml"
VDD = 1.2
INPUTS = ["CLK", "D", "RESET_B"]

# smallest slew of the kit grids, 18.6 ps
SMALLEST = 18.6e-12

# sample of the step-halving check: the four corners of the clock-to-output
# tables at both typical corners, and one clear point at the aged one
CELL = "sg13g2_dfrbp_2"
CORNERS = ("typ_1p20V_25C", "typ_1p20V_25C_eol")
CORNER = "typ_1p20V_25C_eol"
HALVING_BOUND = 0.005

# least energy change that counts, against the 1 fJ of the unseen-point bound
ENERGY_FLOOR = 0.1e-15


@pytest.mark.parametrize("prologue, related_pin, direction, reason", [
    ([{"RESET_B": 0, "CLK": 0}, {"RESET_B": 1}], "CLK", "rise", "first stage leaves D unset"),
    ([{"RESET_B": 0, "D": 1}], "CLK", "rise", "first stage leaves CLK unset"),
    ([{"RESET_B": 0, "D": 1, "CLK": 0, "SET_B": 1}], "CLK", "rise", "unknown pin in the first stage"),
    ([{"RESET_B": 0, "D": 1, "CLK": 0}, {"RST": 1}], "CLK", "rise", "unknown pin in a later stage"),
    ([{"RESET_B": 1, "D": 1, "CLK": 0}, {"CLK": 1}], "CLK", "rise", "CLK left high before a rise"),
    ([{"RESET_B": 1, "D": 1, "CLK": 0}], "CLK", "fall", "CLK left low before a fall"),
    ([{"RESET_B": 1, "D": 1, "CLK": 0}, {"RESET_B": 0}], "RESET_B", "fall", "RESET_B left low before a fall"),
])
def test_stimulus_refuses_bad_prologue(prologue, related_pin, direction, reason):
    with pytest.raises(bench.BenchError) as refusal:
        bench.stimulus(INPUTS, prologue, related_pin, direction, VDD)
    print(f"{reason}: {refusal.value}")


def test_stimulus_refuses_unknown_related_pin():
    with pytest.raises(bench.BenchError) as refusal:
        bench.stimulus(INPUTS, [{"RESET_B": 1, "D": 1, "CLK": 0}], "CLKX", "rise", VDD)
    print(f"unknown related pin: {refusal.value}")


def test_swept_edge_follows_prologue_and_hold():
    sources, stages, levels = bench.stimulus(
        INPUTS, [{"RESET_B": 0, "D": 1, "CLK": 0}, {"RESET_B": 1}], "CLK", "rise", VDD)
    points = {source["pin"]: source["points"] for source in sources}
    print(points)
    assert stages == 2
    assert points["CLK"] == "0 0 {2*stage+hold} 0 {2*stage+hold+ramp} 1.2"
    assert points["D"] == "0 1.2"
    assert points["RESET_B"] == "0 0 {1*stage} 0 {1*stage+2e-11} 1.2"
    assert levels == {"CLK": 0, "D": 1, "RESET_B": 1}


def test_falling_swept_edge():
    sources, stages, _ = bench.stimulus(
        INPUTS, [{"RESET_B": 1, "D": 1, "CLK": 0}, {"CLK": 1}, {"CLK": 0}], "RESET_B", "fall", VDD)
    points = {source["pin"]: source["points"] for source in sources}
    print(points)
    assert stages == 3
    assert points["RESET_B"] == "0 1.2 {3*stage+hold} 1.2 {3*stage+hold+ramp} 0"
    assert points["CLK"] == "0 0 {1*stage} 0 {1*stage+2e-11} 1.2 {2*stage} 1.2 {2*stage+2e-11} 0"


@pytest.mark.parametrize("slew, output_transition, expected, case", [
    (SMALLEST, None, 2.5e-12, "smallest slew, output unknown"),
    (SMALLEST, 36e-12, 2.5e-12, "smallest slew, 36 ps output"),
    (SMALLEST, 100e-12, 2.5e-12, "smallest slew, 100 ps output"),
    (SMALLEST, 1.3e-9, 2.5e-12, "smallest slew, 1.3 ns output"),
    (SMALLEST * 1.00005, 100e-12, 2.5e-12, "smallest slew within rounding"),
    (SMALLEST * 0.999, 100e-12, 2.5e-12, "just below the smallest slew"),
    # ramp 31.03 ps, a twelfth is 2.586 ps, printed to two digits
    (SMALLEST * 1.001, 100e-12, 2.6e-12, "just above the smallest slew, ramp faster"),
    (SMALLEST * 1.001, 24e-12, 2.0e-12, "just above the smallest slew, output faster"),
    (SMALLEST * 1.001, None, 2.5e-12, "just above the smallest slew, output unknown"),
    (SMALLEST, 12e-12, 1.0e-12, "smallest slew, output faster than the cap allows"),
    (48e-12, 0.5e-9, 6.7e-12, "ramp of 80 ps faster"),
    (2.5074e-9, 0.48e-9, 10e-12, "largest slew, output of 480 ps, held to the energy cap"),
    (72.72e-12, 0.2e-9, 10e-12, "ramp of 121.2 ps, a twelfth just past the energy cap"),
    (68.4e-12, 0.2e-9, 9.5e-12, "ramp of 114 ps, a twelfth just under the energy cap"),
    (2.5074e-9, None, 2.5e-12, "largest slew, output unknown"),
])
def test_max_step(slew, output_transition, expected, case):
    found = bench.max_step(slew, SMALLEST, output_transition)
    print(f"{case}: slew {slew * 1e12:.4f} ps, step {found * 1e12:.3g} ps, expected {expected * 1e12:.3g} ps")
    assert found == pytest.approx(expected, rel=1e-9, abs=0)


def test_hold_and_point_parameters():
    deck = bench.Deck(text="", edge=bench.Edge(cell=CELL, pin="Q", related_pin="CLK", bench="clock_to_q",
                                               output="rise", input="rise", prologue=()),
                      corner={}, stages=2, outputs=["Q", "Q_N"])
    parameters = bench.point_parameters(deck, 60e-12, 0.6e-12)
    print(parameters)
    assert bench.hold_time(0.6e-12) == pytest.approx(4.8e-9, rel=1e-12, abs=0)
    assert bench.hold_time(0.0) == 0.0
    assert parameters == pytest.approx({"ramp": 100e-12, "stage": 0.5e-9, "hold": 4.8e-9,
                                        "cload_q": 0.6e-12, "cload_q_n": 0.6e-12}, rel=1e-12, abs=0)


DIGEST = "ab" + "0" * 62


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), "2e-11", None])
def test_cache_refuses_value_that_is_not_finite(tmp_path, monkeypatch, value):
    monkeypatch.setattr(cache, "CACHE_ROOT", tmp_path)
    with pytest.raises(ValueError) as refusal:
        cache.store(DIGEST, {"delay": 2.45e-10, "transition": value})
    print(refusal.value)
    assert cache.load(DIGEST) is None


def test_cache_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(cache, "CACHE_ROOT", tmp_path)
    values = {"delay": 2.454078478539099e-10, "transition": 2.129369865265945e-11, "end": 1.30775e-09}
    cache.store(DIGEST, values)
    print(cache.load(DIGEST))
    assert cache.load(DIGEST) == values


@pytest.fixture(scope="module")
def fresh_cache(tmp_path_factory):
    """Point the result cache at an empty folder so that every point simulates."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cache, "CACHE_ROOT", tmp_path_factory.mktemp("cache"))
        yield


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The sample's fresh and aged netlists, written as the netlist stage writes them."""
    folder = tmp_path_factory.mktemp("netlist")
    print("writing the netlists under the default profile")
    tsp = stress.analyse_cell(CELL, output_root=folder / "stress")
    written = netlist.write_netlists([CELL], {name: corners.get(name, LIMITS) for name in CORNERS},
                                     {CELL: stress.shifts(tsp)}, kit.KIT, output_root=folder)
    return dict(zip(CORNERS, written))


@pytest.fixture(scope="module")
def sample(netlists):
    """Arc characterizers of the step-halving sample at each corner, with their decks and kit grids.

    Each characterizer renders its decks as a characterization run does; the
    runner is left out, since the test runs each point itself.
    """
    description = characterize.description(CELL)
    arcs = {}
    for corner_name in CORNERS:
        corner = corners.get(corner_name, LIMITS)
        header = kitdata.header(CELL, corner_name)
        for arc in description["arc"]:
            key = (arc["pin"], arc["related_pin"], arc.get("when"))
            if key == ("Q", "CLK", None) or key == ("Q", "RESET_B", "!CLK"):
                arcs[(corner_name, arc["timing_type"])] = characterize.ArcCharacterizer(
                    CELL, arc, netlists[corner_name], corner, header, runner=None, workers=1)
    return arcs


@pytest.mark.parametrize("corner, arc, slew_index, load_index", [
    *[(corner, "rising_edge", slew, load) for corner in CORNERS for slew in (0, -1) for load in (0, -1)],
    (CORNER, "clear", 3, 3),
])
def test_halving_step_moves_results_little(fresh_cache, sample, corner, arc, slew_index, load_index):
    characterizer = sample[(corner, arc)]
    slews, thresholds = characterizer.slews, characterizer.thresholds
    slew, load = slews[slew_index], characterizer.loads[load_index]

    # check every deck of the arc, one for each edge and side state
    for edge_index, deck in characterizer.decks:

        # take the step cap as a worker does, from the transition at the smallest slew
        transition = None
        if slew > slews[0]:
            first = bench.run_point(deck, slews[0], load, bench.max_step(slews[0], slews[0]), thresholds)
            transition = first["transition"]
        step = bench.max_step(slew, slews[0], transition)

        # run the point at its step and at half of it
        full = bench.run_point(deck, slew, load, step, thresholds)
        half = bench.run_point(deck, slew, load, step / 2, thresholds)
        for name in ("delay", "transition"):
            change = half[name] / full[name] - 1
            print(f"{corner} {arc} {deck.edge.pin} {deck.edge.output} ({deck.edge.index}) slew {slew * 1e12:.1f} ps "
                  f"load {load * 1e15:.1f} fF step {step * 1e12:.3g} ps: {name} {full[name] * 1e12:.3f} ps, "
                  f"at half step {half[name] * 1e12:.3f} ps, change {change:+.3%}")
        change = half["energy"] - full["energy"]
        print(f"  energy {full['energy'] * 1e15:.3f} fJ, at half step {half['energy'] * 1e15:.3f} fJ, "
              f"change {change * 1e15:+.3f} fJ")
        for name in ("delay", "transition"):
            assert abs(half[name] / full[name] - 1) <= HALVING_BOUND
        assert abs(change) <= max(HALVING_BOUND * abs(full["energy"]), ENERGY_FLOOR)


def test_longer_tail_adds_little_energy(fresh_cache, sample, monkeypatch):
    # the smallest slew and load end soonest, so the tail matters most there
    characterizer = sample[(CORNER, "rising_edge")]
    slew, load = characterizer.slews[0], characterizer.loads[0]
    step = bench.max_step(slew, slew)
    for edge_index, deck in characterizer.decks:
        short = bench.run_point(deck, slew, load, step, characterizer.thresholds)
        monkeypatch.setattr(bench, "POWER_TAIL", 3 * bench.POWER_TAIL)
        long = bench.run_point(deck, slew, load, step, characterizer.thresholds)
        monkeypatch.undo()
        change = long["energy"] - short["energy"]
        print(f"{deck.edge.pin} {deck.edge.output}: window {short['window'] * 1e9:.2f} ns gives "
              f"{short['energy'] * 1e15:.3f} fJ, window {long['window'] * 1e9:.2f} ns gives "
              f"{long['energy'] * 1e15:.3f} fJ, change {change * 1e15:+.3f} fJ")
        assert long["window"] > short["window"] + 1.5e-9
        assert abs(change) <= max(HALVING_BOUND * abs(short["energy"]), ENERGY_FLOOR)
