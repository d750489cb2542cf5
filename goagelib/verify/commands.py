# Verification subcommand

import glob
import sys

from goagelib.liberty import parse
from goagelib.verify import (aging_order, beside_kit, constraints, hidden_conditions, kit_power, mapping, paths,
                             pending, power_points, sta_power)

CHECKS = ("aging", "mapping", "path", "constraints", "hidden", "power", "kit_power", "sta_power", "beside_kit")

# options that each check needs, by its attribute name
NEEDS = {
    "aging": ("fresh", "aged"),
    "mapping": ("libraries",),
    "path": ("path_library", "corner"),
    "constraints": ("constraint_library", "corner"),
    "hidden": ("hidden_libraries",),
    "power": ("power_library", "corner"),
    "kit_power": ("kit_power_libraries", "corner"),
    "sta_power": ("sta_power_library", "corner"),
    "beside_kit": ("beside_fresh", "beside_aged", "corner"),
}


def register(subparsers):
    """Add the verify subcommand."""
    parser = subparsers.add_parser(
        "verify", help="check libraries: aging order, mapping, timed path, constraints, hidden-power conditions",
        description="Run the project's own checks of written libraries. Without --only, "
                    "each check whose options are given runs. Every item prints one line "
                    "PASS or FAIL, and the exit status is 1 when any item fails or a check "
                    "can't run.")
    parser.add_argument("--fresh", metavar="LIB", help="fresh library of the aging order check")
    parser.add_argument("--aged", metavar="LIB", help="aged library of the same corner family")
    parser.add_argument("--libraries", nargs="+", metavar="GLOB",
                        help="goagelib libraries named CORNER.lib whose registers Yosys maps "
                             "sta/designs/map.v with, the kit's library of CORNER mapping its logic")
    parser.add_argument("--path-library", metavar="LIB", help="library of the timed path check")
    parser.add_argument("--corner", metavar="NAME",
                        help="corner of the checks that simulate or read the kit, the fresh one of beside_kit")
    parser.add_argument("--path-netlist", metavar="NETLIST",
                        help=f"netlist of the timed path (default {paths.NETLIST} "
                             f"with cell {paths.CELL})")
    parser.add_argument("--constraint-library", metavar="LIB",
                        help="library whose constraint tables are searched directly at unseen points")
    parser.add_argument("--constraint-netlist", metavar="NETLIST",
                        help="netlist of the constraint searches of a library of one cell (default each "
                             "cell's own at the corner)")
    parser.add_argument("--hidden-libraries", nargs="+", metavar="GLOB",
                        help="libraries whose hidden-power conditions are judged by their ff or latch group")
    parser.add_argument("--power-library", metavar="LIB",
                        help="library whose power tables are compared with direct runs at unseen points")
    parser.add_argument("--power-netlist", metavar="NETLIST",
                        help="netlist of the direct power runs (default build/netlist/CORNER/CELL.sp)")
    parser.add_argument("--kit-power-libraries", nargs="+", metavar="GLOB",
                        help="fresh libraries whose power is compared with the kit's tables at --corner")
    parser.add_argument("--sta-power-library", metavar="LIB",
                        help="library whose OpenSTA total power of one toggling flip-flop is compared with ngspice")
    parser.add_argument("--beside-fresh", metavar="LIB",
                        help="fresh library that sta/beside_kit.tcl reads after the kit's at --corner")
    parser.add_argument("--beside-aged", metavar="LIB", help="aged library that sta/beside_kit.tcl reads beside it")
    parser.add_argument("--only", metavar="CHECKS",
                        help=f"comma-separated checks to run, of {','.join(CHECKS)}")
    parser.set_defaults(func=run)

    parser = subparsers.add_parser(
        "pending", help="print signoff/pending and fail where a row names an accuracy check")
    parser.add_argument("path", nargs="?", default=str(pending.PENDING), help="pending list")
    parser.set_defaults(func=lambda arguments: pending.main(arguments.path))


def selected_checks(arguments):
    """Checks to run: those named by --only, else those whose first option is given.

    The first option names the check's own input; --corner serves several checks.
    """
    if arguments.only is not None:
        names = [name.strip() for name in arguments.only.split(",") if name.strip()]
        unknown = [name for name in names if name not in CHECKS]
        if unknown or not names:
            raise ValueError(f"--only takes {','.join(CHECKS)}, not {arguments.only!r}")
        return [name for name in CHECKS if name in names]
    return [name for name in CHECKS if getattr(arguments, NEEDS[name][0]) is not None]


# options that name libraries or globs of them
LIBRARY_OPTIONS = ("fresh", "aged", "libraries", "path_library", "constraint_library", "hidden_libraries",
                   "power_library", "kit_power_libraries", "sta_power_library", "beside_fresh", "beside_aged")


def read_libraries(name, arguments):
    """Parse every library that a check names, and return how many were read.

    A check's own reader or an outside tool may accept a file that goagelib's
    parser refuses, so every library must pass the parser before its check runs.
    """
    count = 0
    for option in NEEDS[name]:
        if option not in LIBRARY_OPTIONS:
            continue
        value = getattr(arguments, option)
        for pattern in value if isinstance(value, list) else [value]:
            found = sorted(glob.glob(pattern))
            if not found:
                raise ValueError(f"--{option.replace('_', '-')} {pattern} matches no file")
            for path in found:
                parse(path)
                count += 1
    return count


def _items(name, arguments):
    """Items of one check, after making sure its options are given and its libraries read."""
    missing = [option for option in NEEDS[name] if getattr(arguments, option) is None]
    if missing:
        options = " and ".join("--" + option.replace("_", "-") for option in missing)
        raise ValueError(f"the {name} check needs {options}")
    read_libraries(name, arguments)
    if name == "aging":
        return aging_order.check(arguments.fresh, arguments.aged)
    if name == "mapping":
        return mapping.check(arguments.libraries)
    if name == "constraints":
        return constraints.check(arguments.constraint_library, arguments.corner, arguments.constraint_netlist)
    if name == "hidden":
        return hidden_conditions.check(arguments.hidden_libraries)
    if name == "power":
        return power_points.check(arguments.power_library, arguments.corner, arguments.power_netlist)
    if name == "kit_power":
        return kit_power.check(arguments.kit_power_libraries, arguments.corner)
    if name == "sta_power":
        return sta_power.check(arguments.sta_power_library, arguments.corner)
    if name == "beside_kit":
        return beside_kit.check(arguments.beside_fresh, arguments.beside_aged, arguments.corner)
    return paths.check(arguments.path_library, arguments.corner, arguments.path_netlist)


def run(arguments, out=None):
    """Run the selected checks, print one line per item, and return the exit status."""
    out = out or sys.stdout
    try:
        names = selected_checks(arguments)
    except ValueError as error:
        print(f"FAIL verify: {error}", file=out)
        return 1
    if not names:
        print("FAIL verify: no check selected, give the options of at least one check", file=out)
        return 1

    failed = []
    for name in names:

        # A check that raises counts as failed, whatever the cause.
        try:
            items = _items(name, arguments)
        except Exception as error:
            print(f"FAIL {name}: could not run: {error}", file=out, flush=True)
            failed.append(name)
            continue
        for item in items:
            print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}",
                  file=out, flush=True)
        misses = sum(not item["passed"] for item in items)
        if misses or not items:
            failed.append(name)
        print(f"{name}: {len(items) - misses} of {len(items)} items pass", file=out, flush=True)

    # give the overall result last
    if failed:
        print(f"VERIFY FAIL: {', '.join(failed)}", file=out)
        return 1
    print(f"VERIFY PASS: {', '.join(names)}", file=out)
    return 0
