# Degradation of every table entry

import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from goagelib import corners, project
from goagelib.char import kitdata
from goagelib.liberty import LibertyError, get, parse
from goagelib.verify import power_tables
from goagelib.verify.power_tables import words

# arc family of an output timing group by its timing_type
OUTPUT_FAMILIES = {
    "rising_edge": "clock-to-output",
    "falling_edge": "clock-to-output",
    "combinational": "data-to-output",
    "clear": "clear and preset",
    "preset": "clear and preset",
}

# kind of a constraint timing group by its timing_type
CONSTRAINT_KINDS = {
    "setup_rising": "setup", "setup_falling": "setup",
    "hold_rising": "hold", "hold_falling": "hold",
    "recovery_rising": "recovery", "recovery_falling": "recovery",
    "removal_rising": "removal", "removal_falling": "removal",
    "min_pulse_width": "minimum pulse width",
}

# constraint kinds, whose guard band the report gives in time alone
CONSTRAINTS = tuple(dict.fromkeys(CONSTRAINT_KINDS.values()))

# measure and edge of each table group
TABLES = {
    "cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
    "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall"),
    "rise_constraint": ("constraint", "rise"), "fall_constraint": ("constraint", "fall"),
    "rise_power": ("power", "rise"), "fall_power": ("power", "fall"), "power": ("power", ""),
}

# every kind in report order
KINDS = [
    "clock-to-output delay", "clock-to-output transition",
    "data-to-output delay", "data-to-output transition",
    "clear and preset delay", "clear and preset transition",
    "setup", "hold", "recovery", "removal", "minimum pulse width",
    "output internal power", "hidden power", "leakage", "pin capacitance",
]

# header attributes whose units must agree between the fresh and aged file
UNITS = ("time_unit", "voltage_unit", "leakage_power_unit", "capacitive_load_unit")

# pin capacitance attributes
CAPACITANCES = {"capacitance": "", "rise_capacitance": "rise", "fall_capacitance": "fall"}

# quantity of each kind, and the unit that the report gives its moves in
QUANTITIES = {"delay": "time", "transition": "time", "constraint": "time", "power": "energy",
              "leakage": "leakage", "capacitance": "capacitance"}
DISPLAY = {"time": ("ps", 1e-12), "energy": ("fJ", 1e-15), "leakage": ("pW", 1e-12),
           "capacitance": ("fF", 1e-15)}

# share of a margin within which two margins are equal
_ROUNDING = 1e-9

_PROFILE = re.compile(r"mission profile (\S+?)\)")


class ReportError(ValueError):
    """A library or library pair that the report can't read or match."""


@dataclass(frozen=True)
class Entry:
    """One table entry of a cell, fresh and aged, in library units."""

    cell: str
    kind: str
    edge: str
    table: str
    point: tuple
    fresh: float
    aged: float
    quantity: str = "time"
    scale: float = 1.0

    @property
    def apart(self):
        """Why the entry has no D, or an empty string.

        A zero fresh value has no ratio, and a sign that differs between
        fresh and aged gives a ratio that says nothing about degradation.
        """
        if self.fresh == 0:
            return "fresh value is zero"
        if self.aged != 0 and (self.aged > 0) != (self.fresh > 0):
            return "sign differs between fresh and aged"
        return ""

    @property
    def degradation(self):
        """D = 1 - aged/fresh."""
        return 1.0 - self.aged / self.fresh

    @property
    def margin(self):
        """Share of the fresh magnitude that a flat guard band must add to cover this entry.

        It is the aged value's move away from the fresh one toward a larger
        delay, energy or capacitance, or toward a stricter constraint, which
        for a negative hold or removal value is toward zero.
        """
        return (self.aged - self.fresh) / abs(self.fresh)

    @property
    def move(self):
        """Aged less fresh value in the report's display unit of the quantity.

        This is also the margin in absolute units that a flat guard band must
        add to cover the entry, and unlike the share it needs no ratio.
        """
        return (self.aged - self.fresh) * self.scale / DISPLAY[self.quantity][1]

    def where(self):
        """Table and point of the entry as a line of text."""
        if not self.point:
            return self.table
        return f"{self.table} at " + ", ".join(f"{value:g}" for value in self.point)


