# OpenSTA edges of the written tables

import itertools
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from goagelib import logic, project
from goagelib.liberty import LibertyError, parse, parse_text, unquote

SCRIPT = project.ROOT / "sta" / "edges.tcl"
CASES = Path(__file__).parent / "cases" / "sta_edges"
LIBRARIES = sorted(project.LIBRARIES.glob("*/*.lib"))

# seconds that one OpenSTA run may take
STA_SECONDS = 60

# tables that a timing group can hold, each with the edge it times
TABLES = {"cell_rise": "^", "rise_transition": "^", "rise_constraint": "^",
          "cell_fall": "v", "fall_transition": "v", "fall_constraint": "v"}

# What OpenSTA 3.1.0 prints in report_edges for each timing type of the
# committed libraries, as the edge's header and its arcs, ^ for rise and v for fall
#   rising_edge      CLK -> Q Reg Clk to Q, or GATE -> Q Latch En to Q, with ^ -> ^ and ^ -> v
#   combinational    D -> Q Latch D to Q enable GATE ^, with ^ -> ^ and v -> v
#   clear            RESET_B -> Q Reg Set/Clr, Disabled by sta_preset_clear_arcs_enabled, with v -> v
#   preset           RESET_B -> Q_N Reg Set/Clr under the same Disabled line, with v -> ^
#   setup_rising     CLK -> D setup, with ^ -> ^ and ^ -> v
#   hold_rising      CLK -> D hold, with ^ -> ^ and ^ -> v
#   recovery_rising  CLK -> RESET_B recovery, with ^ -> ^
#   removal_rising   CLK -> RESET_B removal, with ^ -> ^
#   min_pulse_width  CLK -> CLK width, with ^ -> v and v -> ^
# Each timing type takes these roles, a flip-flop's or a latch's.
ROLES = {
    "rising_edge": ("Reg Clk to Q", "Latch En to Q"),
    "falling_edge": ("Reg Clk to Q", "Latch En to Q"),
    "combinational": ("combinational", "Latch D to Q"),
    "clear": ("Reg Set/Clr",),
    "preset": ("Reg Set/Clr",),
    "setup_rising": ("setup",),
    "setup_falling": ("setup",),
    "hold_rising": ("hold",),
    "hold_falling": ("hold",),
    "recovery_rising": ("recovery",),
    "recovery_falling": ("recovery",),
    "removal_rising": ("removal",),
    "removal_falling": ("removal",),
    "min_pulse_width": ("width",),
}

# Find a table's edge on the side of the printed arc that carries it. A delay
# table times the output, printed last. A constraint table times the
# constrained pin, printed last for setup, hold, recovery and removal, with
# the clock edge first. OpenSTA prints a width check from the pulse's leading
# edge to its trailing edge, so rise_constraint shows as ^ -> v and
# fall_constraint as v -> ^, and the table's edge is printed first.
FIRST_SIDE = {"min_pulse_width"}

# every role name in OpenSTA's TimingRole
OPENSTA_ROLES = {
    "wire", "combinational", "tristate enable", "tristate disable", "Reg Clk to Q", "Reg Set/Clr",
    "Latch En to Q", "Latch D to Q", "sdf IOPATH", "setup", "hold", "recovery", "removal", "width",
    "period", "skew", "nochange", "output setup", "output hold", "clock gating setup",
    "clock gating hold", "latch setup", "latch hold", "data check setup", "data check hold",
    "non-sequential setup", "non-sequential hold", "min clock tree path", "max clock tree path",
}

# lines of the script's output
BEGIN = re.compile(r"begin edges (\S+) (\S+)")
END = "end edges"
HEADER = re.compile(r"(\S+) -> (\S+) (.+?)(?: enable (\S+ [\^v]))?")
NOTE = re.compile(r"  (Disabled by|Condition:|Mode:) (\S.*)")
ARC = re.compile(r"  ([\^v]) -> ([\^v]) (-?\d+\.\d+(?::-?\d+\.\d+)*)( disabled)?")

# names that a Verilog netlist takes as they are
PLAIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class EdgeCheckError(AssertionError):
    """A table without its arc, or an edge check that can't run or can't be read."""


@dataclass(frozen=True)
class Table:
    """One written table and the timing group that holds it."""

    library: str
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str
    name: str

    def describe(self):
        condition = f" when {self.when}" if self.when else ""
        return (f"{self.library} cell {self.cell} pin {self.pin} related_pin {self.related_pin} "
                f"{self.timing_type}{condition} {self.name}")


