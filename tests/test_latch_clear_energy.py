# Latch clear energy against a second bench

import functools
import time
from dataclasses import dataclass

import numpy as np
import pytest
from conftest import LATCH_DECK, built_netlist, pwl

from goagelib import corners, kit, logic, ngspice, project
from goagelib.char.lookup import interpolate
from goagelib.liberty import parse
from goagelib.verify.power_points import library_scales, power_templates, power_tables

CELL = "sg13g2_dlhrq_1"
FRESH = "typ_1p20V_25C"
AGED = "typ_1p20V_25C_eol"

# Unseen points (RESET_B slew, load on Q), each inside an interval of the
# committed grid in both axes, the last one in the last interval of both.
POINTS = ((0.05e-9, 5e-15), (0.95e-9, 140e-15), (1.9e-9, 250e-15))

# share of the supply that a slew spans, so a ramp lasts slew / 0.6
SLEW_SHARE = 0.6

# ramp of every prologue edge
PROLOGUE_RAMP = 20e-12

# start of the RESET_B ramp, 2.5 ns after the last prologue edge
EVENT = 3e-9

# Run 5 ns past the end of the RESET_B ramp and take the end state's
# leakage from the mean supply power of the last 1 ns, once Q has settled.
TAIL = 5e-9
LEAKAGE_SPAN = 1e-9

# first step and largest step of each run
STEP = 1e-12
MAX_STEP = 5e-12
TOLERANCES = "trtol=1 reltol=1e-5"

# largest distance of Q from its rail before the event and before the leakage span
SETTLED = 0.01

# bound of the specification, 5% of the direct value or 1 fJ, whichever is larger
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 1e-15


@dataclass(frozen=True)
class History:
    """Start of a run, as each pin's level at t = 0 and its prologue edges (start, level).

    Every start holds Q at 1 with RESET_B high, and `levels` gives the pins'
    levels when RESET_B starts to fall.
    """

    name: str
    starts: dict
    edges: dict

    @property
    def levels(self):
        """Level of every input and of Q just before the event."""
        found = {}
        for pin, start in self.starts.items():
            found[pin] = self.edges[pin][-1][1] if self.edges[pin] else start
        return dict(found, Q=1)


# open on D = 1 from t = 0, the latch passing D to Q when the reset comes
OPEN = History("open on D = 1 from t = 0",
               starts={"GATE": 1, "D": 1, "RESET_B": 1},
               edges={"GATE": (), "D": (), "RESET_B": ()})

# open on D = 1, closed at 0.5 ns, D left high
CLOSED_D_HIGH = History("open on D = 1, closed at 0.5 ns",
                        starts={"GATE": 1, "D": 1, "RESET_B": 1},
                        edges={"GATE": ((0.5e-9, 0),), "D": (), "RESET_B": ()})

# open on D = 1, closed at 0.5 ns, D falling at 1 ns
CLOSED_D_LOW = History("open on D = 1, closed at 0.5 ns, D falling at 1 ns",
                       starts={"GATE": 1, "D": 1, "RESET_B": 1},
                       edges={"GATE": ((0.5e-9, 0),), "D": ((1e-9, 0),), "RESET_B": ()})


