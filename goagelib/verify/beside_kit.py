# Libraries beside the kit's in OpenSTA

import re
import tempfile
from pathlib import Path

from goagelib import kit, project
from goagelib.char.lookup import interpolate
from goagelib.liberty import LibertyError, find, find_all, get, parse, subset_file, unquote
from goagelib.verify import power_tables
from goagelib.verify.paths import run_script

ROOT = project.ROOT
SCRIPT = ROOT / "sta" / "beside_kit_check.tcl"
DESIGN = ROOT / "sta" / "designs" / "beside_kit.v"

# goagelib cells of the design, cut from each library before reading
CELLS = ("sg13g2_dfrbp_2",)

# OpenSTA and the table agree within this, in seconds
BOUND = 0.1e-12

# reading orders: the recipe's, and the other one
ORDERS = ("kit_first", "goagelib_first")

# arcs of the design that the check looks up, by their pins in report_dcalc
ARCS = (
    {"name": "clock-to-Q", "from": "ff1/CLK", "to": "ff1/Q", "side": "goagelib", "cell": "sg13g2_dfrbp_2",
     "timing_type": "rising_edge"},
    {"name": "setup", "from": "ff2/CLK", "to": "ff2/D", "side": "goagelib", "cell": "sg13g2_dfrbp_2",
     "timing_type": "setup_rising"},
    {"name": "kit NAND", "from": "g1/A", "to": "g1/Y", "side": "kit", "cell": "sg13g2_nand2_1",
     "timing_type": "combinational"},
)

# tables of a delay and a slew by output edge, and of a check by data edge
TABLES = {
    ("delay", "^"): "cell_rise", ("delay", "v"): "cell_fall",
    ("slew", "^"): "rise_transition", ("slew", "v"): "fall_transition",
    ("check", "^"): "rise_constraint", ("check", "v"): "fall_constraint",
}

_NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
_EDGE = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
_VARIABLE = re.compile(rf"(?:-------|\|)\s+(\w+) = ({_NUMBER})(?: \(ideal clock\))?")
_RESULT = re.compile(rf"(Delay|Slew|Check) = ({_NUMBER})")
_IGNORED = [
    re.compile(r"(Library|Cell|Arc sense|Arc type): .+"),
    re.compile(rf"P = {_NUMBER} V = {_NUMBER} T = {_NUMBER}"),
    re.compile(rf"\|(\s+{_NUMBER})+"),
    re.compile(r"v\s+-+"),
    re.compile(rf"{_NUMBER} \|(\s+{_NUMBER})+"),
    re.compile(rf"(Table value|PVT scale factor|Driver waveform slew) = {_NUMBER}"),
    re.compile(r"\.+"),
]
_BEGIN = re.compile(r"begin dcalc (fresh|aged) (\S+) (\S+)")
_SLACK = re.compile(rf"slack (fresh|aged) (setup|hold) ({_NUMBER})")
_WARNING = re.compile(r"Warning \d+: .+")


class BesideKitError(RuntimeError):
    """A recipe run or a library that the check can't read."""


def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


# OpenSTA side

def parse_output(text, arcs=ARCS):
    """Lookups, slacks and warnings that beside_kit_check.tcl printed, or a script in its form.

    Lookups are keyed by corner and the arc's two pins, each a list of
    (from edge, to edge, quantity, variables, value). Every line that is
    not blank must be read, and every corner must give every arc and slack.
    """
    lookups, slacks, warnings = {}, {}, []
    block, variables = None, {}
    edge = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue

        # read a line inside a dcalc block
        if block is not None:
            if line == "end dcalc":
                if not lookups[block]:
                    raise BesideKitError(f"report_dcalc printed nothing for {' '.join(block)}")
                block, edge = None, None
                continue
            found = _EDGE.fullmatch(line)
            if found:
                edge, variables = (found.group(2), found.group(4)), {}
                continue
            found = _VARIABLE.fullmatch(line)
            if found:
                variables[found.group(1)] = float(found.group(2))
                continue
            found = _RESULT.fullmatch(line)
            if found:
                if edge is None or not variables:
                    raise BesideKitError(f"line {number} gives {found.group(1)} before its edge and variables")
                lookups[block].append((edge[0], edge[1], found.group(1).lower(), dict(variables),
                                       float(found.group(2))))
                variables = {}
                continue
            if any(pattern.fullmatch(line) for pattern in _IGNORED):
                continue
            raise BesideKitError(f"unparsed report_dcalc line {number}: {line!r}")

        # read a line between blocks
        found = _BEGIN.fullmatch(line)
        if found:
            block = (found.group(1), found.group(2), found.group(3))
            if block in lookups:
                raise BesideKitError(f"report_dcalc of {' '.join(block)} printed twice")
            lookups[block] = []
            continue
        found = _SLACK.fullmatch(line)
        if found:
            key = (found.group(1), found.group(2))
            if key in slacks:
                raise BesideKitError(f"the {key[1]} slack at corner {key[0]} printed twice")
            slacks[key] = float(found.group(3))
            continue
        if _WARNING.fullmatch(line):
            warnings.append(line)
            continue
        raise BesideKitError(f"unparsed OpenSTA output line {number}: {line!r}")
    if block is not None:
        raise BesideKitError(f"report_dcalc of {' '.join(block)} has no end")

    # require every corner's arcs and slacks
    for corner in ("fresh", "aged"):
        for arc in arcs:
            if (corner, arc["from"], arc["to"]) not in lookups:
                raise BesideKitError(f"OpenSTA printed no lookup of {arc['from']} to {arc['to']} at {corner}")
        for kind in ("setup", "hold"):
            if (corner, kind) not in slacks:
                raise BesideKitError(f"OpenSTA printed no {kind} slack at corner {corner}")
    return {"lookups": lookups, "slacks": slacks, "warnings": warnings}