@dataclass
class Pair:
    """The fresh and aged libraries of one cell at one corner pair."""

    cell: str
    fresh_corner: str
    aged_corner: str
    fresh_path: Path
    aged_path: Path
    profile: str = ""
    entries: list = field(default_factory=list)


# Reading

def _numbers(values, what):
    if isinstance(values, (int, float)):
        values = str(values)
    try:
        return power_tables.numbers(values, what)
    except power_tables.KitPowerError as error:
        raise ReportError(str(error)) from None


def read_cell(path):
    """Library and its one cell group from a per-cell file, and the file's text."""
    path = Path(path)
    try:
        text = path.read_text()
        library = parse(path)
    except OSError as error:
        raise ReportError(f"library {path} can't be read: {error.strerror}") from None
    except LibertyError as error:
        raise ReportError(f"library {path} can't be parsed: {error}") from None
    cells = library.groups("cell")
    if len(cells) != 1:
        raise ReportError(f"library {path} holds {len(cells)} cells, not the one of a per-cell file")
    if words(cells[0].name) != path.stem:
        raise ReportError(f"library {path} holds cell {words(cells[0].name)}, not {path.stem}")
    return library, cells[0], text


def read_table(library, table, what):
    """Index vectors and flat values of one table group."""
    try:
        _, found = power_tables.table_indexes(library, table)
    except power_tables.KitPowerError as error:
        raise ReportError(f"{what}: {error}") from None
    indexes = [_numbers(values, f"{what} index_{number}") for number, values in found]
    values = get(table, "values", None)
    if values is None:
        raise ReportError(f"{what} has no values")
    flat = _numbers(values, f"{what} values")
    size = math.prod(len(index) for index in indexes)
    if len(flat) != size:
        raise ReportError(f"{what} holds {len(flat)} values for {size} index points")
    return indexes, flat


def _points(indexes):
    points = [()]
    for index in indexes:
        points = [point + (value,) for point in points for value in index]
    return points


def _key_label(pin, group):
    """Key and label of a timing or internal power group, without its table."""
    related = words(get(group, "related_pin", ""))
    when = words(get(group, "when", ""))
    if group.kind == "timing":
        timing_type = words(get(group, "timing_type", "combinational"))
        label = f"{pin} from {related} {timing_type}"
        key = (pin, "timing", related, timing_type, when)
    else:
        label = f"{pin} from {related} power" if related else f"{pin} hidden power"
        key = (pin, "internal_power", related, when)
    if when:
        label += f" when {when}"
    return key, label


def _kind(direction, group, measure, where):
    """Kind of a table by its pin direction, group and measure."""
    if group.kind == "internal_power":
        return "output internal power" if direction == "output" else "hidden power"
    timing_type = words(get(group, "timing_type", "combinational"))
    if measure in ("delay", "transition") and timing_type in OUTPUT_FAMILIES:
        return f"{OUTPUT_FAMILIES[timing_type]} {measure}"
    if measure == "constraint" and timing_type in CONSTRAINT_KINDS:
        return CONSTRAINT_KINDS[timing_type]
    raise ReportError(f"{where}: a {measure} table under timing_type {timing_type} has no kind in the report")


def tables(path):
    """Every reported quantity of a per-cell file, by key.

    Each value is (kind, edge, label, indexes, values, quantity). Leakage
    states and pin capacitances are scalars with empty indexes.
    """
    library, cell, _ = read_cell(path)
    found, seen = {}, {}

    def add(key, item, where):
        seen[key] = seen.get(key, 0) + 1
        key = key + (seen[key],)
        if key in found:
            raise ReportError(f"{where} is in {path} twice")
        found[key] = item

    # leakage per state
    for group in cell.groups("leakage_power"):
        when = words(get(group, "when", ""))
        label = f"leakage when {when}" if when else "leakage"
        values = _numbers(get(group, "value", ""), f"{path}: {label} value")
        if len(values) != 1:
            raise ReportError(f"{path}: {label} holds {len(values)} values, not one")
        add(("leakage_power", when), ("leakage", "", label, [], values, "leakage"), label)

    for pin in cell.groups("pin"):
        name = words(pin.name)
        direction = words(get(pin, "direction", ""))

        # pin capacitance of inputs
        if direction == "input":
            for attribute, edge in CAPACITANCES.items():
                value = get(pin, attribute, None)
                if value is None:
                    continue
                label = f"{name} {attribute}"
                add((name, attribute), ("pin capacitance", edge, label, [],
                                        _numbers(value, f"{path}: {label}"), "capacitance"), label)

        # timing and internal power tables
        for group in pin.groups():
            if group.kind not in ("timing", "internal_power"):
                continue
            key, label = _key_label(name, group)
            for table in group.groups():
                if table.kind not in TABLES:
                    raise ReportError(f"{path}: {label} holds a {table.kind} table, which the report "
                                      f"can't place")
                measure, edge = TABLES[table.kind]
                where = f"{path}: {label} {table.kind}"
                kind = _kind(direction, group, measure, where)
                indexes, values = read_table(library, table, where)
                add(key + (table.kind,), (kind, edge, f"{label} {table.kind}", indexes, values,
                                          QUANTITIES[measure]), f"{label} {table.kind}")
    return found


