# Simulator session model loads, memory and switching

from pathlib import Path

import ctypes

import numpy as np
import pytest

from goagelib import kit, ngspice
from goagelib.char import measure

VDD = 1.2
POINTS = 200
EARLY_POINTS = 20
MEMORY_GROWTH = 20 * 2**20

# loads of the sweep in farads, cycled over the points
LOADS = np.linspace(1e-15, 40e-15, 10)

# An inverter whose input rises at 100 ps. The extra line holds a fixed
# capacitor that only the second circuit of the switching test has.
DECK = """* {title}
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
.param cload=1f
Vsupply supply 0 1.2
Vground ground 0 0
Vin in 0 pwl(0 0 100p 0 130p 1.2)
Xinv out in supply ground sg13g2_inv_1
Cload out 0 {{cload}}
{extra}
.end
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("inverter") / "sg13g2_inv_1.sp"
    path.write_text(kit.subcircuit("sg13g2_inv_1"))
    return path


def deck(netlist, title, extra=""):
    return DECK.format(title=title, netlist=Path(netlist).resolve(), extra=extra)


def fall_delay(circuit, load):
    """Input 50% to output 50% delay of the inverter at one load."""
    result = circuit.transient({"cload": load}, step=1e-12, stop=0.8e-9, max_step=5e-12,
                               vectors=["v(in)", "v(out)"])
    time = result["time"]
    start = measure.crossing(time, result["v(in)"], VDD / 2, "rise")
    return measure.crossing(time, result["v(out)"], VDD / 2, "fall", start) - start


def resident_memory():
    """Resident memory of this process in bytes, from /proc/self/status."""
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith("VmRSS:"):
            return int(line.split()[1]) * 1024
    raise RuntimeError("/proc/self/status has no VmRSS line")


def plot_names(session):
    """Names of the plots that ngspice holds."""
    function = session.library.ngSpice_AllPlots
    function.restype = ctypes.POINTER(ctypes.c_char_p)
    names, pointer = [], function()
    while pointer[len(names)]:
        names.append(pointer[len(names)].decode())
    return names


def test_points_in_one_session_read_models_once(netlist):
    session = ngspice.session()
    loads_before, runs_before = session.model_loads, session.runs
    circuit = session.load(deck(netlist, "session test: 200 points of one inverter"))

    # run every point on the one circuit
    delays = []
    for point in range(POINTS):
        delays.append(fall_delay(circuit, LOADS[point % len(LOADS)]))
        if point + 1 == EARLY_POINTS:
            early, early_plots = resident_memory(), plot_names(session)
    late, late_plots = resident_memory(), plot_names(session)

    growth = late - early
    print(f"{POINTS} points: model loads {session.model_loads - loads_before}, runs {session.runs - runs_before}, "
          f"memory {early / 2**20:.1f} MB after {EARLY_POINTS} points, {late / 2**20:.1f} MB after {POINTS}, "
          f"growth {growth / 2**20:+.2f} MB, plots {early_plots} then {late_plots}")
    print("delays by load: " + ", ".join(f"{load * 1e15:.1f} fF {delay * 1e12:.2f} ps"
                                         for load, delay in zip(LOADS, delays)))
    assert session.model_loads - loads_before == 1
    assert session.runs - runs_before == POINTS
    assert growth <= MEMORY_GROWTH
    assert late_plots == early_plots

    # each parameter change took effect, and repeating a load repeats its result
    assert all(np.diff(delays[:len(LOADS)]) > 0)
    assert delays[len(LOADS):2 * len(LOADS)] == pytest.approx(delays[:len(LOADS)], rel=1e-9, abs=0)


def test_switching_back_runs_the_first_circuit(netlist):
    session = ngspice.session()
    loads_before = session.model_loads
    first_text = deck(netlist, "session test: first circuit")
    second_text = deck(netlist, "session test: second circuit", extra="Cextra out 0 30f")

    # first circuit, then the second with the same parameter, then the first again
    first = session.load(first_text)
    before = fall_delay(first, 5e-15)
    second = session.load(second_text)
    other = fall_delay(second, 5e-15)
    with pytest.raises(ngspice.SimulationError):
        fall_delay(first, 5e-15)
    again = fall_delay(session.load(first_text), 5e-15)
    print(f"first circuit {before * 1e12:.3f} ps, second {other * 1e12:.3f} ps, "
          f"first again {again * 1e12:.3f} ps, model loads {session.model_loads - loads_before}")
    assert other > 1.5 * before
    assert again == pytest.approx(before, rel=1e-9, abs=0)
    assert session.model_loads - loads_before == 3
