# Setup, hold, recovery, removal and pulse width

from dataclasses import dataclass, replace

import numpy as np

from goagelib import cache, kit, ngspice
from goagelib.char import bench, history, kitdata, measure, progress
from goagelib.char.lookup import interpolate

MEASUREMENT = "constraint-v7"
HELD_MEASUREMENT = "constraint-held-v1"

# a capture passes while its clock-to-output delay stays within 10% of the reference
PUSH_OUT = 0.10

# a held output passes while it stays within 10% of the supply of its old rail
HELD = 0.10

# search: first step from a guess, and from zero without one, the most
# doublings of a step, and the bracket width at which it stops
GUESS_STEP = 4e-12
FIRST_STEP = 50e-12
EXPANSIONS = 10
RESOLUTION = 1e-12

# how long a run may go on after the last edge
WINDOW = 3e-9

# a capture stops once its output is this near its new rail, or once it is
# later than twice the reference delay and a margin, when it has failed anyway
SETTLED = 0.05
LATE = 2.0
MARGIN = 100e-12

# output load of every constraint bench, the smallest of the kit's grids
LOAD = 1e-15

# gap between the ramps of the two edges in the reference run, and the slew
# of the constrained edge there, which lies so far off that its slew doesn't
# matter, so that every point of one related slew shares one reference run
FAR_GAP = 2e-9
REFERENCE_SLEW = 18.6e-12

# least push-out that the margin takes, below which a capture counts as on time
LEAST_PUSH_OUT = 1e-3

# margin of a removal whose output holds
HELD_MARGIN = 1.0

# least output move that a latch's margin takes, as a share of the supply
LEAST_MOVE = 1e-6

# A latch trial runs on past its last ramp for the reference delay with
# its push-out, and then for three of the reference output's transitions,
# so that the held value has settled whatever the load.
SETTLE_TRANSITIONS = 3

# A latch search may place the constrained edge this far past the slower
# input's whole ramp on either side of the closing edge, and fails where its
# bracket can't close within that span.
BRACKET_SPAN = 1e-9

# bound of a table against a direct search at an unseen point, as for delay
BOUND_PERCENT = 5.0
BOUND_SECONDS = 2e-12

# share of an interval at which an unseen point lies
UNSEEN_SHARE = 0.35

# refinement of constraint grids: half the unseen-point bound, the most
# rounds, and the longest index of an axis
REFINE_PERCENT = 2.5
REFINE_SECONDS = 1e-12
REFINE_ROUNDS = 6
MAX_CONSTRAINT_INDEX = 16


def unseen_points(indexes):
    """Fixed off-grid points of a table, 35% into every interval of each axis.

    A one-axis table has a point in each interval. A two-axis table walks
    both diagonals of its cells, so that every interval of each axis and
    each of the four corner cells holds a point. The points avoid
    the midpoints and centres that refinement checks, which sit at 50%.
    """
    def inside(index, number):
        return index[number] + UNSEEN_SHARE * (index[number + 1] - index[number])

    counts = [len(index) - 1 for index in indexes]
    if min(counts) < 1:
        raise ConstraintError(f"an index of {min(counts) + 1} values has no interval")
    if len(indexes) == 1:
        return [(inside(indexes[0], number),) for number in range(counts[0])]

    # pair the intervals along the main diagonal and the other
    steps = max(counts)
    cells = []
    for step in range(steps):
        first = step * counts[0] // steps
        second = step * counts[1] // steps
        for cell in ((first, second), (first, counts[1] - 1 - second)):
            if cell not in cells:
                cells.append(cell)
    return [(inside(indexes[0], first), inside(indexes[1], second)) for first, second in cells]


def bound(direct, percent=BOUND_PERCENT, seconds=BOUND_SECONDS):
    """Largest error allowed against a direct search, its share or its floor."""
    return max(abs(direct) * percent / 100.0, seconds)


def worst_record(records):
    """Unseen-point record whose error lies nearest its bound, or past it furthest."""
    if not records:
        raise ConstraintError("no unseen-point record to judge")
    return max(records, key=lambda record: abs(record["error"]) / bound(record["direct"]))


def compare(written, direct, percent=BOUND_PERCENT, seconds=BOUND_SECONDS):
    """Error of a written value against a direct search, and whether it lies within bound."""
    error = written - direct
    return error, abs(error) <= bound(direct, percent, seconds)


class ConstraintError(RuntimeError):
    """A constraint search that could not find its boundary."""


@dataclass(frozen=True)
class Check:
    """One constraint table and the edges that its bench times.

    `placement` puts the constrained edge before or after the related one by
    the trial value, or makes the two edges of one pin a pulse of that width.
    `measure_from` picks the related pin's edge that the output delay starts
    at, and `expect` the output's direction. A removal passes when the output
    holds instead of moving. `plan` writes the start state through the pins,
    with ramps of `prologue_ramp` and steps placed by `spacing`, before the
    timed edges.

    A flip-flop's trial is judged by the output's move after the related
    edge (`judged_by` "move"). A latch's output follows its data while the
    enable is open, so its trial is judged by the value that it holds once
    the enable has closed (`judged_by` "held"). There `expect` is the move
    that a capture of the constrained edge makes, which a setup, a recovery
    and a pulse need and a hold and a removal must not show, and the delay
    runs from the constrained edge, or from the pulse's `measure_from` edge.
    """

    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str
    state: tuple
    placement: str
    output: str
    expect: str
    measure_from: int = 0
    plan: history.Plan = None
    prologue_ramp: float = 0.0
    spacing: tuple = (history.FIRST_STEP, history.STAGE)
    judged_by: str = "move"


