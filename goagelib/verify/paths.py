# Timed path check

import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from goagelib import corners, kit, ngspice, project
from goagelib.char import characterize, history, measure
from goagelib.liberty import LibertyError, get, parse
from goagelib.verify.aging_order import AgingOrderError, time_scale

ROOT = project.ROOT
SCRIPT = ROOT / "sta" / "path.tcl"
DESIGN = ROOT / "sta" / "designs" / "path.v"
DECKS = ROOT / "decks"
LIMITS = ROOT / "signoff" / "goagelib.limits.toml"
NETLIST = "build/netlist/{corner}/{cell}.sp"

CELL = "sg13g2_dfrbp_2"

# OpenSTA and ngspice agree within this share of the ngspice delay
BOUND = 0.10

# clock transition, and the ngspice step cap on the whole run, in seconds
SLEW = 0.1e-9
MAX_STEP = 2.5e-12

# clock period of the setup slack that OpenSTA reports, in seconds
PERIOD = 2e-9

# stimulus timing in seconds: reset ends, clock rises, clock falls, clock
# rises again, and the run ends a settle time later. Data rises before the
# first clock edge and falls before the second, each ramp ending the
# clock-to-output history's time before the clock's ramp starts.
RESET_END = 1e-9
FIRST_CLOCK = 4e-9
CLOCK_FALL = 6.5e-9
SECOND_CLOCK = 9e-9
SETTLE = 2.5e-9
PROLOGUE_EDGE = 50e-12

# ff2 D must sit within this share of the supply of its rail before each clock edge
SETTLED = 0.1

# every node of the two instances by subcircuit port
CONNECTIONS = {
    "ff1": {"Q": "ff2_d", "Q_N": "ff1_qn", "CLK": "clk", "D": "d", "RESET_B": "reset_b",
            "VDD": "VDD", "VSS": "VSS"},
    "ff2": {"Q": "q", "Q_N": "ff2_qn", "CLK": "clk", "D": "ff2_d", "RESET_B": "reset_b",
            "VDD": "VDD", "VSS": "VSS"},
}

_LINE = re.compile(r"path (rise|fall) arrival (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?) "
                   r"slew (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
_SLACK = re.compile(r"path (rise|fall) slack (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?|none)")

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(DECKS)),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


class PathError(RuntimeError):
    """A timed path check that can't run or whose output can't be read."""


def _item(name, passed, figures, **details):
    return {"name": name, "passed": passed, "figures": figures, **details}


# Library header

def library_header(path):
    """Time scale and the thresholds of a library that both sides need."""
    try:
        library = parse(path)
        scale = time_scale(library, path)
        header = {
            "time_scale": scale,
            "input_rise": float(get(library, "input_threshold_pct_rise")),
            "output_rise": float(get(library, "output_threshold_pct_rise")),
            "output_fall": float(get(library, "output_threshold_pct_fall")),
            "slew_lower": float(get(library, "slew_lower_threshold_pct_rise")),
            "slew_upper": float(get(library, "slew_upper_threshold_pct_rise")),
            "slew_derate": float(get(library, "slew_derate_from_library", "1")),
        }
    except (OSError, LibertyError, AgingOrderError, ValueError) as error:
        raise PathError(f"library {path} can't be read: {error}") from error
    if not 0 <= header["slew_lower"] < header["slew_upper"] <= 100:
        raise PathError(f"library {path} has slew thresholds {header['slew_lower']:g}% "
                        f"and {header['slew_upper']:g}%")
    return header


def ramp_length(slew, header):
    """Full length of a straight ramp whose transition in Liberty's terms is slew."""
    share = (header["slew_upper"] - header["slew_lower"]) / 100.0
    return slew * header["slew_derate"] / share


# OpenSTA side

