# Toggling flip-flop power check

import itertools
import math
import re
from pathlib import Path

import numpy as np

from goagelib import corners, kit, logic, ngspice, project
from goagelib.char import bench, kitdata, lookup, measure
from goagelib.liberty import LibertyError, find, find_all, get, parse, unquote
from goagelib.verify import paths
from goagelib.verify.aging_order import AgingOrderError, capacitance_scale

ROOT = project.ROOT
SCRIPT = ROOT / "sta" / "power.tcl"
DESIGN = ROOT / "sta" / "designs" / "toggle.v"
LIMITS = ROOT / "signoff" / "goagelib.limits.toml"
NETLIST = paths.NETLIST

CELL = "sg13g2_dfrbp_2"

# clock period, transition of clk and d, and load on q and q_n, in seconds and farads
PERIOD = 2e-9
SLEW = 0.1e-9
LOAD = 10e-15

# Average over an even number of cycles, since D repeats every two. The
# warm-up lets the operating point's state give way to the toggling one.
WARMUP_CYCLES = 4
CYCLES = 8

# ngspice step cap on the whole run, in seconds
MAX_STEP = 2.5e-12

# OpenSTA and ngspice agree within this share of the ngspice power. Of it,
# 5.7% is known. OpenSTA weights each hidden-power group by the chance of its
# when under independent duties, while the run meets only D unlike Q at a
# clock rise and D equal to Q at a fall, and the tables of sg13g2_dfrbp_2 at
# typ_1p20V_25C put OpenSTA that far above the run for it. weighting_difference
# gives the figure for any library. The rest takes 5% for the table entries,
# which the power-points check lets lie 5% off a direct run, and 1% for the
# run, whose D edge on the clock's fall moves it by 0.2% and a halved step by
# under 0.01%. A capture written whole on both Q and Q_N puts OpenSTA 51% above.
BOUND = 0.12

# the toggling pins, their toggles per cycle, and the duty of every pin that OpenSTA sees
TOGGLES = {"CLK": 2, "D": 1}
DUTIES = {"CLK": 0.5, "D": 0.5, "RESET_B": 1.0, "Q": 0.5, "Q_N": 0.5}

# Edges of the run over its two-cycle pattern, with the pins' levels before
# each. Each clock rise captures D unlike Q, so only the output groups count
# it, and D toggles as the clock falls, when D equals Q.
RUN_EDGES = (
    ("CLK", "rise", {"D": 1, "RESET_B": 1, "Q": 0, "Q_N": 1}),
    ("CLK", "fall", {"D": 1, "RESET_B": 1, "Q": 1, "Q_N": 0}),
    ("D", "fall", {"CLK": 0, "RESET_B": 1, "Q": 1, "Q_N": 0}),
    ("CLK", "rise", {"D": 0, "RESET_B": 1, "Q": 1, "Q_N": 0}),
    ("CLK", "fall", {"D": 0, "RESET_B": 1, "Q": 0, "Q_N": 1}),
    ("D", "rise", {"CLK": 0, "RESET_B": 1, "Q": 0, "Q_N": 1}),
)

# every node of the flip-flop by subcircuit port
CONNECTIONS = {"Q": "q", "Q_N": "q_n", "CLK": "clk", "D": "d", "RESET_B": "reset_b",
               "VDD": "VDD", "VSS": "VSS"}

_NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
_LINE = re.compile(rf"power internal {_NUMBER} switching {_NUMBER} leakage {_NUMBER} total {_NUMBER}")
PARTS = ("internal", "switching", "leakage", "total")

# parts may differ from the total by rounding of the printed line alone
_SUM_SHARE = 1e-5

class StaPowerError(RuntimeError):
    """A power check that can't run or whose output can't be read."""


def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


def _microwatts(value):
    return f"{value * 1e6:.3f} uW"


# Library reading

def library_header(path):
    """Time scale, thresholds and the scales of capacitance and energy of a library."""
    try:
        header = paths.library_header(path)
    except paths.PathError as error:
        raise StaPowerError(str(error)) from error
    library = parse(path)
    try:
        header["capacitance_scale"] = capacitance_scale(library, path)
        voltage = kitdata._unit_scale(get(library, "voltage_unit"), "voltage_unit")
    except (AgingOrderError, kitdata.KitDataError, LibertyError) as error:
        raise StaPowerError(f"library {path} can't be read: {error}") from error

    # take energy in the capacitance unit times the voltage unit squared
    header["energy_scale"] = header["capacitance_scale"] * voltage * voltage
    return header


