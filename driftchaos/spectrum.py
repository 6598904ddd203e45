"""Hann-windowed power spectrum of X minus vm and the figures taken from it."""

import numpy as np

from driftchaos import MeasurementError

MIN_POINTS = 16
LOBE_BINS = 2


def uniform(time, x, start, stop, step=1e-10, min_points=MIN_POINTS):
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    if time.shape != x.shape or time.ndim != 1:
        raise MeasurementError("time and signal differ in shape")
    if not stop > start or not step > 0:
        raise MeasurementError(f"empty window [{start:.6g}, {stop:.6g}) or step {step:.6g}")

    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    if grid[-1] >= stop:
        grid = grid[:-1]
    if grid.size < min_points:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}) holds {grid.size} grid points")

    # Allow a part in 1e9 of the window for times that ngspice rounds
    slack = 1e-9 * (stop - start)
    if time.size < 2 or time[0] > start + slack or time[-1] < grid[-1] - slack:
        span = f"[{time[0]:.6g}, {time[-1]:.6g}]" if time.size else "no data"
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}) is not covered by the data {span}")
    inside = np.count_nonzero((time >= start) & (time < stop))
    if inside < min_points:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}) holds {inside} simulated points")
    return grid, np.interp(grid, time, x)


def power_spectrum(time, x, start, stop, step=1e-10):
    """One-sided power spectrum without its DC bin, frequency in cycles per time unit."""
    _, samples = uniform(time, x, start, stop, step)
    if not np.ptp(samples) > 1e-12 * np.max(np.abs(samples)):
        raise MeasurementError("signal has no AC power in the window")
    samples = samples - samples.mean()
    count = samples.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(samples * window)) ** 2

    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    frequency = np.fft.rfftfreq(count, step)
    return frequency[1:], power[1:]


def line_share(power):
    peak = int(np.argmax(power))
    lobe = power[max(peak - LOBE_BINS, 0):peak + LOBE_BINS + 1]
    return float(np.sum(lobe) / np.sum(power))


def centroid(frequency, power):
    return float(np.sum(frequency * power) / np.sum(power))


def line_pct(time, x, start, stop, step=1e-10):
    _, power = power_spectrum(time, x, start, stop, step)
    return 100.0 * line_share(power)


def centroid_mhz(time, x, start, stop, step=1e-10):
    frequency, power = power_spectrum(time, x, start, stop, step)
    return centroid(frequency, power) / 1e6
