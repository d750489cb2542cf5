# Layout extraction with Magic

import re
from collections import defaultdict
from pathlib import Path

import jinja2
import numpy as np
import pytest

from goagelib import corners, kit, ngspice, project
from goagelib.char import measure
from goagelib.report import extract

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extract"
LIMITS = ROOT / "signoff" / "goagelib.limits.toml"
CELLS = ["sg13g2_dfrbp_2", "sg13g2_dlhrq_1"]
LATCH = "sg13g2_dlhrq_1"
CORNER = "typ_1p20V_25C"

# agreement asked of the hand calculation, tight enough to catch a factor of 2
HAND_AGREEMENT = 0.25

# Metal1 figures to substrate of the kit's nominal Magic style, in aF/um^2 and aF/um
METAL1_AREA = 35.015       # defaultareacap allm1 metal1
METAL1_PERIMETER = 39.585  # defaultperimeter allm1 metal1


@pytest.fixture(scope="module")
def extractions(tmp_path_factory):
    """Both cells extracted once, each in its own run folder."""
    folder = tmp_path_factory.mktemp("extract")
    found = {}
    for cell in CELLS:
        print(f"extracting {cell}")
        found[cell] = extract.extract(cell, folder / cell)
    return found


def read_netlist(path, cell):
    """Ports, transistor lines and capacitor values of a written netlist."""
    text = Path(path).read_text()
    header = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    assert header, f"{path} has no .subckt {cell}"
    body = text[header.end():text.index("\n.ends")]
    devices, capacitors = [], []
    for line in body.strip().splitlines():
        words = line.split()
        if words[0].startswith("X"):
            parameters = dict(word.split("=", 1) for word in words[6:])
            devices.append((words[0], words[1:5], words[5], parameters))
        elif words[0].startswith("C"):
            capacitors.append(extract.spice_number(words[3]))
        else:
            raise AssertionError(f"{path}: unexpected line '{line}'")
    return header.group(1).split(), devices, capacitors


def kit_devices(cell):
    devices = []
    for line in kit.subcircuit(cell).splitlines()[1:-1]:
        words = line.split()
        devices.append((words[0], words[1:5], words[5], dict(word.split("=", 1) for word in words[6:])))
    return devices


@pytest.mark.parametrize("cell", CELLS)
def test_cell_extracts_with_kit_names(extractions, cell):
    found = extractions[cell]
    ports, devices, capacitors = read_netlist(found.netlist, cell)
    nets = {node for _, nodes, _, _ in devices for node in nodes}
    storage = project.read_toml(project.CELLS / f"{cell}.toml", "cell description", AssertionError)
    storage = list(storage["stress"]["storage"])
    print(f"{cell}: {len(devices)} transistors, {len(capacitors)} capacitors, "
          f"{found.total * 1e15:.3f} fF in all, storage nodes {', '.join(storage)}")

    # banner, ports and storage nodes
    banner = found.netlist.read_text().split(".subckt")[0]
    assert "goagelib" in banner and "Magic" in banner and str(found.layout) in banner and cell in banner
    assert ports == kit.subcircuit_ports(cell)
    for node in storage:
        assert node in nets, f"storage node {node} is not a net of the extracted {cell}"

    # transistors against the kit, grouped by model and terminals
    drawn = defaultdict(list)
    for name, (drain, gate, source, bulk), model, parameters in devices:
        drawn[model, gate, frozenset((drain, source)), bulk].append(parameters)
    fingers = 0
    for name, (drain, gate, source, bulk), model, parameters in kit_devices(cell):
        group = drawn[model, gate, frozenset((drain, source)), bulk]
        count = int(extract.spice_number(parameters["ng"]))
        width = sum(extract.spice_number(entry["w"]) for entry in group)
        fingers += count
        assert len(group) == count, f"{name}: {count} fingers in the kit, {len(group)} in the layout"
        assert width == pytest.approx(extract.spice_number(parameters["w"]), rel=extract.SIZE_TOLERANCE)
        for entry in group:
            assert extract.spice_number(entry["l"]) == pytest.approx(extract.spice_number(parameters["l"]),
                                                                    rel=extract.SIZE_TOLERANCE)
    assert len(devices) == fingers

    # total against the capacitor lines
    assert found.total > 0
    assert found.total == pytest.approx(sum(capacitors), rel=1e-12)
    assert found.total == pytest.approx(sum(value for _, _, value in found.couplings), rel=1e-12)
    largest = sorted(found.capacitances.items(), key=lambda item: -item[1])[:5]
    print(f"{cell}: largest nets " + ", ".join(f"{net} {value * 1e15:.3f} fF" for net, value in largest))


