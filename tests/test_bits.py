import numpy as np
import pytest

from conftest import clock
from driftchaos import MeasurementError
from driftchaos.bits import bits_ok, falling_edges, ones_fraction, pair_bits, rising_edges

PERIOD = 1e-7
STEP = 1e-10
TIME = STEP * np.arange(233001)
VDD = np.full_like(TIME, 1.8)
CLK = clock(TIME, VDD)
EDGES = PERIOD * np.arange(233) + 0.25e-9
WINDOW = (EDGES >= 3e-6) & (EDGES < 23e-6)


def logic_wave(values, latency=0):
    """BIT as the logic drives it, the value of rising edge k after falling edge k + latency."""
    changes = EDGES + PERIOD / 2 + 2e-9 + latency * PERIOD
    latest = np.searchsorted(changes, TIME, side="right") - 1
    return np.where(latest >= 0, values[np.maximum(latest, 0)], False) * 1.8


def x_for(decisions):
    """X minus vm with the given sign at each rising edge and the opposite sign at falling edges.

    Each decision holds from a quarter period before its edge to three quarters after, where
    the cosine passes through zero, so X stays continuous.
    """
    level = np.where(decisions, 0.05, -0.05)
    index = np.clip(np.searchsorted(EDGES - PERIOD / 4, TIME, side="right") - 1, 0, EDGES.size - 1)
    return level[index] * np.cos(2 * np.pi * (TIME - EDGES[index]) / PERIOD)


def random_decisions(seed, ones=0.5):
    return np.random.default_rng(seed).random(EDGES.size) < ones


# Edges

def test_edge_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 2.0])
    assert np.allclose(rising_edges(time, v, 0.75), [0.75, 3.1666666666666665])
    assert np.allclose(falling_edges(time, v, 0.75), [1.25])


def test_clock_edges():
    rising = rising_edges(TIME, CLK, 0.9)
    falling = falling_edges(TIME, CLK, 0.9)
    assert np.allclose(rising, EDGES[:rising.size], rtol=0, atol=1e-15)
    assert np.allclose(falling, EDGES[:falling.size] + PERIOD / 2, rtol=0, atol=1e-15)


# Pairing

def test_all_bits_paired():
    decisions = random_decisions(3)
    x = x_for(decisions)
    valid = logic_wave(np.ones(EDGES.size, bool))
    pairing = pair_bits(TIME, x, CLK, logic_wave(decisions), valid, VDD)
    assert pairing.edges.size == 200
    assert pairing.bits_ok == 200
    assert pairing.valid_bits == 200
    assert pairing.ones_fraction == pytest.approx(decisions[WINDOW].mean(), abs=1e-12)


def test_sign_at_falling_edge_is_caught():
    decisions = random_decisions(4)
    valid = logic_wave(np.ones(EDGES.size, bool))
    # X has the other sign half a cycle later, so pairing with the falling edge reads 0
    assert bits_ok(TIME, x_for(decisions), CLK, logic_wave(~decisions), valid, VDD) == 0


def test_swapped_sign_is_caught():
    decisions = random_decisions(5)
    valid = logic_wave(np.ones(EDGES.size, bool))
    assert bits_ok(TIME, -x_for(decisions), CLK, logic_wave(decisions), valid, VDD) == 0


@pytest.mark.parametrize("latency", [-1, 1])
def test_pairing_a_cycle_off_is_caught(latency):
    decisions = random_decisions(6)
    valid = logic_wave(np.ones(EDGES.size, bool))
    found = bits_ok(TIME, x_for(decisions), CLK, logic_wave(decisions, latency), valid, VDD)
    assert 60 < found < 140


def test_invalid_bits_are_not_counted():
    decisions = random_decisions(7)
    valid = np.ones(EDGES.size, bool)
    valid[np.flatnonzero(WINDOW)[:25]] = False
    pairing = pair_bits(TIME, x_for(decisions), CLK, logic_wave(decisions), logic_wave(valid), VDD)
    assert pairing.bits_ok == 175
    assert pairing.valid_bits == 175


# Ones fraction

def test_biased_stream():
    decisions = np.zeros(EDGES.size, bool)
    window = np.flatnonzero(WINDOW)
    decisions[window[np.random.default_rng(8).permutation(200)[:140]]] = True
    valid = np.ones(EDGES.size, bool)
    valid[window[:20]] = False
    expected = np.count_nonzero(decisions[window[20:]]) / 180

    found = ones_fraction(TIME, x_for(decisions), CLK, logic_wave(decisions), logic_wave(valid), VDD)
    assert found == pytest.approx(expected, abs=1e-12)
    assert 0.6 < found < 0.8


def test_threshold_follows_vdd():
    # At 0.8 V a threshold fixed at 0.9 V would see no clock edge and no high bit
    decisions = random_decisions(9, ones=0.3)
    vdd = np.full_like(TIME, 0.8)
    clk = clock(TIME, vdd)
    bit = logic_wave(decisions) / 1.8 * 0.8
    valid = logic_wave(np.ones(EDGES.size, bool)) / 1.8 * 0.8
    pairing = pair_bits(TIME, x_for(decisions), clk, bit, valid, vdd)
    assert pairing.bits_ok == 200
    assert pairing.ones_fraction == pytest.approx(decisions[WINDOW].mean(), abs=1e-12)


def test_no_valid_bit():
    decisions = random_decisions(10)
    low = np.zeros_like(TIME)
    with pytest.raises(MeasurementError, match="no BIT_VALID"):
        ones_fraction(TIME, x_for(decisions), CLK, logic_wave(decisions), low, VDD)


# Refused clocks

def test_wrong_edge_count():
    slow = clock(TIME, VDD, period=1.01e-7)
    with pytest.raises(MeasurementError, match="198 rising clock edges"):
        bits_ok(TIME, x_for(random_decisions(11)), slow, CLK, CLK, VDD)


def test_edge_count_is_a_parameter():
    decisions = random_decisions(12)
    valid = logic_wave(np.ones(EDGES.size, bool))
    found = bits_ok(TIME, x_for(decisions), CLK, logic_wave(decisions), valid, VDD,
                    start=3e-6, stop=13e-6, expected_edges=100)
    assert found == 100
    with pytest.raises(MeasurementError, match="expected 200"):
        bits_ok(TIME, x_for(decisions), CLK, logic_wave(decisions), valid, VDD, stop=13e-6)


def test_data_end_before_last_read():
    decisions = random_decisions(13)
    keep = TIME <= 22.96e-6
    valid = logic_wave(np.ones(EDGES.size, bool))
    with pytest.raises(MeasurementError, match="not covered|before the last read"):
        bits_ok(TIME[keep], x_for(decisions)[keep], CLK[keep], logic_wave(decisions)[keep],
                valid[keep], VDD[keep], stop=22.95e-6, expected_edges=200)
