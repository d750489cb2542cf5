"""Toggling flip-flop power check: OpenSTA's total against the supply power of an ngspice run."""

from pathlib import Path

import pytest

from goagelib import corners, kit
from goagelib.liberty import find, find_all, parse, quote, unquote, write_file
from goagelib.verify import sta_power

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "verify"
CORNER = "typ_1p20V_25C"
LIBRARY = ROOT / "lib" / CORNER / "sg13g2_dfrbp_2.lib"

GOOD_OUTPUT = "power internal 2.801881e-05 switching 7.200000e-06 leakage 6.137312e-10 total 3.521943e-05\n"


def table_value(groups, pin, related_pin, when, direction, *point):
    """One table value of a group at a point, and zero where the group has no such table.

    OpenSTA takes a missing rise or fall table as no energy, and still halves
    the group's sum of the two.
    """
    [group] = [group for group in groups
               if group["pin"] == pin and group["related_pin"] == related_pin and group["when"] == when]
    table = group["tables"].get(f"{direction}_power")
    return sta_power.interpolate(table, point) if table is not None else 0.0


def edited_copy(folder, edit):
    """The typ library of sg13g2_dfrbp_2 written to a folder after an edit of its power groups."""
    library = parse(LIBRARY)
    cell = find(library, "cell", sta_power.CELL)
    for pin in find_all(cell, "pin"):
        for group in find_all(pin, "internal_power"):
            edit(str(pin.name), group)
    path = folder / "sg13g2_dfrbp_2.lib"
    write_file(path, library)
    return path


def double_outputs(pin, group):
    """Double every table value of the output pins' groups."""
    if pin not in ("Q", "Q_N"):
        return
    for table in group.groups():
        [values] = table.attributes("values")
        values.values = [quote(",".join(f"{2 * float(field):.6g}" for field in unquote(str(row)).split(",")))
                         for row in values.values]


def swap_rise_and_fall(pin, group):
    """Give every rise table the place of the fall table and the reverse."""
    for table in group.groups():
        if table.kind in ("rise_power", "fall_power"):
            table.kind = "fall_power" if table.kind == "rise_power" else "rise_power"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The fresh netlist of the corner, which is the kit's subcircuit unchanged."""
    path = tmp_path_factory.mktemp("netlist") / "sg13g2_dfrbp_2.sp"
    path.write_text(kit.subcircuit(sta_power.CELL))
    return path


@pytest.fixture(scope="module")
def typ_groups():
    if not LIBRARY.is_file():
        pytest.fail(f"library {LIBRARY} not found: characterize {CORNER} first")
    header = sta_power.library_header(LIBRARY)
    return header, sta_power.power_groups(LIBRARY, header)


# OpenSTA output parser

def test_output_parses():
    result = sta_power.parse_sta("\n" + GOOD_OUTPUT)
    print(result)
    assert result == {"internal": 2.801881e-05, "switching": 7.2e-06, "leakage": 6.137312e-10,
                      "total": 3.521943e-05}


@pytest.mark.parametrize("text,message", [
    ("", "printed no power line"),
    ("\n\n", "printed no power line"),
    (GOOD_OUTPUT + "Warning: something else\n", "unparsed OpenSTA output line 2"),
    (GOOD_OUTPUT.replace("2.801881e-05", "2.80x881e-05"), "unparsed OpenSTA output line 1"),
    (GOOD_OUTPUT.replace("switching 7.200000e-06 ", ""), "unparsed OpenSTA output line 1"),
    (GOOD_OUTPUT.replace("total", "totals"), "unparsed OpenSTA output line 1"),
    (GOOD_OUTPUT + GOOD_OUTPUT, "power line twice"),
    (GOOD_OUTPUT.replace("3.521943e-05", "4.521943e-05"), "not its total"),
    (GOOD_OUTPUT.replace("3.521943e-05", "0.0").replace("2.801881e-05", "-7.200614e-06"), "not its total"),
])
def test_garbled_or_missing_output_fails(text, message):
    print(f"output {text!r}")
    with pytest.raises(sta_power.StaPowerError, match=message):
        sta_power.parse_sta(text)


# comparison bound, with OpenSTA above and below ngspice