def search_limit(margin, guess, step=GUESS_STEP, resolution=RESOLUTION, expansions=EXPANSIONS, slope=None,
                 held=None, bounds=None):
    """Least value whose margin is at most zero, by a bracketed secant from a guess.

    `margin` is at most zero where a value passes and above zero where it
    fails, and passing values lie above failing ones. The first trial is the
    guess. Until the limit is bracketed, each next trial lies half the
    resolution past the root of the line through the last two trials, or
    through the guess with the `slope` of a neighbouring search, at most
    eight steps away; where no such root lies ahead, it lies one step toward
    the other side, and the step doubles each time. Once bracketed, the
    bracket shrinks by the Illinois form of regula falsi, each trial set half
    the resolution past the line's root toward the end that moved last, so
    that the next trial usually closes the bracket. A passing margin equal
    to `held` says nothing of the distance to the limit, so while the passing
    end carries it the line runs through the last two failing trials.
    With `bounds` (low, high) no trial lies outside them, and a search that
    reaches a bound without bracketing the limit fails there. Returns
    (value, calls, slope), the slope taken between the final bracket's ends.
    """
    calls = 0

    def trial(value):
        nonlocal calls
        calls += 1
        found = float(margin(value))
        if found != found:
            raise ConstraintError(f"the margin at {value:.4g} s is not a number")
        return found

    # bracket the limit from the guess, within the bounds where given
    if bounds is not None:
        guess = min(max(guess, bounds[0]), bounds[1])
    points = [(guess, trial(guess))]
    for _ in range(expansions + 1):
        value, found = points[-1]
        direction = -1.0 if found <= 0 else 1.0
        jump = step
        root = None
        if len(points) > 1:
            (before, before_margin), (last, last_margin) = points[-2], points[-1]
            if last_margin != before_margin and (before_margin <= 0) == (last_margin <= 0):
                root = last - last_margin * (last - before) / (last_margin - before_margin)
        elif slope is not None and slope < 0:
            root = value - found / slope
        if root is not None and (root - value) * direction > 0:
            jump = min(abs(root - value) + resolution / 2, 8 * step)
        following = value + direction * jump
        if bounds is not None:
            following = min(max(following, bounds[0]), bounds[1])
            if following == value:
                side = "failing" if found <= 0 else "passing"
                raise ConstraintError(f"the bracket from {bounds[0]:.4g} s to {bounds[1]:.4g} s can't close: "
                                      f"no {side} value within it")
        points.append((following, trial(following)))
        if (points[-1][1] <= 0) != (points[-2][1] <= 0):
            break
        step *= 2
    else:
        side = "failing" if points[-1][1] <= 0 else "passing"
        raise ConstraintError(f"no {side} value within {expansions + 1} steps of {guess:.4g} s")

    # shrink the bracket by regula falsi, halving a margin kept twice
    (low, low_margin), (high, high_margin) = sorted(points[-2:])
    raw = {low: low_margin, high: high_margin}
    failing = [point for point in points if point[1] > 0][-2:]
    kept = "low" if points[-1][1] <= 0 else "high"
    while high - low > resolution * (1 + 1e-6):
        root = high - high_margin * (high - low) / (high_margin - low_margin)
        lean = -resolution / 2 if kept == "low" else resolution / 2
        if held is not None and high_margin == held and len(failing) == 2 and failing[0][1] != failing[1][1]:
            (first, first_margin), (second, second_margin) = failing
            root = second - second_margin * (second - first) / (second_margin - first_margin)
            lean = -resolution / 2
        value = min(max(root + lean, low + resolution / 4), high - resolution / 4)
        found = trial(value)
        raw[value] = found
        if found > 0:
            failing = [failing[-1], (value, found)] if failing else [(value, found)]
        if found <= 0:
            high, high_margin = value, found
            if kept == "low":
                low_margin /= 2
            kept = "low"
        else:
            low, low_margin = value, found
            if kept == "high":
                high_margin /= 2
            kept = "high"
    return high, calls, (raw[high] - raw[low]) / (high - low)


def edge_plan(check, related_slew, constrained_slew, value, start):
    """Timed edges of each pin for one trial value, the earliest starting at `start`.

    Each edge is (start, ramp, new level). Returns the edges by pin and the
    50% time of the related edge that the output delay is measured from.
    """
    state = dict(check.state)
    related_ramp = related_slew / 0.6
    constrained_ramp = constrained_slew / 0.6

    # centre each edge at its 50% time, the related edge at zero
    if check.placement == "pulse":
        level = int(state[check.pin])
        centres = {check.pin: [(0.0, constrained_ramp, 1 - level), (value, constrained_ramp, level)]}
    elif check.placement in ("before", "after"):
        offset = -value if check.placement == "before" else value
        centres = {check.related_pin: [(0.0, related_ramp, 1 - int(state[check.related_pin]))],
                   check.pin: [(offset, constrained_ramp, 1 - int(state[check.pin]))]}
    else:
        raise ConstraintError(f"unknown placement {check.placement!r}")

    # shift every edge so that the earliest starts at the start
    earliest = min(centre - ramp / 2 for edges in centres.values() for centre, ramp, _ in edges)
    shift = start - earliest
    edges = {pin: [(centre - ramp / 2 + shift, ramp, level) for centre, ramp, level in pin_edges]
             for pin, pin_edges in centres.items()}
    reference = centres[check.related_pin][check.measure_from][0] + shift
    return edges, reference


