# Aging source polarity and cache keys

from pathlib import Path

import pytest

from goagelib import cache, corners, kit, ngspice
from goagelib.aging import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "single_device"
LIMITS = ROOT / "signoff" / "goagelib.limits.toml"
SHIFT = 0.05
VDD = 1.2

# One bench holds the fresh device and the aged one, each with its own gate
# source, so one circuit serves every point; vgs is the gate-source voltage.
NMOS_DECK = """* aging sign bench, NMOS
.lib cornerMOSlv.lib mos_tt
.include {fresh}
.include {aged}
.temp 25
.param fresh_vgs=0.6 aged_vgs=0.6
VFRESH dfresh 0 1.2
VAGED daged 0 1.2
VGFRESH gfresh 0 {{fresh_vgs}}
VGAGED gaged 0 {{aged_vgs}}
XFRESH dfresh gfresh 0 0 single_nmos
XAGED daged gaged 0 0 single_nmos_aged
.end
"""

PMOS_DECK = """* aging sign bench, PMOS
.lib cornerMOSlv.lib mos_tt
.include {fresh}
.include {aged}
.temp 25
.param fresh_vgs=-0.6 aged_vgs=-0.6
VS s 0 1.2
VFRESH dfresh 0 0
VAGED daged 0 0
VGFRESH gfresh 0 {{1.2+fresh_vgs}}
VGAGED gaged 0 {{1.2+aged_vgs}}
XFRESH dfresh gfresh s s single_pmos
XAGED daged gaged s s single_pmos_aged
.end
"""


def drain_currents(circuit, fresh_vgs, aged_vgs):
    """Drain current magnitudes of the fresh and the aged device."""
    result = circuit.operating_point({"fresh_vgs": fresh_vgs, "aged_vgs": aged_vgs}, ["i(vfresh)", "i(vaged)"])
    return abs(result["i(vfresh)"]), abs(result["i(vaged)"])


def aged_copy(name, device, folder):
    """Write the device aged by the netlist stage, renamed so that it sits beside the fresh one."""
    text = netlist.age_subcircuit((CASES / f"{name}.sp").read_text(), {device: SHIFT})
    path = folder / f"{name}_aged.sp"
    path.write_text(text.replace(f".subckt {name} ", f".subckt {name}_aged "))
    return path


@pytest.mark.parametrize("name, device, deck, gate_sources, shifted", [
    ("single_nmos", "XN1", NMOS_DECK, (0.6, 0.8, 1.2), lambda vgs: vgs - SHIFT),
    ("single_pmos", "XP1", PMOS_DECK, (-0.6, -0.8, -1.2), lambda vgs: vgs + SHIFT),
])
def test_aged_current_matches_shifted_fresh(name, device, deck, gate_sources, shifted, tmp_path):
    text = deck.format(fresh=CASES / f"{name}.sp", aged=aged_copy(name, device, tmp_path))
    circuit = ngspice.session().load(text)
    for gate_source in gate_sources:
        expected, measured = drain_currents(circuit, shifted(gate_source), gate_source)
        unaged, _ = drain_currents(circuit, gate_source, gate_source)
        print(f"{name} Vgs {gate_source:+.2f} V: aged {measured:.4e} A, fresh at "
              f"{shifted(gate_source):+.2f} V {expected:.4e} A, fresh at Vgs {unaged:.4e} A, "
              f"error {measured / expected - 1:+.2e}")
        assert measured == pytest.approx(expected, rel=0.01)
        assert measured < unaged


def dfrbp_deck(folder, shifts):
    """Deck that includes an aged sg13g2_dfrbp_2 written to a folder."""
    folder.mkdir()
    path = folder / "sg13g2_dfrbp_2.sp"
    path.write_text(netlist.age_subcircuit(kit.subcircuit("sg13g2_dfrbp_2"), shifts))
    return f"* key bench\n.lib cornerMOSlv.lib mos_tt\n.include {path}\n.end\n"


def test_one_millivolt_change_misses_cache(tmp_path):
    names = [device.name for device in netlist.devices(kit.subcircuit("sg13g2_dfrbp_2"))]
    shifts = {name: 0.0445 for name in names}
    corner = corners.get("typ_1p20V_25C_eol", LIMITS)
    first = cache.key(dfrbp_deck(tmp_path / "first", shifts), {}, corner, "sign-test")
    again = cache.key(dfrbp_deck(tmp_path / "again", shifts), {}, corner, "sign-test")
    changed = cache.key(dfrbp_deck(tmp_path / "changed", {**shifts, "XN13": 0.0455}), {}, corner, "sign-test")
    print(f"keys {first[:12]} {again[:12]} {changed[:12]}")
    assert first == again
    assert changed != first


def test_corners_at_125_and_150_have_different_keys(tmp_path):
    deck = dfrbp_deck(tmp_path / "deck", {device.name: 0.0 for device in
                                          netlist.devices(kit.subcircuit("sg13g2_dfrbp_2"))})
    hot = cache.key(deck, {}, corners.get("slow_1p08V_125C", LIMITS), "sign-test")
    hotter = cache.key(deck, {}, corners.get("slow_1p08V_150C", LIMITS), "sign-test")
    print(f"125 C {hot[:12]}, 150 C {hotter[:12]}")
    assert hot != hotter
