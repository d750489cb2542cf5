# Transistor stress probability

import hashlib
import itertools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from goagelib import cache, corners, kit, logic, ngspice, project
from goagelib.aging import netlist, shift

CELL_FOLDER = project.CELLS
TEMPLATE = project.DECKS / "stress.sp.j2"
OUTPUT_ROOT = project.BUILD / "stress"
DEFAULT_PROFILE = project.PROFILES / "default.toml"
MEASUREMENT = "stress-v1"
CORNER = "typ_1p20V_25C"

# Bench timing, each writing phase lasting PHASE and the vector held for HOLD
PHASE = 1e-9
HOLD = 2e-9
EDGE = 20e-12
MAX_STEP = 20e-12

# A storage node or output counts as a logic level within this fraction of VDD from a rail
RAIL_MARGIN = 0.1

KINDS = ("flip-flop", "latch", "clock-gate", "combinational")
STATE = "IQ"


class StressError(RuntimeError):
    """A description, profile or bench result that the stress analysis rejects."""


# Mission profile

@dataclass(frozen=True)
class Profile:
    name: str
    default: float
    pins: dict = field(default_factory=dict)

    def probability(self, name):
        """Probability that a pin, or the stored state IQ, is high."""
        return self.pins.get(name, self.default)


def _probability(value, what, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise StressError(f"{what} in profile {path} is {value!r}, not a probability")
    if not 0.0 <= value <= 1.0:
        raise StressError(f"{what} in profile {path} is {value}, outside [0, 1]")
    return float(value)


def profile_path(value):
    """Profile file of a path, or of a name in the project's profiles folder."""
    path = Path(value)
    if path.exists():
        return path
    if not path.is_absolute():
        for candidate in (project.PROFILES / value, project.PROFILES / f"{value}.toml"):
            if candidate.is_file():
                return candidate
    raise StressError(f"profile {value} not found, neither as a path nor in {project.PROFILES}")


def load_profile(path):
    """Mission profile: a default probability and per-pin overrides under [pins]."""
    path = profile_path(path)
    data = project.read_toml(path, "profile", StressError)
    unknown = sorted(set(data) - {"default", "pins"})
    if unknown:
        raise StressError(f"profile {path} holds unknown keys {unknown}")
    if "default" not in data:
        raise StressError(f"profile {path} has no default probability")
    pins = data.get("pins", {})
    if not isinstance(pins, dict):
        raise StressError(f"profile {path}: [pins] is not a table")
    return Profile(
        name=path.stem,
        default=_probability(data["default"], "default", path),
        pins={name: _probability(value, name, path) for name, value in pins.items()},
    )


# Cell description

def load_description(path):
    """Read and check a cell description."""
    path = Path(path)
    description = project.read_toml(path, "cell description", StressError)
    check_description(description, path)
    return description


def description_path(cell):
    return CELL_FOLDER / f"{cell}.toml"


def input_pins(description):
    return [name for name, pin in description["pins"].items() if pin["direction"] == "input"]


def state_names(description):
    """Liberty names of the stored state and its inverse, if any."""
    for group in ("ff", "latch"):
        if group in description:
            return description[group]["variables"]
    if "statetable" in description:
        return description["statetable"]["internal"]
    return []


def _check_names(expression, allowed, where):
    try:
        found = logic.names(expression)
    except ValueError as error:
        raise StressError(f"{where}: {error}") from None
    stray = sorted(found - set(allowed))
    if stray:
        raise StressError(f"{where}: expression '{expression}' reads unknown names {stray}")


def check_description(description, path):
    """Refuse a description whose stress section can't drive a bench."""
    for key in ("cell", "kind", "pins"):
        if key not in description:
            raise StressError(f"description {path} lacks '{key}'")
    if description["kind"] not in KINDS:
        raise StressError(f"description {path}: kind '{description['kind']}' is not one of {KINDS}")
    for name, pin in description["pins"].items():
        if pin.get("direction") not in ("input", "output", "internal"):
            raise StressError(f"description {path}: pin {name} has no valid direction")
    inputs = input_pins(description)
    if not inputs:
        raise StressError(f"description {path} has no input pin")
    states = state_names(description)

    # Check the output functions
    for name, pin in description["pins"].items():
        for key in ("function", "state_function"):
            if key in pin:
                _check_names(pin[key], inputs + states, f"{path} pin {name}")

    # Check the stress section, which only a combinational cell may leave out
    stress = description.get("stress")
    if stress is None:
        if description["kind"] != "combinational" or states:
            raise StressError(f"description {path} holds a stored state but no [stress] section")
        return
    for key in ("sequence", "stored", "storage"):
        if key not in stress:
            raise StressError(f"description {path}: [stress] lacks '{key}'")
    known = inputs + [STATE]
    _check_names(stress["stored"], known, f"{path} [stress] stored")
    for index, phase in enumerate(stress["sequence"]):
        stray = sorted(set(phase) - set(inputs))
        if stray:
            raise StressError(f"{path} [stress] phase {index} sets pins {stray}, which are not inputs")
        for pin, expression in phase.items():
            _check_names(expression, known, f"{path} [stress] phase {index} pin {pin}")
    if stress["sequence"] and set(stress["sequence"][0]) != set(inputs):
        raise StressError(f"{path} [stress] first phase must set every input {inputs}")

    # Require the clock at its own value before the vector, so the vector adds no edge
    clocks = [name for name, pin in description["pins"].items() if pin.get("clock")]
    for clock in clocks:
        if not stress["sequence"] or stress["sequence"][-1].get(clock) != clock:
            raise StressError(f"{path} [stress] last phase must set {clock} = \"{clock}\"")
    earlier = list(known)
    for node, expression in stress["storage"].items():
        _check_names(expression, earlier, f"{path} [stress.storage] {node}")
        earlier.append(node)


# Vectors and weights

def vectors(description):
    """Every input vector, first pin most significant."""
    inputs = input_pins(description)
    return [dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))]


