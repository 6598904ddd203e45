"""Figures of the rail-start bench from its raw file."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from driftchaos import MeasurementError
from driftchaos import crossings
from driftchaos.waveform import WaveformError, read_raw, bench_raw

STARTS = 8
START = 0.0
SPAN = 2e-6
TAIL = 1e-6
MIN_CROSSINGS = 10

# The running orbit peaks near 2.3 Vu (230 mV) from vm, so 0.5 V is far out
EXCURSION_LIMIT = 0.5


@dataclass
class StartResult:
    upward: int
    downward: int
    excursion: float

    @property
    def fewer(self):
        return min(self.upward, self.downward)

    def stuck(self, min_crossings=MIN_CROSSINGS, excursion_limit=EXCURSION_LIMIT):
        return self.fewer < min_crossings or self.excursion > excursion_limit


def arguments(argv):
    parser = argparse.ArgumentParser(description="Figures of the rail-start bench.")
    parser.add_argument("--raw", type=Path,
                        help="raw file (default rail_starts.raw in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=START,
                        help="time at which the states are released, in s")
    parser.add_argument("--span", type=float, default=SPAN,
                        help="time after the start in which a start is judged, in s")
    parser.add_argument("--tail", type=float, default=TAIL,
                        help="last part of the span in which the excursion is judged, in s")
    parser.add_argument("--hysteresis", type=float, default=crossings.HYSTERESIS,
                        help="crossing band either side of vm in V")
    parser.add_argument("--min-crossings", type=int, default=MIN_CROSSINGS,
                        help="crossings each way below which a start is stuck")
    parser.add_argument("--excursion-limit", type=float, default=EXCURSION_LIMIT,
                        help="largest |X - vm| in the tail above which a start is stuck, in V")
    return parser.parse_args(argv)


def label(index):
    """Rail combination of start index (0 to 7), z the most significant bit."""
    return " ".join(f"{state} {'high' if index >> shift & 1 else 'low'}"
                    for state, shift in (("z", 2), ("y", 1), ("x", 0)))


def judge_start(time, x, start=START, span=SPAN, tail=TAIL, hysteresis=crossings.HYSTERESIS):
    """Crossings of X minus vm each way in [start, start + span], and its largest magnitude
    in the last tail of that span."""
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    stop = start + span
    if not 0 < tail <= span:
        raise MeasurementError(f"tail {tail:.6g} s is not within the span {span:.6g} s")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window [{start:.6g}, {stop:.6g}] is not covered by the data "
                               f"[{time[0]:.6g}, {time[-1]:.6g}]")

    inside = (time >= start) & (time <= stop)
    upward, downward = crossings.count_crossings(x[inside], hysteresis)
    late = (time >= stop - tail) & (time <= stop)
    if np.count_nonzero(late) < 2:
        raise MeasurementError(f"fewer than 2 points in [{stop - tail:.6g}, {stop:.6g}]")
    return StartResult(upward, downward, float(np.max(np.abs(x[late]))))


def summarise(results, min_crossings=MIN_CROSSINGS, excursion_limit=EXCURSION_LIMIT):
    if len(results) != STARTS:
        raise MeasurementError(f"{len(results)} starts measured, expected {STARTS}")
    return {
        "fewest_crossings": min(result.fewer for result in results),
        "worst_excursion_mv": 1e3 * max(result.excursion for result in results),
        "stuck_starts": sum(1 for result in results if result.stuck(min_crossings, excursion_limit)),
    }


def measure(wave, options):
    results = []
    for index in range(STARTS):
        copy = index + 1
        x = wave.vector(f"x{copy}") - wave.vector(f"vm{copy}")
        results.append(judge_start(wave.time, x, options.start, options.span, options.tail,
                                   options.hysteresis))
    return results


def main(argv=None):
    options = arguments(argv)
    try:
        wave = read_raw(bench_raw(options.raw, "rail_starts.raw"))
        results = measure(wave, options)
        figures = summarise(results, options.min_crossings, options.excursion_limit)
    except (WaveformError, MeasurementError, OSError) as error:
        print(f"rail_starts_post: error: {error}", file=sys.stderr)
        return 1

    for index, result in enumerate(results):
        verdict = "stuck" if result.stuck(options.min_crossings, options.excursion_limit) else "runs"
        print(f"start {index + 1} ({label(index)}): {result.upward} up, {result.downward} down, "
              f"late excursion {1e3 * result.excursion:.4g} mV, {verdict}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
