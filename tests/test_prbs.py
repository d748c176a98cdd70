# ============================================================================
# test_prbs.py    PRBS generator and PWL corner points
# ============================================================================

import numpy as np
import pytest

from duras.prbs import prbs, pwl_points


def longest_run(bits, value):
    best = run = 0
    for bit in bits:
        run = run + 1 if bit == value else 0
        best = max(best, run)
    return best


def test_prbs7_period_and_balance():
    bits = prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert longest_run(bits[:127], 1) == 7
    assert longest_run(bits, 0) == 6


def test_prbs7_ones_window_stays_in_27_to_37():
    bits = prbs(7, 127 * 3)
    counts = [bits[i:i + 64].sum() for i in range(len(bits) - 64)]
    assert min(counts) >= 27 and max(counts) <= 37


def test_unknown_order_and_zero_state_fail():
    with pytest.raises(ValueError):
        prbs(9, 10)
    with pytest.raises(ValueError):
        prbs(7, 10, seed=0)


def test_pwl_levels_follow_bits_and_amplitude():
    times, values = pwl_points([1, 0, 0, 1], 2e-9, [0.03, 0.03, 0.01, 0.01], 50e-12)
    assert values[0] == pytest.approx(0.03)
    assert values[-1] == pytest.approx(0.01)
    assert -0.03 in values and -0.01 in values
    assert times[1] == pytest.approx(2e-9) and times[2] == pytest.approx(2.05e-9)