def latch_run(netlist, corner):
    """D to Q delay, levels of Q and supply energy of the latch deck over one netlist."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template("latch_transient.sp.j2").render(
        title=f"{LATCH} from {Path(netlist).name}", **kit.deck_corner(corner, netlist))
    result = ngspice.session().load(deck).transient({}, step=1e-12, stop=7e-9, max_step=5e-12,
                                                    vectors=["v(d)", "v(q)", "i(vvdd)"])
    time, vdd = result["time"], corner["vdd"]
    delay = (measure.crossing(time, result["v(q)"], vdd / 2, "rise", 1e-9)
             - measure.crossing(time, result["v(d)"], vdd / 2, "rise", 1e-9))
    levels = {moment: float(np.interp(moment, time, result["v(q)"])) for moment in (2.5e-9, 3.9e-9, 6.5e-9)}
    energy = -vdd * measure.integral(time, result["i(vvdd)"], 0.5e-9, 7e-9)
    return delay, levels, energy


def test_extracted_latch_runs_in_ngspice(extractions, tmp_path):
    corner = corners.get(CORNER, LIMITS)
    schematic = tmp_path / f"{LATCH}.sp"
    schematic.write_text(kit.subcircuit(LATCH))
    for label, netlist in (("extracted", extractions[LATCH].netlist), ("kit", schematic)):
        delay, levels, energy = latch_run(netlist, corner)
        print(f"{LATCH} {label} netlist at {CORNER}: D to Q {delay * 1e12:.1f} ps, "
              f"Q at 2.5/3.9/6.5 ns {levels[2.5e-9]:.3f}/{levels[3.9e-9]:.3f}/{levels[6.5e-9]:.3f} V, "
              f"supply energy {energy * 1e15:.2f} fJ")
        assert levels[2.5e-9] > 0.9 * corner["vdd"]
        assert levels[3.9e-9] < 0.1 * corner["vdd"]
        assert levels[6.5e-9] < 0.1 * corner["vdd"]


def test_hand_calculation_of_latch_output(extractions):
    """Q of sg13g2_dlhrq_1 against Metal1 area and perimeter times the kit's figures.

    Magic moves the fringe of an edge that faces a neighbour partly into a
    coupling and adds sidewall coupling to the rails, so even this net only
    agrees to within HAND_AGREEMENT. Q suits the check because its longest
    edge faces the cell boundary with no metal beyond it.
    """
    assert extract.metal1_figures() == (METAL1_AREA, METAL1_PERIMETER)
    hand = extract.hand_calculation(extractions[LATCH], "Q")
    print(hand["text"])

    # redo the hand figure from the area and perimeter that KLayout measured
    by_hand = (hand["area"] * METAL1_AREA + hand["perimeter"] * METAL1_PERIMETER) * 1e-18
    assert hand["hand"] == pytest.approx(by_hand, rel=1e-12)
    assert 0.5 < hand["area"] < 1.0 and 5.0 < hand["perimeter"] < 7.0
    assert hand["extracted"] == pytest.approx(hand["ground"] + hand["supply"], rel=1e-12)
    assert hand["hand"] == pytest.approx(hand["extracted"], rel=HAND_AGREEMENT)


@pytest.mark.parametrize("net, word", [("GATE", "with poly"), ("GATE_B", "finds no net GATE_B")])
def test_hand_calculation_refuses_other_nets(extractions, net, word):
    # GATE reaches poly, and the layout labels no internal net such as GATE_B
    with pytest.raises(extract.ExtractionError, match=word) as raised:
        extract.hand_calculation(extractions[LATCH], net)
    print(raised.value)


def drop_device(text, name):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(name + " "))


# changes to the latch's kit subcircuit, each with a word that its error must hold
KIT_CHANGES = {
    "device left out": (lambda text: drop_device(text, "XN9"), "one to one"),
    "narrower device": (lambda text: text.replace("XN8 net116 RESET_B VSS VSS sg13_lv_nmos w=740.00n",
                                                  "XN8 net116 RESET_B VSS VSS sg13_lv_nmos w=640.00n"), "XN8"),
    "storage node renamed": (lambda text: re.sub(r"\bqint\b", "qsave", text), "qint"),
}


@pytest.mark.parametrize("change", KIT_CHANGES)
def test_layout_unlike_kit(change, tmp_path, monkeypatch):
    edit, word = KIT_CHANGES[change]
    original = kit.subcircuit
    monkeypatch.setattr(kit, "subcircuit", lambda cell: edit(original(cell)))
    with pytest.raises(extract.ExtractionError, match=word) as raised:
        extract.extract(LATCH, tmp_path)
    print(f"{change}: {raised.value}")


def test_cell_missing_from_layout(tmp_path):
    with pytest.raises(extract.ExtractionError, match="nokit_cell") as raised:
        extract.extract("nokit_cell", tmp_path)
    print(f"nokit_cell: {raised.value}")


def test_magic_missing_from_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(extract.ExtractionError, match="magic") as raised:
        extract.extract(LATCH, tmp_path / "run")
    print(f"PATH without magic: {raised.value}")


def test_extraction_writes_the_same_netlist_twice(extractions, tmp_path):
    # Magic's coupling order changes between runs, which the sorted netlist hides
    again = extract.extract(LATCH, tmp_path / "again")
    first, second = extractions[LATCH].netlist.read_text(), again.netlist.read_text()
    print(f"{LATCH}: {len(first.splitlines())} lines, the same twice: {first == second}")
    assert first == second
