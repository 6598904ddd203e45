import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import figures

from driftchaos import MeasurementError

POST = Path(__file__).resolve().parent.parent / "benches" / "rail_starts_post.py"

sys.path.insert(0, str(POST.parent))
import rail_starts_post  # noqa: E402
from rail_starts_post import StartResult, judge_start, summarise  # noqa: E402

STEP = 1e-10
TIME = STEP * np.arange(40001)


def tone(frequency, amplitude=0.2, phase=0.1):
    return amplitude * np.sin(2 * np.pi * frequency * TIME + phase)


def spike(x, at, level):
    x = x.copy()
    x[(TIME >= at) & (TIME < at + 1e-9)] = level
    return x


def starts(late_level):
    """Eight starts about unequal vm levels, with known crossings and late excursions.

    From a positive start, 9.5 cycles in 2 us give 9 upward and 10 downward crossings and
    10.5 cycles give 10 and 11. late_level is the late spike of start 4, start 5 has a
    smaller one of the other sign.
    """
    x = {copy: tone(6e6) for copy in range(1, 9)}
    x[2] = tone(4.75e6)
    x[3] = -tone(4.75e6)
    x[6] = tone(5.25e6)
    x[4] = spike(x[4], 1.5e-6, late_level)
    x[5] = spike(x[5], 1.2e-6, -0.75 * late_level)

    # Outside the judged parts: a spike before the last microsecond, one after 2 us,
    # and fast crossings after 2 us
    x[7] = spike(x[7], 0.5e-6, -1.0)
    x[8] = np.where(TIME > 2e-6, tone(40e6), x[8])
    x[8] = spike(x[8], 3e-6, 1.0)

    columns = {"time": TIME}
    for copy in range(1, 9):
        vm = 0.6 + 0.01 * copy
        columns[f"v(x{copy})"] = vm + x[copy]
        columns[f"v(vm{copy})"] = np.full(TIME.size, vm)
    return columns


def run_post(arguments, capsys):
    return conftest.run_post(rail_starts_post, arguments, capsys)


# One start

@pytest.mark.parametrize("frequency, sign, counts", [
    (4.75e6, 1, (9, 10)), (4.75e6, -1, (10, 9)), (5.25e6, 1, (10, 11)), (6e6, 1, (12, 12)),
])
def test_crossings_each_way(frequency, sign, counts):
    result = judge_start(TIME, sign * tone(frequency))
    assert (result.upward, result.downward) == counts
    assert result.excursion == pytest.approx(0.2, abs=1e-4)
    assert result.stuck() == (min(counts) < 10)


def test_parked_start_is_stuck():
    # A scroll on one side of vm, well inside the excursion bound
    result = judge_start(TIME, 0.25 + tone(20e6, amplitude=0.1))
    assert (result.upward, result.downward) == (0, 0)
    assert result.excursion == pytest.approx(0.35, abs=1e-4)
    assert result.stuck()


@pytest.mark.parametrize("level", [0.6, -0.6])
def test_late_excursion_either_side(level):
    result = judge_start(TIME, spike(tone(6e6), 1.5e-6, level))
    assert result.excursion == pytest.approx(0.6, abs=1e-12)
    assert result.stuck()


@pytest.mark.parametrize("level", [0.45, -0.45])
def test_late_excursion_within_bound(level):
    result = judge_start(TIME, spike(tone(6e6), 1.5e-6, level))
    assert result.excursion == pytest.approx(0.45, abs=1e-12)
    assert not result.stuck()


def test_early_and_later_excursions_are_not_judged():
    x = spike(spike(tone(6e6), 0.5e-6, -1.0), 3e-6, 1.0)
    assert judge_start(TIME, x).excursion == pytest.approx(0.2, abs=1e-4)


def test_window_follows_the_start():
    x = np.where(TIME < 1e-6, 0.3, tone(6e6, phase=0.1 - 2 * np.pi * 6e6 * 1e-6))
    result = judge_start(TIME, x, start=1e-6)
    assert (result.upward, result.downward) == (12, 12)


def test_window_not_covered():
    keep = TIME <= 1.9e-6
    with pytest.raises(MeasurementError, match="not covered"):
        judge_start(TIME[keep], tone(6e6)[keep])


# Summary in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    results = [StartResult(12, 12, 0.20), StartResult(9, 10, 0.25), StartResult(10, 9, 0.22),
               StartResult(10, 11, 0.49), StartResult(14, 13, 0.51), StartResult(11, 12, 0.30),
               StartResult(25, 24, 0.70), StartResult(13, 13, 0.10)][::order]
    found = summarise(results)
    assert found == {"fewest_crossings": 9, "worst_excursion_mv": pytest.approx(700.0),
                     "stuck_starts": 4}


def test_summary_refuses_a_missing_start():
    with pytest.raises(MeasurementError, match="7 starts"):
        summarise([StartResult(12, 12, 0.2)] * 7)


# Known answer end to end

@pytest.mark.parametrize("late_level", [0.8, -0.8])
def test_post_known_answer(tmp_path, raw_writer, capsys, late_level):
    path = raw_writer(tmp_path / "rail_starts.raw", starts(late_level))
    code, out, err = run_post(["--raw", path], capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["fewest_crossings", "worst_excursion_mv", "stuck_starts"]
    assert found["fewest_crossings"] == 9
    assert found["worst_excursion_mv"] == pytest.approx(800.0, abs=1e-6)
    # starts 2 and 3 by crossings, 4 and 5 by their late excursions
    assert found["stuck_starts"] == 4
    verdicts = [line.rsplit(", ", 1)[1] for line in out.splitlines() if line.startswith("start ")]
    assert verdicts == ["runs", "stuck", "stuck", "stuck", "stuck", "runs", "runs", "runs"]


def test_post_default_file_in_signoff_dir(tmp_path, raw_writer):
    raw_writer(tmp_path / "rail_starts.raw", starts(0.8))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["stuck_starts"] == 4


# Refused input

def test_post_missing_file(tmp_path, capsys):
    code, out, err = run_post(["--raw", tmp_path / "rail_starts.raw"], capsys)
    assert code != 0 and out == "" and "cannot read" in err


def test_post_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_post([], capsys)
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


def test_post_missing_start(tmp_path, raw_writer, capsys):
    written = starts(0.8)
    del written["v(vm5)"]
    code, out, err = run_post(["--raw", raw_writer(tmp_path / "rail_starts.raw", written)], capsys)
    assert code != 0 and out == "" and "no vector 'vm5'" in err


def test_post_run_too_short(tmp_path, raw_writer, capsys):
    written = {name: values[:19001] for name, values in starts(0.8).items()}
    code, out, err = run_post(["--raw", raw_writer(tmp_path / "rail_starts.raw", written)], capsys)
    assert code != 0 and out == "" and "not covered" in err
