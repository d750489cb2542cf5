# Latch setup and hold against a second bench

import time

import numpy as np
import pytest
from conftest import built_netlist, pwl

from goagelib import corners, kit, ngspice, project
from goagelib.char import measure
from goagelib.liberty import find, get, parse

CELL = "sg13g2_dlhrq_1"
CORNER = "typ_1p20V_25C"

# grid point of both searches, D slew and GATE slew
D_SLEW = 516.36e-12
GATE_SLEW = 18.6e-12

# largest gap allowed between the table and this bench
BOUND = 2e-12

# load on Q, the smallest of the kit's grid
LOAD = 1e-15

# share of the supply that a slew spans, so a ramp lasts slew / 0.6
SLEW_SHARE = 0.6

# ramp of every prologue edge, faster than the characterizer's 31 ps
PROLOGUE_RAMP = 20e-12

# Prologue: reset with the latch open, release, close and reopen on D = 0.
# The characterizer writes its states through other steps at other times.
RELEASE = 0.3e-9
CLOSE = 1.2e-9
REOPEN = 2.2e-9

# 50% time of the measured GATE fall
GATE_MIDDLE = 6e-9

# gap between the ramps of D and GATE in the reference run
FAR_GAP = 2e-9

# time after the last ramp at which a run ends, and its step cap
TAIL = 1.5e-9
MAX_STEP = 2e-12

# a setup passes with Q at VDD within 10% more delay, a hold with Q within 10% of 0 V after closing
PUSH_OUT = 0.10
HELD_SHARE = 0.10

# brackets of the bisections, D's 50% time before (setup) or after (hold) GATE's, and the halvings
SETUP_BRACKET = (-100e-12, 700e-12)
HOLD_BRACKET = (-700e-12, 300e-12)
HALVINGS = 12

DECK = """\
* {title}
.lib cornerMOSlv.lib {models}
.include {netlist}
.temp {temp}

Vvdd VDD 0 {vdd}
Vvss VSS 0 0
{sources}

Xdut {ports} {cell}
Cq Q 0 {load:g}
.end
"""


class LatchBench:
    """Setup and hold of D rising against GATE falling, with Q = 0 stored before D moves."""

    def __init__(self, netlist, corner):
        self.vdd = corner["vdd"]
        self.gate_ramp = GATE_SLEW / SLEW_SHARE
        self.data_ramp = D_SLEW / SLEW_SHARE
        self.starts = {"RESET_B": 0, "GATE": 1, "D": 0}
        self.prologue = {"RESET_B": [(RELEASE, PROLOGUE_RAMP, 1)],
                         "GATE": [(CLOSE, PROLOGUE_RAMP, 0), (REOPEN, PROLOGUE_RAMP, 1),
                                  (GATE_MIDDLE - self.gate_ramp / 2, self.gate_ramp, 0)],
                         "D": []}
        sources = "\n".join(f"V{pin} {pin} 0 pwl({pwl(self.starts[pin], self.edges(pin, 0.0), self.vdd)})"
                            for pin in self.starts)
        self.text = DECK.format(title=f"{CELL} D rising against GATE falling, second bench", **kit.deck_corner(
            corner, netlist), sources=sources, ports=" ".join(kit.subcircuit_ports(CELL)), cell=CELL, load=LOAD)
        self.far = (self.data_ramp + self.gate_ramp) / 2 + FAR_GAP

    def edges(self, pin, lead):
        """Edges of one pin with D's 50% time `lead` before GATE's."""
        edges = list(self.prologue[pin])
        if pin == "D":
            edges.append((GATE_MIDDLE - lead - self.data_ramp / 2, self.data_ramp, 1))
        return edges

    def run(self, lead):
        """Delay of Q after D, its largest level after GATE's 50% time, and its end level."""
        alters = [f"@vd[pwl] = [ {pwl(0, self.edges('D', lead), self.vdd)} ]"]
        last = max(GATE_MIDDLE + self.gate_ramp / 2, GATE_MIDDLE - lead + self.data_ramp / 2)
        result = ngspice.session().load(self.text).transient(
            {}, step=1e-12, stop=last + TAIL, max_step=MAX_STEP, vectors=["v(q)"], alters=alters)
        moments, output = result["time"], result["v(q)"]
        start = float(np.interp(GATE_MIDDLE - self.far - self.data_ramp, moments, output))
        assert abs(start) <= 0.01 * self.vdd, f"Q sits at {start:.3f} V before the measured edges, not at 0 V"
        try:
            delay = measure.crossing(moments, output, self.vdd / 2, "rise", after=GATE_MIDDLE - lead) - (
                GATE_MIDDLE - lead)
        except measure.MeasurementError:
            delay = None
        highest = float(np.max(output[moments >= GATE_MIDDLE]))
        return delay, highest, float(output[-1])

    def bisect(self, name, bracket, passes):
        """Last lead where `passes` is false and first where it is true, by a fixed number of halvings."""
        low, high = bracket
        for lead, expected in ((low, False), (high, True)):
            verdict = passes(*self.run(lead))
            print(f"  {name} bracket end {lead * 1e12:+8.2f} ps: {'pass' if verdict else 'fail'}")
            assert verdict == expected, f"{name}: {lead * 1e12:+.1f} ps does not bracket the limit"
        for _ in range(HALVINGS):
            middle = (low + high) / 2
            if passes(*self.run(middle)):
                high = middle
            else:
                low = middle
        print(f"  {name} limit between {low * 1e12:+.3f} and {high * 1e12:+.3f} ps of lead")
        return low, high


