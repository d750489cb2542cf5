# Stress probability analysis

import json
from pathlib import Path

import pytest

from goagelib import corners, kit, ngspice
from goagelib.aging import netlist, stress

ROOT = Path(__file__).resolve().parents[1]
OAI21 = ROOT / "tests" / "cases" / "oai21_paper"
VDD = 1.2


@pytest.fixture(scope="module")
def typical():
    return corners.load(ROOT / "signoff" / "goagelib.limits.toml")[stress.CORNER]


@pytest.fixture(scope="module")
def default_profile():
    return stress.load_profile(ROOT / "profiles" / "default.toml")


# Stress judgement

def test_nmos_stress_limit():
    print("NMOS stressed from Vg - min(Vd, Vs) = VDD/2 up")
    assert stress.is_stressed("nmos", 0.6, 1.2, 0.0, VDD)
    assert not stress.is_stressed("nmos", 0.6 - 1e-6, 1.2, 0.0, VDD)


def test_pmos_stress_limit():
    print("PMOS stressed from Vg - max(Vd, Vs) = -VDD/2 down")
    assert stress.is_stressed("pmos", 0.6, 0.0, 1.2, VDD)
    assert not stress.is_stressed("pmos", 0.6 + 1e-6, 0.0, 1.2, VDD)


def test_nmos_takes_the_lower_terminal_in_both_orders():
    # Against the higher terminal the drive would be 0.5 V, under the limit
    assert stress.is_stressed("nmos", 1.0, 0.3, 0.5, VDD)
    assert stress.is_stressed("nmos", 1.0, 0.5, 0.3, VDD)


def test_pmos_takes_the_higher_terminal_in_both_orders():
    # Against the lower terminal the drive would be 0.5 V, under the limit
    assert stress.is_stressed("pmos", 0.2, 0.9, 0.7, VDD)
    assert stress.is_stressed("pmos", 0.2, 0.7, 0.9, VDD)


def test_stack_node_within_a_threshold_is_no_stress():
    print("an on device whose rail-side node sits a threshold off the rail is not stressed")
    assert not stress.is_stressed("nmos", 1.2, 1.2, 0.82, VDD)
    assert not stress.is_stressed("pmos", 0.0, 0.0, 0.40, VDD)


# Storage check

STORAGE = {"qint": "GATE ? D : IQ", "qint_b": "!(qint & RESET_B)"}
VECTOR = {"D": 1, "GATE": 1, "RESET_B": 0}


def test_storage_check_passes_valid_state():
    expected = stress.check_nodes("sg13g2_dlhrq_1", VECTOR, 0, {"qint": 1.19, "qint_b": 1.2},
                                  STORAGE, {"IQ": 0}, VDD)
    assert expected == {"qint": 1, "qint_b": 1}


@pytest.mark.parametrize("voltage, passes", [(0.1199, True), (0.1201, False), (1.0801, True), (1.0799, False)])
def test_storage_check_rail_margin(voltage, passes):
    print(f"qint at {voltage} V: {'passes' if passes else 'fails'}")
    storage = {"qint": "GATE ? D : IQ"}
    vector = {**VECTOR, "D": int(voltage > 0.6)}
    if passes:
        stress.check_nodes("cell", vector, 0, {"qint": voltage}, storage, {"IQ": 0}, VDD)
    else:
        with pytest.raises(stress.StressError, match="qint"):
            stress.check_nodes("cell", vector, 0, {"qint": voltage}, storage, {"IQ": 0}, VDD)


def test_storage_check_fails_mid_rail():
    with pytest.raises(stress.StressError) as caught:
        stress.check_nodes("sg13g2_dlhrq_1", VECTOR, 0, {"qint": 0.6, "qint_b": 1.2}, STORAGE, {"IQ": 0}, VDD)
    message = str(caught.value)
    print(message)
    for part in ("sg13g2_dlhrq_1", "GATE=1", "qint", "0.6000 V"):
        assert part in message


def test_storage_check_fails_opposite_value():
    garbled = {"qint": "GATE ? !D : IQ", "qint_b": "!(qint & RESET_B)"}
    with pytest.raises(stress.StressError, match="qint sits at 1.1900 V"):
        stress.check_nodes("sg13g2_dlhrq_1", VECTOR, 0, {"qint": 1.19, "qint_b": 1.2}, garbled, {"IQ": 0}, VDD)


