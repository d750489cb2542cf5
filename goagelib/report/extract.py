# Layout extraction with Magic

import os
import re
import shutil
import subprocess
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import klayout.db as db

from goagelib import kit, project

# longest that one Magic or netgen run may take, in seconds
TOOL_TIMEOUT = 300

# share by which a device width or length in the layout may differ from the kit's
SIZE_TOLERANCE = 0.005

# Magic's nominal extraction style of the kit, as its README advises for simulation
STYLE = "ngspice()"

# SPICE scale suffixes, longest first so that "meg" is not read as "m"
_SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)

# net of the hand calculation, one Metal1 polygon with no poly
HAND_CELL = "sg13g2_dlhrq_1"
HAND_NET = "Q"

# GDS layers of the kit's layout
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
NWELL = (31, 0)

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(project.TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


class ExtractionError(RuntimeError):
    """A cell that Magic could not extract, or whose extraction does not match the kit."""


@dataclass
class Extraction:
    """Extracted netlist of one cell and its capacitances in farads.

    Magic's ground is the substrate node, which the cell's tap ties to VSS.
    Magic also moves every coupling to that net into the capacitance to
    ground, so couplings name it "ground" and capacitances leaves it out.
    """

    cell: str
    netlist: Path
    capacitances: dict
    couplings: list
    total: float
    layout: Path


@dataclass
class Device:
    """One transistor line: instance name, terminals d g s b, model and parameters as written."""

    name: str
    nodes: list
    model: str
    parameters: dict = field(default_factory=dict)

    def size(self, name, default=None):
        if name not in self.parameters:
            if default is None:
                raise ExtractionError(f"device {self.name} has no parameter {name}")
            return default
        return spice_number(self.parameters[name])

    def describe(self):
        drain, gate, source, bulk = self.nodes
        return f"{self.model}, gate {gate}, channel {drain}/{source}, bulk {bulk}"


@dataclass
class Capacitor:
    name: str
    first: str
    second: str
    value: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    capacitors: list


def layout_path():
    """GDS of the kit's standard cells."""
    return kit.kit_folder() / "libs.ref" / kit.STDCELL / "gds" / f"{kit.STDCELL}.gds"


def magic_rc():
    return kit.kit_folder() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def netgen_setup():
    return kit.kit_folder() / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix."""
    found = _NUMBER.fullmatch(text.strip())
    if not found:
        raise ExtractionError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * _SCALES.get((found.group(2) or "").lower(), 1.0)


def parse_subcircuit(text, cell, source):
    """Ports, transistors and capacitors of a cell's subcircuit in SPICE text.

    Any other element, or a transistor without four terminals, raises, so
    that nothing in the netlist goes unread.
    """
    lines = []
    for line in text.splitlines():
        # Drop inline comments. Magic ends the ground capacitance line of
        # each internal net with "$ **FLOATING".
        line = line.split(" $", 1)[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # find the cell's subcircuit
    start = next((index for index, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ExtractionError(f"{source} holds no subcircuit {cell}")
    subcircuit = Subcircuit(cell, lines[start].split()[2:], [], [])

    # read its elements up to .ends
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0][0].lower()
        if words[0].lower() == ".ends":
            return subcircuit
        if head == "x":
            subcircuit.devices.append(_device(words, line, source))
        elif head == "c" and len(words) == 4:
            spice_number(words[3])
            subcircuit.capacitors.append(Capacitor(*words))
        else:
            raise ExtractionError(f"{source}: line '{line}' is neither a transistor nor a capacitor")
    raise ExtractionError(f"{source}: subcircuit {cell} has no .ends")


def _device(words, line, source):
    """One X line split into terminals, model and parameters."""
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if len(positional) != 6:
        raise ExtractionError(f"{source}: line '{line}' is not a transistor with terminals d g s b")
    return Device(positional[0], positional[1:5], positional[5], parameters)


def tcl_word(text):
    """Text as one braced Tcl word."""
    if any(character in text for character in "{}\\\n"):
        raise ExtractionError(f"'{text}' can't be passed to Tcl as one word")
    return "{" + text + "}"


def _run(command, folder, cell, what, log):
    """Run a tool in the run folder, keep its output in a log and return it."""
    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()))
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"{what} did not finish extracting {cell} within {TOOL_TIMEOUT} s") from None
    log.write_text(done.stdout)
    return done


def _tool(name, cell):
    path = shutil.which(name)
    if path is None:
        raise ExtractionError(f"can't extract {cell}: {name} is not on PATH "
                              f"({os.environ.get('PATH', '')})")
    return path


def _version(text, pattern):
    found = re.search(pattern, text)
    return found.group(0) if found else "unknown version"


def run_magic(cell, folder, layout):
    """Extract the cell with Magic and return its SPICE text, .ext text and version."""
    magic = _tool("magic", cell)
    spice = folder / f"{cell}.magic.spice"
    extracted = folder / f"{cell}.ext"
    log = folder / "magic.log"

    # drop the outputs of an earlier run, so that a failed run can't reuse them
    for stale in (spice, extracted, log):
        stale.unlink(missing_ok=True)

    # render the Tcl script and run Magic on it in batch
    script = folder / "extract.tcl"
    script.write_text(_environment.get_template("extract.tcl.j2").render(
        cell=cell, layout=tcl_word(str(layout)), spice=tcl_word(spice.name)))
    done = _run([magic, "-dnull", "-noconsole", "-rcfile", str(magic_rc()), script.name],
                folder, cell, "Magic", log)

    # check the exit and the output
    if f"goagelib: cell {cell} is not in the layout" in done.stdout:
        raise ExtractionError(f"cell {cell} is not in the layout {layout}")
    if done.returncode != 0:
        tail = " | ".join(done.stdout.strip().splitlines()[-5:])
        raise ExtractionError(f"Magic failed on {cell} with exit status {done.returncode}: {tail} (log {log})")
    if not spice.exists() or not extracted.exists():
        raise ExtractionError(f"Magic wrote no netlist of {cell} (log {log})")
    return spice.read_text(), extracted.read_text(), _version(done.stdout, r"Magic \d+\.\d+ revision \d+")


def match_nets(cell, folder, layout, schematic):
    """Kit name of each layout net, from netgen's comparison of the layout with the kit subcircuit.

    netgen compares the transistors alone. A topology that is not matched
    one to one, or a net without a partner, raises. Also returns whether
    netgen found property errors, which compare_devices then names.
    """
    netgen = _tool("netgen", cell)
    layout_file = folder / f"{cell}.layout.spice"
    kit_file = folder / f"{cell}.kit.spice"
    report = folder / "lvs.report"
    log = folder / "netgen.log"

    # write both circuits without capacitors
    device_lines = [f"{device.name} {' '.join(device.nodes)} {device.model} "
                    + " ".join(f"{name}={value}" for name, value in device.parameters.items())
                    for device in layout.devices]
    layout_file.write_text("\n".join([f".subckt {cell} {' '.join(layout.ports)}", *device_lines, ".ends", ""]))
    kit_file.write_text(schematic)

    # compare, then ask netgen for the partner of every layout net
    nets = sorted({node for device in layout.devices for node in device.nodes} | set(layout.ports))
    script = [
        f"lvs {tcl_word(layout_file.name + ' ' + cell)} {tcl_word(kit_file.name + ' ' + cell)} "
        f"{tcl_word(str(netgen_setup()))} {report.name}",
        'puts "goagelib unique [verify unique]"',
    ]
    for index, net in enumerate(nets):
        script.append(f"if {{[catch {{matching node {tcl_word(net)}}} found]}} {{set found {{}}}}")
        script.append(f'puts "goagelib match {index} -> $found"')
    (folder / "match.tcl").write_text("\n".join(script) + "\n")
    done = _run([netgen, "-batch", "source", "match.tcl"], folder, cell, "netgen", log)

    # read the verdict and the partners
    verdict = re.search(r"^goagelib unique (\S+)", done.stdout, re.MULTILINE)
    if done.returncode != 0 or verdict is None:
        raise ExtractionError(f"netgen failed to compare {cell} with the kit (exit status {done.returncode}, "
                              f"log {log})")
    result = report.read_text() if report.exists() else ""
    final = " ".join(result.split("Final result:")[-1].split()) if "Final result:" in result else ""
    if verdict.group(1) != "1" and not final.startswith("Circuits match uniquely."):
        raise ExtractionError(f"layout of {cell} does not match the kit subcircuit one to one: "
                              f"{final[:300] or 'no final result'} (report {report})")
    partners = {nets[int(index)]: name
                for index, name in re.findall(r"^goagelib match (\d+) -> (\S*)$", done.stdout, re.MULTILINE)}
    unmatched = [net for net in nets if not partners.get(net)]
    if unmatched:
        raise ExtractionError(f"netgen gives no kit net for layout nets {', '.join(unmatched)} of {cell}")
    return partners, _version(done.stdout, r"Netgen \d+\.\d+\.\d+"), verdict.group(1) != "1"


def _check_names(cell, mapping, layout, schematic):
    """Refuse a renaming that is not one to one, or that moves a port or drops a storage node."""
    # one layout net for each kit net
    kit_nets = {node for device in schematic.devices for node in device.nodes} | set(schematic.ports)
    shared = defaultdict(list)
    for net, name in mapping.items():
        shared[name].append(net)
    doubled = {name: nets for name, nets in shared.items() if len(nets) > 1}
    if doubled:
        raise ExtractionError(f"layout of {cell} has several nets for one kit net: {doubled}")
    missing = sorted(kit_nets - set(shared))
    if missing:
        raise ExtractionError(f"kit nets {', '.join(missing)} of {cell} have no net in the layout")

    # each layout port keeps its label
    for port in layout.ports:
        if mapping[port] != port:
            raise ExtractionError(f"layout port {port} of {cell} matches kit net {mapping[port]}")

    # every storage node of the cell description is found
    description = project.read_toml(project.CELLS / f"{cell}.toml", "cell description", ExtractionError)
    names = {name.lower() for name in shared}
    for node in description.get("stress", {}).get("storage", {}):
        if node.lower() not in names:
            raise ExtractionError(f"storage node {node} of cells/{cell}.toml has no net in the layout of {cell}")


def compare_devices(cell, layout_devices, kit_devices):
    """Refuse a layout whose transistors differ from the kit's in count, width or length.

    Transistors with the same model and terminals form one group, so that the
    fingers of a kit device with ng=2 meet the two layout devices drawn for it.
    """
    def key(device):
        drain, gate, source, bulk = device.nodes
        return device.model.lower(), gate, frozenset((drain, source)), bulk

    kit_groups = defaultdict(list)
    layout_groups = defaultdict(list)
    for device in kit_devices:
        kit_groups[key(device)].append(device)
    for device in layout_devices:
        layout_groups[key(device)].append(device)

    # each kit group against its layout group
    for group, devices in kit_groups.items():
        names = "+".join(device.name for device in devices)
        found = layout_groups.get(group, [])
        if not found:
            raise ExtractionError(f"kit device {names} of {cell} ({devices[0].describe()}) has no transistor "
                                  f"in the layout")
        drawn = " ".join(device.name for device in found)
        fingers = sum(round(device.size("ng", 1) * device.size("m", 1)) for device in devices)
        if len(found) != fingers:
            raise ExtractionError(f"kit device {names} of {cell} has {fingers} fingers in the kit and "
                                  f"{len(found)} in the layout ({drawn})")
        width = sum(device.size("w") * device.size("m", 1) for device in devices)
        drawn_width = sum(device.size("w") * device.size("m", 1) for device in found)
        if abs(drawn_width - width) > SIZE_TOLERANCE * width:
            raise ExtractionError(f"kit device {names} of {cell} has w={width * 1e6:.3f}u, the layout "
                                  f"draws w={drawn_width * 1e6:.3f}u in {drawn}")
        for device in found:
            length = devices[0].size("l")
            if abs(device.size("l") - length) > SIZE_TOLERANCE * length:
                raise ExtractionError(f"kit device {names} of {cell} has l={length * 1e6:.3f}u, layout "
                                      f"transistor {device.name} has l={device.size('l') * 1e6:.3f}u")

    # no layout transistor left over
    for group, devices in layout_groups.items():
        if group not in kit_groups:
            raise ExtractionError(f"layout transistor {devices[0].name} of {cell} ({devices[0].describe()}) "
                                  f"has no device in the kit subcircuit")


def _netlist_text(cell, layout, ports, devices, capacitors, versions):
    """Extracted subcircuit in the form of the build's netlists, with w and l first on each transistor."""
    lines = [
        f"* {cell} extracted from the kit's layout",
        f"* Generated by goagelib (goagelib.report.extract) from the kit's layout with {versions[0]}.",
        f"* Layout: {layout}, cell {cell}.",
        f"* Extraction style {STYLE} of the kit's Magic rules, capacitance only, ext2spice cthresh 0.",
        f"* Nets carry the kit schematic's names, matched by {versions[1]}.",
        "* Transistors carry no pre_layout parameter, so the models apply their default pre_layout=1.",
        "* Don't edit this file: goagelib writes it again.",
        f".subckt {cell} {' '.join(ports)}",
    ]
    for device in devices:
        order = ["w", "l"] + [name for name in device.parameters if name not in ("w", "l")]
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} "
                     + " ".join(f"{name}={device.parameters[name]}" for name in order))
    for capacitor in capacitors:
        lines.append(f"{capacitor.name} {capacitor.first} {capacitor.second} {capacitor.value}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def extract(cell, folder):
    """Extract a cell from the kit's layout into folder/CELL.sp with the kit's net names."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        kit.check_environment()
        layout = layout_path()
    except kit.KitError as problem:
        raise ExtractionError(f"can't extract {cell}: {problem}") from None

    # check the tools and the layout before any run
    _tool("magic", cell)
    _tool("netgen", cell)
    if not layout.exists():
        raise ExtractionError(f"can't extract {cell}: layout {layout} not found")

    # extract, and read what Magic wrote
    spice, extracted, magic_version = run_magic(cell, folder, layout)
    drawn = parse_subcircuit(spice, cell, f"Magic's netlist of {cell}")
    if not drawn.devices:
        raise ExtractionError(f"Magic's netlist of {cell} holds no transistor")
    substrate = re.search(r'^substrate "([^"]+)"', extracted, re.MULTILINE)
    if substrate is None:
        raise ExtractionError(f"Magic's {cell}.ext names no substrate node")
    print(f"extract {cell}: Magic {STYLE} gave {len(drawn.devices)} transistors and "
          f"{len(drawn.capacitors)} capacitors in {time.monotonic() - started:.1f} s", flush=True)

    # match the nets to the kit subcircuit
    try:
        schematic_text = kit.subcircuit(cell)
    except kit.KitError as problem:
        raise ExtractionError(f"can't compare {cell} with the kit: {problem}") from None
    schematic = parse_subcircuit(schematic_text, cell, f"kit subcircuit of {cell}")
    mapping, netgen_version, property_errors = match_nets(cell, folder, drawn, schematic_text)
    _check_names(cell, mapping, drawn, schematic)

    # rename every net and check the transistors
    devices = [Device(device.name, [mapping[node] for node in device.nodes], device.model, device.parameters)
               for device in drawn.devices]
    compare_devices(cell, devices, schematic.devices)
    if property_errors:
        raise ExtractionError(f"netgen finds property errors in {cell} beyond width, length and fingers "
                              f"(report {folder / 'lvs.report'})")

    # keep Magic's name on a net that only capacitors reach, since the kit has no name for it
    names = dict(mapping)
    for capacitor in drawn.capacitors:
        for node in (capacitor.first, capacitor.second):
            names.setdefault(node, node)
    # Sort the capacitors and number them again, since Magic writes its
    # couplings in an order that changes from run to run, and a reordered
    # netlist misses the cache and moves ngspice's results in the last digits.
    ground = names.get(substrate.group(1), substrate.group(1))
    pairs = []
    for capacitor in drawn.capacitors:
        first, second = names[capacitor.first], names[capacitor.second]
        if second != ground and (first == ground or first > second):
            first, second = second, first
        pairs.append((first, second, capacitor.value))
    capacitors = [Capacitor(f"C{number}", first, second, value)
                  for number, (first, second, value) in enumerate(sorted(pairs, key=lambda pair: (
                      pair[0], pair[1], spice_number(pair[2]))))]

    # Sum the capacitances, calling the substrate net ground. Magic's SPICE
    # writer prints a capacitance below 1 aF as 0, so such lines add nothing.
    couplings = []
    capacitances = {name: 0.0 for name in names.values() if name != ground}
    for capacitor in capacitors:
        value = spice_number(capacitor.value)
        first, second = capacitor.first, capacitor.second
        if first == ground:
            first, second = second, first
        couplings.append((first, "ground" if second == ground else second, value))
        capacitances[first] += value
        if second != ground:
            capacitances[second] += value
    total = sum(value for _, _, value in couplings)

    # write the netlist in the kit's port order
    netlist = folder / f"{cell}.sp"
    project.write_whole(netlist, _netlist_text(cell, layout, schematic.ports, devices, capacitors,
                                               (magic_version, netgen_version)))
    print(f"extract {cell}: netgen matched {len(mapping)} nets to the kit, {total * 1e15:.3f} fF in all, "
          f"wrote {netlist} in {time.monotonic() - started:.1f} s", flush=True)
    return Extraction(cell, netlist, capacitances, couplings, total, layout)


# Hand calculation

def metal1_figures():
    """Metal1 capacitance to substrate of the kit's Magic rules, in aF/um^2 and aF/um."""
    path = kit.kit_folder() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    try:
        rules = path.read_text()
    except OSError as error:
        raise ExtractionError(f"extraction rules {path} can't be read: {error.strerror}") from None
    area = re.search(r"defaultareacap\s+allm1\s+metal1\s+([0-9.]+)", rules)
    perimeter = re.search(r"defaultperimeter\s+allm1\s+metal1\s+([0-9.]+)", rules)
    if area is None or perimeter is None:
        raise ExtractionError(f"extraction rules {path} give no defaultareacap or defaultperimeter "
                              f"for metal1 over allm1")
    return float(area.group(1)), float(perimeter.group(1))


def net_shapes(cell, net):
    """Metal1, Metal1 over nwell and poly of one labelled net, from KLayout's own connectivity of the GDS."""
    layout = db.Layout()
    layout.read(str(layout_path()))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"cell {cell} is not in the layout {layout_path()}")
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    connectivity = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    activ, gatpoly, cont, metal1 = (connectivity.make_layer(layout.layer(*number), name)
                                    for number, name in ((ACTIV, "activ"), (GATPOLY, "gatpoly"),
                                                         (CONT, "cont"), (METAL1, "metal1")))
    labels = connectivity.make_text_layer(layout.layer(*METAL1_TEXT), "labels")

    # diffusion is Activ outside the gates
    diffusion = activ - gatpoly
    connectivity.register(diffusion, "diffusion")
    for layer in (diffusion, gatpoly, metal1):
        connectivity.connect(layer)
    for layer in (diffusion, gatpoly, metal1):
        connectivity.connect(layer, cont)
    connectivity.connect(metal1, labels)
    connectivity.extract_netlist()

    found = connectivity.netlist().circuit_by_name(cell).net_by_name(net)
    if found is None:
        raise ExtractionError(f"KLayout finds no net {net} in {cell}")
    metal1_shapes = connectivity.shapes_of_net(found, metal1, True).merged()
    return (metal1_shapes, metal1_shapes & nwell,
            connectivity.shapes_of_net(found, gatpoly, True).merged(), layout.dbu)


