# Setup, hold, recovery, removal and pulse width

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from goagelib import cache, kit, ngspice
from goagelib.char import bench, kitdata, measure

MEASUREMENT = "constraint-v2"

# a capture passes while its clock-to-output delay stays within 10% of the reference
PUSH_OUT = 0.10

# a held output passes while it stays within 10% of the supply of its old rail
HELD = 0.10

# bisection: first bracket, its most doublings, and the width at which it stops
BRACKET = 50e-12
FIRST_BRACKET = (-400e-12, 600e-12)
EXPANSIONS = 6
RESOLUTION = 1e-12

# time before the first edge, and how long a run may go on after the last one
LEAD = 50e-12
WINDOW = 3e-9

# a capture stops once its output is this near its new rail, or once it is
# later than twice the reference delay and a margin, when it has failed anyway
SETTLED = 0.05
LATE = 2.0
MARGIN = 100e-12

# output load of every constraint bench, the smallest of the kit's grids
LOAD = 1e-15

# distance of the edges in the reference run
FAR = 2e-9

# bound of a table against a direct search at an unseen point, as for delay
BOUND_PERCENT = 5.0
BOUND_SECONDS = 2e-12


def unseen_points(indexes):
    """Fixed off-grid points of a table: each axis's first and last interval.

    A two-axis table gets the middle of the first interval of one axis with
    the middle of the last interval of the other, in both pairings, so that
    both axes and the last interval are off the grid.
    """
    middles = [[(index[0] + index[1]) / 2, (index[-2] + index[-1]) / 2] for index in indexes]
    if len(indexes) == 1:
        return [(value,) for value in middles[0]]
    return [(middles[0][0], middles[1][1]), (middles[0][1], middles[1][0])]


def interpolate(indexes, table, point):
    """Linear or bilinear interpolation on a table, as a timing tool reads it."""
    if len(indexes) == 1:
        return float(np.interp(point[0], indexes[0], np.asarray(table)[0]))
    grid = RegularGridInterpolator((indexes[0], indexes[1]), np.asarray(table, dtype=float))
    return float(grid([point])[0])


def compare(written, direct, percent=BOUND_PERCENT, seconds=BOUND_SECONDS):
    """Error of a written value against a direct search, and whether it lies within bound."""
    error = written - direct
    bound = max(abs(direct) * percent / 100.0, seconds)
    return error, abs(error) <= bound


class ConstraintError(RuntimeError):
    """A constraint search that could not find its boundary."""


@dataclass(frozen=True)
class Check:
    """One constraint table and the edges that its bench times.

    `placement` puts the constrained edge before or after the related one by
    the trial value, or makes the two edges of one pin a pulse of that width.
    `measure_from` picks the related pin's edge that the output delay starts
    at, and `expect` the output's direction. A removal passes when the output
    holds instead of moving.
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


def bisect(passes, low, high, resolution=RESOLUTION, expansions=EXPANSIONS):
    """Least value at which `passes` holds, between a failing and a passing bound.

    The bracket widens by doubling, at most `expansions` times on each side,
    until `low` fails and `high` passes. Returns (value, calls).
    """
    calls = 0
    for _ in range(expansions + 1):
        calls += 1
        if passes(high):
            break
        low, high = high, high + 2 * (high - low)
    else:
        raise ConstraintError(f"no passing value up to {high:.4g}")
    for _ in range(expansions + 1):
        calls += 1
        if not passes(low):
            break
        low, high = low - 2 * (high - low), low
    else:
        raise ConstraintError(f"no failing value down to {low:.4g}")
    while high - low > resolution:
        middle = (low + high) / 2
        calls += 1
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, calls


def pwl_points(start_level, edges, vdd):
    """PWL text of a pin from its start level and its timed edges.

    Each edge is (start time, ramp, new level).
    """
    level = start_level
    points = [f"0 {vdd * level:.6g}"]
    for start, ramp, new in edges:
        points.append(f"{start:.9g} {vdd * level:.6g}")
        points.append(f"{start + ramp:.9g} {vdd * new:.6g}")
        level = new
    return " ".join(points)


def edge_plan(check, related_slew, constrained_slew, value):
    """Edges of each pin for one trial value, all starting after LEAD.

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

    # shift every edge so that the earliest starts after LEAD
    earliest = min(centre - ramp / 2 for edges in centres.values() for centre, ramp, _ in edges)
    shift = LEAD - earliest
    edges = {pin: [(centre - ramp / 2 + shift, ramp, level) for centre, ramp, level in pin_edges]
             for pin, pin_edges in centres.items()}
    reference = centres[check.related_pin][check.measure_from][0] + shift
    return edges, reference