def test_storage_check_fails_missing_node():
    with pytest.raises(stress.StressError, match="qint_b was not measured"):
        stress.check_nodes("sg13g2_dlhrq_1", VECTOR, 0, {"qint": 1.19}, STORAGE, {"IQ": 0}, VDD)


@pytest.mark.parametrize("expression", ["GATE ?? D", "GATE ? D : QQ"])
def test_storage_check_fails_garbled_expression(expression):
    with pytest.raises(stress.StressError, match="qint"):
        stress.check_nodes("cell", VECTOR, 0, {"qint": 1.19}, {"qint": expression}, {"IQ": 0}, VDD)


# Mission profile

def test_default_profile(default_profile):
    assert default_profile.name == "default"
    assert default_profile.probability("RESET_B") == 0.5
    assert default_profile.probability("IQ") == 0.5


def test_profile_override(tmp_path):
    path = tmp_path / "rare_reset.toml"
    path.write_text("default = 0.5\n[pins]\nRESET_B = 0.999\n")
    profile = stress.load_profile(path)
    assert profile.name == "rare_reset"
    assert profile.probability("RESET_B") == 0.999
    assert profile.probability("D") == 0.5


@pytest.mark.parametrize("text", [
    "default = 1.5\n",
    "default = -0.1\n",
    "default = 'half'\n",
    "default = true\n",
    "default = 0.5\n[pins]\nD = 2\n",
    "[pins]\nD = 0.5\n",
    "default = 0.5\nreset = 0.1\n",
    "default = = 0.5\n",
])
def test_garbled_profile_is_refused(tmp_path, text):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(stress.StressError):
        stress.load_profile(path)


def test_missing_profile_is_refused(tmp_path):
    with pytest.raises(stress.StressError, match="not found"):
        stress.load_profile(tmp_path / "absent.toml")


# Vectors, states and weights

def test_forced_state_takes_whole_weight(default_profile):
    description = stress.load_description(stress.description_path("sg13g2_dfrbp_2"))
    assert stress.states(description, {"CLK": 0, "D": 1, "RESET_B": 0}, default_profile) == [(0, 1.0)]
    assert stress.states(description, {"CLK": 0, "D": 1, "RESET_B": 1}, default_profile) == [(0, 0.5), (1, 0.5)]


def test_weights_sum_to_one_with_override(tmp_path):
    path = tmp_path / "skewed.toml"
    path.write_text("default = 0.3\n[pins]\nRESET_B = 0.999\nIQ = 0.8\n")
    profile = stress.load_profile(path)
    description = stress.load_description(stress.description_path("sg13g2_sdfbbp_1"))
    total = sum(stress.vector_weight(vector, profile) * share
                for vector in stress.vectors(description)
                for _, share in stress.states(description, vector, profile))
    assert total == pytest.approx(1.0, abs=1e-12)


def test_writing_phases_end_at_the_vector_clock():
    description = stress.load_description(stress.description_path("sg13g2_dfrbp_2"))
    levels = stress.phases(description, {"CLK": 0, "D": 0, "RESET_B": 1}, 1)
    assert levels == [
        {"CLK": 0, "D": 1, "RESET_B": 1},
        {"CLK": 1, "D": 1, "RESET_B": 1},
        {"CLK": 0, "D": 1, "RESET_B": 1},
        {"CLK": 0, "D": 0, "RESET_B": 1},
    ]


# Cell descriptions

GROUP = {"flip-flop": "ff", "latch": "latch", "clock-gate": "statetable"}


@pytest.mark.parametrize("cell", corners.cells(ROOT / "signoff" / "goagelib.limits.toml"))
def test_description_matches_kit_subcircuit(cell, typical, tmp_path):
    description = stress.load_description(stress.description_path(cell))
    assert description["cell"] == cell
    assert GROUP[description["kind"]] in description
    nets = {net for device in netlist.devices(kit.subcircuit(cell))
            for net in (device.drain, device.gate, device.source)}
    assert set(description["stress"]["storage"]) <= nets
    bench = stress.build_bench(kit.subcircuit(cell), description, typical, tmp_path)
    assert "XDUT " in bench.deck


