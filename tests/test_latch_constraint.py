# Latch constraint criteria and searches

import numpy as np
import pytest

from goagelib.char import constraint

CELL = "sg13g2_dlhrq_1"
VDD = 1.2

# reference of the made-up trials, 180 ps delay and 20 ps transition
REFERENCE = constraint.Reference(delay=180e-12, transition=20e-12)

# states of the tables, as cells/sg13g2_dlhrq_1.toml gives them
OPEN_LOW = {"GATE": 1, "D": 0, "RESET_B": 1, "IQ": 0}
IN_RESET = {"GATE": 1, "D": 1, "RESET_B": 0, "IQ": 0}
CLOSED_LOW = {"GATE": 0, "D": 1, "RESET_B": 1, "IQ": 0}


def latch_check(timing_type, placement, state, pin="D", related_pin="GATE", expect="rise"):
    return constraint.Check(cell=CELL, pin=pin, related_pin=related_pin, timing_type=timing_type,
                            table="rise_constraint", state=tuple(sorted(state.items())), placement=placement,
                            output="Q", expect=expect, judged_by="held")


def outcome(delay=-1.0, deviation=0.0, end=0.0, returned=-1.0):
    return {"delay": delay, "transition": 20e-12 if delay >= 0 else -1.0, "deviation": deviation, "end": end,
            "returned": returned, "points": 1.0, "steps": 1}


class StubTrial(constraint.HeldTrial):
    """Held trial whose every run gives one made-up outcome."""

    def __init__(self, check, result, constrained_slew=18.6e-12):
        super().__init__("* stub", check, {"vdd": VDD}, 18.6e-12, constrained_slew, {})
        self.reference = REFERENCE
        self.result = result

    def simulate(self, value):
        return self.result


def verdict(check, result, value=0.0, constrained_slew=18.6e-12):
    margin = StubTrial(check, result, constrained_slew).margin(value)
    print(f"{check.timing_type} {result}: margin {margin:+.4f}")
    return "pass" if margin <= 0 else "fail"


# Setup and recovery: the captured level within 10% more delay

@pytest.mark.parametrize("timing_type, placement, state, pin", [
    ("setup_falling", "before", OPEN_LOW, "D"),
    ("recovery_falling", "before", IN_RESET, "RESET_B"),
])
def test_capture_within_the_push_out_passes_and_past_it_fails(timing_type, placement, state, pin):
    check = latch_check(timing_type, placement, state, pin=pin)
    assert verdict(check, outcome(delay=1.099 * REFERENCE.delay, deviation=VDD, end=VDD)) == "pass"
    assert verdict(check, outcome(delay=1.101 * REFERENCE.delay, deviation=VDD, end=VDD)) == "fail"


def test_capture_that_ends_short_of_its_level_fails():
    # within the push-out, but ending 0.101 of the supply short of the captured level
    check = latch_check("setup_falling", "before", OPEN_LOW)
    assert verdict(check, outcome(delay=REFERENCE.delay, deviation=VDD, end=0.899 * VDD)) == "fail"
    assert verdict(check, outcome(delay=REFERENCE.delay, deviation=VDD, end=0.901 * VDD)) == "pass"


def test_capture_that_moved_and_came_back_fails():
    # the output crossed to the new level on time but the latch closed on the old one
    check = latch_check("setup_falling", "before", OPEN_LOW)
    assert verdict(check, outcome(delay=REFERENCE.delay, deviation=0.7 * VDD, end=0.0)) == "fail"


def test_capture_margin_grows_as_the_trial_falls_short():
    # a smaller move after closing lies further from the limit
    check = latch_check("setup_falling", "before", OPEN_LOW)
    near = StubTrial(check, outcome(deviation=0.5 * VDD, end=0.0)).margin(0.0)
    far = StubTrial(check, outcome(deviation=0.01 * VDD, end=0.0)).margin(0.0)
    late = StubTrial(check, outcome(delay=3 * REFERENCE.delay, deviation=VDD, end=VDD)).margin(0.0)
    print(f"late capture {late:.3f}, near miss {near:.3f}, far miss {far:.3f}")
    assert 0 < late < near < far


# Hold and removal: no move past 10% of the supply after closing

