import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from driftchaos import MeasurementError

POST = Path(__file__).resolve().parent.parent / "benches" / "rail_starts_post.py"

sys.path.insert(0, str(POST.parent))
import rail_starts_post  # noqa: E402

STEP = 1e-10
TIME = STEP * np.arange(40001)
NOISE = 0.1
NOISE_POWER = NOISE ** 2 / 3
TONE = 10.1e6


def tone_amplitude(share):
    """Amplitude of a tone that holds this share of the power beside the noise."""
    return np.sqrt(2 * NOISE_POWER * share / (1 - share))


def starts(line_copies, excursion_copies):
    """Eight starts of uniform noise about unequal vm levels, with two tonal starts
    (40 and 70 % line) and two spikes after 1 us (450 and 750 mV)."""
    generator = np.random.default_rng(7)
    columns = {"time": TIME}
    for copy in range(1, 9):
        vm = 0.6 + 0.01 * copy
        x = generator.uniform(-NOISE, NOISE, TIME.size)
        columns[f"v(x{copy})"] = vm + x
        columns[f"v(vm{copy})"] = np.full(TIME.size, vm)

    for copy, share in zip(line_copies, (0.4, 0.7)):
        columns[f"v(x{copy})"] += tone_amplitude(share) * np.sin(2 * np.pi * TONE * TIME + 0.3)

    spike = (TIME >= 2e-6) & (TIME < 2.001e-6)
    for copy, height in zip(excursion_copies, (0.45, 0.75)):
        x = columns[f"v(x{copy})"]
        x[spike] = columns[f"v(vm{copy})"][spike] + height

    # A larger spike before the window must not count
    early = (TIME >= 0.5e-6) & (TIME < 0.501e-6)
    columns["v(x1)"][early] = columns["v(vm1)"][early] - 1.0
    return columns


def run_post(arguments, capsys):
    code = rail_starts_post.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    pairs = (line.split(" = ") for line in text.strip().splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


# Worst picking

@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    results = [(3.0, 0.20), (45.0, 0.30), (10.0, 0.61), (12.5, 0.25),
               (2.0, 0.599), (4.0, 0.70), (1.0, 0.10), (9.9, 0.40)][::order]
    found = rail_starts_post.summarise(results, 10.0, 0.6)
    assert found["worst_line_pct"] == 45.0
    assert found["worst_excursion_mv"] == pytest.approx(700.0)
    # 45 and 12.5 % by line, 610 and 700 mV by excursion, the line at 10 % exactly not
    assert found["stuck_starts"] == 4


def test_summary_refuses_a_missing_start():
    with pytest.raises(MeasurementError, match="7 starts"):
        rail_starts_post.summarise([(1.0, 0.1)] * 7, 10.0, 0.6)


# Known answer end to end

@pytest.mark.parametrize("line_copies, excursion_copies", [((2, 6), (3, 7)), ((6, 2), (7, 3))])
def test_post_known_answer(tmp_path, raw_writer, capsys, line_copies, excursion_copies):
    path = raw_writer(tmp_path / "rail_starts.raw", starts(line_copies, excursion_copies))
    code, out, err = run_post(["--raw", path], capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["worst_line_pct", "worst_excursion_mv", "stuck_starts"]
    assert found["worst_line_pct"] == pytest.approx(70.0, abs=1.0)
    assert found["worst_excursion_mv"] == pytest.approx(750.0, abs=0.01)
    assert found["stuck_starts"] == 3


def test_post_default_file_in_signoff_dir(tmp_path, raw_writer):
    raw_writer(tmp_path / "rail_starts.raw", starts((2, 6), (3, 7)))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["stuck_starts"] == 3


# Refused input

def test_post_missing_file(tmp_path, capsys):
    code, out, err = run_post(["--raw", tmp_path / "rail_starts.raw"], capsys)
    assert code != 0 and out == "" and "cannot read" in err


def test_post_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_post([], capsys)
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


def test_post_missing_start(tmp_path, raw_writer, capsys):
    written = starts((2, 6), (3, 7))
    del written["v(vm5)"]
    code, out, err = run_post(["--raw", raw_writer(tmp_path / "rail_starts.raw", written)], capsys)
    assert code != 0 and out == "" and "no vector 'vm5'" in err


def test_post_run_too_short(tmp_path, raw_writer, capsys):
    written = {name: values[:30001] for name, values in starts((2, 6), (3, 7)).items()}
    code, out, err = run_post(["--raw", raw_writer(tmp_path / "rail_starts.raw", written)], capsys)
    assert code != 0 and out == "" and "not covered" in err
