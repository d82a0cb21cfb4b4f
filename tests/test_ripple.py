# ==============================================================================
# test_ripple.py  Added jitter and eye loss tests
# ==============================================================================

import pytest

from conftest import FIRST, PERIOD, nrz
from loustak.eye import Eye, analyse
from loustak.prbs import prbs
from loustak.ripple import added_jitter, edges_apart, eye_loss

SETTLE = 16
SENT   = prbs(7, SETTLE + 127)


def eye(samples, bits, phase=30e-12, latency=200e-12):
    ones = [value for value, bit in zip(samples, bits) if bit]
    zeros = [value for value, bit in zip(samples, bits) if not bit]
    return Eye(bit_errors=0, swing=sum(ones) / len(ones) - sum(zeros) / len(zeros),
               opening=min(ones) - max(zeros), jitter=0.0, latency=latency, phase=phase,
               edges={}, samples=list(samples), bits=list(bits))


# ------------------------------------------------------------------------------
# Added jitter
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shifts", [(2e-12, -1e-12, 0.5e-12), (0.5e-12, -1e-12, 2e-12)])
def test_added_jitter_known(shifts):
    reference = {3: 1.0e-9, 5: 1.2e-9, 9: 1.6e-9}
    rippled = {index: moment + shift for (index, moment), shift in zip(reference.items(), shifts)}
    assert added_jitter(reference, rippled) == pytest.approx(3e-12, abs=1e-18)


def test_added_jitter_sees_spared_extremes():
    # Both runs have 4 ps of jitter, yet every edge but one moved
    reference = {1: 0.0, 2: 1e-10 + 2e-12, 3: 2e-10 - 2e-12}
    rippled = {1: 0.0, 2: 1e-10 - 2e-12, 3: 2e-10 + 2e-12}
    assert added_jitter(reference, rippled) == pytest.approx(8e-12, abs=1e-18)


def test_added_jitter_needs_same_edges():
    with pytest.raises(ValueError, match="differ"):
        added_jitter({1: 0.0, 2: 1e-10}, {1: 0.0, 3: 3e-10})
    with pytest.raises(ValueError):
        added_jitter({}, {})


# ------------------------------------------------------------------------------
# Eye loss
# ------------------------------------------------------------------------------

BITS = [1, 0, 1, 0, 1, 1, 0, 0]
FLAT = [3.0, -3.0, 3.0, -3.0, 3.0, 3.0, -3.0, -3.0]


@pytest.mark.parametrize("order", [1, -1])
def test_eye_loss_known(order):
    # Ones move by -0.2 and +0.1 V, zeros by +0.4 and -0.3 V, in either order
    changes = [-0.2, 0.4, 0.1, -0.3, 0.0, 0.0, 0.0, 0.0]
    if order < 0:
        changes = [0.1, -0.3, -0.2, 0.4, 0.0, 0.0, 0.0, 0.0]
    rippled = [value + change for value, change in zip(FLAT, changes)]
    loss = eye_loss(eye(FLAT, BITS), eye(rippled, BITS))
    assert loss == pytest.approx(1 - (6.0 - 0.2 - 0.4) / 6.0, abs=1e-12)


def test_eye_loss_ignores_helpful_changes():
    rippled = [value + (0.3 if bit else -0.3) for value, bit in zip(FLAT, BITS)]
    assert eye_loss(eye(FLAT, BITS), eye(rippled, BITS)) == pytest.approx(0.0, abs=1e-12)


def test_eye_loss_refuses_mismatch():
    reference = eye(FLAT, BITS)
    with pytest.raises(ValueError, match="phase"):
        eye_loss(reference, eye(FLAT, BITS, phase=40e-12))
    with pytest.raises(ValueError, match="phase"):
        eye_loss(reference, eye(FLAT, BITS, latency=210e-12))
    with pytest.raises(ValueError, match="bits"):
        eye_loss(reference, eye(FLAT[1:] + FLAT[:1], BITS[1:] + BITS[:1]))
    closed = [value * (-1 if index == 0 else 1) for index, value in enumerate(FLAT)]
    with pytest.raises(ValueError, match="closed"):
        eye_loss(eye(closed, BITS), eye(closed, BITS))


# ------------------------------------------------------------------------------
# With the eye measurement
# ------------------------------------------------------------------------------

def test_rippled_runs_against_reference():
    levels = [3.0 if bit else -3.0 for bit in SENT]
    time, signal = nrz(SENT, 2.3 * PERIOD, levels=levels)
    reference = analyse(time, signal, SENT, PERIOD, FIRST, settle=SETTLE)

    # Edges moved by +1.5 or -0.5 ps by index, the levels untouched
    shifts = [1.5e-12 if index % 3 == 0 else -0.5e-12 for index in range(len(SENT))]
    time, signal = nrz(SENT, 2.3 * PERIOD, levels=levels, offsets=shifts, seed=5)
    moved = analyse(time, signal, SENT, PERIOD, FIRST, settle=SETTLE,
                    phase=reference.phase, latency=reference.latency)
    assert added_jitter(reference.edges, moved.edges) == pytest.approx(2e-12, abs=1e-16)
    assert eye_loss(reference, moved) == pytest.approx(0.0, abs=1e-12)

    # One lone judged one sags 0.45 V and one lone zero rises 0.15 V
    lone_ones = [index for index in range(SETTLE + 1, len(SENT) - 1)
                 if SENT[index - 1:index + 2] == [0, 1, 0]]
    lone_zeros = [index for index in range(SETTLE + 1, len(SENT) - 1)
                  if SENT[index - 1:index + 2] == [1, 0, 1]]
    levels[lone_ones[2]], levels[lone_zeros[1]] = 2.55, -2.85
    time, signal = nrz(SENT, 2.3 * PERIOD, levels=levels, seed=9)
    sagged = analyse(time, signal, SENT, PERIOD, FIRST, settle=SETTLE,
                     phase=reference.phase, latency=reference.latency)
    assert eye_loss(reference, sagged) == pytest.approx((0.45 + 0.15) / 6.0, abs=1e-12)


def test_edges_apart_in_both_orders():
    reference = {1: 0.0, 2: 1.0, 5: 2.0}
    rippled = {1: 0.0, 3: 1.0, 5: 2.0}
    assert edges_apart(reference, rippled) == [2, 3]
    assert edges_apart(rippled, reference) == [2, 3]
    assert edges_apart(reference, dict(reference)) == []
