"""Settling of a node to its final value, judged on a running mean, and its ripple."""

from dataclasses import dataclass

import numpy as np

from driftchaos import MeasurementError

MEAN_WIDTH = 100e-9
BAND = 5e-3
FINAL_SPAN = 1e-6
GRID_STEP = 1e-9


def _covered(time, start, stop):
    if time.size < 2 or time[0] > start or time[-1] < stop:
        span = f"[{time[0]:.6g}, {time[-1]:.6g}]" if time.size else "no data"
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}] is not covered by the data {span}")


def integral_at(time, v, at):
    """Integral of the piecewise-linear v from time[0] to each time in at."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    at = np.asarray(at, dtype=float)
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (v[1:] + v[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 1)
    value = np.interp(at, time, v)
    return cumulative[index] + (at - time[index]) * (v[index] + value) / 2


def window_mean(time, v, start, stop):
    time = np.asarray(time, dtype=float)
    _covered(time, start, stop)
    if not stop > start:
        raise MeasurementError(f"empty window [{start:.6g}, {stop:.6g}]")
    ends = integral_at(time, v, [start, stop])
    return float((ends[1] - ends[0]) / (stop - start))


def running_mean(time, v, at, width=MEAN_WIDTH):
    """Mean of v over the width before each time in at."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    _covered(time, at[0] - width, at[-1])
    return (integral_at(time, v, at) - integral_at(time, v, at - width)) / width


def peak_to_peak(time, v, start, stop):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    _covered(time, start, stop)
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, v)
    values = np.concatenate((v[inside], ends))
    return float(values.max() - values.min())


@dataclass
class Settling:
    final: float
    settle: float
    settled: bool


def settling(time, v, start, stop, width=MEAN_WIDTH, band=BAND, final_span=FINAL_SPAN,
             step=GRID_STEP):
    """Time after start from which the running mean of v stays within band of its final value.

    The final value is the mean of v over the last final_span before stop. A running mean
    still outside the band at stop has never settled, and the whole case counts.
    """
    if not 0 < final_span <= stop - start:
        raise MeasurementError(f"final span {final_span:.6g} s does not fit in "
                               f"[{start:.6g}, {stop:.6g}]")
    final = window_mean(time, v, stop - final_span, stop)

    grid = start + step * np.arange(int(np.floor((stop - start) / step + 1e-9)) + 1)
    distance = np.abs(running_mean(time, v, grid, width) - final) - band
    outside = np.flatnonzero(distance > 0)
    if not outside.size:
        return Settling(final, 0.0, True)
    last = outside[-1]
    if last == grid.size - 1:
        return Settling(final, stop - start, False)

    # Band entry between the last grid point outside and the next one inside
    fraction = distance[last] / (distance[last] - distance[last + 1])
    return Settling(final, grid[last] + fraction * step - start, True)
