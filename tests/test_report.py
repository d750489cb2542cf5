# Degradation report

import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from goagelib.report import degradation, document, histogram, kit_power_reason
from goagelib.report.degradation import Entry, ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "report" / "lib"
FRESH = CASES / "typ_1p20V_25C" / "report_cell.lib"
AGED = CASES / "typ_1p20V_25C_eol" / "report_cell.lib"
RISE = "Q from CLK rising_edge cell_rise"

# aged over fresh of the six cell_rise entries of the case, row by row
RATIOS = [1.10, 1.15, 1.20, 1.25, 1.30, 1.35]
POINTS = [(0.01, 0.001), (0.01, 0.01), (0.01, 0.1), (0.1, 0.001), (0.1, 0.01), (0.1, 0.1)]

AGED_NOTE = "(aged, by the stress-probability method under mission profile default)"


def entries_of(entries, table):
    return [entry for entry in entries if entry.table == table]


def copy_cases(tmp_path):
    root = tmp_path / "lib"
    shutil.copytree(CASES, root)
    return root


# SI value of one library unit of each quantity, in ns, pJ, pW and pF
SCALES = {"time": 1e-9, "energy": 1e-12, "leakage": 1e-12, "capacitance": 1e-12}


def entry(fresh, aged, kind="clock-to-output delay", quantity="time"):
    return Entry("report_cell", kind, "rise", "case", (), fresh, aged, quantity, SCALES[quantity])


def band_rows(pairs):
    """Header line of the guard band table, and its rows split into cells by kind."""
    table = next(block for block in document.guard_band_section(pairs) if block.startswith("====="))
    lines = table.splitlines()
    rows = [re.split(r"  +", line) for line in lines[3:-1]]
    return lines[1], {row[1]: row for row in rows}


# D of each entry

def test_degradation_of_a_table_whose_entries_all_differ():
    entries, profile = degradation.compare(FRESH, AGED)
    rise = entries_of(entries, RISE)
    found = [item.degradation * 100 for item in rise]
    print("D of cell_rise, aged against fresh:", [f"{value:.4f}" for value in found])
    assert profile == "default"
    assert [item.point for item in rise] == POINTS
    assert found == pytest.approx([(1 - ratio) * 100 for ratio in RATIOS], abs=1e-9)
    assert len(set(round(value, 6) for value in found)) == len(found)
    assert all(item.kind == "clock-to-output delay" and item.edge == "rise" for item in rise)


def test_degradation_with_fresh_and_aged_swapped(tmp_path):
    fresh = tmp_path / "fresh" / "report_cell.lib"
    aged = tmp_path / "aged" / "report_cell.lib"
    fresh.parent.mkdir()
    aged.parent.mkdir()
    fresh.write_text(AGED.read_text())
    aged.write_text(FRESH.read_text().replace("(fresh kit subcircuit)", AGED_NOTE))
    entries, _ = degradation.compare(fresh, aged)
    found = [item.degradation * 100 for item in entries_of(entries, RISE)]
    print("D of cell_rise, fresh against aged:", [f"{value:.4f}" for value in found])
    assert found == pytest.approx([(1 - 1 / ratio) * 100 for ratio in RATIOS], abs=1e-9)
    assert found[0] == pytest.approx(9.0909, abs=1e-4)


def test_move_against_a_hand_calculation():
    entries, _ = degradation.compare(FRESH, AGED)

    # 0.5 ns to 0.675 ns is 175 ps, and 100 pW to 50 pW is -50 pW
    last = entries_of(entries, RISE)[-1]
    leakage = entries_of(entries, "leakage when !D")[0]
    print(f"moves: {last.move:.3f} ps, {leakage.move:.3f} pW")
    assert last.move == pytest.approx(175.0)
    assert leakage.move == pytest.approx(-50.0)


def test_kinds_and_counts_of_the_case():
    entries, _ = degradation.compare(FRESH, AGED)
    counts = {}
    for item in entries:
        counts[item.kind] = counts.get(item.kind, 0) + 1
    print(counts)
    assert counts == {"leakage": 2, "clock-to-output delay": 6, "clock-to-output transition": 6,
                      "output internal power": 6, "pin capacitance": 4, "hidden power": 3, "setup": 4}


