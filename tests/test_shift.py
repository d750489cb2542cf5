# Threshold shift law

import math

import pytest

from goagelib.aging import shift


def test_end_of_life_time():
    print(f"t_eol = {shift.end_of_life_time():.4g}")
    assert 4.44e6 <= shift.end_of_life_time() < 4.45e6


@pytest.mark.parametrize("tsp, millivolts", [(1.0, 50.0), (0.5, 44.5), (0.0, 0.0)])
def test_shift_at_end_of_life(tsp, millivolts):
    value = shift.threshold_shift(tsp) * 1000
    print(f"TSP {tsp}: {value:.3f} mV")
    assert value == pytest.approx(millivolts, abs=0.1)


def test_shift_grows_with_stress():
    assert shift.threshold_shift(0.25) < shift.threshold_shift(0.5) < shift.threshold_shift(1.0)


@pytest.mark.parametrize("tsp", [-1e-9, 1.0 + 1e-9, math.nan, "0.5", None])
def test_stress_probability_outside_range_is_refused(tsp):
    with pytest.raises(ValueError):
        shift.threshold_shift(tsp)