def vector_weight(vector, profile):
    """Probability of a vector with independent pins."""
    weight = 1.0
    for pin, value in vector.items():
        high = profile.probability(pin)
        weight *= high if value else 1.0 - high
    return weight


def states(description, vector, profile):
    """Stored states to write for a vector, each with its share of the vector's weight.

    A state that the vector forces is written once, as the forced value, and
    takes the whole weight, so IQ always equals the state held afterwards.
    """
    stress = description.get("stress")
    if stress is None:
        return [(None, 1.0)]
    held = [logic.evaluate(stress["stored"], {**vector, STATE: written}) for written in (0, 1)]
    if held[0] == held[1]:
        return [(held[0], 1.0)]
    if held != [0, 1]:
        raise StressError(f"{description['cell']}: stored '{stress['stored']}' inverts IQ at {format_vector(vector)}")
    high = profile.probability(STATE)
    return [(0, 1.0 - high), (1, high)]


def phases(description, vector, written):
    """Pin levels of each bench phase: the writing sequence, then the vector."""
    levels = []
    current = {}
    values = {**vector, STATE: written}
    for phase in description.get("stress", {}).get("sequence", []):
        current = {**current, **{pin: logic.evaluate(text, values) for pin, text in phase.items()}}
        levels.append(current)
    levels.append(dict(vector))
    return levels


def format_vector(vector, written=None):
    text = " ".join(f"{pin}={value}" for pin, value in vector.items())
    return text if written is None else f"{text} IQ={written}"


# Judgements on node voltages

def is_stressed(polarity, gate, drain, source, vdd):
    """BTI stress: the gate drives the device on by VDD/2 against its rail-side terminal."""
    if polarity == "nmos":
        return gate - min(drain, source) >= vdd / 2
    return gate - max(drain, source) <= -vdd / 2


def drive(polarity, gate, drain, source):
    """Gate drive against the rail-side terminal, positive for both polarities."""
    if polarity == "nmos":
        return gate - min(drain, source)
    return max(drain, source) - gate


