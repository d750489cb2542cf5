# Waveform measurements

import numpy as np
import pytest

from goagelib.char import measure

VDD = 1.2

# tanh edges centred at EDGE_CENTRE with time constant TAU, sampled every
# COARSE_STEP, a step that is not a divisor of the centre time
EDGE_CENTRE = 1.0e-9
TAU = 20e-12
COARSE_STEP = 13e-12

# thresholds in the form that the edge measurement takes, as the kit gives them
KIT_THRESHOLDS = {
    "input": {"rise": 50.0, "fall": 50.0},
    "output": {"rise": 50.0, "fall": 50.0},
    "slew_lower": {"rise": 20.0, "fall": 20.0},
    "slew_upper": {"rise": 80.0, "fall": 80.0},
    "slew_derate": 1.0,
}


def tanh_edge(direction):
    """Coarsely sampled tanh edge from rail to rail."""
    time = np.arange(0.0, 2e-9, COARSE_STEP)
    rising = VDD / 2 * (1 + np.tanh((time - EDGE_CENTRE) / TAU))
    return time, rising if direction == "rise" else VDD - rising


def analytic_crossing(share, direction):
    """Time at which the tanh edge passes share times VDD."""
    offset = TAU * np.arctanh(2 * share - 1)
    return EDGE_CENTRE + offset if direction == "rise" else EDGE_CENTRE - offset


