# Degradation report text

import csv
import json
import math
import re
from pathlib import Path

from goagelib import corners, project
from goagelib.aging import shift
from goagelib.liberty import cell_library
from goagelib.report import histogram, kit_power_reason
from goagelib.report.degradation import CONSTRAINTS, DISPLAY, KINDS, ReportError, guard_band, summary

# short-of-median entries that the report lists for each kind; the CSV holds all
LISTED_SHORT = 10


# Text helpers

def table(headers, rows):
    """reStructuredText simple table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(str(header)), *(len(row[column]) for row in rows)) if rows else len(str(header))
              for column, header in enumerate(headers)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(header).ljust(width) for header, width in zip(headers, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def percent(value):
    return "none" if value is None else f"{value:.2f}"


def signed(value):
    return "none" if value is None else f"{value:+.2f}"


def significant(value):
    """Signed value to three significant figures, without an exponent."""
    if value == 0:
        return "0"
    places = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:+.{places}f}"


def slug(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def kind_quantity(kind, entries):
    """Quantity of a kind's entries, which all share it."""
    found = {entry.quantity for entry in entries}
    if len(found) != 1:
        raise ReportError(f"entries of {kind} mix the quantities {sorted(found)}")
    return found.pop()


# Stress results

def stress_results(root=project.BUILD / "stress"):
    """Stress result records by profile and cell, from the netlists command."""
    records = {}
    for path in sorted(Path(root).glob("*/*.json")):
        try:
            record = json.loads(path.read_text())
            devices = record["devices"]
            law = record["law"]
            for device in devices.values():
                float(device["tsp"]), float(device["shift"]), str(device["polarity"])
            float(law["A"]), float(law["n"]), float(law["t_eol"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ReportError(f"stress result {path} can't be read: {error!r}") from None
        records.setdefault(path.parent.name, {})[path.stem] = record
    if not records:
        raise ReportError(f"no stress result under {root}: run 'goagelib netlists' first")
    return records


# Sections

def corner_section(corner_pairs, unwritten, path=corners.LIMITS):
    lines = [heading("Corners", "-"), ""]
    rows = []
    specified = corners.load(path)
    for fresh, aged, cells in corner_pairs:
        rows.append([fresh, aged, f"{specified[aged]['temp']:g}", ", ".join(cells),
                     "extrapolated" if corners.extrapolated(specified[aged], path) else "kit library"])
    for fresh, aged in unwritten:
        rows.append([fresh, aged, f"{specified[aged]['temp']:g}", "none yet",
                     "extrapolated" if corners.extrapolated(specified[aged], path) else "kit library"])
    lines += [table(["fresh corner", "aged corner", "temperature (C)", "cells written", "header and grids"],
                    rows), ""]

    # state the extrapolation and the shift law's missing temperature term
    hottest = corners.hottest_kit_corner(path)
    hot = [name for name, corner in specified.items() if corners.extrapolated(corner, path)]
    aged = [name for name, corner in specified.items() if corner["aged"]]
    lines += [
        f"The corners {', '.join(hot)} lie past {hottest['name']} at {hottest['temp']:g} C, the "
        f"hottest corner for which the kit ships a library. They are extrapolated. They take "
        f"that library's header and grids, and no kit table stands beside their values.",
        "",
        f"The threshold-shift law has no temperature term, so the aged corners "
        f"{', '.join(aged)} all carry the same threshold shifts, those of the stress tables below.",
        "",
    ]
    return lines


def cell_section(pairs):
    """Statistics of D in the form of Table III of the method's paper, per cell, kind and edge."""
    lines = [heading("Degradation by cell", "-"), "",
             "D = 1 - aged/fresh for every entry of every table, in percent. A slower arc, or a "
             "larger energy or capacitance, gives a negative D. The deviation is the sample "
             "standard deviation. Entries without a ratio are left out here and listed below.", ""]
    for aged_corner in sorted({pair.aged_corner for pair in pairs}):
        at_corner = [pair for pair in pairs if pair.aged_corner == aged_corner]
        profiles = sorted({pair.profile for pair in at_corner})
        lines += [heading(f"{aged_corner} against {at_corner[0].fresh_corner}, mission profile "
                          f"{', '.join(profiles)}", "~"), ""]
        rows = []
        for pair in at_corner:
            for kind in KINDS:
                for edge in ("rise", "fall", ""):
                    entries = [entry for entry in pair.entries if entry.kind == kind and entry.edge == edge]
                    if not entries:
                        continue
                    figures = summary(entries)
                    rows.append([pair.cell, kind, edge or "none", figures["count"], percent(figures["mean"]),
                                 percent(figures["deviation"]), percent(figures["least"]),
                                 percent(figures["greatest"])])
        lines += [table(["cell", "kind", "edge", "entries", "mean D", "deviation", "least D", "greatest D"],
                        rows), ""]
    return lines


def _by_kind(pairs):
    """Entries of every corner pair and kind, in report order."""
    grouped = {}
    for pair in pairs:
        for entry in pair.entries:
            grouped.setdefault((pair.aged_corner, entry.kind), []).append(entry)
    return {key: grouped[key] for key in sorted(grouped, key=lambda key: (key[0], KINDS.index(key[1])))}


def kind_section(pairs, figures=None):
    """Statistics of D over every cell, per corner and kind, with the histograms' names."""
    lines = [heading("Degradation by kind", "-"), ""]
    rows = []
    for (aged_corner, kind), entries in _by_kind(pairs).items():
        figures_of = summary(entries)
        apart = sum(1 for entry in entries if entry.apart)
        row = [aged_corner, kind, figures_of["count"], apart, percent(figures_of["mean"]),
               percent(figures_of["deviation"]), percent(figures_of["least"]), percent(figures_of["greatest"])]
        if figures is not None:
            row.append(figures.get((aged_corner, kind), "none"))
        rows.append(row)
    headers = ["aged corner", "kind", "entries with D", "without ratio", "mean D", "deviation", "least D",
               "greatest D"]
    if figures is not None:
        headers.append("histogram")
    lines += [table(headers, rows), ""]
    return lines


def apart_section(pairs):
    lines = [heading("Entries without a ratio", "-"), ""]
    rows = [[pair.aged_corner, entry.cell, entry.kind, entry.where(), f"{entry.fresh:g}", f"{entry.aged:g}",
             entry.apart] for pair in pairs for entry in pair.entries if entry.apart]
    if not rows:
        lines += ["Every entry has a fresh value other than zero and the same sign fresh and aged.", ""]
        return lines
    lines += [f"These {len(rows)} entries have a fresh value of zero or change sign with age, so D "
              f"says nothing of them. They are counted in the tables above and left out of their "
              f"statistics and histograms. Values are in library units.", "",
              table(["aged corner", "cell", "kind", "entry", "fresh", "aged", "reason"], rows), ""]
    return lines


def guard_band_section(pairs, listed=0):
    """Flat guard band that the aged tables justify, per corner and kind."""
    constraints = ", ".join(CONSTRAINTS[:-1]) + " and " + CONSTRAINTS[-1]
    units = [f"{unit} for {quantity}" for quantity, (unit, _) in DISPLAY.items()]
    lines = [heading("Guard band", "-"), "",
             f"A flat guard band adds one margin to every fresh value to cover end of life. The margin "
             f"that an entry needs is aged - fresh, in {', '.join(units[:-1])} and {units[-1]}, and also "
             f"(aged - fresh) / abs(fresh) in percent. It is positive where the aged value is larger, or "
             f"for a constraint stricter, which for a negative hold or removal value is nearer zero. The "
             f"greatest margin covers every entry, and a negative one means that no entry grows. The 95th "
             f"percentile is the nearest-rank one. The table gives each figure first in percent and then "
             f"in the unit of the kind.", "",
             "The absolute columns count every entry of the kind. The percent columns count only the "
             "entries with D in the table by kind above, and leave out an entry whose fresh value is "
             "zero or whose sign changes with age. A margin set at the median leaves short every entry "
             "whose own margin is larger.", "",
             f"The constraint kinds {constraints} are given in ps alone, so their percent columns read "
             f"n/a and their count short of the median is taken on the margin in ps. A constraint's "
             f"fresh value often lies near zero or below it, where a share of it says nothing about the "
             f"time that a timing check must add.", ""]
    rows, short_lists = [], []
    for (aged_corner, kind), entries in _by_kind(pairs).items():
        band = guard_band(entries)
        unit = DISPLAY[kind_quantity(kind, entries)][0]
        absolute = band["absolute"]
        if kind in CONSTRAINTS:
            shares = ["n/a"] * 3
        else:
            found = band["percent"] or {}
            shares = [percent(found.get(name)) for name in ("greatest", "percentile_95", "median")]
        short = "none" if band["short_median"] is None else len(band["short"])
        margins = [f"{significant(absolute[name])} {unit}" for name in ("greatest", "percentile_95", "median")]
        rows.append([aged_corner, kind, band["count"], *shares, *margins, short])
        short_lists.append((aged_corner, kind, unit, band))
    lines += [table(["aged corner", "kind", "entries", "greatest (%)", "95th percentile (%)", "median (%)",
                     "greatest", "95th percentile", "median", "short of median"], rows), ""]

    # list the worst entries that a median guard band leaves short
    if listed:
        lines += [heading("Entries short of a median guard band", "~"), "",
                  f"Each kind lists its {listed} entries of largest margin, in percent, or in ps for a "
                  f"constraint kind. The file guard_band_short.csv beside this report lists every one.", ""]
        for aged_corner, kind, unit, band in short_lists:
            if not band["short"]:
                continue
            if kind in CONSTRAINTS:
                headers = ["cell", "entry", f"margin ({unit})", f"median ({unit})"]
                rows = [[entry.cell, entry.where(), significant(entry.move), significant(band["short_median"])]
                        for entry in band["short"][:listed]]
            else:
                headers = ["cell", "entry", "margin (%)", "median (%)", f"margin ({unit})"]
                rows = [[entry.cell, entry.where(), percent(entry.margin * 100), percent(band["short_median"]),
                         significant(entry.move)] for entry in band["short"][:listed]]
            lines += [f"{kind} at {aged_corner}:", "", table(headers, rows), ""]
    return lines


def write_short_csv(pairs, path):
    """Every entry that a median guard band leaves short, one row each.

    A constraint kind has no percent margin and is short by its margin in
    absolute units.
    """
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["aged_corner", "kind", "cell", "entry", "fresh", "aged", "margin_percent",
                         "median_percent", "margin_absolute", "median_absolute", "unit"])
        for (aged_corner, kind), entries in _by_kind(pairs).items():
            band = guard_band(entries)
            unit = DISPLAY[kind_quantity(kind, entries)][0]
            for entry in band["short"]:
                if kind in CONSTRAINTS:
                    shares = ["n/a", "n/a"]
                else:
                    shares = [f"{entry.margin * 100:.4f}", f"{band['short_median']:.4f}"]
                writer.writerow([aged_corner, kind, entry.cell, entry.where(), f"{entry.fresh:g}",
                                 f"{entry.aged:g}", *shares, f"{entry.move:.4f}",
                                 f"{band['absolute']['median']:.4f}", unit])


def beside_section(slacks):
    """Setup and hold slack of the recipe's design at each corner pair, beside the kit's library.

    `slacks` maps each (fresh corner, aged corner) to the slacks of the
    beside_kit check, keyed by ("fresh" or "aged", "setup" or "hold").
    """
    lines = [heading("Hold beside the kit's library", "-"), "",
             "You time setup on the aged library, and hold on both the fresh and the aged one. Aging "
             "moves both the clock-to-output delay and the hold time of a flip-flop, so hold slack can "
             "grow or shrink with age, and the aged library alone can be optimistic for hold. The recipe "
             "sta/beside_kit.tcl reads the kit's library and goagelib's at a fresh and an aged corner, and "
             "reports setup at the aged one and hold at both. This run timed its design "
             "sta/designs/beside_kit.v, kit logic between two sg13g2_dfrbp_2, at ff2/D with a 2 ns clock.", ""]
    rows = []
    for (fresh_corner, aged_corner), found in slacks.items():
        for side, corner in (("fresh", fresh_corner), ("aged", aged_corner)):
            rows.append([corner, f"{found[(side, 'setup')]:.4f}", f"{found[(side, 'hold')]:.4f}"])

        # give the change in ps from the slacks in ns
        changes = [(found[("aged", kind)] - found[("fresh", kind)]) * 1e3 for kind in ("setup", "hold")]
        rows.append([f"{aged_corner} less {fresh_corner}", *(f"{change:+.1f} ps" for change in changes)])
    lines += [table(["corner", "setup slack (ns)", "hold slack (ns)"], rows), ""]
    return lines


def stress_section(records, full=True):
    lines = [heading("Stress tables", "-"), ""]
    laws = {(record["law"]["A"], record["law"]["n"], record["law"]["t_eol"])
            for cells in records.values() for record in cells.values()}
    if len(laws) != 1:
        raise ReportError(f"stress results were made with {len(laws)} different laws")
    a, n, t_eol = laws.pop()
    lines += [
        f"Each transistor's threshold shifts by A (TSP t)^n, equation 1 of \"The Impact of Aging "
        f"on the Radiation Robustness of Combinational Cells\", with A = {a:g} and n = {n:.4g}. "
        f"The end of life is the time t_eol = {t_eol:.4g}, in the unit that A implies, at which a "
        f"transistor under stress all the time has shifted by {shift.END_OF_LIFE_SHIFT * 1000:g} mV. "
        f"TSP is the share of time the transistor spends under stress, from the stress analysis "
        f"of 'goagelib netlists' under the mission profile named.", ""]
    # give each cell's range in the summary, and every transistor in the report
    if not full:
        rows = []
        for profile, cells in records.items():
            for cell, record in cells.items():
                devices = record["devices"].values()
                tsp = [device["tsp"] for device in devices]
                shifts = [device["shift"] * 1000 for device in devices]
                rows.append([cell, profile, len(tsp), f"{min(tsp):.4f}", f"{max(tsp):.4f}",
                             f"{min(shifts):.2f}", f"{max(shifts):.2f}"])
        lines += ["The report lists every transistor. This summary gives each cell's range.", "",
                  table(["cell", "profile", "transistors", "least TSP", "greatest TSP", "least shift (mV)",
                         "greatest shift (mV)"], rows), ""]
        return lines
    for profile, cells in records.items():
        for cell, record in cells.items():
            lines += [heading(f"{cell} under mission profile {profile}", "~"), ""]
            rows = [[name, device["polarity"], f"{device['tsp']:.4f}", f"{device['shift'] * 1000:.2f}"]
                    for name, device in sorted(record["devices"].items())]
            lines += [table(["transistor", "polarity", "TSP", "shift (mV)"], rows), ""]
    return lines


def reason_section(reason):
    """Measured decomposition of the kit power error, with the extractions and OpenSTA's totals."""
    cells, corner = kit_power_reason.CELLS, kit_power_reason.CORNER
    lines = [heading("Reason for the kit power bound", "-"), "",
             f"The specification lets the fresh power differ from the kit's tables by a median of 40%. "
             f"The kit and goagelib split one event's energy between tables differently, so the gate sums "
             f"each event in both libraries before comparing. An event is one input edge from one stable "
             f"state of the cell, at the kit's grid points. This section measures how far each step of that "
             f"comparison moves the median at {corner}, and whether the wiring capacitance that the plain "
             f"netlists lack explains what is left.", "",
             "The plain netlists give the committed libraries, whose grids hold the kit's points, so their "
             "gate figure is the one that the kit power check prints. For the extracted columns "
             f"'goagelib report' extracts {' and '.join(cells)} from the kit's layout with Magic and the kit's "
             "own extraction rules, capacitance only with no threshold, and characterizes their output and "
             "hidden power at the kit's grid points. The kit's transistor models default to pre_layout=1, "
             "which widens the gate overlap and adds an outer fringe capacitance to stand in for a layout "
             "not yet drawn. The plain netlists and the first extracted column run that way, and the last "
             "column sets pre_layout=0 on every extracted transistor. The written libraries stay on the "
             "plain netlists.", ""]

    # give every reading by cell and netlist
    rows = []
    for key, label in kit_power_reason.READINGS:
        rows.append([label, "plain"] + _medians(reason.plain, key, cells))
    for side, label in ((reason.extracted, "extracted"), (reason.post_layout, "extracted, pre_layout=0")):
        rows.append(["event by event, each kit convention applied", label] + _medians(side, "gate", cells))
    lines += [table(["comparison", "netlists", *cells, "both cells", "entries"], rows), "",
              "Each figure is the median entry error against the kit in percent, with the median signed "
              "error in brackets, which is positive where goagelib's energy exceeds the kit's. An entry "
              "where only the kit's energy is 0 counts as infinite, and one where both are 0 is left out.", ""]
    lines += verdict(reason, cells)

    # give each kit convention with its evidence
    rows = []
    for item in reason.plain.conventions:
        cell = item["name"].split()[-1]
        derived = item.get("derived")
        own = reason.plain.slopes.get(cell)
        rows.append([cell, item["committed"].text() if "committed" in item else item["figures"],
                     f"{derived.slopes[0]:.4f} to {derived.slopes[1]:.4f}" if derived else "given",
                     f"{own[0]:.4f} to {own[1]:.4f}" if own else "none",
                     f"{derived.sibling_ratios[0]:.3f} to {derived.sibling_ratios[1]:.3f}"
                     if derived and derived.sibling_ratios else "one output"])
    lines += [heading("Kit conventions", "~"), "",
              "Each cell's convention is committed in its description and read from the kit's tables alone. "
              "The load share comes from the fitted slope of every kit output table against half and all of "
              "C VDD^2, and is taken out of the kit's values. Whether each output of a two-output event "
              "holds the whole event comes from the kit's one-output sibling, whose table of the same event "
              "sets the scale. goagelib's tables hold no load energy and split a two-output event evenly, "
              "and their own slopes are given beside the kit's.", "",
              table(["cell", "kit convention", "kit slopes (pJ/pF)", "goagelib slopes (pJ/pF)",
                     "own over sibling"], rows), "",
              reason.plain.reading, ""]
    opposite = sorted(set(reason.plain.opposite))
    if opposite:
        lines += ["Table by table, the kit's tables " + ", ".join(opposite) + " hold a rise and a fall of "
                  "equal size and opposite sign, which no physical value can match.", ""]

    # give OpenSTA's total power of the toggling flip-flop
    toggle = reason.toggle
    spice = toggle["ngspice"]
    rows = [[f"{name}'s", *(f"{toggle[name][part] * 1e6:.3f}" for part in ("internal", "switching", "total")),
             f"{spice * 1e6:.3f}", f"{(toggle[name]['total'] - spice) / spice * 100:+.2f}"]
            for name in ("kit", "goagelib")]
    lines += [heading("Total power of one toggling flip-flop", "~"), "",
              f"The sta_power check of 'goagelib verify' times sg13g2_dfrbp_2 capturing a toggling D on every "
              f"clock edge in OpenSTA and runs the same pattern in ngspice. Here the same run is compared with "
              f"OpenSTA reading the kit's library of the cell and reading goagelib's, at {corner}.", "",
              table(["library", "internal (uW)", "switching (uW)", "OpenSTA total (uW)", "ngspice (uW)",
                     "error (%)"], rows), ""]

    # give the extracted capacitance of each cell
    rows = []
    for cell, extraction in reason.extractions.items():
        largest = sorted(extraction.capacitances.items(), key=lambda item: -item[1])[:5]
        rows.append([cell, f"{extraction.total * 1e15:.3f}",
                     ", ".join(f"{net} {value * 1e15:.3f}" for net, value in largest)])
    lines += [heading("Extracted capacitance", "~"), "",
              "The total sums every capacitor that Magic wrote. A net's figure is its capacitance "
              "to ground, which is VSS, plus every coupling to another net, VDD included.", "",
              table(["cell", "total (fF)", "five largest nets (fF)"], rows), "",
              reason.hand["text"], ""]
    return lines


def _medians(comparison, reading, cells):
    """Median and signed median of a reading for each cell and both, with the entry count."""
    return ([f"{percent(comparison.median(reading, cell))} ({signed(comparison.median(reading, cell, True))})"
             for cell in list(cells) + [None]] + [comparison.count(reading)])


def verdict(reason, cells):
    """Sentences that read the medians, written from the figures of this run."""
    plain = reason.plain
    table_median, twice, gate, opensta = (plain.median(key) for key in ("table", "twice", "gate", "opensta"))
    extracted, post = reason.extracted.median("gate"), reason.post_layout.median("gate")
    lines = [f"Table by table the median is {table_median:.2f}%. Summing each event in both libraries gives "
             f"{twice:.2f}% with a two-output event counted on each of the kit's outputs and {gate:.2f}% "
             f"with each kit convention applied, which is the gate's figure. Under OpenSTA's reading, which "
             f"takes every table as written, it is {opensta:.2f}%."]
    lines.append(f"By event the median is {extracted:.2f}% on the extracted netlists and {post:.2f}% on them "
                 f"with pre_layout=0.")
    closest = min(extracted, post)
    if closest < gate - 1.0:
        lines.append(f"The extracted capacitance narrows the median by up to {gate - closest:.2f} points.")
    else:
        lines.append("The extracted capacitance does not narrow the median by a point or more, so what is "
                     "left does not come from the wiring that the plain netlists lack.")
    by_cell = sorted(((plain.median("gate", cell), cell) for cell in cells if plain.count("gate", cell)),
                     reverse=True)
    lines.append("By event on the plain netlists the median is "
                 + ", ".join(f"{value:.2f}% for {cell}" for value, cell in by_cell)
                 + f", so the tables of {by_cell[0][1]} carry most of the width.")
    return [" ".join(lines), ""]


# Whole documents

def render(pairs, unwritten, records, reason, figures=None, listed=0, full=True, slacks=None):
    """Text of the report, or of the committed summary without figures and long lists.

    The hold section comes only with the slacks of the beside_kit check.
    """
    title = "Degradation report" if full else "Degradation summary"
    what = "report" if full else "summary of the report in build/report"
    libraries = sorted({str(cell_library.project_path(path)) for pair in pairs
                        for path in (pair.fresh_path, pair.aged_path)})
    lines = [
        f".. Generated by 'goagelib report' (make report). Do not edit. The command writes this "
        f"file again from the per-cell libraries under lib/ and the runs it makes.", "",
        heading(title, "="), "",
        f"This {what} gives the degradation D = 1 - aged/fresh of every entry of every table that "
        "goagelib writes for a cell at both the fresh and the aged corner of a pair, with the "
        "guard band that the aged tables justify, the stress table of each cell, and the measured "
        "reason for the kit power bound.", "",
        f"It was made by 'goagelib report' from the files {', '.join(libraries)}. The Run line of each "
        f"file names the characterization that wrote it.", "",
    ]
    corner_pairs = []
    for pair in pairs:
        if not corner_pairs or corner_pairs[-1][1] != pair.aged_corner:
            corner_pairs.append((pair.fresh_corner, pair.aged_corner, []))
        corner_pairs[-1][2].append(pair.cell)
    lines += corner_section(corner_pairs, unwritten)
    lines += kind_section(pairs, figures)
    if full and figures:
        for name in figures.values():
            lines += [f".. image:: {name}", ""]
    lines += cell_section(pairs)
    lines += apart_section(pairs)
    lines += guard_band_section(pairs, listed)
    if slacks is not None:
        lines += beside_section(slacks)
    lines += stress_section(records, full)
    lines += reason_section(reason)
    return "\n".join(lines).rstrip() + "\n"


def draw_histograms(pairs, folder):
    """One PNG for each corner pair and kind; returns file names by key, and the counts."""
    figures, counts = {}, {}
    for (aged_corner, kind), entries in _by_kind(pairs).items():
        values = [entry.degradation * 100 for entry in entries if not entry.apart]
        if not values:
            continue
        name = f"{aged_corner}_{slug(kind)}.png"
        fresh_corner = next(pair.fresh_corner for pair in pairs if pair.aged_corner == aged_corner)
        title = f"{kind} at {aged_corner} against {fresh_corner}, {len(values)} entries"
        counts[(aged_corner, kind)] = histogram.plot(values, Path(folder) / name, title)
        figures[(aged_corner, kind)] = name
    return figures, counts

