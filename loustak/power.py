# ==============================================================================
# power.py  Time-weighted means and rail power
# ==============================================================================

import numpy as np

from .rawfile import WaveformError, checked


def window(time, values, start, stop):
    """Samples inside [start, stop], with the ends interpolated."""
    time, values = checked(time, values)
    if not start <= stop:
        raise ValueError(f"window start {start} is after its stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s is outside the waveform "
                            f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def mean(time, values, start, stop):
    """Mean over [start, stop] by trapezoid integration on the real time axis."""
    if not start < stop:
        raise ValueError(f"window start {start} is not before its stop {stop}")
    moments, clipped = window(time, values, start, stop)
    return float(np.trapezoid(clipped, moments) / (stop - start))


def rail_power(time, rails, start, stop):
    """Sum over rails of volts times the magnitude of the mean current, in watts."""
    rails = list(rails)
    if not rails:
        raise ValueError("no rails given")
    return float(sum(abs(volts * mean(time, current, start, stop)) for volts, current in rails))