@dataclass
class Edge:
    """One edge as report_edges prints it."""

    source: str
    target: str
    role: str
    condition: str = ""
    arcs: list = field(default_factory=list)


def text_of(value):
    """Plain text of an attribute value."""
    return unquote(value).strip().strip('"')


def written_tables(cell, name):
    """Every table of every timing group of a parsed cell from the library called name."""
    if cell.groups("bus") or cell.groups("bundle"):
        raise EdgeCheckError(f"{name} cell {cell.name} has bus or bundle pins, which this check can't read")
    tables = []
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            attributes = {attribute.name: text_of(attribute.values[0]) for attribute in timing.attributes()}
            if "related_pin" not in attributes:
                raise EdgeCheckError(f"{name} cell {cell.name} pin {pin.name} has a timing group "
                                     f"without related_pin")

            # take each related pin and each table
            for related_pin in attributes["related_pin"].split():
                for table in timing.groups():
                    if table.kind in TABLES:
                        tables.append(Table(name, str(cell.name), str(pin.name), related_pin,
                                            attributes.get("timing_type", "combinational"),
                                            attributes.get("when", ""), table.kind))
    return tables


def read_edges(text):
    """Edges of each pin pair in the script's output, keyed by (from, to).

    Any line that is not a block mark, an edge header, a note or an arc
    fails, and so does an OpenSTA warning among them.
    """
    blocks = {}
    pair = None
    edge = None
    for number, line in enumerate(text.splitlines(), 1):
        def refuse(reason):
            raise EdgeCheckError(f"unread report_edges line {number} ({reason}): {line!r}")

        # skip blank lines
        if not line.strip():
            continue

        # open and close blocks
        begin = BEGIN.fullmatch(line)
        if begin:
            if pair is not None:
                refuse(f"the block of {pair[0]} -> {pair[1]} is not closed")
            pair = begin.groups()
            if pair in blocks:
                refuse(f"second block of {pair[0]} -> {pair[1]}")
            blocks[pair] = []
            edge = None
            continue
        if line == END:
            if pair is None:
                refuse("no block is open")
            pair = None
            continue
        if pair is None:
            refuse("outside a block")

        # read an edge header
        header = HEADER.fullmatch(line)
        if header:
            source, target, role, _ = header.groups()
            if (source, target) != pair:
                refuse(f"edge {source} -> {target} in the block of {pair[0]} -> {pair[1]}")
            if role not in OPENSTA_ROLES:
                refuse(f"unknown role {role!r}")
            edge = Edge(source, target, role)
            blocks[pair].append(edge)
            continue

        # read a note or an arc of the open edge, keeping only the condition
        note = NOTE.fullmatch(line)
        arc = ARC.fullmatch(line)
        if edge is None and (note or arc):
            refuse("no edge header before it")
        if note:
            kind, value = note.groups()
            if kind == "Condition:":
                try:
                    logic.names(value)
                except ValueError as problem:
                    refuse(f"condition does not read, {problem}")
                edge.condition = value
        elif arc:
            edge.arcs.append((arc.group(1), arc.group(2)))
        else:
            refuse("not a block mark, edge header, note or arc")
    if pair is not None:
        raise EdgeCheckError(f"report_edges output ends inside the block of {pair[0]} -> {pair[1]}")
    return blocks


def same_condition(when, condition):
    """Whether a Liberty when and an OpenSTA condition are the same function."""
    if not when or not condition:
        return when == condition
    names = sorted(logic.names(when) | logic.names(condition))
    for values in itertools.product((0, 1), repeat=len(names)):
        assignment = dict(zip(names, values))
        if logic.evaluate(when, assignment) != logic.evaluate(condition, assignment):
            return False
    return True


