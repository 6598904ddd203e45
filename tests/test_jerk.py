import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm

from driftchaos import MeasurementError
from driftchaos.jerk import GAIN, STEP, INITIAL, eigenvalues, integrate, sign_changes
from driftchaos.spectrum import centroid, power_spectrum

TRANSIENT = 500.0
SPAN = 5000.0
SMOOTHING = 0.02

# Figures of the ideal equation at a = 0.8 over a few thousand tau
KNOWN_CENTROID = 0.041
KNOWN_SIGN_RATE = 0.037


def linear_part(a=GAIN):
    return np.array([[0.0, 1.0, 0.0], [0.0, 0.0, 1.0], [-a, -a, -a]])


def closed_form(initial, time, side):
    """States on one side of X = 0, where the equation is linear about X = side."""
    rest = np.array([side, 0.0, 0.0])
    offset = np.asarray(initial, dtype=float) - rest
    return np.array([rest + expm(linear_part() * t) @ offset for t in np.atleast_1d(time)])


def figures(time, x):
    frequency, power = power_spectrum(time, x, TRANSIENT, TRANSIENT + SPAN, STEP)
    settled = time >= TRANSIENT
    return centroid(frequency, power), sign_changes(x[settled]) / SPAN


@pytest.fixture(scope="module")
def orbit():
    time, x, _, _ = integrate(TRANSIENT + SPAN)
    return time, x


@pytest.fixture(scope="module")
def reference():
    """The same equation through scipy's adaptive RK45, with sgn X smoothed to tanh(X / 0.02)."""
    def slope(_, state):
        x, y, z = state
        return [y, z, -GAIN * (z + y + x - np.tanh(x / SMOOTHING))]

    time = STEP * np.arange(int(round((TRANSIENT + SPAN) / STEP)) + 1)
    solution = solve_ivp(slope, (0.0, time[-1]), INITIAL, method="RK45", t_eval=time,
                         rtol=1e-7, atol=1e-9, max_step=0.2)
    assert solution.success, solution.message
    return figures(time, solution.y[0])


# Eigenvalues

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


# Integrator against the matrix exponential

@pytest.mark.parametrize("initial, side", [((1.3, 0.2, -0.1), 1.0), ((-1.3, -0.2, 0.1), -1.0)])
def test_one_step(initial, side):
    # RK4 leaves an error of (A h)^5 / 120 per step, about 7e-12 here
    time, x, y, z = integrate(STEP, initial=initial)
    assert time == pytest.approx([0.0, STEP], abs=1e-15)
    found = np.array([x[1], y[1], z[1]])
    expected = closed_form(initial, STEP, side)[0]
    assert np.max(np.abs(found - expected)) < 5e-11
    assert np.max(np.abs(found - np.asarray(initial))) > 5e-3


@pytest.mark.parametrize("initial, side", [((1.3, 0.0, 0.0), 1.0), ((-1.3, 0.0, 0.0), -1.0)])
def test_segment_on_one_side(initial, side):
    time, x, y, z = integrate(10.0, initial=initial)
    assert time.size == 501
    assert time[-1] == pytest.approx(10.0, abs=1e-12)
    assert np.all(side * x > 0.5)
    expected = closed_form(initial, time, side)
    assert np.max(np.abs(np.column_stack((x, y, z)) - expected)) < 3e-8


# Statistics of the chaotic orbit against an independent integration

def test_reference_matches_known_figures(reference):
    reference_centroid, reference_rate = reference
    assert reference_centroid == pytest.approx(KNOWN_CENTROID, rel=0.10)
    assert reference_rate == pytest.approx(KNOWN_SIGN_RATE, rel=0.15)


def test_centroid(orbit, reference):
    # Two chaotic records of 5000 tau differ by several percent in these figures
    assert figures(*orbit)[0] == pytest.approx(reference[0], rel=0.12)


def test_sign_change_rate(orbit, reference):
    assert figures(*orbit)[1] == pytest.approx(reference[1], rel=0.15)


def test_orbit_stays_bounded(orbit):
    _, x = orbit
    assert 1.5 < np.max(np.abs(x)) < 3.5


def test_sign_changes_count_both_ways():
    assert sign_changes([0.5, -0.2, 0.0, -0.1, 0.3, 0.0, 0.4, -1.0]) == 3
    assert sign_changes([-0.5, 0.2, 0.3]) == 1
    assert sign_changes([0.0, 0.0]) == 0


def test_step_count_is_bounded():
    with pytest.raises(MeasurementError, match="steps asked for"):
        integrate(1e6, step=0.01)
