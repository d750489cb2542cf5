# Fresh power against the kit, event by event

import math
import statistics
from dataclasses import dataclass, field

from goagelib import project
from goagelib.liberty import find, get
from goagelib.verify import power_events
from goagelib.verify.power_events import EventError
from goagelib.verify.power_tables import KitPowerError, fit_slope, interpolate, read_table, words

# shares of C VDD^2 that a kit output table may hold
LOAD_SHARES = (0.0, 0.5, 1.0)

# A fitted slope must lie this near a share of VDD^2, in that share's units,
# to be read as holding it.
SHARE_TOLERANCE = 0.05

# An own table at least this share of the sibling's whole event holds the
# whole event itself, and below it a split share. The value lies halfway
# between a half and a whole on a log scale.
WHOLE_RATIO = 1 / math.sqrt(2)

# how many of the largest differences the check prints
LARGEST = 5

# readings of the kit's tables
GATE = "gate"
TWICE = "twice"
OPENSTA = "opensta"


# Kit conventions

@dataclass
class Convention:
    """How the kit's power tables of one cell account for an event."""

    cell: str
    load_share: float
    whole_event: bool = False
    sibling: str = ""
    slopes: tuple = ()
    sibling_ratios: tuple = ()

    def text(self):
        parts = [f"each output table holds {share_text(self.load_share)} of C VDD^2"]
        if self.sibling:
            held = "the whole" if self.whole_event else "a share of the"
            parts.append(f"each output of an event that moves two holds {held} event, "
                         f"against the sibling {self.sibling}")
        return ", and ".join(parts)


def share_text(share):
    return {0.0: "none", 0.5: "half", 1.0: "all"}.get(share, f"{share:g}")


def committed(cell, folder=None):
    """Convention that the cell's description commits in its [kit_power] section."""
    path = (folder or project.CELLS) / f"{cell}.toml"
    if not path.is_file():
        raise KitPowerError(f"no description {path} commits a kit power convention for {cell}")
    data = project.read_toml(path, "cell description", KitPowerError).get("kit_power")
    if not isinstance(data, dict):
        raise KitPowerError(f"{path} commits no [kit_power] convention")
    share = data.get("load_share")
    if share not in LOAD_SHARES:
        raise KitPowerError(f"{path}: [kit_power] load_share {share!r} is not one of {LOAD_SHARES}")
    whole = data.get("whole_event", False)
    sibling = data.get("sibling", "")
    if not isinstance(whole, bool) or not isinstance(sibling, str) or (whole and not sibling):
        raise KitPowerError(f"{path}: [kit_power] needs a true or false whole_event with the sibling "
                            f"that decides it")
    return Convention(cell=cell, load_share=float(share), whole_event=whole, sibling=sibling,
                      slopes=tuple(data.get("slopes", ())), sibling_ratios=tuple(data.get("sibling_ratios", ())))


def supply(library, source):
    """Nominal supply of a library in volts."""
    try:
        return float(words(get(library, "nom_voltage", None)))
    except ValueError:
        raise KitPowerError(f"{source} gives no nom_voltage that can be read") from None


def output_slopes(library, cell_group, scales):
    """Fitted load slope in pJ/pF of every output power table that has two loads or more."""
    slopes = []
    for group in power_events.power_groups(cell_group):
        if group["direction"] != "output":
            continue
        for kind, table in group["tables"].items():
            values = read_table(library, table, scales)
            if len(values["loads"]) > 1:
                slopes.append((f"{group['pin']} from {group['related']} {kind}", fit_slope(values)))
    return slopes


