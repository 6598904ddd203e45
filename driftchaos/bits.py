"""Clock edges and the pairing of BIT with the sign of X minus vm."""

from dataclasses import dataclass

import numpy as np

from driftchaos import MeasurementError

WINDOW_START = 3.0e-6
WINDOW_STOP = 23.0e-6
EXPECTED_EDGES = 200
READ_DELAY = 25e-9
MIN_CROSSINGS = 10


def crossings(time, v, threshold, rising=True):
    """Times where v crosses threshold in one direction, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if rising:
        index = np.flatnonzero((v[:-1] < threshold) & (v[1:] >= threshold))
    else:
        index = np.flatnonzero((v[:-1] > threshold) & (v[1:] <= threshold))
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, v, threshold):
    return crossings(time, v, threshold, rising=True)


def falling_edges(time, v, threshold):
    return crossings(time, v, threshold, rising=False)


def mean_over(time, v, start, stop):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}] is not covered by the data "
                               f"[{time[0]:.6g}, {time[-1]:.6g}]")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, v)], v[inside], [np.interp(stop, time, v)]))
    return float(np.trapezoid(y, t) / (stop - start))


@dataclass
class BitPairing:
    edges: np.ndarray
    reads: np.ndarray
    bit: np.ndarray
    valid: np.ndarray
    sign: np.ndarray

    @property
    def bits_ok(self):
        return int(np.count_nonzero(self.valid & (self.bit == self.sign)))

    @property
    def valid_bits(self):
        return int(np.count_nonzero(self.valid))

    @property
    def ones_fraction(self):
        if not self.valid.any():
            raise MeasurementError(f"no BIT_VALID among the {self.edges.size} edges of the window")
        return float(np.count_nonzero(self.bit & self.valid) / self.valid_bits)


def pair_bits(time, x, clk, bit, bit_valid, vdd, start=WINDOW_START, stop=WINDOW_STOP,
              read_delay=READ_DELAY, expected_edges=EXPECTED_EDGES):
    """Pair each rising clk edge in [start, stop) with BIT read after the next falling edge.

    x is X minus vm. BIT and BIT_VALID are read at the falling edge plus read_delay, which is
    fixed so that a pairing off by a half or whole cycle shows up as a low bits_ok.
    """
    time = np.asarray(time, dtype=float)
    threshold = 0.5 * mean_over(time, vdd, start, stop)

    rising = rising_edges(time, clk, threshold)
    falling = falling_edges(time, clk, threshold)
    edges = rising[(rising >= start) & (rising < stop)]
    if edges.size != expected_edges:
        raise MeasurementError(f"{edges.size} rising clock edges in [{start:.6g}, {stop:.6g}), "
                               f"expected {expected_edges}")

    following = np.searchsorted(falling, edges, side="right")
    if following[-1] >= falling.size:
        raise MeasurementError(f"no falling clock edge after the rising edge at {edges[-1]:.6g}")
    late = np.flatnonzero(falling[following[:-1]] > edges[1:])
    if late.size:
        raise MeasurementError(f"no falling clock edge between the rising edges at "
                               f"{edges[late[0]]:.6g} and {edges[late[0] + 1]:.6g}")
    reads = falling[following] + read_delay
    if reads[-1] > time[-1]:
        raise MeasurementError(f"data end at {time[-1]:.6g}, before the last read at {reads[-1]:.6g}")

    return BitPairing(
        edges=edges,
        reads=reads,
        bit=np.interp(reads, time, bit) > threshold,
        valid=np.interp(reads, time, bit_valid) > threshold,
        sign=np.interp(edges, time, x) > 0,
    )


def working_bits(pairing, counts, min_crossings=MIN_CROSSINGS):
    """bits_ok of a core that keeps crossing vm in the window, and 0 for one that does not.

    A core parked on one side of vm, or stopped, gives BIT equal to the sign of X at every
    edge and carries no entropy, so its bits do not count.
    """
    return pairing.bits_ok if counts.fewer >= min_crossings else 0


def bits_ok(time, x, clk, bit, bit_valid, vdd, **window):
    return pair_bits(time, x, clk, bit, bit_valid, vdd, **window).bits_ok


def ones_fraction(time, x, clk, bit, bit_valid, vdd, **window):
    return pair_bits(time, x, clk, bit, bit_valid, vdd, **window).ones_fraction