def parse_sta(text):
    """Arrival, slew and setup slack at ff2/D of each data edge, in the library's time unit.

    Every line that is not blank must be one of the four result lines, and
    each must appear exactly once. A slack is None where no setup check holds.
    """
    found = {"rise": {}, "fall": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        arrival = _LINE.fullmatch(line.strip())
        slack = _SLACK.fullmatch(line.strip())
        if arrival:
            edge, values = arrival.group(1), {"arrival": float(arrival.group(2)),
                                              "slew": float(arrival.group(3))}
        elif slack:
            edge = slack.group(1)
            values = {"slack": None if slack.group(2) == "none" else float(slack.group(2))}
        else:
            raise PathError(f"unparsed OpenSTA output line {number}: {line.strip()!r}")
        if set(values) & set(found[edge]):
            raise PathError(f"OpenSTA printed the {edge} edge's {' and '.join(values)} twice")
        found[edge].update(values)
    for edge, values in found.items():
        missing = [name for name in ("arrival", "slack") if name not in values]
        if missing:
            raise PathError(f"OpenSTA printed no {edge} {' or '.join(missing)}")
    return found


def run_script(script, library, variables, error=None):
    """Standard output of an OpenSTA script that takes its inputs from the environment.

    `variables` maps environment names to their text. A missing `sta` or
    library, or a failing run, raises `error` (PathError by default).
    """
    error = error or PathError
    program = shutil.which("sta")
    if program is None:
        raise error(f"sta is not on PATH ({os.environ.get('PATH', '')!r})")
    if not Path(library).is_file():
        raise error(f"library {library} not found")
    environment = dict(os.environ, **variables)
    run = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)],
                         env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        message = " | ".join(line for line in (run.stdout + run.stderr).splitlines() if line.strip())
        raise error(f"sta exit {run.returncode} on {library}: {message[-600:] or 'no output'}")
    return run.stdout


def run_sta(library, slew_units, design=DESIGN, script=SCRIPT, period_units=None):
    """Text that path.tcl prints for a library, a clock transition and a period in library units.

    Without a period the clock takes PERIOD in nanoseconds.
    """
    period = period_units if period_units is not None else PERIOD / 1e-9
    return run_script(script, library, {
        "GOAGELIB_PATH_LIBERTY": str(Path(library).resolve()),
        "GOAGELIB_PATH_DESIGN": str(Path(design).resolve()),
        "GOAGELIB_PATH_SLEW": f"{slew_units:.6g}",
        "GOAGELIB_PATH_PERIOD": f"{period:.6g}"})


def sta_results(library, slew, header=None):
    """Arrival and setup slack at ff2/D of each data edge in seconds, for a clock transition in seconds."""
    header = header or library_header(library)
    scale = header["time_scale"]
    result = parse_sta(run_sta(library, slew / scale, period_units=PERIOD / scale))
    return {edge: {"arrival": values["arrival"] * scale,
                   "slack": None if values["slack"] is None else values["slack"] * scale}
            for edge, values in result.items()}


def sta_arrivals(library, slew, header=None):
    """Arrival at ff2/D of each data edge in seconds, for a clock transition in seconds."""
    return {edge: values["arrival"] for edge, values in sta_results(library, slew, header).items()}


# ngspice side

def subcircuit_ports(netlist, cell=CELL):
    """Port order of a cell's subcircuit in a netlist file."""
    path = Path(netlist)
    if not path.is_file():
        raise PathError(f"netlist {netlist} not found")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise PathError(f"netlist {netlist} holds no subcircuit {cell}")


def _pwl(points, vdd):
    return " ".join(f"{time:.6g} {vdd if level else 0:.6g}" for time, level in points)


def _step(time, before, after):
    """Points of one prologue edge from level before to level after."""
    return [(time, before), (time + PROLOGUE_EDGE, after)]


def data_history(cell=CELL):
    """Name and time of the history that ff1's data takes before each clock edge.

    It is the first history of the cell's clock-to-output ranking in which
    an input moves, since the path's data must move between the edges.
    """
    ranking = history.ranking(characterize.description(cell), "clock_to_output")
    name = next((name for name in ranking if name != "held"), None)
    if name is None:
        raise PathError(f"cells/{cell}.toml ranks no clock-to-output history in which data moves")
    return name, history.HISTORY_TIMES[name]


def render(netlist, corner, slew, header, cell=CELL):
    """Deck text of the path at a corner, with the clock transition slew in seconds."""
    ports = subcircuit_ports(netlist, cell)
    vdd = corner["vdd"]
    ramp = ramp_length(slew, header)
    _, before = data_history(cell)

    # wire both instances by port name
    instances = []
    for name, connections in CONNECTIONS.items():
        unknown = [port for port in ports if port not in connections]
        if unknown:
            raise PathError(f"netlist {netlist}: {cell} has ports {', '.join(unknown)} "
                            f"that the path bench does not wire")
        instances.append({"name": name, "nodes": [connections[port] for port in ports]})

    # reset, then capture 1 and 0 on two clock edges of the given ramp
    clock = [(0, 0), (FIRST_CLOCK, 0), (FIRST_CLOCK + ramp, 1),
             (CLOCK_FALL, 1), (CLOCK_FALL + ramp, 0),
             (SECOND_CLOCK, 0), (SECOND_CLOCK + ramp, 1)]
    reset = [(0, 0), *_step(RESET_END, 0, 1)]
    data = [(0, 0), *_step(FIRST_CLOCK - before - PROLOGUE_EDGE, 0, 1),
            *_step(SECOND_CLOCK - before - PROLOGUE_EDGE, 1, 0)]
    sources = [{"node": "clk", "points": _pwl(clock, vdd)},
               {"node": "reset_b", "points": _pwl(reset, vdd)},
               {"node": "d", "points": _pwl(data, vdd)}]

    return _environment.get_template("path.sp.j2").render(
        title=f"{cell} path at {corner['name']}",
        **kit.deck_corner(corner, netlist),
        sources=sources,
        instances=instances,
        cell=cell,
    )


