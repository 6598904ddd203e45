import numpy as np
import pytest

from driftchaos import MeasurementError
from driftchaos.spectrum import centroid_mhz, line_pct

START, STOP = 3e-6, 23e-6
BIN = 1 / (STOP - START)


def raw_time(seed=1):
    # ngspice steps are uneven, so the tones are sampled on a jittered grid
    generator = np.random.default_rng(seed)
    steps = 1e-10 * generator.uniform(0.8, 1.0, 300_000)
    return np.cumsum(steps) - steps[0]


def tone(time, amplitude, frequency, phase=0.4):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


# One tone

@pytest.mark.parametrize("offset", [0.0, 0.13, 0.25, 0.5, 0.77])
def test_pure_tone_is_one_line(offset):
    time = raw_time()
    frequency = (537 + offset) * BIN
    x = tone(time, 0.2, frequency) + 0.05
    assert line_pct(time, x, START, STOP) > 99.0
    assert centroid_mhz(time, x, START, STOP) == pytest.approx(frequency / 1e6, abs=BIN / 1e6)


def test_half_bin_tone_loses_its_outer_bin():
    # Hann lobe of a tone midway between bins 537 and 538: the peak and two bins either side
    # hold all but the bin at 540 and the far tails
    time = raw_time()
    x = tone(time, 0.2, 537.5 * BIN)
    assert line_pct(time, x, START, STOP) == pytest.approx(99.949, abs=0.01)


# Two tones

def test_equal_tones_four_bins_apart():
    time = raw_time()
    x = tone(time, 0.2, 537 * BIN) + tone(time, 0.2, 541 * BIN, 1.3)
    assert line_pct(time, x, START, STOP) == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_unequal_tones_four_bins_apart(first, second):
    time = raw_time()
    x = tone(time, first, 537 * BIN) + tone(time, second, 541 * BIN, 1.3)
    assert line_pct(time, x, START, STOP) == pytest.approx(80.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_two_tones(first, second):
    time = raw_time()
    low, high = 512.3 * BIN, 1430.6 * BIN
    x = tone(time, first, low) + tone(time, second, high, 1.3)

    powers = np.array([first, second]) ** 2
    expected_line = 100 * powers.max() / powers.sum()
    expected_centroid = (powers[0] * low + powers[1] * high) / powers.sum() / 1e6
    assert line_pct(time, x, START, STOP) == pytest.approx(expected_line, abs=0.3)
    assert centroid_mhz(time, x, START, STOP) == pytest.approx(expected_centroid, rel=0.005)


def test_step_sets_the_frequency_scale():
    time = raw_time()
    frequency = 700.2 * BIN
    x = tone(time, 0.1, frequency)
    coarse = centroid_mhz(time, x, START, STOP, step=2e-10)
    assert coarse == pytest.approx(frequency / 1e6, rel=0.002)


# Refused windows

def test_window_not_covered():
    time = np.arange(0, 20e-6, 1e-10)
    with pytest.raises(MeasurementError, match="not covered"):
        line_pct(time, tone(time, 0.1, 10e6), START, STOP)
    with pytest.raises(MeasurementError, match="not covered"):
        centroid_mhz(time + 4e-6, tone(time, 0.1, 10e6), START, STOP)


def test_too_few_points():
    time = np.linspace(0, 24e-6, 10)
    with pytest.raises(MeasurementError, match="simulated points"):
        line_pct(time, np.sin(time * 1e6), START, STOP)
    fine = np.arange(0, 24e-6, 1e-10)
    with pytest.raises(MeasurementError, match="grid points"):
        line_pct(fine, np.sin(fine * 1e7), START, START + 1e-9)


def test_no_ac_power():
    time = np.arange(0, 24e-6, 1e-10)
    with pytest.raises(MeasurementError, match="no AC power"):
        centroid_mhz(time, np.full_like(time, 0.3), START, STOP)