class ClearBench:
    """RESET_B falling on a latch that holds Q at 1, after one start history."""

    def __init__(self, corner_name, history, slew, load):
        self.history = history
        corner = corners.get(corner_name)
        self.vdd = corner["vdd"]
        self.ramp = slew / SLEW_SHARE
        self.stop = EVENT + self.ramp + TAIL

        # write the deck with the event's RESET_B ramp
        sources = []
        for pin, start in history.starts.items():
            edges = [(moment, PROLOGUE_RAMP, level) for moment, level in history.edges[pin]]
            if pin == "RESET_B":
                edges.append((EVENT, self.ramp, 0))
            sources.append(f"V{pin} {pin} 0 pwl({pwl(start, edges, self.vdd)})")
        self.text = LATCH_DECK.format(
            title=f"{CELL} RESET_B falling at slew {slew * 1e9:g} ns and load {load * 1e15:g} fF "
                  f"after {history.name}",
            **kit.deck_corner(corner, built_netlist(CELL, corner_name)), sources="\n".join(sources),
            ports=" ".join(kit.subcircuit_ports(CELL)), cell=CELL, load=load, tolerances=TOLERANCES)

    def energy(self):
        """Internal energy of the event, the supply energy less the end state's leakage over the window."""
        result = ngspice.session().load(self.text).transient(
            {}, step=STEP, stop=self.stop, max_step=MAX_STEP, vectors=["v(q)", "i(vvdd)"])
        moments, output, current = result["time"], result["v(q)"], result["i(vvdd)"]

        # check Q at 1 before the event and at 0 before the leakage span
        quiet = self.stop - LEAKAGE_SPAN
        before = float(np.interp(EVENT, moments, output))
        settled = float(np.max(np.abs(output[moments >= quiet])))
        assert abs(before - self.vdd) <= SETTLED * self.vdd, (
            f"{self.history.name}: Q sits at {before:.3f} V before RESET_B falls, not at {self.vdd:g} V")
        assert settled <= SETTLED * self.vdd, (
            f"{self.history.name}: Q reaches {settled:.3f} V in the last {LEAKAGE_SPAN * 1e9:g} ns, not 0 V")

        # take the supply energy from the start of the ramp, and the end state's leakage
        window = self.supply_energy(moments, current, EVENT, self.stop)
        leakage = self.supply_energy(moments, current, quiet, self.stop) / LEAKAGE_SPAN
        return window - leakage * (self.stop - EVENT)

    def supply_energy(self, moments, current, start, end):
        """Energy that VDD delivers between two times, by the trapezoid rule."""
        inside = (moments > start) & (moments < end)
        times = np.concatenate(([start], moments[inside], [end]))
        values = np.concatenate(([np.interp(start, moments, current)], current[inside],
                                 [np.interp(end, moments, current)]))
        return -self.vdd * float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)))


@functools.cache
def library(corner_name):
    """Committed library of the latch at a corner, parsed once."""
    return parse(project.LIBRARIES / corner_name / f"{CELL}.lib")


def picked_table(corner_name, levels):
    """When and table of the Q fall_power group on RESET_B that a Liberty reader picks at the levels.

    A group whose when holds is picked, and a group without a when only
    where none holds. Exactly one group must be picked.
    """
    found = library(corner_name)
    cell = next(group for group in found.groups("cell") if str(group.name) == CELL)
    records = [record for record in power_tables(cell, power_templates(found), library_scales(found))
               if record["pin"] == "Q" and record["related_pin"] == "RESET_B"
               and record["table"] == "fall_power"]
    assert all("error" not in record for record in records), [record["error"] for record in records
                                                               if "error" in record]
    holding = [record for record in records if record["when"] and logic.evaluate(record["when"], levels)]
    picked = holding or [record for record in records if not record["when"]]
    assert len(picked) == 1, f"{len(picked)} Q fall_power groups on RESET_B hold at {levels}, not one"
    return picked[0]


@pytest.mark.parametrize("history", [OPEN, CLOSED_D_HIGH, CLOSED_D_LOW], ids=["open", "closed-d1", "closed-d0"])
@pytest.mark.parametrize("corner_name", [FRESH, AGED])
def test_clear_energy_against_the_picked_table(corner_name, history):
    """Energy of RESET_B clearing Q at unseen points, against the table that a reader picks for the start."""
    began = time.monotonic()
    levels = history.levels
    record = picked_table(corner_name, levels)
    shown = " ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))
    print(f"\n{corner_name} clear of Q after {history.name} ({shown}), "
          f"table {'when ' + record['when'] if record['when'] else 'without a when'}")

    # compare every point, then fail on any that misses
    misses = []
    for slew, load in POINTS:
        direct = ClearBench(corner_name, history, slew, load).energy()
        table = interpolate(record["indexes"], record["rows"], (slew, load))
        error = table - direct
        bound = max(RELATIVE_BOUND * abs(direct), ABSOLUTE_BOUND)
        print(f"  slew {slew * 1e9:g} ns, load {load * 1e15:g} fF: table {table * 1e15:.3f} fJ, "
              f"direct {direct * 1e15:.3f} fJ, error {error * 1e15:+.3f} fJ, bound {bound * 1e15:.3f} fJ "
              f"({time.monotonic() - began:.1f} s)", flush=True)
        if abs(error) > bound:
            misses.append(f"slew {slew * 1e9:g} ns, load {load * 1e15:g} fF")
    assert not misses, f"{corner_name} after {history.name}: the table misses at {'; '.join(misses)}"
