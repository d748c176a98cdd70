# ============================================================================
# test_channel.py    Cursors and PRBS7 levels of the bench channel
# ============================================================================

import numpy as np
import pytest

from duras.channel import AMPLITUDE, PULSE_START, cursors, level_figures, prbs7_levels
from duras.decoder import WaveformError
from duras.prbs import prbs

BIT = 2e-9
TIME = np.arange(0, 30e-9, 1e-12)


def pulse(values, peak_delay=2.0e-9):
    """Pulse response with the given cursors on a smooth shape, peaking
    peak_delay after the pulse starts."""
    wave = np.zeros_like(TIME)
    for k, value in enumerate(values):
        centre = PULSE_START + peak_delay + (k - 1) * BIT
        wave += AMPLITUDE * value * np.exp(-((TIME - centre) / 0.35e-9) ** 2)
    return wave


def test_cursors_of_a_known_pulse():
    values = [0.0, 0.72, 0.10, 0.065, 0.042, 0.027, 0.017, 0.011, 0.007]
    delay, found = cursors(TIME, pulse(values), BIT)
    assert delay == pytest.approx(2.0e-9, abs=2e-12)
    assert found[1] == pytest.approx(0.72, abs=0.002)
    assert found[2] == pytest.approx(0.10, abs=0.002)
    assert found[0] == pytest.approx(0.0, abs=0.002)


def test_levels_of_one_main_cursor_are_the_eye():
    levels = prbs7_levels(np.array([0.0, 1.0, 0.0]))
    assert np.allclose(levels, AMPLITUDE)


def test_levels_with_one_post_cursor_take_two_values():
    levels = prbs7_levels(np.array([0.0, 0.8, 0.2]))
    assert sorted(set(np.round(levels * 1e3, 6))) == [36.0, 60.0]
    figures = level_figures(levels)
    assert figures["inner_eye_mv"] == pytest.approx(36.0)
    assert figures["peak_mv"] == pytest.approx(60.0)
    assert figures["level_gap_mv"] == pytest.approx(24.0)


def test_post_cursor_weighs_the_previous_bit():
    values = np.array([0.0, 0.8, 0.2])
    bits = 2.0 * prbs(7, 127 + len(values)) - 1.0
    decided = np.arange(len(values) - 1, len(bits) - 1)
    expected = AMPLITUDE * (0.8 * bits[decided] + 0.2 * bits[decided - 1]) * bits[decided]
    assert prbs7_levels(values) == pytest.approx(expected)


def test_pre_cursor_weighs_the_next_bit():
    values = np.array([0.2, 0.8, 0.0])
    bits = 2.0 * prbs(7, 127 + len(values)) - 1.0
    decided = np.arange(len(values) - 1, len(bits) - 1)
    expected = AMPLITUDE * (0.8 * bits[decided] + 0.2 * bits[decided + 1]) * bits[decided]
    assert prbs7_levels(values) == pytest.approx(expected)


def test_a_closed_eye_fails():
    with pytest.raises(WaveformError, match="closed"):
        level_figures(prbs7_levels(np.array([0.0, 0.4, 0.3, 0.3])))


def test_a_pulse_that_never_rises_fails():
    with pytest.raises(WaveformError, match="no positive peak"):
        cursors(TIME, -pulse([0.0, 0.72, 0.1]), BIT)


def test_a_record_too_short_for_the_cursors_fails():
    short = TIME < 10e-9
    with pytest.raises(WaveformError, match="ends before"):
        cursors(TIME[short], pulse([0.0, 0.72, 0.1])[short], BIT)
