# ============================================================================
# waves.py    Logic waveforms shared by the decoder tests
# ============================================================================

import numpy as np


def logic_steps(time, starts, values, supply):
    """Logic wave holding values[k] from starts[k] on, with 20 ps ramps."""
    wave = np.full_like(time, values[0] * supply)
    for start, previous, value in zip(starts[1:], values[:-1], values[1:]):
        ramp = np.clip((time - start) / 20e-12, 0, 1)
        wave = np.where(time >= start, (previous + (value - previous) * ramp) * supply, wave)
    return wave
