import numpy as np
import pytest

from driftchaos import MeasurementError
from driftchaos.power import logic_estimate_mw, power_mw


def test_constant_power():
    time = np.linspace(0, 24e-6, 1001)
    assert power_mw(time, np.full_like(time, 1.8), np.full_like(time, 0.8e-3), 3e-6, 23e-6) == \
        pytest.approx(1.44, rel=1e-12)


def test_time_average_not_sample_average():
    # Ten times denser points where the current is high would double count a sample mean
    time = np.concatenate((np.linspace(0, 10e-6, 1001), np.linspace(10.1e-6, 20e-6, 100)))
    idd = np.where(time < 10.05e-6, 1e-3, 0.5e-3)
    found = power_mw(time, np.full_like(time, 2.0), idd, 0, 20e-6)
    assert found == pytest.approx(1.5, rel=0.01)
    assert np.mean(2.0 * idd) * 1e3 > 1.9


def test_window_edges_are_interpolated():
    time = np.array([0.0, 10e-6, 20e-6])
    idd = np.array([0.0, 1e-3, 0.0])
    found = power_mw(time, np.ones(3), idd, 5e-6, 15e-6)
    assert found == pytest.approx(0.75, rel=1e-12)


def test_ripple_averages_out():
    time = np.sort(np.random.default_rng(2).uniform(0, 24e-6, 200_000))
    idd = 0.8e-3 + 0.3e-3 * np.sin(2 * np.pi * 10e6 * time)
    vdd = 1.8 + 0.01 * np.sin(2 * np.pi * 3.3e6 * time)
    assert power_mw(time, vdd, idd, 3e-6, 23e-6) == pytest.approx(1.44, rel=1e-3)


def test_wrong_current_sign():
    time = np.linspace(0, 24e-6, 101)
    with pytest.raises(MeasurementError, match="not positive"):
        power_mw(time, np.full_like(time, 1.8), np.full_like(time, -0.8e-3), 3e-6, 23e-6)


def test_window_not_covered():
    time = np.linspace(0, 20e-6, 101)
    with pytest.raises(MeasurementError, match="not covered"):
        power_mw(time, np.full_like(time, 1.8), np.full_like(time, 0.8e-3), 3e-6, 23e-6)


def test_logic_estimate():
    assert logic_estimate_mw(1.8) == pytest.approx(0.0531, rel=1e-12)
    assert logic_estimate_mw(1.71) == pytest.approx(0.050445, rel=1e-12)
    assert logic_estimate_mw(1.89) == pytest.approx(0.055755, rel=1e-12)
    assert logic_estimate_mw(1.8, current=100e-6) == pytest.approx(0.18, rel=1e-12)