def arc_of(table, blocks):
    """Edge and arc that OpenSTA prints for a table, or None."""
    pair = (table.related_pin, table.pin)
    if pair not in blocks:
        raise EdgeCheckError(f"{table.describe()}: OpenSTA printed no report_edges block "
                             f"of {pair[0]} -> {pair[1]}")
    side = 0 if table.timing_type in FIRST_SIDE else 1

    # Count a clear or preset arc as found, though OpenSTA prints it under
    # "Disabled by sta_preset_clear_arcs_enabled", since OpenSTA times these
    # arcs only on request. OpenSTA builds a clear group as the output's fall
    # alone and a preset group as its rise alone, and drops the other table
    # without a message, which is what this check catches.
    for edge in blocks[pair]:
        if edge.role not in ROLES[table.timing_type]:
            continue
        try:
            if not same_condition(table.when, edge.condition):
                continue
        except ValueError as problem:
            raise EdgeCheckError(f"{table.describe()}: when can't be compared, {problem}") from None
        for arc in edge.arcs:
            if arc[side] == TABLES[table.name]:
                return edge, arc
    return None


def match_tables(tables, text):
    """Edge and arc of each table in the script's output, failing on any table without one."""
    blocks = read_edges(text)
    found = []
    missing = []
    for table in tables:
        if table.timing_type not in ROLES:
            raise EdgeCheckError(f"{table.describe()}: this check has no role for timing type "
                                 f"{table.timing_type}")
        match = arc_of(table, blocks)
        label = f"{table.related_pin} -> {table.pin} {table.timing_type} {table.name}"
        if table.when:
            label += f" when {table.when}"
        if match is None:
            print(f"  {label}: no arc")
            missing.append(table)
            continue
        edge, arc = match
        print(f"  {label}: {edge.role} {arc[0]} -> {arc[1]}")
        found.append((table, edge, arc))

    # name each table without its arc, with what OpenSTA printed instead
    if missing:
        lines = []
        for table in missing:
            printed = [f"{edge.role}{' ' + edge.condition if edge.condition else ''} "
                       f"{' '.join(f'{first} -> {last}' for first, last in edge.arcs)}"
                       for edge in blocks[(table.related_pin, table.pin)]]
            lines.append(f"{table.describe()} has no {' or '.join(ROLES[table.timing_type])} arc in "
                         f"report_edges; OpenSTA printed {'; '.join(printed) or 'no edge'}")
        raise EdgeCheckError("\n".join(lines))
    return found


def write_netlist(cell, path):
    """One-instance Verilog netlist of a cell, top module edges and instance cell."""

    # list the ports, leaving out internal pins
    ports = []
    for pin in cell.groups("pin"):
        direction = next((text_of(attribute.values[0]) for attribute in pin.attributes("direction")), "")
        if direction == "internal":
            continue
        if direction not in ("input", "output", "inout"):
            raise EdgeCheckError(f"cell {cell.name} pin {pin.name} has the direction {direction!r}")
        if not PLAIN_NAME.fullmatch(str(pin.name)):
            raise EdgeCheckError(f"cell {cell.name} pin {pin.name} is no plain Verilog name")
        ports.append((direction, str(pin.name)))

    # write the module
    names = [name for _, name in ports]
    lines = [f"module edges ({', '.join(names)});"]
    lines += [f"  {direction} {name};" for direction, name in ports]
    lines.append(f"  {cell.name} cell ({', '.join(f'.{name}({name})' for name in names)});")
    lines.append("endmodule")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_edges(library, cell_name, netlist):
    """Output of sta/edges.tcl for one cell of a library."""

    # find sta
    program = shutil.which("sta")
    if program is None:
        raise EdgeCheckError(f"sta is not on PATH ({os.environ.get('PATH', '')!r})")

    # run the script, failing on any exit but 0 and on any error text
    environment = dict(os.environ, GOAGELIB_EDGES_LIBERTY=str(Path(library).resolve()),
                       GOAGELIB_EDGES_CELL=cell_name, GOAGELIB_EDGES_DESIGN=str(Path(netlist).resolve()))
    run = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(SCRIPT)], env=environment,
                         capture_output=True, text=True, timeout=STA_SECONDS)
    if run.returncode != 0 or run.stderr.strip():
        message = " | ".join(line for line in (run.stdout + run.stderr).splitlines() if line.strip())
        raise EdgeCheckError(f"sta exit {run.returncode} on {library}: {message[-600:] or 'no output'}")
    return run.stdout