def waves(check, timed, vdd):
    """PWL text of every input: the prologue's steps, then the timed edges."""
    transitions, _ = history.schedule(check.plan, check.prologue_ramp, LOAD, check.spacing)
    first = dict(check.plan.vectors[0])
    edges = {pin: list(timed.get(pin, [])) for pin in first}
    for time, pin, level in transitions:
        edges[pin].append((time, check.prologue_ramp, level))
    try:
        return {pin: bench.pwl_points(first[pin], edges[pin], vdd) for pin in first}
    except bench.BenchError as error:
        raise ConstraintError(f"{check.cell} {check.timing_type} {check.table}: {error}") from None


def event_start(check):
    """Start of the first timed ramp, T after the prologue's last one."""
    return history.schedule(check.plan, check.prologue_ramp, LOAD, check.spacing)[1]


def render(description, check, netlist, corner):
    """Deck of a constraint bench: a switched prologue, then timed edges that each trial alters."""
    pins = description["pins"]
    outputs = [name for name, pin in pins.items() if pin["direction"] == "output"]
    vdd = corner["vdd"]
    sources = [{"pin": pin, "points": points} for pin, points in waves(check, {}, vdd).items()]
    template = bench._environment.get_template("constraint.sp.j2")
    return template.render(
        title=f"{check.cell} {check.timing_type} {check.table} of {check.pin} to {check.related_pin}, "
              f"history {check.plan.history}",
        **kit.deck_corner(corner, netlist),
        sources=sources,
        ports=kit.subcircuit_ports(check.cell),
        cell=check.cell,
        outputs=outputs,
        load=f"{LOAD:g}",
        tolerances=bench.TOLERANCES,
    )


class Trial:
    """Runs trials of one check at one pair of slews in this worker's session."""

    def __init__(self, text, check, corner, related_slew, constrained_slew, thresholds):
        self.text = text
        self.check = check
        self.corner = corner
        self.related_slew = related_slew
        self.constrained_slew = constrained_slew
        self.thresholds = thresholds
        self.runs = 0
        self.reference = None

    def simulate(self, value):
        """Output delay after the related edge for one trial value, or None if it never came."""
        vdd = self.corner["vdd"]
        edges, reference = edge_plan(self.check, self.related_slew, self.constrained_slew, value,
                                     event_start(self.check))
        alters = [f"@v{pin.lower()}[pwl] = [ {points} ]" for pin, points in waves(self.check, edges, vdd).items()]
        point = {"related_slew": self.related_slew, "constrained_slew": self.constrained_slew,
                 "value": round(value, 15), "step_cap": bench.STEP_CAP, "alters": "\n".join(alters)}
        digest = cache.key(self.text, point, self.corner, MEASUREMENT)
        stored = cache.load(digest, required=("delay", "points", "steps"))
        if stored is not None:
            progress.note(True, self.text.splitlines()[0])
            return None if stored["delay"] < 0 else stored["delay"]

        last = max(start + ramp for pin_edges in edges.values() for start, ramp, _ in pin_edges)
        stop = last + WINDOW
        stop_when = []
        if not self.check.timing_type.startswith("removal"):
            # End a capture once the output is near its new rail after the
            # related edge, or once it is late past all doubt. The output
            # may sit at that rail during the prologue, hence the time.
            target = f"v({self.check.output.lower()})"
            level = (f"{target} > {(1 - SETTLED) * vdd:.6g}" if self.check.expect == "rise"
                     else f"{target} < {SETTLED * vdd:.6g}")
            stop_when = [f"time > {reference:.9g} when {level}"]
            if self.reference is not None:
                stop = max(last, reference + LATE * self.reference) + MARGIN
        step = bench.STEP_CAP
        circuit = ngspice.session().load(self.text)
        try:
            result = bench.transient(circuit, stop, step, [f"v({self.check.output.lower()})"], stop_when, alters)
        except ngspice.SimulationError as error:
            raise ConstraintError(f"{self.text.splitlines()[0]} at {value:.4g} s: {error}") from error
        self.runs += 1

        # time the output's move to its expected level after the related edge
        trace = result[f"v({self.check.output.lower()})"]
        direction = self.check.expect
        try:
            crossing = measure.crossing(result["time"], trace, vdd / 2, direction, reference)
            delay = crossing - reference
        except measure.MeasurementError:
            delay = -1.0
        if delay >= 0 and abs(float(trace[-1]) - (vdd if direction == "rise" else 0.0)) > HELD * vdd:
            delay = -1.0
        points = float(result["time"][-1]) / step
        cache.store(digest, {"delay": delay, "points": points, "steps": len(result["time"])})
        progress.note(False, self.text.splitlines()[0], points, len(result["time"]))
        return None if delay < 0 else delay

    def margin(self, value):
        """Margin of one trial value: at most zero where it passes, above zero where it fails.

        A capture's margin is 1/0.10 less the inverse of its push-out past the
        reference delay, which is straight in the offset where the push-out
        grows as one over the offset's distance to the limit, and 10 where the
        output never moves or the pulse is narrower than its own ramp, which a
        straight-ramp waveform can't draw. A removal fails where the output
        moves, and its margin is then the inverse of that capture's push-out,
        which falls straight to zero at the limit; where the output holds it
        is -HELD_MARGIN.
        """
        if self.check.placement == "pulse" and value < self.constrained_slew / 0.6:
            return 1 / PUSH_OUT
        delay = self.simulate(value)
        if self.check.timing_type in ("removal_rising", "removal_falling"):
            if delay is None:
                return -HELD_MARGIN
            return 1 / max(delay / self.reference - 1, LEAST_PUSH_OUT)
        if delay is None:
            return 1 / PUSH_OUT
        return 1 / PUSH_OUT - 1 / max(delay / self.reference - 1, LEAST_PUSH_OUT)


