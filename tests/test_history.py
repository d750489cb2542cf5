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


# Reopened history

@pytest.mark.parametrize("state, write, closed", [
    ({"GATE": 1, "D": 1, "RESET_B": 0, "IQ": 0}, "reopen from reset", {"GATE": 0, "D": 1, "RESET_B": 0}),
    ({"GATE": 1, "D": 1, "RESET_B": 1, "IQ": 1}, "reopen after reset", {"GATE": 0, "D": 1, "RESET_B": 1}),
    ({"GATE": 1, "D": 0, "RESET_B": 1, "IQ": 0}, "reopen after one", {"GATE": 0, "D": 0, "RESET_B": 1}),
])
def test_reopened_latch_closes_on_the_other_value_and_opens_in_the_start_state(latch, state, write, closed):
    plan = history.plan(latch, state, "reopened")
    transitions, event = history.schedule(plan, RAMP, 1e-15)
    print(plan, transitions, f"event {event * 1e9:.4f} ns")
    assert plan.write == write
    assert vectors(plan)[-3] == closed and plan.moved() == []
    opening = max(transitions)
    assert opening[1:] == ("GATE", 1)
    assert event - (opening[0] + RAMP) == pytest.approx(2e-9, rel=1e-12)

    # the closed latch holds the value opposite to the D that it then passes
    storage = history.Storage(latch)
    held = storage.forced(vectors(plan)[0])
    for before, after in zip(vectors(plan)[:-3], vectors(plan)[1:-2]):
        held = storage.step(before, after, held)
    assert held == 1 - state["D"]


def test_reopened_history_refuses_a_closed_state_and_a_flop(latch, flop):
    with pytest.raises(history.HistoryError, match="does not end in the start state|capturing edge") as refusal:
        history.plan(latch, {"GATE": 0, "D": 1, "RESET_B": 1, "IQ": 1}, "reopened")
    print(refusal.value)
    with pytest.raises(history.HistoryError, match="no write of cells/sg13g2_dfrbp_2.toml serves") as refusal:
        history.plan(flop, {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 0}, "reopened")
    print(refusal.value)


def test_a_reopen_on_the_value_it_passes_and_an_unknown_write_history_fail(latch):
    same = dict(latch, write=[{"name": "same", "history": "reopened",
                               "steps": [{"GATE": 1, "RESET_B": 1, "D": 1}, {"GATE": 0}, {"GATE": 1}]}])
    with pytest.raises(history.HistoryError, match="holds 1 before it opens, the value that it then passes") as refusal:
        history.plan(same, {"GATE": 1, "D": 1, "RESET_B": 1, "IQ": 1}, "reopened")
    print(refusal.value)
    unknown = dict(latch, write=[dict(latch["write"][0], history="reopend")])
    with pytest.raises(history.HistoryError, match="names history 'reopend'") as refusal:
        history.plan(unknown, {"GATE": 1, "D": 1, "RESET_B": 1, "IQ": 1}, "held")
    print(refusal.value)


def test_reopen_writes_serve_no_other_history(latch):
    states = [table["state"] for entry in latch["constraint"] for table in entry["tables"]]
    states += [state for arc in latch["arc"] for edge in arc["edge"] for state in edge["states"]]
    taken = set()
    for state in states:
        for name in history.HISTORIES[:-1]:
            try:
                taken.add(history.plan(latch, state, name).write)
            except history.HistoryError:
                pass
    print(f"writes taken by the other histories: {sorted(taken)}")
    assert taken and not [write for write in taken if write.startswith("reopen")]


def test_a_ranking_may_not_name_a_history_outside_its_kinds(latch):
    broken = dict(latch, history=dict(latch["history"], clock_to_output=["reopened", "2ns"]))
    with pytest.raises(history.HistoryError, match="serves no clock_to_output bench") as refusal:
        history.ranking(broken, "clock_to_output")
    print(refusal.value)


@pytest.mark.parametrize("own", [["reopened", "held"], ["held", "reopened"]])
def test_a_table_takes_its_own_ranking_and_others_their_kinds(latch, own):
    label = "D hold_falling fall_constraint"
    described = dict(latch, history=dict(latch["history"], hold=["10ns", "held"], tables={label: own}))
    state = {"GATE": 1, "D": 1, "RESET_B": 1, "IQ": 1}
    assert history.choose(described, "hold", state, label).history == own[0]
    assert history.choose(described, "hold", state, "D hold_falling rise_constraint").history == "10ns"
    assert history.choose(described, "hold", state).history == "10ns"


