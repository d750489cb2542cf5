# Constraint search and bench timing

from types import SimpleNamespace

import numpy as np
import pytest

from goagelib.char import bench, characterize, constraint

CELL = "sg13g2_dfrbp_2"


def push_out_margin(limit, calls, spread=1e-12, flat=None):
    """Margin of a capture whose push-out grows as one over the distance to a level.

    The push-out reaches 10% at `limit`; below the level the output never
    comes. With `flat` the margin falls straight to zero at the limit and
    stays at -1 past it, as a removal's does.
    """
    level = limit - spread / constraint.PUSH_OUT

    def margin(value):
        calls.append(value)
        if flat is not None:
            return -1.0 if value >= limit else (limit - value) / 1e-12
        if value <= level:
            return 1 / constraint.PUSH_OUT
        return 1 / constraint.PUSH_OUT - 1 / max(spread / (value - level), constraint.LEAST_PUSH_OUT)
    return margin


# Search

@pytest.mark.parametrize("limit, guess, case", [
    (110e-12, 120e-12, "guess 10 ps on the passing side"),
    (110e-12, 100e-12, "guess 10 ps on the failing side"),
    (110e-12, 111e-12, "guess just past the limit"),
    (110e-12, 400e-12, "guess far on the passing side"),
    (-295e-12, 0.0, "guess far on the failing side"),
])
def test_search_finds_the_limit(limit, guess, case):
    calls = []
    value, count, _ = constraint.search_limit(push_out_margin(limit, calls), guess)
    print(f"{case}: limit {limit * 1e12:.1f} ps, found {value * 1e12:.3f} ps in {count} calls")
    assert limit <= value <= limit + constraint.RESOLUTION
    assert count == len(calls)


def test_search_returns_a_passing_value():
    # the result is the least value seen passing, never a failing one
    calls = []
    value, _, _ = constraint.search_limit(push_out_margin(12.3456e-12, calls), 40e-12)
    assert value >= 12.3456e-12 and value in calls


def test_search_from_a_near_guess_takes_four_calls():
    # the secant through two passing trials finds a push-out of one over distance at once
    calls = []
    _, count, _ = constraint.search_limit(push_out_margin(110e-12, calls), 118e-12)
    print(calls)
    assert count == 4


def test_removal_margin_falls_to_the_limit():
    # a straight margin on the failing side and a flat one on the passing side
    calls = []
    value, count, _ = constraint.search_limit(push_out_margin(37.3e-12, calls, flat=True), 30e-12, held=-1.0)
    print(f"found {value * 1e12:.3f} ps in {count} calls: {[round(call * 1e12, 2) for call in calls]}")
    assert 37.3e-12 <= value <= 37.3e-12 + constraint.RESOLUTION
    assert count <= 5

    # without held, the flat passing margin bends the line and takes longer
    calls.clear()
    _, slower, _ = constraint.search_limit(push_out_margin(37.3e-12, calls, flat=True), 30e-12)
    print(f"without held: {slower} calls")
    assert slower > count


@pytest.mark.parametrize("guess", [104e-12, 118e-12])
def test_a_neighbour_slope_aims_the_second_trial(guess):
    # with the slope of the last search the line through the guess finds the limit at once
    calls = []
    _, slope_count, slope = constraint.search_limit(push_out_margin(110e-12, calls), 112e-12)
    calls.clear()
    value, count, _ = constraint.search_limit(push_out_margin(110e-12, calls), guess, slope=slope)
    print(f"slope {slope:.4g} per second, guess {guess * 1e12:.0f} ps: {count} calls "
          f"{[round(call * 1e12, 2) for call in calls]}")
    assert 110e-12 <= value <= 110e-12 + constraint.RESOLUTION
    assert count <= 3


def test_search_returns_the_slope_of_its_last_bracket():
    calls = []
    _, _, slope = constraint.search_limit(push_out_margin(110e-12, calls), 120e-12)
    # the margin 10 - (v - 100 ps) / 1 ps falls by one every picosecond
    print(slope)
    assert slope == pytest.approx(-1e12, rel=1e-6)


def test_search_stops_after_its_expansions():
    # a margin that never passes exhausts the doublings and fails
    calls = []
    with pytest.raises(constraint.ConstraintError, match="no passing value"):
        constraint.search_limit(lambda value: calls.append(value) or 1.0, 0.0)
    assert len(calls) == constraint.EXPANSIONS + 2


def test_search_refuses_a_margin_that_always_passes():
    with pytest.raises(constraint.ConstraintError, match="no failing value"):
        constraint.search_limit(lambda value: -1.0, 0.0)


