"""Verilator runs of the real-number jerk model and the figures drawn from them."""

import fcntl
import math
import resource
import subprocess
from pathlib import Path

import numpy as np

from driftchaos import MeasurementError, spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "jerk_model.sv"
HARNESS = ROOT / "model" / "jerk_main.cpp"
BUILD = ROOT / "build" / "model" / "obj"
BINARY = BUILD / "jerk_model"

# centroid record: x every 0.1 ns, 2 us settling, then the window
X_STEP_NS = 0.1
SETTLE_NS = 2000.0


def build():
    """Verilate the model on one thread unless the binary is newer than its sources."""
    BUILD.mkdir(parents=True, exist_ok=True)
    # Corners run side by side, so one of them builds while the others wait.
    with open(BUILD.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _build()


def _build():
    newest = max(SOURCE.stat().st_mtime, HARNESS.stat().st_mtime)
    if BINARY.exists() and BINARY.stat().st_mtime > newest:
        return BINARY
    command = ["verilator", "--cc", "--exe", "--build", "-O3", "--threads", "1", "-j", "1",
               "-CFLAGS", "-O2", "-Mdir", str(BUILD), "-o", BINARY.name, str(SOURCE), str(HARNESS)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not BINARY.exists():
        raise MeasurementError("verilator failed:\n" + result.stdout + result.stderr)
    return BINARY


def run(parameters, samples, sample_ns, folder, record="bits", name="run"):
    """Clock the model for samples periods of sample_ns and return its bits or x."""
    binary = build()
    out = Path(folder) / f"{name}.bin"
    arguments = [str(binary), f"+samples={int(samples)}", f"+out={out}", f"+record={record}",
                 f"+sample_ns={sample_ns:.9g}"]
    arguments += [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}"
                  for key, value in parameters.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"model run failed ({result.returncode}): {result.stderr}")
    data = np.fromfile(out, dtype=np.uint8 if record == "bits" else np.float32)
    out.unlink()
    if data.size != samples:
        raise MeasurementError(f"model wrote {data.size} of {samples} samples")
    if record == "x" and not np.all(np.isfinite(data)):
        raise MeasurementError("model state is not finite")
    return data


def lag1_abs(bits):
    b = np.asarray(bits, dtype=float)
    b = b - b.mean()
    power = (b * b).mean()
    if power == 0:
        raise MeasurementError("every bit is the same")
    return abs((b[1:] * b[:-1]).mean() / power)


def min_entropy(bits):
    """Most-common-value estimate of the min-entropy per bit (SP 800-90B, 6.3.1)."""
    b = np.asarray(bits)
    count = b.size
    if count < 2:
        raise MeasurementError("too few bits")
    p_hat = max(np.count_nonzero(b), count - np.count_nonzero(b)) / count
    p_upper = min(1.0, p_hat + 2.576 * math.sqrt(p_hat * (1 - p_hat) / (count - 1)))
    return -math.log2(p_upper)


def centroid_mhz(parameters, folder, window_ns):
    """Centroid of x over window_ns after the settling time, as the chaos bench's post step."""
    samples = int(round((SETTLE_NS + window_ns) / X_STEP_NS))
    x = run(parameters, samples, X_STEP_NS, folder, record="x", name="x")
    grid = X_STEP_NS * 1e-9 * np.arange(1, samples + 1)
    return spectrum.centroid_mhz(grid, x.astype(float), SETTLE_NS * 1e-9,
                                 (SETTLE_NS + window_ns) * 1e-9, X_STEP_NS * 1e-9)


def figures(parameters, folder, bits_short=100_000, bits_long=1_000_000, window_ns=20_000.0):
    """lag1_abs, lag1_abs_20mhz, min_entropy and centroid_mhz, with the model's speed."""
    result = {}
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    long_bits = run(parameters, bits_long, 100.0, folder)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result["seconds_per_million_bits"] = (spent - started) * 1e6 / bits_long
    result["lag1_abs"] = lag1_abs(long_bits[:bits_short])
    result["lag1_abs_long"] = lag1_abs(long_bits)
    result["ones_fraction"] = float(long_bits.mean())
    result["min_entropy"] = min_entropy(long_bits)
    result["lag1_abs_20mhz"] = lag1_abs(run(parameters, bits_short, 50.0, folder))
    result["centroid_mhz"] = centroid_mhz(parameters, folder, window_ns)
    return result
