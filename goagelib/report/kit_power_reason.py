# Kit power error with and without extracted capacitance

import statistics
from dataclasses import dataclass, field
from pathlib import Path

from goagelib import corners, kit, project
from goagelib.char import characterize
from goagelib.liberty import cell_library, write
from goagelib.report.degradation import ReportError
from goagelib.verify import kit_power, sta_power

# corner, cells and command of the measurement
CORNER = "typ_1p20V_25C"
CELLS = ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1")
COMMAND = "goagelib report"

# readings of the comparison, in the order of the decomposition
READINGS = (
    ("table", "table by table"),
    ("twice", "event by event, a two-output event counted on each output"),
    ("gate", "event by event, each kit convention applied (the gate)"),
    ("opensta", "event by event under OpenSTA's reading"),
)

# items of the kit power check that give each event reading
_EVENT_ITEMS = {
    "gate": "kit power median",
    "twice": "kit power median with a two-output event counted on each output",
    "opensta": "kit power median under OpenSTA's reading",
}


@dataclass
class Comparison:
    """Kit power errors of one set of libraries, by reading and cell."""

    netlists: str
    libraries: list
    errors: dict = field(default_factory=dict)
    signed: dict = field(default_factory=dict)
    conventions: list = field(default_factory=list)
    slopes: dict = field(default_factory=dict)
    opposite: list = field(default_factory=list)
    reading: str = ""

    def _values(self, reading, cell, signed):
        found = self.signed if signed else self.errors
        return [error for (item_reading, item_cell), errors in found.items() for error in errors
                if item_reading == reading and (cell is None or item_cell == cell)]

    def median(self, reading="gate", cell=None, signed=False):
        """Median entry error in percent, or None without entries.

        The signed median is positive where the project's energy exceeds the kit's.
        """
        values = self._values(reading, cell, signed)
        return statistics.median(values) if values else None

    def count(self, reading="gate", cell=None):
        return len(self._values(reading, cell, False))


def post_layout(extraction, path):
    """Extracted netlist with the models' own layout allowance turned off.

    The kit's transistor models default to pre_layout=1, which widens the
    gate overlap and adds an outer fringe capacitance to stand in for a
    layout not yet drawn. The plain netlists run that way, and so does
    Magic's netlist, whose lines carry no pre_layout. This copy sets
    pre_layout=0 on every transistor, as a netlist whose parasitics are all
    extracted would.
    """
    lines = []
    for line in Path(extraction.netlist).read_text().splitlines():
        if line.startswith("* Transistors carry no pre_layout"):
            line = "* Every transistor carries pre_layout=0, so the models add no layout allowance of their own."
        elif line.split()[:1] and line.split()[0][0] in "Xx":
            if "pre_layout=" in line:
                raise ReportError(f"{extraction.netlist} already sets pre_layout: '{line}'")
            line += " pre_layout=0"
        lines.append(line)
    project.write_whole(path, "\n".join(lines) + "\n")
    return Path(path)


def write_libraries(cells, netlists, folder, label, jobs, report):
    """Characterize output and hidden power of each cell on the kit's grid, and write its file.

    No constraint table is searched, and every arc is measured at the
    kit's own index points.
    """
    paths = []
    for cell in cells:
        report(f"kit power reason: {cell} at {CORNER} on the {label} netlist {netlists[cell]}")
        data = characterize.characterize(cell, CORNER, netlists[cell], workers=jobs, report=report,
                                         kit_grid=True, constraints=False)
        path = Path(folder) / CORNER / f"{cell}.lib"
        size = cell_library.write(data, path, f"{COMMAND}, the kit power reason on the {label} netlist")
        report(f"  wrote {path} ({size} bytes), {data['runs']} runs")
        paths.append(path)
    return paths


def compare(paths, label):
    """Kit power comparison of written libraries under every reading, refusing any item that fails.

    Only the gate's own verdict may fail, since an extracted set is a
    measurement and not a release.
    """
    items = kit_power.check([str(path) for path in paths], CORNER)
    failed = [item for item in items if not item["passed"] and item["name"] != "kit power median"]
    if failed:
        raise ReportError(f"kit power comparison on the {label} netlists can't be made: "
                          + "; ".join(f"{item['name']}: {item['figures']}" for item in failed))
    comparison = Comparison(netlists=label, libraries=[str(path) for path in paths])

    # gather the table-by-table entries by cell
    for item in items:
        if item.get("kind") == "compared":
            comparison.errors.setdefault(("table", item["cell"]), []).extend(item["errors"])
            comparison.signed.setdefault(("table", item["cell"]), []).extend(item["signed"])
            if item.get("opposite"):
                comparison.opposite.append(item["name"])

    # gather the event entries of each reading by cell
    by_name = {item["name"]: item for item in items}
    for reading, name in _EVENT_ITEMS.items():
        if name not in by_name:
            raise ReportError(f"kit power comparison on the {label} netlists printed no item '{name}'")
        for result in by_name[name]["results"]:
            comparison.errors.setdefault((reading, result.cell), []).extend(result.errors)
            comparison.signed.setdefault((reading, result.cell), []).extend(result.signed)
    comparison.conventions = [item for item in items if item["name"].startswith("kit convention ")]
    comparison.slopes = {item["name"].split()[-1]: item["own_slopes"] for item in comparison.conventions}
    comparison.reading = by_name["OpenSTA's reading"]["figures"]
    if not comparison.count("gate"):
        raise ReportError(f"kit power comparison on the {label} netlists compared no entry")
    return comparison


def toggle_power(libraries, folder):
    """OpenSTA's power of the toggling sg13g2_dfrbp_2 with the kit's and goagelib's library, and ngspice's.

    The kit's cell goes into a library file of its own, which OpenSTA reads
    in place of the kit's whole file. The ngspice run is the one that the
    sta_power check makes.
    """
    cell = sta_power.CELL
    kit_path = Path(folder) / f"kit_{cell}.lib"
    project.write_whole(kit_path, write(kit.kit_cell_library(cell, CORNER)))
    project_path = Path(libraries) / CORNER / f"{cell}.lib"
    header = sta_power.library_header(project_path)
    found = {"kit": sta_power.sta_power(kit_path), "goagelib": sta_power.sta_power(project_path, header)}
    netlist = sta_power.default_netlist(CORNER)
    found["ngspice"] = sta_power.simulate(netlist, corners.get(CORNER), header)
    return found
