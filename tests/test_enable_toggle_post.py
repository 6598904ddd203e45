import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import conftest
from conftest import figures

from conftest import clock

POST = Path(__file__).resolve().parent.parent / "benches" / "enable_toggle_post.py"

sys.path.insert(0, str(POST.parent))
import enable_toggle_post  # noqa: E402

STEP = 1e-10
TIME = STEP * np.arange(190001)
VDD_LEVEL = 1.8
EN_FALL = 10e-6
EN_RISE = 15e-6
EN_MIDPOINT = EN_RISE + 0.5e-9
TONE_START = 15.2e-6
VALID_FROM = 16.85e-6
AMPLITUDE = 0.2


def band_exit(frequency):
    """Delay from a zero of the tone to its exit from the 10 mV band."""
    return np.arcsin(0.01 / AMPLITUDE) / (2 * np.pi * frequency)


def toggle(frequency, sign=1.0, valid_from=VALID_FROM):
    """Bench vectors: a tone on X before EN falls, X at vm while EN is low and
    until TONE_START, then a tone of this frequency. BIT_VALID is high from 2 us
    to EN's fall, and again from the falling clock edge at valid_from, each
    change 2 ns after its falling edge."""
    vdd = np.minimum(TIME / 1e-6, 1.0) * VDD_LEVEL
    en = vdd * np.interp(TIME, [0, EN_FALL, EN_FALL + 1e-9, EN_RISE, EN_RISE + 1e-9],
                         [1, 1, 0, 0, 1])
    vm = np.full_like(TIME, 0.7)

    before = (TIME > 1e-6) & (TIME < EN_FALL)
    after = TIME >= TONE_START
    x = vm + before * AMPLITUDE * np.sin(2 * np.pi * 7.3e6 * TIME)
    x += after * sign * AMPLITUDE * np.sin(2 * np.pi * frequency * (TIME - TONE_START))

    falls = 1e-7 * np.arange(190) + 0.5e-7
    valid = ((falls >= 2e-6) & (falls < EN_FALL)) | (falls >= valid_from - 1e-12)
    latest = np.searchsorted(falls + 2e-9, TIME, side="right") - 1
    bit_valid = np.where(latest >= 0, valid[np.maximum(latest, 0)], False) * VDD_LEVEL
    bit_valid[TIME >= EN_FALL] *= TIME[TIME >= EN_FALL] >= EN_RISE

    return {"time": TIME, "x": x, "vm": vm, "v(clk)": clock(TIME, vdd), "en": en,
            "bit_valid": bit_valid, "vdd": vdd}


def run_post(arguments, capsys):
    return conftest.run_post(enable_toggle_post, arguments, capsys)


def post_figures(tmp_path, raw_writer, capsys, columns):
    path = raw_writer(tmp_path / "enable_toggle.raw", columns)
    code, out, err = run_post(["--raw", path], capsys)
    assert code == 0, err
    return figures(out), out


# Known answers

def test_strobe_after_the_crossings_reads_zero(tmp_path, raw_writer, capsys):
    # 10 MHz: the 10th downward pass at 9.5 periods, the 10th upward at 10
    found, out = post_figures(tmp_path, raw_writer, capsys, toggle(10e6))
    delay = band_exit(10e6)
    assert list(found) == ["early_bits", "recovery_up_ns", "recovery_down_ns",
                           "first_valid_ns", "valid_bits"]
    assert found["early_bits"] == 0
    assert found["recovery_up_ns"] == pytest.approx(
        1e9 * (TONE_START + 1.0e-6 + delay - EN_MIDPOINT), abs=0.2)
    assert found["recovery_down_ns"] == pytest.approx(
        1e9 * (TONE_START + 0.95e-6 + delay - EN_MIDPOINT), abs=0.2)
    assert found["first_valid_ns"] == pytest.approx(1e9 * (VALID_FROM - EN_MIDPOINT), abs=0.5)
    assert found["valid_bits"] == 22
    assert "short of" not in out


