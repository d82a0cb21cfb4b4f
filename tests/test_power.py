# ==============================================================================
# test_power.py  Time-weighted mean and rail power tests
# ==============================================================================

import numpy as np
import pytest

from loustak.power import mean, rail_power
from loustak.rawfile import WaveformError

# Crowded early samples, so a plain sample average is biased
TIME = np.array([0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.5, 1.0])


def test_mean_of_ramp_on_uneven_axis():
    values = 2 * TIME + 1
    assert mean(TIME, values, 0.0, 1.0) == pytest.approx(2.0, abs=1e-12)
    assert mean(TIME, values, 0.025, 0.7) == pytest.approx(2 * 0.3625 + 1, abs=1e-12)
    assert np.mean(values) != pytest.approx(2.0, abs=0.1)


def test_mean_of_step():
    time = np.array([0.0, 0.1, 0.2, 0.25, 0.25 + 1e-9, 2.0])
    values = np.array([0.0, 0.0, 0.0, 0.0, 4.0, 4.0])
    expected = (4.0 * 1e-9 / 2 + 4.0 * (2.0 - 0.25 - 1e-9)) / 2.0
    assert mean(time, values, 0.0, 2.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("first, second", [((1.2, 10e-3), (3.6, -5e-3)),
                                           ((3.6, -5e-3), (1.2, 10e-3))])
def test_rail_power_opposite_signs(first, second):
    rails = [(volts, np.full_like(TIME, current)) for volts, current in (first, second)]
    assert rail_power(TIME, rails, 0.1, 0.9) == pytest.approx(1.2 * 10e-3 + 3.6 * 5e-3, rel=1e-12)


def test_rail_power_of_pulsed_current():
    # The samples ramp the current from 0.05 to 0.5 s, which counts half
    current = np.where(TIME < 0.5, 0.0, -20e-3)
    expected = 2.4 * 20e-3 * (0.5 + 0.45 / 2)
    assert rail_power(TIME, [(2.4, current)], 0.0, 1.0) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("start, stop, error", [
    (-0.1, 0.5, WaveformError),
    (0.2, 1.5, WaveformError),
    (0.6, 0.4, ValueError),
    (0.5, 0.5, ValueError),
])
def test_bad_window(start, stop, error):
    with pytest.raises(error):
        mean(TIME, TIME, start, stop)


def test_bad_values():
    values = TIME.copy()
    values[3] = np.nan
    with pytest.raises(WaveformError):
        mean(TIME, values, 0.0, 1.0)
    with pytest.raises(WaveformError):
        mean(TIME, TIME[:-1], 0.0, 0.5)
    with pytest.raises(ValueError):
        rail_power(TIME, [], 0.0, 1.0)
