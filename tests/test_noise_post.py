import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "noise_post.py"
CASE = ROOT / "tests" / "cases" / "noise"

sys.path.insert(0, str(POST.parent))
import noise_post  # noqa: E402

# The case is white: 10 nV/rtHz at vs and 10 pA/rtHz into each state, whose node has
# 0.1 mS and 2 pF, with gm 0.5 mS, Vu 100 mV and a = 0.8 on both sides
BAND = 2e8 - 1e6


def run(folder):
    result = subprocess.run([sys.executable, str(POST), "--folder", str(folder)],
                            capture_output=True, text=True, check=False)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return result.returncode, values, result.stdout


def test_white_case():
    status, values, _ = run(CASE)
    assert status == 0
    assert values["vs_noise_uv"] == pytest.approx(1e6 * 1e-8 * math.sqrt(BAND), rel=1e-4)
    state_rms = 1e-11 / 1e-4 * math.sqrt(BAND)
    assert values["x_noise_uv"] == pytest.approx(1e6 * state_rms, rel=1e-4)
    tau = 2e-12 / 5e-4
    assert values["z_seed"] == pytest.approx(math.sqrt(1e-22 / tau) / (5e-4 * 0.1), rel=1e-4)
    assert values["growth_tau"] == pytest.approx(math.log(0.1 / state_rms) / 0.0497, rel=1e-4)
    assert values["growth_tau_fit"] == pytest.approx(values["growth_tau"], rel=2e-3)


def test_growth_rate_at_nominal_a():
    assert noise_post.growth_rate(0.8) == pytest.approx(0.0497, abs=2e-4)


def test_missing_spectrum_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "noise_x_minus").unlink()
    status, values, output = run(tmp_path / "case")
    assert status != 0
    assert "noise_x_minus" in output
    assert "growth_tau" not in values