def load_share(library, cell_group, scales, vdd):
    """Share of C VDD^2 that every output table of a kit cell holds, and the slopes it rests on."""
    name = words(cell_group.name)
    slopes = output_slopes(library, cell_group, scales)
    if not slopes:
        raise KitPowerError(f"kit cell {name} has no output power table with two loads, so its load share "
                            f"can't be read")
    shares = set()
    for label, slope in slopes:
        share = slope / (vdd * vdd)
        nearest = min(LOAD_SHARES, key=lambda value: abs(value - share))
        if abs(share - nearest) > SHARE_TOLERANCE:
            raise KitPowerError(f"kit cell {name} {label} rises by {slope:.4f} pJ/pF with load, which is "
                                f"{share:.3f} of VDD^2 and none of {', '.join(f'{value:g}' for value in LOAD_SHARES)}")
        shares.add(nearest)
    if len(shares) > 1:
        raise KitPowerError(f"kit cell {name} mixes the load shares {sorted(shares)} between its output tables")
    return shares.pop(), [slope for _, slope in slopes]


def _first_point(values):
    return (values["slews"][0] if values["slews"] else None, values["loads"][0] if values["loads"] else None)


def _event_key(event, names):
    return (event.pin, event.edge, tuple((name, level) for name, level in event.before if name in names))


def sibling_ratios(library, cell_group, sibling_library, sibling_group, scales, vdd, share, sibling_share):
    """Each own output table of an event that moves two outputs, over the sibling's table of that event.

    Both are taken at the first index point of the own table, each less
    its load share.
    """
    own_model = power_events.behaviour(cell_group)
    sibling_model = power_events.behaviour(sibling_group)
    common = (set(own_model.inputs) | set(own_model.functions)) & (set(sibling_model.inputs)
                                                                    | set(sibling_model.functions))
    sibling_events = {_event_key(event, common): event for event in power_events.events(sibling_model)}
    own_groups = power_events.power_groups(cell_group)
    sibling_groups = power_events.power_groups(sibling_group)

    ratios = []
    for event in power_events.events(own_model):
        if len(event.switched) < 2:
            continue
        match = sibling_events.get(_event_key(event, common))
        if match is None or len(match.switched) != 1:
            raise KitPowerError(f"sibling {words(sibling_group.name)} has no event like {event.label()} "
                                f"that moves one output")
        own, uncovered = power_events.charges(own_groups, event)
        theirs, sibling_uncovered = power_events.charges(sibling_groups, match)
        theirs = [charge for charge in theirs if charge.output]
        if uncovered or sibling_uncovered or len(theirs) != 1:
            raise KitPowerError(f"{event.label()} is not charged on every output of both cells")
        sibling_values = read_table(sibling_library, theirs[0].group["tables"][theirs[0].table], scales)
        for charge in own:
            if not charge.output:
                continue
            values = read_table(library, charge.group["tables"][charge.table], scales)
            slew, load = _first_point(values)
            mine, other = interpolate(values, slew, load), interpolate(sibling_values, slew, load)
            if mine is None or other is None:
                raise KitPowerError(f"the tables of {event.label()} don't reach slew {slew} ns and load {load} pF "
                                    f"in both cells")
            mine -= share * (load or 0.0) * vdd * vdd
            other -= sibling_share * (load or 0.0) * vdd * vdd
            if other <= 0:
                raise KitPowerError(f"sibling {words(sibling_group.name)} holds no positive energy for "
                                    f"{match.label()} at slew {slew} ns and load {load} pF")
            ratios.append((f"{event.label()} on {charge.output}", mine / other))
    if not ratios:
        raise KitPowerError(f"kit cell {words(cell_group.name)} has no event that moves two outputs")
    return ratios