def unit_scales(library, path):
    """SI value of one library unit of each quantity."""
    try:
        scales = power_tables.units(library, str(path))
        leakage = kitdata._unit_scale(words(get(library, "leakage_power_unit", "")), "leakage_power_unit")
    except (power_tables.KitPowerError, kitdata.KitDataError) as error:
        raise ReportError(f"{path}: {error}") from None
    return {"time": scales["time"] * 1e-9, "capacitance": scales["capacitance"] * 1e-12,
            "energy": scales["energy"] * 1e-12, "leakage": leakage}


def profile_name(path, text):
    """Mission profile that an aged library's header names."""
    match = _PROFILE.search(text.split("*/", 1)[0])
    if not match:
        raise ReportError(f"aged library {path} names no mission profile in its header comment")
    return match.group(1)


def compare(fresh_path, aged_path):
    """Entries of one cell from its fresh and aged files, and the aged file's profile."""
    fresh_library, fresh_cell, _ = read_cell(fresh_path)
    aged_library, aged_cell, aged_text = read_cell(aged_path)
    if words(fresh_cell.name) != words(aged_cell.name):
        raise ReportError(f"{fresh_path} holds {words(fresh_cell.name)} and {aged_path} "
                          f"holds {words(aged_cell.name)}")

    # refuse units that differ
    for unit in UNITS:
        fresh_unit, aged_unit = get(fresh_library, unit, None), get(aged_library, unit, None)
        if str(fresh_unit) != str(aged_unit):
            raise ReportError(f"{unit} is {fresh_unit} in {fresh_path} and {aged_unit} in {aged_path}")

    # match every table by key
    fresh, aged = tables(fresh_path), tables(aged_path)
    for key in sorted(fresh.keys() - aged.keys(), key=str):
        raise ReportError(f"{fresh[key][2]} is in {fresh_path} but not in {aged_path}")
    for key in sorted(aged.keys() - fresh.keys(), key=str):
        raise ReportError(f"{aged[key][2]} is in {aged_path} but not in {fresh_path}")

    # pair the entries point by point
    cell = words(fresh_cell.name)
    scales = unit_scales(fresh_library, fresh_path)
    entries = []
    for key, (kind, edge, label, indexes, values, quantity) in fresh.items():
        aged_indexes, aged_values = aged[key][3:5]
        if indexes != aged_indexes:
            raise ReportError(f"{label} has other index values in {aged_path} than in {fresh_path}")
        for point, fresh_value, aged_value in zip(_points(indexes), values, aged_values):
            entries.append(Entry(cell=cell, kind=kind, edge=edge, table=label, point=point,
                                 fresh=fresh_value, aged=aged_value, quantity=quantity,
                                 scale=scales[quantity]))
    return entries, profile_name(aged_path, aged_text)