@pytest.mark.parametrize("share,passed", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_bound_in_both_directions(share, passed):
    total = 100e-6 * (1 + share * sta_power.BOUND)
    sta = {"internal": total * 0.8, "switching": total * 0.2, "leakage": 0.0, "total": total}
    item = sta_power.compare(sta, 100e-6, weighting=5e-6)
    print(item["figures"])
    assert item["passed"] is passed
    assert item["error"] == pytest.approx(total / 100e-6 - 1)
    assert "when weighting alone +5.00%" in item["figures"]


def test_power_of_no_run_fails():
    print("comparing against an ngspice average of zero")
    sta = sta_power.parse_sta(GOOD_OUTPUT)
    with pytest.raises(sta_power.StaPowerError, match="not above zero"):
        sta_power.compare(sta, 0.0)


# table model of OpenSTA

def test_chance_of_a_when():
    print("chances under the duties of the toggle design")
    assert sta_power.chance("D&RESET_B&Q") == pytest.approx(0.25)
    assert sta_power.chance("!D&!RESET_B") == 0.0
    assert sta_power.chance("CLK&RESET_B") == pytest.approx(0.5)
    assert sta_power.chance("1") == 1.0
    with pytest.raises(sta_power.StaPowerError, match="reads SE, which have no duty"):
        sta_power.chance("SE&D")
    with pytest.raises(sta_power.StaPowerError, match="can't be read"):
        sta_power.chance("D&&Q")


def test_interpolation_inside_and_outside_the_grid():
    table = {"indexes": [[1.0, 2.0], [10.0, 20.0]], "rows": [[1.0, 2.0], [3.0, 4.0]]}
    print("a 2 by 2 table at its middle and past its edge")
    assert sta_power.interpolate(table, (1.5, 15.0)) == pytest.approx(2.5)
    assert sta_power.interpolate({"indexes": [[1.0, 3.0]], "rows": [[2.0, 6.0]]}, (2.5,)) == pytest.approx(5.0)
    with pytest.raises(sta_power.StaPowerError, match="outside the index"):
        sta_power.interpolate(table, (0.5, 15.0))


def test_hand_calculation_matches_opensta(typ_groups):
    # This shows that OpenSTA reads the tables as the check assumes.
    header, groups = typ_groups
    slew, load, period = sta_power.SLEW, sta_power.LOAD, sta_power.PERIOD

    # take the clock's groups of Q and Q_N whole and the reset's not at all,
    # since the reset never toggles; each output toggles once a cycle
    outputs = sum(table_value(groups, pin, "CLK", None, "rise", slew, load)
                  + table_value(groups, pin, "CLK", None, "fall", slew, load)
                  for pin in ("Q", "Q_N")) / 2 / period

    # count the clock's two toggles a cycle in each group with the reset
    # inactive, each of which holds a quarter of the time
    clock = sum(0.25 * (table_value(groups, "CLK", None, when, "rise", slew)
                        + table_value(groups, "CLK", None, when, "fall", slew)) / 2 * 2 / period
                for when in ("D&RESET_B&Q", "!D&RESET_B&!Q", "D&RESET_B&!Q", "!D&RESET_B&Q"))

    # count the one toggle of D a cycle in each clock phase, half the time each
    data = sum(0.5 * (table_value(groups, "D", None, when, "rise", slew)
                      + table_value(groups, "D", None, when, "fall", slew)) / 2 / period
               for when in ("CLK&RESET_B", "!CLK&RESET_B"))

    expected = outputs + clock + data
    sta = sta_power.sta_power(LIBRARY, header)
    error = sta["internal"] / expected - 1
    print(f"by hand: outputs {outputs * 1e6:.4f} uW, clock {clock * 1e6:.4f} uW, D {data * 1e6:.4f} uW, "
          f"internal {expected * 1e6:.4f} uW")
    print(f"OpenSTA internal {sta['internal'] * 1e6:.4f} uW, error {error * 100:+.4f}%")
    assert abs(error) <= 0.01

    # check the switching power against half of C V squared per toggle
    vdd = corners.get(CORNER, sta_power.LIMITS)["vdd"]
    switching = 2 * 0.5 * load * vdd ** 2 / period
    print(f"switching by hand {switching * 1e6:.4f} uW, OpenSTA {sta['switching'] * 1e6:.4f} uW")
    assert sta["switching"] == pytest.approx(switching, rel=1e-4)


def test_when_weighting_by_hand(typ_groups):
    _, groups = typ_groups
    slew, period = sta_power.SLEW, sta_power.PERIOD

    # OpenSTA's hidden power: the clock's four groups a quarter of the time, D's two half of it
    weighted = sum(0.25 * (table_value(groups, "CLK", None, when, "rise", slew)
                           + table_value(groups, "CLK", None, when, "fall", slew)) / period
                   for when in ("D&RESET_B&Q", "!D&RESET_B&!Q", "D&RESET_B&!Q", "!D&RESET_B&Q"))
    weighted += sum(0.5 * (table_value(groups, "D", None, when, "rise", slew)
                           + table_value(groups, "D", None, when, "fall", slew)) / 2 / period
                    for when in ("CLK&RESET_B", "!CLK&RESET_B"))

    # The run's hidden power over two cycles: two clock falls with D equal to
    # Q, and D rising and falling once with the clock low. Its clock rises
    # capture, which no hidden group holds.
    run = (table_value(groups, "CLK", None, "D&RESET_B&Q", "fall", slew)
           + table_value(groups, "CLK", None, "!D&RESET_B&!Q", "fall", slew)
           + table_value(groups, "D", None, "!CLK&RESET_B", "rise", slew)
           + table_value(groups, "D", None, "!CLK&RESET_B", "fall", slew)) / (2 * period)

    difference = sta_power.weighting_difference(groups)
    print(f"OpenSTA hidden {weighted * 1e6:.4f} uW, run hidden {run * 1e6:.4f} uW, "
          f"by hand {(weighted - run) * 1e6:.4f} uW, weighting_difference {difference * 1e6:.4f} uW")
    assert difference == pytest.approx(weighted - run, rel=1e-9)


def test_swapped_rise_and_fall_moves_no_total(tmp_path):
    # The check can't catch a swap of rise and fall tables. OpenSTA takes the
    # mean of a group's rise and fall energy, and every pin of the design rises
    # as often as it falls, so the swap leaves the total as it was.
    swapped = edited_copy(tmp_path, swap_rise_and_fall)
    before = sta_power.sta_power(LIBRARY)["total"]
    after = sta_power.sta_power(swapped)["total"]
    print(f"OpenSTA total {before * 1e6:.4f} uW as written, {after * 1e6:.4f} uW with rise and fall swapped")
    assert after == pytest.approx(before, rel=1e-5)


# runs that can't go ahead

def test_missing_sta_fails(monkeypatch, netlist):
    print("running the check with an empty PATH")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(sta_power.StaPowerError, match="sta is not on PATH"):
        sta_power.check(LIBRARY, CORNER, netlist)


def test_missing_library_fails(tmp_path, netlist):
    print(f"running the check on {tmp_path / 'missing.lib'}")
    with pytest.raises(sta_power.StaPowerError, match="missing.lib not found"):
        sta_power.check(tmp_path / "missing.lib", CORNER, netlist)


def test_missing_netlist_fails(tmp_path):
    print(f"running the check on {tmp_path / 'missing.sp'}")
    with pytest.raises(sta_power.StaPowerError, match="netlist .* not found"):
        sta_power.check(LIBRARY, CORNER, tmp_path / "missing.sp")


def test_garbled_library_fails(netlist):
    print(f"running the check on {CASES / 'garbled.lib'}")
    with pytest.raises(sta_power.StaPowerError, match="garbled.lib"):
        sta_power.check(CASES / "garbled.lib", CORNER, netlist)


def test_library_without_the_cell_fails(netlist):
    print(f"running the check on {CASES / 'inverter_only.lib'}")
    with pytest.raises(sta_power.StaPowerError, match="sta exit 1"):
        sta_power.check(CASES / "inverter_only.lib", CORNER, netlist)


# ngspice runs

def test_deck_wires_the_flip_flop(typ_groups, netlist):
    header, _ = typ_groups
    deck = sta_power.render(netlist, corners.get(CORNER, sta_power.LIMITS), header)
    print(deck)
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert "Xff q q_n clk d reset_b VDD VSS sg13g2_dfrbp_2" in deck

    # a 0.1 ns transition between 20% and 80% is a full ramp of 0.1/0.6 ns
    assert "Vclk clk 0 pulse(0 1.2 5e-10 1.66667e-10 1.66667e-10 8.33333e-10 2e-09)" in deck
    assert "Vd d 0 pulse(0 1.2 1.5e-09 1.66667e-10 1.66667e-10 1.83333e-09 4e-09)" in deck
    assert "Cq q 0 1e-14" in deck and "Cq_n q_n 0 1e-14" in deck


def test_outputs_that_do_not_toggle_fail(monkeypatch, typ_groups, netlist):
    header, _ = typ_groups
    monkeypatch.setitem(sta_power.CONNECTIONS, "RESET_B", "VSS")
    print("running the flip-flop held in reset")
    with pytest.raises(sta_power.StaPowerError, match="q rose 0 and fell 0 times"):
        sta_power.simulate(netlist, corners.get(CORNER, sta_power.LIMITS), header)


def test_typ_library_end_to_end(netlist):
    print(f"running the check on {LIBRARY}")
    items = sta_power.check(LIBRARY, CORNER, netlist)
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")
    assert [item["passed"] for item in items] == [True]


def test_capture_on_both_outputs_fails(tmp_path, netlist):
    doubled = edited_copy(tmp_path, double_outputs)
    print(f"running the check on {doubled}, every Q and Q_N table doubled")
    items = sta_power.check(doubled, CORNER, netlist)
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")
    assert [item["passed"] for item in items] == [False]
    assert items[0]["error"] > sta_power.BOUND
