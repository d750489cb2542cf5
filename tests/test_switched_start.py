# Switched start of hold and latch benches

import math
import time
from dataclasses import dataclass

import numpy as np
import pytest
from conftest import built_netlist, pwl

from goagelib import corners, kit, ngspice, project
from goagelib.char import measure
from goagelib.liberty import find, get, parse

CORNER = "typ_1p20V_25C"
FLIP_FLOP = "sg13g2_dfrbp_2"
LATCH = "sg13g2_dlhrq_1"

# seconds that the netlists command may take
NETLIST_SECONDS = 120

# library units that the tables may use, in seconds and farads
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
LOAD_UNITS = {"pf": 1e-12, "ff": 1e-15}

# smallest grid slew, which every prologue edge takes
PROLOGUE_SLEW = 18.6e-12

# share of the supply that a slew spans, so a ramp lasts slew / 0.6
SLEW_SHARE = 0.6

# step cap of every run, the characterizer's own at the smallest slew
MAX_STEP = 2.5e-12

# time from the last prologue ramp's end to the measured ramp's start
HISTORY = 0.5e-9

# time that a run goes on after its last ramp
TAIL = 1e-9

# hold point of sg13g2_dfrbp_2, D slew and CLK slew
D_SLEW = 18.6e-12
CLOCK_SLEW = 1263e-12

# load on each flip-flop output
FLIP_FLOP_LOAD = 1e-15

# prologue of the switched hold bench: reset release, D up, capture, then the measured CLK rise
RELEASE = 0.5e-9
DATA_UP = 1.0e-9
CAPTURE = 1.5e-9
CLOCK_START = 3.5e-9

# a trial passes with at most 10% push-out and Q within 10% of VDD of its new rail
PUSH_OUT = 0.10
END_SHARE = 0.10

# offset bracket of the hold search and its halvings, 60 ps / 2^8 = 0.23 ps
BRACKET = (0.0, 60e-12)
HALVINGS = 8

# gap from the end of both ramps to D's rise in the reference run
FAR_GAP = 2e-9

# .ic levels of Q, Q_N and the storage of sg13g2_dfrbp_2 at CLK=0, D=0, RESET_B=1 and IQ=1,
# from [stress.storage] of its description
HELD_LEVELS = {"q": 1, "q_n": 0, "xdut.net4": 0, "xdut.net6": 1, "xdut.net5": 1, "xdut.net2": 0}

# latch bench: GATE falls to close on D=0, then the measured GATE rise
GATE_CLOSE = 0.5e-9
GATE_START = 2.0e-9

# largest gap allowed between a table and its own bench, and least gap between the two starts
TABLE_BOUND = 1e-12
START_GAP = 2e-12

DECK = """\
{title}
.lib cornerMOSlv.lib {models}
.include {netlist}
.temp {temp}

* supplies
Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* inputs
{sources}

* cell and output loads
Xdut {ports} {cell}
{loads}

* start state, empty for a switched start
{initial}
.end
"""


@pytest.fixture(scope="module")
def netlists():
    """Fresh netlists of both cells, written by the netlists command when missing."""
    return {cell: built_netlist(cell, CORNER, NETLIST_SECONDS) for cell in (FLIP_FLOP, LATCH)}


def numbers(attribute):
    """Numbers of a complex table attribute such as index_1 or values."""
    text = ",".join(str(value) for value in attribute.values)
    return [float(item) for item in text.replace('"', "").replace("\\", "").split(",") if item.strip()]


