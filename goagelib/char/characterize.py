# Cell characterization with grid refinement

import concurrent.futures
import multiprocessing
import os
import threading
import time
import tomllib
from dataclasses import dataclass, field

import numpy as np

from goagelib import cache, corners, ngspice, project
from goagelib.char import bench, constraint, history, kitdata, lookup, power, progress, static
from goagelib.workers import Pool, Stopped

# refinement bound: half the sign-off's 5% or 2 ps
REFINE_PERCENT = 2.5
REFINE_SECONDS = 1e-12

# refinement bound of power: half the unseen-point bound of 5% or 1 fJ
REFINE_JOULES = 0.5e-15

# sign-off bound, past which an arc is left out
ARC_PERCENT = 5.0
ARC_SECONDS = 2e-12

# checks of midpoints, of which all but the last may insert points
CHECK_ROUNDS = 3

# longest index that refinement may grow, which keeps a cell's file small
MAX_INDEX = 12

CELLS = project.CELLS


class CharacterizationError(RuntimeError):
    """A cell that could not be characterized."""


def description(cell):
    """Cell description from cells/CELL.toml."""
    path = CELLS / f"{cell}.toml"
    if not path.exists():
        raise CharacterizationError(f"cell {cell} has no description {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


@dataclass
class Job:
    """Points of one deck, run in order by one worker."""

    deck: bench.Deck
    points: list
    thresholds: dict


@dataclass
class ArcResult:
    """Tables of one arc on its refined grid, in seconds and farads."""

    arc: dict
    template: str
    slews: list
    loads: list
    tables: dict = field(default_factory=dict)
    worst_error: dict = field(default_factory=dict)
    inserted: dict = field(default_factory=dict)
    power: list = field(default_factory=list)


def _run_job(job):
    """Run a job's points in order in this worker's session."""
    results = {}
    simulated = 0
    for slew, load in sorted(job.points, key=lambda point: (point[1], point[0])):
        before = ngspice.session().runs
        results[(slew, load)] = bench.run_point(job.deck, slew, load, job.thresholds)
        simulated += ngspice.session().runs - before
    return results, simulated


def _worker_start(run_root, queue=None):
    os.environ["OMP_NUM_THREADS"] = "1"
    progress.attach(queue)
    ngspice.session(run_root)


class Runner:
    """A pool of worker processes for one netlist and corner.

    The workers note every run, simulated or taken from the cache, and
    `counter` counts the notes. With `report`, a line goes to `report` every
    hundred runs with the counts and the job in hand.
    """

    def __init__(self, workers, run_root=ngspice.RUN_ROOT, report=None):
        self.workers = max(1, workers)
        self.simulated = 0
        self.lock = threading.Lock()
        self.aborted = False

        # count the workers' notes, printing only with a report
        queue = multiprocessing.get_context("spawn").Queue()
        self.counter = progress.Counter(report if report is not None else lambda line: None)
        self.listener = progress.Listener(queue, self.counter)
        self.pool = Pool(self.workers, _worker_start, (run_root, queue), run_root=run_root)

    def run(self, jobs):
        """Run jobs and return their results in order."""
        futures = [self.pool.submit(_run_job, job) for job in jobs]
        results = []
        for future in futures:
            values, simulated = future.result()
            with self.lock:
                self.simulated += simulated
            results.append(values)
        return results

    def map(self, function, items):
        """Run a function that returns (values, simulated) on each item."""
        return [values for values, _ in self.map_with_runs(function, items)]

    def map_with_runs(self, function, items):
        """Run a function that returns (values, simulated) on each item, keeping both."""
        futures = [self.pool.submit(function, item) for item in items]
        results = []
        for future in futures:
            values, simulated = future.result()
            with self.lock:
                self.simulated += simulated
            results.append((values, simulated))
        return results

    def close(self):
        """Let the workers finish their jobs and end, then count their last notes."""
        self.pool.shutdown()
        if not self.aborted:
            self.listener.stop()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        """Close after the block, or end the workers at once when it raised."""
        if kind is None:
            self.close()
        else:
            self.abort()
        return False

    def abort(self):
        """End the workers at once, so that every job in hand or queued fails.

        The listener is left waiting on its queue. A worker ended while it
        held the queue's write lock keeps it for good, so a closing note
        could block the parent at exit.
        """
        self.aborted = True
        self.pool.abort()


def _split(points, parts):
    """Split points into balanced jobs by load, keeping each load together."""
    loads = sorted({point[1] for point in points})
    chunks = [loads[index::parts] for index in range(parts)]
    return [[point for point in points if point[1] in chunk] for chunk in chunks if chunk]


def _bilinear(slews, loads, table, slew, load):
    """Bilinear interpolation on a table, as a timing tool does."""
    return lookup.interpolate([slews, loads], table, (slew, load))


def _excess(interpolated, measured, percent, seconds):
    """How far an error lies past its bound, as a share of the bound."""
    bound = max(abs(measured) * percent / 100.0, seconds)
    return abs(interpolated - measured) / bound


def arc_edges(description, arc):
    """Edges of every edge and side state of an arc, with their edge's number.

    Each takes the first history of its kind's ranking that its state admits.
    """
    kind = history.kind_of(arc["timing_type"])
    edges = []
    for edge_index, edge in enumerate(arc["edge"]):
        for state_index, state in enumerate(edge["states"]):
            try:
                chosen = history.choose(description, kind, state).history
            except history.HistoryError as error:
                raise CharacterizationError(f"{description['cell']} {arc['pin']} from {arc['related_pin']}: "
                                            f"{error}") from None
            edges.append((edge_index, bench.Edge(
                cell=description["cell"], pin=arc["pin"], related_pin=arc["related_pin"], bench=arc["bench"],
                output=edge["output"], input=edge["input"], state=tuple(sorted(state.items())),
                index=state_index, history=chosen)))
    return edges


def arc_grid(cell, arc, corner, header, kit_grid=False):
    """Template, slews and loads of an arc in seconds and farads.

    The grid is the index of the arc's own kit tables, or the one that the
    description gives, unless `kit_grid` asks for the kit's.
    """
    grid = kitdata.arc_grid(cell, corner["name"], arc["pin"], arc["related_pin"], arc["timing_type"])
    slews, loads = grid["slews"], grid["loads"]
    if not kit_grid:
        slews = kitdata.described_index(arc, "index_1", slews, cell)
        loads = kitdata.described_index(arc, "index_2", loads, cell)
    return {"template": grid["template"], "slews": [value * header.time_scale for value in slews],
            "loads": [value * header.capacitance_scale for value in loads]}


def table_names(edge):
    """Delay and transition tables of an output edge."""
    return (f"cell_{edge['output']}", f"{edge['output']}_transition")


class ArcCharacterizer:
    """Measures one arc on its kit grid and refines the grid.

    Where the description gives the arc's index values, found once by
    `goagelib refine`, the arc is measured on them alone and not refined.
    """

    def __init__(self, cell, arc, netlist, corner, header, runner, workers, kit_grid=False):
        self.cell = cell
        self.arc = arc
        self.corner = corner
        self.runner = runner
        self.workers = workers
        self.thresholds = header.measurement_thresholds()
        self.description = description(cell)

        # take the arc's grid from its own kit tables, or the description's refined one
        grid = arc_grid(cell, arc, corner, header, kit_grid)
        self.fixed = kit_grid or "index_1" in arc or "index_2" in arc
        self.slews, self.loads = grid["slews"], grid["loads"]
        self.template = grid["template"]

        # give each side state to its power group
        try:
            self.power_groups = power.arc_power_groups(self.description, arc)
        except power.PowerError as error:
            raise CharacterizationError(str(error)) from None

        # render one deck for every edge and side state, each under its kind's first admitted history
        self.decks = []
        for edge_index, key in arc_edges(self.description, arc):
            self.decks.append((edge_index, bench.render(self.description, key, netlist, corner,
                                                        header.smallest_slew)))
        self.measured = {}

    def measure(self, points):
        """Simulate points that have no result yet, on every deck."""
        missing = sorted({point for point in points if point not in self.measured})
        if not missing:
            return
        jobs, owners = [], []
        for deck_number, (edge_index, deck) in enumerate(self.decks):
            share = max(1, min(len(missing), self.workers // max(1, len(self.decks)) or 1))
            for part in _split(missing, share):
                jobs.append(Job(deck=deck, points=list(part), thresholds=self.thresholds))
                owners.append(deck_number)
        for deck_number, results in zip(owners, self.runner.run(jobs)):
            for point, values in results.items():
                self.measured.setdefault(point, {})[deck_number] = values

    def value(self, point, edge_index):
        """Delay and transition of an edge at a point, each the largest over side states."""
        candidates = [self.measured[point][number] for number, (index, _) in enumerate(self.decks)
                      if index == edge_index]
        return (max(values["delay"] for values in candidates),
                max(values["transition"] for values in candidates))

    def energy(self, point, edge_index, states, leakages=None):
        """Internal energy of an edge at a point, the mean over the given side states.

        Without leakages the end state's leakage is left in, which moves no
        value by more than a few hundredths of a femtojoule and serves
        refinement.
        """
        shares = []
        for number, (index, deck) in enumerate(self.decks):
            if index != edge_index or deck.edge.index not in states:
                continue
            values = self.measured[point][number]
            leakage = 0.0
            if leakages is not None:
                leakage = power.state_leakage(
                    leakages, power.end_values(self.description, deck.edge, values["levels"]))
            shares.append(power.internal_energy(values, leakage))
        return float(np.mean(shares))

    def power_tables(self, leakages):
        """Output power tables of every power group on the refined grid, in joules.

        Returns the when and tables of each group. A group takes a table
        for each edge that has a state of its own.
        """
        result = []
        for when, edges in self.power_groups:
            tables = {}
            for edge_index, states in edges.items():
                table = np.zeros((len(self.slews), len(self.loads)))
                for i, slew in enumerate(self.slews):
                    for j, load in enumerate(self.loads):
                        table[i, j] = self.energy((slew, load), edge_index, states, leakages)
                tables[f"{self.arc['edge'][edge_index]['output']}_power"] = table
            result.append({"when": when, "tables": tables})
        return result

    def tables(self, slews, loads):
        """Tables of every edge on a grid."""
        result = {}
        for edge_index, edge in enumerate(self.arc["edge"]):
            delay_name, transition_name = table_names(edge)
            delays = np.zeros((len(slews), len(loads)))
            transitions = np.zeros_like(delays)
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    delays[i, j], transitions[i, j] = self.value((slew, load), edge_index)
            result[delay_name], result[transition_name] = delays, transitions
        return result

    def check(self, axis, intervals):
        """Worst excess of each interval's midpoint over the refinement bound."""
        if axis == "slew":
            points = {interval: [((interval[0] + interval[1]) / 2, load) for load in self.loads]
                      for interval in intervals}
        else:
            points = {interval: [(slew, (interval[0] + interval[1]) / 2) for slew in self.slews]
                      for interval in intervals}
        self.measure([point for group in points.values() for point in group])
        tables = self.tables(self.slews, self.loads)
        energies = [(edge_index, states, np.array([[self.energy((slew, load), edge_index, states)
                                                    for load in self.loads] for slew in self.slews]))
                    for _, edges in self.power_groups for edge_index, states in edges.items()]
        worst = {}
        for interval, group in points.items():
            excess = 0.0
            for point in group:
                for edge_index, edge in enumerate(self.arc["edge"]):
                    measured = self.value(point, edge_index)
                    for name, value in zip(table_names(edge), measured):
                        interpolated = _bilinear(self.slews, self.loads, tables[name], *point)
                        excess = max(excess, _excess(interpolated, value, REFINE_PERCENT, REFINE_SECONDS))
                for edge_index, states, table in energies:
                    interpolated = _bilinear(self.slews, self.loads, table, *point)
                    excess = max(excess, _excess(interpolated, self.energy(point, edge_index, states),
                                                 REFINE_PERCENT, REFINE_JOULES))
            worst[interval] = excess
        return worst

    def run(self):
        """Measure the kit grid, then refine it where interpolation misses.

        An arc with index values from the description is measured on them
        alone, and its worst errors are left as None, since no midpoint is
        checked here.
        """
        self.measure([(slew, load) for slew in self.slews for load in self.loads])
        if self.fixed:
            return ArcResult(arc=self.arc, template=self.template, slews=list(self.slews),
                             loads=list(self.loads), tables=self.tables(self.slews, self.loads),
                             inserted={"slew": [], "load": []}, worst_error={"slew": None, "load": None})
        checked = {"slew": {}, "load": {}}
        inserted = {"slew": [], "load": []}
        for round_number in range(CHECK_ROUNDS):
            last = round_number == CHECK_ROUNDS - 1
            grown = False
            for axis in ("slew", "load"):
                index = self.slews if axis == "slew" else self.loads
                intervals = [interval for interval in zip(index[:-1], index[1:])
                             if interval not in checked[axis]]
                if not intervals:
                    continue
                checked[axis].update(self.check(axis, intervals))
                misses = [interval for interval in intervals if checked[axis][interval] > 1.0]
                if last or not misses:
                    continue

                # insert midpoints while the index stays within its length
                room = MAX_INDEX - len(index)
                for low, high in sorted(misses, key=lambda item: -checked[axis][item])[:max(room, 0)]:
                    index.append((low + high) / 2)
                    inserted[axis].append((low + high) / 2)
                    del checked[axis][(low, high)]
                    grown = True
                index.sort()
            if grown:
                self.measure([(slew, load) for slew in self.slews for load in self.loads])
            elif not last:
                break

        # keep the worst remaining error of each axis, as a share of the sign-off bound
        result = ArcResult(arc=self.arc, template=self.template, slews=list(self.slews), loads=list(self.loads),
                           tables=self.tables(self.slews, self.loads), inserted=inserted)
        for axis in ("slew", "load"):
            index = self.slews if axis == "slew" else self.loads
            remaining = [checked[axis].get(interval, 0.0) for interval in zip(index[:-1], index[1:])]
            result.worst_error[axis] = max(remaining) * REFINE_PERCENT / ARC_PERCENT
        return result


def characterize(cell, corner_name, netlist, workers=None, run_root=ngspice.RUN_ROOT, report=None,
                 kit_grid=False, constraints=True, unseen=True):
    """Characterize one cell at one corner and return its measured data.

    `report` takes a progress line every hundred runs. With `kit_grid`
    every arc is measured on the kit's own grid alone, without
    `constraints` no constraint table is searched, and without `unseen`
    none is searched again at its unseen points. Any exception ends the
    workers at once. A KeyboardInterrupt, or Stopped from SIGTERM,
    becomes Stopped with one line that counts the runs kept in the cache.
    """
    corner = corners.get(corner_name)
    header = kitdata.header(cell, corner_name)
    workers = workers or os.cpu_count() or 1
    cell_description = description(cell)
    start = time.time()
    runner = Runner(workers, run_root, report)

    # run every arc and the static benches side by side on one pool
    threads = None
    try:
        characterizers = [ArcCharacterizer(cell, arc, netlist, corner, header, runner, workers, kit_grid)
                          for arc in cell_description["arc"]]
        hidden = power.HiddenCharacterizer(cell_description, cell, netlist, corner, header, runner,
                                           min(characterizers[0].loads))
        threads = concurrent.futures.ThreadPoolExecutor(len(characterizers) + 4)
        arc_futures = [threads.submit(item.run) for item in characterizers]
        hidden_future = threads.submit(hidden.run)
        capacitance_future = threads.submit(static.pin_capacitances, cell_description, cell,
                                            netlist, corner, header, runner)
        leakage_future = threads.submit(static.leakage_states, cell_description, cell,
                                        netlist, corner, header, runner)
        constraint_future = None
        if constraints:
            constraint_future = threads.submit(constraint.characterize_constraints, cell_description,
                                               cell, netlist, corner, header, runner, unseen)
        arcs = [future.result() for future in arc_futures]
        capacitances = capacitance_future.result()
        leakages = leakage_future.result()
        constraint_results = constraint_future.result() if constraint_future else []
        hidden_future.result()
        threads.shutdown()
        runner.close()
    except BaseException as error:
        # End the workers before waiting for the threads, which then fail
        # fast on the broken pool. Waiting first would wait for every
        # queued run.
        runner.abort()
        if threads is not None:
            threads.shutdown(cancel_futures=True)
        if not isinstance(error, KeyboardInterrupt):
            raise

        # Count the entries written since the start, at most the runs this
        # run began, as another run may share the cache.
        root = cache.CACHE_ROOT.resolve()
        written = 0
        for entry in root.glob("*/*.json"):
            try:
                written += entry.stat().st_mtime >= start
            except FileNotFoundError:
                continue
        kept = min(written, runner.counter.simulated)

        # say what stopped the run and what it kept
        name = error.signal_name if isinstance(error, Stopped) else "SIGINT"
        taken = f", where {runner.counter.cached} more were found" if runner.counter.cached else ""
        raise Stopped(f"stopped by {name}: {kept} runs simulated in this run are kept in the cache at "
                      f"{root}{taken}, and the same command goes on from them", name) from None

    # take each end state's leakage out of the power tables
    for characterizer, result in zip(characterizers, arcs):
        result.power = characterizer.power_tables(leakages)
    hidden_results = hidden.results(leakages)
    return {
        "cell": cell,
        "corner": corner,
        "header": header,
        "description": cell_description,
        "arcs": arcs,
        "capacitances": capacitances,
        "leakages": leakages,
        "constraints": constraint_results,
        "hidden": hidden_results,
        "area": kitdata.cell_area(cell),
        "netlist": str(netlist),
        "runs": runner.simulated,
        "points": runner.counter.points,
        "steps": runner.counter.steps,
    }
