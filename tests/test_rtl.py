"""Icarus bench of trng_ctrl and the port order that d_cosim relies on."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trng_ctrl.sv"
HEALTH = [ROOT / "rtl" / "trng_health_pkg.sv", ROOT / "rtl" / "trng_health.sv"]
BENCH = ROOT / "tests" / "rtl" / "tb_trng_ctrl.sv"
COSIM = ROOT / "spice" / "trng_ctrl_cosim.spice"

CASES = [
    "reset",
    "warmup_after_reset",
    "raw_pattern",
    "en_low_1_clock",
    "en_short_pulse",
    "en_low_5_clocks",
    "late_en_rise",
    "valid_low_in_reset",
]
INPUTS = ["clk", "rst_n", "en", "raw"]
OUTPUTS = ["bit_out", "bit_valid", "alarm"]
RUN_TIMEOUT_S = 120


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def compile_sources(sources, output, top):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output)]
        + [str(source) for source in sources],
        capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
    )
    messages = result.stdout + result.stderr
    assert result.returncode == 0, messages
    assert not re.search(r"warning|sorry", messages, re.IGNORECASE), messages


def run_bench(design, tmp_path):
    image = tmp_path / "tb_trng_ctrl.vvp"
    compile_sources(HEALTH + [design, BENCH], image, "tb_trng_ctrl")
    result = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
        stdin=subprocess.DEVNULL, cwd=tmp_path,
    )
    return result.returncode, result.stdout + result.stderr


def figure(log, name):
    values = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert len(values) == 1, f"expected one line '{name} = N' in\n{log}"
    return int(values[0])


def test_tools_present():
    tool("iverilog")
    tool("vvp")


def test_bench_passes(tmp_path):
    returncode, log = run_bench(RTL, tmp_path)

    assert figure(log, "failures") == 0, log
    assert figure(log, "unknown_outputs") == 0, log
    assert "FAIL" not in log, log
    assert returncode == 0, log
    for case in CASES:
        assert re.search(rf"^case {case}: ", log, re.MULTILINE), f"case {case} missing\n{log}"
    assert figure(log, "bit_latency_checks") > 150, log


@pytest.mark.parametrize("original, fault", [
    ("always_ff @(negedge clk or negedge rst_n) begin\n    if (!rst_n) bit_out",
     "always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) bit_out"),
    ("WARMUP_CLOCKS = 16", "WARMUP_CLOCKS = 17"),
    ("always_ff @(negedge clk or negedge en) begin", "always_ff @(negedge clk) begin"),
])
def test_bench_catches_fault(tmp_path, original, fault):
    source = RTL.read_text()
    assert source.count(original) == 1
    faulty = tmp_path / "trng_ctrl_fault.sv"
    faulty.write_text(source.replace(original, fault))

    returncode, log = run_bench(faulty, tmp_path)

    assert figure(log, "failures") > 0, log
    assert returncode != 0, log


def test_cosim_port_order(tmp_path):
    image = tmp_path / "trng_ctrl.vvp"
    compile_sources(HEALTH + [RTL], image, "trng_ctrl")
    text = image.read_text()

    # Top scopes name no parent scope after their file and line numbers
    tops = re.findall(r'^(S_\w+) \.scope module, "(\w+)" "\w+" \d+ \d+;$', text, re.MULTILINE)
    assert [name for _, name in tops] == ["trng_ctrl"]
    top_scope = text.split(tops[0][0] + " .scope module", 1)[1].split("\nS_", 1)[0]
    ports = re.findall(r'\.port_info \d+ /(INPUT|OUTPUT|INOUT) 1 "(\w+)"', top_scope)
    assert ports == [("INPUT", name) for name in INPUTS] + [("OUTPUT", name) for name in OUTPUTS]

    instances = re.findall(r"^a\w*\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+trng_ctrl_vlog\b",
                           COSIM.read_text(), re.MULTILINE | re.IGNORECASE)
    assert len(instances) == 1, "one d_cosim instance of model trng_ctrl_vlog expected"
    inputs, outputs = (group.split() for group in instances[0])
    assert inputs == [f"{name}_d" for name in INPUTS]
    assert outputs == [f"{name}_d" for name in OUTPUTS]
