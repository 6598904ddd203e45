"""Supply power over a window and the stand-in for the logic's power."""

import numpy as np

from driftchaos import MeasurementError

# The flow bench's power of the logic at its fast library (0.0575 mW at 1.95 V, OpenSTA's
# default switching activity), taken as a current, so it stays an estimate
LOGIC_CURRENT = 29.5e-6


def power_mw(time, vdd, idd, start, stop):
    """Time-averaged vdd times idd on [start, stop] in mW, idd drawn from the supply."""
    time = np.asarray(time, dtype=float)
    power = np.asarray(vdd, dtype=float) * np.asarray(idd, dtype=float)
    if not stop > start:
        raise MeasurementError(f"empty power window [{start:.6g}, {stop:.6g}]")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"power window [{start:.6g}, {stop:.6g}] is not covered by the data "
                               f"[{time[0]:.6g}, {time[-1]:.6g}]")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    mean = float(np.trapezoid(p, t) / (stop - start))

    # A supply current of the wrong sign would pass an upper limit, so it is refused
    if not mean > 0:
        raise MeasurementError(f"mean supply power {mean * 1e3:.6g} mW is not positive, "
                               "idd must be the current drawn from the supply")
    return mean * 1e3


def logic_estimate_mw(vdd, current=LOGIC_CURRENT):
    """The logic's current from the flow at the corner's vdd, to be printed as an estimate."""
    return float(vdd) * current * 1e3
