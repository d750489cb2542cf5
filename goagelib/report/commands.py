# Report subcommand

import argparse
import os
import time
from dataclasses import dataclass
from pathlib import Path

from goagelib import help_text, project
from goagelib.char import commands as char_commands
from goagelib.report import degradation, document, extract, kit_power_reason
from goagelib.verify import beside_kit

OUT = project.BUILD / "report"
SUMMARY = "degradation.rst"


@dataclass
class Reason:
    """Kit power comparisons on the plain and extracted netlists, with the extractions."""

    plain: kit_power_reason.Comparison
    extracted: kit_power_reason.Comparison
    post_layout: kit_power_reason.Comparison
    extractions: dict
    hand: dict
    toggle: dict


def register(subparsers):
    """Add the report subcommand."""
    parser = subparsers.add_parser(
        "report", help="write the degradation report into build/report",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        description=help_text.paragraph(
            "Compute D = 1 - aged/fresh for every entry of every table of each cell that has a "
            "fresh and an aged file at a corner pair under lib/, and write a histogram per kind "
            "and corner, report.rst, guard_band_short.csv and the summary degradation.rst into "
            "build/report. It also extracts sg13g2_dfrbp_2 and sg13g2_dlhrq_1 from the kit's "
            "layout with Magic, compares their fresh power with the kit's tables event by event "
            "and table by table, with and without the extracted capacitance, and times one "
            "toggling sg13g2_dfrbp_2 in OpenSTA with the kit's library and with goagelib's against "
            "ngspice. The summary is committed as doc/degradation.rst."))
    parser.add_argument("--libraries", default=str(project.LIBRARIES),
                        help="folder of the per-corner Liberty files (default: %(default)s)")
    parser.add_argument("--out", default=str(OUT), help="folder of the report (default: %(default)s)")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help=char_commands.JOBS_HELP)
    parser.set_defaults(func=run_report)


def measure_reason(libraries, out, jobs, report):
    """Extract both cells and compare their fresh power with the kit's, plain and extracted.

    The plain side is the committed libraries at the corner, which hold the
    kit's grid points among their own, so it is the kit power check's own
    figure. Each extracted side is characterized here on the kit's grid.
    The toggling flip-flop is timed in OpenSTA with the kit's library and
    with goagelib's, against one ngspice run.
    """
    cells, corner = kit_power_reason.CELLS, kit_power_reason.CORNER
    plain_paths = [Path(libraries) / corner / f"{cell}.lib" for cell in cells]
    for path in plain_paths:
        if not path.exists():
            raise degradation.ReportError(f"library {path} of the kit power reason is not written")
    plain = kit_power_reason.compare(plain_paths, "plain")

    # extract both cells, and copy each without the models' layout allowance
    extractions, bare = {}, {}
    for cell in cells:
        folder = Path(out) / "extract" / cell
        extractions[cell] = extract.extract(cell, folder)
        bare[cell] = kit_power_reason.post_layout(extractions[cell], folder / f"{cell}_post_layout.sp")

    # characterize both extracted sets on the kit's grid and compare
    extracted = kit_power_reason.compare(
        kit_power_reason.write_libraries(cells, {cell: item.netlist for cell, item in extractions.items()},
                                         Path(out) / "extracted", "extracted", jobs, report),
        "extracted")
    post_layout = kit_power_reason.compare(
        kit_power_reason.write_libraries(cells, bare, Path(out) / "post_layout", "extracted pre_layout=0",
                                         jobs, report),
        "extracted pre_layout=0")

    # time one toggling flip-flop in OpenSTA with either library, against ngspice
    report("kit power reason: OpenSTA and ngspice power of the toggling sg13g2_dfrbp_2")
    toggle = kit_power_reason.toggle_power(libraries, out)
    return Reason(plain=plain, extracted=extracted, post_layout=post_layout, extractions=extractions,
                  hand=extract.hand_calculation(extractions[extract.HAND_CELL]), toggle=toggle)


def beside_slacks(pairs, report=print):
    """Slacks of the recipe's design at every corner pair whose flip-flop is written.

    A refusal or a lookup that misses its table fails the report, since its
    slacks would then come from the kit's tables.
    """
    slacks = {}
    for pair in pairs:
        if pair.cell != beside_kit.CELLS[0]:
            continue
        report(f"report: the recipe's design beside the kit's library at {pair.fresh_corner} "
               f"and {pair.aged_corner}")
        items = beside_kit.check(pair.fresh_path, pair.aged_path, pair.fresh_corner)
        failed = [f"{item['name']}: {item['figures']}" for item in items if not item["passed"]]
        if failed:
            raise degradation.ReportError("the recipe's design can't be timed beside the kit's library: "
                                          + " | ".join(failed))
        slacks[(pair.fresh_corner, pair.aged_corner)] = next(item["slacks"] for item in items if "slacks" in item)
    if not slacks:
        raise degradation.ReportError(f"no pair of {beside_kit.CELLS[0]} to time beside the kit's library")
    return slacks


def build(libraries, out, jobs, report=print):
    """Write the whole report into out and return the summary's path."""
    start = time.monotonic()

    # read every pair and stress result before any run
    pairs, unwritten = degradation.read_pairs(libraries)
    if not pairs:
        raise degradation.ReportError(f"no cell under {libraries} has a fresh and an aged library")
    records = document.stress_results()
    report(f"report: {len(pairs)} library pairs, {sum(len(pair.entries) for pair in pairs)} entries")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # draw the histograms
    figures, _ = document.draw_histograms(pairs, out)
    report(f"report: {len(figures)} histograms in {out}")

    # time the recipe's design, then measure the kit power reason
    slacks = beside_slacks(pairs, report)
    reason = measure_reason(libraries, out, jobs, report)

    # write the report, its list and the summary
    project.write_whole(out / "report.rst", document.render(pairs, unwritten, records, reason, figures,
                                                             document.LISTED_SHORT, full=True, slacks=slacks))
    document.write_short_csv(pairs, out / "guard_band_short.csv")
    summary = out / SUMMARY
    project.write_whole(summary, document.render(pairs, unwritten, records, reason, full=False,
                                                     slacks=slacks))
    report(f"report: wrote {out / 'report.rst'} and {summary} in {time.monotonic() - start:.0f} s")
    return summary


def run_report(arguments):
    build(arguments.libraries, arguments.out, arguments.jobs,
          report=lambda line: print(line, flush=True))
    return 0
