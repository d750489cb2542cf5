# Aging subcommands

import multiprocessing
import os
import tomllib
from concurrent.futures import ProcessPoolExecutor

from goagelib import corners, kit
from goagelib.aging import netlist, stress

DEFAULT_PROFILE = "profiles/default.toml"


def register(subparsers):
    """Add the stress and netlists subcommands."""
    parser = subparsers.add_parser(
        "stress", help="stress probability and threshold shift of every transistor of a cell")
    parser.add_argument("cell", help="kit cell name, for example sg13g2_dfrbp_2")
    parser.add_argument("--profile", default=DEFAULT_PROFILE, help="mission profile (TOML)")
    parser.set_defaults(func=run_stress)

    parser = subparsers.add_parser(
        "netlists", help="write the fresh and aged netlist of every cell at every corner")
    parser.add_argument("--cells", nargs="+", help="cells to write (default: every cell of the specification)")
    parser.add_argument("--corners", nargs="+", help="corners to write (default: all six)")
    parser.add_argument("--profile", default=DEFAULT_PROFILE, help="mission profile (TOML)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(),
                        help="worker processes for the stress analyses")
    parser.set_defaults(func=run_netlists)


def kit_name(path=corners.LIMITS):
    """Kit that the locked specification names."""
    with open(path, "rb") as handle:
        return tomllib.load(handle)["kit"]


def run_stress(arguments):
    """Print each device of a cell with its stress probability and shift."""
    tsp = stress.analyse_cell(arguments.cell, arguments.profile)
    shifts = stress.shifts(tsp)
    print(f"{'device':<8} {'TSP':>8} {'shift (mV)':>11}")
    for name, value in tsp.items():
        print(f"{name:<8} {value:>8.4f} {shifts[name] * 1000:>11.2f}")
    print(f"written {stress.OUTPUT_ROOT / (arguments.cell + '.json')}")
    return 0


def _stress_worker(cell, profile):
    """Stress analysis in a worker process, which starts its own session."""
    return cell, stress.analyse_cell(cell, profile)


def run_netlists(arguments):
    """Write CORNER/CELL.sp for the chosen cells and corners."""
    name = kit_name()
    kit.check_kit(name)
    all_corners = corners.load()
    chosen = arguments.corners or list(all_corners)
    unknown = [corner for corner in chosen if corner not in all_corners]
    if unknown:
        raise corners.CornerError(f"corners {unknown} are not in {corners.LIMITS}")
    selected = {corner: all_corners[corner] for corner in chosen}
    cells = arguments.cells or corners.cells()

    # Stop on a cell the kit lacks before any simulation
    for cell in cells:
        kit.subcircuit(cell)

    # Analyse stress only where an aged corner needs it
    shifts = {}
    if any(corner["aged"] for corner in selected.values()):
        jobs = max(1, min(arguments.jobs or 1, len(cells)))
        print(f"stress analysis of {len(cells)} cells on {jobs} workers", flush=True)
        if jobs == 1:
            results = (_stress_worker(cell, arguments.profile) for cell in cells)
            shifts = _collect(results)
        else:
            # Spawn workers so that none inherits a loaded simulator
            context = multiprocessing.get_context("spawn")
            with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
                shifts = _collect(pool.map(_stress_worker, cells, [arguments.profile] * len(cells)))

    paths = netlist.write_netlists(cells, selected, shifts, name)
    for path in paths:
        print(f"written {path}")
    print(f"{len(paths)} netlists for {len(cells)} cells at {len(selected)} corners")
    return 0


def _collect(results):
    shifts = {}
    for cell, tsp in results:
        shifts[cell] = stress.shifts(tsp)
        print(f"{cell}: {len(tsp)} devices analysed", flush=True)
    return shifts
