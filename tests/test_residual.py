# ============================================================================
# test_residual.py    Balance searches against a sampler of known offset
# ============================================================================

import pytest

from duras.residual import (Observation, SearchError, decision_balance, detector_balance,
                            residual, staircase_levels)


class Sampler:
    """A slice with an input offset and one flag threshold per polarity.

    A decision is slow when its overdrive lies below the threshold of its
    polarity. Every probe is counted.
    """

    def __init__(self, offset, threshold_one=0.020, threshold_zero=0.020, invert=False):
        self.offset = offset
        self.threshold_one = threshold_one
        self.threshold_zero = threshold_zero
        self.invert = invert
        self.runs = 0

    def half(self, level):
        overdrive = level - self.offset
        decision = int(overdrive > 0) ^ int(self.invert)
        threshold = self.threshold_one if overdrive > 0 else self.threshold_zero
        return decision, int(abs(overdrive) < threshold)

    def observe(self, level):
        high_decision, high_slow = self.half(level + 0.030)
        low_decision, low_slow = self.half(level - 0.030)
        return Observation(level, high_decision, low_decision, high_slow, low_slow)

    def probe(self, level):
        self.runs += 1
        return self.observe(level)

    def staircase(self, levels):
        return [self.observe(level) for level in levels]


def balances(sampler, centre=0.0):
    coarse = sampler.staircase(staircase_levels(centre, 0.060, 49))
    decision = decision_balance(coarse, sampler.probe)
    fine = sampler.staircase(staircase_levels(decision, 0.030, 25))
    return decision, detector_balance(fine, sampler.probe, decision)


@pytest.mark.parametrize("offset", [0.0042, -0.0042, 0.0173, -0.0211])
def test_decision_balance_finds_a_known_offset_of_either_sign(offset):
    decision, detector = balances(Sampler(offset))
    assert decision == pytest.approx(offset, abs=0.1e-3)
    assert detector == pytest.approx(offset, abs=0.1e-3)


def test_search_is_bounded_by_count():
    sampler = Sampler(0.003)
    balances(sampler)
    assert sampler.runs == 4 * 5


@pytest.mark.parametrize("one, zero", [(0.024, 0.018), (0.018, 0.024)])
def test_detector_balance_follows_unequal_thresholds_in_both_orders(one, zero):
    decision, detector = balances(Sampler(0.002, threshold_one=one, threshold_zero=zero))
    assert decision == pytest.approx(0.002, abs=0.1e-3)
    assert detector - decision == pytest.approx((one - zero) / 2, abs=0.1e-3)


def test_residual_adds_one_step_to_the_distance():
    assert residual(0.0010, 0.0025, 0.00122) == pytest.approx(0.00272)
    assert residual(0.0025, 0.0010, 0.00122) == pytest.approx(0.00272)
    with pytest.raises(SearchError):
        residual(0.0, 0.001, 0.0)


def test_a_staircase_without_the_edge_fails():
    sampler = Sampler(0.045)
    coarse = sampler.staircase(staircase_levels(-0.040, 0.010, 11))
    with pytest.raises(SearchError, match="no edge"):
        decision_balance(coarse, sampler.probe)


def test_an_inverted_input_fails():
    sampler = Sampler(0.002, invert=True)
    coarse = sampler.staircase(staircase_levels(0.0, 0.060, 49))
    with pytest.raises(SearchError):
        decision_balance(coarse, sampler.probe)


def test_flags_that_flicker_fail():
    sampler = Sampler(0.0)
    fine = sampler.staircase(staircase_levels(0.0, 0.030, 25))
    garbled = [Observation(o.level, o.high_decision, o.low_decision, k % 2, o.low_slow)
               for k, o in enumerate(fine)]
    with pytest.raises(SearchError, match="not monotone"):
        detector_balance(garbled, sampler.probe, 0.0)


def test_flags_that_never_set_fail():
    sampler = Sampler(0.0, threshold_one=0.0, threshold_zero=0.0)
    fine = sampler.staircase(staircase_levels(0.0, 0.030, 25))
    with pytest.raises(SearchError, match="no edge"):
        detector_balance(fine, sampler.probe, 0.0)
