# ==============================================================================
# rawfile.py  Reader for ngspice raw waveform files
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file, vector or window that cannot be measured."""


def canonical(name):
    """Key shared by the spellings n, v(n) and v#branch, i(v)."""
    key = name.strip().lower()
    match = re.fullmatch(r"([vi])\((.+)\)", key)
    if match:
        kind, inner = match.groups()
        key = inner.strip() if kind == "v" else inner.strip() + "#branch"
    return key


@dataclass
class Waveforms:
    time: np.ndarray
    names: list
    vectors: dict = field(repr=False)
    source: str = ""
    title: str = ""
    plot: str = ""

    def get(self, name):
        key = canonical(name)
        if key == "time":
            return self.time
        try:
            return self.vectors[key]
        except KeyError:
            raise WaveformError(f"{self.source}: no vector {name!r}") from None

    def has(self, name):
        key = canonical(name)
        return key == "time" or key in self.vectors


def checked(time, values, error=None):
    """Both arrays as float, one-dimensional, of one length, finite, on a rising time axis."""
    error = error or WaveformError
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise error("time and values must be 1-D arrays of one length, 2 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise error("time or values hold NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise error("time axis is not monotonic")
    return time, values


def read(path):
    """First plot of an ngspice raw file, binary or ascii, real data only.

    Later plots in the same file are parsed, so that garbage fails, but not returned.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror or error}") from None
    if not data.strip():
        raise WaveformError(f"{path}: empty file")

    plots = []
    offset = 0
    while offset < len(data):
        plots.append(_plot(data, offset, path))
        offset = plots[-1].pop("end")
        while offset < len(data) and data[offset] in b" \t\r\n":
            offset += 1

    first = plots[0]
    return Waveforms(time=first["scale"], names=first["names"], vectors=first["vectors"],
                     source=str(path), title=first["title"], plot=first["plot"])


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def _line(data, offset, path):
    end = data.find(b"\n", offset)
    if end < 0:
        raise WaveformError(f"{path}: header ends before its data")
    try:
        text = data[offset:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: garbled header near byte {offset}") from None
    return text, end + 1


def _integer(header, key, path):
    try:
        value = int(header[key])
    except KeyError:
        raise WaveformError(f"{path}: header has no '{key}' line") from None
    except ValueError:
        raise WaveformError(f"{path}: bad '{key}' value {header[key]!r}") from None
    if value < 0:
        raise WaveformError(f"{path}: negative '{key}'")
    return value


def _plot(data, offset, path):
    header = {}
    variables = []

    while True:
        text, offset = _line(data, offset, path)
        if not text.strip():
            continue
        key, colon, value = text.partition(":")
        key = key.strip().lower()
        if not colon:
            raise WaveformError(f"{path}: unparsed header line {text!r}")

        if key == "variables":
            count = _integer(header, "no. variables", path)
            pending = [value] if value.strip() else []
            while len(pending) < count:
                text, offset = _line(data, offset, path)
                if text.strip():
                    pending.append(text)
            for index, entry in enumerate(pending):
                words = entry.split()
                if len(words) < 3 or words[0] != str(index):
                    raise WaveformError(f"{path}: bad variable line {entry.strip()!r}")
                variables.append(words[1])
            continue

        if key in ("binary", "values"):
            break
        header[key] = value.strip()

    count = _integer(header, "no. variables", path)
    points = _integer(header, "no. points", path)
    flags = header.get("flags", "").lower().split()
    if "complex" in flags:
        raise WaveformError(f"{path}: complex data is not supported")
    if "real" not in flags:
        raise WaveformError(f"{path}: flags {header.get('flags')!r} are not 'real'")
    if count < 1 or len(variables) != count:
        raise WaveformError(f"{path}: header lists no variables")
    if points < 1:
        raise WaveformError(f"{path}: no points")

    if key == "binary":
        size = points * count * 8
        if len(data) - offset < size:
            raise WaveformError(f"{path}: truncated, {len(data) - offset} of {size} data bytes")
        table = np.frombuffer(data, dtype="<f8", count=points * count, offset=offset)
        table = table.reshape(points, count).copy()
        offset += size
    else:
        table, offset = _ascii_values(data, offset, points, count, path)

    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: data holds NaN or infinite values")

    # Scale and vectors
    scale = table[:, 0]
    if variables[0].lower() == "time" and np.any(np.diff(scale) < 0):
        raise WaveformError(f"{path}: time axis is not monotonic")
    vectors = {}
    for column, name in enumerate(variables[1:], start=1):
        key = canonical(name)
        if key in vectors:
            raise WaveformError(f"{path}: vector {name!r} appears twice")
        vectors[key] = table[:, column]

    return {"scale": scale, "names": variables[1:], "vectors": vectors, "end": offset,
            "title": header.get("title", ""), "plot": header.get("plotname", "")}


# ------------------------------------------------------------------------------
# Ascii values
# ------------------------------------------------------------------------------

def _ascii_values(data, offset, points, count, path):
    needed = points * (count + 1)
    tokens = []
    while len(tokens) < needed:
        if offset >= len(data):
            raise WaveformError(f"{path}: truncated, {len(tokens)} of {needed} ascii values")
        end = data.find(b"\n", offset)
        end = len(data) if end < 0 else end
        tokens.extend(data[offset:end].split())
        offset = end + 1
    if len(tokens) != needed:
        raise WaveformError(f"{path}: garbled ascii values")

    rows = [tokens[index:index + count + 1] for index in range(0, needed, count + 1)]
    try:
        if any(int(row[0]) != number for number, row in enumerate(rows)):
            raise WaveformError(f"{path}: ascii points out of order")
        table = np.array([[float(value) for value in row[1:]] for row in rows])
    except ValueError:
        raise WaveformError(f"{path}: garbled ascii values") from None
    return table, offset
