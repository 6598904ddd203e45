"""Figures of the vm start-up bench from its raw file."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from driftchaos import MeasurementError
from driftchaos import settling
from driftchaos.waveform import WaveformError, read_raw, bench_raw

# Cases of benches/vm_start.sp: the supply ramp ends at 1 us, EN falls at 5 us and rises at 6 us
CASES = (("ramp", 1e-6, 4.9e-6), ("en", 6e-6, 8.9e-6))


def arguments(argv):
    parser = argparse.ArgumentParser(description="Figures of the vm start-up bench.")
    parser.add_argument("--raw", type=Path,
                        help="raw file (default vm_start.raw in $SIGNOFF_DIR)")
    parser.add_argument("--width", type=float, default=settling.MEAN_WIDTH,
                        help="width of the running mean in s")
    parser.add_argument("--band", type=float, default=settling.BAND,
                        help="settling band either side of the final value in V")
    parser.add_argument("--final-span", type=float, default=settling.FINAL_SPAN,
                        help="last part of each case that gives the final value and the ripple, in s")
    return parser.parse_args(argv)


def measure(wave, options):
    """Settling and ripple of each case, by case name."""
    results = {}
    for name, start, stop in CASES:
        result = settling.settling(wave.time, wave.vector("vm"), start, stop, options.width,
                                   options.band, options.final_span)
        ripple = settling.peak_to_peak(wave.time, wave.vector("vm"), stop - options.final_span,
                                       stop)
        results[name] = result, ripple
    return results


def summarise(results):
    settles = {name: 1e9 * result.settle for name, (result, _) in results.items()}
    ripples = {name: 1e3 * ripple for name, (_, ripple) in results.items()}
    return {
        "settle_ramp_ns": settles["ramp"],
        "settle_en_ns": settles["en"],
        "settle_ns": max(settles.values()),
        "vm_v": results["en"][0].final,
        "ripple_ramp_mv": ripples["ramp"],
        "ripple_en_mv": ripples["en"],
        "vm_ripple_mv": max(ripples.values()),
    }


def main(argv=None):
    options = arguments(argv)
    try:
        wave = read_raw(bench_raw(options.raw, "vm_start.raw"))
        results = measure(wave, options)
        figures = summarise(results)
    except (WaveformError, MeasurementError, OSError) as error:
        print(f"vm_start_post: error: {error}", file=sys.stderr)
        return 1

    for (name, start, stop), (result, ripple) in zip(CASES, results.values()):
        state = "settled" if result.settled else "never settled"
        print(f"{name} case, {1e6 * start:g} to {1e6 * stop:g} us: final {1e3 * result.final:.4g} mV, "
              f"{state}, ripple {1e3 * ripple:.3g} mV peak to peak over the last "
              f"{1e9 * options.final_span:g} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