def test_description_with_unknown_name_is_refused(tmp_path):
    path = tmp_path / "bad.toml"
    text = stress.description_path("sg13g2_dlhrq_1").read_text()
    path.write_text(text.replace('qint_b = "!(qint & RESET_B)"', 'qint_b = "!(qint & RESET)"'))
    with pytest.raises(stress.StressError, match="RESET"):
        stress.load_description(path)


def test_description_without_full_first_phase_is_refused(tmp_path):
    path = tmp_path / "bad.toml"
    text = stress.description_path("sg13g2_dlhrq_1").read_text()
    path.write_text(text.replace('{ GATE = "1", D = "IQ", RESET_B = "1" }', '{ GATE = "1", D = "IQ" }'))
    with pytest.raises(stress.StressError, match="every input"):
        stress.load_description(path)


def test_description_with_extra_clock_edge_is_refused(tmp_path):
    path = tmp_path / "bad.toml"
    text = stress.description_path("sg13g2_dfrbp_2").read_text()
    path.write_text(text.replace('    { CLK = "CLK" },\n', ""))
    with pytest.raises(stress.StressError, match="last phase"):
        stress.load_description(path)


def test_unknown_device_line_is_refused():
    text = ".subckt odd Y A VDD VSS\nXN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nR1 Y VDD 1k\n.ends\n"
    with pytest.raises(netlist.NetlistError, match="R1"):
        netlist.devices(text)


# Simulated benches

def test_oai21_paper_table(typical, default_profile, tmp_path):
    description = stress.load_description(OAI21 / "oai21.toml")
    result = stress.analyse((OAI21 / "oai21.sp").read_text(), description, default_profile, typical,
                            output_root=tmp_path, use_cache=False)
    measured = {name[1:]: value for name, value in result.tsp.items()}
    print(f"OAI21 stress probabilities {measured} from {result.runs} runs")
    assert measured == {"P1": 0.5, "P2": 0.5, "P3": 0.375, "N1": 0.25, "N2": 0.25, "N3": 0.5}


def test_dlhrq_reset_with_gate_open(typical, default_profile, tmp_path):
    cell = "sg13g2_dlhrq_1"
    description = stress.load_description(stress.description_path(cell))
    bench = stress.build_bench(kit.subcircuit(cell), description, typical, tmp_path)
    circuit = ngspice.session().load(bench.deck)
    vector = {"D": 1, "GATE": 1, "RESET_B": 0}
    [(written, share)] = stress.states(description, vector, default_profile)
    parameters = stress.point_parameters(bench, description, vector, written)
    voltages, simulated = stress.measure(circuit, bench, parameters, typical, "GATE=1 D=1 RESET_B=0",
                                         use_cache=False)
    print(f"qint {voltages['qint']:.3f} V, qint_b {voltages['qint_b']:.3f} V, Q {voltages['Q']:.3f} V")
    assert simulated and share == 1.0
    assert voltages["qint"] >= 0.9 * VDD
    assert voltages["Q"] <= 0.1 * VDD
    stress.check_nodes(cell, vector, written, voltages, stress.expectations(description),
                       stress.state_environment(description, written), VDD)


@pytest.mark.parametrize("cell", corners.cells(ROOT / "signoff" / "goagelib.limits.toml"))
def test_cell_stress_analysis(cell, tmp_path):
    tsp = stress.analyse_cell(cell, ROOT / "profiles" / "default.toml", output_root=tmp_path)
    record = json.loads((tmp_path / "default" / f"{cell}.json").read_text())
    print(f"{cell}: {record['runs']} runs, {record['simulated']} simulated")
    assert list(tsp) == [device.name for device in netlist.devices(kit.subcircuit(cell))]
    assert all(0.0 <= value <= 1.0 for value in tsp.values())
    assert record["profile"] == "default"
    assert set(record["devices"]) == set(tsp)


def test_profile_weights_reach_a_reset_device(tmp_path):
    # XN13 of sg13g2_dfrbp_2 sits at VSS under RESET_B, so it is stressed exactly while RESET_B is high
    path = tmp_path / "rare_reset.toml"
    path.write_text("default = 0.5\n[pins]\nRESET_B = 0.999\n")
    tsp = stress.analyse_cell("sg13g2_dfrbp_2", path, output_root=tmp_path)
    print(f"XN13 TSP {tsp['XN13']}")
    assert tsp["XN13"] == pytest.approx(0.999, abs=1e-12)
