"""Fit the jerk model from fresh block simulations at one corner, then run it.

A command bench of signoff: every deck is written here, includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and runs in $SIGNOFF_DIR. Nothing is kept between runs.
"""

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from driftchaos import MeasurementError, model, spectrum
from driftchaos.waveform import WaveformError, read_raw

# library cells that the netlist of chaos_core leaves out, simulated as their schematics
SCHEMATICS = ("bias_cgm", "vu_ref", "vm_replica", "sa_comp")
BLOCKS = ("sign_vi", "integrator", "core_a", "loop_lag", "offsets", "noise")
STATES = ("z", "y", "x")
SIDES = ("plus", "minus")
# whole circuit for the agree bench: 3 us settling and a 10 us window
AGREE_START_NS = 3000.0
AGREE_WINDOW_NS = 10_000.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


# the noise bench's post step turns its spectra into seeds
_spec = importlib.util.spec_from_file_location("noise_post", ROOT / "benches" / "noise_post.py")
noise_post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(noise_post)


def write_deck(block, folder):
    lines = (ROOT / "benches" / f"{block}.sp").read_text().splitlines()
    body = [line.replace("../", f"{ROOT}/") if line.startswith(".include") else line
            for line in lines[1:]]
    body = [line.replace("$ROOT", str(ROOT)) for line in body]
    if block == "chaos":
        stop = (AGREE_START_NS + AGREE_WINDOW_NS + 300.0) / 1000.0
        body = [re.sub(r"^tran 0.1n \S+", f"tran 0.1n {stop:g}u", line) for line in body]
    deck = [f"{block} for the model fit at {os.environ.get('SIGNOFF_CORNER', 'tt')}",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck += [f".include {ROOT}/build/xschem/{cell}.spice" for cell in SCHEMATICS] + body
    path = folder / f"{block}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate(block, folder):
    deck = write_deck(block, folder)
    log = folder / f"{block}.log"
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"{block} failed (exit {code}), see {log}")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def circuit_centroid_mhz(folder):
    try:
        wave = read_raw(folder / "chaos.raw")
    except (WaveformError, OSError) as error:
        raise MeasurementError(f"chaos.raw: {error}")
    x = wave.vector("x") - wave.vector("vm")
    start = AGREE_START_NS * 1e-9
    return spectrum.centroid_mhz(wave.time, x, start, start + AGREE_WINDOW_NS * 1e-9, 1e-10)


def noise_seeds(folder):
    """Seed of each state equation from the .noise run, the worse equilibrium of the two."""
    log = (folder / "noise.log").read_text(errors="replace")
    try:
        scalars = noise_post.read_scalars(log)
        sides = {side: noise_post.side_figures(folder, side, scalars) for side in SIDES}
    except noise_post.NoiseError as error:
        raise MeasurementError(f"noise: {error}")
    return {state: max(sides[side][f"{state}_seed"] for side in SIDES) for state in STATES}


def saturation(weight_1, weight_2):
    """Level S of K S tanh(v/S) whose slope falls from weight_1 at 1 Vu to weight_2 at 2 Vu."""
    ratio = weight_2 / weight_1
    if ratio >= 0.999:
        return 1.0e3
    low, high = 0.3, 1.0e3
    for _ in range(80):
        middle = math.sqrt(low * high)
        slope = (math.cosh(1 / middle) / math.cosh(2 / middle)) ** 2
        low, high = (middle, high) if slope < ratio else (low, middle)
    return middle


def copy_fits(core):
    """Weight K and level S of K S tanh(v/S) for each copy and side, from core_a's 1 and 2 Vu.

    A copy whose slope rises from 1 to 2 Vu is taken as linear with its 1 Vu weight.
    """
    fits = {}
    for state in STATES:
        for side in SIDES:
            weight_1, weight_2 = core[f"a_{state}_{side}1"], core[f"a_{state}_{side}2"]
            level = saturation(weight_1, weight_2)
            fits[state, side] = (weight_1 * math.cosh(1 / level) ** 2, level)
    return fits


def fit(folder, whole_circuit=False):
    blocks = (("chaos",) if whole_circuit else ()) + BLOCKS
    # one ngspice at a time, so that corners can run side by side
    runs = {block: simulate(block, folder) for block in blocks}
    return parameters_from(runs, noise_seeds(folder))


def parameters_from(runs, seeds):
    sign, integ, core, lag, offsets, deck = (runs[block] for block in BLOCKS)
    vu_mv = core["vu_mv"]
    fits = copy_fits(core)

    # The sign current on each side is what holds x at that side's Vu against the x
    # copy and the summing-node offset (q, as vs over Vu). a is the mean of the two.
    q = offsets["vs_offset_mv"] / vu_mv
    held = {}
    for side in SIDES:
        weight, level = fits["x", side]
        held[side] = weight * level * math.tanh(core[f"vu_{side}_mv"] / vu_mv / level)
    sign_plus, sign_minus = held["plus"] + q, held["minus"] - q
    a = 0.5 * (sign_plus + sign_minus)

    parameters = {
        "a": a,
        # loop_lag's tau, in which its lag and sign delay are given
        "tau_ns": lag["tau_ns"],
        "profile": 1,
    }
    for (state, side), (weight, level) in fits.items():
        parameters[f"k_{state}_{side}"] = weight / a
        parameters[f"sat_{state}_{side}"] = level
    parameters.update({
        "delta": sign["delta"],
        "width": max(sign["width_mv"], 0.1) / vu_mv,
        "lag": lag["lag_tau"],
        "sign_lag": lag["sign_delay_tau"],
        "leak": integ["leak"],
        "trip": sign["trip_mv"] / vu_mv,
        "offset": q / a,
        # The seeds are one-sided densities, so a step's kick has half their power.
        "noise": seeds["x"] / math.sqrt(2.0),
        "noise_y": seeds["y"] / math.sqrt(2.0),
        "noise_z": seeds["z"] / math.sqrt(2.0),
        "seed": int(os.environ.get("SIGNOFF_SEED", "1") or 1),
    })
    # checks against the weights that the noise deck reads at its equilibria
    estimate = {"sign_equilibrium_delta": sign_plus / sign_minus}
    for state in ("z", "y"):
        for side in SIDES:
            estimate[f"{state}_{side}_at_vm"] = deck[f"a_{state}_{side}"] / a
    return parameters, vu_mv, estimate


def agree(folder):
    parameters, _, _ = fit(folder, whole_circuit=True)
    circuit = circuit_centroid_mhz(folder)
    centroid = model.centroid_mhz(parameters, folder, AGREE_WINDOW_NS)
    print(f"circuit_centroid_mhz = {circuit:.6g}")
    print(f"model_centroid_mhz = {centroid:.6g}")
    print(f"centroid_error_pct = {100.0 * abs(centroid - circuit) / circuit:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bits-short", type=int, default=100_000)
    parser.add_argument("--bits-long", type=int, default=1_000_000)
    parser.add_argument("--agree", action="store_true",
                        help="compare the model's centroid with one whole-circuit run")
    options = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if options.agree:
            agree(folder)
            return 0
        parameters, vu_mv, estimate = fit(folder)
        print(f"vu_mv = {vu_mv:.6g}")
        for key, value in parameters.items():
            print(f"fit_{key} = {value:.6g}")
        for key, value in estimate.items():
            print(f"{key} = {value:.6g}")
        print("note: fit_noise, fit_noise_y and fit_noise_z are estimates from .noise "
              "at the two equilibria (benches/noise.sp), not a transient measurement")
        result = model.figures(parameters, folder, options.bits_short, options.bits_long)
    except (MeasurementError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
