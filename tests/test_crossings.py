import numpy as np
import pytest

from driftchaos import MeasurementError
from driftchaos.crossings import count_crossings, startup_crossing_counts, startup_crossings

STEP = 1e-10
TIME = STEP * np.arange(40001)
VDD = np.minimum(TIME / 1e-6, 1.0) * 1.8
START = (1.709 / 1.8) * 1e-6


def tone(frequency, phase=0.1, amplitude=0.2):
    return amplitude * np.sin(2 * np.pi * frequency * (TIME - START) + phase)


# Counts in both orders

def test_more_downward_than_upward():
    # 10.5 cycles from a positive start: 10 upward and 11 downward
    counts = startup_crossing_counts(TIME, tone(5.25e6), VDD)
    assert counts.start == pytest.approx(START, abs=1e-15)
    assert (counts.upward, counts.downward, counts.fewer) == (10, 11, 10)


def test_more_upward_than_downward():
    counts = startup_crossing_counts(TIME, -tone(5.25e6), VDD)
    assert (counts.upward, counts.downward, counts.fewer) == (11, 10, 10)
    assert startup_crossings(TIME, -tone(5.25e6), VDD) == 10


def test_single_step_direction():
    x = np.where(TIME < 2e-6, -0.1, 0.1)
    counts = startup_crossing_counts(TIME, x, VDD)
    assert (counts.upward, counts.downward) == (1, 0)
    counts = startup_crossing_counts(TIME, -x, VDD)
    assert (counts.upward, counts.downward) == (0, 1)


# Hysteresis

def test_chatter_inside_the_band_is_ignored():
    chatter = 0.008 * np.sin(2 * np.pi * 300e6 * TIME)
    assert count_crossings(chatter, 0.01) == (0, 0)
    assert count_crossings(chatter, 0.005) == (1199, 1200)


def test_chatter_on_a_slow_crossing_counts_once():
    ramp = np.linspace(-0.1, 0.1, TIME.size) + 0.008 * np.sin(2 * np.pi * 300e6 * TIME)
    assert count_crossings(ramp, 0.01) == (1, 0)


def test_window_starts_at_supply_up():
    # Crossings before vdd is up and after the 2 us span are not counted
    x = tone(5.25e6) * ((TIME >= START) & (TIME <= START + 2e-6)) + tone(40e6) * (
        (TIME < START) | (TIME > START + 2e-6))
    assert startup_crossing_counts(TIME, x, VDD).fewer == 10


def test_vdd_minimum_is_a_parameter():
    counts = startup_crossing_counts(TIME, tone(5.25e6), VDD, vdd_min=0.901)
    assert counts.start == pytest.approx(0.5e-6, abs=1e-15)


# Refused inputs

def test_vdd_never_up():
    with pytest.raises(MeasurementError, match="never reaches 1.709"):
        startup_crossings(TIME, tone(5.25e6), VDD * 0.9)


def test_data_end_before_span():
    keep = TIME < START + 1.9e-6
    with pytest.raises(MeasurementError, match="before the crossing window ends"):
        startup_crossings(TIME[keep], tone(5.25e6)[keep], VDD[keep])
