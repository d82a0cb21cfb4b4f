# ==============================================================================
# test_rawfile.py  ngspice raw file reader tests
# ==============================================================================

import math
import numpy as np
import pytest

from loustak.rawfile import WaveformError, read

BINARY = "rc_pwl.raw"
ASCII  = "rc_pwl_ascii.raw"


@pytest.fixture
def case(rc_case):
    """Path of one of the raw files that ngspice wrote from the RC case deck."""
    return lambda name: rc_case / name


def step_response(moment):
    """Output of the 1 ns RC for the 0 to 1 V ramp from 1.0 to 1.1 ns."""
    start, rise, tau = 1e-9, 0.1e-9, 1e-9
    return 1 - tau / rise * (math.exp(-(moment - start - rise) / tau)
                             - math.exp(-(moment - start) / tau))


# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", [BINARY, ASCII])
def test_rc_known_answer(case, path):
    waves = read(case(path))
    assert waves.names == ["v(out)", "i(v1)"]
    assert waves.time[0] == 0 and waves.time[-1] == pytest.approx(6e-9)
    steps = np.diff(waves.time)
    assert steps.max() > 10 * steps.min()
    for moment in (2e-9, 3e-9, 5e-9):
        output = np.interp(moment, waves.time, waves.get("out"))
        assert output == pytest.approx(step_response(moment), abs=2e-4)
        current = np.interp(moment, waves.time, waves.get("i(v1)"))
        assert current == pytest.approx(-(1 - step_response(moment)) / 1e3, abs=2e-7)


def test_binary_and_ascii_agree(case):
    binary, ascii = read(case(BINARY)), read(case(ASCII))
    assert np.allclose(binary.time, ascii.time, rtol=1e-14, atol=0)
    assert np.allclose(binary.get("v(out)"), ascii.get("v(out)"), rtol=1e-12, atol=1e-15)


def test_name_spellings(case):
    waves = read(case(BINARY))
    assert waves.get("V(OUT)") is waves.get("out")
    assert waves.get("i(v1)") is waves.get("V1#BRANCH")
    assert waves.get("time") is waves.time
    assert waves.has("v(out)") and not waves.has("v(in)")
    with pytest.raises(WaveformError, match="nowhere"):
        waves.get("v(nowhere)")


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def write(tmp_path, data, name="bad.raw"):
    path = tmp_path / name
    path.write_bytes(data)
    return path


def test_missing_and_empty(tmp_path):
    with pytest.raises(WaveformError):
        read(tmp_path / "absent.raw")
    with pytest.raises(WaveformError, match="empty"):
        read(write(tmp_path, b""))


@pytest.mark.parametrize("source", [BINARY, ASCII])
def test_truncated(tmp_path, case, source):
    data = case(source).read_bytes()
    with pytest.raises(WaveformError, match="truncated"):
        read(write(tmp_path, data[:-100]))
    cut = data.index(b"Variables:\n")
    with pytest.raises(WaveformError):
        read(write(tmp_path, data[:cut + 20]))


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 134", b"No. Points: many"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"Flags: real", b"Flags: complex"),
    (b"Flags: real", b"Flags: nokit"),
    (b"Plotname:", b"Plotname"),
    (b"\t1\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage"),
    (b"Binary:", b"Binery:"),
])
def test_wrong_header(tmp_path, case, old, new):
    data = case(BINARY).read_bytes()
    assert old in data
    with pytest.raises(WaveformError):
        read(write(tmp_path, data.replace(old, new, 1)))


def test_garbled_ascii_value(tmp_path, case):
    data = case(ASCII).read_bytes()
    start = data.index(b"Values:")
    position = data.index(b"e-", start + 40)
    with pytest.raises(WaveformError, match="garbled"):
        read(write(tmp_path, data[:position] + b"x-" + data[position + 2:]))


def test_garbage_bytes(tmp_path):
    with pytest.raises(WaveformError):
        read(write(tmp_path, bytes(range(256)) * 8))


def test_nan_in_data(tmp_path, case):
    data = bytearray(case(BINARY).read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8:start + 16] = np.array([np.nan], dtype="<f8").tobytes()
    with pytest.raises(WaveformError, match="NaN"):
        read(write(tmp_path, bytes(data)))