def simulate(netlist, corner, slew, header, max_step=MAX_STEP):
    """Delay in seconds from clk at its threshold to ff2 D at its threshold, for each data edge."""
    deck = render(netlist, corner, slew, header)
    title = deck.splitlines()[0]
    ramp = ramp_length(slew, header)
    vdd = corner["vdd"]
    circuit = ngspice.session().load(deck)
    waves = circuit.transient({}, max_step, SECOND_CLOCK + ramp + SETTLE, max_step, ["v(clk)", "v(ff2_d)"])
    time, clock, data = waves["time"], waves["v(clk)"], waves["v(ff2_d)"]

    # measure each edge, after checking that ff2 D starts from the other rail
    delays = {}
    clock_level = vdd * header["input_rise"] / 100.0
    for edge, start, end, before in (("rise", FIRST_CLOCK, SECOND_CLOCK, 0.0), ("fall", SECOND_CLOCK, None, vdd)):
        level_before = float(data[time <= start][-1])
        if abs(level_before - before) > SETTLED * vdd:
            raise PathError(f"{title}: ff2 D is at {level_before:.4g} V before the {edge} edge, "
                            f"not {before:g} V")
        data_level = vdd * header[f"output_{edge}"] / 100.0
        try:
            clock_time = measure.crossing(time, clock, clock_level, "rise", start)
            data_time = measure.crossing(time, data, data_level, edge, start)
        except measure.MeasurementError as error:
            raise PathError(f"{title}: {edge} edge: {error}") from error
        if end is not None and data_time >= end:
            raise PathError(f"{title}: ff2 D did not {edge} before the next clock edge")
        delays[edge] = data_time - clock_time
    return delays


# Comparison

def default_netlist(corner_name, cell=CELL):
    return ROOT / NETLIST.format(corner=corner_name, cell=cell)


def compare(sta, spice, bound=BOUND, history_name=None):
    """Items of both edges from arrivals and delays in seconds.

    `history_name` names the history of ff1's data in the ngspice run.
    """
    items = []
    named = f", ff1 D history {history_name}" if history_name else ""
    for edge in ("rise", "fall"):
        error = (sta[edge] - spice[edge]) / spice[edge]
        items.append(_item(
            f"path {edge} clk to ff2/D{named}", abs(error) <= bound,
            f"OpenSTA {sta[edge] * 1e12:.2f} ps, ngspice {spice[edge] * 1e12:.2f} ps, "
            f"error {error * 100:+.2f}% (bound {bound * 100:g}%)",
            sta=sta[edge], ngspice=spice[edge], error=error))
    return items


def slack_items(results, period=PERIOD):
    """Items of the setup slack of each data edge, which fail where no setup check holds."""
    items = []
    for edge in ("rise", "fall"):
        slack = results[edge]["slack"]
        if slack is None:
            items.append(_item(f"path {edge} setup slack at ff2/D", False,
                               f"OpenSTA finds no setup check at ff2/D for the {edge} edge "
                               f"against a {period * 1e9:g} ns clock", slack=None))
        else:
            items.append(_item(f"path {edge} setup slack at ff2/D", True,
                               f"{slack * 1e12:.2f} ps against a {period * 1e9:g} ns clock", slack=slack))
    return items


def check(library, corner_name, netlist=None, slew=SLEW, max_step=MAX_STEP, bound=BOUND):
    """Items of the timed path check of a library at a corner.

    The netlist defaults to the project's build/netlist/CORNER/sg13g2_dfrbp_2.sp.
    Raises PathError, or ngspice.SimulationError, when either side can't run.
    """
    corner = corners.get(corner_name, LIMITS)
    netlist = Path(netlist) if netlist is not None else default_netlist(corner_name)
    if not netlist.is_file():
        raise PathError(f"netlist {netlist} not found")
    header = library_header(library)
    results = sta_results(library, slew, header)
    spice = simulate(netlist, corner, slew, header, max_step)
    items = compare({edge: values["arrival"] for edge, values in results.items()}, spice, bound,
                    data_history()[0])
    return items + slack_items(results)
