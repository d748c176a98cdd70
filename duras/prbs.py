# ============================================================================
# prbs.py    PRBS sequences and piecewise-linear sources
# ============================================================================

import numpy as np

TAPS = {7: (7, 6), 15: (15, 14), 31: (31, 28)}


def prbs(order, count, seed=None):
    """Bits of the PRBS of the given order, x^order + x^tap + 1, from an all-ones start."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    high, low = TAPS[order]
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < (1 << order):
        raise ValueError("the PRBS state must be non-zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> (high - 1)) ^ (state >> (low - 1))) & 1
        bits[index] = feedback
        state = ((state << 1) | feedback) & ((1 << order) - 1)
    return bits


def pwl_points(bits, bit_time, amplitudes, edge, start=0.0):
    """Corner points of a two-level waveform, +amplitude for 1 and -amplitude for 0.

    amplitudes holds one value for each bit, so the level may change mid-record.
    """
    bits = np.asarray(bits)
    amplitudes = np.broadcast_to(np.asarray(amplitudes, dtype=float), bits.shape)
    levels = np.where(bits > 0, amplitudes, -amplitudes)
    times = [0.0]
    values = [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge_start = start + index * bit_time
            times += [edge_start, edge_start + edge]
            values += [levels[index - 1], levels[index]]
    times.append(start + len(levels) * bit_time)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def pwl_text(times, values, offset=0.0, scale=1.0):
    pairs = " ".join(f"{t:.6g} {offset + scale * v:.6g}" for t, v in zip(times, values))
    return f"pwl({pairs})"