def library_table(cell, pin, related_pin, timing_type, table_name):
    """Variables, indexes and rows of one table of the committed library, in seconds and farads.

    An index comes from the table where it has its own, else from its
    lu_table_template.
    """
    path = project.LIBRARIES / CORNER / f"{cell}.lib"
    library = parse(path)
    time_scale = TIME_UNITS[str(get(library, "time_unit")).strip('"')]
    load_scale = LOAD_UNITS[str(get(library, "capacitive_load_unit")[1]).strip('"').lower()]
    templates = {str(group.args[0]): group for group in library.groups() if group.kind == "lu_table_template"}

    # find the timing group and its table
    pin_group = find(find(library, "cell", cell), "pin", pin)
    for timing in pin_group.groups("timing"):
        if (str(get(timing, "related_pin", "")).strip('"') == related_pin
                and str(get(timing, "timing_type", "")) == timing_type):
            table = find(timing, table_name)
            break
    else:
        raise AssertionError(f"{path} has no {timing_type} group of {pin} from {related_pin}")
    assert table is not None, f"{path} has no {table_name} in {timing_type} of {pin}"
    template = templates[str(table.args[0])]

    # scale each index by its variable's unit
    variables, indexes = [], []
    for number in (1, 2):
        variable = str(get(template, f"variable_{number}"))
        own = table.attributes(f"index_{number}") or template.attributes(f"index_{number}")
        scale = load_scale if "capacitance" in variable else time_scale
        variables.append(variable)
        indexes.append([value * scale for value in numbers(own[0])])

    # cut the values into rows of index_1
    flat = [value * time_scale for value in numbers(table.attributes("values")[0])]
    width = len(indexes[1])
    assert len(flat) == len(indexes[0]) * width, f"{table_name} of {pin} does not fill its indexes"
    rows = [flat[start:start + width] for start in range(0, len(flat), width)]
    print(f"read {path.name} {pin} {timing_type} {table_name}, table {table.args[0]}")
    return variables, indexes, rows


def position(index, value):
    """Place of a value in an index, which must hold it."""
    for place, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=1e-6):
            return place
    raise AssertionError(f"{value:.4g} is not in the index {index}")


def deck(title, cell, netlist, corner, waves, loads, initial=""):
    """Deck text of one bench from its input waves, output loads and start lines."""
    return DECK.format(
        title=title,
        **kit.deck_corner(corner, netlist),
        sources="\n".join(f"V{pin} {pin} 0 pwl({points})" for pin, points in waves.items()),
        ports=" ".join(kit.subcircuit_ports(cell)),
        cell=cell,
        loads="\n".join(f"Cload_{pin} {pin} 0 {load:g}" for pin, load in loads.items()),
        initial=initial,
    )


@dataclass
class Trial:
    """Outcome of one hold trial: Q's delay after CLK, or None, and Q's level at the
    measured ramp's start and at the end of the run."""

    offset: float
    delay: float
    end: float
    start: float


