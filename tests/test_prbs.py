# ==============================================================================
# test_prbs.py  PRBS generator and PWL source tests
# ==============================================================================

import pytest

from loustak.prbs import prbs, pwl


def longest_run(bits, value):
    longest = current = 0
    for bit in bits + bits:
        current = current + 1 if bit == value else 0
        longest = max(longest, current)
    return longest


# ------------------------------------------------------------------------------
# PRBS
# ------------------------------------------------------------------------------

def test_prbs7_first_bits():
    # The seed shifts out first (seven ones). Then s[n] = s[n-6] xor s[n-7]:
    # s7..s12 = 1 xor 1 = 0, s13 = s7 xor s6 = 1, s14..s18 = 0, s19 = s13 xor s12 = 1.
    assert prbs(7, 20) == [1] * 7 + [0] * 6 + [1] + [0] * 5 + [1]


def test_prbs7_period_and_balance():
    bits = prbs(7, 3 * 127)
    period = bits[:127]
    assert bits[127:254] == period and bits[254:] == period
    assert all(bits[shift:shift + 127] != period for shift in range(1, 127))
    assert period.count(1) == 64 and period.count(0) == 63
    assert longest_run(period, 1) == 7
    assert longest_run(period, 0) == 6


def test_prbs15_period_and_runs():
    length = 2 ** 15 - 1
    bits = prbs(15, length + 40)
    assert bits[length:] == bits[:40]
    assert bits[:length].count(1) == 2 ** 14
    assert longest_run(bits[:length], 1) == 15
    assert longest_run(bits[:length], 0) == 14
    assert prbs(15, 16) == [1] * 15 + [0]


def test_prbs_seed():
    assert prbs(7, 9, seed=0b1000000) == [1, 0, 0, 0, 0, 0, 0, 1, 0]
    assert prbs(7, 5, seed=0b1111111) == prbs(7, 5)


@pytest.mark.parametrize("order, seed", [(9, None), (31, None), (7, 0), (7, 128)])
def test_prbs_rejects(order, seed):
    with pytest.raises(ValueError):
        prbs(order, 10, seed=seed)


# ------------------------------------------------------------------------------
# PWL
# ------------------------------------------------------------------------------

def parse(points):
    words = points.split()
    return [float(word) for word in words[0::2]], words[1::2]


def test_pwl_points():
    times, values = parse(pwl([1, 0, 0, 1], 100e-12, 20e-12, "0", "{vcm+va}", 1e-9))
    expected = [0, 990e-12, 1010e-12, 1090e-12, 1110e-12, 1290e-12, 1310e-12, 1400e-12]
    assert times == pytest.approx(expected, abs=1e-16)
    assert values == ["0", "0", "{vcm+va}", "{vcm+va}", "0", "0", "{vcm+va}", "{vcm+va}"]


def test_pwl_femtosecond_resolution():
    times, _ = parse(pwl([1], 100e-12, 2e-15, "0", "1", 5e-6 + 1e-15))
    assert times[1:3] == pytest.approx([5e-6, 5e-6 + 2e-15], abs=1e-22)


def test_pwl_starts_low_and_holds():
    times, values = parse(pwl([0, 0, 1], 100e-12, 20e-12, "-1", "1", 10e-12))
    assert times == pytest.approx([0, 200e-12, 220e-12, 310e-12], abs=1e-16)
    assert values == ["-1", "-1", "1", "1"]


@pytest.mark.parametrize("bits, edge, start", [
    ([1, 0], 100e-12, 1e-9),     # edge as long as the bit
    ([1, 0], 0.0, 1e-9),
    ([1, 2], 20e-12, 1e-9),      # not a bit
    ([1, 0], 20e-12, 5e-12),     # half an edge before zero
])
def test_pwl_rejects(bits, edge, start):
    with pytest.raises(ValueError):
        pwl(bits, 100e-12, edge, "0", "1", start)
