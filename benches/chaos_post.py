"""Figures of the chaos bench from its raw file."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from driftchaos import MeasurementError
from driftchaos import bits, crossings, power, spectrum
from driftchaos.waveform import WaveformError, read_raw, bench_raw

VECTORS = ("x", "vm", "clk", "bit", "bit_valid", "vdd", "idd")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Figures of the chaos bench.")
    parser.add_argument("--raw", type=Path,
                        help="raw file (default chaos.raw in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=bits.WINDOW_START)
    parser.add_argument("--stop", type=float, default=bits.WINDOW_STOP)
    parser.add_argument("--step", type=float, default=1e-10,
                        help="resampling step of the spectrum in s")
    parser.add_argument("--edges", type=int, default=bits.EXPECTED_EDGES,
                        help="rising clock edges expected in the window")
    parser.add_argument("--read-delay", type=float, default=bits.READ_DELAY,
                        help="delay after the falling edge at which BIT is read, in s")
    parser.add_argument("--vdd-min", type=float, default=crossings.VDD_MIN)
    parser.add_argument("--hysteresis", type=float, default=crossings.HYSTERESIS,
                        help="crossing band either side of vm in V")
    parser.add_argument("--span", type=float, default=crossings.SPAN,
                        help="crossing window after vdd comes up, in s")
    parser.add_argument("--min-crossings", type=int, default=bits.MIN_CROSSINGS,
                        help="crossings each way in the window below which no bit counts")
    parser.add_argument("--logic-current", type=float, default=power.LOGIC_CURRENT,
                        help="logic current budget in A")
    parser.add_argument("--plot", type=Path, help="folder for the attractor and spectrum plots")
    return parser.parse_args(argv)


def measure(wave, options):
    time = wave.time
    vector = {name: wave.vector(name) for name in VECTORS}
    x = vector["x"] - vector["vm"]

    pairing = bits.pair_bits(time, x, vector["clk"], vector["bit"], vector["bit_valid"],
                             vector["vdd"], options.start, options.stop, options.read_delay,
                             options.edges)
    running = crossings.crossing_counts(time, x, options.start, options.stop, options.hysteresis)
    supply = power.power_mw(time, vector["vdd"], vector["idd"], options.start, options.stop)
    logic = power.logic_estimate_mw(bits.mean_over(time, vector["vdd"], options.start, options.stop),
                                    options.logic_current)
    return x, {
        "line_pct": spectrum.line_pct(time, x, options.start, options.stop, options.step),
        "centroid_mhz": spectrum.centroid_mhz(time, x, options.start, options.stop, options.step),
        "ones_fraction": pairing.ones_fraction,
        "startup_crossings": crossings.startup_crossings(time, x, vector["vdd"], options.vdd_min,
                                                         options.hysteresis, options.span),
        "power_mw": supply + logic,
        "power_supply_mw": supply,
        "power_logic_estimate_mw": logic,
        "bits_ok": bits.working_bits(pairing, running, options.min_crossings),
        "valid_bits": pairing.valid_bits,
        "window_crossings": running.fewer,
    }


def plot(folder, time, x, options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    grid, samples = spectrum.uniform(time, x, options.start, options.stop, options.step)

    figure, axes = plt.subplots(figsize=(4, 4))
    axes.plot(samples * 1e3, np.gradient(samples, grid) * 1e-6, linewidth=0.3)
    axes.set_xlabel("X - vm (mV)")
    axes.set_ylabel("dX/dt (V/us)")
    figure.tight_layout()
    figure.savefig(folder / "chaos_attractor.png", dpi=100)
    plt.close(figure)

    frequency, density = spectrum.power_spectrum(time, x, options.start, options.stop, options.step)
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.semilogy(frequency / 1e6, density / density.max(), linewidth=0.5)
    axes.set_xlim(0, 200)
    axes.set_ylim(1e-8, 2)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("relative power")
    figure.tight_layout()
    figure.savefig(folder / "chaos_spectrum.png", dpi=100)
    plt.close(figure)


def main(argv=None):
    options = arguments(argv)
    try:
        wave = read_raw(bench_raw(options.raw, "chaos.raw"))
        x, figures = measure(wave, options)
        if options.plot is not None:
            plot(options.plot, wave.time, x, options)
    except (WaveformError, MeasurementError, OSError) as error:
        print(f"chaos_post: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
