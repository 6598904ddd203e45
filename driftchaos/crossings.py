"""Crossings of X minus vm after the supply comes up."""

from dataclasses import dataclass

import numpy as np

from driftchaos import MeasurementError

VDD_MIN = 1.71
HYSTERESIS = 0.01
SPAN = 2e-6


@dataclass
class CrossingCounts:
    start: float
    upward: int
    downward: int

    @property
    def fewer(self):
        return min(self.upward, self.downward)


def count_crossings(x, hysteresis):
    """Upward and downward passes of x through the band from -hysteresis to +hysteresis."""
    x = np.asarray(x, dtype=float)
    outside = np.flatnonzero(np.abs(x) > hysteresis)
    sides = x[outside] > 0
    changes = np.flatnonzero(sides[1:] != sides[:-1])
    upward = int(np.count_nonzero(sides[changes + 1]))
    return upward, int(changes.size - upward)


def supply_up_time(time, vdd, level):
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    reached = np.flatnonzero(vdd >= level)
    if not reached.size:
        raise MeasurementError(f"vdd never reaches {level:.6g} V (peak {vdd.max():.6g} V)")
    i = reached[0]
    if i == 0:
        return float(time[0])
    fraction = (level - vdd[i - 1]) / (vdd[i] - vdd[i - 1])
    return float(time[i - 1] + fraction * (time[i] - time[i - 1]))


def crossing_counts(time, x, start, stop, hysteresis=HYSTERESIS):
    """Upward and downward crossings of x in [start, stop]."""
    time = np.asarray(time, dtype=float)
    if time[0] > start:
        raise MeasurementError(f"data start at {time[0]:.6g}, after the crossing window starts "
                               f"at {start:.6g}")
    if time[-1] < stop:
        raise MeasurementError(f"data end at {time[-1]:.6g}, before the crossing window ends "
                               f"at {stop:.6g}")
    inside = (time >= start) & (time <= stop)
    upward, downward = count_crossings(np.asarray(x)[inside], hysteresis)
    return CrossingCounts(start, upward, downward)


def startup_crossing_counts(time, x, vdd, vdd_min=VDD_MIN, hysteresis=HYSTERESIS, span=SPAN):
    start = supply_up_time(time, vdd, vdd_min - 1e-3)
    return crossing_counts(time, x, start, start + span, hysteresis)


def startup_crossings(time, x, vdd, vdd_min=VDD_MIN, hysteresis=HYSTERESIS, span=SPAN):
    return startup_crossing_counts(time, x, vdd, vdd_min, hysteresis, span).fewer
