# Latch constraints against a second bench

import functools
import math
import time
from dataclasses import dataclass

import numpy as np
import pytest
from conftest import LATCH_DECK, built_netlist, pwl

from goagelib import corners, kit, ngspice, project
from goagelib.char import measure
from goagelib.char.lookup import interpolate
from goagelib.liberty import parse
from goagelib.verify.constraints import read_table

CELL = "sg13g2_dlhrq_1"
FRESH = "typ_1p20V_25C"
AGED = "typ_1p20V_25C_eol"

# load on Q, the smallest of the kit's grid
LOAD = 1e-15

# share of the supply that a slew spans, so a ramp lasts slew / 0.6
SLEW_SHARE = 0.6

# ramp of every prologue edge
PROLOGUE_RAMP = 20e-12

# 50% time of the measured GATE fall
GATE_MIDDLE = 6e-9

# gap between the ramps of the constrained pin and GATE in the reference run
FAR_GAP = 2e-9

# time after the last ramp at which a run ends, and its first step
TAIL = 1.5e-9
STEP = 1e-12

# Take steps from the truncation error under tightened tolerances, capped
# at 5 ps. A flat 2 ps cap took twice as long, moved the hold at D 0.35 ns
# and GATE 0.7 ns by one bisection step, 0.17 ps, and left the setups alone.
TOLERANCES = "trtol=1 reltol=1e-5"
MAX_STEP = 5e-12

# a setup or recovery passes with Q within 10% of VDD of its new level and within 10% more delay
PUSH_OUT = 0.10
END_SHARE = 0.10

# a hold passes with Q within 10% of VDD of its old level after GATE's 50% time
HELD_SHARE = 0.10

# largest distance of Q from its start level before the measured edges
START_SHARE = 0.01

# widest bracket that a bisection ends on
RESOLUTION = 0.25e-12

# largest gap allowed between the table and this bench, 5% of the direct value or 2 ps
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 2e-12


@dataclass(frozen=True)
class History:
    """Start of a run, as each pin's level at t = 0 and its prologue edges (start, level).

    A moved edge (pin, gap, level) ends its ramp `gap` before the measured
    ramp of the constrained pin starts, so it follows each trial.
    """

    name: str
    starts: dict
    edges: dict
    held: int
    moved: tuple = ()


# Recovery: closed in reset with Q = 0, then opened on D = 1 while still in reset
CLOSED_IN_RESET = History(
    "clocked start (closed in reset, opened on D = 1)",
    starts={"RESET_B": 0, "GATE": 0, "D": 0},
    edges={"RESET_B": (), "GATE": ((0.5e-9, 1),), "D": ((0.3e-9, 1),)},
    held=0)

# Hold: closed on Q = 0 after the reset, then opened on D = 1 so that Q rises
CLOSED_ON_ZERO = History(
    "clocked start (closed on 0, opened on D = 1)",
    starts={"RESET_B": 0, "GATE": 0, "D": 0},
    edges={"RESET_B": ((0.2e-9, 1),), "GATE": ((0.5e-9, 1),), "D": ((0.3e-9, 1),)},
    held=1)

# Setup: open on 1, closed on 1, D falls, then opened on D = 0 so that Q falls
CLOSED_ON_ONE = History(
    "clocked start (closed on 1, opened on D = 0)",
    starts={"RESET_B": 1, "GATE": 1, "D": 1},
    edges={"RESET_B": (), "GATE": ((0.3e-9, 0), (1.3e-9, 1)), "D": ((0.8e-9, 0),)},
    held=0)

# Setup: open from t = 0 with D falling to 0 just before the measured D rise
DATA_MOVED = History(
    "start with D moved 0.5 ns before the event (open on D = 0)",
    starts={"RESET_B": 1, "GATE": 1, "D": 1},
    edges={"RESET_B": (), "GATE": (), "D": ()},
    held=0,
    moved=(("D", 0.5e-9, 0),))


@dataclass(frozen=True)
class Case:
    """One constraint table of the latch, its search bracket and the kind of trial that judges it."""

    name: str
    pin: str
    timing_type: str
    table_name: str
    bracket: tuple

    @property
    def hold(self):
        """Whether a trial is judged by Q keeping its old level."""
        return self.timing_type.startswith("hold")

    @property
    def edge_level(self):
        """Level that the constrained pin moves to."""
        return 1 if self.table_name == "rise_constraint" else 0