def _numbers(attribute, what):
    """Floats of an index or values attribute, across its quoted rows."""
    text = ",".join(unquote(str(value)) for value in attribute.values)
    try:
        numbers = [float(field) for field in text.replace("\\", "").split(",") if field.strip()]
    except ValueError:
        raise StaPowerError(f"{what} holds a field that is not a number") from None
    if not numbers or not all(math.isfinite(number) for number in numbers):
        raise StaPowerError(f"{what} holds no finite numbers")
    return numbers


def _table(library, table, header, where):
    """Slews in seconds, loads in farads and energies in joules of one power table."""
    name = unquote(str(table.name))
    template = find(library, "power_lut_template", name)
    if template is None:
        raise StaPowerError(f"{where}: template {name} is no power_lut_template of the library")

    # take each index from the table, or else from its template
    indexes = []
    for number, scale in ((1, header["time_scale"]), (2, header["capacitance_scale"])):
        if get(template, f"variable_{number}", None) is None:
            break
        found = table.attributes(f"index_{number}") or template.attributes(f"index_{number}")
        if not found:
            raise StaPowerError(f"{where}: index_{number} is given by neither the table nor {name}")
        indexes.append([value * scale for value in _numbers(found[0], f"{where} index_{number}")])

    # split the values into rows of the last index's length
    found = table.attributes("values")
    if len(found) != 1 or not indexes:
        raise StaPowerError(f"{where}: the table holds no values or no index")
    flat = [value * header["energy_scale"] for value in _numbers(found[0], f"{where} values")]
    width = len(indexes[-1])
    height = len(indexes[0]) if len(indexes) == 2 else 1
    if len(flat) != width * height:
        raise StaPowerError(f"{where}: {len(flat)} values for {height} by {width} index points")
    return {"indexes": indexes, "rows": [flat[start:start + width] for start in range(0, len(flat), width)]}


def power_groups(path, header=None, cell=CELL):
    """Every internal_power group of a cell, with its pin, related pin, when and tables."""
    header = header or library_header(path)
    try:
        library = parse(path)
    except (OSError, LibertyError) as error:
        raise StaPowerError(f"library {path} can't be read: {error}") from error
    found = find(library, "cell", cell)
    if found is None:
        raise StaPowerError(f"library {path} holds no cell {cell}")
    groups = []
    for pin in find_all(found, "pin"):
        for number, group in enumerate(find_all(pin, "internal_power")):
            related = get(group, "related_pin", None)
            when = get(group, "when", None)
            where = f"{path}: pin {pin.name} internal_power {number + 1}"
            tables = {table.kind: _table(library, table, header, where) for table in group.groups()
                      if table.kind in ("rise_power", "fall_power")}
            groups.append({"pin": str(pin.name), "related_pin": unquote(related) if related else None,
                           "when": unquote(when) if when else None, "tables": tables})
    return groups


def interpolate(table, point):
    """Linear or bilinear interpolation of a table inside its grid, as OpenSTA reads it."""
    try:
        return lookup.interpolate(table["indexes"], table["rows"], point)
    except ValueError as error:
        raise StaPowerError(str(error)) from None


# Hidden-power weighting

def chance(when, duties=DUTIES):
    """Chance that a when holds with every pin independent at its duty, as OpenSTA takes it."""
    try:
        pins = sorted(logic.names(when))
    except ValueError as error:
        raise StaPowerError(f"when '{when}' can't be read: {error}") from None
    unknown = [pin for pin in pins if pin not in duties]
    if unknown:
        raise StaPowerError(f"when '{when}' reads {', '.join(unknown)}, which have no duty")
    total = 0.0
    for levels in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, levels))
        if logic.evaluate(when, values):
            total += math.prod(duties[pin] if level else 1 - duties[pin] for pin, level in values.items())
    return total


def _hidden_groups(groups):
    return [group for group in groups if group["related_pin"] is None and group["pin"] in TOGGLES]


