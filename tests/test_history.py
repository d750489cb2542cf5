# Switched start histories, their prologues and their ranking

import re

import pytest

from goagelib import corners, project
from goagelib.char import bench, characterize, constraint, history, kitdata, power, spread, static

CELLS = ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1")
CORNER = "typ_1p20V_25C"
SLOWEST = 2.5074e-9
LARGEST_LOAD = 0.6e-12
RAMP = 18.6e-12 / 0.6


@pytest.fixture(scope="module")
def flop():
    return characterize.description("sg13g2_dfrbp_2")


@pytest.fixture(scope="module")
def latch():
    return characterize.description("sg13g2_dlhrq_1")


def vectors(plan):
    return [dict(vector) for vector in plan.vectors]


# Plans of the start states

def test_flop_hold_state_is_written_by_a_capture_then_clock_and_data_fall(flop):
    plan = history.plan(flop, {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 1}, "0.5ns")
    print(plan)
    assert plan.write == "capture"
    assert vectors(plan)[0] == {"CLK": 0, "D": 1, "RESET_B": 0}
    assert plan.moved() == ["CLK", "D"]
    assert plan.switching == (False, True, False)


def test_flop_holding_one_with_data_low_has_no_held_history(flop):
    with pytest.raises(history.HistoryError, match="no write reaches") as refusal:
        history.plan(flop, {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 1}, "held")
    print(refusal.value)


def test_held_history_keeps_data_and_resets(flop):
    plan = history.plan(flop, {"CLK": 0, "D": 1, "RESET_B": 1, "IQ": 0}, "held")
    print(plan)
    assert plan.write == "reset"
    assert all(vector["D"] == 1 and vector["CLK"] == 0 for vector in vectors(plan))


def test_a_forced_state_is_held_from_t_zero(flop):
    plan = history.plan(flop, {"CLK": 0, "D": 1, "RESET_B": 0, "IQ": 0}, "held")
    transitions, event = history.schedule(plan, RAMP, 1e-15)
    print(plan, transitions, event)
    assert plan.write == "none" and transitions == () and event == history.LEAD


def test_a_t_history_needs_an_input_to_move(flop):
    # a capture of D = 1 leaves every input at its start level
    with pytest.raises(history.HistoryError, match="no input moves") as refusal:
        history.plan(flop, {"CLK": 1, "D": 1, "RESET_B": 1, "IQ": 1}, "2ns")
    print(refusal.value)


def test_latch_closes_a_stage_before_data_moves(latch):
    # GATE falling while D rises is a race, so the open write is refused
    plan = history.plan(latch, {"GATE": 0, "D": 1, "RESET_B": 1, "IQ": 0}, "0.5ns")
    print(plan)
    assert plan.write == "close"
    assert plan.moved() == ["D"]
    assert vectors(plan)[-2] == {"GATE": 0, "D": 0, "RESET_B": 1}