def pairs(root=project.LIBRARIES, path=corners.LIMITS):
    """Library pairs of every cell at every aged corner, and the corner pairs with no file.

    A cell with a file at one corner of a pair but not the other stops the
    report, naming the missing file.
    """
    found, unwritten = [], []
    root = Path(root)
    specified = corners.load(path)
    for name, corner in specified.items():
        if not corner["aged"]:
            continue
        fresh_name = name.removesuffix("_eol")
        if fresh_name not in specified:
            raise ReportError(f"aged corner {name} has no fresh corner {fresh_name} in {path}")
        fresh_files = {file.stem: file for file in sorted((root / fresh_name).glob("*.lib"))}
        aged_files = {file.stem: file for file in sorted((root / name).glob("*.lib"))}
        if not fresh_files and not aged_files:
            unwritten.append((fresh_name, name))
            continue
        for cell in sorted(fresh_files.keys() | aged_files.keys()):
            if cell not in aged_files:
                raise ReportError(f"{cell} has a fresh library {fresh_files[cell]} but no aged library "
                                  f"{root / name / (cell + '.lib')}")
            if cell not in fresh_files:
                raise ReportError(f"{cell} has an aged library {aged_files[cell]} but no fresh library "
                                  f"{root / fresh_name / (cell + '.lib')}")
            found.append(Pair(cell=cell, fresh_corner=fresh_name, aged_corner=name,
                              fresh_path=fresh_files[cell], aged_path=aged_files[cell]))
    return found, unwritten


def read_pairs(root=project.LIBRARIES, path=corners.LIMITS):
    """Pairs with their entries and profiles filled in."""
    found, unwritten = pairs(root, path)
    for pair in found:
        pair.entries, pair.profile = compare(pair.fresh_path, pair.aged_path)
    return found, unwritten


# Statistics

def percentile(values, share):
    """Nearest-rank percentile: the least value that at least this share of values do not exceed."""
    if not values:
        raise ReportError("a percentile of no values")
    ordered = sorted(values)
    rank = max(1, math.ceil(share * len(ordered) - 1e-9))
    return ordered[rank - 1]


def summary(entries):
    """Count, mean, standard deviation, least and greatest D in percent of the usable entries.

    The standard deviation is the sample one, and None below two entries.
    """
    values = [entry.degradation * 100 for entry in entries if not entry.apart]
    if not values:
        return {"count": 0, "mean": None, "deviation": None, "least": None, "greatest": None}
    return {
        "count": len(values),
        "mean": statistics.fmean(values),
        "deviation": statistics.stdev(values) if len(values) > 1 else None,
        "least": min(values),
        "greatest": max(values),
    }


def _margins(values):
    """Greatest, 95th percentile and median of a list of margins."""
    return {"greatest": max(values), "percentile_95": percentile(values, 0.95),
            "median": statistics.median(values)}


def _past(value, median):
    """Whether a margin lies past the median by more than rounding.

    The limit allows for rounding, since 0.033/0.03 - 1 is not exactly 0.1
    in binary, nor 0.033 - 0.03 ns exactly 3 ps, and either would fall
    short of an equal median.
    """
    return value > median + _ROUNDING * max(1.0, abs(median))


def guard_band(entries):
    """Flat margins of one kind that cover every entry, the 95th percentile and the median,
    with the entries that a margin set at the median leaves short, worst first.

    The absolute margins are in the display unit and count every entry. The
    percent margins count the entries with a ratio, and are None for a
    constraint kind or when no entry has a ratio. A constraint kind is short
    of its median absolute margin, and every other kind of its median
    percent margin.
    """
    if not entries:
        raise ReportError("a guard band of no entries")
    kinds = {entry.kind for entry in entries}
    if len(kinds) != 1:
        raise ReportError(f"a guard band over the kinds {sorted(kinds)} at once")
    kind = kinds.pop()
    absolute = kind in CONSTRAINTS
    band = {"kind": kind, "count": len(entries), "absolute": _margins([entry.move for entry in entries]),
            "percent": None, "short": [], "short_median": None}

    # take the percent margins of the entries with a ratio
    usable = [entry for entry in entries if not entry.apart]
    if not absolute and usable:
        band["percent"] = _margins([entry.margin * 100 for entry in usable])
        band["percent"]["count"] = len(usable)

    # pick the entries short of the median, by the absolute margin for a constraint kind
    if not absolute and band["percent"] is None:
        return band
    if absolute:
        median, margins = band["absolute"]["median"], [(entry.move, entry) for entry in entries]
    else:
        median, margins = band["percent"]["median"], [(entry.margin * 100, entry) for entry in usable]
    band["short_median"] = median
    band["short"] = [entry for margin, entry in sorted(margins, key=lambda item: -item[0])
                     if _past(margin, median)]
    return band