def first_value(path, table):
    """First value of the first table of a kind, read from the text without the parser."""
    text = path.read_text()
    start = text.index(f"{table} (")
    return float(re.search(r'values \("([^,"]+)', text[start:]).group(1))


def test_committed_entry_against_a_hand_calculation():
    fresh_path = ROOT / "lib" / "typ_1p20V_25C" / "sg13g2_dfrbp_2.lib"
    aged_path = ROOT / "lib" / "typ_1p20V_25C_eol" / "sg13g2_dfrbp_2.lib"
    entries, profile = degradation.compare(fresh_path, aged_path)
    first = [item for item in entries if item.table == "Q from CLK rising_edge cell_rise"][0]

    # take the two values from the text, apart from the parser, and divide
    fresh, aged = first_value(fresh_path, "cell_rise"), first_value(aged_path, "cell_rise")
    hand = 1 - aged / fresh
    print(f"sg13g2_dfrbp_2 Q cell_rise at {first.point}: fresh {fresh} ns, aged {aged} ns, "
          f"D from the text {hand * 100:.3f}%, from the report {first.degradation * 100:.3f}%")
    assert profile == "default"
    assert (first.fresh, first.aged) == (fresh, aged)
    assert first.degradation == pytest.approx(hand, rel=1e-12)
    assert -0.5 < first.degradation < 0


# Entries without a ratio

def test_zero_and_sign_change_are_listed_apart():
    entries, _ = degradation.compare(FRESH, AGED)
    setup = entries_of(entries, "D from CLK setup_rising rise_constraint")
    reasons = [item.apart for item in setup]
    print(reasons)
    assert reasons == ["", "fresh value is zero", "sign differs between fresh and aged", ""]
    figures = degradation.summary(setup)
    assert figures["count"] == 2
    assert figures["mean"] == pytest.approx(-10.0)


def test_aged_zero_keeps_its_ratio():
    assert entry(0.05, 0.0).apart == ""
    assert entry(0.05, 0.0).degradation == 1.0
    assert entry(-0.05, 0.01).apart == "sign differs between fresh and aged"
    assert entry(0.0, 0.0).apart == "fresh value is zero"


# Statistics

@pytest.mark.parametrize("order", [1, -1])
def test_summary_in_both_orders(order):
    values = [(0.1, 0.11), (0.2, 0.25), (0.4, 0.44), (0.3, 0.27)][::order]
    figures = degradation.summary([entry(fresh, aged) for fresh, aged in values])
    print(order, figures)

    # D of -10, -25, -10 and 10 percent
    assert figures["count"] == 4
    assert figures["least"] == pytest.approx(-25.0)
    assert figures["greatest"] == pytest.approx(10.0)
    assert figures["mean"] == pytest.approx(-8.75)
    assert figures["deviation"] == pytest.approx(14.3614, abs=1e-4)


def test_summary_of_one_entry_has_no_deviation():
    figures = degradation.summary([entry(0.1, 0.11)])
    assert figures["deviation"] is None
    assert degradation.summary([entry(0.0, 0.11)])["count"] == 0


def test_percentile_just_past_a_rank():
    twenty = list(range(1, 21))
    assert degradation.percentile(twenty, 0.95) == 19
    assert degradation.percentile(twenty[::-1], 0.95) == 19
    assert degradation.percentile(list(range(1, 22)), 0.95) == 20
    assert degradation.percentile([3.0], 0.95) == 3.0
    with pytest.raises(ReportError):
        degradation.percentile([], 0.95)


