# Constraint search and bench timing

import pytest

from goagelib.char import constraint

CELL = "sg13g2_dfrbp_2"


def threshold_test(boundary, calls):
    """A pass test that holds at and above a boundary, counting its calls."""
    def passes(value):
        calls.append(value)
        return value >= boundary
    return passes


# Bisection

@pytest.mark.parametrize("boundary, low, high, case", [
    (37e-12, 0.0, 50e-12, "inside the first bracket"),
    (180e-12, 0.0, 50e-12, "above it, so the bracket widens upwards"),
    (-260e-12, 0.0, 50e-12, "below it, so the bracket widens downwards"),
    (0.0, 0.0, 50e-12, "on its lower end"),
])
def test_bisection_finds_boundary(boundary, low, high, case):
    calls = []
    value, count = constraint.bisect(threshold_test(boundary, calls), low, high)
    print(f"{case}: boundary {boundary * 1e12:.1f} ps, found {value * 1e12:.3f} ps in {count} calls")
    assert boundary <= value <= boundary + constraint.RESOLUTION
    assert count == len(calls)


def test_bisection_returns_passing_side():
    # the result is the least value seen passing, never a failing one
    calls = []
    value, _ = constraint.bisect(threshold_test(12.3456e-12, calls), 0.0, 50e-12)
    assert value >= 12.3456e-12


def test_bisection_stops_after_its_expansions():
    # a test that never passes exhausts the upward doublings and fails
    calls = []
    with pytest.raises(constraint.ConstraintError, match="no passing value"):
        constraint.bisect(lambda value: calls.append(value) and False, 0.0, 50e-12)
    assert len(calls) == constraint.EXPANSIONS + 1


def test_bisection_refuses_a_test_that_always_passes():
    with pytest.raises(constraint.ConstraintError, match="no failing value"):
        constraint.bisect(lambda value: True, 0.0, 50e-12)


def test_bisection_count_is_bounded():
    # a 50 ps bracket at 1 ps resolution takes two end checks and six halvings
    calls = []
    _, count = constraint.bisect(threshold_test(21e-12, calls), 0.0, 50e-12)
    assert count == 2 + 6


# Edge placement

def check(placement, measure_from=0, state=None, pin="D", related_pin="CLK"):
    state = state or {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 0}
    return constraint.Check(cell=CELL, pin=pin, related_pin=related_pin, timing_type="setup_rising",
                            table="rise_constraint", state=tuple(sorted(state.items())),
                            placement=placement, output="Q", expect="rise", measure_from=measure_from)


def middle(edge):
    start, ramp, _ = edge
    return start + ramp / 2


def test_setup_places_data_before_clock():
    edges, reference = constraint.edge_plan(check("before"), 60e-12, 30e-12, 100e-12)
    print(edges, reference)
    assert middle(edges["CLK"][0]) - middle(edges["D"][0]) == pytest.approx(100e-12, abs=1e-18)
    assert reference == pytest.approx(middle(edges["CLK"][0]), abs=1e-18)
    assert edges["D"][0][2] == 1 and edges["CLK"][0][2] == 1


def test_hold_places_data_after_clock_in_both_signs():
    for value in (40e-12, -40e-12):
        edges, _ = constraint.edge_plan(check("after"), 60e-12, 30e-12, value)
        assert middle(edges["D"][0]) - middle(edges["CLK"][0]) == pytest.approx(value, abs=1e-18)


def test_every_edge_starts_after_the_lead():
    for value in (-500e-12, 0.0, 500e-12):
        edges, _ = constraint.edge_plan(check("before"), 2.5e-9, 18.6e-12, value)
        earliest = min(start for pin_edges in edges.values() for start, _, _ in pin_edges)
        assert earliest == pytest.approx(constraint.LEAD, abs=1e-18)


def test_pulse_measures_from_the_chosen_edge():
    state = {"CLK": 1, "D": 1, "RESET_B": 1, "IQ": 0}
    edges, reference = constraint.edge_plan(check("pulse", 1, state, pin="CLK"), 30e-12, 30e-12, 150e-12)
    first, second = edges["CLK"]
    assert (first[2], second[2]) == (0, 1)
    assert middle(second) - middle(first) == pytest.approx(150e-12, abs=1e-18)
    assert reference == pytest.approx(middle(second), abs=1e-18)


def test_unknown_placement_fails():
    with pytest.raises(constraint.ConstraintError, match="unknown placement"):
        constraint.edge_plan(check("sideways"), 30e-12, 30e-12, 0.0)


def test_pwl_points_follow_the_levels():
    text = constraint.pwl_points(0, [(1e-10, 5e-11, 1), (4e-10, 5e-11, 0)], 1.2)
    print(text)
    assert text == "0 0 1e-10 0 1.5e-10 1.2 4e-10 1.2 4.5e-10 0"


# Unseen points and their comparison

def test_unseen_points_leave_every_axis_and_the_last_interval():
    indexes = [[1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0]]
    points = constraint.unseen_points(indexes)
    print(points)
    assert points == [(1.5, 30.0), (6.0, 15.0)]
    assert constraint.unseen_points([[1.0, 2.0, 4.0]]) == [(1.5,), (3.0,)]


def test_interpolation_off_grid_in_both_axes_and_the_last_interval():
    # corners all differ: 1, 2 on the first row, 4, 7 on the last
    indexes = [[0.0, 1.0, 3.0], [0.0, 2.0]]
    table = [[1.0, 2.0], [3.0, 5.0], [4.0, 7.0]]
    value = constraint.interpolate(indexes, table, (2.0, 0.5))
    # halfway between rows 1 and 2: 3.5 and 6.0; a quarter along the columns: 3.5 + 0.25 * 2.5
    print(value)
    assert value == pytest.approx(4.125, abs=1e-12)
    assert constraint.interpolate([[0.0, 1.0, 3.0]], [[1.0, 3.0, 4.0]], (2.0,)) == pytest.approx(3.5)


@pytest.mark.parametrize("written, direct, passes", [
    (104.9e-12, 100e-12, True),
    (105.1e-12, 100e-12, False),
    (94.9e-12, 100e-12, False),
    (100e-12, 105.1e-12, True),
    (21.9e-12, 20e-12, True),
    (22.1e-12, 20e-12, False),
    (-22.1e-12, -20e-12, False),
    (-20e-12, -22.1e-12, False),
])
def test_compare_bound_either_side_and_order(written, direct, passes):
    error, passed = constraint.compare(written, direct)
    print(f"written {written * 1e12:.1f} ps, direct {direct * 1e12:.1f} ps, error {error * 1e12:+.2f} ps")
    assert passed is passes
