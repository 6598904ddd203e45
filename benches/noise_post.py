"""Noise figures of chaos_core at its two equilibria from the spectra of benches/noise.sp."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

SIDES = ("plus", "minus")
STATES = ("z", "y", "x")
# Growth rate of the linearised jerk equation at X = +-1 with a = 0.8, per tau
NOMINAL_RATE = 0.0497
SCALARS = ("vu_mv", "gm_z_us", "gm_y_us", "gm_x_us", "a_z", "a_y", "a_x")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class NoiseError(Exception):
    pass


def read_columns(path):
    """Numeric columns of a wrdata file with its header line."""
    if not path.is_file():
        raise NoiseError(f"{path.name} is missing")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path.name} has an unreadable row: {line.strip()}")
    if len(rows) < 2:
        raise NoiseError(f"{path.name} holds fewer than two rows")
    return np.array(rows)


def read_scalars(log):
    """The deck's printed scalars of each side, by name."""
    values = {}
    for name, value in re.findall(rf"^(\w+)\s*=\s*({NUMBER})\s*$", log, re.M):
        values[name] = float(value)
    scalars = {}
    for side in SIDES:
        for name in SCALARS:
            key = f"{name}_{side}"
            if key not in values:
                raise NoiseError(f"run.log lacks {key}")
            scalars[key] = values[key]
    return scalars


def growth_rate(a):
    """Largest real part of the roots of s^3 + a s^2 + a s + a, per tau."""
    return max(np.roots([1.0, a, a, a]).real)


def integrate(frequency, density):
    return float(np.trapezoid(density, frequency)) if hasattr(np, "trapezoid") else \
        float(np.trapz(density, frequency))


def side_figures(folder, side, scalars):
    vu = 1e-3 * scalars[f"vu_mv_{side}"]
    vs = read_columns(folder / f"noise_vs_{side}")
    figures = {"vs_noise_uv": 1e6 * math.sqrt(integrate(vs[:, 0], vs[:, 1] ** 2))}

    # The sense resistors are 1 ohm, so each spectrum in V is the current in A
    for state in STATES:
        current = read_columns(folder / f"noise_{state}_{side}")
        node = read_columns(folder / f"admittance_{state}{side}")
        frequency, density = current[:, 0], current[:, 1]
        if node[0, 0] > frequency[0] * 1.001 or node[-1, 0] < frequency[-1] * 0.999:
            raise NoiseError(f"the admittance of {state} does not span the noise sweep")

        # The ac and noise sweeps place their points a little apart
        admittance = np.interp(np.log(frequency), np.log(node[:, 0]), node[:, 1])
        capacitance = np.interp(np.log(frequency), np.log(node[:, 0]), node[:, 2])
        if np.any(admittance <= 0) or np.any(capacitance <= 0):
            raise NoiseError(f"the admittance of {state} is not positive")

        # The open node's noise: its own unit's current on its admittance, others held
        rms = math.sqrt(integrate(frequency, (density / admittance) ** 2))
        figures[f"{state}_noise_uv"] = 1e6 * rms

        # Per state equation in Vu and tau: the white density i/(gm Vu) over root tau
        gm = 1e-6 * scalars[f"gm_{state}_us_{side}"]
        tau = float(np.median(capacitance)) / gm
        power = integrate(frequency, density ** 2) / (frequency[-1] - frequency[0])
        figures[f"{state}_seed"] = math.sqrt(power / tau) / (gm * vu)
        figures[f"{state}_tau_ns"] = 1e9 * tau

    x_units = 1e-6 * figures["x_noise_uv"] / vu
    a_fit = np.mean([scalars[f"a_{state}_{side}"] for state in STATES])
    rate = growth_rate(a_fit)
    figures["x_noise_vu"] = x_units
    figures["growth_tau"] = math.log(1 / x_units) / NOMINAL_RATE
    figures["a_fit"] = a_fit
    figures["rate_fit"] = rate
    figures["growth_tau_fit"] = math.log(1 / x_units) / rate
    return figures


def arguments(argv):
    parser = argparse.ArgumentParser(description="Noise figures of chaos_core.")
    parser.add_argument("--folder", type=Path,
                        help="folder of the run (default $SIGNOFF_DIR)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
        scalars = read_scalars(log)
        results = {side: side_figures(folder, side, scalars) for side in SIDES}
    except (OSError, NoiseError) as error:
        print(f"error: {error}")
        return 1

    for side in SIDES:
        for name, value in results[side].items():
            print(f"{name}_{side} = {value:.5g}")

    # The side that is noisier and grows sooner stands for the core
    for name in ("vs_noise_uv", "z_noise_uv", "y_noise_uv", "x_noise_uv",
                 "z_seed", "y_seed", "x_seed"):
        print(f"{name} = {max(results[side][name] for side in SIDES):.5g}")
    for name in ("growth_tau", "growth_tau_fit"):
        print(f"{name} = {min(results[side][name] for side in SIDES):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