@pytest.mark.parametrize("order", [1, -1])
def test_guard_band_in_both_orders(order):
    # margins of 10, 25, 10 and -10 percent, and of 10, 50, 40 and -30 ps
    values = [(0.1, 0.11), (0.2, 0.25), (0.4, 0.44), (0.3, 0.27)][::order]
    band = degradation.guard_band([entry(fresh, aged) for fresh, aged in values])
    print(order, band["percent"], band["absolute"], [item.margin for item in band["short"]])
    assert band["count"] == 4 and band["percent"]["count"] == 4
    assert band["percent"]["greatest"] == pytest.approx(25.0)
    assert band["percent"]["percentile_95"] == pytest.approx(25.0)
    assert band["percent"]["median"] == pytest.approx(10.0)
    assert band["absolute"]["greatest"] == pytest.approx(50.0)
    assert band["absolute"]["percentile_95"] == pytest.approx(50.0)
    assert band["absolute"]["median"] == pytest.approx(25.0)
    assert [item.margin * 100 for item in band["short"]] == pytest.approx([25.0])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("kind", ["hold", "clock-to-output delay"])
def test_greatest_margin_of_two_kinds_in_both_orders(kind, order):
    # 0.1 to 0.12 ns is 20 ps and 20 percent, 0.3 to 0.33 ns is 30 ps and 10 percent
    values = [(0.1, 0.12), (0.3, 0.33)][::order]
    band = degradation.guard_band([entry(fresh, aged, kind) for fresh, aged in values])
    print(kind, order, band["percent"], band["absolute"])
    assert band["absolute"]["greatest"] == pytest.approx(30.0)
    if kind == "hold":
        assert band["percent"] is None
    else:
        assert band["percent"]["greatest"] == pytest.approx(20.0)


def test_guard_band_median_margin_is_not_short():
    band = degradation.guard_band([entry(0.1, 0.11), entry(0.1, 0.12), entry(0.1, 0.13)])
    assert band["percent"]["median"] == pytest.approx(20.0)
    assert [round(item.margin * 100, 6) for item in band["short"]] == [30.0]

    # equal margins that differ only by rounding leave none short
    band = degradation.guard_band([entry(0.03, 0.033), entry(0.02, 0.022), entry(0.05, 0.055)])
    print([item.margin for item in band["short"]], band["short_median"])
    assert band["short"] == []


def test_constraint_short_count_just_past_the_median():
    # margins of 1, 2, 2, 2.01 and 5 ps about a median of 2 ps
    values = [(0.01, 0.011), (0.01, 0.012), (0.02, 0.022), (0.03, 0.03201), (0.04, 0.045)]
    band = degradation.guard_band([entry(fresh, aged, "hold") for fresh, aged in values])
    print(band["short_median"], [item.move for item in band["short"]])
    assert band["short_median"] == pytest.approx(2.0)
    assert [item.move for item in band["short"]] == pytest.approx([5.0, 2.01])

    # 0.033 - 0.03 ns is not exactly 3 ps, and is still not short of a median of 3 ps
    band = degradation.guard_band([entry(0.03, 0.033, "hold"), entry(0.02, 0.023, "hold"),
                                   entry(0.05, 0.053, "hold")])
    print([item.move for item in band["short"]], band["short_median"])
    assert band["short"] == []


def test_hold_margin_in_ps_without_a_percent():
    # -0.001 ns to 0.004 ns is 5 ps stricter, and changes sign
    hold = entry(-0.001, 0.004, "hold")
    band = degradation.guard_band([hold])
    print(hold.apart, band["absolute"])
    assert hold.apart == "sign differs between fresh and aged"
    assert band["count"] == 1 and band["percent"] is None
    assert band["absolute"]["greatest"] == pytest.approx(5.0)
    assert band["short"] == []

    # the table gives it in ps and reads n/a for the percent
    headers, rows = band_rows([SimpleNamespace(aged_corner="typ_1p20V_25C_eol", entries=[hold])])
    print(headers)
    print(rows["hold"])
    assert rows["hold"][2:] == ["1", "n/a", "n/a", "n/a", "+5.00 ps", "+5.00 ps", "+5.00 ps", "0"]
    assert "greatest move" not in headers


