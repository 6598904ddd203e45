import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import conftest

from conftest import chaos_signals, clock, write_raw
from driftchaos.bits import working_bits
from driftchaos.crossings import CrossingCounts, crossing_counts

POST = Path(__file__).resolve().parent.parent / "benches" / "chaos_post.py"

sys.path.insert(0, str(POST.parent))
import chaos_post  # noqa: E402

NAMES = ["line_pct", "centroid_mhz", "ones_fraction", "startup_crossings", "power_mw",
         "power_supply_mw", "power_logic_estimate_mw", "bits_ok", "valid_bits", "window_crossings"]


def run_post(arguments, capsys):
    return conftest.run_post(chaos_post, arguments, capsys)


def figures(text):
    return conftest.figures(text, every_line=True)


def variant(tmp_path_factory, **options):
    columns, answers = chaos_signals(**options)
    path = write_raw(tmp_path_factory.mktemp("chaos") / "chaos.raw", columns)
    return path, answers


@pytest.fixture(scope="module")
def fast_supply_raw(tmp_path_factory):
    return variant(tmp_path_factory, supply=1.89)


@pytest.fixture(scope="module")
def parked_raw(tmp_path_factory):
    return variant(tmp_path_factory, parked=True)


def check(found, answers):
    assert list(found) == NAMES
    assert found["line_pct"] == pytest.approx(answers["line_pct"], abs=0.5)
    assert found["centroid_mhz"] == pytest.approx(answers["centroid_mhz"], rel=0.005)
    assert found["ones_fraction"] == pytest.approx(answers["ones_fraction"], abs=1e-6)
    for name in ("power_mw", "power_supply_mw", "power_logic_estimate_mw"):
        assert found[name] == pytest.approx(answers[name], rel=1e-3)
    for name in ("startup_crossings", "bits_ok", "valid_bits", "window_crossings"):
        assert found[name] == answers[name], name


# Known answers

def test_post_known_answer(chaos_raw):
    path, _, answers = chaos_raw
    environment = dict(os.environ, SIGNOFF_DIR=str(path.parent))
    result = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    check(figures(result.stdout), answers)
    assert answers["bits_ok"] == 185 and answers["window_crossings"] > 200


def test_logic_estimate_follows_the_supply(fast_supply_raw, capsys):
    # The logic levels are read at vdd/2 and the logic's current is 29.5 uA
    path, answers = fast_supply_raw
    code, out, err = run_post(["--raw", path], capsys)
    assert code == 0, err
    found = figures(out)
    check(found, answers)
    assert found["power_logic_estimate_mw"] == pytest.approx(0.055755, rel=1e-4)
    assert found["power_mw"] == pytest.approx(1.89 * 0.8 + 0.055755, rel=1e-3)


def test_parked_core_has_no_function(parked_raw, capsys):
    # BIT follows the sign of X at every valid edge, but X never crosses vm
    path, answers = parked_raw
    code, out, err = run_post(["--raw", path], capsys)
    assert code == 0, err
    found = figures(out)
    check(found, answers)
    assert found["bits_ok"] == 0
    assert found["window_crossings"] == 0
    assert found["valid_bits"] == 190
    assert found["ones_fraction"] == pytest.approx(185 / 190, abs=1e-6)


# Crossings that the function needs

@pytest.mark.parametrize("upward, downward, expected", [
    (10, 10, 185), (9, 10, 0), (10, 9, 0), (11, 10, 185), (0, 0, 0),
])
def test_working_bits_needs_ten_each_way(upward, downward, expected):
    class Pairing:
        bits_ok = 185

    assert working_bits(Pairing(), CrossingCounts(3e-6, upward, downward)) == expected


@pytest.mark.parametrize("cycles, sign, counts", [
    (9.5, 1, (9, 10)), (9.5, -1, (10, 9)), (10.0, 1, (10, 10)),
])
def test_window_crossings_of_a_slow_tone(cycles, sign, counts):
    time = np.arange(0, 24e-6, 1e-9)
    x = sign * 0.2 * np.sin(2 * np.pi * cycles / 20e-6 * (time - 3e-6) + 0.1)
    # a fast tone outside the window must not count
    x = np.where((time >= 3e-6) & (time <= 23e-6), x, 0.2 * np.sin(2 * np.pi * 50e6 * time))
    found = crossing_counts(time, x, 3e-6, 23e-6)
    assert (found.upward, found.downward) == counts


def test_window_crossings_use_the_hysteresis():
    time = np.arange(0, 24e-6, 1e-9)
    x = 0.008 * np.sin(2 * np.pi * 10e6 * time + 1.0)
    assert crossing_counts(time, x, 3e-6, 23e-6).fewer == 0
    assert crossing_counts(time, x, 3e-6, 23e-6, hysteresis=0.005).fewer == 200


# Plots

def test_post_plots(chaos_raw, tmp_path, capsys):
    path, _, _ = chaos_raw
    code, out, err = run_post(["--raw", path, "--plot", tmp_path / "plots"], capsys)
    assert code == 0, err
    for name in ("chaos_attractor.png", "chaos_spectrum.png"):
        assert (tmp_path / "plots" / name).stat().st_size > 1000


# Refused input

def test_post_missing_file(tmp_path, capsys):
    code, out, err = run_post(["--raw", tmp_path / "chaos.raw"], capsys)
    assert code != 0 and out == "" and "cannot read" in err


def test_post_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_post([], capsys)
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


def test_post_missing_vector(chaos_raw, tmp_path, raw_writer, capsys):
    _, written, _ = chaos_raw
    written = {name: values for name, values in written.items() if name != "bit_valid"}
    path = raw_writer(tmp_path / "chaos.raw", written)
    code, out, err = run_post(["--raw", path], capsys)
    assert code != 0 and out == "" and "no vector 'bit_valid'" in err


def test_post_truncated(chaos_raw, tmp_path, capsys):
    path, _, _ = chaos_raw
    short = tmp_path / "chaos.raw"
    short.write_bytes(path.read_bytes()[:-64 * 1000])
    code, out, err = run_post(["--raw", short], capsys)
    assert code != 0 and out == "" and "truncated" in err


def test_post_wrong_edge_count(chaos_raw, tmp_path, raw_writer, capsys):
    _, written, _ = chaos_raw
    written = dict(written, **{"v(clk)": clock(written["time"], written["vdd"], 1.01e-7)})
    path = raw_writer(tmp_path / "chaos.raw", written)
    code, out, err = run_post(["--raw", path], capsys)
    assert code != 0 and out == "" and "expected 200" in err
