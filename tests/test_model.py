import shutil

import numpy as np
import pytest

from driftchaos import jerk, model

LINEAR = {"a": 0.8, "tau_ns": 1.0, "k_y": 1.0, "k_x": 1.0, "sat_y": 1.0e3, "sat_x": 1.0e3,
          "delta": 1.0, "width": 0.001, "lag": 0.0, "sign_lag": 0.0, "leak": 0.0,
          "trip": 0.0, "offset": 0.0, "noise": 0.0, "step_tau": 0.01}

needs_verilator = pytest.mark.skipif(shutil.which("verilator") is None,
                                     reason="verilator is not installed")


def linear_solution(a, start, times):
    """Deviation from X = 1 of the linear equation e''' = -a (e'' + e' + e)."""
    matrix = np.array([[0.0, 1.0, 0.0], [0.0, 0.0, 1.0], [-a, -a, -a]])
    values, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([start, 0.0, 0.0], dtype=complex))
    return np.real((vectors[0] * weights) @ np.exp(np.outer(values, times)))


def test_linear_part_eigenvalues():
    matrix = np.array([[0.0, 1.0, 0.0], [0.0, 0.0, 1.0], [-0.8, -0.8, -0.8]])
    roots = np.sort_complex(np.linalg.eigvals(matrix))
    assert roots[0] == pytest.approx(-0.899, abs=1e-3)
    assert roots[1] == pytest.approx(0.0497 - 0.942j, abs=1e-3)
    assert roots[2] == pytest.approx(0.0497 + 0.942j, abs=1e-3)
    assert np.allclose(np.sort_complex(jerk.eigenvalues(0.8)), roots)


@needs_verilator
def test_model_follows_the_linear_equation_near_one_scroll(tmp_path):
    start = 0.05
    parameters = dict(LINEAR, x_start=1.0 + start)
    x = model.run(parameters, 300, 0.1, tmp_path, record="x")
    times = 0.1 * np.arange(1, 301)
    expected = linear_solution(0.8, start, times)
    assert np.max(np.abs((x - 1.0) - expected)) < 1e-4


@needs_verilator
def test_model_bits_are_reproducible(tmp_path):
    parameters = dict(LINEAR, a=0.78, tau_ns=3.0, width=0.02, noise=0.01, seed=3)
    first = model.run(parameters, 500, 100.0, tmp_path)
    second = model.run(parameters, 500, 100.0, tmp_path)
    assert np.array_equal(first, second)
    assert 0.2 < first.mean() < 0.8


def test_min_entropy_of_balanced_bits():
    bits = np.tile([0, 1], 50_000)
    assert model.min_entropy(bits) == pytest.approx(-np.log2(0.5 + 2.576 * 0.5 / np.sqrt(99_999)))
    assert model.lag1_abs(bits) == pytest.approx(1.0)


@needs_verilator
def test_copy_profile_with_unit_weights_matches_the_linear_copies(tmp_path):
    parameters = dict(LINEAR, a=0.78, width=0.02, x_start=0.3)
    plain = model.run(parameters, 300, 0.1, tmp_path, record="x")
    profiled = model.run(dict(parameters, profile=1), 300, 0.1, tmp_path, record="x")
    assert np.max(np.abs(plain - profiled)) < 1e-4


@needs_verilator
def test_copy_profile_reads_each_side(tmp_path):
    start = 0.05
    parameters = dict(LINEAR, x_start=-1.0 - start, profile=1, k_x_plus=0.5, sat_x_plus=2.0)
    x = model.run(parameters, 300, 0.1, tmp_path, record="x")
    expected = linear_solution(0.8, -start, 0.1 * np.arange(1, 301))
    assert np.max(np.abs((x + 1.0) - expected)) < 1e-4
    weak = model.run(dict(parameters, k_x_minus=0.5), 300, 0.1, tmp_path, record="x")
    assert np.max(np.abs(weak - x)) > 1e-3


@needs_verilator
def test_state_noise_is_off_unless_set(tmp_path):
    parameters = dict(LINEAR, a=0.78, tau_ns=3.0, width=0.02, noise=0.01, seed=3)
    first = model.run(parameters, 500, 100.0, tmp_path)
    second = model.run(dict(parameters, noise_y=0.0, noise_z=0.0), 500, 100.0, tmp_path)
    noisy = model.run(dict(parameters, noise_y=0.01, noise_z=0.01), 500, 100.0, tmp_path, record="x")
    quiet = model.run(parameters, 500, 100.0, tmp_path, record="x")
    assert np.array_equal(first, second)
    assert not np.array_equal(noisy, quiet)