def test_zero_fresh_value_counts_in_the_absolute_columns():
    # 0 to 0.002 pJ has no ratio but a margin of 2 fJ, and 0.01 to 0.011 pJ is 1 fJ and 10 percent
    entries = [entry(0.0, 0.002, "hidden power", "energy"), entry(0.01, 0.011, "hidden power", "energy")]
    band = degradation.guard_band(entries)
    print(band["percent"], band["absolute"])
    assert band["count"] == 2 and band["percent"]["count"] == 1
    assert band["absolute"]["greatest"] == pytest.approx(2.0)
    assert band["absolute"]["median"] == pytest.approx(1.5)
    assert band["percent"]["greatest"] == pytest.approx(10.0)
    _, rows = band_rows([SimpleNamespace(aged_corner="typ_1p20V_25C_eol", entries=entries)])
    print(rows["hidden power"])
    assert rows["hidden power"][2:] == ["2", "10.00", "10.00", "10.00", "+2.00 fJ", "+2.00 fJ", "+1.50 fJ", "0"]


def test_absolute_margin_in_fj_against_a_hand_calculation():
    entries, _ = degradation.compare(FRESH, AGED)

    # the case is in pF and V, so pJ, and 0.004 pJ to 0.0046 pJ is 0.6 fJ
    hidden = entries_of(entries, "CLK hidden power when D rise_power")
    print("hidden power margins:", [f"{item.move:.4f} fJ" for item in hidden])
    assert (hidden[-1].fresh, hidden[-1].aged) == (0.004, 0.0046)
    assert hidden[-1].move == pytest.approx(0.6)
    assert degradation.guard_band(hidden)["absolute"]["greatest"] == pytest.approx(0.6)


def test_guard_band_of_no_entries_or_mixed_kinds_fails():
    with pytest.raises(ReportError) as failure:
        degradation.guard_band([])
    print(failure.value)
    with pytest.raises(ReportError) as failure:
        degradation.guard_band([entry(0.1, 0.11), entry(0.1, 0.11, "hold")])
    print(failure.value)
    assert "hold" in str(failure.value)


@pytest.mark.parametrize("value, text", [(175.0, "+175"), (0.6, "+0.600"), (-0.021, "-0.0210"),
                                         (56.25, "+56.2"), (0.0, "0"), (-1234.4, "-1234")])
def test_absolute_figures_keep_three_significant_figures(value, text):
    assert document.significant(value) == text


# Failing inputs

@pytest.mark.parametrize("corner, side", [("typ_1p20V_25C_eol", "aged"), ("typ_1p20V_25C", "fresh")])
def test_missing_library_fails(tmp_path, corner, side):
    root = copy_cases(tmp_path)
    (root / corner / "report_cell.lib").unlink()
    with pytest.raises(ReportError) as failure:
        degradation.pairs(root)
    print(failure.value)
    assert f"no {side} library {root / corner / 'report_cell.lib'}" in str(failure.value)


def test_pairs_of_the_case(tmp_path):
    found, unwritten = degradation.pairs(copy_cases(tmp_path))
    assert [(pair.cell, pair.fresh_corner, pair.aged_corner) for pair in found] == [
        ("report_cell", "typ_1p20V_25C", "typ_1p20V_25C_eol")]
    assert ("slow_1p08V_150C", "slow_1p08V_150C_eol") in unwritten


@pytest.mark.parametrize("side", ["fresh", "aged"])
def test_table_in_one_file_only_fails(tmp_path, side):
    root = copy_cases(tmp_path)
    path = root / ("typ_1p20V_25C" if side == "fresh" else "typ_1p20V_25C_eol") / "report_cell.lib"
    text = path.read_text()
    start = text.index("rise_transition (delay_2x3)")
    end = text.index("}", start) + 1
    path.write_text(text[:start] + text[end:])
    with pytest.raises(ReportError) as failure:
        degradation.read_pairs(root)
    print(failure.value)
    assert "Q from CLK rising_edge rise_transition" in str(failure.value)
    assert "is in" in str(failure.value) and "but not in" in str(failure.value)


