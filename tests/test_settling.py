import numpy as np
import pytest

from driftchaos import MeasurementError
from driftchaos.settling import integral_at, peak_to_peak, running_mean, settling, window_mean


def uneven_time(stop, seed=3):
    # ngspice steps are uneven, between a quarter and a third of a nanosecond here
    steps = np.random.default_rng(seed).uniform(0.25e-9, 0.33e-9, int(stop / 0.25e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


TIME = uneven_time(5e-6)
FINAL = 0.7


def ripple(amplitude, frequency=20e6):
    # Two whole periods in 100 ns, so the running mean removes it exactly
    return amplitude * np.sin(2 * np.pi * frequency * TIME + 0.3)


def step_wave(at, height, amplitude=8e-3):
    return FINAL + height * (TIME < at) + ripple(amplitude)


# Integrals and means

def test_integral_of_a_ramp_between_points():
    time = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, 2.0])
    assert integral_at(time, v, [0.5, 1.0, 2.0, 3.0]) == pytest.approx([0.25, 1.0, 3.0, 5.0])


def test_window_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 1.2, 10.0])
    v = np.array([1.0, 1.0, 5.0, 1.0, 1.0])
    assert window_mean(time, v, 0.0, 10.0) == pytest.approx(1.04, abs=1e-12)


def test_running_mean_removes_whole_periods():
    mean = running_mean(TIME, FINAL + ripple(8e-3), np.linspace(1e-6, 4e-6, 301))
    assert np.max(np.abs(mean - FINAL)) < 2e-6


def test_running_mean_trails():
    # A step at 2 us shows in the mean from 2 us and is complete 100 ns later. The step
    # is sampled as a ramp over one time step, so it is known to within 0.33 ns in 100 ns.
    mean = running_mean(TIME, np.where(TIME < 2e-6, 0.0, 1.0), [1.99e-6, 2.025e-6, 2.1e-6, 2.2e-6])
    assert mean == pytest.approx([0.0, 0.25, 1.0, 1.0], abs=4e-3)


# Settling

@pytest.mark.parametrize("height", [20e-3, -20e-3])
def test_step_settles_on_the_mean(height):
    # The mean leaves the 5 mV band 75 ns after a 20 mV step, while the raw ripple of
    # 8 mV never stays within it
    result = settling(TIME, step_wave(1.3e-6, height), 1e-6, 4.9e-6)
    assert result.settled
    assert result.final == pytest.approx(FINAL, abs=1e-6)
    assert result.settle == pytest.approx(375e-9, abs=0.5e-9)


def test_settled_from_the_start():
    result = settling(TIME, FINAL + ripple(8e-3), 1e-6, 4.9e-6)
    assert result.settled and result.settle == 0.0


def test_drift_never_settles():
    # 12 mV/us: the mean of the last microsecond is 6 mV from the mean at its ends
    wave = FINAL + 12e-3 * TIME / 1e-6
    result = settling(TIME, wave, 1e-6, 4.9e-6)
    assert not result.settled
    assert result.settle == pytest.approx(3.9e-6, abs=1e-15)


def test_slow_drift_settles():
    # 8 mV/us over the last microsecond stays within 4 mV of its mean
    wave = FINAL + 8e-3 * TIME / 1e-6
    result = settling(TIME, wave, 1e-6, 4.9e-6)
    assert result.settled
    assert result.final == pytest.approx(FINAL + 8e-3 * 4.4, abs=1e-6)
    # the mean trails the wave by 50 ns
    assert result.settle == pytest.approx(4.4e-6 - 5e-3 / 8e-3 * 1e-6 + 50e-9 - 1e-6, abs=1e-9)


def test_band_and_width_are_parameters():
    wave = step_wave(1.3e-6, 20e-3)
    assert settling(TIME, wave, 1e-6, 4.9e-6, band=10e-3).settle == pytest.approx(350e-9, abs=0.5e-9)
    assert settling(TIME, wave, 1e-6, 4.9e-6, width=50e-9, band=10e-3).settle == \
        pytest.approx(325e-9, abs=1e-9)


# Ripple

@pytest.mark.parametrize("amplitude", [3e-3, 8e-3])
def test_peak_to_peak(amplitude):
    assert peak_to_peak(TIME, FINAL + ripple(amplitude), 3.9e-6, 4.9e-6) == \
        pytest.approx(2 * amplitude, rel=1e-3)


def test_peak_to_peak_only_inside_the_window():
    wave = FINAL + ripple(2e-3) + 0.1 * (TIME < 3.8e-6)
    assert peak_to_peak(TIME, wave, 3.9e-6, 4.9e-6) == pytest.approx(4e-3, rel=1e-3)


# Refused windows

def test_window_not_covered():
    keep = TIME < 4.5e-6
    with pytest.raises(MeasurementError, match="not covered"):
        settling(TIME[keep], FINAL + ripple(8e-3)[keep], 1e-6, 4.9e-6)
    with pytest.raises(MeasurementError, match="not covered"):
        peak_to_peak(TIME[keep], FINAL + ripple(8e-3)[keep], 3.9e-6, 4.9e-6)


def test_running_mean_needs_data_before_the_first_point():
    with pytest.raises(MeasurementError, match="not covered"):
        running_mean(TIME, FINAL + ripple(8e-3), [50e-9, 1e-6])


def test_final_span_longer_than_the_case():
    with pytest.raises(MeasurementError, match="does not fit"):
        settling(TIME, FINAL + ripple(8e-3), 4e-6, 4.9e-6)