def straight_line_crossing(time, voltage, level):
    """Crossing on the straight line between the two bracketing samples."""
    index = int(np.nonzero(np.diff(np.sign(voltage - level)))[0][0])
    t0, t1, v0, v1 = time[index], time[index + 1], voltage[index], voltage[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ramps(points):
    """Piecewise-linear waveform sampled every picosecond from (time, volts) corners."""
    time = np.arange(0.0, 6e-9 + 0.5e-12, 1e-12)
    corners_time, corners_voltage = zip(*points)
    return time, np.interp(time, corners_time, corners_voltage)


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("share", [0.2, 0.5, 0.8])
def test_spline_crossing_beats_straight_line(direction, share):
    time, voltage = tanh_edge(direction)
    exact = analytic_crossing(share, direction)
    found = measure.crossing(time, voltage, share * VDD, direction)
    line = straight_line_crossing(time, voltage, share * VDD)
    print(f"{direction} at {share:.0%}: spline error {(found - exact) * 1e12:+.4f} ps, "
          f"straight line error {(line - exact) * 1e12:+.4f} ps")
    assert abs(found - exact) < abs(line - exact)
    assert abs(found - exact) < 0.1e-12


def test_crossing_inside_step_after_start_is_found():
    time, voltage = tanh_edge("rise")
    exact = analytic_crossing(0.5, "rise")
    after = exact - 1e-12
    found = measure.crossing(time, voltage, 0.5 * VDD, "rise", after=after)
    print(f"after {after * 1e9:.4f} ns: crossing {found * 1e9:.5f} ns, exact {exact * 1e9:.5f} ns")
    assert found == pytest.approx(exact, abs=0.1e-12)


def test_crossing_just_before_after_is_skipped():
    # build two rising edges 2 ns apart
    time = np.arange(0.0, 4e-9, COARSE_STEP)
    voltage = VDD / 2 * (1 + np.tanh((time - EDGE_CENTRE) / TAU))
    voltage = np.where(time < 2e-9, voltage, VDD / 2 * (1 + np.tanh((time - 3e-9) / TAU)))
    first = analytic_crossing(0.5, "rise")
    second = first + 2e-9

    # start the search 0.5 ps past the first crossing, inside the same step
    after = first + 0.5e-12
    found = measure.crossing(time, voltage, 0.5 * VDD, "rise", after=after)
    print(f"after {after * 1e9:.4f} ns: crossing {found * 1e9:.5f} ns, "
          f"next crossing {second * 1e9:.5f} ns")
    assert found >= after
    assert found == pytest.approx(second, abs=0.1e-12)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_missing_crossing_raises(direction):
    time, voltage = tanh_edge("fall" if direction == "rise" else "rise")
    with pytest.raises(measure.MeasurementError) as refusal:
        measure.crossing(time, voltage, 0.5 * VDD, direction)
    print(refusal.value)


def test_crossing_past_the_end_raises():
    time, voltage = tanh_edge("rise")
    with pytest.raises(measure.MeasurementError) as refusal:
        measure.crossing(time, voltage, 0.5 * VDD, "rise", after=EDGE_CENTRE + 5 * TAU)
    print(refusal.value)


def test_level_outside_swing_raises():
    time, voltage = tanh_edge("rise")
    with pytest.raises(measure.MeasurementError) as refusal:
        measure.crossing(time, voltage, 1.01 * VDD, "rise")
    print(refusal.value)


@pytest.mark.parametrize("time, voltage", [
    ([0.0, 1e-9, 2e-9], [0.0, 1.2]),
    ([0.0, 1e-9], [0.0, 0.6, 1.2]),
    ([0.0], [0.0]),
    ([], []),
])
def test_garbled_vectors_raise(time, voltage):
    with pytest.raises(measure.MeasurementError) as refusal:
        measure.crossing(time, voltage, 0.5 * VDD, "rise")
    print(f"{len(time)} times, {len(voltage)} voltages: {refusal.value}")


def test_unknown_direction_is_refused():
    time, voltage = tanh_edge("rise")
    with pytest.raises(ValueError) as refusal:
        measure.crossing(time, voltage, 0.5 * VDD, "up")
    print(refusal.value)


# The input rises from 1.0 ns to 1.1 ns and falls from 3.0 ns to 3.2 ns. The
# output rises from 1.2 ns to 1.5 ns and falls from 3.1 ns to 3.2 ns.
INPUT_CORNERS = [(0.0, 0.0), (1.0e-9, 0.0), (1.1e-9, VDD), (3.0e-9, VDD), (3.2e-9, 0.0)]
OUTPUT_CORNERS = [(0.0, 0.0), (1.2e-9, 0.0), (1.5e-9, VDD), (3.1e-9, VDD), (3.2e-9, 0.0)]


@pytest.mark.parametrize("input_direction, output_direction, after, delay, transition", [
    # 50% in at 1.05 ns and out at 1.35 ns, 20% to 80% of a 300 ps ramp
    ("rise", "rise", 0.0, 0.30e-9, 0.18e-9),
    # 50% in at 3.1 ns and out at 3.15 ns, 20% to 80% of a 100 ps ramp
    ("fall", "fall", 2.0e-9, 0.05e-9, 0.06e-9),
    ("fall", "fall", 0.0, 0.05e-9, 0.06e-9),
])
def test_edge_on_ramps(input_direction, output_direction, after, delay, transition):
    time, input_voltage = ramps(INPUT_CORNERS)
    _, output_voltage = ramps(OUTPUT_CORNERS)
    found_delay, found_transition = measure.edge(time, input_voltage, output_voltage, VDD,
                                                 input_direction, output_direction, KIT_THRESHOLDS, after)
    print(f"input {input_direction}, output {output_direction}: delay {found_delay * 1e12:.3f} ps "
          f"(expected {delay * 1e12:.3f}), transition {found_transition * 1e12:.3f} ps "
          f"(expected {transition * 1e12:.3f})")
    assert found_delay == pytest.approx(delay, abs=0.01e-12)
    assert found_transition == pytest.approx(transition, abs=0.01e-12)


def test_edge_thresholds_by_direction():
    # unequal thresholds for rise and fall, so a swapped pair moves both results
    thresholds = {
        "input": {"rise": 40.0, "fall": 60.0},
        "output": {"rise": 30.0, "fall": 70.0},
        "slew_lower": {"rise": 10.0, "fall": 30.0},
        "slew_upper": {"rise": 90.0, "fall": 70.0},
        "slew_derate": 0.5,
    }
    time, input_voltage = ramps(INPUT_CORNERS)
    _, output_voltage = ramps(OUTPUT_CORNERS)

    # time the rise, 40% in at 1.04 ns, 30% out at 1.29 ns, 10% to 90% in 240 ps
    rise = measure.edge(time, input_voltage, output_voltage, VDD, "rise", "rise", thresholds)

    # time the fall, 60% in at 3.08 ns, 70% out at 3.13 ns, 70% to 30% in 40 ps
    fall = measure.edge(time, input_voltage, output_voltage, VDD, "fall", "fall", thresholds, after=2e-9)
    print(f"rise delay {rise[0] * 1e12:.3f} ps, transition {rise[1] * 1e12:.3f} ps; "
          f"fall delay {fall[0] * 1e12:.3f} ps, transition {fall[1] * 1e12:.3f} ps")
    assert rise[0] == pytest.approx(0.25e-9, abs=0.01e-12)
    assert rise[1] == pytest.approx(0.24e-9 / 0.5, abs=0.01e-12)
    assert fall[0] == pytest.approx(0.05e-9, abs=0.01e-12)
    assert fall[1] == pytest.approx(0.04e-9 / 0.5, abs=0.01e-12)


def test_edge_without_output_transition_raises():
    # the output only rises after 1 ns, so a falling output edge there is missing
    time, input_voltage = ramps(INPUT_CORNERS)
    _, output_voltage = ramps(OUTPUT_CORNERS[:3])
    with pytest.raises(measure.MeasurementError) as refusal:
        measure.edge(time, input_voltage, output_voltage, VDD, "rise", "fall", KIT_THRESHOLDS)
    print(refusal.value)


@pytest.mark.parametrize("last, level, expected", [
    (VDD - 0.0119, 1, True),
    (VDD - 0.0121, 1, False),
    (0.0119, 0, True),
    (0.0121, 0, False),
    (VDD, 0, False),
])
def test_settled_bound(last, level, expected):
    found = measure.settled(np.array([0.6, last]), VDD, level)
    print(f"last sample {last:.4f} V, level {level}: settled {found}, expected {expected}")
    assert found is expected


def test_integral_of_constant():
    time = np.linspace(0.0, 10e-9, 101)
    values = np.full_like(time, 2.5e-3)
    found = measure.integral(time, values, 1.55e-9, 4.2e-9)
    print(f"integral {found:.6e}, expected {2.5e-3 * 2.65e-9:.6e}")
    assert found == pytest.approx(2.5e-3 * 2.65e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("start, stop", [
    (-1e-12, 4e-9),
    (1e-9, 10e-9 + 1e-12),
    (11e-9, 12e-9),
    (4e-9, 4e-9),
    (4e-9, 3e-9),
])
def test_integral_outside_run_raises(start, stop):
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(measure.MeasurementError) as refusal:
        measure.integral(time, np.ones_like(time), start, stop)
    print(refusal.value)