def check_nodes(cell, vector, written, voltages, expectations, environment, vdd):
    """Check each node lies near a rail and equals its expression.

    `expectations` maps node names to expressions in order, each of which may
    read the pins, the names in `environment` and the nodes before it. Returns
    the expected logic value of every node.
    """
    values = {**vector, **environment}
    expected = {}
    where = f"{cell} at {format_vector(vector, written)}"
    for node, expression in expectations.items():
        if node not in voltages:
            raise StressError(f"{where}: node {node} was not measured")
        voltage = voltages[node]
        try:
            level = logic.evaluate(expression, values)
        except ValueError as error:
            raise StressError(f"{where}: node {node}: {error}") from None
        if voltage <= RAIL_MARGIN * vdd:
            measured = 0
        elif voltage >= (1 - RAIL_MARGIN) * vdd:
            measured = 1
        else:
            raise StressError(f"{where}: node {node} sits at {voltage:.4f} V, "
                              f"not within {RAIL_MARGIN:.0%} of a rail")
        if measured != level:
            raise StressError(f"{where}: node {node} sits at {voltage:.4f} V, "
                              f"but '{expression}' gives {level}")
        values[node] = level
        expected[node] = level
    return expected


# Bench

@dataclass
class Bench:
    cell: str
    deck: str
    pins: list
    nets: dict
    stop: float


def _parameter(pin, index):
    return f"s_{pin.lower()}_{index}"


def _net(port, supplies):
    """Deck net of a subcircuit port."""
    if port == supplies["power"]:
        return "vdd"
    if port == supplies["ground"]:
        return "vss"
    return port.lower()


def _netlist_file(text, name, output_root):
    """Write a subcircuit where the deck can include it by an absolute path."""
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    path = (Path(output_root) / "subcircuits" / f"{name}-{digest}.sp").resolve()
    if not path.exists() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


def build_bench(text, description, corner, output_root=OUTPUT_ROOT):
    """Deck text and the vector name of every net the analysis reads."""
    name, ports = netlist.header(text)
    if name != description["cell"]:
        raise StressError(f"subcircuit {name} does not match description {description['cell']}")
    supplies = {"power": "VDD", "ground": "VSS", **description.get("supplies", {})}
    pins = description["pins"]
    stray = [port for port in ports if port not in pins and port not in supplies.values()]
    absent = [pin for pin, entry in pins.items() if entry["direction"] != "internal" and pin not in ports]
    if stray or absent or any(rail not in ports for rail in supplies.values()):
        raise StressError(f"{name}: ports {ports} do not match pins {list(pins)} "
                          f"and supplies {list(supplies.values())}")

    # Name the vector of every device terminal and storage node
    mos = netlist.devices(text)
    internal = {net for device in mos for net in (device.drain, device.gate, device.source)}
    internal -= set(ports)
    storage = description.get("stress", {}).get("storage", {})
    missing = [node for node in storage if node not in internal]
    if missing:
        raise StressError(f"{name}: storage nodes {missing} are not internal nets of the subcircuit")
    nets = {port: f"v({_net(port, supplies)})" for port in ports}
    nets.update({net: f"v(xdut.{net.lower()})" for net in sorted(internal)})

    # Step each input through its phases, one parameter per pin and phase
    count = len(description.get("stress", {}).get("sequence", [])) + 1
    stop = (count - 1) * PHASE + HOLD
    bench_pins = []
    for pin in input_pins(description):
        points = [{"time": "0", "parameter": _parameter(pin, 0)}]
        for index in range(1, count):
            start = index * PHASE
            points.append({"time": f"{start:.6g}", "parameter": _parameter(pin, index - 1)})
            points.append({"time": f"{start + EDGE:.6g}", "parameter": _parameter(pin, index)})
        points.append({"time": f"{stop:.6g}", "parameter": _parameter(pin, count - 1)})
        bench_pins.append({
            "name": pin,
            "net": _net(pin, supplies),
            "phases": [{"parameter": _parameter(pin, index)} for index in range(count)],
            "points": points,
        })

    # Render the deck
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    template = environment.from_string(TEMPLATE.read_text())
    deck = template.render(
        cell=name,
        **kit.deck_corner(corner, _netlist_file(text, name, output_root)),
        pins=bench_pins,
        ports=[_net(port, supplies) for port in ports],
    )
    return Bench(name, deck, input_pins(description), nets, stop)