def _holds(when, levels):
    """True when a group's when holds at the levels of a run edge; no when always holds."""
    if when is None:
        return True
    try:
        return bool(logic.evaluate(when, levels))
    except ValueError as error:
        raise StaPowerError(f"when '{when}' can't be judged at a run edge: {error}") from None


def _energy(group, direction, slew):
    table = group["tables"].get(f"{direction}_power")
    return interpolate(table, (slew,)) if table is not None else 0.0


def weighting_difference(groups, period=PERIOD, slew=SLEW):
    """Hidden power that OpenSTA's duty weighting adds over the run's own edges, in watts.

    OpenSTA takes the mean of a group's rise and fall energy, a missing table
    as zero, times the chance of its when and the pin's toggles. The run
    meets the edges of RUN_EDGES, each taking every group whose when holds.
    """
    hidden = _hidden_groups(groups)
    weighted = 0.0
    for group in hidden:
        when = group["when"] or "1"
        mean = (_energy(group, "rise", slew) + _energy(group, "fall", slew)) / 2
        weighted += mean * chance(when) * TOGGLES[group["pin"]] / period

    # take the energy of every group that holds at each edge of the two-cycle pattern
    run = 0.0
    for pin, direction, levels in RUN_EDGES:
        for group in hidden:
            if group["pin"] == pin and _holds(group["when"], levels):
                run += _energy(group, direction, slew)
    return weighted - run / (2 * period)


# OpenSTA side

def parse_sta(text):
    """Internal, switching, leakage and total power in watts from the script's output.

    The output must hold the one result line and nothing else but blank lines,
    and the parts must add up to the total.
    """
    found = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _LINE.fullmatch(line.strip())
        if not match:
            raise StaPowerError(f"unparsed OpenSTA output line {number}: {line.strip()!r}")
        if found is not None:
            raise StaPowerError("OpenSTA printed the power line twice")
        found = dict(zip(PARTS, (float(value) for value in match.groups())))
    if found is None:
        raise StaPowerError("OpenSTA printed no power line")
    parts = found["internal"] + found["switching"] + found["leakage"]
    if found["total"] <= 0 or abs(parts - found["total"]) > _SUM_SHARE * found["total"]:
        raise StaPowerError(f"OpenSTA's parts add up to {parts:.6e} W, not its total {found['total']:.6e} W")
    return found


def run_sta(library, period_units, slew_units, load_units, design=DESIGN, script=SCRIPT):
    """Text that power.tcl prints for a library, in the library's units."""
    return paths.run_script(script, library, {
        "GOAGELIB_POWER_LIBERTY": str(Path(library).resolve()),
        "GOAGELIB_POWER_DESIGN": str(Path(design).resolve()),
        "GOAGELIB_POWER_PERIOD": f"{period_units:.6g}",
        "GOAGELIB_POWER_SLEW": f"{slew_units:.6g}",
        "GOAGELIB_POWER_LOAD": f"{load_units:.6g}"}, StaPowerError)


def sta_power(library, header=None, period=PERIOD, slew=SLEW, load=LOAD):
    """OpenSTA's power parts in watts for a period, slew and load in seconds and farads."""
    header = header or library_header(library)
    return parse_sta(run_sta(library, period / header["time_scale"], slew / header["time_scale"],
                             load / header["capacitance_scale"]))


# ngspice side

def render(netlist, corner, header, period=PERIOD, slew=SLEW, load=LOAD, cell=CELL):
    """Deck text of the toggling flip-flop at a corner."""
    try:
        ports = paths.subcircuit_ports(netlist, cell)
    except paths.PathError as error:
        raise StaPowerError(str(error)) from error
    unknown = [port for port in ports if port not in CONNECTIONS]
    if unknown:
        raise StaPowerError(f"netlist {netlist}: {cell} has ports {', '.join(unknown)} "
                            f"that the toggle bench does not wire")
    ramp = paths.ramp_length(slew, header)
    if not 0 < ramp < period / 4:
        raise StaPowerError(f"a ramp of {ramp:.4g} s does not fit a period of {period:.4g} s")

    # Start the clock a quarter period in, and toggle D from the first clock
    # fall on, with its edge on the clock's. Both pulses keep their crossings
    # at the middle of each ramp half a period and a period apart.
    clock = {"delay": f"{period / 4:.6g}", "width": f"{period / 2 - ramp:.6g}", "period": f"{period:.6g}"}
    data = {"delay": f"{period * 3 / 4:.6g}", "width": f"{period - ramp:.6g}", "period": f"{2 * period:.6g}"}

    return bench._environment.get_template("toggle.sp.j2").render(
        title=f"{cell} toggling at {corner['name']}",
        **kit.deck_corner(corner, netlist),
        ramp=f"{ramp:.6g}",
        clock=clock,
        data=data,
        load=f"{load:.6g}",
        nodes=[CONNECTIONS[port] for port in ports],
        cell=cell,
    )