def run(kit_library, fresh, aged, order="kit_first", design=DESIGN, script=SCRIPT):
    """Text that beside_kit_check.tcl prints, or BesideKitError with OpenSTA's messages."""
    if order not in ORDERS:
        raise BesideKitError(f"reading order {order!r} is not one of {', '.join(ORDERS)}")
    for path in (kit_library, fresh, aged):
        if not Path(path).is_file():
            raise BesideKitError(f"library {path} not found")
    return run_script(script, fresh, {
        "GOAGELIB_BESIDE_KIT": str(Path(kit_library).resolve()),
        "GOAGELIB_BESIDE_FRESH": str(Path(fresh).resolve()),
        "GOAGELIB_BESIDE_AGED": str(Path(aged).resolve()),
        "GOAGELIB_BESIDE_DESIGN": str(Path(design).resolve()),
        "GOAGELIB_BESIDE_ORDER": order}, BesideKitError)


# Library side

def scales(library, source):
    """Seconds per time unit and farads per capacitance unit of a library."""
    try:
        found = power_tables.units(library, source)
    except power_tables.KitPowerError as error:
        raise BesideKitError(f"units can't be read: {error}") from None
    return {"time": found["time"] * 1e-9, "capacitance": found["capacitance"] * 1e-12}


def read_table(library, source, cell, pin, related_pin, timing_type, table_name):
    """Variables, indexes and rows of one timing table, each axis and value in SI units.

    Exactly one timing group of the pin may carry the related pin and type,
    since OpenSTA would otherwise have to pick one.
    """
    unit = scales(library, source)
    cell_group = find(library, "cell", cell)
    pin_group = find(cell_group, "pin", pin) if cell_group is not None else None
    if pin_group is None:
        raise BesideKitError(f"{source} has no pin {pin} of {cell}")
    groups = [timing for timing in find_all(pin_group, "timing")
              if unquote(str(get(timing, "related_pin", ""))) == related_pin
              and str(get(timing, "timing_type", "combinational")) == timing_type]
    if len(groups) != 1:
        raise BesideKitError(f"{source} has {len(groups)} {timing_type} groups of {cell} {pin} "
                             f"from {related_pin}, not one")
    table = find(groups[0], table_name)
    if table is None:
        raise BesideKitError(f"{source} has no {table_name} of {cell} {pin} from {related_pin}")
    what = f"{source}: {table_name} of {cell} {pin}"

    # take each index from the table, else from its template, on the template's variables
    variables, indexes = [], []
    try:
        template, found = power_tables.table_indexes(library, table)
        for number, values in found:
            variable = power_tables.words(get(template, f"variable_{number}", "")) if template else ""
            if not variable:
                raise BesideKitError(f"{what} has index_{number} without a variable")
            scale = unit["capacitance"] if "capacitance" in variable else unit["time"]
            variables.append(variable)
            indexes.append([value * scale for value in power_tables.numbers(values, f"index_{number}")])
        flat = [value * unit["time"] for value in power_tables.numbers(get(table, "values"), "values")]
    except (power_tables.KitPowerError, LibertyError) as error:
        raise BesideKitError(f"{what}: {error}") from None

    # split the values into rows along the first variable
    if not indexes or len(indexes) > 2:
        raise BesideKitError(f"{what} has {len(indexes)} indexes, not one or two")
    width = len(indexes[-1])
    if len(flat) != width * (len(indexes[0]) if len(indexes) == 2 else 1):
        raise BesideKitError(f"{what} holds {len(flat)} values, not its index size")
    rows = [flat[start:start + width] for start in range(0, len(flat), width)]
    return variables, indexes, rows


