# Characterization subcommands

import argparse
import json
import os
import shlex
import sys
import time
from pathlib import Path

from goagelib import corners, help_text, kit, project
from goagelib.aging import netlist as aged_netlist
from goagelib.aging import stress
from goagelib.char import characterize, constraint, history, kitdata, spread
from goagelib.liberty import cell_library

# cells and corners that the CI sample rebuilds, and the most runs it may take
SAMPLE_CELLS = ["sg13g2_dfrbp_2"]
SAMPLE_CORNERS = ["typ_1p20V_25C_eol"]
SAMPLE_RUN_BUDGET = 2800
SAMPLE_OUT = project.BUILD / "sample"

JOBS_HELP = "worker processes, one ngspice run each (default: the core count, %(default)s)"
PROFILE_HELP = ("mission profile of the aged netlists, a TOML path or a name in profiles/ "
                "(default: %(default)s)")


def register(subparsers):
    """Add the characterize, refine and sample subcommands."""
    lists = help_text.lists()
    parser = subparsers.add_parser(
        "characterize", help="characterize cells at corners into lib/",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=help_text.paragraph(
            "Simulate every arc, constraint, power and leakage bench of each cell at each "
            "corner on the netlists of 'goagelib netlists', and write lib/CORNER/CELL.lib. "
            "Runs are cached under build/cache, or GOAGELIB_CACHE if set, so a second run "
            "or one stopped by Ctrl-C goes on from the runs already made."),
        epilog=lists)
    parser.add_argument("--cells", nargs="+", required=True, help="cells, of those listed below")
    parser.add_argument("--corners", nargs="+", required=True, help="corners, of those listed below")
    parser.add_argument("--out", default=str(project.LIBRARIES),
                        help="folder of the per-corner Liberty files (default: %(default)s)")
    parser.add_argument("--profile", default=str(stress.DEFAULT_PROFILE), help=PROFILE_HELP)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help=JOBS_HELP)
    parser.set_defaults(func=run_characterize)

    parser = subparsers.add_parser(
        "refine", help="refine the timing and constraint grids of a cell and print their index values",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=help_text.paragraph(
            "Characterize every timing arc of a cell with midpoint refinement, search every "
            "constraint table on the kit's grid and at interval midpoints, insert the "
            "midpoints that miss, and print the index values, the union over the corners, "
            "in the form that cells/CELL.toml takes."),
        epilog=lists)
    parser.add_argument("--cell", required=True, help="cell, of those listed below")
    parser.add_argument("--corners", nargs="+", required=True, help="corners, of those listed below")
    parser.add_argument("--profile", default=str(stress.DEFAULT_PROFILE), help=PROFILE_HELP)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help=JOBS_HELP)
    parser.set_defaults(func=run_refine)

    parser = subparsers.add_parser(
        "history", help="measure how the start history moves each table kind of a cell",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=help_text.paragraph(
            "Run every arc, hidden-power, capacitance and constraint bench of a cell at the "
            "corners of its tables under every history its start state admits (inputs "
            "moved 0.5 ns, 2 ns or 10 ns before the event, held from the start, or for a "
            "latch's constraints the latch reopened from the other value), rank the "
            "histories of each kind and of each constraint table strictest first, and print "
            "the rankings in the form that cells/CELL.toml takes. The records go to "
            "build/history/CELL.json."),
        epilog=lists)
    parser.add_argument("--cell", required=True, help="cell, of those listed below")
    parser.add_argument("--corners", nargs="+", required=True, help="corners, of those listed below")
    parser.add_argument("--profile", default=str(stress.DEFAULT_PROFILE), help=PROFILE_HELP)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help=JOBS_HELP)
    parser.set_defaults(func=run_history)

    parser = subparsers.add_parser(
        "sample", help="rebuild the CI sample into build/sample",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=help_text.paragraph(
            f"Characterize {', '.join(SAMPLE_CELLS)} at {', '.join(SAMPLE_CORNERS)} into "
            "build/sample under the default profile, as CI does, and fail past the run "
            "budget. It leaves out the searches at unseen points, which make verify runs "
            "on the committed libraries. The sign-off compares the result with the committed file."),
        epilog=lists)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help=JOBS_HELP)
    parser.add_argument("--budget", type=int, default=SAMPLE_RUN_BUDGET,
                        help="most simulator runs (default: %(default)s)")
    parser.set_defaults(func=run_sample)


def netlist_path(cell, corner):
    return aged_netlist.OUTPUT_ROOT / corner / f"{cell}.sp"


