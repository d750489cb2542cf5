# Kit power error with and without extracted capacitance

import statistics
from dataclasses import dataclass, field
from pathlib import Path

from goagelib import project
from goagelib.char import characterize
from goagelib.liberty import cell_library
from goagelib.report.degradation import ReportError
from goagelib.verify import kit_power

# corner, cells and command of the measurement
CORNER = "typ_1p20V_25C"
CELLS = ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1")
COMMAND = "goagelib report"

# table kinds of the comparison, by pin side and table
TABLE_KINDS = (
    ("output", "rise_power"), ("output", "fall_power"),
    ("hidden", "rise_power"), ("hidden", "fall_power"),
)


@dataclass
class Comparison:
    """Kit power errors of one set of libraries, by cell and table kind."""

    netlists: str
    libraries: list
    errors: dict = field(default_factory=dict)
    signed: dict = field(default_factory=dict)
    opposite: list = field(default_factory=list)

    def median(self, cell=None, kind=None, signed=False):
        """Median entry error in percent over the matching tables, or None without entries.

        The signed median is positive where the project's energy exceeds the kit's.
        """
        found = self.signed if signed else self.errors
        values = [error for (item_cell, side, table), errors in found.items() for error in errors
                  if (cell is None or item_cell == cell) and (kind is None or (side, table) == kind)]
        return statistics.median(values) if values else None

    def count(self, cell=None, kind=None):
        return sum(len(errors) for (item_cell, side, table), errors in self.errors.items()
                   if (cell is None or item_cell == cell) and (kind is None or (side, table) == kind))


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
    """Kit power comparison of written libraries, refusing any table that can't be compared."""
    items = kit_power.check([str(path) for path in paths], CORNER)
    failed = [item for item in items if not item["passed"] and item["name"] != "kit power median"]
    if failed:
        raise ReportError(f"kit power comparison on the {label} netlists can't be made: "
                          + "; ".join(f"{item['name']}: {item['figures']}" for item in failed))
    comparison = Comparison(netlists=label, libraries=[str(path) for path in paths])
    for item in items:
        if item.get("kind") != "compared":
            continue
        side = "output" if item["output"] else "hidden"
        comparison.errors.setdefault((item["cell"], side, item["table"]), []).extend(item["errors"])
        comparison.signed.setdefault((item["cell"], side, item["table"]), []).extend(item["signed"])
        if item.get("opposite"):
            comparison.opposite.append(item["name"])
    if not comparison.errors:
        raise ReportError(f"kit power comparison on the {label} netlists compared no entry")
    return comparison