def hand_calculation(extraction, net=HAND_NET):
    """Capacitance of one Metal1 net from its drawn area and perimeter, against Magic's.

    Diffusion takes no part, since Magic leaves it to the device models
    through as, ad, ps and pd. The rules give Metal1 the same figures over
    pwell and nwell, and Magic puts the part over nwell on VDD, which the
    nwell is tied to. So the hand figure stands against the net's
    capacitance to ground plus to VDD, without its couplings to signal nets.
    """
    area_figure, perimeter_figure = metal1_figures()
    metal1, over_nwell, gatpoly, unit = net_shapes(extraction.cell, net)
    if metal1.count() != 1 or not gatpoly.is_empty():
        raise ExtractionError(f"net {net} of {extraction.cell} is {metal1.count()} Metal1 polygons"
                              f"{'' if gatpoly.is_empty() else ' with poly'}, not the one Metal1 polygon "
                              f"that the hand calculation takes")
    area = metal1.area() * unit ** 2
    perimeter = metal1.perimeter() * unit
    hand = (area * area_figure + perimeter * perimeter_figure) * 1e-18
    ground = sum(value for first, second, value in extraction.couplings if first == net and second == "ground")
    supply = sum(value for first, second, value in extraction.couplings if {first, second} == {net, "VDD"})
    extracted = ground + supply
    if extracted <= 0:
        raise ExtractionError(f"Magic gives net {net} of {extraction.cell} no capacitance to ground or VDD")
    text = (f"Net {net} of {extraction.cell} is one Metal1 polygon of {area:.4f} um2 "
            f"({over_nwell.area() * unit ** 2:.4f} um2 of it over nwell) and {perimeter:.3f} um of "
            f"perimeter, as KLayout reads it from the kit's layout. With the extraction rules' "
            f"{area_figure:g} aF/um2 (defaultareacap allm1 metal1) and {perimeter_figure:g} aF/um "
            f"(defaultperimeter allm1 metal1), the hand calculation gives {hand * 1e15:.4f} fF. Magic "
            f"extracted {ground * 1e15:.4f} fF to ground and {supply * 1e15:.4f} fF to VDD, which the "
            f"nwell under part of the net is tied to, {extracted * 1e15:.4f} fF together, so the hand "
            f"figure is {hand / extracted:.3f} of Magic's. Magic moves part of the fringe of an edge "
            f"that faces a neighbour into a coupling, so the two agree only to within about 25%. "
            f"All of {net}, couplings to signal nets included, is "
            f"{extraction.capacitances[net] * 1e15:.4f} fF.")
    return {"cell": extraction.cell, "net": net, "area": area, "perimeter": perimeter,
            "area_figure": area_figure, "perimeter_figure": perimeter_figure, "hand": hand,
            "ground": ground, "supply": supply, "extracted": extracted, "text": text}
