# ============================================================================
# decoder.py    Bits, errors, lock and trim from slice waveforms
# ============================================================================

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform is missing, garbled, or never shows the awaited event."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file holding one time column before each vector.

    Returns the time axis and a dict of the named vectors in file order.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path} is not a numeric table: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise WaveformError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                            f"expected {2 * len(names)} columns for {', '.join(names)}")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds values that are not finite")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise WaveformError(f"{path} has time columns that disagree")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path} has a time axis that runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def logic_levels(time, wave, at_times, supply):
    """Logic value of a wave at each time, 1 above half the supply.

    A sample within a tenth of the supply of the threshold is neither, and
    fails, because a decision still resolving there is not a bit.
    """
    at_times = np.asarray(at_times, dtype=float)
    if at_times.size and (at_times.min() < time[0] or at_times.max() > time[-1]):
        raise WaveformError("a sampling time lies outside the waveform")
    values = np.interp(at_times, time, wave)
    unsure = np.abs(values - supply / 2) < 0.1 * supply
    if np.any(unsure):
        first = at_times[np.argmax(unsure)]
        raise WaveformError(f"a logic level is undecided at {first:.4g} s")
    return (values > supply / 2).astype(np.int8)


def count_errors(decided, sent):
    decided = np.asarray(decided)
    sent = np.asarray(sent)
    if decided.shape != sent.shape:
        raise WaveformError("decided and sent bits differ in count")
    return int(np.count_nonzero(decided != sent))


def first_rise(time, wave, supply, after):
    """Time at which a wave first crosses half the supply upward after `after`."""
    half = supply / 2
    if not time[0] <= after < time[-1]:
        raise WaveformError("the search start lies outside the waveform")
    if np.interp(after, time, wave) > half:
        raise WaveformError("the signal is already high when the search starts")
    above = wave > half
    candidates = np.flatnonzero(above[1:] & ~above[:-1] & (time[1:] > after)) + 1
    if candidates.size == 0:
        raise WaveformError("the signal never rises")
    index = candidates[0]
    fraction = (half - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def trim_codes(time, trim_waves, at_times, supply):
    """Signed trim code from the sign-magnitude pins trim0 (LSB) to trim6 (sign)."""
    if len(trim_waves) != 7:
        raise WaveformError("the trim word has seven pins")
    bits = np.array([logic_levels(time, wave, at_times, supply) for wave in trim_waves])
    magnitude = sum(bits[k].astype(int) << k for k in range(6))
    return np.where(bits[6] > 0, -magnitude, magnitude)