def checked_netlist(cell, corner_name, profile):
    """Netlist of a cell at a corner, refused when missing or aged under another loaded profile.

    A missing netlist is told apart from a cell that the kit or the project
    lacks, so that the message says what to do.
    """
    corner = corners.get(corner_name)
    kit.subcircuit(cell)
    characterize.description(cell)
    path = netlist_path(cell, corner_name)
    if not path.exists():
        raise characterize.CharacterizationError(
            f"netlist {path} is not built yet, although the kit and cells/ have {cell}: "
            f"run 'goagelib netlists --cells {cell} --corners {corner_name}'")
    if corner["aged"]:
        aged_netlist.check_aged(path, profile.name, stress.stored_shifts(cell, profile))
    return path


def run_command(cell, corner_name, profile_file=stress.DEFAULT_PROFILE):
    """Command that writes one cell at one corner, the same for every run of it and from any folder."""
    command = f"goagelib characterize --cells {cell} --corners {corner_name}"
    path = stress.profile_path(profile_file).resolve()
    if not corners.get(corner_name)["aged"] or path == stress.DEFAULT_PROFILE.resolve():
        return command

    # Name a profile of the project's folder by its name and any other by its
    # whole path, since a name or a relative path resolves only from one folder.
    if path.parent == project.PROFILES.resolve():
        return f"{command} --profile {path.stem}"
    return f"{command} --profile {shlex.quote(str(path))}"


def aging_record(cell, profile, stress_root=None):
    """Mission profile of an aged cell: its name, the probability of each input and of IQ, and the shift table's digest.

    The shifts come from the cell's stress result under the profile, in
    `stress_root` or else the build folder.
    """
    pins = stress.input_pins(characterize.description(cell)) + [stress.STATE]
    return {"profile": profile.name,
            "probabilities": [(pin, profile.probability(pin)) for pin in pins],
            "digest": aged_netlist.shift_digest(stress.stored_shifts(cell, profile, stress_root))}


