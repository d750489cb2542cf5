# Power tables at unseen points

import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from goagelib import corners, kit
from goagelib.char import bench, characterize
from goagelib.liberty import parse, parse_text
from goagelib.verify import power_points

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "power_points"
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_dlhrq_1"
LIBRARY = ROOT / "lib" / CORNER / f"{CELL}.lib"

FJ = 1e-15


def _cell(path):
    library = parse(path)
    return library, library.groups("cell")[0]


def _by_key(records):
    return {(record["kind"], record["pin"], record["related_pin"], record["when"], record["table"]): record
            for record in records}


# Points

def test_points_of_a_two_index_table_sit_35_percent_into_their_intervals():
    slews = [0.02, 0.1, 0.3, 0.7, 2.5]
    loads = [0.001, 0.01, 0.05, 0.3]
    points = power_points.unseen_points([slews, loads])
    print(points)

    # 0.1 + 0.35 * 0.2, the second slew, and 0.7 + 0.35 * 1.8 with 0.05 + 0.35 * 0.25
    assert points == [pytest.approx((0.17, 0.01)), pytest.approx((0.1, 0.024)),
                      pytest.approx((1.33, 0.1375))]


def test_points_of_a_slew_table_take_the_second_and_last_interval():
    points = power_points.unseen_points([[0.02, 0.1, 0.3, 0.7, 2.5]])
    print(points)
    assert points == [pytest.approx((0.17,)), pytest.approx((1.33,))]


def test_a_three_slew_table_gives_its_one_point_once():
    points = power_points.unseen_points([[0.02, 0.1, 0.5]])
    print(points)
    assert points == [pytest.approx((0.24,))]


@pytest.mark.parametrize("indexes", [
    [[0.02, 0.1]],
    [[0.02, 0.1, 0.5], [0.001, 0.01]],
    [[0.02, 0.5, 0.1]],
    [[0.02, 0.1, 0.1, 0.5]],
])
def test_an_index_too_short_or_not_rising_fails(indexes):
    with pytest.raises(power_points.PowerCheckError, match="three or more rising") as caught:
        power_points.unseen_points(indexes)
    print(caught.value)


# Interpolation

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
ROWS = [[1.0, 2.0, 4.0],
        [3.0, 5.0, 9.0],
        [6.0, 11.0, 20.0]]


@pytest.mark.parametrize("point, expected", [
    # middle of the first cell: (1 + 2 + 3 + 5) / 4
    ((1.5, 15.0), 2.75),
    # last load interval, x = 0.25 and y = 2/3: 2/4 + 5/12 + 4/2 + 9/6
    ((1.25, 40.0), 53.0 / 12.0),
    # last interval of both: x = (3 - 2) / 2, y = (35 - 20) / 30, so (5 + 11 + 9 + 20) / 4
    ((3.0, 35.0), 11.25),
    # off the grid in slew alone, at the second load: 0.75 * 5 + 0.25 * 11
    ((2.5, 20.0), 6.5),
    # off the grid in load alone, at the first slew: 2 + (4 - 2) * 10 / 30
    ((1.0, 30.0), 2.0 + 2.0 / 3.0),
    # the far corner
    ((4.0, 50.0), 20.0),
])
def test_bilinear_interpolation_by_hand(point, expected):
    value = power_points.interpolate([SLEWS, LOADS], ROWS, point)
    print(f"{point}: {value:.6f}, by hand {expected:.6f}")
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("point, expected", [
    # 3 + 0.5 * (5 - 3)
    ((1.5,), 4.0),
    # last interval: 5 + 0.35 * (11 - 5)
    ((2.7,), 7.1),
    ((4.0,), 11.0),
])
def test_linear_interpolation_by_hand(point, expected):
    value = power_points.interpolate([SLEWS], [[3.0, 5.0, 11.0]], point)
    print(f"{point}: {value:.6f}, by hand {expected:.6f}")
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("point", [(0.5, 15.0), (1.5, 60.0)])
def test_a_point_outside_the_grid_fails(point):
    with pytest.raises(power_points.PowerCheckError, match="outside") as caught:
        power_points.interpolate([SLEWS, LOADS], ROWS, point)
    print(caught.value)


