# ============================================================================
# test_residual_bench.py    Stimulus, decoding and staircases of the residual bench
# ============================================================================

import numpy as np
import pytest
from waves import logic_steps

from duras.decoder import WaveformError
from duras.residual import SQUARE, Observation
from duras.spice import SimulationError
from duras.residual_bench import (BIT_TIME, FIRST_EDGE, LEVEL_PAIRS, bias_time, capture_times,
                                  code_bits,
                                  edge_levels, extension, frozen_codes, gap_levels,
                                  missing_sides, nodeset_lines, observations, pwl_corners,
                                  read_edges, rounded_mean, same_sample, square_values,
                                  stop_time, window_levels)
from duras.stimuli import LockRecord

SUPPLY = 1.2
RECORD = LockRecord("test", bit_time=2e-9, channel_speed=1)


def held(time, starts, values):
    return logic_steps(time, starts, values, SUPPLY)


def clock_wave(time, edges, lag=100e-12):
    rises = FIRST_EDGE + lag + BIT_TIME * np.arange(edges)
    starts = np.sort(np.concatenate([[0.0], rises, rises + BIT_TIME / 2]))
    return held(time, starts, [0] + [1, 0] * edges)


class Sampler:
    """Ideal slice under the square: offset and one flag threshold."""

    def __init__(self, offset, threshold=0.040):
        self.offset = offset
        self.threshold = threshold

    def half(self, value):
        overdrive = value - self.offset
        return int(overdrive > 0), int(abs(overdrive) < self.threshold)

    def waves(self, levels, warmup=0, settle=600e-12):
        """bit and slow as the slice drives them, each settling some time after
        its edge, and clki at the logic, rising 100 ps after each edge."""
        values = square_values(levels, warmup=warmup)
        time = np.arange(0, stop_time(len(levels), warmup=warmup), 5e-12)
        starts = [0.0] + [FIRST_EDGE + k * BIT_TIME + settle for k in range(len(values))]
        decided = [self.half(value) for value in values]
        bit = held(time, starts, [0] + [d for d, _ in decided])
        slow = held(time, starts, [1] + [s for _, s in decided])
        return time, bit, slow, clock_wave(time, len(values) + 1)

    def staircase(self, levels):
        return [Observation(level, self.half(level + SQUARE)[0], self.half(level - SQUARE)[0],
                            self.half(level + SQUARE)[1], self.half(level - SQUARE)[1])
                for level in levels]


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
def test_mean_rounds_half_away_from_zero():
    assert rounded_mean([30, 31]) == 31
    assert rounded_mean([30, 30, 31]) == 30
    assert rounded_mean([-3, -4]) == -4


def test_code_bits_split_sign_and_magnitude():
    bits = code_bits(-5, 33)
    assert [bits[f"code_dn{k}"] for k in range(6)] == [1, 0, 1, 0, 0, 0]
    assert not any(bits[f"code_dp{k}"] for k in range(6))
    assert [bits[f"code_dly{k}"] for k in range(6)] == [1, 0, 0, 0, 0, 1]
    assert [code_bits(12, 0)[f"code_dp{k}"] for k in range(6)] == [0, 0, 1, 1, 0, 0]
    assert not any(code_bits(0, 0).values())


def test_codes_outside_their_range_fail():
    with pytest.raises(ValueError):
        code_bits(64, 0)
    with pytest.raises(ValueError):
        code_bits(0, 64)


# ----------------------------------------------------------------------------
# Stimulus and decoding
# ----------------------------------------------------------------------------
def test_each_level_holds_pairs_of_a_high_and_a_low_half():
    values = square_values([0.0, 0.010])
    assert len(values) == 4 * LEVEL_PAIRS
    assert values[:4] == pytest.approx([SQUARE, -SQUARE, SQUARE, -SQUARE])
    assert values[4:6] == pytest.approx([0.010 + SQUARE, 0.010 - SQUARE])


def test_warmup_pairs_lengthen_the_first_level():
    values = square_values([0.0, 0.010], warmup=3)
    assert len(values) == 4 * LEVEL_PAIRS + 6
    assert values[:10] == pytest.approx([SQUARE, -SQUARE] * 5)