def render(description, check, netlist, corner):
    """Deck of a constraint bench: held inputs, preset state, timed edges."""
    pins = description["pins"]
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    outputs = [name for name, pin in pins.items() if pin["direction"] == "output"]
    vdd = corner["vdd"]
    state = dict(check.state)
    initial = [f"v({node if node in outputs else 'xdut.' + node})={vdd * level:g}"
               for node, level in bench.storage_levels(description, {pin: int(state[pin]) for pin in inputs},
                                                       int(state["IQ"])).items()]
    sources = [{"pin": pin, "points": f"0 {vdd * int(state[pin]):g}"} for pin in inputs]
    template = bench._environment.get_template("constraint.sp.j2")
    return template.render(
        title=f"{check.cell} {check.timing_type} {check.table} of {check.pin} to {check.related_pin}",
        **kit.deck_corner(corner, netlist),
        sources=sources,
        ports=kit.subcircuit_ports(check.cell),
        cell=check.cell,
        outputs=outputs,
        load=f"{LOAD:g}",
        initial=initial,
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
        point = {"related_slew": self.related_slew, "constrained_slew": self.constrained_slew,
                 "value": round(value, 15)}
        digest = cache.key(self.text, point, self.corner, MEASUREMENT)
        stored = cache.load(digest)
        if stored is not None:
            return None if stored["delay"] < 0 else stored["delay"]

        edges, reference = edge_plan(self.check, self.related_slew, self.constrained_slew, value)
        state = dict(self.check.state)
        alters = [f"@v{pin.lower()}[pwl] = [ {pwl_points(int(state[pin]), pin_edges, vdd)} ]"
                  for pin, pin_edges in edges.items()]
        last = max(start + ramp for pin_edges in edges.values() for start, ramp, _ in pin_edges)
        stop = last + WINDOW
        stop_when = []
        if not self.check.timing_type.startswith("removal"):
            # end a capture once the output is near its new rail, or once it is
            # late past all doubt
            target = f"v({self.check.output.lower()})"
            stop_when = [f"{target} > {(1 - SETTLED) * vdd:.6g}" if self.check.expect == "rise"
                         else f"{target} < {SETTLED * vdd:.6g}"]
            if self.reference is not None:
                stop = max(last, reference + LATE * self.reference) + MARGIN
        step = bench.MAX_STEP_CAP
        circuit = ngspice.session().load(self.text)
        try:
            result = circuit.transient({}, step=min(step, 1e-12), stop=stop, max_step=step,
                                       vectors=[f"v({self.check.output.lower()})"], alters=alters,
                                       stop_when=stop_when)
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
        cache.store(digest, {"delay": delay})
        return None if delay < 0 else delay

    def passes(self, value):
        """True when the output still moves in time at this trial value.

        A pulse narrower than its own ramp can't be drawn as a straight-ramp
        waveform, so such a trial counts as failing.
        """
        if self.check.placement == "pulse" and value < self.constrained_slew / 0.6:
            return False
        delay = self.simulate(value)
        if self.check.timing_type in ("removal_rising", "removal_falling"):
            return delay is None
        return delay is not None and delay <= (1 + PUSH_OUT) * self.reference


def search(task):
    """Bisect one constraint at one pair of slews; returns (value, runs)."""
    text, check, corner, related_slew, constrained_slew, thresholds, guess = task
    trial = Trial(text, check, corner, related_slew, constrained_slew, thresholds)

    # take the reference delay with the edges far apart
    if not check.timing_type.startswith("removal"):
        reference = trial.simulate(FAR)
        if reference is None:
            raise ConstraintError(f"{text.splitlines()[0]}: the reference run gives no output edge")
        trial.reference = reference

    # bisect from the neighbour's result, or from a wide first bracket
    low, high = (guess - BRACKET / 2, guess + BRACKET / 2) if guess is not None else FIRST_BRACKET
    value, _ = bisect(trial.passes, low, high)
    return value, trial.runs


def _row_job(task):
    """Search one row of a table, each point starting from its neighbour's result.

    Returns the row's values and the runs that it simulated.
    """
    text, check, corner, thresholds, points = task
    values, runs, guess = [], 0, None
    for related_slew, constrained_slew in points:
        value, used = search((text, check, corner, related_slew, constrained_slew, thresholds, guess))
        values.append(value)
        runs += used
        guess = value
    return values, runs


def characterize_constraints(description, cell, netlist, corner, header, runner):
    """Every constraint table of a cell on its kit grid, in seconds."""
    thresholds = header.measurement_thresholds()
    tasks, owners = [], []
    results = []
    for entry in description.get("constraint", []):
        grid = kitdata.table_grid(cell, corner["name"], entry["pin"], entry["related_pin"],
                                  entry["timing_type"])
        indexes = [[value * header.time_scale for value in index] for index in grid["indexes"]]
        result = {"constraint": entry, "template": grid["template"], "indexes": indexes, "tables": {}}
        results.append(result)
        for table in entry["tables"]:
            check = _check(cell, entry, table)
            text = render(description, check, netlist, corner)

            # run a row per constrained slew, or the one row of a pulse table
            if len(indexes) == 2:
                rows = [[(related, constrained) for related in indexes[1]] for constrained in indexes[0]]
            else:
                rows = [[(slew, slew) for slew in indexes[0]]]
            for row_number, row in enumerate(rows):
                tasks.append((text, check, corner, thresholds, row))
                owners.append((result, table["name"], row_number, len(rows)))

    # gather each table from its rows
    for (result, name, row_number, row_count), values in zip(owners, runner.map(_row_job, tasks)):
        table = result["tables"].setdefault(name, [None] * row_count)
        table[row_number] = values
    for result in results:
        result["tables"] = {name: np.array(rows) for name, rows in result["tables"].items()}

    # search each table again at fixed unseen points, and leave out those that miss
    probes, owners = [], []
    for result in results:
        entry = result["constraint"]
        for table in entry["tables"]:
            check = _check(cell, entry, table)
            text = render(description, check, netlist, corner)
            for point in unseen_points(result["indexes"]):
                written = interpolate(result["indexes"], result["tables"][table["name"]], point)
                constrained, related = (point[0], point[1]) if len(point) == 2 else (point[0], point[0])
                probes.append((text, check, corner, related, constrained, thresholds, written))
                owners.append((result, table["name"], point, written))
    for (result, name, point, written), direct in zip(owners, runner.map(search, probes)):
        error, passed = compare(written, direct)
        record = {"point": point, "table": written, "direct": direct, "error": error}
        result.setdefault("unseen", {}).setdefault(name, []).append(record)
        if not passed:
            result.setdefault("missed", {})[name] = max(
                abs(error), result.get("missed", {}).get(name, 0.0))
    return results


def _check(cell, entry, table):
    return Check(cell=cell, pin=entry["pin"], related_pin=entry["related_pin"],
                 timing_type=entry["timing_type"], table=table["name"],
                 state=tuple(sorted(table["state"].items())), placement=table["placement"],
                 output=table["output"], expect=table["expect"], measure_from=table.get("measure_from", 0))