def table_value(timing_type):
    """rise_constraint of D against GATE at the grid point, from the committed fresh library."""
    path = project.LIBRARIES / CORNER / f"{CELL}.lib"
    library = parse(path)
    assert str(get(library, "time_unit")).strip('"') == "1ns"
    templates = {str(group.args[0]): group for group in library.groups() if group.kind == "lu_table_template"}
    for timing in find(find(library, "cell", CELL), "pin", "D").groups("timing"):
        if str(get(timing, "related_pin", "")).strip('"') == "GATE" and str(get(timing, "timing_type")) == timing_type:
            table = find(timing, "rise_constraint")
            break
    else:
        raise AssertionError(f"{path} has no {timing_type} of D")
    template = templates[str(table.args[0])]
    assert str(get(template, "variable_1")) == "constrained_pin_transition"

    # read the indexes and the row of the D slew
    def numbers(attribute):
        text = ",".join(str(value) for value in attribute.values)
        return [float(item) for item in text.replace('"', "").replace("\\", "").split(",") if item.strip()]

    indexes = [numbers((table.attributes(f"index_{number}") or template.attributes(f"index_{number}"))[0])
               for number in (1, 2)]
    values = numbers(table.attributes("values")[0])
    row = [index for index, value in enumerate(indexes[0]) if abs(value - D_SLEW * 1e9) < 1e-6]
    column = [index for index, value in enumerate(indexes[1]) if abs(value - GATE_SLEW * 1e9) < 1e-6]
    assert row and column, f"{D_SLEW} s and {GATE_SLEW} s are not grid points of {timing_type}"
    value = values[row[0] * len(indexes[1]) + column[0]] * 1e-9
    print(f"table {timing_type} rise_constraint at D {D_SLEW * 1e12:g} ps, GATE {GATE_SLEW * 1e12:g} ps: "
          f"{value * 1e12:+.2f} ps")
    return value


@pytest.fixture(scope="module")
def latch_bench():
    return LatchBench(built_netlist(CELL, CORNER), corners.get(CORNER))


def test_setup_agrees_with_a_second_bench(latch_bench):
    began = time.monotonic()
    table = table_value("setup_falling")

    # time the reference with D far before the closing edge
    reference, _, end = latch_bench.run(latch_bench.far)
    assert reference is not None and end > (1 - HELD_SHARE) * latch_bench.vdd
    print(f"  reference D to Q delay {reference * 1e12:.2f} ps")

    # pass where Q ends high within the push-out
    def passes(delay, highest, end):
        return delay is not None and delay <= (1 + PUSH_OUT) * reference and end >= (1 - HELD_SHARE) * latch_bench.vdd

    _, found = latch_bench.bisect("setup", SETUP_BRACKET, passes)
    print(f"setup: table {table * 1e12:+.2f} ps, second bench {found * 1e12:+.2f} ps, "
          f"difference {(table - found) * 1e12:+.2f} ps ({time.monotonic() - began:.1f} s)")
    assert abs(table - found) <= BOUND


def test_hold_agrees_with_a_second_bench(latch_bench):
    began = time.monotonic()
    table = table_value("hold_falling")

    # Pass where Q stays within 10% of 0 V after GATE's 50% time. A hold is
    # D's lag after GATE, the bench's lead with its sign turned, so the
    # bisection looks for the lead at which D is first captured and the
    # hold is the last lead that still passes.
    def passes(delay, highest, end):
        return highest <= HELD_SHARE * latch_bench.vdd

    last_passing, _ = latch_bench.bisect("hold capture", (-HOLD_BRACKET[1], -HOLD_BRACKET[0]),
                                         lambda *run: not passes(*run))
    found = -last_passing
    print(f"hold: table {table * 1e12:+.2f} ps, second bench {found * 1e12:+.2f} ps, "
          f"difference {(table - found) * 1e12:+.2f} ps ({time.monotonic() - began:.1f} s)")
    assert abs(table - found) <= BOUND