def test_a_ranking_of_no_constraint_table_fails(latch):
    header = kitdata.header("sg13g2_dlhrq_1", CORNER)
    described = dict(latch, history=dict(latch["history"], tables={"D hold_falling sideways": ["held"]}))
    entry = described["constraint"][0]
    with pytest.raises(constraint.ConstraintError, match="names D hold_falling sideways") as refusal:
        constraint.table_check(described, "sg13g2_dlhrq_1", entry, entry["tables"][0], header.smallest_slew)
    print(refusal.value)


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
    assert found["hold"]["not_applicable"] == {"0.5ns": 0, "2ns": 2, "10ns": 2, "held": 1, "reopened": 2}


@pytest.mark.parametrize("order", [("held", "reopened"), ("reopened", "held")])
def test_tables_rank_apart_in_either_order(order):
    strict, loose = order
    found = spread.rank(records({"a": {strict: 32e-12, loose: 30e-12}, "b": {strict: 9e-12, loose: 10e-12}}),
                        by="table")
    print(found)
    assert found["a"]["ranking"][:2] == [strict, loose] and found["b"]["ranking"][:2] == [loose, strict]
    assert found["a"]["kind"] == "hold" and found["b"]["worst_shortfall"][strict] == pytest.approx(1e-12)
    by_kind = spread.rank(records({"a": {strict: 32e-12, loose: 30e-12}, "b": {strict: 9e-12, loose: 10e-12}}))
    assert by_kind["hold"]["ranking"][:2] == [strict, loose]


def test_a_table_under_two_kinds_fails():
    mixed = records({"a": {"held": 1e-12}}) + [dict(records({"a": {"2ns": 1e-12}})[0], kind="setup")]
    with pytest.raises(spread.SpreadError, match="name the kinds hold, setup") as refusal:
        spread.rank(mixed, by="table")
    print(refusal.value)


def test_table_ranking_leaves_out_other_kinds_and_refuses_an_unknown_grouping():
    delay = [{"kind": "clock_to_output", "bench": "Q rise", "history": "2ns", "point": [0], "value": 1e-10}]
    assert spread.rank(delay, by="table") == {}
    with pytest.raises(spread.SpreadError, match="by kind or by table") as refusal:
        spread.rank(delay, by="corner")
    print(refusal.value)


@pytest.mark.parametrize("record, message", [
    ({"kind": "hidden_power", "bench": "a", "history": "reopened", "point": [0], "value": 1.0},
     "serves no hidden_power bench"),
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


def spread_inputs(cell):
    """Description, netlist, corner and kit header of a cell at the test corner."""
    return (characterize.description(cell), project.BUILD / "netlist" / CORNER / f"{cell}.sp", corners.get(CORNER),
            kitdata.header(cell, CORNER))


def test_spread_plans_every_admitted_history_at_the_table_corners():
    cell = "sg13g2_dfrbp_2"
    description, netlist, corner, header = spread_inputs(cell)

    # the clock-to-output rise admits the four histories of its kind, the fall no held one
    benches = spread.arc_benches(description, cell, netlist, corner, header)
    clock = {(label, name) for kind, label, name, _, points in benches if label.startswith("Q rise from CLK")
             or label.startswith("Q fall from CLK")}
    print(sorted(clock))
    assert {name for label, name in clock if label.startswith("Q rise")} == {"0.5ns", "2ns", "10ns", "held"}
    assert {name for label, name in clock if label.startswith("Q fall")} == {"0.5ns", "2ns", "10ns"}
    assert all(len(points) == 4 for *_, points in benches)

    # the hold rise table is searched at its four corners under the three T histories
    searches = spread.constraint_searches(description, cell, netlist, corner, header)
    hold = [key for key, _ in searches if key[1] == "D hold_rising rise_constraint"]
    print(hold)
    assert len(hold) == 12 and {key[2] for key in hold} == {"0.5ns", "2ns", "10ns"}


def test_spread_searches_latch_constraints_reopened_and_arcs_not():
    cell = "sg13g2_dlhrq_1"
    description, netlist, corner, header = spread_inputs(cell)
    searches = spread.constraint_searches(description, cell, netlist, corner, header)
    recovery = {key[2] for key, _ in searches if key[1] == "RESET_B recovery_falling rise_constraint"}
    pulses = {key[2] for key, _ in searches if "min_pulse_width" in key[1]}
    arcs = {name for *_, name, _, _ in spread.arc_benches(description, cell, netlist, corner, header)}
    print(f"recovery {sorted(recovery)}, pulses {sorted(pulses)}, arcs {sorted(arcs)}")
    assert "reopened" in recovery and "reopened" not in pulses and "reopened" not in arcs
