"""Figures of the enable-toggle bench from its raw file."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from driftchaos import MeasurementError
from driftchaos import bits, crossings
from driftchaos.waveform import WaveformError, read_raw, bench_raw

VECTORS = ("x", "vm", "clk", "en", "bit_valid", "vdd")
CROSSINGS = 10


def arguments(argv):
    parser = argparse.ArgumentParser(description="Figures of the enable-toggle bench.")
    parser.add_argument("--raw", type=Path,
                        help="raw file (default enable_toggle.raw in $SIGNOFF_DIR)")
    parser.add_argument("--crossings", type=int, default=CROSSINGS,
                        help="crossings of vm each way that X must make before a valid bit")
    parser.add_argument("--hysteresis", type=float, default=crossings.HYSTERESIS,
                        help="crossing band either side of vm in V")
    parser.add_argument("--vdd-min", type=float, default=crossings.VDD_MIN)
    parser.add_argument("--read-delay", type=float, default=bits.READ_DELAY,
                        help="delay after the falling edge at which BIT_VALID is read, in s")
    return parser.parse_args(argv)


@dataclass
class Restart:
    en_rise: float
    upward: np.ndarray
    downward: np.ndarray
    strobes: np.ndarray
    needed: int

    @property
    def recovered(self):
        """Time of the later of the needed-th upward and downward crossing, or None."""
        if self.upward.size < self.needed or self.downward.size < self.needed:
            return None
        return max(self.upward[self.needed - 1], self.downward[self.needed - 1])

    @property
    def early_bits(self):
        recovered = self.recovered
        if recovered is None:
            return int(self.strobes.size)
        return int(np.count_nonzero(self.strobes < recovered))


def crossing_times(time, x, hysteresis):
    """Times of the upward and downward passes of x through the hysteresis band.

    A pass is dated at the first sample beyond the band on the new side, as
    count_crossings in driftchaos.crossings counts them.
    """
    outside = np.flatnonzero(np.abs(x) > hysteresis)
    sides = x[outside] > 0
    changes = np.flatnonzero(sides[1:] != sides[:-1]) + 1
    at = np.asarray(time)[outside[changes]]
    return at[sides[changes]], at[~sides[changes]]


def enable_rise(time, en, vdd, vdd_min):
    """Rise of EN after its one fall with VDD up, checking that VDD stays up from the fall on."""
    supply_up = crossings.supply_up_time(time, vdd, vdd_min - 1e-3)
    threshold = 0.5 * float(vdd[-1])
    falls = bits.falling_edges(time, en, threshold)
    falls = falls[falls > supply_up]
    if falls.size != 1:
        raise MeasurementError(f"EN falls {falls.size} times after VDD is up, expected once")
    rises = bits.rising_edges(time, en, threshold)
    rises = rises[rises > falls[0]]
    if rises.size != 1:
        raise MeasurementError(f"EN rises {rises.size} times after it falls at "
                               f"{falls[0]:.6g}, expected once")

    after = time >= falls[0]
    low = float(np.min(vdd[after]))
    if low < vdd_min - 1e-3:
        raise MeasurementError(f"VDD falls to {low:.6g} V after EN falls, so it is not up")
    return float(rises[0])


def restart(time, vector, options):
    time = np.asarray(time, dtype=float)
    en_rise = enable_rise(time, vector["en"], vector["vdd"], options.vdd_min)

    after = time >= en_rise
    x = (vector["x"] - vector["vm"])[after]
    upward, downward = crossing_times(time[after], x, options.hysteresis)

    # BIT_VALID changes on the falling edge, so it is read just after it and
    # the bit counts from the edge that strobes it
    threshold = 0.5 * float(vector["vdd"][-1])
    edges = bits.falling_edges(time, vector["clk"], threshold)
    edges = edges[(edges > en_rise) & (edges + options.read_delay <= time[-1])]
    if not edges.size:
        raise MeasurementError(f"no falling clock edge after EN rises at {en_rise:.6g}")
    valid = np.interp(edges + options.read_delay, time, vector["bit_valid"]) > threshold
    strobes = edges[valid]
    if not strobes.size:
        raise MeasurementError(f"no valid bit among the {edges.size} falling clock edges after "
                               f"EN rises at {en_rise:.6g}, so the logic did not run")
    return Restart(en_rise, upward, downward, strobes, options.crossings)


def figures(result):
    found = {"early_bits": result.early_bits}
    needed = result.needed
    if result.upward.size >= needed:
        found["recovery_up_ns"] = 1e9 * (result.upward[needed - 1] - result.en_rise)
    if result.downward.size >= needed:
        found["recovery_down_ns"] = 1e9 * (result.downward[needed - 1] - result.en_rise)
    found["first_valid_ns"] = 1e9 * (result.strobes[0] - result.en_rise)
    found["valid_bits"] = int(result.strobes.size)
    return found


def main(argv=None):
    options = arguments(argv)
    try:
        wave = read_raw(bench_raw(options.raw, "enable_toggle.raw"))
        vector = {name: wave.vector(name) for name in VECTORS}
        result = restart(wave.time, vector, options)
    except (WaveformError, MeasurementError, OSError) as error:
        print(f"enable_toggle_post: error: {error}", file=sys.stderr)
        return 1

    if result.recovered is None:
        print(f"X made {result.upward.size} upward and {result.downward.size} downward "
              f"crossings after EN rose, short of {result.needed} each way, "
              f"so every valid bit after EN rose counts")
    for name, value in figures(result).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