@dataclass(frozen=True)
class Reference:
    """Output delay and transition of a latch trial with the constrained edge far from the closing one."""

    delay: float
    transition: float


class HeldTrial(Trial):
    """Runs trials of a latch's check, each judged by the value held once the enable has closed."""

    def times(self, edges):
        """50% times of the edge that the delay runs from and of the closing edge."""
        def centre(edge):
            return edge[0] + edge[1] / 2

        if self.check.placement == "pulse":
            pulse = sorted(edges[self.check.pin])
            return centre(pulse[self.check.measure_from]), centre(pulse[1])
        return centre(edges[self.check.pin][0]), centre(edges[self.check.related_pin][0])

    def simulate(self, value):
        """Delay, transition, largest move after closing, end level and return time of the output.

        The delay and transition are -1 where the output never made the
        expected move after the edge that the delay runs from, and the
        return time, from the closing edge to the output's crossing back
        toward its old level, is -1 where it never crossed back.
        """
        vdd = self.corner["vdd"]
        edges, _ = edge_plan(self.check, self.related_slew, self.constrained_slew, value, event_start(self.check))
        origin, closing = self.times(edges)
        alters = [f"@v{pin.lower()}[pwl] = [ {points} ]" for pin, points in waves(self.check, edges, vdd).items()]

        # end the run once the held value has settled past the reference's move
        last = max(start + ramp for pin_edges in edges.values() for start, ramp, _ in pin_edges)
        if self.reference is None:
            stop = last + WINDOW
        else:
            stop = (last + (1 + PUSH_OUT) * self.reference.delay
                    + SETTLE_TRANSITIONS * self.reference.transition)

        point = {"related_slew": self.related_slew, "constrained_slew": self.constrained_slew,
                 "value": round(value, 15), "stop": round(stop, 15), "step_cap": bench.STEP_CAP,
                 "alters": "\n".join(alters)}
        digest = cache.key(self.text, point, self.corner, HELD_MEASUREMENT)
        required = ("delay", "transition", "deviation", "end", "returned", "points", "steps")
        stored = cache.load(digest, required=required)
        if stored is not None:
            progress.note(True, self.text.splitlines()[0])
            return stored

        step = bench.STEP_CAP
        circuit = ngspice.session().load(self.text)
        output = f"v({self.check.output.lower()})"
        try:
            result = bench.transient(circuit, stop, step, [output], [], alters)
        except ngspice.SimulationError as error:
            raise ConstraintError(f"{self.text.splitlines()[0]} at {value:.4g} s: {error}") from error
        self.runs += 1

        # time the expected move after its edge, and read the move after closing
        moments, trace = result["time"], result[output]
        delay, transition = output_move(moments, trace, vdd, self.check.expect, origin, self.thresholds)
        old = 0.0 if self.check.expect == "rise" else vdd
        after = moments >= closing
        if not np.any(after):
            raise ConstraintError(f"{self.text.splitlines()[0]} at {value:.4g} s: the run ends before the "
                                  f"closing edge")
        deviation = float(np.max(np.abs(trace[after] - old)))
        returned, _ = output_move(moments, trace, vdd, "fall" if self.check.expect == "rise" else "rise", closing,
                                  self.thresholds)
        outcome = {"delay": delay, "transition": transition, "deviation": deviation, "end": float(trace[-1]),
                   "returned": returned, "points": float(moments[-1]) / step, "steps": len(moments)}
        cache.store(digest, outcome)
        progress.note(False, self.text.splitlines()[0], outcome["points"], outcome["steps"])
        return outcome

    def holds_new(self, outcome):
        """True where the output ends within 10% of the supply of the captured level."""
        vdd = self.corner["vdd"]
        new = vdd if self.check.expect == "rise" else 0.0
        return abs(outcome["end"] - new) <= HELD * vdd

    def margin(self, value):
        """Margin of one trial value: at most zero where it passes, above zero where it fails.

        The margin of a setup, hold, recovery or removal is a logarithm, so
        that it stays within a few units on both sides of the limit and the
        secant closes the bracket in few trials. A setup or recovery passes
        where the output ends at the captured level within 10% more delay
        than the reference. Its margin is log(1 + 1/0.10) less log(1 + 1/push-out)
        where the output takes the captured level, which is zero at a
        push-out of 10%, and where it doesn't, log(1 + 1/0.10) and the
        logarithm of the supply over the largest move after closing. A hold
        or removal passes where the output moves no more than 10% of the
        supply after the closing edge, and its margin is the logarithm of
        that move over 10% of the supply. Near the limit the latch resolves
        slowly and that move grows about exponentially in the trial value,
        so its logarithm is nearly straight. Where the output takes the
        captured level, the margin is log(1/0.10), the value of a move of
        the whole supply, and log(1 + 1/push-out). Both kinds join where
        the push-out grows without bound. A pulse passes where the output
        ends at its new level, with the flat margin -HELD_MARGIN. It fails
        with the reference delay over the time from the pulse's closing
        edge until the output crosses back to its old level, which falls
        to zero as the latch comes near its balance point. Where the output
        never crossed half the supply, the margin is log(1/0.10) and the
        logarithm of half the supply over the largest move after closing.
        A pulse no wider than its own ramp, whose two ramps a straight-ramp
        source can't draw apart, fails with 1/0.10.
        """
        vdd = self.corner["vdd"]
        if self.check.placement == "pulse" and value < self.constrained_slew / 0.6 + RESOLUTION / 4:
            return 1 / PUSH_OUT
        outcome = self.simulate(value)
        captured = outcome["delay"] >= 0 and self.holds_new(outcome)
        push_out = max(outcome["delay"] / self.reference.delay - 1, LEAST_PUSH_OUT)
        deviation = max(outcome["deviation"], LEAST_MOVE * vdd)
        if self.check.placement == "pulse":
            if self.holds_new(outcome):
                return -HELD_MARGIN
            if outcome["returned"] > 0:
                return self.reference.delay / outcome["returned"]
            return float(np.log(1 / HELD) + np.log(vdd / 2 / min(deviation, vdd / 2)))
        if stays(self.check):
            if captured:
                return float(np.log(1 / HELD) + np.log(1 + 1 / push_out))
            return float(np.log(deviation / (HELD * vdd)))
        if captured:
            return float(np.log(1 + 1 / PUSH_OUT) - np.log(1 + 1 / push_out))
        return float(np.log(1 + 1 / PUSH_OUT) + np.log(vdd / deviation))


