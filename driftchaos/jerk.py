"""The normalised jerk equation -X''' = a (X'' + X' + X - sgn X), time in units of tau."""

import numpy as np

from driftchaos import MeasurementError

GAIN = 0.8
STEP = 0.02
INITIAL = (0.1, 0.0, 0.0)
MAX_STEPS = 5_000_000


def eigenvalues(a=GAIN):
    """Eigenvalues of the linear part about X = +1 or -1, real root first."""
    roots = np.roots([1.0, a, a, a])
    return roots[np.argsort(roots.imag)][[1, 2, 0]]


def integrate(duration, a=GAIN, step=STEP, initial=INITIAL):
    """Fixed-step RK4 from a fixed state, returning time and the states X, Y = X', Z = X''."""
    steps = int(round(duration / step))
    if not 0 < steps <= MAX_STEPS:
        raise MeasurementError(f"{steps} steps asked for, at most {MAX_STEPS}")

    def slope(x, y, z):
        sign = 1.0 if x > 0 else (-1.0 if x < 0 else 0.0)
        return y, z, -a * (z + y + x - sign)

    states = np.empty((steps + 1, 3))
    x, y, z = initial
    states[0] = x, y, z
    half = 0.5 * step
    for i in range(1, steps + 1):
        k1 = slope(x, y, z)
        k2 = slope(x + half * k1[0], y + half * k1[1], z + half * k1[2])
        k3 = slope(x + half * k2[0], y + half * k2[1], z + half * k2[2])
        k4 = slope(x + step * k3[0], y + step * k3[1], z + step * k3[2])
        x += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        y += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        z += step / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])
        states[i] = x, y, z

    time = step * np.arange(steps + 1)
    return time, states[:, 0], states[:, 1], states[:, 2]


def sign_changes(x):
    sides = np.asarray(x)[np.asarray(x) != 0] > 0
    return int(np.count_nonzero(sides[1:] != sides[:-1]))