class HoldBench:
    """Hold bench of D rising after CLK with Q=1 stored, so that Q must fall.

    A switched bench writes Q=1 by a reset and a capture of D=1, then
    takes CLK and D low with ramps ending HISTORY before the measured CLK
    ramp. A held bench holds CLK=0, D=0 and RESET_B=1 from t = 0 and sets
    the storage by .ic instead. Only D's last edge moves between trials.
    """

    def __init__(self, netlist, corner, switched):
        self.vdd = corner["vdd"]
        self.switched = switched
        self.name = "switched" if switched else ".ic"
        self.prologue_ramp = PROLOGUE_SLEW / SLEW_SHARE
        self.clock_ramp = CLOCK_SLEW / SLEW_SHARE
        self.data_ramp = D_SLEW / SLEW_SHARE
        self.clock_middle = CLOCK_START + self.clock_ramp / 2

        # plan the prologue, or the .ic lines of the held start
        settle = CLOCK_START - HISTORY - self.prologue_ramp
        if switched:
            self.starts = {"CLK": 0, "D": 0, "RESET_B": 0}
            self.prologue = {"CLK": [(CAPTURE, self.prologue_ramp, 1), (settle, self.prologue_ramp, 0)],
                             "D": [(DATA_UP, self.prologue_ramp, 1), (settle, self.prologue_ramp, 0)],
                             "RESET_B": [(RELEASE, self.prologue_ramp, 1)]}
            initial = ""
        else:
            self.starts = {"CLK": 0, "D": 0, "RESET_B": 1}
            self.prologue = {"CLK": [], "D": [], "RESET_B": []}
            initial = ".ic " + " ".join(f"v({node})={level * self.vdd:g}" for node, level in HELD_LEVELS.items())

        # write the deck with D far after the clock; each trial alters D alone
        self.far_offset = CLOCK_START + self.clock_ramp + FAR_GAP + self.data_ramp / 2 - self.clock_middle
        waves = {pin: pwl(self.starts[pin], self.edges(pin, self.far_offset), self.vdd) for pin in self.starts}
        self.text = deck(f"{FLIP_FLOP} hold_rising rise_constraint, {self.name} start", FLIP_FLOP, netlist,
                         corner, waves, {"Q": FLIP_FLOP_LOAD, "Q_N": FLIP_FLOP_LOAD}, initial)

    def edges(self, pin, offset):
        """Edges of one input for a trial offset, 50% of D after 50% of CLK."""
        edges = list(self.prologue[pin])
        if pin == "CLK":
            edges.append((CLOCK_START, self.clock_ramp, 1))
        elif pin == "D":
            edges.append((self.clock_middle + offset - self.data_ramp / 2, self.data_ramp, 1))
        return edges

    def run(self, offset):
        """Simulate one offset and time Q's fall after the CLK 50% crossing."""
        data_edges = self.edges("D", offset)
        alters = [f"@vd[pwl] = [ {pwl(self.starts['D'], data_edges, self.vdd)} ]"]
        last = max(start + ramp for start, ramp, _ in [*data_edges, *self.edges("CLK", offset)])
        circuit = ngspice.session().load(self.text)
        result = circuit.transient({}, step=1e-12, stop=last + TAIL, max_step=MAX_STEP,
                                   vectors=["v(clk)", "v(q)"], alters=alters)

        # time Q after the clock, and read its level at the measured ramp's start
        moments, clock, output = result["time"], result["v(clk)"], result["v(q)"]
        clock_crossing = measure.crossing(moments, clock, self.vdd / 2, "rise", after=CLOCK_START)
        try:
            delay = measure.crossing(moments, output, self.vdd / 2, "fall", after=clock_crossing) - clock_crossing
        except measure.MeasurementError:
            delay = None
        start = float(np.interp(CLOCK_START, moments, output))
        return Trial(offset, delay, float(output[-1]), start)

    def passes(self, trial, reference):
        """Project's criterion: Q falls with at most 10% push-out and ends near 0 V."""
        return (trial.delay is not None and trial.delay <= (1 + PUSH_OUT) * reference.delay
                and abs(trial.end) <= END_SHARE * self.vdd)

    def report(self, label, trial, verdict=""):
        """Print one run of the bench."""
        delay = "none" if trial.delay is None else f"{trial.delay * 1e12:.2f} ps"
        print(f"  {self.name:>8} {label:>9} offset {trial.offset * 1e12:8.3f} ps  delay {delay:>10}  "
              f"Q at start {trial.start:.3f} V  Q at end {trial.end:.3f} V  {verdict}")

    def hold(self):
        """Least passing offset by a fixed number of halvings of the bracket."""
        reference = self.run(self.far_offset)
        self.report("reference", reference)
        assert reference.delay is not None, f"{self.name}: Q did not fall in the reference run"
        assert abs(reference.start - self.vdd) <= END_SHARE * self.vdd, \
            f"{self.name}: Q sits at {reference.start:.3f} V before the clock, not at VDD"

        # check the bracket's ends
        low, high = BRACKET
        for offset, expected in ((low, False), (high, True)):
            trial = self.run(offset)
            verdict = self.passes(trial, reference)
            self.report("bracket", trial, "pass" if verdict else "fail")
            assert verdict == expected, f"{self.name}: offset {offset * 1e12:g} ps does not bracket the hold"

        # halve the bracket
        for _ in range(HALVINGS):
            middle = (low + high) / 2
            trial = self.run(middle)
            verdict = self.passes(trial, reference)
            self.report("trial", trial, "pass" if verdict else "fail")
            if verdict:
                high = middle
            else:
                low = middle
        print(f"  {self.name} hold {high * 1e12:.3f} ps, bracket {low * 1e12:.3f} to {high * 1e12:.3f} ps")
        return high


