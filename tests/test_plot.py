# ==============================================================================
# test_plot.py  Eye diagram picture tests
# ==============================================================================

import struct

import numpy as np
import pytest

from conftest import FIRST, PERIOD, nrz
from loustak.eye import analyse
from loustak.plot import eye_diagram
from loustak.prbs import prbs
from loustak.rawfile import WaveformError

SENT = prbs(7, 143)


def test_png_written(tmp_path):
    time, signal = nrz(SENT, 2.3 * PERIOD)
    eye = analyse(time, signal, SENT, PERIOD, FIRST, settle=16)
    path = tmp_path / "eye.png"
    instant = FIRST + eye.latency + eye.phase
    eye_diagram(time, signal, PERIOD, instant, FIRST + 18 * PERIOD, FIRST + 145 * PERIOD,
                path, "PRBS7 at 10 Gb/s")

    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert (width, height) == (600, 400)
    assert len(data) < 60_000


def test_noisy_png_stays_small(tmp_path):
    time, signal = nrz(SENT, 2.3 * PERIOD, extra=40_000)
    noisy = signal + np.random.default_rng(3).normal(0, 0.3, signal.size)
    path = tmp_path / "noisy.png"
    eye_diagram(time, noisy, PERIOD, FIRST + 2.8 * PERIOD, FIRST + 18 * PERIOD,
                FIRST + 145 * PERIOD, path, "Noisy PRBS7")
    assert len(path.read_bytes()) < 60_000


def test_bad_windows(tmp_path):
    time, signal = nrz(SENT, 2.3 * PERIOD)
    with pytest.raises(ValueError):
        eye_diagram(time, signal, PERIOD, FIRST, FIRST, FIRST + 1.5 * PERIOD,
                    tmp_path / "short.png", "short")
    with pytest.raises(WaveformError):
        eye_diagram(time, signal, PERIOD, FIRST, FIRST, time[-1] + PERIOD,
                    tmp_path / "late.png", "late")
    assert not (tmp_path / "short.png").exists()
