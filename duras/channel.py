# ============================================================================
# channel.py    PRBS7 levels of the bench channel from its pulse response
# ============================================================================

import itertools
import os
import sys
from pathlib import Path

import numpy as np

from duras.decoder import WaveformError, read_wrdata
from duras.prbs import prbs

PULSE_START = 2e-9
AMPLITUDE = 0.060
CURSORS = 8


def cursors(time, pulse, bit_time, start=PULSE_START):
    """Cursors of a one-bit pulse response, sampled at its peak, per volt sent."""
    after = time >= start
    if not np.any(after):
        raise WaveformError("the pulse response starts after the record ends")
    peak_index = np.flatnonzero(after)[np.argmax(pulse[after])]
    peak_time = time[peak_index]
    if pulse[peak_index] <= 0:
        raise WaveformError("the pulse response has no positive peak")
    at = peak_time + bit_time * np.arange(-1, CURSORS)
    if at[-1] > time[-1]:
        raise WaveformError("the record ends before the last cursor")
    values = np.interp(at, time, pulse) / AMPLITUDE
    return peak_time - start, values


def prbs7_levels(values, eye=AMPLITUDE):
    """Level at the sampler for every PRBS7 phase, signed by the bit decided.

    values holds the pre-cursor, the main cursor and the post-cursors, per
    volt of the settled level.
    """
    bits = 2.0 * prbs(7, 127 + len(values)) - 1.0
    levels = []
    for n in range(len(values) - 1, len(bits) - 1):
        window = bits[n + 1 - len(values) + 1:n + 2][::-1]
        level = eye * float(np.dot(values, window))
        levels.append(level * bits[n])
    return np.array(levels)


def level_figures(levels):
    magnitudes = np.sort(np.asarray(levels))
    if magnitudes[0] <= 0:
        raise WaveformError("the eye is closed")
    return {
        "inner_eye_mv": magnitudes[0] * 1e3,
        "peak_mv": magnitudes[-1] * 1e3,
        "level_gap_mv": float(np.max(np.diff(magnitudes))) * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, waves = read_wrdata(folder / "channel_pulses.txt", ["slow", "fast"])
        report = {}
        for suffix, wave, bit_time in (("", waves["slow"], 2e-9), ("_1g", waves["fast"], 1e-9)):
            delay, values = cursors(time, wave, bit_time)
            figures = level_figures(prbs7_levels(values))
            figures["peak_delay_ps"] = delay * 1e12
            figures["main_cursor"] = values[1]
            report.update({name + suffix: value for name, value in figures.items()})
    except WaveformError as error:
        print(f"error: {error}")
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