# Brackets are in the trial value, the constrained edge's 50% time before
# GATE's for setup and recovery and after it for hold, failing at the low end.
RECOVERY = Case("recovery", "RESET_B", "recovery_falling", "rise_constraint", (-700e-12, 300e-12))
HOLD = Case("hold", "D", "hold_falling", "fall_constraint", (-400e-12, 300e-12))
SETUP = Case("setup", "D", "setup_falling", "rise_constraint", (-100e-12, 400e-12))


@dataclass
class Run:
    """Q's waveform of one run and the times of its measured edges."""

    moments: np.ndarray
    output: np.ndarray
    start: float
    middle: float
    gate_middle: float


class ClockedStartBench:
    """A constrained edge of one pin against GATE's closing edge, after one start history."""

    def __init__(self, corner_name, case, history, slews):
        self.corner_name = corner_name
        self.case = case
        self.history = history
        corner = corners.get(corner_name)
        self.vdd = corner["vdd"]
        self.ramp = slews[0] / SLEW_SHARE
        self.gate_ramp = slews[1] / SLEW_SHARE
        self.far = (self.ramp + self.gate_ramp) / 2 + FAR_GAP

        # write the deck with the sources of a trial at zero offset
        sources = "\n".join(f"V{pin} {pin} 0 pwl({self.source(pin, 0.0, GATE_MIDDLE)})"
                            for pin in history.starts)
        self.text = LATCH_DECK.format(
            title=f"{CELL} {case.pin} against GATE falling after {history.name}",
            **kit.deck_corner(corner, built_netlist(CELL, corner_name)), sources=sources,
            ports=" ".join(kit.subcircuit_ports(CELL)), cell=CELL, load=LOAD, tolerances=TOLERANCES)

    def timing(self, lead, gate_middle):
        """Start of the constrained ramp, its 50% time and the start of GATE's ramp."""
        middle = gate_middle - lead
        return middle - self.ramp / 2, middle, gate_middle - self.gate_ramp / 2

    def source(self, pin, lead, gate_middle):
        """PWL text of one pin with the constrained edge's 50% time `lead` before GATE's."""
        start, _, gate_start = self.timing(lead, gate_middle)
        edges = [(moment, PROLOGUE_RAMP, level) for moment, level in self.history.edges[pin]]
        for moved_pin, gap, level in self.history.moved:
            if moved_pin == pin:
                edges.append((start - gap - PROLOGUE_RAMP, PROLOGUE_RAMP, level))
        if pin == self.case.pin:
            edges.append((start, self.ramp, self.case.edge_level))
        if pin == "GATE":
            edges.append((gate_start, self.gate_ramp, 0))
        return pwl(self.history.starts[pin], edges, self.vdd)

    def run(self, lead, gate_middle=GATE_MIDDLE):
        """Q after the measured edges, with the constrained edge's 50% time `lead` before GATE's."""
        alters = [f"@v{pin.lower()}[pwl] = [ {self.source(pin, lead, gate_middle)} ]"
                  for pin in self.history.starts]
        start, middle, gate_start = self.timing(lead, gate_middle)
        last = max(start + self.ramp, gate_start + self.gate_ramp)
        result = ngspice.session().load(self.text).transient(
            {}, step=STEP, stop=last + TAIL, max_step=MAX_STEP, vectors=["v(q)"], alters=alters)
        moments, output = result["time"], result["v(q)"]

        # check Q's start level just before the first measured ramp
        before = float(np.interp(min(start, gate_start), moments, output))
        assert abs(before - self.history.held * self.vdd) <= START_SHARE * self.vdd, (
            f"{self.history.name}: Q sits at {before:.3f} V before the measured edges, "
            f"not at {self.history.held * self.vdd:g} V")
        return Run(moments, output, start, middle, gate_middle)

    def delay(self, run):
        """Time from the constrained edge's 50% time to Q's 50% crossing toward its new level, or None."""
        direction = "fall" if self.history.held else "rise"
        try:
            return measure.crossing(run.moments, run.output, self.vdd / 2, direction, after=run.middle) - run.middle
        except measure.MeasurementError:
            return None

    def holds(self, run):
        """Whether Q keeps its old level after GATE's 50% time."""
        after = run.output[run.moments >= run.gate_middle]
        return float(np.max(np.abs(after - self.history.held * self.vdd))) <= HELD_SHARE * self.vdd

    def captures(self, run, reference):
        """Whether Q ends at its new level without more than the allowed push-out of the reference delay."""
        delay = self.delay(run)
        new_level = (1 - self.history.held) * self.vdd
        return (delay is not None and delay <= (1 + PUSH_OUT) * reference
                and abs(run.output[-1] - new_level) <= END_SHARE * self.vdd)

    def reference(self):
        """Delay of Q in the reference run.

        The constrained edge keeps its place at zero offset and GATE's fall
        moves the far distance after it. Moving the edge earlier instead
        would start the recovery's 2.67 ns RESET_B ramp before t = 0.
        """
        run = self.run(self.far, GATE_MIDDLE + self.far)
        delay = self.delay(run)
        new_level = (1 - self.history.held) * self.vdd
        assert delay is not None and abs(run.output[-1] - new_level) <= END_SHARE * self.vdd, (
            f"{self.history.name}: Q does not reach its new level in the reference run")
        print(f"  {self.corner_name} {self.case.name} from the {self.history.name}: "
              f"reference delay {delay * 1e12:.2f} ps")
        return delay

    def limit(self):
        """Smallest passing trial value of the case, by bisection to the resolution."""
        name = f"{self.corner_name} {self.case.name} from the {self.history.name}"

        # turn a hold's lag after GATE into the bench's lead
        if self.case.hold:
            return bisect(name, self.case.bracket, lambda lag: self.holds(self.run(-lag)))

        # time the reference, then judge each trial against it
        reference = self.reference()
        return bisect(name, self.case.bracket, lambda lead: self.captures(self.run(lead), reference))


