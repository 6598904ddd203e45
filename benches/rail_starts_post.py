"""Figures of the rail-start bench from its raw file."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from driftchaos import MeasurementError
from driftchaos import spectrum
from driftchaos.waveform import WaveformError, read_raw, bench_raw

STARTS = 8
START = 1e-6
STOP = 4e-6
LINE_LIMIT = 10.0
EXCURSION_LIMIT = 0.6


def arguments(argv):
    parser = argparse.ArgumentParser(description="Figures of the rail-start bench.")
    parser.add_argument("--raw", type=Path,
                        help="raw file (default rail_starts.raw in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=START,
                        help="start of the window in s")
    parser.add_argument("--stop", type=float, default=STOP,
                        help="end of the spectrum window in s")
    parser.add_argument("--step", type=float, default=1e-10,
                        help="resampling step of the spectrum in s")
    parser.add_argument("--line-limit", type=float, default=LINE_LIMIT,
                        help="line share in percent above which a start is stuck")
    parser.add_argument("--excursion-limit", type=float, default=EXCURSION_LIMIT,
                        help="excursion of X from vm in V above which a start is stuck")
    return parser.parse_args(argv)


def label(index):
    """Rail combination of start index (0 to 7), z the most significant bit."""
    return " ".join(f"{state} {'high' if index >> shift & 1 else 'low'}"
                    for state, shift in (("z", 2), ("y", 1), ("x", 0)))


def excursion(time, x, start):
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"no data after {start:.6g} s")
    return float(np.max(np.abs(x[after])))


def start_figures(time, x, options):
    return (spectrum.line_pct(time, x, options.start, options.stop, options.step),
            excursion(time, x, options.start))


def summarise(results, line_limit, excursion_limit):
    """Worst line share, worst excursion and stuck count over (line_pct, excursion_v) pairs."""
    if len(results) != STARTS:
        raise MeasurementError(f"{len(results)} starts measured, expected {STARTS}")
    lines = [line for line, _ in results]
    excursions = [swing for _, swing in results]
    stuck = sum(1 for line, swing in results if line > line_limit or swing > excursion_limit)
    return {
        "worst_line_pct": max(lines),
        "worst_excursion_mv": 1e3 * max(excursions),
        "stuck_starts": stuck,
    }


def measure(wave, options):
    results = []
    for index in range(STARTS):
        copy = index + 1
        x = wave.vector(f"x{copy}") - wave.vector(f"vm{copy}")
        results.append(start_figures(wave.time, x, options))
    return results


def main(argv=None):
    options = arguments(argv)
    try:
        wave = read_raw(bench_raw(options.raw, "rail_starts.raw"))
        results = measure(wave, options)
        figures = summarise(results, options.line_limit, options.excursion_limit)
    except (WaveformError, MeasurementError, OSError) as error:
        print(f"rail_starts_post: error: {error}", file=sys.stderr)
        return 1

    for index, (line, swing) in enumerate(results):
        print(f"start {index + 1} ({label(index)}): line {line:.3g} %, excursion {1e3 * swing:.4g} mV")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
