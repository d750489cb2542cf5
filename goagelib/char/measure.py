# Waveform measurements

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(RuntimeError):
    """A waveform that lacks the expected transition."""


def crossing(time, voltage, level, direction, after=0.0):
    """First time after `after` at which the waveform crosses `level`.

    `direction` is "rise" or "fall". The crossing is found on a cubic spline
    through the simulator's time points around it, which halves the error of
    straight lines on a sharp edge.
    """
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage vectors differ in length or hold under two points")

    # find the first sample pair that brackets the level
    above = voltage >= level
    if direction == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    hits = hits[time[hits + 1] > after]

    # take the first crossing that itself lies past the start
    for index in hits:
        found = _crossing_in_step(time, voltage, level, index)
        if found >= after:
            return found
    raise MeasurementError(f"no {direction} through {level:.4g} V after {after:.4g} s")


def _crossing_in_step(time, voltage, level, index):
    """Crossing within one bracketing step, on a local spline where it finds one."""
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    linear = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))

    # refine on a local spline; keep the straight line where the spline finds no root
    low, high = max(index - 2, 0), min(index + 4, time.size)
    window_time, unique = np.unique(time[low:high], return_index=True)
    if window_time.size < 4:
        return linear
    spline = CubicSpline(window_time, voltage[low:high][unique] - level)
    roots = [root for root in spline.roots(extrapolate=False) if t0 <= root <= t1]
    return float(roots[0]) if roots else linear


def edge(time, input_voltage, output_voltage, vdd, input_direction, output_direction,
         thresholds, after=0.0):
    """Delay and transition of one output edge caused by one input edge.

    `thresholds` holds Liberty's percentages: input, output, slew_lower,
    slew_upper (each a pair for rise and fall) and slew_derate.
    Returns (delay, transition) in seconds.
    """
    input_level = vdd * thresholds["input"][input_direction] / 100.0
    output_level = vdd * thresholds["output"][output_direction] / 100.0
    lower = vdd * thresholds["slew_lower"][output_direction] / 100.0
    upper = vdd * thresholds["slew_upper"][output_direction] / 100.0

    # time the input and output crossings, both searched from the edge's start
    start = crossing(time, input_voltage, input_level, input_direction, after)
    finish = crossing(time, output_voltage, output_level, output_direction, after)

    # time the output transition between its slew thresholds
    if output_direction == "rise":
        first = crossing(time, output_voltage, lower, "rise", after)
        second = crossing(time, output_voltage, upper, "rise", first)
    else:
        first = crossing(time, output_voltage, upper, "fall", after)
        second = crossing(time, output_voltage, lower, "fall", first)
    transition = (second - first) / thresholds["slew_derate"]
    return finish - start, transition


def settled(voltage, vdd, level, tolerance=0.01):
    """True when a waveform's last sample lies within tolerance of its rail."""
    target = vdd if level else 0.0
    return abs(float(voltage[-1]) - target) <= tolerance * vdd


def integral(time, values, start, stop):
    """Trapezoid integral of a sampled signal between two times."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    # accept a window end that misses the last sample by rounding alone
    slack = 1e-9 * (time[-1] - time[0])
    if time[-1] < stop <= time[-1] + slack:
        stop = float(time[-1])
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the run ({time[0]:.4g} s to {time[-1]:.4g} s)"
        )
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.trapezoid(samples, points))