def check_library(path, work):
    """Edge and arc of every table of every cell in a library, read by OpenSTA alone."""
    name = str(path.relative_to(project.ROOT)) if path.is_relative_to(project.ROOT) else str(path)
    print(f"reading {name}")
    library = parse(path)
    cells = library.groups("cell")
    if not cells:
        raise EdgeCheckError(f"{name} holds no cell")

    # run OpenSTA on each cell and match its tables
    found = []
    for cell in cells:
        tables = written_tables(cell, name)
        netlist = write_netlist(cell, work / f"{cell.name}.v")
        print(f"running report_edges on {cell.name}, {len(tables)} tables")
        found += match_tables(tables, run_edges(path, str(cell.name), netlist))
    return found


# made-up report_edges text for tests/cases/sta_edges/latch.lib
CASE_LIBRARY = CASES / "latch.lib"
CASE_BLOCKS = {
    ("D", "Q"): "D -> Q Latch D to Q enable GATE ^\n  ^ -> ^ 0.09:0.09\n  v -> v 0.08:0.08\n",
    ("GATE", "D"): ("GATE -> D hold\n  v -> ^ -0.02:-0.02\n  v -> v -0.03:-0.03\n"
                    "GATE -> D setup\n  v -> ^ 0.05:0.05\n  v -> v 0.04:0.04\n"),
    ("GATE", "GATE"): "GATE -> GATE width\n  ^ -> v 0.12:0.12\n",
    ("GATE", "Q"): "GATE -> Q Latch En to Q\n  ^ -> ^ 0.10:0.10\n  ^ -> v 0.09:0.09\n",
    ("GATE", "RESET_B"): ("GATE -> RESET_B removal\n  v -> ^ -0.04:-0.04\n"
                          "GATE -> RESET_B recovery\n  v -> ^ 0.06:0.06\n"),
    ("RESET_B", "Q"): "RESET_B -> Q Reg Set/Clr\n  Disabled by sta_preset_clear_arcs_enabled\n  v -> v 0.00:0.00\n",
    ("RESET_B", "RESET_B"): "RESET_B -> RESET_B width\n  Condition: GATE*!D\n  v -> ^ 0.10:0.10\n",
}


def report(blocks):
    """Made-up script output with a block for every pin pair of the case latch."""
    pins = ["D", "GATE", "Q", "RESET_B"]
    return "".join(f"begin edges {source} {target}\n{blocks.get((source, target), '')}end edges\n"
                   for source in pins for target in pins)


def case_tables(text=None):
    """Tables of the case latch, from its file or from an edited copy of its text."""
    library = parse(CASE_LIBRARY) if text is None else parse_text(text)
    return written_tables(library.groups("cell")[0], CASE_LIBRARY.name)


def with_clear_rise(text):
    """Case latch text with rise tables in its clear group, which OpenSTA drops.

    Both cell_rise and rise_transition go in, since OpenSTA warns of a
    cell_rise without its rise_transition.
    """
    fall = '        cell_fall (delay_2x2) {\n          values ("0.07, 0.10", "0.09, 0.12");\n        }\n'
    assert text.count(fall) == 1, "the case latch's clear cell_fall is not as this test expects"
    rise = fall.replace("cell_fall", "cell_rise") + fall.replace("cell_fall", "rise_transition")
    return text.replace(fall, rise + fall)


# committed libraries

def test_libraries_are_found():
    names = [str(path.relative_to(project.LIBRARIES)) for path in LIBRARIES]
    print(f"libraries under {project.LIBRARIES}: {', '.join(names) or 'none'}")
    assert LIBRARIES, f"no library matches {project.LIBRARIES}/*/*.lib"


@pytest.mark.parametrize("path", LIBRARIES, ids=[f"{path.parent.name}/{path.stem}" for path in LIBRARIES])
def test_every_table_has_its_arc(path, tmp_path):
    found = check_library(path, tmp_path)
    print(f"{len(found)} tables of {path.name}, each with its arc")
    assert found, f"{path} holds no timing table"


# the case latch through OpenSTA

def test_case_latch_has_every_arc(tmp_path):
    found = check_library(CASE_LIBRARY, tmp_path)
    print(f"{len(found)} tables, each with its arc")
    assert len(found) == len(case_tables())


def test_dropped_clear_rise_table_fails(tmp_path):
    library = tmp_path / "latch_clear_rise.lib"
    library.write_text(with_clear_rise(CASE_LIBRARY.read_text()))
    with pytest.raises(EdgeCheckError) as failure:
        check_library(library, tmp_path)
    print(failure.value)
    assert str(failure.value) == "\n".join(
        f"{library} cell latch pin Q related_pin RESET_B clear {name} has no Reg Set/Clr arc in "
        f"report_edges; OpenSTA printed Reg Set/Clr v -> v" for name in ("cell_rise", "rise_transition"))


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EdgeCheckError, match="sta is not on PATH") as failure:
        check_library(CASE_LIBRARY, tmp_path)
    print(failure.value)