# Analysis

@dataclass
class StressResult:
    cell: str
    tsp: dict
    polarity: dict
    margin: dict
    points: list
    runs: int
    simulated: int


def expectations(description):
    """Storage nodes, then outputs, each with its expression."""
    found = dict(description.get("stress", {}).get("storage", {}))
    for name, pin in description["pins"].items():
        if pin["direction"] == "output":
            expression = pin.get("function", pin.get("state_function"))
            if expression is not None:
                found[name] = expression
    return found


def state_environment(description, written):
    """Values of IQ and the Liberty state names for a written state."""
    if written is None:
        return {}
    names = state_names(description)
    environment = {STATE: written}
    if names:
        environment[names[0]] = written
    if len(names) > 1:
        environment[names[1]] = 1 - written
    return environment


def point_parameters(bench, description, vector, written):
    """Deck parameters that set every pin in every phase."""
    return {
        _parameter(pin, index): float(levels[pin])
        for index, levels in enumerate(phases(description, vector, written))
        for pin in bench.pins
    }


def measure(circuit, bench, parameters, corner, label, use_cache=True):
    """Net voltages at the end of one bench run, and whether it was simulated.

    The cache holds the voltages of every completed run; a failed run raises
    a StressError that names the cell, the point and the simulator's message.
    """
    wanted = sorted(set(bench.nets.values()))
    digest = cache.key(bench.deck, parameters, corner, f"{MEASUREMENT} max_step={MAX_STEP:g}")
    stored = cache.load(digest, required=wanted) if use_cache else None
    simulated = stored is None
    if simulated:
        try:
            result = circuit.transient(parameters, MAX_STEP, bench.stop, MAX_STEP, wanted)
        except ngspice.SimulationError as error:
            raise StressError(f"{bench.cell} at {label}: {error}") from None
        stored = {name: float(result[name][-1]) for name in wanted}
        if use_cache:
            cache.store(digest, stored)
    return {net: stored[name] for net, name in bench.nets.items()}, simulated


def analyse(text, description, profile, corner, session=None, output_root=OUTPUT_ROOT, use_cache=True):
    """Stress probability of every device of a subcircuit under a mission profile.

    Every input vector and stored state is written through the pins, held for
    HOLD, and judged on the net voltages at the end of the run.
    """
    bench = build_bench(text, description, corner, output_root)
    mos = netlist.devices(text)
    expected = expectations(description)
    vdd = float(corner["vdd"])
    session = session or ngspice.session()
    circuit = session.load(bench.deck)

    tsp = {device.name: 0.0 for device in mos}
    margin = {device.name: math.inf for device in mos}
    points = []
    simulated = 0
    total = 0.0
    for vector in vectors(description):
        for written, share in states(description, vector, profile):
            weight = vector_weight(vector, profile) * share
            label = format_vector(vector, written)

            # Run the point and check the state it holds
            parameters = point_parameters(bench, description, vector, written)
            voltages, fresh_run = measure(circuit, bench, parameters, corner, label, use_cache)
            simulated += fresh_run
            check_nodes(bench.cell, vector, written, voltages, expected,
                        state_environment(description, written), vdd)

            # Add the weight to every stressed device
            stressed = [
                device.name for device in mos
                if is_stressed(device.polarity, voltages[device.gate], voltages[device.drain],
                               voltages[device.source], vdd)
            ]
            for name in stressed:
                tsp[name] += weight
            total += weight
            points.append({"vector": vector, "IQ": written, "weight": weight, "stressed": stressed})

            # Keep each device's closest approach to the stress limit
            for device in mos:
                distance = abs(drive(device.polarity, voltages[device.gate], voltages[device.drain],
                                     voltages[device.source]) - vdd / 2)
                margin[device.name] = min(margin[device.name], distance)

    if not math.isclose(total, 1.0, abs_tol=1e-9):
        raise StressError(f"{bench.cell}: weights of all vectors and states sum to {total}, not 1")
    return StressResult(
        cell=bench.cell,
        tsp=tsp,
        polarity={device.name: device.polarity for device in mos},
        margin=margin,
        points=points,
        runs=len(points),
        simulated=simulated,
    )