# Bound

@pytest.mark.parametrize("table, direct, passed", [
    # 5% of 100 fJ is 5 fJ, past the 1 fJ floor
    (105.01, 100.0, False),
    (104.99, 100.0, True),
    (94.99, 100.0, False),
    (95.01, 100.0, True),
    # 5% of 10 fJ is 0.5 fJ, so the 1 fJ floor holds
    (11.01, 10.0, False),
    (10.99, 10.0, True),
    (8.99, 10.0, False),
    # a negative hidden energy takes the floor too
    (-0.99, -2.0, False),
    (-1.01, -2.0, True),
])
def test_bound_is_5_percent_or_1_fj(table, direct, passed):
    record = power_points.compare(table * FJ, direct * FJ)
    print(f"table {table} fJ, direct {direct} fJ: error {record['error'] / FJ:+.3f} fJ, "
          f"bound {record['bound'] / FJ:.3f} fJ, passed {record['passed']}")
    assert record["passed"] is passed


def _record(name, table, direct):
    record = power_points.compare(table * FJ, direct * FJ)
    return dict(record, name=name, passed=record["passed"], kind="output",
                figures=power_points._figures(record))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_share_of_the_bound_in_either_order(order):
    # 0.9 fJ over a 1 fJ floor outranks 4 fJ over a 5 fJ bound
    records = [_record("small", 10.9, 10.0), _record("large", 104.0, 100.0)][::order]
    top = power_points.worst(records)
    print(f"order {order}: worst {top['name']}")
    assert top["name"] == "small"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_fails_on_one_point_past_the_bound_in_either_order(order):
    items = [_record("within", 10.5, 10.0), _record("past", 11.2, 10.0)][::order]
    result = power_points.summary("output", items)
    print(result["figures"])
    assert not result["passed"]
    assert result["worst"]["name"] == "past"
    assert "1 of 2 points passed" in result["figures"]


def test_summary_passes_when_every_point_passes():
    items = [_record("first", 10.5, 10.0), _record("second", 20.9, 20.0)]
    result = power_points.summary("output", items)
    print(result["figures"])
    assert result["passed"]
    assert result["worst"]["name"] == "second"


def test_summary_without_points_fails():
    items = [{"name": "lacking", "passed": False, "figures": "missing", "kind": "hidden"}]
    result = power_points.summary("hidden", items)
    print(result["figures"])
    assert not result["passed"]
    assert "no hidden power point" in result["figures"]


def test_summary_fails_on_a_table_left_unchecked():
    items = [_record("within", 10.5, 10.0),
             {"name": "lacking", "passed": False, "figures": "missing", "kind": "output"}]
    result = power_points.summary("output", items)
    print(result["figures"])
    assert not result["passed"]
    assert "1 other output item failed" in result["figures"]


# Library reading

def test_power_tables_in_seconds_farads_and_joules():
    library, cell = _cell(CASES / "small.lib")
    scales = power_points.library_scales(library)
    records = _by_key(power_points.power_tables(cell, power_points.power_templates(library), scales))
    for key in records:
        print(key)
    assert len(records) == 8

    # take the template's indexes, with energies in fJ since the load unit is 1 fF
    rise = records[("output", "Q", "D", None, "rise_power")]
    assert rise["indexes"] == [pytest.approx([0.02e-9, 0.1e-9, 0.5e-9]), pytest.approx([1e-15, 10e-15, 40e-15])]
    assert rise["rows"][2] == pytest.approx([20 * FJ, 23 * FJ, 29 * FJ])

    # prefer a table's own index over its template's
    fall = records[("output", "Q", "D", None, "fall_power")]
    assert fall["indexes"][0] == pytest.approx([0.02e-9, 0.2e-9, 1e-9])
    clear = records[("output", "Q", "RESET_B", "!GATE", "fall_power")]
    assert clear["indexes"][1] == pytest.approx([0.5e-15, 8e-15, 40e-15])

    # read each when's table of one pin and related pin apart
    assert clear["rows"][0] == pytest.approx([8 * FJ, 9 * FJ, 10 * FJ])
    assert records[("output", "Q", "RESET_B", "GATE", "fall_power")]["rows"][0] == pytest.approx(
        [5 * FJ, 6 * FJ, 7 * FJ])

    # read hidden tables by slew alone
    hidden = records[("hidden", "D", None, "!GATE&RESET_B", "fall_power")]
    assert hidden["indexes"] == [pytest.approx([0.02e-9, 0.1e-9, 0.5e-9])]
    assert hidden["rows"] == [pytest.approx([4 * FJ, 4.5 * FJ, 6 * FJ])]