@pytest.mark.parametrize("timing_type, state, pin", [
    ("hold_falling", OPEN_LOW, "D"),
    ("removal_falling", IN_RESET, "RESET_B"),
])
def test_move_within_a_tenth_passes_and_past_it_fails(timing_type, state, pin):
    check = latch_check(timing_type, "after", state, pin=pin)
    assert verdict(check, outcome(deviation=0.099 * VDD, end=0.0)) == "pass"
    assert verdict(check, outcome(deviation=0.101 * VDD, end=0.0)) == "fail"


def test_hold_that_takes_the_new_level_fails_however_late():
    check = latch_check("hold_falling", "after", OPEN_LOW)
    for push_out in (0.0, 0.5, 20.0):
        assert verdict(check, outcome(delay=(1 + push_out) * REFERENCE.delay, deviation=VDD, end=VDD)) == "fail"


def test_hold_margin_is_smallest_at_the_balance_point():
    # a late capture and a large stray both lie nearer the limit than a prompt capture
    check = latch_check("hold_falling", "after", OPEN_LOW)
    prompt = StubTrial(check, outcome(delay=REFERENCE.delay, deviation=VDD, end=VDD)).margin(0.0)
    late = StubTrial(check, outcome(delay=5 * REFERENCE.delay, deviation=VDD, end=VDD)).margin(0.0)
    stray = StubTrial(check, outcome(deviation=0.5 * VDD, end=0.0)).margin(0.0)
    print(f"prompt capture {prompt:.3f}, late capture {late:.3f}, stray {stray:.3f}")
    assert prompt > late > 0 and 0 < stray < late


# Pulse widths: the output holds its new level

def test_pulse_that_holds_its_level_passes_and_one_that_falls_back_fails():
    check = latch_check("min_pulse_width", "pulse", CLOSED_LOW, pin="GATE")
    assert verdict(check, outcome(delay=REFERENCE.delay, deviation=VDD, end=0.901 * VDD), value=100e-12) == "pass"
    assert verdict(check, outcome(delay=REFERENCE.delay, deviation=VDD, end=0.899 * VDD), value=100e-12) == "fail"
    assert verdict(check, outcome(delay=REFERENCE.delay, deviation=VDD, end=0.0, returned=30e-12),
                   value=100e-12) == "fail"


def test_pulse_narrower_than_its_ramp_fails_without_a_run():
    check = latch_check("min_pulse_width", "pulse", CLOSED_LOW, pin="GATE")
    trial = StubTrial(check, None, constrained_slew=0.6e-9)
    assert trial.margin(0.99e-9) == pytest.approx(1 / constraint.PUSH_OUT)


# Reference and run end

def test_reference_places_the_constrained_edge_far_before_the_closing_edge():
    # the latch's reference times the constrained edge, so the closing edge takes the reference slew
    for placement in ("before", "after"):
        check = latch_check("setup_falling" if placement == "before" else "hold_falling", placement, OPEN_LOW)
        related, constrained = constraint.reference_slews(check, 2.5e-9, 0.5e-9)
        assert (related, constrained) == (constraint.REFERENCE_SLEW, 0.5e-9)
    flop = constraint.Check(cell="flop", pin="D", related_pin="CLK", timing_type="setup_rising",
                            table="rise_constraint", state=(), placement="before", output="Q", expect="rise")
    assert constraint.reference_slews(flop, 2.5e-9, 0.5e-9) == (2.5e-9, constraint.REFERENCE_SLEW)


# Bounded searches on either side of the closing edge

def straight_margin(limit, calls):
    """Margin that falls through zero at the limit, as a logarithm of the move does."""
    def margin(value):
        calls.append(value)
        return (limit - value) / 10e-12
    return margin


@pytest.mark.parametrize("limit", [-90e-12, -531e-12, 97e-12])
def test_search_returns_a_limit_on_either_side_of_the_closing_edge(limit):
    calls = []
    value, count, _ = constraint.search_limit(straight_margin(limit, calls), 0.0, constraint.FIRST_STEP,
                                              bounds=(-4.2e-9, 4.2e-9))
    print(f"limit {limit * 1e12:+.1f} ps found at {value * 1e12:+.2f} ps in {count} trials")
    assert limit <= value <= limit + constraint.RESOLUTION
    assert all(-4.2e-9 <= call <= 4.2e-9 for call in calls)