def _toggles(time, voltage, level, start, stop):
    """Rises and falls of a waveform through a level between two times."""
    inside = (time >= start) & (time <= stop)
    above = voltage[inside] >= level
    return int(np.sum(~above[:-1] & above[1:])), int(np.sum(above[:-1] & ~above[1:]))


def simulate(netlist, corner, header, period=PERIOD, slew=SLEW, load=LOAD, max_step=MAX_STEP):
    """Supply power in watts averaged over whole cycles, after the outputs are seen to toggle."""
    deck = render(netlist, corner, header, period, slew, load)
    title = deck.splitlines()[0]
    vdd = corner["vdd"]
    start = WARMUP_CYCLES * period
    stop = (WARMUP_CYCLES + CYCLES) * period
    circuit = ngspice.session().load(deck)
    waves = circuit.transient({}, max_step, stop, max_step, ["v(q)", "v(q_n)", "i(vvdd)"])
    time = waves["time"]

    # check that each output rises and falls once every two cycles in the window
    for output in ("q", "q_n"):
        rises, falls = _toggles(time, waves[f"v({output})"], vdd / 2, start, stop)
        if rises != CYCLES // 2 or falls != CYCLES // 2:
            raise StaPowerError(f"{title}: {output} rose {rises} and fell {falls} times in {CYCLES} cycles, "
                                f"not {CYCLES // 2} each")

    # average the supply power over the window
    try:
        charge = measure.integral(time, waves["i(vvdd)"], start, stop)
    except measure.MeasurementError as error:
        raise StaPowerError(f"{title}: {error}") from error
    return -vdd * charge / (stop - start)


# Comparison

def default_netlist(corner_name, cell=CELL):
    return ROOT / NETLIST.format(corner=corner_name, cell=cell)


def compare(sta, spice, weighting=None, bound=BOUND):
    """Item of OpenSTA's power parts against the average supply power of the run, in watts."""
    if not spice > 0:
        raise StaPowerError(f"the ngspice average power is {spice:.4g} W, not above zero")
    error = (sta["total"] - spice) / spice
    figures = (f"OpenSTA total {_microwatts(sta['total'])} (internal {_microwatts(sta['internal'])}, "
               f"switching {_microwatts(sta['switching'])}, leakage {sta['leakage'] * 1e9:.3f} nW), "
               f"ngspice {_microwatts(spice)}, error {error * 100:+.2f}%")
    if weighting is not None:
        figures += f" (when weighting alone {weighting / spice * 100:+.2f}%)"
    figures += f", bound {bound * 100:g}%"
    return _item(f"power of {CELL} toggling every cycle", abs(error) <= bound, figures,
                 sta=sta, ngspice=spice, error=error, weighting=weighting)


def check(library, corner_name, netlist=None, max_step=MAX_STEP, bound=BOUND):
    """Items of the toggling flip-flop power check of a library at a corner.

    The netlist defaults to the project's build/netlist/CORNER/sg13g2_dfrbp_2.sp.
    Raises StaPowerError, or ngspice.SimulationError, when either side can't run.
    """
    corner = corners.get(corner_name, LIMITS)
    netlist = Path(netlist) if netlist is not None else default_netlist(corner_name)
    if not netlist.is_file():
        raise StaPowerError(f"netlist {netlist} not found")
    if not Path(library).is_file():
        raise StaPowerError(f"library {library} not found")
    header = library_header(library)
    sta = sta_power(library, header)
    weighting = weighting_difference(power_groups(library, header))
    spice = simulate(netlist, corner, header, max_step=max_step)
    return [compare(sta, spice, weighting, bound)]