# edits of the aged case, each with the words its failure must hold
GARBLES = {
    "garbled file": ("cell_rise (delay_2x3) {", "cell_rise (delay_2x3) { ,,,", ["report_cell.lib", "parsed"]),
    "garbled value": ('"0.1875,0.325,0.675"', '"0.1875,x0.325,0.675"', ["x0.325", "cell_rise"]),
    "other index values": ("cell_rise (delay_2x3) {\n", 'cell_rise (delay_2x3) {\nindex_1 ("0.01,0.2");\n',
                           ["other index values", RISE]),
    "no profile": (AGED_NOTE, "(aged)", ["names no mission profile"]),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_aged_file_fails(tmp_path, garble):
    old, new, words = GARBLES[garble]
    root = copy_cases(tmp_path)
    path = root / "typ_1p20V_25C_eol" / "report_cell.lib"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(ReportError) as failure:
        degradation.read_pairs(root)
    print(f"{garble}: {failure.value}")
    assert all(word in str(failure.value) for word in words)


def test_unknown_timing_type_fails(tmp_path):
    root = copy_cases(tmp_path)
    for folder in ("typ_1p20V_25C", "typ_1p20V_25C_eol"):
        path = root / folder / "report_cell.lib"
        text = path.read_text()
        path.write_text(text.replace("timing_type : rising_edge;", "timing_type : three_state_enable;"))
    with pytest.raises(ReportError) as failure:
        degradation.read_pairs(root)
    print(failure.value)
    assert "three_state_enable" in str(failure.value)


# Histogram

def test_histogram_counts_against_a_hand_count(tmp_path):
    values = [1.0, 2.0, 2.5, 3.9, 4.0, 6.9, 7.0, 10.0]
    path = tmp_path / "case.png"
    counts, edges = histogram.plot(values, path, "case, 8 entries", bins=3)

    # bins 1 to 4, 4 to 7 and 7 to 10, each closed on the left and the last closed on both sides
    print(f"edges {edges}, counts {counts}")
    assert edges == pytest.approx([1.0, 4.0, 7.0, 10.0])
    assert counts == [4, 2, 2]
    assert path.stat().st_size > 1000
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_histogram_of_equal_values_has_one_bin(tmp_path):
    counts, edges = histogram.plot([2.0, 2.0, 2.0], tmp_path / "equal.png", "equal, 3 entries")
    assert counts == [3]
    assert edges == pytest.approx([1.5, 2.5])


def test_histogram_without_values_fails(tmp_path):
    with pytest.raises(ValueError):
        histogram.plot([], tmp_path / "none.png", "none")


# Report text

def stub_reason():
    """Kit power comparisons and extractions with made-up figures, in place of the runs."""
    plain = kit_power_reason.Comparison(netlists="plain", libraries=[])
    extracted = kit_power_reason.Comparison(netlists="extracted", libraries=[])
    for reading, values in (("table", [5.0, 7.0, 6.0, 50.0, 40.0]), ("twice", [30.0, 45.0]),
                            ("gate", [12.0, 10.0, 14.0]), ("opensta", [60.0, 80.0])):
        plain.errors[(reading, "sg13g2_dfrbp_2")] = values
        plain.signed[(reading, "sg13g2_dfrbp_2")] = [-value for value in values]
    extracted.errors[("gate", "sg13g2_dfrbp_2")] = [11.0, 9.0]
    extracted.signed[("gate", "sg13g2_dfrbp_2")] = [11.0, -9.0]
    plain.reading = "OpenSTA's reading of the case."
    extraction = SimpleNamespace(total=3.5e-15, capacitances={"CLK": 1.5e-15, "D": 0.5e-15, "Q": 1.5e-15})
    toggle = {"kit": {"internal": 70e-6, "switching": 7e-6, "total": 77e-6},
              "goagelib": {"internal": 28e-6, "switching": 7e-6, "total": 35e-6}, "ngspice": 33e-6}
    return SimpleNamespace(plain=plain, extracted=extracted, post_layout=extracted,
                           extractions={"sg13g2_dfrbp_2": extraction},
                           hand={"text": "Hand calculation of the case."}, toggle=toggle)


def test_comparison_medians_by_reading_and_cell():
    reason = stub_reason()
    assert reason.plain.median() == pytest.approx(12.0)
    assert reason.plain.median("table") == pytest.approx(7.0)
    assert reason.plain.median("table", "sg13g2_dfrbp_2") == pytest.approx(7.0)
    assert reason.plain.median("table", "sg13g2_dlhrq_1") is None
    assert reason.plain.count("table") == 5
    assert reason.plain.count("gate", "sg13g2_dlhrq_1") == 0
    assert reason.extracted.median("gate", signed=True) == pytest.approx(1.0)
    assert reason.plain.median("opensta", signed=True) == pytest.approx(-70.0)


def test_report_text_of_the_case(tmp_path):
    pairs, unwritten = degradation.read_pairs(copy_cases(tmp_path))
    records = {"default": {"report_cell": {
        "law": {"A": 3.9e-3, "n": 1 / 6, "t_eol": 4.9e6},
        "devices": {"XN1": {"polarity": "nmos", "tsp": 0.25, "shift": 0.0397},
                    "XP1": {"polarity": "pmos", "tsp": 0.75, "shift": 0.0477}}}}}
    figures, counts = document.draw_histograms(pairs, tmp_path)
    text = document.render(pairs, unwritten, records, stub_reason(), figures, listed=3, full=True)
    summary = document.render(pairs, unwritten, records, stub_reason(), full=False)
    print(text)

    # one histogram for each kind of the case, and its statistics line
    assert len(figures) == 7
    assert counts[("typ_1p20V_25C_eol", "setup")][0] == [2]
    assert all((tmp_path / name).exists() for name in figures.values())
    assert ".. image:: typ_1p20V_25C_eol_clock_to_output_delay.png" in text
    assert ".. image::" not in summary

    # Table III statistics of cell_rise: D of -10 to -35 in steps of 5
    row = [line for line in text.splitlines()
           if line.startswith("report_cell") and "clock-to-output delay" in line and " rise " in line][0]
    print(row)
    assert row.split()[-5:] == ["6", "-22.50", "9.35", "-35.00", "-10.00"]

    # the guard band of cell_rise, and of setup in ps alone over every entry
    headers, rows = band_rows(pairs)
    print(headers)
    print(rows["clock-to-output delay"])
    print(rows["setup"])
    assert rows["clock-to-output delay"][2:] == ["6", "35.00", "35.00", "22.50", "+175 ps", "+175 ps", "+56.3 ps",
                                                 "3"]
    assert rows["setup"][2:] == ["4", "n/a", "n/a", "n/a", "+30.0 ps", "+30.0 ps", "+9.00 ps", "2"]
    assert "percent columns read n/a" in text and "greatest move" not in text

    # the entries apart, the 150 C statement and the profile
    assert "fresh value is zero" in text and "sign differs between fresh and aged" in text
    assert "slow_1p08V_150C, slow_1p08V_150C_eol lie past slow_1p08V_125C at 125 C" in text
    assert "threshold-shift law has no temperature term" in text
    assert "mission profile default" in text
    assert "XP1" in text and "47.70" in text
    assert "Hand calculation of the case." in text
    assert text.startswith(".. Generated by 'goagelib report'")

    # the decomposition and the toggling flip-flop
    row = [line for line in text.splitlines() if line.startswith("table by table")][0]
    print(row)
    assert row.split()[3:] == ["plain", "7.00", "(-7.00)", "none", "(none)", "7.00", "(-7.00)", "5"]
    assert "Table by table the median is 7.00%" in text and "16.79" not in text
    assert "OpenSTA's reading of the case." in text
    kit_row = [line for line in text.splitlines() if line.startswith("kit's")][0]
    print(kit_row)
    assert kit_row.split()[-1] == f"{(77 - 33) / 33 * 100:+.2f}"


def test_short_list_holds_every_short_entry(tmp_path):
    pairs, _ = degradation.read_pairs(copy_cases(tmp_path))
    path = tmp_path / "short.csv"
    document.write_short_csv(pairs, path)
    rows = path.read_text().splitlines()
    print("\n".join(rows))

    # cell_rise margins 10 to 35 percent, median 22.5, leave 25, 30 and 35 short
    assert rows[0].split(",")[-5:] == ["margin_percent", "median_percent", "margin_absolute", "median_absolute",
                                       "unit"]
    delay = [row.split(",")[-5:] for row in rows if ",clock-to-output delay," in row]
    assert delay == [["35.0000", "22.5000", "175.0000", "56.2500", "ps"],
                     ["30.0000", "22.5000", "75.0000", "56.2500", "ps"],
                     ["25.0000", "22.5000", "37.5000", "56.2500", "ps"]]

    # setup margins of 5, 10, 30 and 8 ps, median 9 ps, leave 30 and the zero fresh value's 10 short
    setup = [row.split(",")[-5:] for row in rows if ",setup," in row]
    assert setup == [["n/a", "n/a", "30.0000", "9.0000", "ps"], ["n/a", "n/a", "10.0000", "9.0000", "ps"]]


def test_stress_results_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ReportError) as failure:
        document.stress_results(tmp_path)
    print(failure.value)
    assert "goagelib netlists" in str(failure.value)
    (tmp_path / "default").mkdir()
    (tmp_path / "default" / "report_cell.json").write_text('{"devices": {}}')
    with pytest.raises(ReportError) as failure:
        document.stress_results(tmp_path)
    print(failure.value)
    assert "report_cell.json" in str(failure.value)