def stays(check):
    """True for a hold or a removal, which passes where the output keeps its level."""
    return check.timing_type.startswith(("hold", "removal"))


def output_move(moments, trace, vdd, direction, after, thresholds):
    """Delay from `after` to the output's threshold crossing and its transition, or (-1, -1).

    Only a waveform that never crosses gives (-1, -1). One whose time and
    voltage vectors differ in length, or hold under two points, fails.
    """
    if np.shape(moments) != np.shape(trace) or np.size(moments) < 2:
        raise ConstraintError(f"an output waveform can't be timed: {np.size(trace)} voltages at {np.size(moments)} "
                              f"times")
    level = vdd * thresholds["output"][direction] / 100.0
    lower = vdd * thresholds["slew_lower"][direction] / 100.0
    upper = vdd * thresholds["slew_upper"][direction] / 100.0
    try:
        crossing = measure.crossing(moments, trace, level, direction, after)
        if direction == "rise":
            first = measure.crossing(moments, trace, lower, "rise", after)
            second = measure.crossing(moments, trace, upper, "rise", first)
        else:
            first = measure.crossing(moments, trace, upper, "fall", after)
            second = measure.crossing(moments, trace, lower, "fall", first)
    except measure.MeasurementError:
        return -1.0, -1.0
    return crossing - after, (second - first) / thresholds["slew_derate"]


def trial_class(check):
    """Trial class of a check by how its trials are judged."""
    if check.judged_by == "move":
        return Trial
    if check.judged_by == "held":
        return HeldTrial
    raise ConstraintError(f"{check.cell} {check.timing_type} {check.table}: unknown judgement {check.judged_by!r}")


def reference_slews(check, related_slew, constrained_slew):
    """Related and constrained slews of the reference run of a point.

    The far edge takes the reference slew, so that every point that shares
    the other slew shares the run through the cache. A flip-flop times its
    output from the related edge, so the constrained edge is the far one. A
    latch times it from the constrained edge, so the closing edge is the far
    one. A pulse keeps its own slew, since both of its edges are the pin's.
    """
    if check.placement == "pulse":
        return related_slew, constrained_slew
    if check.judged_by == "held":
        return REFERENCE_SLEW, constrained_slew
    return related_slew, REFERENCE_SLEW


def reference_delay(text, check, corner, related_slew, constrained_slew, thresholds):
    """Output delay with the constrained edge far from the related one; returns (reference, runs).

    A flip-flop's reference is its delay in seconds, and a latch's a
    Reference with the output's transition too. A removal's reference is
    the capture that a release far before the clock lets through, and a
    latch's hold is timed the same way, with the data far before the
    closing edge.
    """
    related, constrained = reference_slews(check, related_slew, constrained_slew)
    probe = trial_class(check)(text, check, corner, related, constrained, thresholds)
    if check.placement == "pulse":
        far = constrained / 0.6 + FAR_GAP
    else:
        far = (related + constrained) / 0.6 / 2 + FAR_GAP

    # time a removal's capture, and a latch's, with the constrained edge far before the related one
    if check.timing_type.startswith("removal") or (check.judged_by == "held" and check.placement == "after"):
        far = -far
    if check.judged_by == "held":
        outcome = probe.simulate(far)
        if outcome["delay"] < 0 or not probe.holds_new(outcome):
            raise ConstraintError(f"{text.splitlines()[0]}: the reference run gives no output edge that holds")
        return Reference(outcome["delay"], outcome["transition"]), probe.runs
    delay = probe.simulate(far)
    if delay is None:
        raise ConstraintError(f"{text.splitlines()[0]}: the reference run gives no output edge")
    return delay, probe.runs


def search_bounds(check, related_slew, constrained_slew):
    """Least and greatest trial value of a latch's search, or None for a flip-flop's.

    A latch's window can lie on either side of its closing edge, so the
    constrained edge may go from the slower input's whole ramp and the span
    before the closing edge to as far after it.
    """
    if check.judged_by != "held" or check.placement == "pulse":
        return None
    reach = max(related_slew, constrained_slew) / 0.6 + BRACKET_SPAN
    return -reach, reach