def table_value(library, source, arc, edge, quantity, variables, sta_scales):
    """Value of a library's table where OpenSTA looked it up, in seconds."""
    # The constrained or output pin is the one that report_dcalc goes to,
    # and its edge picks the table for a check as for a delay.
    pin, related_pin = arc["to"].split("/")[1], arc["from"].split("/")[1]
    table_name = TABLES[(quantity, edge[1])]
    names, indexes, rows = read_table(library, source, arc["cell"], pin, related_pin, arc["timing_type"],
                                      table_name)

    # place OpenSTA's point on the table's own axes
    point = []
    for name in names:
        if name not in variables:
            raise BesideKitError(f"OpenSTA gave no {name} for {table_name} of {arc['cell']} {pin}")
        scale = sta_scales["capacitance"] if "capacitance" in name else sta_scales["time"]
        point.append(variables[name] * scale)
    try:
        return interpolate(indexes, rows, point), table_name
    except ValueError as error:
        raise BesideKitError(f"{table_name} of {arc['cell']} {pin}: {error}") from None


# Comparison

def compare(output, libraries, order, arcs=ARCS):
    """Items of every looked-up arc at each corner against its own library's table.

    `libraries` maps "kit", "fresh" and "aged" to (tree, path). OpenSTA
    prints in the units of the first library read, which the order gives.
    """
    first = libraries["kit"] if order == "kit_first" else libraries["fresh"]
    sta_scales = scales(first[0], first[1])
    items = []
    for corner in ("fresh", "aged"):
        for arc in arcs:
            library, source = libraries["kit"] if arc["side"] == "kit" else libraries[corner]
            differences, worst = [], 0.0
            for from_edge, to_edge, quantity, variables, value in \
                    output["lookups"][(corner, arc["from"], arc["to"])]:
                table, table_name = table_value(library, source, arc, (from_edge, to_edge), quantity,
                                                variables, sta_scales)
                difference = value * sta_scales["time"] - table
                worst = max(worst, abs(difference))
                differences.append(f"{table_name} {value * sta_scales['time'] / 1e-9:.6f} ns "
                                   f"against {table / 1e-9:.6f} ns ({difference / 1e-12:+.4f} ps)")
            name = (f"beside the kit {order} {corner} {arc['name']} {arc['cell']} "
                    f"{arc['from'].split('/')[1]} to {arc['to'].split('/')[1]}")
            figures = f"OpenSTA against {Path(source).name}: " + ", ".join(differences)
            items.append(_item(name, worst <= BOUND, figures, worst=worst))
    return items


def cut_cells(path, folder, cells=CELLS):
    """Library in folder holding only the design's goagelib cells of the library at path."""
    out = Path(folder) / Path(path).name
    try:
        subset_file(out, path, list(cells))
    except (OSError, LibertyError) as error:
        raise BesideKitError(f"the cells {', '.join(cells)} can't be cut from {path}: {error}") from None
    return out


def check(fresh, aged, corner, order="kit_first", kit_library=None, cells=CELLS):
    """Items of the recipe's design timed on the libraries beside the kit's.

    `corner` is the fresh corner, whose shipped library the kit side reads
    unless `kit_library` names another. The design's goagelib cells are cut
    from each library first, so that a cell the design doesn't use can't
    stop the recipe.
    """
    kit_library = Path(kit_library) if kit_library is not None else kit.liberty_path(corner)
    with tempfile.TemporaryDirectory(prefix="goagelib-beside-", dir="/tmp") as folder:

        # cut the design's cells from each of goagelib's libraries
        cut = {}
        for side, path in (("fresh", fresh), ("aged", aged)):
            (Path(folder) / side).mkdir()
            cut[side] = cut_cells(path, Path(folder) / side, cells)

        # time the design, and take a refusal as the failing item
        try:
            text = run(kit_library, cut["fresh"], cut["aged"], order)
        except BesideKitError as error:
            return [_item(f"beside the kit {order} recipe", False, str(error))]
        output = parse_output(text)

        # read every library once
        libraries = {}
        for side, path in (("kit", kit_library), ("fresh", cut["fresh"]), ("aged", cut["aged"])):
            try:
                libraries[side] = (parse(path), str(path))
            except (OSError, LibertyError) as error:
                raise BesideKitError(f"library {path} can't be read: {error}") from None
        items = compare(output, libraries, order)

    # give the slacks and the warnings left
    slacks = output["slacks"]
    items.append(_item(f"beside the kit {order} hold slack at ff2/D", True,
                       f"fresh {slacks[('fresh', 'hold')]:.6f} ns, aged {slacks[('aged', 'hold')]:.6f} ns",
                       slacks=slacks))
    items.append(_item(f"beside the kit {order} setup slack at ff2/D", True,
                       f"fresh {slacks[('fresh', 'setup')]:.6f} ns, aged {slacks[('aged', 'setup')]:.6f} ns"))
    left = sorted(set(output["warnings"]))
    items.append(_item(f"beside the kit {order} warnings left", True,
                       f"{len(left)} distinct: " + " | ".join(left) if left else "none", warnings=left))
    return items