def test_search_refuses_a_margin_that_is_no_number():
    with pytest.raises(constraint.ConstraintError, match="not a number"):
        constraint.search_limit(lambda value: float("nan"), 0.0)


# Guesses within a table

def test_table_guess_takes_the_row_above_and_the_left_change():
    values = [[10.0, 20.0, 40.0], [13.0]]
    columns = [1.0, 2.0, 4.0]
    print(constraint.table_guess(values, 1, 1, columns))
    assert constraint.table_guess(values, 1, 1, columns) == pytest.approx(23.0)
    assert constraint.table_guess(values, 1, 0, columns) == pytest.approx(10.0)
    assert constraint.table_guess([[10.0]], 0, 1, columns) == pytest.approx(10.0)
    assert constraint.table_guess([[]], 0, 0, columns) is None


def test_table_guess_extends_the_first_column_by_the_row_spacing():
    # 10 at 1 and 30 at 2 rise by 20 a unit, so the row at 5 takes 90
    values = [[10.0, 11.0], [30.0, 31.0], []]
    assert constraint.table_guess(values, 2, 0, [0.0, 1.0], [1.0, 2.0, 5.0]) == pytest.approx(90.0)
    assert constraint.table_guess(values, 2, 0, [0.0, 1.0]) == pytest.approx(30.0)


def test_table_guess_extends_the_first_row_by_its_spacing():
    # 10 at 1 and 20 at 2 rise by 10 a unit, so 4 takes 40, and 2.5 takes 25
    assert constraint.table_guess([[10.0, 20.0]], 0, 2, [1.0, 2.0, 4.0]) == pytest.approx(40.0)
    assert constraint.table_guess([[10.0, 20.0]], 0, 2, [1.0, 2.0, 2.5]) == pytest.approx(25.0)


def test_table_points_run_rows_by_constrained_slew():
    rows = constraint.table_points([[1.0, 2.0], [5.0, 6.0, 7.0]])
    print(rows)
    assert rows == [[(5.0, 1.0), (6.0, 1.0), (7.0, 1.0)], [(5.0, 2.0), (6.0, 2.0), (7.0, 2.0)]]
    assert constraint.table_points([[1.0, 2.0]]) == [[(1.0, 1.0), (2.0, 2.0)]]


# Edge placement

def check(placement, measure_from=0, state=None, pin="D", related_pin="CLK"):
    state = state or {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 0}
    return constraint.Check(cell=CELL, pin=pin, related_pin=related_pin, timing_type="setup_rising",
                            table="rise_constraint", state=tuple(sorted(state.items())),
                            placement=placement, output="Q", expect="rise", measure_from=measure_from)


def middle(edge):
    start, ramp, _ = edge
    return start + ramp / 2


# start of the first timed ramp in the placement tests
START = 1.7e-9


def test_setup_places_data_before_clock():
    edges, reference = constraint.edge_plan(check("before"), 60e-12, 30e-12, 100e-12, START)
    print(edges, reference)
    assert middle(edges["CLK"][0]) - middle(edges["D"][0]) == pytest.approx(100e-12, abs=1e-18)
    assert reference == pytest.approx(middle(edges["CLK"][0]), abs=1e-18)
    assert edges["D"][0][2] == 1 and edges["CLK"][0][2] == 1


def test_hold_places_data_after_clock_in_both_signs():
    for value in (40e-12, -40e-12):
        edges, _ = constraint.edge_plan(check("after"), 60e-12, 30e-12, value, START)
        assert middle(edges["D"][0]) - middle(edges["CLK"][0]) == pytest.approx(value, abs=1e-18)


def test_the_earliest_edge_starts_at_the_start():
    for value in (-500e-12, 0.0, 500e-12):
        edges, _ = constraint.edge_plan(check("before"), 2.5e-9, 18.6e-12, value, START)
        earliest = min(start for pin_edges in edges.values() for start, _, _ in pin_edges)
        print(f"value {value * 1e12:+.0f} ps: earliest ramp at {earliest * 1e9:.4f} ns")
        assert earliest == pytest.approx(START, abs=1e-18)


def test_pulse_measures_from_the_chosen_edge():
    state = {"CLK": 1, "D": 1, "RESET_B": 1, "IQ": 0}
    edges, reference = constraint.edge_plan(check("pulse", 1, state, pin="CLK"), 30e-12, 30e-12, 150e-12, START)
    first, second = edges["CLK"]
    assert (first[2], second[2]) == (0, 1)
    assert middle(second) - middle(first) == pytest.approx(150e-12, abs=1e-18)
    assert reference == pytest.approx(middle(second), abs=1e-18)