def test_source_changes_half_a_period_after_each_edge():
    times, points = pwl_corners([0.03, -0.03, -0.03])
    assert times[0] == 0 and np.all(np.diff(times) >= 0)
    for bit, value in enumerate([0.03, -0.03, -0.03]):
        assert np.interp(FIRST_EDGE + bit * BIT_TIME, times, points) == pytest.approx(value)
    assert np.interp(FIRST_EDGE + 0.6 * BIT_TIME, times, points) == pytest.approx(-0.03)


def test_reads_are_the_last_pair_of_each_level_at_the_next_clki_edge():
    high, low = read_edges(3, warmup=2)
    edges = FIRST_EDGE + (4 + np.arange(3) * 2 * LEVEL_PAIRS + 2 * LEVEL_PAIRS - 2) * BIT_TIME
    assert high == pytest.approx(edges)
    assert low - high == pytest.approx(np.full(3, BIT_TIME))
    time = np.arange(0, stop_time(3, warmup=2), 5e-12)
    clock = clock_wave(time, 2 * (3 * LEVEL_PAIRS + 2) + 1)
    # clki at the logic crosses half the supply 10 ps into its 20 ps ramp
    captures = capture_times(time, clock, low, SUPPLY)
    assert captures == pytest.approx(low + BIT_TIME + 110e-12, abs=1e-12)
    assert captures[-1] < stop_time(3, warmup=2)


def test_a_missing_capture_edge_fails():
    time = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(WaveformError, match="capture edge"):
        capture_times(time, clock_wave(time, 3), [FIRST_EDGE + 4 * BIT_TIME], SUPPLY)


@pytest.mark.parametrize("settle, read", [(2.15e-9, "before"), (2.05e-9, "after")])
def test_flags_are_read_at_the_capture_edge(settle, read):
    # A change 40 ps after the capture edge is not seen, one 60 ps before it is.
    sampler = Sampler(0.0)
    levels = [0.0, 0.004]
    time, bit, slow, clock = sampler.waves(levels, settle=settle)
    found, _ = observations(levels, time, bit, slow, clock, SUPPLY, SUPPLY)
    expected = sampler.staircase(levels)
    if read == "after":
        assert found == expected
    else:
        assert found != expected


def test_bias_is_taken_as_far_before_the_last_edge_as_a_run_starts():
    last_edge = FIRST_EDGE + (2 * (2 * LEVEL_PAIRS + 3) - 1) * BIT_TIME
    assert last_edge - bias_time(2, warmup=3) == pytest.approx(FIRST_EDGE)


@pytest.mark.parametrize("offset", [0.0043, -0.0121])
def test_observations_follow_an_ideal_slice(offset):
    sampler = Sampler(offset)
    levels = window_levels(0.0)
    time, bit, slow, clock = sampler.waves(levels)
    assert observations(levels, time, bit, slow, clock, SUPPLY, SUPPLY) == \
        (sampler.staircase(levels), 0)
    time, bit, slow, clock = sampler.waves(levels, warmup=3)
    assert observations(levels, time, bit, slow, clock, SUPPLY, SUPPLY, 3) == \
        (sampler.staircase(levels), 0)


def test_a_flag_between_the_rails_is_read_at_half_supply_and_counted():
    levels = [0.0, 0.004]
    time, bit, slow, clock = Sampler(0.0).waves(levels)
    found, undecided = observations(levels, time, bit, np.full_like(slow, 0.55 * SUPPLY), clock,
                                    SUPPLY, SUPPLY)
    assert [o.high_slow for o in found] == [1, 1] and [o.low_slow for o in found] == [1, 1]
    assert undecided == 4


def test_a_short_waveform_fails():
    levels = [0.0, 0.004]
    time, bit, slow, clock = Sampler(0.0).waves(levels)
    with pytest.raises(WaveformError, match="capture edge"):
        observations(levels + [0.008], time, bit, slow, clock, SUPPLY, SUPPLY)


# ----------------------------------------------------------------------------
# Staircases
# ----------------------------------------------------------------------------
def test_window_covers_both_decision_edges_with_margin():
    levels = window_levels(0.002)
    assert min(levels) <= 0.002 - SQUARE - 0.010 + 1e-9
    assert max(levels) >= 0.002 + SQUARE + 0.010 - 1e-9
    assert np.diff(levels) == pytest.approx(np.full(len(levels) - 1, 0.004))