def build(cells, corner_names, out, jobs, profile_file, unseen=True):
    """Characterize and write each cell at each corner; return the runs, their time points and their steps.

    Without `unseen` no constraint table is searched again at its unseen
    points, so none is left out.
    """

    # check every input before the first run
    profile = stress.checked_profile(profile_file)
    netlists = {(cell, corner_name): checked_netlist(cell, corner_name, profile)
                for corner_name in corner_names for cell in cells}
    agings = ({cell: aging_record(cell, profile) for cell in cells}
              if any(corners.get(corner_name)["aged"] for corner_name in corner_names) else {})

    total_runs, total_points, total_steps = 0, 0.0, 0
    for corner_name in corner_names:
        corner = corners.get(corner_name)
        for cell in cells:
            netlist = netlists[(cell, corner_name)]
            run = run_command(cell, corner_name, profile_file)
            start = time.monotonic()
            print(f"characterize {cell} at {corner_name} with {jobs} workers", flush=True)
            data = characterize.characterize(cell, corner_name, netlist, workers=jobs, unseen=unseen,
                                             report=lambda line: print(line, flush=True))
            total_runs += data["runs"]
            total_points += data["points"]
            total_steps += data["steps"]

            # leave out arcs that miss the sign-off bound, and list them
            kept, missed = [], []
            for result in data["arcs"]:
                name = f"{result.arc['pin']}/{result.arc['related_pin']}/{result.arc['timing_type']}"
                if None in result.worst_error.values():
                    print(f"  {name}: {len(result.slews)} slews by {len(result.loads)} loads from the "
                          f"description, refined once by goagelib refine", flush=True)
                    kept.append(result)
                    continue
                worst = max(result.worst_error.values())
                print(f"  {name}: {len(result.slews)} slews by {len(result.loads)} loads, "
                      f"worst midpoint error {worst * 100:.0f}% of the sign-off bound", flush=True)
                (kept if worst <= 1.0 else missed).append(result)
            for result in missed:
                print(f"  left out {result.arc['pin']}/{result.arc['related_pin']} "
                      f"{result.arc['timing_type']}: misses the sign-off bound", flush=True)
            data["arcs"] = kept

            # report constraint tables, leaving out those that miss at unseen points
            left_out = []
            for result in data.get("constraints", []):
                entry = result["constraint"]
                for name, records in result.get("unseen", {}).items():

                    # take the point nearest its bound, which decides the verdict
                    worst = constraint.worst_record(records)
                    label = f"{entry['pin']}/{entry['related_pin']}/{entry['timing_type']}/{name}"
                    state = "left out" if name in result.get("missed", {}) else "written"
                    print(f"  {label}: {state}, history {result['histories'][name]}, worst error at unseen points "
                          f"{worst['error'] * 1e12:+.1f} ps against a bound of "
                          f"{constraint.bound(worst['direct']) * 1e12:.1f} ps (table {worst['table'] * 1e12:.1f} ps, "
                          f"direct {worst['direct'] * 1e12:.1f} ps)", flush=True)
                    if name in result.get("missed", {}):
                        left_out.append({"table": label, "error_ps": round(worst["error"] * 1e12, 1),
                                         "table_ps": round(worst["table"] * 1e12, 1),
                                         "direct_ps": round(worst["direct"] * 1e12, 1)})

            # report hidden power by group, in femtojoules
            for result in data.get("hidden", []):
                entry = result.entry
                spans = ", ".join(f"{name.split('_')[0]} {min(table) * 1e15:.2f} to {max(table) * 1e15:.2f} fJ"
                                  for name, table in result.tables.items())
                print(f"  hidden {entry['pin']} when {entry['when']}: {spans}", flush=True)

            # give the constraint searches' runs a point
            searches = [result["search"] for result in data.get("constraints", []) if "search" in result]
            if searches:
                runs, points = searches[0]["runs"], searches[0]["points"]
                share = f", {runs / points:.2f} runs a point" if points else ""
                print(f"  constraint searches: {points} points in {runs} runs{share}", flush=True)

            # write the library and a short record of the run
            path = Path(out) / corner_name / f"{cell}.lib"
            aging = agings[cell] if corner["aged"] else None
            size = cell_library.write(data, path, run, aging)
            record = {
                "cell": cell, "corner": corner_name, "runs": data["runs"], "points": round(data["points"]),
                "steps": data["steps"],
                "seconds": round(time.monotonic() - start, 1), "bytes": size,
                "arcs": [{"pin": r.arc["pin"], "related_pin": r.arc["related_pin"],
                          "timing_type": r.arc["timing_type"], "slews": len(r.slews), "loads": len(r.loads),
                          "worst_error_of_bound": (None if None in r.worst_error.values()
                                                   else max(r.worst_error.values())),
                          "written": r in kept} for r in kept + missed],
                "constraints_left_out": left_out,
                "hidden_fj": [{"pin": result.entry["pin"], "when": result.entry["when"],
                               **{name: [round(value * 1e15, 4) for value in table]
                                  for name, table in result.tables.items()}}
                              for result in data.get("hidden", [])],
            }
            report = project.BUILD / "char" / corner_name / f"{cell}.json"
            report.parent.mkdir(parents=True, exist_ok=True)
            report.write_text(json.dumps(record, indent=1))
            print(f"  wrote {path} ({size} bytes), {data['runs']} runs of {data['points'] / 1e6:.3f} million "
                  f"time points ({data['steps'] / 1e6:.3f} million steps taken) in {record['seconds']} s", flush=True)
    return total_runs, total_points, total_steps


def run_characterize(arguments):
    build(arguments.cells, arguments.corners, arguments.out, arguments.jobs, arguments.profile)
    return 0


def _refined_arcs(description, cell, netlist, corner, header, runner, jobs):
    """Refined slews and loads of every arc in library units, with any described index set aside."""
    grids = []
    for arc in description["arc"]:
        plain = {name: value for name, value in arc.items() if name not in ("index_1", "index_2")}
        result = characterize.ArcCharacterizer(cell, plain, netlist, corner, header, runner, jobs).run()
        worst = max(result.worst_error.values())
        print(f"  {arc['pin']}/{arc['related_pin']}/{arc['timing_type']}: {len(result.slews)} slews by "
              f"{len(result.loads)} loads, worst midpoint error {worst * 100:.0f}% of the sign-off bound",
              flush=True)
        grids.append([[value / header.time_scale for value in result.slews],
                      [value / header.capacitance_scale for value in result.loads]])
    return grids


