import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import figures

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "vm_start_post.py"
DECK = ROOT / "benches" / "vm_start.sp"

sys.path.insert(0, str(POST.parent))
import vm_start_post  # noqa: E402

STEP = 0.25e-9
TIME = STEP * np.arange(int(9e-6 / STEP) + 1)
RIPPLE_FREQUENCY = 20e6


def vm_wave(ramp_until, en_until, ramp_ripple, en_ripple, en_drift=0.0):
    """vm of the two cases: 20 mV above its final value after the ramp and 20 mV below it
    after the EN rise, until the times given, then the final value with a ripple whose whole
    periods the running mean removes."""
    ripple = np.sin(2 * np.pi * RIPPLE_FREQUENCY * TIME + 0.3)
    ramp = 0.70 + 0.02 * (TIME < ramp_until) + ramp_ripple * ripple
    en = 0.69 - 0.02 * (TIME < en_until) + en_ripple * ripple + en_drift * (TIME - 6e-6)
    vm = np.where(TIME < 5e-6, ramp, np.where(TIME < 6e-6, 0.0, en))
    return np.where(TIME < 1e-6, 0.7 * TIME / 1e-6, vm)


def run_post(arguments, capsys):
    return conftest.run_post(vm_start_post, arguments, capsys)


# Known answers in both orders

@pytest.mark.parametrize("ramp_until, en_until, ramp_ripple, en_ripple, ramp_ns, en_ns", [
    (1.3e-6, 6.1e-6, 8e-3, 3e-3, 375, 175),
    (1.1e-6, 6.3e-6, 3e-3, 8e-3, 175, 375),
])
def test_post_known_answer(tmp_path, raw_writer, capsys, ramp_until, en_until, ramp_ripple,
                           en_ripple, ramp_ns, en_ns):
    wave = vm_wave(ramp_until, en_until, ramp_ripple, en_ripple)
    path = raw_writer(tmp_path / "vm_start.raw", {"time": TIME, "v(vm)": wave})
    code, out, err = run_post(["--raw", path], capsys)
    assert code == 0, err

    found = figures(out)
    assert list(found) == ["settle_ramp_ns", "settle_en_ns", "settle_ns", "vm_v",
                           "ripple_ramp_mv", "ripple_en_mv", "vm_ripple_mv"]
    assert found["settle_ramp_ns"] == pytest.approx(ramp_ns, abs=0.5)
    assert found["settle_en_ns"] == pytest.approx(en_ns, abs=0.5)
    assert found["settle_ns"] == pytest.approx(375, abs=0.5)
    assert found["vm_v"] == pytest.approx(0.69, abs=1e-5)
    assert found["ripple_ramp_mv"] == pytest.approx(2e3 * ramp_ripple, rel=1e-3)
    assert found["ripple_en_mv"] == pytest.approx(2e3 * en_ripple, rel=1e-3)
    assert found["vm_ripple_mv"] == pytest.approx(16.0, rel=1e-3)


def test_drift_never_settles(tmp_path, raw_writer, capsys):
    # 12 mV/us leaves the mean of the last microsecond 6 mV from its ends
    wave = vm_wave(1.3e-6, 6.1e-6, 1e-3, 1e-3, en_drift=12e-3 / 1e-6)
    path = raw_writer(tmp_path / "vm_start.raw", {"time": TIME, "v(vm)": wave})
    code, out, err = run_post(["--raw", path], capsys)
    assert code == 0, err
    found = figures(out)
    assert found["settle_en_ns"] == pytest.approx(2900, abs=1e-6)
    assert found["settle_ns"] == pytest.approx(2900, abs=1e-6)
    assert "en case, 6 to 8.9 us: final" in out and "never settled" in out


def test_default_file_in_signoff_dir(tmp_path, raw_writer):
    raw_writer(tmp_path / "vm_start.raw",
               {"time": TIME, "v(vm)": vm_wave(1.3e-6, 6.1e-6, 8e-3, 3e-3)})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_ns"] == pytest.approx(375, abs=0.5)


# The deck and the post step agree

def test_deck_writes_what_the_post_step_reads():
    deck = DECK.read_text()
    assert re.search(r"^write vm_start\.raw v\(vm\)$", deck, re.MULTILINE)
    assert re.search(r"^vsup vdd 0 pwl\(0 0 1u \{vdd\}\)$", deck, re.MULTILINE)
    assert re.search(r"^ven en_source 0 pwl\(0 0 1u \{vdd\} 5u \{vdd\} 5\.0005u 0 6u 0 "
                     r"6\.0005u \{vdd\}\)$", deck, re.MULTILINE)
    assert re.search(r"^tran 1n 9u uic$", deck, re.MULTILINE)
    assert vm_start_post.CASES == (("ramp", 1e-6, 4.9e-6), ("en", 6e-6, 8.9e-6))


# Refused input

def test_missing_file(tmp_path, capsys):
    code, out, err = run_post(["--raw", tmp_path / "vm_start.raw"], capsys)
    assert code != 0 and out == "" and "cannot read" in err


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run_post([], capsys)
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


def test_missing_vector(tmp_path, raw_writer, capsys):
    path = raw_writer(tmp_path / "vm_start.raw",
                      {"time": TIME, "v(vgm)": vm_wave(1.3e-6, 6.1e-6, 8e-3, 3e-3)})
    code, out, err = run_post(["--raw", path], capsys)
    assert code != 0 and out == "" and "no vector 'vm'" in err


def test_run_too_short(tmp_path, raw_writer, capsys):
    keep = TIME < 8.5e-6
    path = raw_writer(tmp_path / "vm_start.raw",
                      {"time": TIME[keep], "v(vm)": vm_wave(1.3e-6, 6.1e-6, 8e-3, 3e-3)[keep]})
    code, out, err = run_post(["--raw", path], capsys)
    assert code != 0 and out == "" and "not covered" in err
