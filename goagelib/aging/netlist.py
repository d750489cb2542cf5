# Fresh and aged cell netlists

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from goagelib import kit, project

# Model names of the kit's MOS devices and the polarity of each
MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
}

OUTPUT_ROOT = project.BUILD / "netlist"
COMMAND = "python3 -m goagelib netlists"

# banner lines that tie an aged netlist to its profile and shift table
PROFILE_LINE = re.compile(r"^\* profile: (\S+)$", re.MULTILINE)
DIGEST_LINE = re.compile(r"^\* shift table sha256: ([0-9a-f]{64})$", re.MULTILINE)
SOURCE_LINE = re.compile(r"^VAGE_(\S+) \S+ \S+ DC (\S+)$", re.MULTILINE)


class NetlistError(ValueError):
    """A subcircuit line that the aging stage can't read."""


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


def _logical_lines(text):
    """Lines with '+' continuations joined, each with its first physical line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number} continues nothing: '{stripped}'")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def header(text):
    """Name and port order of the first subcircuit in a text."""
    for number, line in _logical_lines(text):
        if line.lower().startswith(".subckt"):
            words = line.split()
            if len(words) < 3:
                raise NetlistError(f"line {number} names no subcircuit or ports: '{line}'")
            return words[1], words[2:]
    raise NetlistError("text holds no .subckt line")


def devices(text):
    """MOS devices of one subcircuit, in netlist order.

    Any line inside the subcircuit that is not a kit MOS device, a comment or
    a blank stops the run, because the stress method knows nothing else.
    """
    found = []
    inside = False
    for number, line in _logical_lines(text):
        lowered = line.lower()
        if not line or line.startswith("*"):
            continue
        if lowered.startswith(".subckt"):
            if inside:
                raise NetlistError(f"line {number} opens a nested subcircuit: '{line}'")
            inside = True
            continue
        if lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(f"line {number} closes no subcircuit")
            return found
        if not inside:
            continue
        words = [word for word in line.split() if "=" not in word]
        if not lowered.startswith("x") or len(words) != 6 or words[5] not in MODELS:
            raise NetlistError(f"line {number} is not a kit MOS device: '{line}'")
        name, drain, gate, source, bulk, model = words
        found.append(Device(name, MODELS[model], drain, gate, source, bulk, model))
    raise NetlistError("subcircuit has no .ends line")


def aged_gate_net(device):
    """Net that only the aged device's gate connects to."""
    return f"{device.gate}_age_{device.name}"


def aging_source(device, shift):
    """Series gate source that raises the device's threshold magnitude by `shift` volts."""
    if shift < 0:
        raise ValueError(f"threshold shift {shift} of {device.name} is negative")
    new_net = aged_gate_net(device)

    # NMOS gate sits below its net, PMOS gate above
    if device.polarity == "nmos":
        return f"VAGE_{device.name} {device.gate} {new_net} DC {shift:.9g}"
    return f"VAGE_{device.name} {new_net} {device.gate} DC {shift:.9g}"


def age_subcircuit(text, shifts):
    """Subcircuit text with a series gate source on every device.

    `shifts` maps each device name to its threshold shift in volts. The
    subcircuit keeps its name and port order.
    """
    by_name = {device.name: device for device in devices(text)}
    missing = sorted(set(by_name) - set(shifts))
    unknown = sorted(set(shifts) - set(by_name))
    if missing or unknown:
        raise NetlistError(f"shifts lack devices {missing} and name unknown devices {unknown}")

    # Rewrite each device line and put its source right after it
    lines = []
    for line in text.splitlines():
        words = line.split()
        device = by_name.get(words[0]) if words else None
        if device is None:
            lines.append(line)
            continue
        if len(words) < 6 or words[2] != device.gate:
            raise NetlistError(f"device {device.name} spans continuation lines, which aging does not rewrite")
        words[2] = aged_gate_net(device)
        lines.append(" ".join(words))
        lines.append(aging_source(device, shifts[device.name]))
    return "\n".join(lines) + "\n"


def shift_digest(shifts):
    """SHA-256 of a shift table, each shift as the aging source writes it."""
    text = "\n".join(f"{name} {float(value):.9g}" for name, value in sorted(shifts.items()))
    return hashlib.sha256(text.encode()).hexdigest()


def _banner(corner, cell, shifts, profile):
    lines = [
        f"* {cell} at corner {corner}",
        f"* Generated by '{COMMAND}' from the kit netlist {kit.netlist_path()}.",
    ]
    if shifts is not None:
        lines += [
            f"* Every gate carries its end-of-life threshold shift under mission profile {profile},",
            f"* from build/stress/{profile}/{cell}.json.",
            f"* profile: {profile}",
            f"* shift table sha256: {shift_digest(shifts)}",
        ]
    else:
        lines.append("* The subcircuit is the kit's, unchanged.")
    lines.append("* Don't edit this file: the netlists command writes it again.")
    return "\n".join(lines) + "\n"


def write_netlists(cells, corners, shifts, kit_name, output_root=OUTPUT_ROOT, profile="default"):
    """Write CORNER/CELL.sp for every cell at every corner and return the paths.

    `corners` maps names to corner records with an `aged` flag, and `shifts`
    maps each cell to its device shifts under the named profile, which every
    aged corner shares because the shift law has no temperature term.
    """
    kit.check_kit(kit_name, "the netlists command")
    written = []
    for cell in cells:
        fresh = kit.subcircuit(cell)
        for name, corner in corners.items():
            if corner["aged"]:
                if cell not in shifts:
                    raise NetlistError(f"no threshold shifts for {cell}, needed at corner {name}")
                text = _banner(name, cell, shifts[cell], profile) + age_subcircuit(fresh, shifts[cell])
            else:
                text = _banner(name, cell, None, profile) + fresh
            path = Path(output_root) / name / f"{cell}.sp"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            written.append(path)
    return written


def check_aged(path, profile, shifts):
    """Stop unless an aged netlist was written under a profile with exactly these shifts.

    The banner's profile and digest must match those asked for, and the digest
    of the aging sources in the file must match its banner, so an edited or
    older netlist is refused too.
    """
    text = Path(path).read_text()
    named = PROFILE_LINE.search(text)
    stamped = DIGEST_LINE.search(text)
    if named is None or stamped is None:
        raise NetlistError(f"aged netlist {path} names no profile or shift table: "
                           f"run 'goagelib netlists --profile {profile}'")
    if named.group(1) != profile:
        raise NetlistError(f"aged netlist {path} was written under profile {named.group(1)}, "
                           f"not {profile}: run 'goagelib netlists --profile {profile}'")
    written = {name: float(value) for name, value in SOURCE_LINE.findall(text)}
    if shift_digest(written) != stamped.group(1):
        raise NetlistError(f"aged netlist {path} holds other shifts than its banner's table")
    if stamped.group(1) != shift_digest(shifts):
        raise NetlistError(f"aged netlist {path} holds other shifts than the stress result of profile "
                           f"{profile}: run 'goagelib netlists --profile {profile}'")