def comparison(errors):
    """Comparison with one list of event errors per cell under every reading."""
    found = kit_power_reason.Comparison(netlists="case", libraries=[])
    for reading, _ in kit_power_reason.READINGS:
        for cell, values in errors.items():
            found.errors[(reading, cell)] = values
            found.signed[(reading, cell)] = values
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_verdict_names_the_cell_of_larger_median(order):
    cells = ["sg13g2_dfrbp_2", "sg13g2_dlhrq_1"][::order]
    plain = comparison({cells[0]: [10.0, 12.0], cells[1]: [80.0, 90.0]})
    reason = SimpleNamespace(plain=plain, extracted=plain, post_layout=plain)
    text = document.verdict(reason, ["sg13g2_dfrbp_2", "sg13g2_dlhrq_1"])[0]
    print(text)
    assert f"so the tables of {cells[1]} carry most of the width" in text
    assert "does not narrow" in text


@pytest.mark.parametrize("extracted, narrows", [(38.9, True), (39.1, False)])
def test_verdict_just_past_one_point(extracted, narrows):
    reason = SimpleNamespace(plain=comparison({"sg13g2_dfrbp_2": [40.0]}),
                             extracted=comparison({"sg13g2_dfrbp_2": [extracted]}),
                             post_layout=comparison({"sg13g2_dfrbp_2": [45.0]}))
    text = document.verdict(reason, ["sg13g2_dfrbp_2"])[0]
    print(text)
    assert ("narrows the median by up to 1.10 points" in text) == narrows
    assert ("does not narrow" in text) == (not narrows)


