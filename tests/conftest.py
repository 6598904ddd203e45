import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def _kind(name):
    lower = name.lower()
    if lower == "time":
        return "time"
    if lower.startswith("v("):
        return "voltage"
    if lower.startswith("i("):
        return "current"
    return "notype"


def write_raw(path, columns, binary=True, points=None, flags="real"):
    """Write columns (name to array, time first) in ngspice's raw layout."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [
        "Title: * synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0] if points is None else points}",
        "Variables:",
    ]
    lines += [f"\t{i}\t{name}\t{_kind(name)}" for i, name in enumerate(names)]
    header = "\n".join(lines) + "\n"

    with open(path, "wb") as handle:
        if binary:
            handle.write((header + "Binary:\n").encode())
            handle.write(data.astype("<f8").tobytes())
        else:
            handle.write((header + "Values:\n").encode())
            for i, row in enumerate(data):
                handle.write(f" {i}\t{row[0]:.15e}\n".encode())
                handle.write("".join(f"\t{value:.15e}\n" for value in row[1:]).encode())
                handle.write(b"\n")
    return path


@pytest.fixture
def raw_writer():
    return write_raw


def clock(time, vdd, period=1e-7, edge=0.5e-9):
    """A clock that starts rising at multiples of period and falls half a period later."""
    phase = time - period * np.floor(time / period + 1e-6)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


CHAOS_TONES = ((0.2, 10.05e6, 0.7), (0.05, 30.3e6, 0.2))
PARKED_TONES = ((0.05, 10.05e6, 0.7),)
PARKED_OFFSET = 0.1
STARTUP_TONE = (0.2, 5.25e6, 0.1)


def chaos_signals(supply=1.8, parked=False):
    """Bench vectors with known figures, the answers returned beside them.

    A parked core sits 100 mV above vm in the window with a small tone on top, as a core
    locked onto one scroll does, so it never crosses vm there.
    """
    step = 1e-10
    period = 1e-7
    time = step * np.arange(233001)
    vdd = np.minimum(time / 1e-6, 1.0) * supply
    vm = np.full_like(time, supply / 2)
    tones, offset = (PARKED_TONES, PARKED_OFFSET) if parked else (CHAOS_TONES, 0.0)

    def window_signal(t):
        return offset + sum(a * np.sin(2 * np.pi * f * t + p) for a, f, p in tones)

    # Startup tone before the window, the window's tones inside it
    start = (1.709 / supply) * 1e-6
    amplitude, frequency, phase = STARTUP_TONE
    startup = amplitude * np.sin(2 * np.pi * frequency * (time - start) + phase)
    x = vm + np.where(time < 3e-6, startup, window_signal(time))

    clk = clock(time, vdd, period)
    edges = period * np.arange(1, int(23.3e-6 / period) + 1) + 0.25e-9
    decided = window_signal(edges)
    assert np.min(np.abs(decided[(edges > 3e-6) & (edges < 23e-6)])) > 1e-3
    decision = decided > 0

    # BIT_VALID low for ten window edges, five valid bits flipped
    window = np.flatnonzero((edges >= 3e-6) & (edges < 23e-6))
    valid = edges >= 2e-6
    valid[window[10:20]] = False
    bit = decision.copy()
    bit[window[[30, 31, 77, 150, 199]]] ^= True

    changes = edges - 0.25e-9 + period / 2 + 2e-9
    latest = np.searchsorted(changes, time, side="right") - 1
    seen = latest >= 0
    bit_wave = np.where(seen, bit[np.maximum(latest, 0)], False) * supply
    valid_wave = np.where(seen, valid[np.maximum(latest, 0)], False) * supply

    idd = 0.8e-3 + 0.1e-3 * np.sin(2 * np.pi * 10e6 * time)
    columns = {
        "time": time, "V(X)": x, "vm": vm, "v(clk)": clk, "BIT": bit_wave,
        "bit_valid": valid_wave, "vdd": vdd, "i(idd)": idd,
    }

    # Sign changes of the window's signal on a grid ten times finer than the data
    dense = window_signal(np.linspace(3e-6, 23e-6, 2_000_001))
    sides = dense > 0
    flips = np.flatnonzero(sides[1:] != sides[:-1])
    upward = np.count_nonzero(sides[flips + 1])
    window_crossings = min(upward, flips.size - upward)

    powers = [a * a / 2 for a, _, _ in tones]
    inside = bit[window] & valid[window]
    answers = {
        "line_pct": 100 * max(powers) / sum(powers),
        "centroid_mhz": sum(p * f for p, (_, f, _) in zip(powers, tones)) / sum(powers) / 1e6,
        "ones_fraction": np.count_nonzero(inside) / np.count_nonzero(valid[window]),
        "startup_crossings": 10,
        "power_mw": supply * 0.8 + supply * 0.0295,
        "power_supply_mw": supply * 0.8,
        "power_logic_estimate_mw": supply * 0.0295,
        "bits_ok": 0 if parked else 185,
        "valid_bits": 190,
        "window_crossings": window_crossings,
    }
    return columns, answers


@pytest.fixture(scope="session")
def chaos_raw(tmp_path_factory):
    columns, answers = chaos_signals()
    path = write_raw(tmp_path_factory.mktemp("chaos") / "chaos.raw", columns)
    return path, columns, answers


def run_post(module, arguments, capsys):
    """Run a bench post step's main() and return its exit code, stdout and stderr."""
    code = module.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text, every_line=False):
    """Figures printed as 'name = number'; with every_line, any other line is an error."""
    lines = text.strip().splitlines()
    if not every_line:
        lines = [line for line in lines if " = " in line]
    pairs = (line.split(" = ") for line in lines)
    return {name: float(value) for name, value in pairs}