def test_unknown_placement_fails():
    with pytest.raises(constraint.ConstraintError, match="unknown placement"):
        constraint.edge_plan(check("sideways"), 30e-12, 30e-12, 0.0, START)


def test_pwl_points_follow_the_levels_in_time_order():
    text = bench.pwl_points(0, [(4e-10, 5e-11, 0), (1e-10, 5e-11, 1)], 1.2)
    print(text)
    assert text == "0 0 1e-10 0 1.5e-10 1.2 4e-10 1.2 4.5e-10 0"


def test_pwl_points_refuse_overlapping_ramps():
    with pytest.raises(bench.BenchError, match="overlaps") as refusal:
        bench.pwl_points(0, [(1e-10, 5e-11, 1), (1.4e-10, 5e-11, 0)], 1.2)
    print(refusal.value)


def test_pwl_points_take_a_rounding_overlap_as_touching():
    # a pulse as wide as its ramp, its second edge rounded just before the first one's end
    end = 1e-8 + 2e-9
    touching = bench.pwl_points(0, [(1e-8, 2e-9, 1), (end - 0.5 * bench.ROUNDING, 2e-9, 0)], 1.2)
    print(touching)
    assert touching.split()[4] == touching.split()[6] == f"{end:.9g}"
    with pytest.raises(bench.BenchError, match="overlaps") as refusal:
        bench.pwl_points(0, [(1e-8, 2e-9, 1), (end - 1.5 * bench.ROUNDING, 2e-9, 0)], 1.2)
    print(refusal.value)


# Unseen points and their comparison

def test_unseen_points_leave_every_axis_and_the_last_interval():
    # 35% into each interval, and on a small table into every cell
    indexes = [[1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0]]
    points = constraint.unseen_points(indexes)
    print(points)
    assert sorted(points) == [pytest.approx(point) for point in
                              [(1.35, 13.5), (1.35, 27.0), (2.7, 13.5), (2.7, 27.0), (5.4, 13.5), (5.4, 27.0)]]
    assert constraint.unseen_points([[1.0, 2.0, 4.0]]) == [pytest.approx((1.35,)), pytest.approx((2.7,))]


@pytest.mark.parametrize("sizes", [(12, 12), (5, 12), (12, 5), (2, 9)])
def test_unseen_points_sample_every_interval_of_each_axis_and_every_corner_cell(sizes):
    indexes = [[2.0 ** number for number in range(size)] for size in sizes]
    points = constraint.unseen_points(indexes)
    cells = [tuple(int(np.searchsorted(index, value)) - 1 for index, value in zip(indexes, point)) for point in points]
    print(f"{sizes}: {len(points)} points in cells {cells}")
    assert len(set(cells)) == len(cells)
    for axis in (0, 1):
        other = 1 - axis
        for number in range(sizes[axis] - 1):
            met = {cell[other] for cell in cells if cell[axis] == number}
            assert met, f"interval {number} of axis {axis + 1} is never sampled"
    corners = {(first, second) for first in (0, sizes[0] - 2) for second in (0, sizes[1] - 2)}
    assert corners <= set(cells)
    for point, cell in zip(points, cells):
        for index, value, number in zip(indexes, point, cell):
            assert value == pytest.approx(index[number] + 0.35 * (index[number + 1] - index[number]))


def test_unseen_points_refuse_an_index_without_an_interval():
    with pytest.raises(constraint.ConstraintError, match="no interval") as refusal:
        constraint.unseen_points([[1.0], [1.0, 2.0]])
    print(refusal.value)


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


# Refinement of constraint grids

class ModelRunner:
    """Stands in for the worker pool: each search gives the model's value at once."""

    def __init__(self, model):
        self.model = model

    def map_with_runs(self, function, tasks):
        return [(self.model(task[3], task[4]), 1) for task in tasks]


def refine_on_model(monkeypatch, model, kit_indexes, placement="before"):
    """Refined indexes of one constraint whose every search gives the model's value."""
    entry = {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "tables": [{"name": "rise_constraint", "state": {"CLK": 0, "D": 0, "RESET_B": 1, "IQ": 0},
                         "placement": placement, "output": "Q", "expect": "rise"}]}
    monkeypatch.setattr(constraint.kitdata, "table_grid",
                        lambda *arguments: {"template": "CONSTRAINT", "indexes": kit_indexes})
    monkeypatch.setattr(constraint, "render", lambda *arguments: "* model deck")

    def tables(description, cell, netlist, corner, header, runner, grids):
        results = []
        for (template, indexes), entry in zip(grids, description["constraint"]):
            rows = constraint.table_points(indexes)
            values = np.array([[model(related, constrained) for related, constrained in row] for row in rows])
            results.append({"constraint": entry, "template": template,
                            "indexes": [list(index) for index in indexes], "tables": {"rise_constraint": values}})
        return results, 0, 0
    monkeypatch.setattr(constraint, "measure_tables", tables)
    header = SimpleNamespace(time_scale=1.0, smallest_slew=18.6e-12, measurement_thresholds=lambda: {})
    corner = {"name": "typ_1p20V_25C"}
    lines = []
    description = dict(characterize.description(CELL), constraint=[entry])
    grids = constraint.refine_indexes(description, CELL, "netlist.sp", corner, header,
                                      ModelRunner(model), report=lines.append)
    for line in lines:
        print(line)
    return grids[0][1]