def run_refine(arguments):
    """Refine the timing and constraint grids at each corner and print their union."""
    description = characterize.description(arguments.cell)
    profile = stress.checked_profile(arguments.profile)
    unions = None
    for corner_name in arguments.corners:
        corner = corners.get(corner_name)
        netlist = checked_netlist(arguments.cell, corner_name, profile)
        header = kitdata.header(arguments.cell, corner_name)
        print(f"refine the grids of {arguments.cell} at {corner_name} with {arguments.jobs} workers", flush=True)
        with characterize.Runner(arguments.jobs, report=lambda line: print(line, flush=True)) as runner:
            arcs = _refined_arcs(description, arguments.cell, netlist, corner, header, runner, arguments.jobs)
            plain = dict(description, constraint=[
                {name: value for name, value in entry.items() if name not in ("index_1", "index_2")}
                for entry in description.get("constraint", [])])
            grids = constraint.refine_indexes(plain, arguments.cell, netlist, corner, header, runner,
                                              report=lambda line: print(line, flush=True))
        found = arcs + [[[value / header.time_scale for value in index] for index in indexes]
                        for _, indexes in grids]
        unions = found if unions is None else [
            [constraint.union_index(first, second) for first, second in zip(mine, theirs)]
            for mine, theirs in zip(unions, found)]

    # print the index values in the library's units
    command = f"goagelib refine --cell {arguments.cell} --corners {' '.join(arguments.corners)}"
    print(f"# index values from {command}")
    entries = [("arc", arc) for arc in description["arc"]] + \
        [("constraint", entry) for entry in description.get("constraint", [])]
    for (kind, entry), indexes in zip(entries, unions):
        when = f" when {entry['when']}" if entry.get("when") else ""
        print(f"# {kind} {entry['pin']} {entry['timing_type']} from {entry['related_pin']}{when}")
        for number, index in enumerate(indexes, start=1):
            print(f"index_{number} = [{', '.join(f'{value:.5g}' for value in index)}]")
    return 0


def run_history(arguments):
    """Measure the history spread of a cell at each corner and print its ranking by kind."""
    characterize.description(arguments.cell)
    profile = stress.checked_profile(arguments.profile)
    records = []
    for corner_name in arguments.corners:
        netlist = checked_netlist(arguments.cell, corner_name, profile)
        found = spread.measure(arguments.cell, corner_name, netlist, arguments.jobs,
                               report=lambda line: print(line, flush=True))
        records += [dict(record, corner=corner_name) for record in found]
    ranking = spread.rank(records)
    tables = spread.rank(records, by="table")
    path = spread.write(arguments.cell, records, ranking, tables)

    # print each kind's spread and the ranking in the description's form
    command = f"goagelib history --cell {arguments.cell} --corners {' '.join(arguments.corners)}"
    print(f"# histories from {command}, records in {path}")
    for kind in history.KINDS:
        if kind not in ranking:
            continue
        figures = ranking[kind]
        _, unit, scale = spread.QUANTITIES[kind]
        shortfalls = ", ".join(f"{name} {value * scale:.2f}" for name, value in figures["worst_shortfall"].items())
        missing = ", ".join(f"{name} at {count}" for name, count in figures["not_applicable"].items() if count)
        print(f"# {kind}: spread {figures['spread'] * scale:.2f} {unit} over {figures['points']} points; "
              f"worst shortfall {shortfalls} {unit}; not applicable {missing or 'nowhere'}")
        print(f"{kind} = {json.dumps(figures['ranking'])}")

    # print each constraint table's own ranking
    if tables:
        print("[history.tables]")
    for table, figures in tables.items():
        _, unit, scale = spread.QUANTITIES[figures["kind"]]
        shortfalls = ", ".join(f"{name} {value * scale:.2f}" for name, value in figures["worst_shortfall"].items())
        missing = ", ".join(f"{name} at {count}" for name, count in figures["not_applicable"].items() if count)
        print(f"# {table}: spread {figures['spread'] * scale:.2f} {unit} over {figures['points']} points; "
              f"worst shortfall {shortfalls} {unit}; not applicable {missing or 'nowhere'}")
        print(f"{json.dumps(table)} = {json.dumps(figures['ranking'])}")
    return 0


def run_sample(arguments):
    """Rebuild the sample and fail past its run budget."""
    start = time.monotonic()
    # Leave the searches at unseen points to make verify, which runs them
    # on every committed library at the same points with its own prologue.
    runs, points, steps = build(SAMPLE_CELLS, SAMPLE_CORNERS, SAMPLE_OUT, arguments.jobs, stress.DEFAULT_PROFILE,
                                unseen=False)
    seconds = time.monotonic() - start
    print(f"sample: {runs} simulator runs of {points / 1e6:.3f} million time points, simulated time over "
          f"step cap, with {steps / 1e6:.3f} million steps taken, in {seconds:.0f} s on {arguments.jobs} workers "
          f"(budget {arguments.budget} runs)")
    if runs > arguments.budget:
        print(f"sample: {runs} runs exceed the budget of {arguments.budget}", file=sys.stderr)
        return 1
    return 0