def search(task, slope=None):
    """Search one constraint at one pair of slews from a guess; returns (value, runs, slope).

    Without a guess the search starts at zero with a first step of 50 ps.
    The slope of a neighbouring search, where given, aims the second trial.
    """
    text, check, corner, related_slew, constrained_slew, thresholds, guess = task
    trial = trial_class(check)(text, check, corner, related_slew, constrained_slew, thresholds)
    trial.reference, runs = reference_delay(text, check, corner, related_slew, constrained_slew, thresholds)
    if check.placement == "pulse" and guess is not None:
        guess = max(guess, constrained_slew / 0.6)
    bounds = search_bounds(check, related_slew, constrained_slew)

    # Take a latch's pulse as its own ramp where a pulse just wider already
    # passes, since no narrower one can be drawn. The two ramps must not touch.
    if check.judged_by == "held" and check.placement == "pulse":
        ramp = constrained_slew / 0.6 + RESOLUTION / 2
        if (guess is None or guess <= ramp + RESOLUTION) and trial.margin(ramp) <= 0:
            return ramp, runs + trial.runs, 0.0
    try:
        held = -HELD_MARGIN if check.judged_by == "move" and check.timing_type.startswith("removal") else None
        if guess is None:
            value, _, slope = search_limit(trial.margin, 0.0, FIRST_STEP, held=held, bounds=bounds)
        else:
            value, _, slope = search_limit(trial.margin, guess, slope=slope, held=held, bounds=bounds)
    except ConstraintError as error:
        raise ConstraintError(f"{text.splitlines()[0]} at related slew {related_slew:.4g} s, constrained "
                              f"slew {constrained_slew:.4g} s: {error}") from error
    return value, runs + trial.runs, slope


def table_points(indexes):
    """Rows of (related slew, constrained slew) points of a table.

    A two-axis table has a row for each constrained slew of index_1 and a
    column for each related slew of index_2; a pulse table has one row.
    """
    if len(indexes) == 2:
        return [[(related, constrained) for related in indexes[1]] for constrained in indexes[0]]
    return [[(slew, slew) for slew in indexes[0]]]


def table_guess(values, row, column, columns, lines=None):
    """Guess of a point from the points searched before it in the same table.

    Below the first row the guess takes the row above and moves it by the
    change that the left neighbour saw between the two rows. Along the first
    row, and down the first column, it extends the line through the last two
    points by the spacing of `columns`, the related slews of a row, or of
    `lines`, the constrained slews of the rows.
    """
    if row > 0 and column > 0:
        return values[row - 1][column] + values[row][column - 1] - values[row - 1][column - 1]
    if row > 1 and lines is not None:
        slope = (values[row - 1][0] - values[row - 2][0]) / (lines[row - 1] - lines[row - 2])
        return values[row - 1][0] + slope * (lines[row] - lines[row - 1])
    if row > 0:
        return values[row - 1][column]
    if column > 1:
        slope = ((values[row][column - 1] - values[row][column - 2])
                 / (columns[column - 1] - columns[column - 2]))
        return values[row][column - 1] + slope * (columns[column] - columns[column - 1])
    if column > 0:
        return values[row][column - 1]
    return None


def _point_job(task):
    """Search one table point from its guess and a neighbour's slope; returns ((value, slope), runs)."""
    search_task, slope = task
    value, runs, slope = search(search_task, slope)
    return (value, slope), runs


def _reference_job(task):
    """Make one reference run; returns (delay, runs) as a runner's map wants it."""
    return reference_delay(*task)


def _search_job(task):
    """Search one point; returns (value, runs) as a runner's map wants it."""
    value, runs, _ = search(task)
    return value, runs


def entry_indexes(entry, cell, corner, header):
    """Template and index vectors of a constraint in seconds, the description's where it gives them."""
    grid = kitdata.table_grid(cell, corner["name"], entry["pin"], entry["related_pin"], entry["timing_type"])
    indexes = [kitdata.described_index(entry, f"index_{number + 1}", index, cell)
               for number, index in enumerate(grid["indexes"])]
    return grid["template"], [[value * header.time_scale for value in index] for index in indexes]


def measure_tables(description, cell, netlist, corner, header, runner, indexes_by_entry):
    """Search every table of every constraint on the given indexes.

    Each table's reference runs come first, then its points one
    anti-diagonal at a time. Returns a result per constraint with its tables
    in seconds, and the runs and points that the searches took.
    """
    thresholds = header.measurement_thresholds()
    tables, results = [], []
    for number, entry in enumerate(description.get("constraint", [])):
        template, indexes = indexes_by_entry[number]
        result = {"constraint": entry, "template": template, "indexes": [list(index) for index in indexes],
                  "tables": {}}
        results.append(result)
        for table in entry["tables"]:
            check = table_check(description, cell, entry, table, header.smallest_slew)
            text = render(description, check, netlist, corner)
            result.setdefault("histories", {})[table["name"]] = check.plan.history
            tables.append((result, table["name"], (text, check, corner, thresholds, table_points(indexes))))

    # run each table's reference runs once, which the rows would otherwise race to make
    references = []
    for _, _, (text, check, corner_record, table_thresholds, rows) in tables:
        slews = sorted({reference_slews(check, related, constrained) for row in rows for related, constrained in row})
        references += [(text, check, corner_record, related, constrained, table_thresholds)
                       for related, constrained in slews]
    runs = sum(used for _, used in runner.map_with_runs(_reference_job, references))

    # Search the tables one anti-diagonal at a time, so that every point's guess can take the
    # point above it, the one to its left and the one between, while the points of a
    # diagonal run side by side.
    points = sum(len(row) for _, _, task in tables for row in task[-1])
    grids = [[[None] * len(row) for row in task[-1]] for _, _, task in tables]
    slopes = [[[None] * len(row) for row in task[-1]] for _, _, task in tables]
    diagonals = max(len(task[-1]) + len(task[-1][0]) - 1 for _, _, task in tables) if tables else 0
    for diagonal in range(diagonals):
        jobs, owners = [], []
        for number, (_, _, (text, check, corner_record, table_thresholds, rows)) in enumerate(tables):
            for row in range(len(rows)):
                column = diagonal - row
                if not 0 <= column < len(rows[row]):
                    continue
                related_slew, constrained_slew = rows[row][column]
                columns = [related for related, _ in rows[row]]
                lines = [points[0][1] for points in rows]
                guess = table_guess(grids[number], row, column, columns, lines)
                slope = slopes[number][row][column - 1] if column > 0 else (
                    slopes[number][row - 1][column] if row > 0 else None)
                jobs.append(((text, check, corner_record, related_slew, constrained_slew, table_thresholds, guess),
                             slope))
                owners.append((number, row, column))
        for (number, row, column), ((value, slope), used) in zip(owners, runner.map_with_runs(_point_job, jobs)):
            grids[number][row][column] = value
            slopes[number][row][column] = slope
            runs += used
    for (result, name, _), grid in zip(tables, grids):
        result["tables"][name] = grid
    for result in results:
        result["tables"] = {name: np.array(rows) for name, rows in result["tables"].items()}
    return results, runs, points


