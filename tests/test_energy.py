# Energy bench and power accounting

from pathlib import Path

import pytest

from goagelib import ngspice
from goagelib.char import bench, characterize, power

CASES = Path(__file__).resolve().parent / "cases" / "energy"
CORNER = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25.0, "aged": False}
THRESHOLDS = {
    "input": {"rise": 50.0, "fall": 50.0}, "output": {"rise": 50.0, "fall": 50.0},
    "slew_lower": {"rise": 20.0, "fall": 20.0}, "slew_upper": {"rise": 80.0, "fall": 80.0},
    "slew_derate": 1.0,
}

# ideal buffer: one input A, one output Y that follows it
SWITCH = {
    "cell": "ideal_switch",
    "pins": {"A": {"direction": "input"}, "Y": {"direction": "output", "function": "A"}},
    "stress": {"storage": {}},
}
LOAD = 100e-15
SLEW = 50e-12


@pytest.fixture
def switch_ports(monkeypatch):
    monkeypatch.setattr(bench.kit, "subcircuit_ports", lambda cell: ["A", "Y", "VDD", "VSS"])


def _switch_edge(direction, tmp_path):
    before = 0 if direction == "rise" else 1
    edge = bench.Edge(cell="ideal_switch", pin="Y", related_pin="A", bench="clock_to_q", output=direction,
                      input=direction, state=(("A", before), ("IQ", 0)))
    deck = bench.render(SWITCH, edge, CASES / "ideal_switch.sp", CORNER, SLEW)
    ngspice.session(str(tmp_path / "runs"))
    return bench.run_point(deck, SLEW, LOAD, THRESHOLDS, step_cap=1e-12)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_ideal_capacitor_draws_c_vdd_squared_on_the_rise_only(direction, switch_ports, tmp_path, monkeypatch):
    monkeypatch.setenv("GOAGELIB_CACHE", str(tmp_path / "cache"))
    monkeypatch.setattr(bench.cache, "CACHE_ROOT", tmp_path / "cache")
    values = _switch_edge(direction, tmp_path)

    # compare with C VDD squared, 144 fJ for 100 fF at 1.2 V
    expected = LOAD * 1.2 ** 2 if direction == "rise" else 0.0
    print(f"{direction}: supply {values['supply'] * 1e15:.3f} fJ, expected {expected * 1e15:.3f} fJ, "
          f"internal {values['energy'] * 1e15:.3f} fJ, switched {values['switched']}")
    assert values["supply"] == pytest.approx(expected, abs=0.02 * LOAD * 1.2 ** 2)
    assert values["energy"] == pytest.approx(0.0, abs=0.02 * LOAD * 1.2 ** 2)
    assert values["switched"] == 1
    assert values["levels"] == {"Y": 1 if direction == "rise" else 0}


LEAKAGES = [{"when": "!A&!Y", "power": 2e-9}, {"when": "A&Y", "power": 5e-9}]


@pytest.mark.parametrize("values, expected", [
    ({"A": 0, "Y": 0}, 2e-9),
    ({"A": 1, "Y": 1}, 5e-9),
])
def test_leakage_of_the_end_state(values, expected):
    found = power.state_leakage(LEAKAGES, values)
    print(values, found)
    assert found == expected


@pytest.mark.parametrize("leakages, values, message", [
    (LEAKAGES, {"A": 1, "Y": 0}, "0 leakage states"),
    (LEAKAGES + [{"when": "A", "power": 1e-9}], {"A": 1, "Y": 1}, "2 leakage states"),
    ([{"when": "A&&Y", "power": 1e-9}], {"A": 1, "Y": 1}, "can't be judged"),
    ([{"when": "A&B", "power": 1e-9}], {"A": 1, "Y": 1}, "can't be judged"),
])
def test_leakage_lookup_refuses_none_many_and_garbled(leakages, values, message):
    with pytest.raises(power.PowerError, match=message) as refusal:
        power.state_leakage(leakages, values)
    print(refusal.value)


def test_internal_energy_splits_between_switched_outputs():
    # 30 fJ over a 2 ns window less 5 nW of leakage is 20 fJ, half on each of two outputs
    values = {"energy": 30e-15, "window": 2e-9, "switched": 2}
    share = power.internal_energy(values, 5e-6)
    print(f"share {share * 1e15:.3f} fJ")
    assert share == pytest.approx(10e-15)
    assert power.internal_energy(dict(values, switched=0), 0.0) == pytest.approx(30e-15)


def test_end_values_take_the_swept_pin_after_its_edge():
    edge = bench.Edge(cell="flop", pin=None, related_pin="CLK", bench="hidden_power", output=None,
                      input="fall", state=(("CLK", 1), ("D", 1), ("IQ", 0), ("RESET_B", 1)))
    values = power.end_values({}, edge, {"Q": 0, "Q_N": 1})
    print(values)
    assert values == {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0, "Q_N": 1}


# Power groups of an arc

def _clear_arc(**changes):
    """The latch's clear arc from its description, with keys changed or dropped (None)."""
    description = characterize.description("sg13g2_dlhrq_1")
    arc = dict(next(arc for arc in description["arc"] if arc["related_pin"] == "RESET_B"))
    for name, value in changes.items():
        if value is None:
            arc.pop(name, None)
        else:
            arc[name] = value
    return description, arc


def test_power_when_gives_each_state_to_the_group_that_holds():
    description, arc = _clear_arc()
    groups = power.arc_power_groups(description, arc)
    print(groups)
    assert groups == [("!GATE", {0: [0, 1]}), ("GATE", {0: [2]})]


def test_an_arc_without_power_when_takes_every_state_in_one_group():
    description, arc = _clear_arc(power_when=None)
    groups = power.arc_power_groups(description, arc)
    print(groups)
    assert groups == [(None, {0: [0, 1, 2]})]


def test_state_levels_give_outputs_by_their_function():
    description, _ = _clear_arc()
    levels = power.state_levels(description, {"GATE": 1, "D": 1, "RESET_B": 1, "IQ": 1})
    print(levels)
    assert levels == {"GATE": 1, "D": 1, "RESET_B": 1, "Q": 1}


@pytest.mark.parametrize("changes, message", [
    ({"power_when": ["!GATE", "GATE&!D"]}, "0 conditions of power_when hold at D=1 GATE=1"),
    ({"power_when": ["!GATE", "Q"]}, "2 conditions of power_when hold at D=0 GATE=0"),
    ({"power_when": ["!GATE", "GATE", "GATE&!D"]}, "GATE&!D holds at no state"),
    ({"power_when": ["!GATE", "GATE&&D"]}, "can't be judged"),
    ({"power_when": ["!GATE", "CLK"]}, "can't be judged"),
    ({"power_when": "GATE"}, "not a list of conditions"),
    ({"power_when": []}, "not a list of conditions"),
    ({"power_when": ["GATE", "GATE"]}, "names a condition twice"),
    ({"when": "GATE"}, "both a when and power_when"),
])
def test_power_when_refuses_a_state_in_none_or_two_and_garbled_lists(changes, message):
    description, arc = _clear_arc(**changes)
    with pytest.raises(power.PowerError, match=message) as refusal:
        power.arc_power_groups(description, arc)
    print(refusal.value)