def derive(library, cell_group, scales, vdd, sibling_group=None, sibling_library=None):
    """Convention of a kit cell read from the kit's tables alone, with the evidence.

    The sibling, a kit cell with one output and the same storage, decides
    whether each output of a two-output event holds the whole event.
    """
    name = words(cell_group.name)
    share, slopes = load_share(library, cell_group, scales, vdd)
    convention = Convention(cell=name, load_share=share, slopes=(min(slopes), max(slopes)))
    if sibling_group is None:
        return convention, []
    sibling_library = sibling_library if sibling_library is not None else library
    sibling = words(sibling_group.name)
    sibling_share, _ = load_share(sibling_library, sibling_group, scales, vdd)
    ratios = sibling_ratios(library, cell_group, sibling_library, sibling_group, scales, vdd, share, sibling_share)
    wholes = {ratio >= WHOLE_RATIO for _, ratio in ratios}
    if len(wholes) > 1:
        raise KitPowerError(f"kit cell {name} holds a whole event on some outputs and a share on others "
                            f"against {sibling}")
    values = [ratio for _, ratio in ratios]
    convention.whole_event = wholes.pop()
    convention.sibling = sibling
    convention.sibling_ratios = (min(values), max(values))
    return convention, ratios


# Event energies

@dataclass
class CellEvents:
    """Event entries of one cell under one reading."""

    cell: str
    reading: str
    events: int = 0
    compared: int = 0
    errors: list = field(default_factory=list)
    signed: list = field(default_factory=list)
    differences: list = field(default_factory=list)
    both_zero: int = 0
    kit_zero: int = 0
    left_out: list = field(default_factory=list)

    @property
    def median(self):
        return statistics.median(self.errors) if self.errors else None


class _Tables:
    """Tables of one library, each read once."""

    def __init__(self, library, scales):
        self.library = library
        self.scales = scales
        self.read = {}

    def __call__(self, charge):
        key = (id(charge.group), charge.table)
        if key not in self.read:
            self.read[key] = read_table(self.library, charge.group["tables"][charge.table], self.scales)
        return self.read[key]


def event_energy(found, tables, slew, load, share=0.0, vdd=0.0, whole=False):
    """Energy of an event in pJ at a slew and load, or None outside a table's index.

    Each output table loses its share of C VDD^2, and where each output
    holds the whole event the outputs' sum counts it once.
    """
    inputs, outputs = 0.0, []
    for charge in found:
        values = tables(charge)
        value = interpolate(values, slew, load)
        if value is None:
            return None
        if charge.output:
            outputs.append(value - (share * load * vdd * vdd if values["loads"] else 0.0))
        else:
            inputs += value
    if whole and len(outputs) > 1:
        return inputs + sum(outputs) / len(outputs)
    return inputs + sum(outputs)


def _grid(kit_found, kit_tables, project_found, project_tables):
    """Slews and loads of the event's points, or None where neither library charges a table.

    They come from the kit's first charged table with a load axis, else
    with a slew axis, and from the project's tables where the kit charges
    scalars alone.
    """
    candidates = [tables(charge) for tables, found in ((kit_tables, kit_found), (project_tables, project_found))
                  for charge in found]
    if not candidates:
        return None
    for axis in ("loads", "slews"):
        for values in candidates:
            if values[axis]:
                return values["slews"], values["loads"]
    return [], []


def _names(found):
    return ", ".join(f"{charge.group['pin']}" + (f" from {charge.group['related']}" if charge.group["related"] else "")
                     + (f" when {charge.group['when']}" if charge.group["when"] is not None else "")
                     + f" {charge.table}" for charge in found) or "nothing"