def bisect(name, bracket, passes):
    """First passing trial value between a failing and a passing bracket end."""
    low, high = bracket
    for value, expected in ((low, False), (high, True)):
        verdict = passes(value)
        print(f"  {name} bracket end {value * 1e12:+8.2f} ps: {'pass' if verdict else 'fail'}")
        assert verdict == expected, f"{name}: {value * 1e12:+.1f} ps does not bracket the limit"

    # halve until the bracket is no wider than the resolution
    for _ in range(math.ceil(math.log2((high - low) / RESOLUTION))):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    print(f"  {name} limit between {low * 1e12:+.3f} and {high * 1e12:+.3f} ps")
    return high


def strictest_limit(corner_name, case, histories, slews):
    """Name of the start whose limit is the largest, and that limit, over the given starts."""
    limits = {}
    for history in histories:
        print(f"\n{corner_name} {case.name} from the {history.name}")
        limits[history.name] = ClockedStartBench(corner_name, case, history, slews).limit()
    for name, value in limits.items():
        print(f"{corner_name} {case.name} from the {name}: {value * 1e12:+.2f} ps")
    strictest = max(limits, key=limits.get)
    return strictest, limits[strictest]


@functools.cache
def library(corner_name):
    """Committed library of the latch at a corner, parsed once."""
    return parse(project.LIBRARIES / corner_name / f"{CELL}.lib")


def table_value(corner_name, case, slews):
    """Bilinear value of the committed library's table at the slews."""
    indexes, rows = read_table(library(corner_name), CELL, case.pin, "GATE", case.timing_type, case.table_name)
    return interpolate(indexes, rows, slews)


def compare(corner_name, case, slews, found, start_name, began):
    """Print and check the table against the direct value from the named start."""
    table = table_value(corner_name, case, slews)
    error = table - found
    bound = max(RELATIVE_BOUND * abs(found), ABSOLUTE_BOUND)
    print(f"{corner_name} {case.timing_type} {case.table_name} of {case.pin} at {case.pin} "
          f"{slews[0] * 1e12:g} ps and GATE {slews[1] * 1e12:g} ps from the {start_name}: "
          f"table {table * 1e12:+.2f} ps, direct {found * 1e12:+.2f} ps, error {error * 1e12:+.2f} ps, "
          f"bound {bound * 1e12:.2f} ps ({time.monotonic() - began:.1f} s)")
    assert abs(error) <= bound


