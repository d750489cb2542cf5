# Edge bench prologue, step control and tail

import dataclasses
from pathlib import Path

import pytest

from goagelib import cache, corners, kit
from goagelib.aging import netlist, stress
from goagelib.char import bench, characterize, history, kitdata

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "goagelib.limits.toml"
VDD = 1.2

# smallest slew of the kit grids, 18.6 ps
SMALLEST = 18.6e-12

# sample of the step check: the four corners of the clock-to-output tables
# at both typical corners, and one clear point at the aged one
CELL = "sg13g2_dfrbp_2"
CORNERS = ("typ_1p20V_25C", "typ_1p20V_25C_eol")
CORNER = "typ_1p20V_25C_eol"
STEP_BOUND = 0.005

# fixed step and tolerances of the reference runs: half the finest cap that
# the edge runs took before their steps followed the truncation error, with
# ngspice's own tolerances
FIXED_STEP = 1.25e-12
DEFAULT_TOLERANCES = "trtol=7 reltol=1e-3"

# least energy change that counts, against the 1 fJ of the unseen-point bound
ENERGY_FLOOR = 0.1e-15


@pytest.fixture(scope="module")
def flop():
    return characterize.description(CELL)


def _edge(state, related_pin="CLK", direction="rise", history="0.5ns"):
    return bench.Edge(cell=CELL, pin="Q", related_pin=related_pin, bench="clock_to_q", output="rise",
                      input=direction, state=tuple(sorted(state.items())), history=history)


@pytest.mark.parametrize("state, related_pin, direction, message", [
    ({"CLK": 0, "D": 1, "RESET_B": 1}, "CLK", "rise", "leaves IQ unset"),
    ({"CLK": 0, "RESET_B": 1, "IQ": 0}, "CLK", "rise", "leaves D unset"),
    ({"CLK": 1, "D": 1, "RESET_B": 1, "IQ": 0}, "CLK", "rise", "can't rise"),
    ({"CLK": 0, "D": 1, "RESET_B": 1, "IQ": 0}, "CLK", "fall", "can't fall"),
    ({"CLK": 0, "D": 1, "RESET_B": 1, "IQ": 0}, "CLKX", "rise", "is not an input"),
    ({"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 1}, "CLK", "rise", "no write reaches"),
])
def test_render_refuses_a_bad_start(flop, state, related_pin, direction, message):
    history = "held" if message == "no write reaches" else "0.5ns"
    with pytest.raises(bench.BenchError, match=message) as refusal:
        bench.render(flop, _edge(state, related_pin, direction, history), "netlist.sp",
                     corners.get(CORNER, LIMITS), SMALLEST)
    print(refusal.value)


def test_point_alters_give_the_prologue_the_swept_edge_and_the_loads(flop):
    deck = bench.render(flop, _edge({"CLK": 0, "D": 1, "RESET_B": 1, "IQ": 0}), "netlist.sp",
                        corners.get(CORNER, LIMITS), SMALLEST)
    alters, event = bench.point_alters(deck, 60e-12, 0.6e-12)
    for line in alters:
        print(line)

    # a capture of 0 after reset, then CLK and D move 0.5 ns before the swept CLK rise
    ramp = SMALLEST / 0.6
    capture = history.FIRST_STEP + ramp + history.STAGE
    start = capture + ramp + history.STAGE
    assert event == pytest.approx(start + ramp + 0.5e-9, rel=1e-12)
    assert "Q" in deck.text.splitlines()[0] and "history 0.5ns" in deck.text.splitlines()[0]
    clock = [float(value) for value in alters[0].split("[")[2].split("]")[0].split()]
    assert clock[-4:] == pytest.approx([event, 0.0, event + 100e-12, VDD], rel=1e-9)
    assert alters[1] == (f"@vd[pwl] = [ 0 0 {start:.9g} 0 {start + ramp:.9g} 1.2 ]")
    assert alters[-2:] == ["cload_q = 6e-13", "cload_q_n = 6e-13"]
    window = alters[-3].split("[")[2].split()
    assert float(window[2]) == pytest.approx(event + 100e-12 + bench.POWER_TAIL, rel=1e-9)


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
            if key in (("Q", "CLK", None), ("Q", "RESET_B", None)):
                arcs[(corner_name, arc["timing_type"])] = characterize.ArcCharacterizer(
                    CELL, arc, netlists[corner_name], corner, header, runner=None, workers=1)
    return arcs


@pytest.mark.parametrize("corner, arc, slew_index, load_index", [
    *[(corner, "rising_edge", slew, load) for corner in CORNERS for slew in (0, -1) for load in (0, -1)],
    (CORNER, "clear", 3, 3),
])
def test_controlled_steps_agree_with_a_fixed_fine_step(fresh_cache, sample, corner, arc, slew_index, load_index):
    characterizer = sample[(corner, arc)]
    slew, load = characterizer.slews[slew_index], characterizer.loads[load_index]
    thresholds = characterizer.thresholds

    # check every deck of the arc, one for each edge and side state
    for edge_index, deck in characterizer.decks:
        controlled = bench.run_point(deck, slew, load, thresholds)

        # run the same point on the fixed step, with ngspice's own tolerances
        fixed_deck = dataclasses.replace(deck, text=deck.text.replace(bench.TOLERANCES, DEFAULT_TOLERANCES))
        fixed = bench.run_point(fixed_deck, slew, load, thresholds, step_cap=FIXED_STEP)
        for name in ("delay", "transition"):
            change = controlled[name] / fixed[name] - 1
            print(f"{corner} {arc} {deck.edge.pin} {deck.edge.output} ({deck.edge.index}) slew {slew * 1e12:.1f} ps "
                  f"load {load * 1e15:.1f} fF: {name} {controlled[name] * 1e12:.3f} ps, on a fixed "
                  f"{FIXED_STEP * 1e12:g} ps step {fixed[name] * 1e12:.3f} ps, change {change:+.3%}")
        change = controlled["energy"] - fixed["energy"]
        print(f"  energy {controlled['energy'] * 1e15:.3f} fJ, on the fixed step {fixed['energy'] * 1e15:.3f} fJ, "
              f"change {change * 1e15:+.3f} fJ; time points {controlled['points']:.0f} against "
              f"{fixed['points']:.0f}")
        for name in ("delay", "transition"):
            assert abs(controlled[name] / fixed[name] - 1) <= STEP_BOUND
        assert abs(change) <= max(STEP_BOUND * abs(fixed["energy"]), ENERGY_FLOOR)


def test_longer_tail_adds_little_energy(fresh_cache, sample, monkeypatch):
    # the smallest slew and load end soonest, so the tail matters most there
    characterizer = sample[(CORNER, "rising_edge")]
    slew, load = characterizer.slews[0], characterizer.loads[0]
    for edge_index, deck in characterizer.decks:
        short = bench.run_point(deck, slew, load, characterizer.thresholds)
        monkeypatch.setattr(bench, "POWER_TAIL", 3 * bench.POWER_TAIL)
        long = bench.run_point(deck, slew, load, characterizer.thresholds)
        monkeypatch.undo()
        change = long["energy"] - short["energy"]
        print(f"{deck.edge.pin} {deck.edge.output}: window {short['window'] * 1e9:.2f} ns gives "
              f"{short['energy'] * 1e15:.3f} fJ, window {long['window'] * 1e9:.2f} ns gives "
              f"{long['energy'] * 1e15:.3f} fJ, change {change * 1e15:+.3f} fJ")
        assert long["window"] > short["window"] + 1.5e-9
        assert abs(change) <= max(STEP_BOUND * abs(short["energy"]), ENERGY_FLOOR)