def test_refinement_splits_only_the_curved_axis(monkeypatch):
    # curved in the constrained slew, straight in the related slew
    def model(related, constrained):
        return 100e-12 * (constrained / 1e-9) ** 0.5 + 0.1 * related

    slews = [0.02e-9, 0.5e-9, 1.3e-9, 2.5e-9]
    index_1, index_2 = refine_on_model(monkeypatch, model, [list(slews), list(slews)])
    print(index_1, index_2)
    assert index_2 == slews
    assert len(index_1) > len(slews) and set(slews) <= set(index_1)
    assert len(index_1) <= constraint.MAX_CONSTRAINT_INDEX
    assert (slews[0] + slews[1]) / 2 in index_1


def test_refinement_puts_the_turn_of_a_pulse_width_in(monkeypatch):
    # the cell's own limit is 150 ps, and past 90 ps of slew the ramp's, slew / 0.6
    def model(related, constrained):
        return max(150e-12, constrained / 0.6)

    slews = [0.02e-9, 0.5e-9, 1.3e-9, 2.5e-9]
    (index,) = refine_on_model(monkeypatch, model, [list(slews)], placement="pulse")
    print(index)
    assert any(abs(value - 90e-12) < 1e-15 for value in index)
    assert set(slews) <= set(index)


def test_union_of_two_indexes_takes_near_values_once():
    # values within a femtosecond count once, the lower kept; two femtoseconds apart both stay
    first = [1e-9, 2e-9, 4e-9]
    second = [1e-9, 3e-9, 4e-9 + 0.5e-15, 5e-9 + 2e-15]
    print(constraint.union_index(first, second))
    assert constraint.union_index(first, second) == [1e-9, 2e-9, 3e-9, 4e-9, 5e-9 + 2e-15]
    assert constraint.union_index(second + [5e-9], first) == [1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 5e-9 + 2e-15]


def test_worst_record_is_the_one_nearest_its_bound():
    # 2.5 ps on a direct of -39 ps misses the 2 ps floor, while 2.7 ps on -330 ps lies within 5%
    near_zero = {"table": -36.8e-12, "direct": -39.3e-12, "error": 2.5e-12}
    large = {"table": -332.4e-12, "direct": -329.7e-12, "error": -2.7e-12}
    for records in ([near_zero, large], [large, near_zero]):
        worst = constraint.worst_record(records)
        print(f"worst of {[record['error'] * 1e12 for record in records]} ps: {worst['error'] * 1e12:+.1f} ps")
        assert worst is near_zero
    with pytest.raises(constraint.ConstraintError, match="no unseen-point record"):
        constraint.worst_record([])


@pytest.mark.parametrize("lean, axis", [(0.0, 0), (0.8e-12, 1)])
def test_refinement_splits_a_cell_whose_centre_misses(monkeypatch, lean, axis):
    # A bump of 6 ps that is zero on every grid line of the first cell and
    # largest at its centre. With a gentle bend along the related slew,
    # under the refinement bound on its own, the related axis splits.
    slews = [0.02e-9, 0.5e-9, 1.3e-9, 2.5e-9]

    def model(related, constrained):
        value = 100e-12 + 0.05 * constrained + 0.02 * related
        if constrained < slews[1] and related < slews[1]:
            shares = [(slew - slews[0]) / (slews[1] - slews[0]) for slew in (constrained, related)]
            value += 6e-12 * np.sin(np.pi * shares[0]) * np.sin(np.pi * shares[1])
        return value + lean * np.sin(np.pi * min(max((related - slews[0]) / (slews[1] - slews[0]), 0.0), 1.0))

    index_1, index_2 = refine_on_model(monkeypatch, model, [list(slews), list(slews)])
    print(f"bend {lean * 1e12:g} ps: {index_1} {index_2}")
    middle = (slews[0] + slews[1]) / 2
    split, kept = (index_1, index_2) if axis == 0 else (index_2, index_1)
    assert any(abs(value - middle) < 1e-18 for value in split)
    assert all(abs(value - middle) > 1e-18 for value in kept)