def test_hold_table_agrees_with_a_switched_bench(netlists):
    began = time.monotonic()
    corner = corners.get(CORNER)

    # read the committed table at the hold point
    variables, indexes, rows = library_table(FLIP_FLOP, "D", "CLK", "hold_rising", "rise_constraint")
    assert variables == ["constrained_pin_transition", "related_pin_transition"], variables
    table = rows[position(indexes[0], D_SLEW)][position(indexes[1], CLOCK_SLEW)]
    print(f"table hold at D slew {D_SLEW * 1e12:g} ps, CLK slew {CLOCK_SLEW * 1e12:g} ps: {table * 1e12:.2f} ps")

    # search the hold from a switched start, then from .ic
    print(f"switched start, CLK and D falling {HISTORY * 1e9:g} ns before the measured CLK ramp")
    switched = HoldBench(netlists[FLIP_FLOP], corner, switched=True).hold()
    print("start from .ic on the storage nodes")
    held = HoldBench(netlists[FLIP_FLOP], corner, switched=False).hold()

    # compare the three figures
    print(f"hold: table {table * 1e12:.2f} ps, switched bench {switched * 1e12:.2f} ps, "
          f".ic bench {held * 1e12:.2f} ps ({time.monotonic() - began:.1f} s)")
    failures = []
    if abs(table - switched) > TABLE_BOUND:
        failures.append(f"table {table * 1e12:.2f} ps lies {abs(table - switched) * 1e12:.2f} ps from the "
                        f"switched bench's {switched * 1e12:.2f} ps, past {TABLE_BOUND * 1e12:g} ps")
    if switched - held < START_GAP:
        failures.append(f".ic bench gives {held * 1e12:.2f} ps, under {START_GAP * 1e12:g} ps below the "
                        f"switched bench's {switched * 1e12:.2f} ps, so the start state went unseen")
    assert not failures, "\n".join(failures)


def test_latch_gate_to_q_agrees_with_d_moved_before_gate(netlists):
    began = time.monotonic()
    corner = corners.get(CORNER)
    vdd = corner["vdd"]

    # read the committed delay at the first slew and load
    variables, indexes, rows = library_table(LATCH, "Q", "GATE", "rising_edge", "cell_rise")
    assert variables == ["input_net_transition", "total_output_net_capacitance"], variables
    slew, load, table = indexes[0][0], indexes[1][0], rows[0][0]
    print(f"table GATE to Q rise at slew {slew * 1e12:g} ps, load {load * 1e15:g} fF: {table * 1e12:.2f} ps")

    # write Q=0 with the latch open on D=0, close it, then raise D before GATE
    prologue_ramp = PROLOGUE_SLEW / SLEW_SHARE
    gate_ramp = slew / SLEW_SHARE
    edges = {"D": [(GATE_START - HISTORY - prologue_ramp, prologue_ramp, 1)],
             "GATE": [(GATE_CLOSE, prologue_ramp, 0), (GATE_START, gate_ramp, 1)],
             "RESET_B": []}
    starts = {"D": 0, "GATE": 1, "RESET_B": 1}
    waves = {pin: pwl(starts[pin], edges[pin], vdd) for pin in starts}
    text = deck(f"{LATCH} GATE rise to Q rise, switched start", LATCH, netlists[LATCH], corner, waves, {"Q": load})

    # run once and time 50% GATE to 50% Q
    result = ngspice.session().load(text).transient({}, step=1e-12, stop=GATE_START + gate_ramp + TAIL,
                                                     max_step=MAX_STEP, vectors=["v(gate)", "v(q)"])
    moments, gate, output = result["time"], result["v(gate)"], result["v(q)"]
    before = float(np.interp(GATE_START, moments, output))
    gate_crossing = measure.crossing(moments, gate, vdd / 2, "rise", after=GATE_START)
    delay = measure.crossing(moments, output, vdd / 2, "rise", after=gate_crossing) - gate_crossing
    print(f"  Q at the GATE ramp's start {before:.3f} V, at the end {float(output[-1]):.3f} V")
    print(f"GATE to Q rise: table {table * 1e12:.2f} ps, switched bench {delay * 1e12:.2f} ps, "
          f"difference {(table - delay) * 1e12:+.2f} ps ({time.monotonic() - began:.1f} s)")

    # check the start state, then the table
    assert before <= END_SHARE * vdd, f"Q sits at {before:.3f} V before GATE rises, not at 0 V"
    assert abs(float(output[-1]) - vdd) <= END_SHARE * vdd, "Q did not reach VDD"
    assert abs(table - delay) <= TABLE_BOUND, (
        f"table {table * 1e12:.2f} ps lies {abs(table - delay) * 1e12:.2f} ps from the bench's "
        f"{delay * 1e12:.2f} ps, past {TABLE_BOUND * 1e12:g} ps")
