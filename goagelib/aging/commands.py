# Aging subcommands

import argparse
import os

from goagelib import corners, help_text, kit, ngspice, workers
from goagelib.aging import netlist, stress


def register(subparsers):
    """Add the stress and netlists subcommands."""
    lists = help_text.lists()
    parser = subparsers.add_parser(
        "stress", help="stress probability and threshold shift of every transistor of a cell",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=help_text.paragraph(
            "Simulate every input vector and stored state of a cell at typ_1p20V_25C, "
            "weight each by the mission profile, and print each transistor's stress "
            "probability and end-of-life threshold shift. The result is written to "
            "build/stress/PROFILE/CELL.json."),
        epilog=lists)
    parser.add_argument("cell", help="cell name, one of the cells listed below")
    parser.add_argument("--profile", default=str(stress.DEFAULT_PROFILE),
                        help="mission profile, a TOML path or a name in profiles/ (default: %(default)s)")
    parser.set_defaults(func=run_stress)

    parser = subparsers.add_parser(
        "netlists", help="write the fresh and aged netlist of every cell at every corner",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=help_text.paragraph(
            "Write build/netlist/CORNER/CELL.sp for each cell and corner. A fresh corner "
            "gets the kit's subcircuit unchanged. An aged corner gets a series gate source "
            "on every transistor, set to its shift under the mission profile, and the "
            "banner names the profile and a digest of the shift table."),
        epilog=lists)
    parser.add_argument("--cells", nargs="+", help="cells to write (default: every cell listed below)")
    parser.add_argument("--corners", nargs="+", help="corners to write (default: every corner listed below)")
    parser.add_argument("--profile", default=str(stress.DEFAULT_PROFILE),
                        help="mission profile, a TOML path or a name in profiles/ (default: %(default)s)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(),
                        help="worker processes for the stress analyses (default: the core count, %(default)s)")
    parser.set_defaults(func=run_netlists)


def run_stress(arguments):
    """Print each device of a cell with its stress probability and shift."""
    kit.subcircuit(arguments.cell)
    profile = stress.checked_profile(arguments.profile)
    tsp = stress.analyse_cell(arguments.cell, arguments.profile)
    shifts = stress.shifts(tsp)
    print(f"{'device':<8} {'TSP':>8} {'shift (mV)':>11}")
    for name, value in tsp.items():
        print(f"{name:<8} {value:>8.4f} {shifts[name] * 1000:>11.2f}")
    print(f"written {stress.result_path(arguments.cell, profile.name)}")
    return 0


def _stress_worker(cell, profile):
    """Stress analysis in a worker process, which starts its own session."""
    return cell, stress.analyse_cell(cell, profile)


def run_netlists(arguments):
    """Write CORNER/CELL.sp for the chosen cells and corners."""
    all_corners = corners.load()
    chosen = arguments.corners or list(all_corners)
    unknown = [corner for corner in chosen if corner not in all_corners]
    if unknown:
        raise corners.CornerError(f"corners {unknown} are not in {corners.LIMITS}: "
                                  f"{', '.join(all_corners)}")
    selected = {corner: all_corners[corner] for corner in chosen}
    cells = arguments.cells or corners.cells()

    # stop on a cell the kit lacks and on a bad profile before any simulation
    for cell in cells:
        kit.subcircuit(cell)
    profile = stress.checked_profile(arguments.profile)

    # analyse stress only where an aged corner needs it
    shifts = {}
    if any(corner["aged"] for corner in selected.values()):
        jobs = max(1, min(arguments.jobs or 1, len(cells)))
        print(f"stress analysis of {len(cells)} cells under profile {profile.name} on {jobs} workers",
              flush=True)
        if jobs == 1:
            shifts = _collect(_stress_worker(cell, arguments.profile) for cell in cells)
        else:
            with workers.Pool(jobs, run_root=ngspice.RUN_ROOT) as pool:
                shifts = _collect(pool.map(_stress_worker, cells, [arguments.profile] * len(cells)))

    paths = netlist.write_netlists(cells, selected, shifts, kit.KIT, profile=profile.name)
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
