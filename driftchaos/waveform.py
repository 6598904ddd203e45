"""Reader for ngspice raw files holding real transient data."""

import os
import re

import numpy as np


class WaveformError(KeyError):
    """A raw file that cannot be read, or a vector that is not in it."""

    def __str__(self):
        return str(self.args[0]) if self.args else ""


class Waveform:
    def __init__(self, names, data, path=""):
        self.names = list(names)
        self.path = path
        self._data = data
        self.time = data[:, 0]

    def __len__(self):
        return self._data.shape[0]

    def _index(self, name):
        wanted = name.lower()
        exact = [i for i, n in enumerate(self.names) if n.lower() == wanted]
        if exact:
            return exact[0]

        # ngspice writes a vector made by let with its type, so x becomes v(x) and idd i(idd)
        wrapped = [i for i, n in enumerate(self.names)
                   if n.lower() in (f"v({wanted})", f"i({wanted})")]
        if len(wrapped) == 1:
            return wrapped[0]
        if len(wrapped) > 1:
            found = ", ".join(self.names[i] for i in wrapped)
            raise WaveformError(f"{self.path}: vector {name!r} is ambiguous ({found})")
        raise WaveformError(f"{self.path}: no vector {name!r} (has {', '.join(self.names)})")

    def vector(self, name):
        return self._data[:, self._index(name)]


def _header(raw, path):
    lines = []
    position = 0
    while True:
        end = raw.find(b"\n", position)
        if end < 0:
            raise WaveformError(f"{path}: header ends without a Binary: or Values: line")
        line = raw[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        lines.append(line)
        if line.strip() in ("Binary:", "Values:"):
            return lines, position


def _parse_header(lines, path):
    if not lines[0].startswith("Title:"):
        raise WaveformError(f"{path}: not an ngspice raw file (first line {lines[0][:40]!r})")

    fields = {}
    names = []
    index = 1
    while index < len(lines) - 1:
        line = lines[index]
        index += 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise WaveformError(f"{path}: unparsed header line {line[:60]!r}")
        key = key.strip().lower()
        if key == "variables":
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                if index >= len(lines) - 1:
                    raise WaveformError(f"{path}: header lists fewer than {count} variables")
                parts = lines[index].split()
                index += 1
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise WaveformError(f"{path}: unparsed variable line {lines[index - 1][:60]!r}")
                names.append(parts[1])
        else:
            fields[key] = value.strip()

    if not names:
        raise WaveformError(f"{path}: header has no Variables: section")
    flags = fields.get("flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise WaveformError(f"{path}: flags {fields.get('flags', '')!r}, only real data is read")
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: first vector is {names[0]!r}, not time (not a transient)")
    points = _count(fields, "no. points", path)
    if points < 2:
        raise WaveformError(f"{path}: header says {points} points")
    return names, points


def _count(fields, key, path):
    value = fields.get(key)
    if value is None or not re.fullmatch(r"\d+", value):
        raise WaveformError(f"{path}: header has no valid {key!r} line (found {value!r})")
    return int(value)


def _binary(raw, position, names, points, path):
    width = len(names)
    needed = points * width * 8
    body = raw[position:]
    if len(body) < needed:
        found = len(body) // (width * 8)
        raise WaveformError(f"{path}: truncated, header says {points} points, file holds {found}")
    # ngspice ends a binary file with the last point, so any byte after it is refused
    rest = body[needed:]
    if rest:
        raise WaveformError(f"{path}: {len(rest)} unexpected bytes after {points} points")
    return np.frombuffer(body[:needed], dtype="<f8").reshape(points, width).copy()


def _ascii(raw, position, names, points, path):
    tokens = raw[position:].decode("latin-1").split()
    width = len(names) + 1
    if len(tokens) < points * width:
        found = len(tokens) // width
        raise WaveformError(f"{path}: truncated, header says {points} points, file holds {found}")
    if len(tokens) > points * width:
        raise WaveformError(f"{path}: unexpected values after {points} points")

    try:
        table = np.array(tokens, dtype=float).reshape(points, width)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed value in the data ({error})") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise WaveformError(f"{path}: point indices out of sequence")
    return table[:, 1:]


def read_raw(path):
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if not raw.strip():
        raise WaveformError(f"{path}: file is empty")

    lines, position = _header(raw, path)
    names, points = _parse_header(lines, path)
    if lines[-1].strip() == "Binary:":
        data = _binary(raw, position, names, points, path)
    else:
        data = _ascii(raw, position, names, points, path)

    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise WaveformError(f"{path}: {names[column]} is not finite at point {row}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: time is not increasing at point {row} "
                            f"({data[row - 1, 0]:.6g} then {data[row, 0]:.6g})")
    return Waveform(names, data, path)


def bench_raw(path, name):
    """The raw file given on the command line, or NAME in the run folder signoff sets."""
    if path is not None:
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError(f"no --raw given and SIGNOFF_DIR is not set, so {name} cannot be found")
    return os.path.join(folder, name)