def compare_cell(name, kit_library, kit_cell, kit_scales, project_library, project_cell, project_scales,
                 convention, vdd, reading=GATE, default_always=False):
    """Event entries of one cell, the project's sum against the kit's under a reading.

    GATE takes the kit's load share out and counts an event held whole on
    each output once. TWICE takes the load share out and counts every
    output. OPENSTA takes every table as written. default_always charges
    an input group without a when on every edge, as OpenSTA does.
    """
    result = CellEvents(cell=name, reading=reading)
    try:
        model = power_events.behaviour(kit_cell)
        own = power_events.behaviour(project_cell)
    except EventError as error:
        raise KitPowerError(str(error)) from None
    if (set(model.inputs), set(model.functions)) != (set(own.inputs), set(own.functions)):
        raise KitPowerError(f"{name}: the project's pins differ from the kit's")
    kit_groups = power_events.power_groups(kit_cell)
    project_groups = power_events.power_groups(project_cell)
    kit_tables = _Tables(kit_library, kit_scales)
    project_tables = _Tables(project_library, project_scales)
    share = convention.load_share if reading != OPENSTA else 0.0
    whole = convention.whole_event and reading == GATE

    for event in power_events.events(model):
        result.events += 1
        try:
            kit_found, kit_uncovered = power_events.charges(kit_groups, event, default_always)
            project_found, project_uncovered = power_events.charges(project_groups, event, default_always)
        except EventError as error:
            raise KitPowerError(f"{name}: {error}") from None

        # leave out an event whose output move one library doesn't charge
        if project_uncovered or kit_uncovered:
            outputs = ", ".join(sorted(set(project_uncovered) | set(kit_uncovered)))
            if project_uncovered and kit_uncovered:
                reason = f"neither library charges a table on {outputs}"
            else:
                reason = f"{'the project' if project_uncovered else 'the kit'} charges no table on {outputs}"
            result.left_out.append(f"{event.label()}: {reason}")
            continue
        grid = _grid(kit_found, kit_tables, project_found, project_tables)
        if grid is None:
            result.left_out.append(f"{event.label()}: neither library charges a table")
            continue

        # compare the sums at every grid point
        result.compared += 1
        slews, loads = grid
        for slew in slews or [None]:
            for load in loads or [None]:
                kit_value = event_energy(kit_found, kit_tables, slew, load or 0.0, share, vdd, whole)
                project_value = event_energy(project_found, project_tables, slew, load or 0.0)
                if kit_value is None or project_value is None:
                    raise KitPowerError(f"{name} {event.label()}: the tables charged ({_names(project_found)}) "
                                        f"don't reach slew {slew} ns and load {load} pF")
                if kit_value == 0 and project_value == 0:
                    result.both_zero += 1
                    continue
                if kit_value == 0:
                    result.kit_zero += 1
                error = _signed(project_value, kit_value)
                result.errors.append(abs(error))
                result.signed.append(error)
                result.differences.append({
                    "difference": (project_value - kit_value) * 1e3, "project": project_value * 1e3,
                    "kit": kit_value * 1e3, "error": error, "slew": slew, "load": load,
                    "event": f"{name} {event.label()}", "kit_tables": _names(kit_found),
                    "project_tables": _names(project_found)})
    return result


def _signed(project_value, kit_value):
    if kit_value == 0:
        return math.inf if project_value >= 0 else -math.inf
    return (project_value - kit_value) / abs(kit_value) * 100.0


def largest(results, count=LARGEST):
    """Entries with the largest differences in fJ, largest first, ties in event order."""
    entries = [entry for result in results for entry in result.differences]
    order = sorted(range(len(entries)), key=lambda position: (-abs(entries[position]["difference"]), position))
    return [entries[position] for position in order[:count]]


def difference_text(entry):
    where = ", ".join(part for part in (f"slew {entry['slew']:g} ns" if entry["slew"] is not None else "",
                                        f"load {entry['load']:g} pF" if entry["load"] is not None else "") if part)
    return (f"{entry['event']} at {where}: project {entry['project']:.3f} fJ, kit {entry['kit']:.3f} fJ, "
            f"{entry['difference']:+.3f} fJ")


def library_cell(library, name):
    cell = find(library, "cell", name)
    if cell is None:
        raise KitPowerError(f"cell {name} is not in the library")
    return cell


def project_slopes(library, cell_group, scales):
    """Range of the project's own fitted output slopes in pJ/pF, or None without a table of two loads."""
    slopes = [slope for _, slope in output_slopes(library, cell_group, scales)]
    return (min(slopes), max(slopes)) if slopes else None
