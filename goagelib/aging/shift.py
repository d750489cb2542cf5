# Threshold shift from stress probability

import math

# Law of "The Impact of Aging on the Radiation Robustness of Combinational
# Cells", equation 1: dVth = A (TSP t)^n. The paper does not state the time
# unit that A implies, so t_eol is given in that unit and used only as the
# end-of-life point.
A = 3.9e-3
N = 1 / 6
END_OF_LIFE_SHIFT = 0.05


def end_of_life_time():
    """Time at which a device stressed all the time has shifted by 50 mV."""
    return (END_OF_LIFE_SHIFT / A) ** (1 / N)


def threshold_shift(stress_probability, time=None):
    """Threshold shift in volts at end of life, or at `time` in the law's unit."""
    if not isinstance(stress_probability, (int, float)) or math.isnan(stress_probability):
        raise ValueError(f"stress probability {stress_probability!r} is not a number")
    if not 0.0 <= stress_probability <= 1.0:
        raise ValueError(f"stress probability {stress_probability} lies outside [0, 1]")
    if time is None:
        time = end_of_life_time()
    if time < 0:
        raise ValueError(f"time {time} is negative")
    return A * (stress_probability * time) ** N
