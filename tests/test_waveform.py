import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from driftchaos.waveform import WaveformError, read_raw

CASES = Path(__file__).resolve().parent / "cases"


def columns(count=50):
    time = np.linspace(0, 1e-6, count)
    return {"time": time, "v(x)": np.sin(time * 1e7), "vm": np.full(count, 0.9),
            "i(idd)": 1e-3 + 0.0 * time}


# Both formats

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, raw_writer, binary):
    written = columns()
    wave = read_raw(raw_writer(tmp_path / "a.raw", written, binary=binary))
    assert wave.names == ["time", "v(x)", "vm", "i(idd)"]
    assert np.allclose(wave.time, written["time"], rtol=1e-14, atol=0)
    assert np.allclose(wave.vector("x"), written["v(x)"], rtol=1e-14, atol=0)
    assert np.allclose(wave.vector("IDD"), written["i(idd)"], rtol=1e-14, atol=0)
    assert np.allclose(wave.vector("VM"), written["vm"], rtol=1e-14, atol=0)


def test_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "rc_write.sp"
    shutil.copy(CASES / "rc_write.sp", deck)
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)

    binary = read_raw(tmp_path / "rc_binary.raw")
    ascii = read_raw(tmp_path / "rc_ascii.raw")
    assert len(binary) == len(ascii) > 100
    assert np.allclose(binary.vector("x"), ascii.vector("x"), rtol=1e-12, atol=1e-15)

    time = binary.time
    settled = time > 2e-9
    expected = 1 - np.exp(-(time[settled] - 0.5e-9) / 1e-9)
    assert np.max(np.abs(binary.vector("x")[settled] - expected)) < 0.02
    assert binary.vector("idd")[settled][0] > 0


# Lookup

def test_missing_vector_is_key_error(tmp_path, raw_writer):
    wave = read_raw(raw_writer(tmp_path / "a.raw", columns()))
    with pytest.raises(KeyError, match="no vector 'clk'"):
        wave.vector("clk")
    with pytest.raises(WaveformError):
        wave.vector("bit_valid")


def test_ambiguous_vector(tmp_path, raw_writer):
    written = columns()
    written["i(x)"] = written["v(x)"]
    wave = read_raw(raw_writer(tmp_path / "a.raw", written))
    with pytest.raises(WaveformError, match="ambiguous"):
        wave.vector("x")


# Unreadable files

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(WaveformError, match="empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("case, message", [
    ("garbled_header.txt", "unparsed header line"),
    ("garbled_value.txt", "unparsed value"),
])
def test_garbled_cases(case, message):
    with pytest.raises(WaveformError, match=message):
        read_raw(CASES / case)


def test_not_a_raw_file(tmp_path):
    (tmp_path / "noise.raw").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(WaveformError):
        read_raw(tmp_path / "noise.raw")


def test_complex_data(tmp_path, raw_writer):
    with pytest.raises(WaveformError, match="only real"):
        read_raw(raw_writer(tmp_path / "a.raw", columns(), flags="complex"))


def test_not_a_transient(tmp_path, raw_writer):
    written = {"frequency": np.arange(1.0, 5.0), "v(x)": np.zeros(4)}
    with pytest.raises(WaveformError, match="not time"):
        read_raw(raw_writer(tmp_path / "a.raw", written))


@pytest.mark.parametrize("binary", [True, False])
def test_truncated(tmp_path, raw_writer, binary):
    path = raw_writer(tmp_path / "a.raw", columns(), binary=binary, points=51)
    with pytest.raises(WaveformError, match="truncated, header says 51 points, file holds 50"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_more_points_than_the_header_says(tmp_path, raw_writer, binary):
    path = raw_writer(tmp_path / "a.raw", columns(), binary=binary, points=49)
    message = "32 unexpected bytes after 49 points" if binary else "unexpected values after 49 points"
    with pytest.raises(WaveformError, match=message):
        read_raw(path)


@pytest.mark.parametrize("tail", [b"\n", b"\x00" * 8, b"Title: * second plot\n"])
def test_trailing_bytes_binary(tmp_path, raw_writer, tail):
    path = raw_writer(tmp_path / "a.raw", columns())
    path.write_bytes(path.read_bytes() + tail)
    with pytest.raises(WaveformError, match=f"{len(tail)} unexpected bytes after 50 points"):
        read_raw(path)


@pytest.mark.parametrize("tail", [b"0.5\n", b"Title: * second plot\nValues:\n 0\t1.0\n"])
def test_trailing_values_ascii(tmp_path, raw_writer, tail):
    path = raw_writer(tmp_path / "a.raw", columns(), binary=False)
    path.write_bytes(path.read_bytes() + tail)
    with pytest.raises(WaveformError, match="unexpected values after 50 points"):
        read_raw(path)


def test_trailing_blank_lines_ascii(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "a.raw", columns(), binary=False)
    path.write_bytes(path.read_bytes() + b"\n\n")
    assert len(read_raw(path)) == 50


@pytest.mark.parametrize("old, new", [(b"\n 4\t", b"\n 5\t"), (b"\n 0\t", b"\n 1\t"),
                                      (b"\n 49\t", b"\n 48\t")])
def test_index_out_of_sequence(tmp_path, raw_writer, old, new):
    path = raw_writer(tmp_path / "a.raw", columns(), binary=False)
    text = path.read_bytes()
    assert text.count(old) == 1
    path.write_bytes(text.replace(old, new))
    with pytest.raises(WaveformError, match="point indices out of sequence"):
        read_raw(path)


def test_truncated_mid_point(tmp_path, raw_writer):
    path = raw_writer(tmp_path / "a.raw", columns())
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(WaveformError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_time_not_increasing(tmp_path, raw_writer, binary):
    written = columns()
    written["time"][20] = written["time"][19]
    with pytest.raises(WaveformError, match="not increasing at point 20"):
        read_raw(raw_writer(tmp_path / "a.raw", written, binary=binary))


@pytest.mark.parametrize("binary", [True, False])
def test_nan(tmp_path, raw_writer, binary):
    written = columns()
    written["vm"][7] = np.nan
    with pytest.raises(WaveformError, match="vm is not finite at point 7"):
        read_raw(raw_writer(tmp_path / "a.raw", written, binary=binary))