@pytest.mark.parametrize("sign, later", [(1.0, "recovery_up_ns"), (-1.0, "recovery_down_ns")])
def test_strobe_before_the_crossings_reads_the_count(tmp_path, raw_writer, capsys, sign, later):
    # 4 MHz: the later 10th pass comes 2.5 us after the tone starts, at 17.7 us,
    # so the strobes from 16.85 to 17.65 us are early. Taking the earlier pass
    # (17.575 us) would give 8, and reading BIT_VALID before its edge 8 too.
    found, _ = post_figures(tmp_path, raw_writer, capsys, toggle(4e6, sign))
    assert found["early_bits"] == 9
    assert found[later] == pytest.approx(
        1e9 * (TONE_START + 2.5e-6 + band_exit(4e6) - EN_MIDPOINT), abs=0.2)
    assert found["valid_bits"] == 22


def test_too_few_crossings_count_every_valid_bit_after_en(tmp_path, raw_writer, capsys):
    # 2 MHz: 7 upward and 8 downward passes before 19 us. The valid bits before EN fell do not count.
    found, out = post_figures(tmp_path, raw_writer, capsys, toggle(2e6))
    assert found["early_bits"] == 22
    assert "recovery_up_ns" not in found and "recovery_down_ns" not in found
    assert "7 upward and 8 downward crossings" in out


def test_chatter_inside_the_band_is_no_crossing(tmp_path, raw_writer, capsys):
    columns = toggle(10e6)
    quiet = (TIME >= EN_RISE) & (TIME < TONE_START)
    columns["x"] = columns["x"] + quiet * 0.008 * np.sin(2 * np.pi * 300e6 * TIME)
    found, _ = post_figures(tmp_path, raw_writer, capsys, columns)
    assert found["recovery_up_ns"] == pytest.approx(
        1e9 * (TONE_START + 1.0e-6 + band_exit(10e6) - EN_MIDPOINT), abs=0.2)


def test_default_file_in_signoff_dir(tmp_path, raw_writer):
    raw_writer(tmp_path / "enable_toggle.raw", toggle(4e6))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["early_bits"] == 9


# Refused input

def test_missing_vector(tmp_path, raw_writer, capsys):
    columns = toggle(10e6)
    del columns["bit_valid"]
    code, out, err = run_post(["--raw", raw_writer(tmp_path / "enable_toggle.raw", columns)],
                              capsys)
    assert code != 0 and out == "" and "no vector 'bit_valid'" in err


def test_missing_file(tmp_path, capsys):
    code, out, err = run_post(["--raw", tmp_path / "enable_toggle.raw"], capsys)
    assert code != 0 and out == "" and "cannot read" in err


def test_no_valid_bit_after_en(tmp_path, raw_writer, capsys):
    # What a missing .vvp gives: ngspice exits 0 and BIT_VALID stays low
    columns = toggle(10e6, valid_from=20e-6)
    code, out, err = run_post(["--raw", raw_writer(tmp_path / "enable_toggle.raw", columns)],
                              capsys)
    assert code != 0 and out == "" and "no valid bit" in err


def test_en_never_falls(tmp_path, raw_writer, capsys):
    columns = toggle(10e6)
    columns["en"] = columns["vdd"]
    code, out, err = run_post(["--raw", raw_writer(tmp_path / "enable_toggle.raw", columns)],
                              capsys)
    assert code != 0 and out == "" and "EN falls 0 times" in err


def test_vdd_drops_while_en_is_low(tmp_path, raw_writer, capsys):
    columns = toggle(10e6)
    columns["vdd"] = columns["vdd"] * np.where((TIME > 12e-6) & (TIME < 13e-6), 0.5, 1.0)
    code, out, err = run_post(["--raw", raw_writer(tmp_path / "enable_toggle.raw", columns)],
                              capsys)
    assert code != 0 and out == "" and "not up" in err