def test_leakage_states_in_watts():
    library, cell = _cell(CASES / "small.lib")
    states = power_points.leakage_states(cell, power_points.library_scales(library)["leakage"])
    print(states)
    assert [state["when"] for state in states] == ["!D&!GATE&!RESET_B&!Q", "D&GATE&RESET_B&Q"]
    assert [state["power"] for state in states] == pytest.approx([0.3e-9, 0.35e-9])


@pytest.mark.parametrize("old, new, message", [
    ("value : 0.3;", "value : abc;", "not a number"),
    ('when : "!D&!GATE&!RESET_B&!Q";', "", "lacks its when or value"),
])
def test_garbled_leakage_state_fails(old, new, message):
    text = (CASES / "small.lib").read_text().replace(old, new)
    library = parse_text(text)
    with pytest.raises(power_points.PowerCheckError, match=message) as caught:
        power_points.leakage_states(library.groups("cell")[0], 1e-9)
    print(caught.value)


def test_a_cell_without_leakage_states_fails():
    text = "\n".join(line for line in (CASES / "small.lib").read_text().splitlines()
                     if not line.startswith("leakage_power ()"))
    library = parse_text(text)
    with pytest.raises(power_points.PowerCheckError, match="no leakage_power states") as caught:
        power_points.leakage_states(library.groups("cell")[0], 1e-9)
    print(caught.value)


def test_garbled_tables_carry_their_errors():
    library, cell = _cell(CASES / "garbled_table.lib")
    records = _by_key(power_points.power_tables(cell, power_points.power_templates(library),
                                                power_points.library_scales(library)))
    for key, record in records.items():
        print(key, record.get("error"))
    assert "no power_lut_template" in records[("output", "Q", "D", None, "rise_power")]["error"]
    assert "have 2 indexes, not 1" in records[("output", "Q", "D", None, "fall_power")]["error"]
    assert "can't be read" in records[("hidden", "D", None, "!GATE&RESET_B", "rise_power")]["error"]
    assert "holds 2 values" in records[("hidden", "D", None, "!GATE&RESET_B", "fall_power")]["error"]