def characterize_constraints(description, cell, netlist, corner, header, runner, unseen=True):
    """Every constraint table of a cell on its index, in seconds, searched again at unseen points unless told not to."""
    thresholds = header.measurement_thresholds()
    indexes_by_entry = [entry_indexes(entry, cell, corner, header) for entry in description.get("constraint", [])]
    results, runs, points = measure_tables(description, cell, netlist, corner, header, runner, indexes_by_entry)
    if not unseen:
        for result in results:
            result["search"] = {"runs": runs, "points": points}
        return results

    # search each table again at fixed unseen points, and leave out those that miss
    probes, owners = [], []
    for result in results:
        entry = result["constraint"]
        for table in entry["tables"]:
            check = table_check(description, cell, entry, table, header.smallest_slew)
            text = render(description, check, netlist, corner)
            for point in unseen_points(result["indexes"]):
                written = interpolate(result["indexes"], result["tables"][table["name"]], point)
                constrained, related = (point[0], point[1]) if len(point) == 2 else (point[0], point[0])
                probes.append((text, check, corner, related, constrained, thresholds, written))
                owners.append((result, table["name"], point, written))
    for (result, name, point, written), (direct, used) in zip(owners, runner.map_with_runs(_search_job, probes)):
        runs += used
        points += 1
        error, passed = compare(written, direct)
        record = {"point": point, "table": written, "direct": direct, "error": error}
        result.setdefault("unseen", {}).setdefault(name, []).append(record)
        if not passed:
            result.setdefault("missed", {})[name] = max(
                abs(error), result.get("missed", {}).get(name, 0.0))
    for result in results:
        result["search"] = {"runs": runs, "points": points}
    return results


def table_label(entry, table):
    """Name of a constraint table as `[history.tables]` and the history records give it."""
    return f"{entry['pin']} {entry['timing_type']} {table['name']}"


def table_check(description, cell, entry, table, smallest_slew):
    """Check of one table, with the first history of its ranking that its state admits.

    The table takes its own ranking from `[history.tables]` where the
    description gives one, and its kind's otherwise.
    """
    labels = {table_label(each, named) for each in description.get("constraint", []) for named in each["tables"]}
    strange = sorted(set(description.get("history", {}).get("tables", {})) - labels)
    if strange:
        raise ConstraintError(f"{cell}: [history.tables] names {', '.join(strange)}, which is no constraint table")
    check = Check(cell=cell, pin=entry["pin"], related_pin=entry["related_pin"],
                  timing_type=entry["timing_type"], table=table["name"],
                  state=tuple(sorted(table["state"].items())), placement=table["placement"],
                  output=table["output"], expect=table["expect"], measure_from=table.get("measure_from", 0),
                  judged_by="held" if "latch" in description else "move")
    try:
        plan = history.choose(description, history.kind_of(check.timing_type), table["state"],
                              table_label(entry, table))
    except history.HistoryError as error:
        raise ConstraintError(f"{cell} {check.timing_type} {check.table}: {error}") from None
    return replace(check, plan=plan, prologue_ramp=smallest_slew / 0.6)


def union_index(first, second):
    """Sorted union of two index vectors, with values within a femtosecond taken as one."""
    merged = []
    for value in sorted(list(first) + list(second)):
        if not merged or value - merged[-1] > 1e-15:
            merged.append(value)
    return merged


def _kink(result, table_name):
    """Slew at which a pulse width turns from the cell's own limit to its ramp.

    A pulse can't be narrower than its ramp, slew / 0.6, so past the slew of
    0.6 times the width at the smallest slew the limit is the ramp's.
    """
    return 0.6 * float(result["tables"][table_name][0][0])