def test_missing_template_fails(tmp_path):
    root = copy_cases(tmp_path)
    path = root / "typ_1p20V_25C_eol" / "report_cell.lib"
    path.write_text(path.read_text().replace("cell_rise (delay_2x3) {", "cell_rise (delay_9x9) {"))
    with pytest.raises(ReportError) as failure:
        degradation.read_pairs(root)
    print(failure.value)
    assert "template 'delay_9x9' is not in the library" in str(failure.value) and "cell_rise" in str(failure.value)


# Hold beside the kit's library

def test_hold_section_gives_both_corners_and_the_change():
    slacks = {("typ_1p20V_25C", "typ_1p20V_25C_eol"): {("fresh", "setup"): 1.5, ("fresh", "hold"): 0.2,
                                                       ("aged", "setup"): 1.45, ("aged", "hold"): 0.2125}}
    text = "\n".join(document.beside_section(slacks))
    print(text)
    assert "hold on both the fresh and the aged one" in text
    assert re.search(r"typ_1p20V_25C +1\.5000 +0\.2000", text)
    assert re.search(r"typ_1p20V_25C_eol +1\.4500 +0\.2125", text)
    # 1.45 - 1.5 ns is -50 ps of setup slack, 0.2125 - 0.2 ns is +12.5 ps of hold slack
    assert re.search(r"typ_1p20V_25C_eol less typ_1p20V_25C +-50\.0 ps +\+12\.5 ps", text)


def test_report_without_a_flip_flop_pair_fails():
    from goagelib.report import commands
    with pytest.raises(degradation.ReportError, match="no pair of sg13g2_dfrbp_2"):
        commands.beside_slacks([])