def _plan(text, tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* stand-in netlist, never simulated\n")
    library = parse_text(text)
    items, probes = power_points.plan_cell(library.groups("cell")[0], corners.get(CORNER), netlist,
                                           power_points.power_templates(library),
                                           power_points.library_scales(library))
    for item in items:
        print(item["name"], item["figures"])
    return items, {probe.key: probe for probe in probes}


def test_plan_names_extra_and_missing_tables(tmp_path):
    items, planned = _plan((CASES / "small.lib").read_text(), tmp_path)
    failing = {item["name"]: item["figures"] for item in items if not item["passed"]}
    assert "does not produce" in failing[f"{CELL} Q rise_power from CLK"]
    assert "lacks it" in failing[f"{CELL} Q rise_power from GATE"]
    assert "lacks it" in failing[f"{CELL} GATE fall_power when D&RESET_B&Q"]
    assert "lacks it" in failing[f"{CELL} RESET_B rise_power when !GATE&!Q"]

    # plan a deck for each side state of the tables that can be checked
    print([power_points.label(key) for key in planned])
    assert len(planned) == 7
    assert len(planned[("hidden", "D", None, "!GATE&RESET_B", "rise_power")].decks) == 2
    assert [dict(deck.edge.state)["GATE"] for deck in planned[("output", "Q", "RESET_B", "!GATE", "fall_power")].decks] == [0, 0]
    assert [dict(deck.edge.state)["GATE"] for deck in planned[("output", "Q", "RESET_B", "GATE", "fall_power")].decks] == [1]
    assert planned[("output", "Q", "RESET_B", "GATE", "fall_power")].load is None


def test_a_left_out_arc_passes_only_where_the_pending_list_names_it(tmp_path, monkeypatch):
    # the small case lacks the GATE arc, so its two tables pass only once the arc is listed
    row = f"arc:{CELL}/{CORNER}/Q/GATE/rising_edge"
    monkeypatch.setattr(power_points.pending, "rows", lambda: [(row, "left out: misses the bound")])
    items, _ = _plan((CASES / "small.lib").read_text(), tmp_path)
    found = {item["name"]: item for item in items}
    for table in ("rise_power", "fall_power"):
        item = found[f"{CELL} Q {table} from GATE"]
        assert item["passed"] and row in item["figures"]
    assert not found[f"{CELL} GATE fall_power when D&RESET_B&Q"]["passed"]

    # a row of another corner leaves them failing
    other = f"arc:{CELL}/typ_1p20V_25C_eol/Q/GATE/rising_edge"
    monkeypatch.setattr(power_points.pending, "rows", lambda: [(other, "left out")])
    items, _ = _plan((CASES / "small.lib").read_text(), tmp_path)
    assert not {item["name"]: item for item in items}[f"{CELL} Q rise_power from GATE"]["passed"]


def test_a_table_written_twice_fails(tmp_path):
    group = 'internal_power () {\nwhen : "D&RESET_B&Q";\nrise_power (passive_POWER_3x1) {\nvalues ("5,5.5,7");\n}\n}\n'
    text = (CASES / "small.lib").read_text()
    assert group in text
    items, planned = _plan(text.replace(group, group + group), tmp_path)
    failing = {item["name"]: item["figures"] for item in items if not item["passed"]}
    assert failing[f"{CELL} GATE rise_power when D&RESET_B&Q"] == "stands twice in the library"


@pytest.mark.parametrize("clear_loads, expected", [
    # the later table from RESET_B starts lowest
    ("0.5,8,40", 0.5e-15),
    # the earlier tables from D start lowest
    ("2,8,40", 1e-15),
])
def test_hidden_runs_take_the_least_first_load(clear_loads, expected, tmp_path):
    text = (CASES / "small.lib").read_text().replace('index_2 ("0.5,8,40")', f'index_2 ("{clear_loads}")')
    _, planned = _plan(text, tmp_path)
    load = planned[("hidden", "D", None, "!GATE&RESET_B", "rise_power")].load
    print(f"loads of the clear table {clear_loads} fF: hidden runs at {load * 1e15:g} fF")
    assert load == pytest.approx(expected)


def _hidden_probe(leakages, states):
    key = ("hidden", "D", None, "!GATE&RESET_B", "rise_power")
    edges = [bench.Edge(cell=CELL, pin=None, related_pin="D", bench="hidden_power", output=None, input="rise",
                        state=(("D", 0), ("GATE", 0), ("IQ", stored), ("RESET_B", 1)), index=index)
             for index, stored in enumerate(states)]
    decks = [SimpleNamespace(edge=edge) for edge in edges]
    return power_points.Probe(cell=CELL, key=key, indexes=[], rows=[], points=[], decks=decks,
                              description=characterize.description(CELL), leakages=leakages, load=1e-15)


LATCH_LEAKAGES = [{"when": "D&!GATE&RESET_B&!Q", "power": 1e-6}, {"when": "D&!GATE&RESET_B&Q", "power": 2e-6}]


def test_direct_energy_of_each_state_less_its_end_leakage():
    probe = _hidden_probe(LATCH_LEAKAGES, [0, 1])
    runs = [{"energy": 10 * FJ, "window": 2e-9, "switched": 0, "levels": {"Q": 0}},
            {"energy": 14 * FJ, "window": 2e-9, "switched": 0, "levels": {"Q": 1}}]

    # 10 - 1 uW * 2 ns and 14 - 2 uW * 2 ns
    energies = [power_points.direct_energy(probe, deck, values) for deck, values in zip(probe.decks, runs)]
    print(f"direct energies {energies[0] / FJ:.6f} and {energies[1] / FJ:.6f} fJ, by hand 8 and 10 fJ")
    assert energies == [pytest.approx(8 * FJ, rel=1e-12), pytest.approx(10 * FJ, rel=1e-12)]


def test_a_failed_run_fails_its_point():
    probe = _hidden_probe(LATCH_LEAKAGES, [0, 1])
    with pytest.raises(power_points.PowerCheckError, match="run failed") as caught:
        power_points.direct_energy(probe, probe.decks[1], "sg13g2_dlhrq_1 D rise: the outputs did not settle")
    print(caught.value)


def test_an_end_state_without_leakage_fails_its_point():
    probe = _hidden_probe(LATCH_LEAKAGES[:1], [1])
    run = {"energy": 14 * FJ, "window": 2e-9, "switched": 0, "levels": {"Q": 1}}
    with pytest.raises(power_points.PowerCheckError, match="0 leakage states hold") as caught:
        power_points.direct_energy(probe, probe.decks[0], run)
    print(caught.value)


def _clear_probe(table_fj):
    """A probe of the latch's Q fall_power from RESET_B when !GATE, a flat table at one point, two states."""
    key = ("output", "Q", "RESET_B", "!GATE", "fall_power")
    edges = [bench.Edge(cell=CELL, pin="Q", related_pin="RESET_B", bench="async_to_q", output="fall", input="fall",
                        state=(("D", level), ("GATE", 0), ("IQ", 1), ("RESET_B", 1)), index=level, history="10ns")
             for level in (0, 1)]
    rows = [[table_fj * FJ] * 3 for _ in range(3)]
    return power_points.Probe(cell=CELL, key=key, indexes=[SLEWS, LOADS], rows=rows, points=[(1.5, 15.0)],
                              decks=[SimpleNamespace(edge=edge) for edge in edges],
                              description=characterize.description(CELL),
                              leakages=[{"when": "!D&!GATE&!RESET_B&!Q", "power": 0.0},
                                        {"when": "D&!GATE&!RESET_B&!Q", "power": 0.0}])


def _clear_runs(first_fj, second_fj):
    return [{(1.5, 15.0): {"energy": energy * FJ, "window": 2e-9, "switched": 1, "levels": {"Q": 0}}}
            for energy in (first_fj, second_fj)]


@pytest.mark.parametrize("first, second", [(8.0, 14.0), (14.0, 8.0)])
def test_each_state_is_compared_with_the_table_not_their_mean(first, second):
    # the mean of 11 fJ matches the table, but each state lies 3 fJ off it
    items = power_points.probe_items(_clear_probe(11.0), _clear_runs(first, second))
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")
    assert len(items) == 2
    assert not any(item["passed"] for item in items)
    assert [item["direct"] / FJ for item in items] == pytest.approx([first, second])
    assert "state D=0 GATE=0 IQ=1 RESET_B=1, history 10ns" in items[0]["name"]
    assert "state D=1 GATE=0 IQ=1 RESET_B=1, history 10ns" in items[1]["name"]


@pytest.mark.parametrize("second, passed", [(11.95, True), (12.05, False)])
def test_a_state_just_past_the_bound_fails_alone(second, passed):
    # the bound is 1 fJ below 20 fJ, so the second state lies just inside or just past it
    items = power_points.probe_items(_clear_probe(11.0), _clear_runs(11.0, second))
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")
    assert [item["passed"] for item in items] == [True, passed]


def test_a_failed_state_run_fails_its_item_alone():
    runs = _clear_runs(11.0, 11.0)
    runs[1][(1.5, 15.0)] = "sg13g2_dlhrq_1 RESET_B fall: the outputs did not settle"
    items = power_points.probe_items(_clear_probe(11.0), runs)
    print([(item["passed"], item["figures"]) for item in items])
    assert [item["passed"] for item in items] == [True, False]
    assert "run failed" in items[1]["figures"]


def test_missing_library_fails(tmp_path):
    with pytest.raises(power_points.PowerCheckError, match="can't be read") as caught:
        power_points.check(tmp_path / "missing.lib", CORNER)
    print(caught.value)


def test_garbled_library_fails():
    with pytest.raises(power_points.PowerCheckError, match="can't be read") as caught:
        power_points.check(CASES / "garbled.lib", CORNER)
    print(caught.value)


def _run_without_simulation(path, tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text("* stand-in netlist, never simulated\n")
    items = power_points.check(path, CORNER, netlist, workers=1)
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")
    return items


def test_garbled_tables_fail_in_the_check(tmp_path):
    items = _run_without_simulation(CASES / "garbled_table.lib", tmp_path)
    assert not any(item["passed"] for item in items)
    names = [item["name"] for item in items]
    assert f"{CELL} D rise_power when !GATE&RESET_B" in names
    assert f"{CELL} Q rise_power from D" in names


def test_a_cell_without_description_fails(tmp_path):
    items = _run_without_simulation(CASES / "no_description.lib", tmp_path)
    assert not any(item["passed"] for item in items)
    assert any("sg13g2_nocell_1" in item["name"] and "no description" in item["figures"] for item in items)


def test_a_library_without_power_tables_fails(tmp_path):
    items = _run_without_simulation(CASES / "no_power.lib", tmp_path)
    assert not any(item["passed"] for item in items)
    assert any("holds no power table" in item["figures"] for item in items)


def test_a_missing_netlist_fails(tmp_path):
    items = power_points.check(CASES / "small.lib", CORNER, tmp_path / "missing.sp", workers=1)
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")
    assert not any(item["passed"] for item in items)
    assert any("not found" in item["figures"] for item in items)


# End to end

def test_latch_library_against_direct_runs(tmp_path, monkeypatch):
    # the fresh netlist is the kit's subcircuit unchanged
    netlist = tmp_path / f"{CELL}.sp"
    netlist.write_text(kit.subcircuit(CELL))
    monkeypatch.setenv("GOAGELIB_CACHE", str(tmp_path / "cache"))

    # check a copy, which a characterization run can't rewrite halfway
    library_copy = tmp_path / LIBRARY.name
    shutil.copyfile(LIBRARY, library_copy)
    print(f"checking {LIBRARY.relative_to(ROOT)} at {CORNER} on 2 workers")
    items = power_points.check(library_copy, CORNER, netlist, workers=2)
    for item in items:
        print(f"{'PASS' if item['passed'] else 'FAIL'} {item['name']}: {item['figures']}")

    # find items for every power table of the library
    library, cell = _cell(library_copy)
    records = power_points.power_tables(cell, power_points.power_templates(library),
                                        power_points.library_scales(library))
    assert records
    names = [item["name"] for item in items]
    for record in records:
        key = (record["kind"], record["pin"], record["related_pin"], record["when"], record["table"])
        prefix = f"{CELL} {power_points.label(key)} "
        found = [name for name in names if name.startswith(prefix)]
        assert found, f"no item for {prefix}"

    # compare every side state of every readable table at its points, each with a finite direct value
    description = characterize.description(CELL)
    produced = power_points.expected_tables(description)
    points = [item for item in items if "error" in item]
    expected = 0
    for record in records:
        key = (record["kind"], record["pin"], record["related_pin"], record["when"], record["table"])
        states = len(power_points.table_edges(description, key, produced[key]))
        expected += len(power_points.unseen_points(record["indexes"])) * states
    print(f"{len(points)} state points compared of {expected} planned")
    assert len(points) == expected
    assert all(math.isfinite(item["direct"]) for item in points)
    missed = [item["name"] for item in points if not item["passed"]]
    assert not missed, f"points past the bound: {missed}"

    # give one summary for each kind
    names = set(names)
    for kind in power_points.KINDS:
        assert f"{kind} power at unseen points" in names