def test_a_wrong_stored_value_and_an_unknown_pin_fail(flop):
    for state, message in (({"CLK": 0, "D": 0, "RESET_B": 0, "IQ": 1}, "stores 0, not 1"),
                           ({"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 1, "IQ": 0}, "not inputs"),
                           ({"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 0}, "unknown history")):
        with pytest.raises(history.HistoryError, match=message) as refusal:
            history.plan(flop, state, "1ns" if message == "unknown history" else "held")
        print(refusal.value)


def test_a_write_that_moves_a_pin_it_did_not_set_fails(flop):
    broken = dict(flop, write=[{"name": "late", "steps": [{"RESET_B": 0}, {"CLK": 1}]}])
    with pytest.raises(history.HistoryError, match="without setting it") as refusal:
        history.plan(broken, {"CLK": 1, "D": 0, "RESET_B": 1, "IQ": 0}, "held")
    print(refusal.value)


def test_storage_follows_flop_and_latch_logic(flop, latch):
    storage = history.Storage(flop)
    capture = storage.step({"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1, "D": 1, "RESET_B": 1}, 0)
    fall = storage.step({"CLK": 1, "D": 0, "RESET_B": 1}, {"CLK": 0, "D": 0, "RESET_B": 1}, 1)
    cleared = storage.step({"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 0, "D": 1, "RESET_B": 0}, 1)
    print(capture, fall, cleared)
    assert (capture, fall, cleared) == (1, 1, 0)
    assert storage.race({"CLK": 0, "D": 0, "RESET_B": 1}, {"CLK": 1, "D": 1, "RESET_B": 1})
    assert not storage.race({"CLK": 1, "D": 1, "RESET_B": 1}, {"CLK": 0, "D": 0, "RESET_B": 1})
    storage = history.Storage(latch)
    assert storage.forced({"GATE": 1, "D": 1, "RESET_B": 1}) == 1
    assert storage.forced({"GATE": 0, "D": 1, "RESET_B": 1}) is None
    assert storage.race({"GATE": 1, "D": 0, "RESET_B": 1}, {"GATE": 0, "D": 1, "RESET_B": 1})
    assert not storage.race({"GATE": 0, "D": 0, "RESET_B": 1}, {"GATE": 1, "D": 1, "RESET_B": 1})


# Schedule

@pytest.mark.parametrize("name", ["0.5ns", "2ns", "10ns"])
def test_start_step_ends_t_before_the_event(flop, name):
    plan = history.plan(flop, {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 1}, name)
    transitions, event = history.schedule(plan, RAMP, 1e-15)
    last = max(time for time, _, _ in transitions) + RAMP
    print(f"{name}: transitions {transitions}, event {event * 1e9:.4f} ns")
    assert event - last == pytest.approx(history.HISTORY_TIMES[name], rel=1e-12)


def test_a_capture_waits_for_its_load_before_the_next_step(flop):
    plan = history.plan(flop, {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 1}, "0.5ns")
    light, _ = history.schedule(plan, RAMP, 1e-15)
    heavy, _ = history.schedule(plan, RAMP, LARGEST_LOAD)
    gap = (heavy[2][0] - heavy[1][0]) - (light[2][0] - light[1][0])
    print(f"start step moves {gap * 1e9:.4f} ns later at 600 fF")
    assert gap == pytest.approx(history.hold_time(LARGEST_LOAD) - history.hold_time(1e-15), rel=1e-9)
    assert history.hold_time(LARGEST_LOAD) == pytest.approx(4.8e-9, rel=1e-12)


def test_spacing_moves_only_the_write_steps(flop):
    plan = history.plan(flop, {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 1}, "2ns")
    own, own_event = history.schedule(plan, RAMP, 1e-15)
    wide, wide_event = history.schedule(plan, RAMP, 1e-15, (0.3e-9, 1e-9))
    print(own, wide)
    assert own[0][0] == history.FIRST_STEP and wide[0][0] == 0.3e-9
    assert own_event - own[-1][0] == pytest.approx(wide_event - wide[-1][0], rel=1e-12)


# Ranking

def records(values):
    return [{"kind": "hold", "bench": bench_name, "history": name, "point": [1e-12, 2e-12], "value": value}
            for bench_name, by_history in values.items() for name, value in by_history.items()]


@pytest.mark.parametrize("order", [("0.5ns", "10ns"), ("10ns", "0.5ns")])
def test_ranking_puts_the_strictest_first_in_either_order(order):
    strict, loose = order
    found = spread.rank(records({"a": {strict: 32e-12, loose: 30e-12}, "b": {strict: 10e-12, loose: 9.5e-12}}))
    print(found["hold"])
    assert found["hold"]["ranking"][:2] == [strict, loose]
    assert found["hold"]["spread"] == pytest.approx(2e-12)
    assert found["hold"]["worst_shortfall"][loose] == pytest.approx(2e-12)


def test_ranking_counts_histories_that_did_not_apply():
    found = spread.rank(records({"a": {"0.5ns": 5e-12, "held": 6e-12}, "b": {"0.5ns": 4e-12}}))
    print(found["hold"])
    assert found["hold"]["ranking"][0] == "held"
    assert found["hold"]["not_applicable"] == {"0.5ns": 0, "2ns": 2, "10ns": 2, "held": 1}


@pytest.mark.parametrize("record, message", [
    ({"kind": "hold", "bench": "a", "history": "1ns", "point": [0], "value": 1.0}, "unknown history"),
    ({"kind": "slew", "bench": "a", "history": "held", "point": [0], "value": 1.0}, "unknown history or kind"),
    ({"kind": "hold", "bench": "a", "history": "held", "point": [0], "value": float("nan")}, "no number"),
])
def test_ranking_refuses_garbled_records(record, message):
    with pytest.raises(spread.SpreadError, match=message) as refusal:
        spread.rank([record])
    print(refusal.value)


# Rendered decks

_PWL = re.compile(r"^@v(\w+)\[pwl\] = \[ (.*) \]$")


def _ramps(points):
    """Ramps of a PWL list as (start, end) pairs where the level moves."""
    values = [float(item) for item in points.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    times = [time for time, _ in pairs]
    assert times == sorted(times), f"PWL times go back: {points}"
    return [(start[0], end[0]) for start, end in zip(pairs[:-1], pairs[1:]) if start[1] != end[1]]


def _check_deck(text, alters, label):
    """Refuse a deck that sets a node at t = 0 or a source whose ramps overlap."""
    lines = [line.strip().lower() for line in text.splitlines()]
    assert not [line for line in lines if re.match(r"\.(ic|nodeset|op)\b", line)], label
    for line in alters:
        found = _PWL.match(line)
        if not found:
            continue
        ramps = _ramps(found.group(2))
        for (_, end), (start, _) in zip(ramps[:-1], ramps[1:]):
            assert start >= end, f"{label}: {found.group(1)} ramps overlap in {found.group(2)}"


def _decks(cell, netlist, corner, header):
    description = characterize.description(cell)
    for arc in description["arc"]:
        for _, edge in characterize.arc_edges(description, arc):
            yield f"{cell} {arc['bench']} {edge}", bench.render(description, edge, netlist, corner,
                                                                 header.smallest_slew)
    for entry in description.get("hidden", []):
        for _, edge in power.hidden_edges(description, entry):
            yield f"{cell} hidden {edge}", bench.render(description, edge, netlist, corner, header.smallest_slew)
    for edge in static.capacitance_edges(description, description["capacitance"]):
        yield f"{cell} pin_cap {edge}", bench.render(description, edge, netlist, corner, header.smallest_slew)


@pytest.mark.parametrize("cell", CELLS)
def test_no_bench_sets_a_node_and_no_ramps_overlap_at_the_slowest_slew(cell):
    corner = corners.get(CORNER)
    header = kitdata.header(cell, CORNER)
    netlist = project.BUILD / "netlist" / CORNER / f"{cell}.sp"
    kinds = set()
    for label, deck in _decks(cell, netlist, corner, header):
        alters, _ = bench.point_alters(deck, SLOWEST, LARGEST_LOAD)
        _check_deck(deck.text, alters, label)
        kinds.add(deck.edge.bench)

    # render every constraint table and place its edges at the slowest slews
    description = characterize.description(cell)
    for entry in description.get("constraint", []):
        for table in entry["tables"]:
            check = constraint.table_check(description, cell, entry, table, header.smallest_slew)
            text = constraint.render(description, check, netlist, corner)
            # a pulse is never narrower than its ramp, which the search skips
            for value in (-SLOWEST, 0.0, SLOWEST):
                if check.placement == "pulse":
                    value = abs(value) + SLOWEST / 0.6
                edges, _ = constraint.edge_plan(check, SLOWEST, SLOWEST, value, constraint.event_start(check))
                alters = [f"@v{pin.lower()}[pwl] = [ {points} ]"
                          for pin, points in constraint.waves(check, edges, corner["vdd"]).items()]
                _check_deck(text, alters, f"{cell} {entry['timing_type']} {table['name']} at {value:g}")
            kinds.add("constraint")
    # The leakage bench is a DC operating point with no transient. Its
    # .nodeset lines only pick the side of each storage loop, so they are
    # the one exception that the deck check allows.
    for vector, stored in static.states(description):
        levels = static.storage_levels(description, vector, stored)
        text = static.leakage_deck(description, cell, netlist, corner, vector, levels)
        lines = [line.strip().lower() for line in text.splitlines()]
        assert not [line for line in lines if re.match(r"\.(ic|tran)\b", line)], text.splitlines()[0]
        assert [line for line in lines if line.startswith(".nodeset")], text.splitlines()[0]
        kinds.add("leakage")
    print(f"{cell}: bench kinds checked {sorted(kinds)}")
    assert {"clock_to_q", "async_to_q", "hidden_power", "pin_cap", "leakage"} <= kinds
    assert ("constraint" in kinds) == bool(description.get("constraint"))


def test_spread_plans_every_admitted_history_at_the_table_corners():
    corner = corners.get(CORNER)
    cell = "sg13g2_dfrbp_2"
    header = kitdata.header(cell, CORNER)
    description = characterize.description(cell)
    netlist = project.BUILD / "netlist" / CORNER / f"{cell}.sp"

    # the clock-to-output rise admits all four histories, the fall no held one
    benches = spread.arc_benches(description, cell, netlist, corner, header)
    clock = {(label, name) for kind, label, name, _, points in benches if label.startswith("Q rise from CLK")
             or label.startswith("Q fall from CLK")}
    print(sorted(clock))
    assert {name for label, name in clock if label.startswith("Q rise")} == set(history.HISTORIES)
    assert {name for label, name in clock if label.startswith("Q fall")} == {"0.5ns", "2ns", "10ns"}
    assert all(len(points) == 4 for *_, points in benches)

    # the hold rise table is searched at its four corners under the three T histories
    searches = spread.constraint_searches(description, cell, netlist, corner, header)
    hold = [key for key, _ in searches if key[1] == "D hold_rising rise_constraint"]
    print(hold)
    assert len(hold) == 12 and {key[2] for key in hold} == {"0.5ns", "2ns", "10ns"}
