import numpy as np
import pytest

from driftchaos import MeasurementError
from driftchaos.jerk import GAIN, STEP, eigenvalues, integrate, sign_changes
from driftchaos.spectrum import centroid, power_spectrum

TRANSIENT = 500.0
SPAN = 5000.0


@pytest.fixture(scope="module")
def orbit():
    time, x, _, _ = integrate(TRANSIENT + SPAN)
    return time, x


def test_eigenvalues():
    real, upper, lower = eigenvalues(0.8)
    assert real == pytest.approx(-0.899, abs=5e-4)
    assert real.imag == 0
    assert upper.real == pytest.approx(0.0497, abs=5e-4)
    assert upper.imag == pytest.approx(0.942, abs=5e-4)
    assert lower == pytest.approx(np.conj(upper))


def test_eigenvalues_solve_the_linear_part():
    for root in eigenvalues(GAIN):
        assert abs(root ** 3 + GAIN * root ** 2 + GAIN * root + GAIN) < 1e-12


def test_centroid(orbit):
    time, x = orbit
    frequency, power = power_spectrum(time, x, TRANSIENT, TRANSIENT + SPAN, STEP)
    assert centroid(frequency, power) == pytest.approx(0.041, rel=0.10)


def test_sign_change_rate(orbit):
    time, x = orbit
    settled = time >= TRANSIENT
    assert sign_changes(x[settled]) / SPAN == pytest.approx(0.037, rel=0.20)


def test_orbit_stays_bounded(orbit):
    _, x = orbit
    assert 1.5 < np.max(np.abs(x)) < 3.5


def test_deterministic():
    first = integrate(50.0)[1]
    second = integrate(50.0)[1]
    assert np.array_equal(first, second)


def test_step_count_is_bounded():
    with pytest.raises(MeasurementError, match="steps asked for"):
        integrate(1e6, step=0.01)
