# OpenSTA input power reading

from pathlib import Path

from goagelib import project
from goagelib.verify import paths

ROOT = project.ROOT
SCRIPT = ROOT / "sta" / "power_reading.tcl"
DESIGN = ROOT / "sta" / "designs" / "latch_toggle.v"

# Match duties within half the last digit that OpenSTA prints of them
TOLERANCE = 0.005

# words after "power:" that open another kind of debug line and so end a block
_OTHER_KINDS = ("internal", "switching", "leakage", "find")

# column heads that OpenSTA prints above the groups of an input pin
_HEADER = ["when", "act/ns", "duty", "energy", "power"]


class StaReadingError(RuntimeError):
    """A power reading that can't run, can't be parsed or can't be told."""


def _group(fields, pin, number, line):
    """When and duty of one group line's fields after "power:"."""
    def refuse(reason):
        raise StaReadingError(f"unparsed group line {number} ({reason}): {line.strip()!r}")

    # drop the pg field
    if fields[-2:] == ["no", "pg_pin"]:
        fields = fields[:-2]
    else:
        fields = fields[:-1]

    # read power, energy, duty and activity
    if len(fields) < 5:
        refuse("too few fields")
    try:
        activity, duty, energy, power = (float(field) for field in fields[-4:])
    except ValueError:
        refuse("a number does not read")
    if not 0.0 <= duty <= 1.0:
        refuse(f"duty {duty:g} outside 0 to 1")

    # take the pin, then the when
    if fields[0] != pin:
        refuse(f"pin {fields[0]} is not {pin}")
    return " ".join(fields[1:-4]), duty


def parse_groups(text, pin="D", instance="cell"):
    """(when, duty) of each internal_power group of an input pin, in printed order.

    The group without when has the when "". The block starts at the line
    "power: internal input INSTANCE/PIN" and ends at the next line that is
    not a power debug line or opens another kind of one.
    """
    lines = text.splitlines()
    opening = ["power:", "internal", "input", f"{instance}/{pin}"]
    starts = [index for index, line in enumerate(lines) if line.split()[:4] == opening]
    if not starts:
        raise StaReadingError(f"OpenSTA printed no line 'power: internal input {instance}/{pin}'")
    if len(starts) > 1:
        raise StaReadingError(f"OpenSTA printed the block of {instance}/{pin} on lines "
                              f"{', '.join(str(index + 1) for index in starts)}")

    # read each line of the block
    groups = []
    for index in range(starts[0] + 1, len(lines)):
        line = lines[index]
        fields = line.split()
        if not fields or fields[0] != "power:" or len(fields) > 1 and fields[1] in _OTHER_KINDS:
            break
        if fields[1:] == _HEADER:
            continue
        groups.append(_group(fields[1:], pin, index + 1, line))

    if not groups:
        raise StaReadingError(f"the block of {instance}/{pin} on line {starts[0] + 1} "
                              f"holds no group line: {lines[starts[0]].strip()!r}")
    return groups


def run(library, script=SCRIPT, design=DESIGN):
    """Standard output of the reading script for a library."""
    return paths.run_script(script, library, {
        "GOAGELIB_READING_LIBERTY": str(Path(library).resolve()),
        "GOAGELIB_READING_DESIGN": str(Path(design).resolve())}, StaReadingError)


def _duties(groups):
    """Duty of the group without when, and the duty of each when."""
    defaults = {duty for when, duty in groups if not when}
    whens = {}
    for when, duty in groups:
        if when and whens.setdefault(when, duty) != duty:
            raise StaReadingError(f"the when {when} has the duties {whens[when]:.2f} and {duty:.2f}")
    if not defaults:
        raise StaReadingError("the reading can't be told: D has no group without when")
    if len(defaults) > 1:
        raise StaReadingError(f"the reading can't be told: the groups without when have the duties "
                              f"{', '.join(f'{duty:.2f}' for duty in sorted(defaults))}")
    return defaults.pop(), whens


def _listing(whens):
    """Each when with its duty, joined as a list in prose."""
    items = [f"{when} {duty:.2f}" for when, duty in whens.items()]
    if not items:
        return "no when"
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def interpret(text, library, design=DESIGN):
    """Reading of the D groups in the text that the script printed for a library.

    Returns the duty of the group without when, the duty of each when,
    whether OpenSTA charges the group without when on every toggle, and a
    sentence on the run.
    """
    default, whens = _duties(parse_groups(text))
    rest = 1.0 - sum(whens.values())
    every_toggle = abs(default - 1.0) <= TOLERANCE and any(0.0 < duty < 1.0 for duty in whens.values())
    fallback = abs(default - rest) <= TOLERANCE and rest < 1.0

    # refuse both readings or neither
    listed = _listing(whens)
    where = f"with {Path(library).name} in the design {Path(design).name}"
    if every_toggle == fallback:
        raise StaReadingError(f"the reading can't be told {where}: D has the duty {default:.2f} "
                              f"without when beside {listed}")

    if every_toggle:
        sentence = (f"OpenSTA charged the group of D without when on every toggle, at a duty of "
                    f"{default:.2f}, beside the groups with a when at {listed}, {where}.")
    else:
        sentence = (f"OpenSTA charged the group of D without when only where no when holds, at a duty of "
                    f"{default:.2f} that equals 1 minus the duties of {listed}, {where}.")
    return {"default_duty": default, "when_duties": whens, "every_toggle": every_toggle, "text": sentence}


def reading(library):
    """How OpenSTA charges the D groups of sg13g2_dlhrq_1 in a library."""
    return interpret(run(library), library)
