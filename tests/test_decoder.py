# ============================================================================
# test_decoder.py    Waveform decoder and lock post-processing
# ============================================================================

import numpy as np
import pytest
from waves import logic_steps

from duras.decoder import (WaveformError, count_errors, first_rise, logic_levels,
                           read_wrdata, trim_codes)
from duras.lock import WAVES, lock_figures
from duras.stimuli import LockRecord

SUPPLY = 1.2
RECORD = LockRecord("test", bit_time=2e-9, channel_speed=1)


def steps(time, starts, values):
    return logic_steps(time, starts, values, SUPPLY)


def slice_waves(record, lock_bit=None, flipped=(), code=0, lock_value=1):
    """Waveforms of an ideal slice: the bit pin repeats each sent bit one
    clock-to-output delay after its edge, and lock rises at lock_bit."""
    time = np.arange(0, record.decision_time(record.last_bit) + record.bit_time, 5e-12)
    sent = record.source_bits()
    first_record_bit = -record.reset_bits
    bits = np.arange(first_record_bit, record.last_bit + 1)
    decided = sent[bits + record.reset_bits].copy()
    for bit in flipped:
        decided[bit - first_record_bit] ^= 1
    edges = [0.0] + [record.decision_time(bit) + 300e-12 for bit in bits]
    waves = {"bit": steps(time, edges, [0] + list(decided))}
    if lock_bit is None:
        waves["lock"] = np.zeros_like(time)
    else:
        rise = record.reset_bits * record.bit_time + lock_bit * record.bit_time - 0.5e-9
        waves["lock"] = steps(time, [0.0, rise], [0, lock_value])
    magnitude = abs(code)
    for k in range(6):
        waves[f"trim{k}"] = np.full_like(time, ((magnitude >> k) & 1) * SUPPLY)
    waves["trim6"] = np.full_like(time, SUPPLY if code < 0 else 0.0)
    return time, waves


def write_wrdata(path, time, waves, names):
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_clean_run_gives_lock_time_and_no_errors():
    time, waves = slice_waves(RECORD, lock_bit=97)
    figures = lock_figures(RECORD, time, waves, SUPPLY)
    assert figures == {"lock_bits": 97, "errors_60mv": 0, "errors_20mv": 0}


def test_errors_count_in_their_own_windows():
    time, waves = slice_waves(RECORD, lock_bit=40, flipped=(130, 131, 250, 127, 199, 300))
    figures = lock_figures(RECORD, time, waves, SUPPLY)
    assert figures["errors_60mv"] == 2
    assert figures["errors_20mv"] == 1


def test_lock_that_never_rises_fails():
    time, waves = slice_waves(RECORD, lock_bit=None)
    with pytest.raises(WaveformError, match="never rises"):
        lock_figures(RECORD, time, waves, SUPPLY)


def test_lock_high_before_reset_release_fails():
    time, waves = slice_waves(RECORD, lock_bit=-5)
    with pytest.raises(WaveformError, match="already high"):
        lock_figures(RECORD, time, waves, SUPPLY)


def test_half_swing_lock_is_not_a_lock():
    time, waves = slice_waves(RECORD, lock_bit=50, lock_value=0.45)
    with pytest.raises(WaveformError):
        lock_figures(RECORD, time, waves, SUPPLY)


def test_bit_pin_one_period_late_counts_errors():
    time, waves = slice_waves(RECORD, lock_bit=50)
    shift = int(round(RECORD.bit_time / (time[1] - time[0])))
    waves["bit"] = np.concatenate([np.zeros(shift), waves["bit"][:-shift]])
    figures = lock_figures(RECORD, time, waves, SUPPLY)
    assert figures["errors_60mv"] > 20 and figures["errors_20mv"] > 30


def test_undecided_bit_level_fails():
    time, waves = slice_waves(RECORD, lock_bit=50)
    waves["bit"] = np.full_like(time, SUPPLY / 2)
    with pytest.raises(WaveformError, match="undecided"):
        lock_figures(RECORD, time, waves, SUPPLY)


@pytest.mark.parametrize("code", [-37, 21, 0, 63, -63])
def test_trim_code_sign_and_magnitude(code):
    time, waves = slice_waves(RECORD, lock_bit=50, code=code)
    trims = [waves[f"trim{k}"] for k in range(7)]
    assert trim_codes(time, trims, [1e-9, 100e-9], SUPPLY).tolist() == [code, code]


def test_first_rise_interpolates_and_picks_the_first():
    time = np.linspace(0, 10e-9, 1001)
    wave = steps(time, [0.0, 3e-9, 5e-9, 7e-9], [0, 1, 0, 1])
    assert first_rise(time, wave, SUPPLY, after=1e-9) == pytest.approx(3.01e-9, abs=1e-12)
    assert first_rise(time, wave, SUPPLY, after=5.5e-9) == pytest.approx(7.01e-9, abs=1e-12)


def test_count_errors_needs_equal_lengths():
    assert count_errors([1, 0, 1], [1, 1, 1]) == 1
    with pytest.raises(WaveformError):
        count_errors([1, 0], [1, 0, 1])


def test_logic_levels_outside_the_waveform_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError, match="outside"):
        logic_levels(time, np.zeros_like(time), [2e-9], SUPPLY)


def test_wrdata_round_trip(tmp_path):
    time, waves = slice_waves(RECORD, lock_bit=64)
    path = tmp_path / "lock_waves.txt"
    write_wrdata(path, time, waves, WAVES)
    read_time, read_waves = read_wrdata(path, WAVES)
    assert lock_figures(RECORD, read_time, read_waves, SUPPLY)["lock_bits"] == 64


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveformError, match="no waveform"):
        read_wrdata(tmp_path / "absent.txt", WAVES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 1\n1e-9 nan 1e-9 1\n")
    with pytest.raises(WaveformError):
        read_wrdata(garbled, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 1\n1e-9 1 1e-9 1\n")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(short, WAVES)
    text = tmp_path / "text.txt"
    text.write_text("time bit\n0 1\n")
    with pytest.raises(WaveformError):
        read_wrdata(text, ["bit"])