@pytest.mark.parametrize("margin, side", [(lambda value: 1.0, "passing"), (lambda value: -1.0, "failing")])
def test_search_whose_bracket_cant_close_fails(margin, side):
    with pytest.raises(constraint.ConstraintError, match=f"can't close: no {side} value") as refusal:
        constraint.search_limit(margin, 0.0, constraint.FIRST_STEP, bounds=(-1e-9, 1e-9))
    print(refusal.value)


def test_search_bounds_span_the_slower_ramp_and_the_bracket_span():
    check = latch_check("hold_falling", "after", OPEN_LOW)
    low, high = constraint.search_bounds(check, 0.0186e-9, 2.5074e-9)
    reach = 2.5074e-9 / 0.6 + constraint.BRACKET_SPAN
    assert (low, high) == (pytest.approx(-reach), pytest.approx(reach))
    assert constraint.search_bounds(latch_check("min_pulse_width", "pulse", CLOSED_LOW, pin="GATE"),
                                    1e-9, 1e-9) is None


def test_search_names_the_table_and_point_where_it_cant_close(monkeypatch):
    check = latch_check("hold_falling", "after", OPEN_LOW)
    monkeypatch.setattr(constraint, "reference_delay", lambda *arguments: (REFERENCE, 1))
    monkeypatch.setattr(constraint.HeldTrial, "margin", lambda self, value: -1.0)
    task = ("* sg13g2_dlhrq_1 hold_falling rise_constraint of D to GATE, history 0.5ns\n", check,
            {"vdd": VDD}, 0.0186e-9, 2.5074e-9, {}, None)
    with pytest.raises(constraint.ConstraintError) as refusal:
        constraint.search(task)
    print(refusal.value)
    message = str(refusal.value)
    assert "hold_falling rise_constraint" in message
    assert "related slew 1.86e-11 s, constrained slew 2.507e-09 s" in message
    assert "can't close" in message


def test_unknown_judgement_fails():
    check = constraint.Check(cell=CELL, pin="D", related_pin="GATE", timing_type="setup_falling",
                             table="rise_constraint", state=(), placement="before", output="Q", expect="rise",
                             judged_by="sideways")
    with pytest.raises(constraint.ConstraintError, match="unknown judgement"):
        constraint.trial_class(check)


# Output move measurement

THRESHOLDS = {"output": {"rise": 50.0, "fall": 50.0}, "slew_lower": {"rise": 20.0, "fall": 20.0},
              "slew_upper": {"rise": 80.0, "fall": 80.0}, "slew_derate": 1.0}


def test_output_move_against_a_hand_calculation():
    # Q ramps from 0 V at 100 ps to 1.2 V at 200 ps, so it crosses 0.6 V at 150 ps,
    # and 20% to 80% take 60 ps; timed from 40 ps the delay is 110 ps
    moments = np.linspace(0.0, 400e-12, 4001)
    trace = np.clip((moments - 100e-12) / 100e-12, 0.0, 1.0) * VDD
    delay, transition = constraint.output_move(moments, trace, VDD, "rise", 40e-12, THRESHOLDS)
    print(f"delay {delay * 1e12:.3f} ps, transition {transition * 1e12:.3f} ps")
    assert delay == pytest.approx(110e-12, abs=0.05e-12)
    assert transition == pytest.approx(60e-12, abs=0.05e-12)

    # the falling sense finds no move on a rising trace
    assert constraint.output_move(moments, trace, VDD, "fall", 40e-12, THRESHOLDS) == (-1.0, -1.0)


def test_output_move_after_the_edge_only():
    # a move that ends before the edge it is timed from is no move
    moments = np.linspace(0.0, 400e-12, 4001)
    trace = np.clip((moments - 100e-12) / 100e-12, 0.0, 1.0) * VDD
    assert constraint.output_move(moments, trace, VDD, "rise", 250e-12, THRESHOLDS) == (-1.0, -1.0)


def test_output_move_of_a_garbled_trace_fails():
    for moments, trace in ((np.array([0.0, 1e-12]), np.array([0.0, 0.6, 1.2])), (np.array([0.0]), np.array([0.0]))):
        with pytest.raises(constraint.ConstraintError, match="can't be timed") as refusal:
            constraint.output_move(moments, trace, VDD, "rise", 0.0, THRESHOLDS)
        print(refusal.value)