def test_opensta_error_fails(tmp_path):
    netlist = tmp_path / "absent.v"
    netlist.write_text("module edges (A);\n  input A;\n  absent_cell cell (.A(A));\nendmodule\n")
    print(f"linking absent_cell, which {CASE_LIBRARY.name} lacks")
    with pytest.raises(EdgeCheckError, match="sta exit 1") as failure:
        run_edges(CASE_LIBRARY, "absent_cell", netlist)
    print(failure.value)
    assert "links to no cell" in str(failure.value)


def test_garbled_library_fails(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text(CASE_LIBRARY.read_text().replace("cell (latch) {", "cell (latch) ", 1))
    print(f"reading {library}, whose cell group has no opening brace")
    with pytest.raises(LibertyError) as failure:
        check_library(library, tmp_path)
    print(failure.value)


# made-up report_edges text

def test_every_table_with_its_arc_passes():
    tables = case_tables()
    print(f"matching {len(tables)} tables of {CASE_LIBRARY.name} to made-up report_edges text")
    found = match_tables(tables, report(CASE_BLOCKS))
    assert len(found) == len(tables)


def test_table_without_its_arc_fails():
    tables = case_tables(with_clear_rise(CASE_LIBRARY.read_text()))
    print("matching the case latch with a clear cell_rise to report_edges text that shows v -> v alone")
    with pytest.raises(EdgeCheckError) as failure:
        match_tables(tables, report(CASE_BLOCKS))
    print(failure.value)
    assert str(failure.value) == "\n".join(
        f"latch.lib cell latch pin Q related_pin RESET_B clear {name} has no Reg Set/Clr arc in "
        f"report_edges; OpenSTA printed Reg Set/Clr v -> v" for name in ("cell_rise", "rise_transition"))


def test_condition_tells_groups_apart():
    blocks = dict(CASE_BLOCKS)
    blocks[("RESET_B", "RESET_B")] = "RESET_B -> RESET_B width\n  Condition: GATE*D\n  v -> ^ 0.10:0.10\n"
    print("matching the RESET_B width group when GATE&!D to an edge with the condition GATE*D")
    with pytest.raises(EdgeCheckError) as failure:
        match_tables(case_tables(), report(blocks))
    print(failure.value)
    assert "pin RESET_B related_pin RESET_B min_pulse_width when GATE&!D fall_constraint" in str(failure.value)


@pytest.mark.parametrize("old, new, message", [
    ("  v -> ^ 0.06:0.06", "  v => ^ 0.06:0.06", "not a block mark, edge header, note or arc"),
    ("  v -> ^ 0.06:0.06", "  v -> ^ O.06:0.06", "not a block mark, edge header, note or arc"),
    ("GATE -> Q Latch En to Q", "GATE -> Q Latch Enable to Q", "unknown role 'Latch Enable to Q'"),
    ("GATE -> Q Latch En to Q", "GATE -> D Latch En to Q", "edge GATE -> D in the block of GATE -> Q"),
    ("  Condition: GATE*!D", "  Condition: GATE*!", "condition does not read"),
    ("begin edges D D\nend edges\n", "Warning: made-up warning\n", "outside a block"),
    ("begin edges D GATE\nend edges\n", "begin edges D GATE\n", "is not closed"),
])
def test_garbled_report_line_fails(old, new, message):
    text = report(CASE_BLOCKS)
    assert old in text, f"{old!r} is not in the made-up report"
    text = text.replace(old, new, 1)
    print(f"report_edges text with {old.strip()!r} as {new.strip()!r}")
    with pytest.raises(EdgeCheckError, match=re.escape(message)) as failure:
        match_tables(case_tables(), text)
    print(failure.value)


def test_unknown_timing_type_fails():
    text = CASE_LIBRARY.read_text().replace("timing_type : recovery_falling;", "timing_type : nochange_high_low;")
    print("matching a group of timing type nochange_high_low")
    with pytest.raises(EdgeCheckError, match="no role for timing type nochange_high_low"):
        match_tables(case_tables(text), report(CASE_BLOCKS))
