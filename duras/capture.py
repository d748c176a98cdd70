# ============================================================================
# capture.py    Setup and hold of bit and slow at the logic
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from duras.decoder import WaveformError, read_wrdata

# bit, slow and clki as the logic's input cells give them
WAVES = ["clk", "clki_logic", "bit", "slow", "input",
         "dly0", "dly1", "dly2", "dly3", "dly4", "dly5"]

# A logic level is settled within a tenth of the supply of its rail.
BAND = 0.1


def crossings(time, wave, level, rising=True):
    """Times at which a wave crosses level in one direction, interpolated."""
    above = wave > level
    index = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1])) + 1
    fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def rail_at(time, wave, at, supply):
    """Rail (0 or 1) that a wave holds at a time; between the bands it fails."""
    value = float(np.interp(at, time, wave))
    if value <= BAND * supply:
        return 0
    if value >= (1 - BAND) * supply:
        return 1
    raise WaveformError(f"a level of {value:.3g} V lies between the rails at {at:.5g} s")


def outside(wave, rail, supply):
    """Samples at which a wave lies outside the band of its rail."""
    return wave > BAND * supply if rail == 0 else wave < (1 - BAND) * supply


def crossing(time, wave, index, level):
    """Time at which the wave passes level between samples index - 1 and index."""
    before, after = wave[index - 1], wave[index]
    return float(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))


def band_edge(rail, supply):
    return BAND * supply if rail == 0 else (1 - BAND) * supply


def settling(time, wave, rail, supply, start, end):
    """Last time in (start, end] at which the wave enters the band of its rail.

    None when it stays in the band over the whole interval.
    """
    away = np.flatnonzero(outside(wave, rail, supply) & (time > start) & (time <= end))
    if away.size == 0:
        return None
    last = away[-1]
    if last + 1 >= len(time):
        raise WaveformError("the wave has not settled by the end of the record")
    return crossing(time, wave, last + 1, band_edge(rail, supply))


def departure(time, wave, rail, supply, start, end):
    """First time in (start, end] at which the wave leaves the band of its rail."""
    away = np.flatnonzero(outside(wave, rail, supply) & (time > start) & (time <= end))
    if away.size == 0:
        return None
    return crossing(time, wave, away[0], band_edge(rail, supply))


def delay_code(time, pins, at, supply):
    return sum(rail_at(time, pin, at, supply) << k for k, pin in enumerate(pins))


def decisions(time, waves, supply, digital, period):
    """Per measured decision: its code, the bit it should give, its own clki
    edge at the logic and its capture edge, the next rising one."""
    edges = crossings(time, waves["clk"], supply / 2)
    captures = crossings(time, waves["clki_logic"], digital / 2)
    pins = [waves[f"dly{k}"] for k in range(6)]
    found = []
    for edge in edges:
        own = captures[(captures > edge - period / 4) & (captures < edge + period / 2)]
        later = captures[(captures > edge + period / 2) & (captures < edge + 3 * period / 2)]
        if len(own) != 1 or len(later) != 1:
            continue
        code = delay_code(time, pins, edge, digital)
        if code not in (0, 63):
            continue
        sent = int(np.interp(edge, time, waves["input"]) > 0)
        found.append({"edge": edge, "code": code, "sent": sent, "own": own[0], "capture": later[0]})
    if len(found) < 4:
        raise WaveformError(f"only {len(found)} decisions at codes 0 and 63 were found")
    return found


def margins(time, waves, supply, digital, period):
    """Setup and hold of bit and slow at each capture edge."""
    cycles = decisions(time, waves, supply, digital, period)
    for index, cycle in enumerate(cycles):
        following = cycles[index + 1]["capture"] if index + 1 < len(cycles) else time[-1]
        for name in ("bit", "slow"):
            rail = rail_at(time, waves[name], cycle["capture"], digital)
            cycle[name] = rail
            settle = settling(time, waves[name], rail, digital, cycle["own"], cycle["capture"])
            change = departure(time, waves[name], rail, digital, cycle["capture"], following)
            cycle[f"{name}_setup"] = None if settle is None else cycle["capture"] - settle
            cycle[f"{name}_open"] = None if settle is None else settle - cycle["own"]
            cycle[f"{name}_hold"] = None if change is None else change - cycle["capture"]
        cycle["next_code"] = cycles[index + 1]["code"] if index + 1 < len(cycles) else None
    return cycles


def smallest(values, what):
    values = [value for value in values if value is not None]
    if not values:
        raise WaveformError(f"no {what} was found")
    return min(values)


def figures(cycles):
    """Capture figures in ps, the rows' first."""
    errors = sum(cycle["bit"] != cycle["sent"] for cycle in cycles)
    if errors:
        raise WaveformError(f"{errors} of {len(cycles)} decisions gave the wrong bit")
    late = [cycle for cycle in cycles if cycle["code"] == 63]
    early = [cycle for cycle in cycles if cycle["next_code"] == 0]
    setup = smallest([cycle["slow_setup"] for cycle in late], "flag settling at code 63")
    # The bit's timing does not follow the delay code, so its earliest change
    # is taken over every decision.
    hold = min(smallest([cycle["slow_hold"] for cycle in early], "flag change at code 0"),
               smallest([cycle["bit_hold"] for cycle in cycles], "bit change"))
    opening = max(value for cycle in cycles for value in (cycle["bit_open"], cycle["slow_open"])
                  if value is not None)
    closing = smallest([value for cycle in cycles for value in (cycle["bit_hold"], cycle["slow_hold"])],
                       "change after a capture edge")
    return {
        "setup_ps": setup * 1e12,
        "hold_ps": hold * 1e12,
        "bit_setup_ps": smallest([cycle["bit_setup"] for cycle in cycles], "bit settling") * 1e12,
        "window_open_ps": opening * 1e12,
        "window_close_ps": closing * 1e12,
        "decisions": len(cycles),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        digital = float(os.environ.get("SIGNOFF_VDDD", supply))
        time, waves = read_wrdata(folder / "capture_waves.txt", WAVES)
        report = figures(margins(time, waves, supply, digital, 2e-9))
    except (WaveformError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    for name, value in report.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
