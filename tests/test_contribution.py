# ============================================================================
# test_contribution.py    Offset and skew separation of the mismatch table
# ============================================================================

import math

import numpy as np
import pytest

from duras import contribution
from duras.contribution import (LEVELS, SHIFT, ContributionError, balance_shifts, busy_times,
                                kit_mismatch, perturbed, slopes)
from duras.decoder import WaveformError

TAU = 40e-12


def decision_times(offset=0.0, skew=0.0, shift=0.0):
    """Times of a log-law latch whose input is shifted by offset and whose
    positive decisions come skew later than the negative ones."""
    times = []
    for level in LEVELS:
        overdrive = abs(level + shift + offset)
        sign = 1 if level > 0 else -1
        times.append(400e-12 - TAU * math.log(overdrive / 1e-3) + sign * skew / 2)
    return np.array(times)


@pytest.mark.parametrize("offset, skew", [(0.8e-3, 0.0), (-0.8e-3, 0.0), (0.0, 1e-12),
                                          (0.0, -1e-12), (0.5e-3, -0.7e-12)])
def test_offset_and_skew_are_separated(offset, skew):
    nominal = decision_times()
    slope_large, slope_small = slopes(nominal, decision_times(shift=SHIFT))
    decision, flag, found_skew = balance_shifts(nominal, decision_times(offset, skew),
                                                slope_large, slope_small)
    assert decision == pytest.approx(-offset, abs=0.06e-3)
    assert found_skew == pytest.approx(skew, abs=0.06e-12)
    # a positive skew delays the positive flags, so the flag balance moves down
    assert flag - decision == pytest.approx(-skew / slope_large, abs=0.03e-3)


def test_slopes_reject_a_swapped_shift():
    nominal = decision_times()
    with pytest.raises(ContributionError):
        slopes(nominal, decision_times(shift=-SHIFT))


def test_garbled_times_fail():
    nominal = decision_times()
    broken = nominal.copy()
    broken[3] = np.nan
    with pytest.raises(ContributionError):
        slopes(nominal, broken)
    with pytest.raises(ContributionError):
        slopes(nominal, nominal[:-1])


def wave_with_falls(time, fall_times, supply):
    wave = np.full_like(time, supply)
    for start in fall_times:
        ramp = np.clip((time - start) / 20e-12 + 0.5, 0, 1)
        inside = (time > start - 20e-12) & (time < start + 0.9e-9)
        wave = np.where(inside, supply * (1 - ramp), wave)
    return wave


def test_busy_times_are_read_from_each_clock_edge():
    supply = 1.2
    count = contribution.WARMUP + len(LEVELS)
    edges = contribution.FIRST_EDGE + np.arange(count) * contribution.BIT_TIME
    delays = 300e-12 + 10e-12 * np.arange(count)
    time = np.arange(0, edges[-1] + 2e-9, 1e-12)
    clock = supply * (((time - edges[0]) % contribution.BIT_TIME) < 1e-9) * (time >= edges[0])
    busy = wave_with_falls(time, edges + delays, supply)
    found = busy_times(time, clock, busy, supply)
    assert found == pytest.approx(delays[contribution.WARMUP:], abs=1.5e-12)

    missing = wave_with_falls(time, np.delete(edges + delays, contribution.WARMUP + 2), supply)
    with pytest.raises(WaveformError):
        busy_times(time, clock, missing, supply)


NETLIST = """.subckt duras_detector latp latn done vdda vss
Xseen_p_p done latp latn vdda sg13_lv_pmos w=2u l=0.13u
Xbusy_n busy done vss vss sg13_lv_nmos w=1u l=0.13u
.ends duras_detector
"""


def test_threshold_step_follows_the_polarity():
    pmos = perturbed(NETLIST, "duras_detector", "Xseen_p_p", "threshold")
    assert "Xseen_p_p done latp__step latn" in pmos
    assert "Vstep_Xseen_p_p latp latp__step dc -0.005" in pmos
    nmos = perturbed(NETLIST, "duras_detector", "Xbusy_n", "threshold")
    assert "Vstep_Xbusy_n done done__step dc 0.005" in nmos


def test_beta_step_widens_one_device():
    text = perturbed(NETLIST, "duras_detector", "Xbusy_n", "beta")
    assert "Xbusy_n busy done vss vss sg13_lv_nmos w=1.05u" in text
    assert "w=2u" in text


def test_missing_device_fails():
    with pytest.raises(ContributionError):
        perturbed(NETLIST, "duras_detector", "Xnone", "beta")


def test_kit_mismatch_reads_both_polarities(tmp_path):
    library = tmp_path / "mismatch.lib"
    library.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n"
                       ".param sg13g2_lv_nmos_factuo_mm = 0.005\n"
                       ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n"
                       ".param sg13g2_lv_pmos_factuo_mm = 0.0033\n")
    assert kit_mismatch(library) == {"nmos": (0.0039, 0.005), "pmos": (0.0022, 0.0033)}
    library.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(ContributionError):
        kit_mismatch(library)