def refine_indexes(description, cell, netlist, corner, header, runner, rounds=REFINE_ROUNDS,
                   report=print):
    """Index vectors of every constraint refined where interpolation misses, in seconds.

    Starts from the kit's grids. Each round searches every table on the
    current grid and at the midpoint of each new interval, along every grid
    line of the other axis, and at the centre of each new cell, and inserts
    the midpoints that miss by more than half the unseen-point bound. A
    centre that misses splits the axis whose midpoints on the cell's own
    grid lines missed more. A pulse table first gains the slew at which its
    limit turns to the ramp's. Each axis stops at MAX_CONSTRAINT_INDEX
    values. Returns the indexes of each constraint in the description's
    order.
    """
    thresholds = header.measurement_thresholds()
    entries = description.get("constraint", [])
    grids = []
    for entry in entries:
        grid = kitdata.table_grid(cell, corner["name"], entry["pin"], entry["related_pin"], entry["timing_type"])
        grids.append((grid["template"], [[value * header.time_scale for value in index]
                                         for index in grid["indexes"]]))
    checked = [[set() for _ in indexes] for _, indexes in grids]
    checked_cells = [set() for _ in grids]
    line_misses = {}
    for round_number in range(rounds):
        results, runs, points = measure_tables(description, cell, netlist, corner, header, runner, grids)
        report(f"  round {round_number + 1}: {points} points in {runs} runs on the current grids")

        # add the turn of each pulse table once, and measure it in the next round
        turned = set()
        for number, result in enumerate(results):
            indexes = grids[number][1]
            if round_number == 0 and len(indexes) == 1:
                for table in result["constraint"]["tables"]:
                    slew = _kink(result, table["name"])
                    index = indexes[0]
                    if index[0] * 1.1 < slew < index[1] / 1.1 and len(index) < MAX_CONSTRAINT_INDEX:
                        index.append(slew)
                        index.sort()
                        turned.add(number)
                        report(f"  {cell} {result['constraint']['pin']} {result['constraint']['timing_type']}: "
                               f"the pulse limit turns to the ramp at {slew * 1e12:.1f} ps")

        # search the midpoint of every interval not checked yet, and the centre of every new cell
        probes, owners = [], []
        for number, result in enumerate(results):
            if number in turned:
                continue
            entry, indexes = result["constraint"], grids[number][1]
            points = []
            for axis, index in enumerate(indexes):
                for low, high in zip(index[:-1], index[1:]):
                    if (low, high) in checked[number][axis]:
                        continue
                    checked[number][axis].add((low, high))
                    middle = (low + high) / 2
                    lines = indexes[1 - axis] if len(indexes) == 2 else [None]
                    for line in lines:
                        point = (middle,) if line is None else ((middle, line) if axis == 0 else (line, middle))
                        points.append((("line", axis, (low, high)), point))

            # A table can bend most where neither axis is on the grid, so
            # probe the centre of each cell that a new interval bounds.
            if len(indexes) == 2:
                for first in zip(indexes[0][:-1], indexes[0][1:]):
                    for second in zip(indexes[1][:-1], indexes[1][1:]):
                        if (first, second) in checked_cells[number]:
                            continue
                        checked_cells[number].add((first, second))
                        points.append((("centre", first, second), (sum(first) / 2, sum(second) / 2)))
            benches = []
            for table in entry["tables"]:
                check = table_check(description, cell, entry, table, header.smallest_slew)
                benches.append((table, check, render(description, check, netlist, corner)))
            for owner, point in points:
                for table, check, text in benches:
                    written = interpolate(result["indexes"], result["tables"][table["name"]], point)
                    constrained, related = (point[0], point[1]) if len(point) == 2 else (point[0], point[0])
                    probes.append((text, check, corner, related, constrained, thresholds, written))
                    owners.append((number, owner))
        grown = bool(turned)
        misses, centres = {}, {}
        searched = runner.map_with_runs(_search_job, probes)
        for (number, owner), probe, (direct, used) in zip(owners, probes, searched):
            excess = abs(probe[-1] - direct) / bound(direct, REFINE_PERCENT, REFINE_SECONDS)
            found = misses if owner[0] == "line" else centres
            key = (number, owner[1], owner[2])
            found[key] = max(found.get(key, 0.0), excess)
        line_misses.update(misses)

        # Give a cell's centre that misses to the axis whose midpoints on the
        # cell's own grid lines missed more, since a curve along one axis
        # shows at the centre as well.
        for (number, first, second), excess in centres.items():
            if excess <= 1.0:
                continue
            along = [line_misses.get((number, 0, first), 0.0), line_misses.get((number, 1, second), 0.0)]
            axis = 0 if along[0] >= along[1] else 1
            key = (number, axis, (first, second)[axis])
            misses[key] = max(misses.get(key, 0.0), excess)

        # insert the midpoints that miss, worst first, while the index has room
        for (number, axis, interval), excess in sorted(misses.items(), key=lambda item: -item[1]):
            index = grids[number][1][axis]
            entry = entries[number]
            if excess > 1.0 and len(index) >= MAX_CONSTRAINT_INDEX:
                report(f"  {cell} {entry['pin']} {entry['timing_type']}: index_{axis + 1} is full, so the interval "
                       f"{interval[0] * 1e12:.1f} to {interval[1] * 1e12:.1f} ps stays unsplit, missed by "
                       f"{excess * 100:.0f}% of half the bound")
            if excess <= 1.0 or len(index) >= MAX_CONSTRAINT_INDEX:
                continue
            index.append((interval[0] + interval[1]) / 2)
            index.sort()
            grown = True
            report(f"  {cell} {entry['pin']} {entry['timing_type']}: index_{axis + 1} gains "
                   f"{(interval[0] + interval[1]) / 2 * 1e12:.1f} ps, midpoint or cell centre missed by "
                   f"{excess * 100:.0f}% of half the bound")
        if not grown:
            break
    return grids
