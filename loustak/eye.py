# ==============================================================================
# eye.py  Eye opening, swing and jitter of an NRZ output
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .rawfile import checked


class EyeError(Exception):
    """An eye that cannot be measured."""


@dataclass
class Eye:
    bit_errors: int
    swing: float
    opening: float
    jitter: float
    latency: float
    phase: float
    edges: dict
    samples: list
    bits: list


PHASES = 128    # sampling phases tried across one bit
LAGS    = 6     # whole-bit latencies tried


def crossings(time, signal):
    """Zero crossings by linear interpolation, with direction +1 rising, -1 falling."""
    high = signal >= 0
    index = np.nonzero(high[1:] != high[:-1])[0]
    before, after = signal[index], signal[index + 1]
    times = time[index] - before * (time[index + 1] - time[index]) / (after - before)
    return times, np.where(high[index + 1], 1, -1)


def analyse(time, signal, sent, period, first, settle=0, phase=None, latency=None):
    """Eye of `signal` against the bits `sent`, the first of them starting at `first`.

    Bit k is sampled at first + latency + k * period + phase. With `latency` given, the
    edges are matched to that grid and it is reported unchanged, otherwise it is the mean
    offset of the matched crossings. Jitter is infinite when an edge between differing
    judged bits has no crossing of the right direction within half a bit.
    """
    time, signal = _checked(time, signal)
    if period <= 0:
        raise EyeError("bit period must be positive")
    if any(bit not in (0, 1) for bit in sent):
        raise EyeError("sent bits must be 0 or 1")
    bits = [int(bit) for bit in sent]
    if settle < 0:
        raise EyeError("settle must not be negative")
    if len(bits) - settle < 8:
        raise EyeError(f"only {max(0, len(bits) - settle)} judged bits, 8 needed")
    values = np.array(bits[settle:], dtype=bool)
    if values.all() or not values.any():
        raise EyeError("judged bits hold only ones or only zeros")

    times, directions = crossings(time, signal)
    if times.size == 0:
        raise EyeError("signal never crosses zero")
    window = (first, period, settle, len(bits))

    # Latency and edges
    if latency is None:
        grid = _alignment(time, signal, times, values, window)
        edges, missing = _edges(times, directions, bits, window, grid)
        if edges:
            grid = _mean_offset(edges, first, period)
            edges, missing = _edges(times, directions, bits, window, grid)
        if edges:
            latency = _mean_offset(edges, first, period)
    else:
        edges, missing = _edges(times, directions, bits, window, latency)
    if not edges:
        raise EyeError("no zero crossing at any edge of the judged bits")
    offsets = [moment - (first + index * period) for index, moment in edges.items()]
    jitter = max(offsets) - min(offsets) if missing == 0 else math.inf

    # Sampling phase
    if not _covered(time, window, latency):
        raise EyeError("signal does not cover the judged bits")
    if phase is None:
        phases = np.arange(PHASES) * period / PHASES
        phase = float(phases[_best_phase(_sample(time, signal, window, latency, phases), values)])
    elif not 0 <= phase < period:
        raise EyeError("phase must lie within one bit")
    samples = _sample(time, signal, window, latency, np.array([phase]))[0]

    ones, zeros = samples[values], samples[~values]
    return Eye(bit_errors=int(np.count_nonzero((samples > 0) != values)),
               swing=float(ones.mean() - zeros.mean()),
               opening=float(ones.min() - zeros.max()),
               jitter=float(jitter), latency=float(latency), phase=float(phase),
               edges=edges, samples=[float(value) for value in samples],
               bits=bits[settle:])


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _checked(time, signal):
    return checked(time, signal, EyeError)


def _covered(time, window, grid):
    first, period, settle, count = window
    return time[0] <= first + grid + settle * period and first + grid + count * period <= time[-1]


def _sample(time, signal, window, grid, phases):
    first, period, settle, count = window
    instants = first + grid + np.arange(settle, count) * period
    return np.interp(instants[None, :] + phases[:, None], time, signal)


def _openings(samples, values):
    return samples[:, values].min(axis=1) - samples[:, ~values].max(axis=1)


def _errors(samples, values):
    return np.count_nonzero((samples > 0) != values[None, :], axis=1)


def _best_phase(samples, values):
    """Phase of fewest errors and then widest opening, the middle of a run of ties.

    Errors come first so that a closed eye is still sampled where most bits are right.
    """
    errors = _errors(samples, values)
    openings = np.where(errors == errors.min(), _openings(samples, values), -np.inf)
    best = openings.max()
    good = openings >= best - 1e-9 * max(1.0, abs(best))
    if good.all():
        return len(good) // 2
    shift = int(np.argmin(good))
    rolled = np.roll(good, -shift)
    longest, middle, start = 0, 0, None
    for index, flag in enumerate(list(rolled) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > longest:
                longest, middle = index - start, start + (index - start - 1) // 2
            start = None
    return (middle + shift) % len(good)


def _alignment(time, signal, times, values, window):
    """Latency grid, from the crossings' mean phase and the whole-bit lag of fewest errors.

    A lag of -1 is tried as well, so that a latency just above zero whose crossings
    average to a fraction just below one bit is still found.
    """
    first, period, settle, count = window
    later = times[times >= first]
    if later.size == 0:
        raise EyeError("no zero crossing after the first bit")
    angle = 2 * np.pi * (later - first) / period
    fraction = (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)) % 1.0

    phases = np.arange(PHASES) * period / PHASES
    best = None
    for lag in range(-1, LAGS):
        grid = (fraction + lag) * period
        if grid < -period / 2 or not _covered(time, window, grid):
            continue
        samples = _sample(time, signal, window, grid, phases)
        errors = _errors(samples, values)
        fewest = int(errors.min())
        rank = (fewest, -float(_openings(samples, values)[errors == fewest].max()))
        if best is None or rank < best[0]:
            best = (rank, grid)
    if best is None:
        raise EyeError("signal does not cover the judged bits at any latency")
    return best[1]


def _edges(times, directions, bits, window, grid):
    """Crossing nearest each ideal edge between differing judged bits, and the count missed."""
    first, period, settle, count = window
    edges, missing = {}, 0
    pools = {1: times[directions == 1], -1: times[directions == -1]}
    for index in range(settle + 1, count):
        if bits[index] == bits[index - 1]:
            continue
        pool = pools[1 if bits[index] else -1]
        ideal = first + grid + index * period
        position = int(np.searchsorted(pool, ideal))
        near = [pool[spot] for spot in (position - 1, position) if 0 <= spot < pool.size]
        near = [moment for moment in near if abs(moment - ideal) < period / 2]
        if near:
            edges[index] = float(min(near, key=lambda moment: abs(moment - ideal)))
        else:
            missing += 1
    return edges, missing


def _mean_offset(edges, first, period):
    return float(np.mean([moment - (first + index * period) for index, moment in edges.items()]))
