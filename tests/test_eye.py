# ==============================================================================
# test_eye.py  Eye measurement tests on synthetic NRZ
# ==============================================================================

import math

import numpy as np
import pytest

from conftest import AMPLITUDE, EDGE, FIRST, PERIOD, nrz
from loustak.eye import EyeError, analyse
from loustak.prbs import prbs

SETTLE = 16
SENT   = prbs(7, SETTLE + 127)
RISE   = 3e-12      # offset of every rising edge
FALL   = -1.5e-12   # offset of every falling edge


def edge_offsets(bits):
    offsets = [0.0] * len(bits)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            offsets[index] = RISE if bits[index] else FALL
    return offsets


def judged_edges(bits):
    return [index for index in range(SETTLE + 1, len(bits)) if bits[index] != bits[index - 1]]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [0.37, 2.37, 5.61])
def test_timing(lag):
    offsets = edge_offsets(SENT)
    time, signal = nrz(SENT, lag * PERIOD, offsets=offsets)
    eye = analyse(time, signal, SENT, PERIOD, FIRST, settle=SETTLE)

    edges = judged_edges(SENT)
    mean_offset = sum(offsets[index] for index in edges) / len(edges)
    assert eye.bit_errors == 0
    assert eye.jitter == pytest.approx(RISE - FALL, abs=1e-16)
    assert eye.latency == pytest.approx(lag * PERIOD + mean_offset, abs=1e-16)
    assert sorted(eye.edges) == edges
    for index in edges:
        expected = FIRST + lag * PERIOD + index * PERIOD + offsets[index]
        assert eye.edges[index] == pytest.approx(expected, abs=1e-16)

    # Flat tops, so the opening is the full swing at the chosen phase
    assert eye.swing == pytest.approx(2 * AMPLITUDE, abs=1e-12)
    assert eye.opening == pytest.approx(2 * AMPLITUDE, abs=1e-12)
    assert EDGE / 2 + RISE - mean_offset < eye.phase < PERIOD - EDGE / 2 + FALL - mean_offset
    assert eye.bits == SENT[SETTLE:] and len(eye.samples) == 127


def test_levels():
    levels = []
    for index, bit in enumerate(SENT):
        if bit:
            levels.append(3.0 if index % 2 else 2.6)
        else:
            levels.append(-3.0 if index % 3 else -2.8)
    time, signal = nrz(SENT, 2.5 * PERIOD, levels=levels)
    eye = analyse(time, signal, SENT, PERIOD, FIRST, settle=SETTLE)

    judged = list(zip(SENT[SETTLE:], levels[SETTLE:]))
    ones = [level for bit, level in judged if bit]
    zeros = [level for bit, level in judged if not bit]
    assert eye.swing == pytest.approx(np.mean(ones) - np.mean(zeros), abs=1e-12)
    assert eye.opening == pytest.approx(5.4, abs=1e-12)
    assert eye.samples == pytest.approx([level for _, level in judged], abs=1e-12)


@pytest.mark.parametrize("order", ["early", "late"])
def test_worst_bit_in_both_orders(order):
    # Isolated bits, so that no phase near an edge lifts the weak bit
    judged = range(SETTLE, len(SENT))
    ones = [index for index in judged if SENT[index]]
    zeros = [index for index in judged if not SENT[index]]
    lone_ones = [index for index in ones[:-1] if SENT[index - 1] == SENT[index + 1] == 0]
    lone_zeros = [index for index in zeros[:-1] if SENT[index - 1] == SENT[index + 1] == 1]
    if order == "early":
        weak_one, weak_zero = lone_ones[0], lone_zeros[-1]
    else:
        weak_one, weak_zero = lone_ones[-1], lone_zeros[0]
    levels = [AMPLITUDE if bit else -AMPLITUDE for bit in SENT]
    levels[weak_one], levels[weak_zero] = 2.2, -2.5
    time, signal = nrz(SENT, 1.3 * PERIOD, levels=levels)
    eye = analyse(time, signal, SENT, PERIOD, FIRST, settle=SETTLE)
    assert eye.opening == pytest.approx(2.2 + 2.5, abs=1e-12)
    expected_swing = (sum(levels[index] for index in ones) / len(ones)
                      - sum(levels[index] for index in zeros) / len(zeros))
    assert eye.swing == pytest.approx(expected_swing, abs=1e-12)


def test_bit_errors_counted_after_settle():
    received = list(SENT)
    for index in (3, 10, 40, 41, 100):
        received[index] ^= 1
    time, signal = nrz(received, 2.2 * PERIOD)
    eye = analyse(time, signal, SENT, PERIOD, FIRST, settle=SETTLE)
    assert eye.bit_errors == 3
    assert eye.opening < 0
    assert math.isinf(eye.jitter)


def test_inverted_output_fails():
    time, signal = nrz(SENT, 2.2 * PERIOD)
    eye = analyse(time, -signal, SENT, PERIOD, FIRST, settle=SETTLE)
    assert eye.bit_errors > 40
    assert eye.opening < 0


def test_given_phase_and_latency():
    time, signal = nrz(SENT, 2.4 * PERIOD, offsets=edge_offsets(SENT))
    reference = analyse(time, signal, SENT, PERIOD, FIRST, settle=SETTLE)
    shifted_time, shifted = nrz(SENT, 2.4 * PERIOD + 4e-12, seed=7)
    eye = analyse(shifted_time, 0.9 * shifted, SENT, PERIOD, FIRST, settle=SETTLE,
                  phase=reference.phase, latency=reference.latency)
    assert eye.phase == reference.phase and eye.latency == reference.latency
    instants = FIRST + reference.latency + np.arange(SETTLE, len(SENT)) * PERIOD + reference.phase
    assert eye.samples == pytest.approx(list(np.interp(instants, shifted_time, 0.9 * shifted)))
    assert eye.opening == pytest.approx(0.9 * 2 * AMPLITUDE, abs=1e-12)


def test_latency_just_above_zero():
    time, signal = nrz(SENT, 1e-12, offsets=[-2e-12 if index % 2 else 0.0
                                             for index in range(len(SENT))])
    eye = analyse(time, signal, SENT, PERIOD, FIRST, settle=SETTLE)
    assert eye.bit_errors == 0
    assert abs(eye.latency) < 2e-12


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_no_crossing():
    time = np.linspace(0, 30e-9, 1000)
    with pytest.raises(EyeError, match="cross"):
        analyse(time, np.full_like(time, 1.0), SENT, PERIOD, FIRST, settle=SETTLE)


def test_too_few_judged_bits():
    time, signal = nrz(SENT[:20], 1.5 * PERIOD)
    with pytest.raises(EyeError, match="judged bits"):
        analyse(time, signal, SENT[:20], PERIOD, FIRST, settle=13)


def test_window_not_covered():
    time, signal = nrz(SENT, 2.5 * PERIOD)
    keep = time < FIRST + 100 * PERIOD
    with pytest.raises(EyeError, match="cover"):
        analyse(time[keep], signal[keep], SENT, PERIOD, FIRST, settle=SETTLE)


@pytest.mark.parametrize("change", ["length", "nan", "backwards", "bits"])
def test_garbled_input(change):
    time, signal = nrz(SENT, 2.5 * PERIOD)
    sent = list(SENT)
    if change == "length":
        signal = signal[:-1]
    elif change == "nan":
        signal = signal.copy()
        signal[500] = np.nan
    elif change == "backwards":
        time = time.copy()
        time[[100, 101]] = time[[101, 100]]
    else:
        sent[20] = 2
    with pytest.raises(EyeError):
        analyse(time, signal, sent, PERIOD, FIRST, settle=SETTLE)