def test_edge_staircase_brackets_both_edges_of_a_nearby_balance():
    staircase = Sampler(0.0237).staircase(edge_levels(0.020))
    assert missing_sides(staircase) == []
    assert gap_levels(staircase) == []


def test_edges_beyond_the_staircase_ask_for_the_right_side():
    assert missing_sides(Sampler(0.025).staircase(window_levels(0.0))) == [1]
    assert missing_sides(Sampler(-0.025).staircase(window_levels(0.0))) == [-1]
    assert extension(Sampler(0.0).staircase([0.0, 0.004]), 1) == pytest.approx(
        [0.008, 0.012, 0.016, 0.020, 0.024])


def test_an_edge_between_clusters_is_filled_in():
    levels = edge_levels(0.020)
    staircase = Sampler(0.036).staircase(levels)
    gaps = gap_levels(staircase)
    inner = sorted(levels)[len(levels) // 2 - 1:len(levels) // 2 + 1]
    assert gaps and min(gaps) > inner[0] and max(gaps) < inner[1]
    levels = sorted([o.level for o in staircase] + gaps)
    assert max(np.diff(levels)) <= 0.004 + 1e-9


# ----------------------------------------------------------------------------
# Calibration record
# ----------------------------------------------------------------------------
def calibration_waves(trim, delays):
    """Trim pins holding one code, and delay pins stepping one code a bit."""
    time = np.arange(0, RECORD.decision_time(RECORD.last_bit) + RECORD.bit_time, 20e-12)
    magnitude = abs(trim)
    waves = {f"trim{k}": np.full_like(time, ((magnitude >> k) & 1) * SUPPLY) for k in range(6)}
    waves["trim6"] = np.full_like(time, (trim < 0) * SUPPLY)
    bits = np.arange(RECORD.last_bit + 1)
    starts = [0.0] + [RECORD.decision_time(bit) + RECORD.bit_time / 2 for bit in bits]
    codes = [32] + [delays[bit % len(delays)] for bit in bits]
    pins = [held(time, starts, [(code >> k) & 1 for code in codes]) for k in range(6)]
    return time, waves, pins


def test_delay_code_is_the_rounded_mean_before_freeze():
    time, waves, pins = calibration_waves(-9, [27, 28, 29, 30])
    assert frozen_codes(RECORD, time, waves, time, pins, SUPPLY) == (-9, 29)


def test_a_constant_delay_code_is_kept():
    time, waves, pins = calibration_waves(14, [41])
    assert frozen_codes(RECORD, time, waves, time, pins, SUPPLY) == (14, 41)


# ----------------------------------------------------------------------------
# Nodesets
# ----------------------------------------------------------------------------
def test_nodesets_skip_sourced_nodes_and_branches():
    log = "\n".join(["Initial Transient Solution", "--------------------------", "",
                     "Node                                   Voltage",
                     "----                                   -------",
                     "data_p                                   0.785",
                     "vdda                                       1.2",
                     "xslice.xbias.vcn                      0.681941",
                     "level_dp0                                    0",
                     "xslice.bit                               1.19",
                     "vdata_p#branch                   -3.4163e-12", "", "later 1"])
    assert nodeset_lines(log) == [".nodeset v(xslice.xbias.vcn)=0.681941 v(xslice.bit)=1.19"]
    assert nodeset_lines("no table here") == []


# ----------------------------------------------------------------------------
# Mismatch sample
# ----------------------------------------------------------------------------
def test_search_must_carry_the_calibrated_draw():
    draws = [0.0012, -0.0031, 0.0004, 0.0022]
    calibration = {f"calibration_draw{k}": value for k, value in enumerate(draws)}
    same_sample(calibration, {f"search_draw{k}": value for k, value in enumerate(draws)})
    shifted = {f"search_draw{k}": value for k, value in enumerate(draws[1:] + draws[:1])}
    with pytest.raises(SimulationError, match="not one sample"):
        same_sample(calibration, shifted)
    with pytest.raises(SimulationError):
        same_sample(calibration, {})