@pytest.mark.parametrize("corner_name", [FRESH, AGED])
def test_recovery_after_clocked_start(corner_name):
    """Recovery of RESET_B against GATE falling, from the clocked start closed in reset and opened on D = 1."""
    began = time.monotonic()
    slews = (1.6e-9, 2.0e-9)
    print(f"\n{corner_name} recovery from the {CLOSED_IN_RESET.name}")
    found = ClockedStartBench(corner_name, RECOVERY, CLOSED_IN_RESET, slews).limit()
    compare(corner_name, RECOVERY, slews, found, CLOSED_IN_RESET.name, began)


@pytest.mark.parametrize("slews", [(1.6e-9, 2.0e-9), (0.35e-9, 0.7e-9)], ids=["1.6ns-2.0ns", "0.35ns-0.7ns"])
@pytest.mark.parametrize("corner_name", [FRESH, AGED])
def test_hold_after_clocked_start(corner_name, slews):
    """Hold of D falling against GATE falling, from the clocked start closed on 0 and opened on D = 1."""
    began = time.monotonic()
    print(f"\n{corner_name} hold from the {CLOSED_ON_ZERO.name}")
    found = ClockedStartBench(corner_name, HOLD, CLOSED_ON_ZERO, slews).limit()
    compare(corner_name, HOLD, slews, found, CLOSED_ON_ZERO.name, began)


@pytest.mark.parametrize("corner_name", [FRESH, AGED])
def test_setup_after_clocked_start(corner_name):
    """Setup of D rising against GATE falling, the larger of two starts.

    One is the clocked start that closes the latch on 1 and opens it on
    D = 0, the other the start with D moved 0.5 ns before the event.
    """
    began = time.monotonic()
    slews = (18.6e-12, 80e-12)
    strictest, found = strictest_limit(corner_name, SETUP, (CLOSED_ON_ONE, DATA_MOVED), slews)
    compare(corner_name, SETUP, slews, found, strictest, began)


# Grid point of the second-bench check of setup and hold of D rising, D slew and GATE slew
GRID_POINT = (516.36e-12, 18.6e-12)

# largest gap allowed between the table and this bench at a grid point
GRID_BOUND = 2e-12

# Same value start: reset with the latch open, release, close on 0 and
# reopen on D = 0. The characterizer writes its states through other steps
# at other times.
SAME_VALUE = History(
    "same value start (reset while open, closed on 0, opened on D = 0)",
    starts={"RESET_B": 0, "GATE": 1, "D": 0},
    edges={"RESET_B": ((0.3e-9, 1),), "GATE": ((1.2e-9, 0), (2.2e-9, 1)), "D": ()},
    held=0)

HOLD_RISING = Case("hold", "D", "hold_falling", "rise_constraint", (-700e-12, 300e-12))


@pytest.mark.parametrize("case", [SETUP, HOLD_RISING], ids=["setup", "hold"])
def test_grid_point_agrees_with_the_strictest_start(case):
    """Setup and hold of D rising at a grid point of typ_1p20V_25C, the larger of two starts, within 2 ps.

    The starts are the same value start and the clocked start that closes
    the latch on 1 and opens it on D = 0. Each table takes the strictest
    history of its ranking, so the bench takes the strictest start.
    """
    began = time.monotonic()
    indexes, rows = read_table(library(FRESH), CELL, case.pin, "GATE", case.timing_type, case.table_name)
    row = [number for number, value in enumerate(indexes[0]) if abs(value - GRID_POINT[0]) < 1e-15]
    column = [number for number, value in enumerate(indexes[1]) if abs(value - GRID_POINT[1]) < 1e-15]
    assert row and column, f"{GRID_POINT} is not a grid point of {case.timing_type} {case.table_name}"
    table = rows[row[0]][column[0]]
    strictest, found = strictest_limit(FRESH, case, (SAME_VALUE, CLOSED_ON_ONE), GRID_POINT)
    print(f"{case.timing_type} {case.table_name} at D {GRID_POINT[0] * 1e12:g} ps and GATE "
          f"{GRID_POINT[1] * 1e12:g} ps: table {table * 1e12:+.2f} ps, bench {found * 1e12:+.2f} ps from "
          f"the {strictest}, difference {(table - found) * 1e12:+.2f} ps ({time.monotonic() - began:.1f} s)")
    assert abs(table - found) <= GRID_BOUND