def known_pins():
    """Input pins of every cell description, which a shared profile may name."""
    found = {STATE}
    for path in sorted(CELL_FOLDER.glob("*.toml")):
        found.update(input_pins(load_description(path)))
    return found


def checked_profile(path):
    """Mission profile whose pins every one belongs to some cell description."""
    profile = load_profile(path)
    stray = sorted(set(profile.pins) - known_pins())
    if stray:
        raise StressError(f"profile {profile_path(path)} names {stray}, which no cell description has")
    return profile


def profile_record(profile):
    """Probabilities of a profile as a stress result records them."""
    return {"default": profile.default, "pins": dict(sorted(profile.pins.items()))}


def result_path(cell, profile_name, output_root=None):
    """Stress result of a cell under a profile, kept apart from every other profile's."""
    return Path(output_root or OUTPUT_ROOT) / profile_name / f"{cell}.json"


def stored_shifts(cell, profile, output_root=None):
    """Shifts of a cell from its stress result under a loaded profile, which must hold its probabilities."""
    path = result_path(cell, profile.name, output_root)
    if not path.exists():
        raise StressError(f"no stress result {path} for {cell} under profile {profile.name}: "
                          f"run 'goagelib netlists --profile {profile.name}'")
    try:
        record = json.loads(path.read_text())
        devices = {name: device["tsp"] for name, device in record["devices"].items()}
        probabilities = record["probabilities"]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise StressError(f"stress result {path} can't be read ({error!r}): run 'goagelib netlists "
                          f"--profile {profile.name}' again") from None
    if probabilities != profile_record(profile):
        raise StressError(f"stress result {path} was made with other probabilities than profile "
                          f"{profile.name} holds: run 'goagelib netlists --profile {profile.name}'")
    return shifts(devices)


def analyse_cell(cell, profile_file=DEFAULT_PROFILE, corner_name=CORNER,
                 output_root=OUTPUT_ROOT, session=None, use_cache=True):
    """Stress probability of each device of a kit cell; writes OUTPUT_ROOT/PROFILE/CELL.json."""
    description = load_description(description_path(cell))
    profile = checked_profile(profile_file)
    corner = corners.get(corner_name)
    result = analyse(kit.subcircuit(cell), description, profile, corner, session, output_root, use_cache)

    # Write the probabilities with their shifts in volts. A device's margin is
    # the closest its gate drive came to the VDD/2 limit over all points.
    record = {
        "cell": cell,
        "profile": profile.name,
        "profile_file": str(profile_path(profile_file)),
        "probabilities": profile_record(profile),
        "corner": corner_name,
        "runs": result.runs,
        "simulated": result.simulated,
        "law": {"A": shift.A, "n": shift.N, "t_eol": shift.end_of_life_time()},
        "devices": {
            name: {
                "polarity": result.polarity[name],
                "tsp": value,
                "shift": shift.threshold_shift(value),
                "margin": result.margin[name],
            }
            for name, value in result.tsp.items()
        },
        "points": result.points,
    }
    project.write_whole(result_path(cell, profile.name, output_root), json.dumps(record, indent=1) + "\n")
    return result.tsp


def shifts(tsp):
    """End-of-life threshold shift of each device, in volts."""
    return {name: shift.threshold_shift(value) for name, value in tsp.items()}
