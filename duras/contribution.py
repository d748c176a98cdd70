# ============================================================================
# contribution.py    Mismatch contributions to the decision and flag balances
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from duras.decoder import WaveformError, read_wrdata
from duras.stimuli import COMMON_MODE

ROOT = Path(__file__).resolve().parents[1]

# Levels at the slice input, each decided twice or more after a warm-up
LEVELS = [0.035, -0.035, 0.010, -0.010, 0.035, -0.035, 0.010, -0.010,
          0.020, -0.020, 0.035, -0.035]
WARMUP       = 6
LARGE        = 0.035
SMALL        = 0.010
SHIFT        = 0.002
BIT_TIME     = 2e-9
FIRST_EDGE   = 20e-9
EDGE         = 50e-12
DELAY_CODE   = 32

# Steps applied to one device at a time
THRESHOLD_STEP = 0.005
BETA_STEP      = 0.05

BUSY = "xslice.xcore.xdetector.busy"

# Matched devices of the signal path, by block
DEVICES = {
    "duras_preamp":   ["XM1", "XM2", "XM3", "XM4", "XM5", "XM6"],
    "duras_latch":    ["XMip", "XMin", "XMnp", "XMnn", "XMpp", "XMpn", "XMrp", "XMrn",
                       "XMrxp", "XMrxn", "XMeq", "XMt"],
    "duras_srlatch":  ["XMsp", "XMsn", "XMrp", "XMrn"],
    "duras_detector": ["Xseen_p_p", "Xseen_n_p", "Xseen_p_n", "Xseen_p_m", "Xseen_n_n",
                       "Xseen_n_m", "Xbusy_n", "Xbusy_p"],
    "duras_bias":     ["XMP1", "XMP2"],
}


class ContributionError(RuntimeError):
    """A run failed or its timing cannot be read."""


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------
def kit_mismatch(library):
    """Pelgrom factors of the kit's low-voltage MOS, per um of sqrt(W L).

    Returns {'nmos': (threshold V um, current factor um), 'pmos': (...)}.
    """
    text = Path(library).read_text()
    factors = {}
    for polarity in ("nmos", "pmos"):
        values = []
        for name in ("delvto", "factuo"):
            match = re.search(rf"sg13g2_lv_{polarity}_{name}_mm\s*=\s*([0-9.eE+-]+)", text)
            if not match:
                raise ContributionError(f"{library} gives no sg13g2_lv_{polarity}_{name}_mm")
            values.append(float(match.group(1)))
        factors[polarity] = tuple(values)
    return factors


# ----------------------------------------------------------------------------
# Perturbed netlists
# ----------------------------------------------------------------------------
def device_line(text, cell, device):
    """The subcircuit body of cell and the index of device's line in it."""
    match = re.search(rf"(?ms)^\.subckt {cell}\b.*?^\.ends", text)
    if not match:
        raise ContributionError(f"no subcircuit {cell} in the netlist")
    lines = match.group(0).split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == device.lower():
            return match.group(0), lines, index
    raise ContributionError(f"no device {device} in {cell}")


def device_size(line):
    """Polarity, total width and length in um of a MOS instance line."""
    polarity = "pmos" if "sg13_lv_pmos" in line else "nmos" if "sg13_lv_nmos" in line else None
    width = re.search(r"\bw=([0-9.eE+-]+)u", line)
    length = re.search(r"\bl=([0-9.eE+-]+)u", line)
    if polarity is None or not width or not length:
        raise ContributionError(f"not a low-voltage MOS line with w and l in um: {line}")
    return polarity, float(width.group(1)), float(length.group(1))


def perturbed(text, cell, device, kind):
    """The netlist with one device's threshold magnitude or current factor raised.

    A threshold step is a source in series with the gate, so the netlist of
    the product carries no switch for it.
    """
    body, lines, index = device_line(text, cell, device)
    words = lines[index].split()
    polarity, _, _ = device_size(lines[index])
    if kind == "threshold":
        gate = words[2]
        step = THRESHOLD_STEP if polarity == "nmos" else -THRESHOLD_STEP
        words[2] = f"{gate}__step"
        lines[index] = " ".join(words) + f"\nVstep_{device} {gate} {gate}__step dc {step}"
    elif kind == "beta":
        lines[index] = re.sub(r"\bw=([0-9.eE+-]+)u",
                              lambda m: f"w={float(m.group(1)) * (1 + BETA_STEP):.6g}u",
                              lines[index])
    else:
        raise ValueError(kind)
    return text.replace(body, "\n".join(lines))


# ----------------------------------------------------------------------------
# Timing deck
# ----------------------------------------------------------------------------
def input_points(shift):
    values = [LARGE * (-1) ** k + shift for k in range(WARMUP)] + [v + shift for v in LEVELS]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        change = FIRST_EDGE + (index - 0.5) * BIT_TIME
        points += [(change, values[index - 1]), (change + EDGE, values[index])]
    return points, FIRST_EDGE + (len(values) - 1 + 0.9) * BIT_TIME


def timing_deck(header, cells, supply, shift):
    points, stop = input_points(shift)

    def pwl(sign):
        return "pwl(" + " ".join(f"{t:.6g} {COMMON_MODE + sign * v / 2:.7g}"
                                 for t, v in points) + ")"

    codes = []
    for k in range(6):
        codes += [f"Vdp{k} dp{k} 0 0", f"Vdn{k} dn{k} 0 0",
                  f"Vdly{k} dly{k} 0 {supply if (DELAY_CODE >> k) & 1 else 0}"]
    return "\n".join([
        "DURAS mismatch contribution timing",
        header,
        f".include {cells}",
        f".include {ROOT}/circuits/duras_slice.spice",
        f".include {ROOT}/benches/fixtures.spice",
        f"Vdda vdda 0 {supply}",
        "Xref iref reference_supply duras_reference",
        f"Vref reference_supply 0 {supply}",
        "Iinjp vdda injp 0",
        "Iinjn vdda injn 0",
        "Vdata_p data_p 0 " + pwl(1),
        "Vdata_n data_n 0 " + pwl(-1),
        "Rinp data_p inp 50",
        "Rinn data_n inn 50",
        f"Vclock clock_source 0 pulse(0 {supply} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} "
        f"{BIT_TIME / 2 - EDGE} {BIT_TIME})",
        "Rclock clock_source clk 50",
        *codes,
        "Xslice inp inn clk iref injp injn dp0 dp1 dp2 dp3 dp4 dp5 dn0 dn1 dn2 dn3 dn4 dn5",
        "+ dly0 dly1 dly2 dly3 dly4 dly5 clki bit slow vdda 0 duras_slice",
        "Cbit bit 0 10f",
        "Xslow_load slow_logic slow vdda 0 sg13g2_buf_1",
        "Xclki_load clki_logic clki vdda 0 sg13g2_buf_1",
        f".tran 10p {stop:.6g}",
        f".save v(clk) v({BUSY})",
        ".control",
        "run",
        f"wrdata timing.txt v(clk) v({BUSY})",
        ".endc",
        ".end", ""])


def crossings(time, wave, level, rising):
    above = wave - level
    if rising:
        index = np.where((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.where((above[:-1] > 0) & (above[1:] <= 0))[0]
    return time[index] - above[index] * (time[index + 1] - time[index]) / (
        above[index + 1] - above[index])


def busy_times(time, clock, busy, supply):
    """Time from each counted clock edge to busy falling through half the supply."""
    edges = crossings(time, clock, supply / 2, True)
    falls = crossings(time, busy, supply / 2, False)
    if len(edges) < WARMUP + len(LEVELS):
        raise WaveformError(f"{len(edges)} clock edges, expected {WARMUP + len(LEVELS)}")
    times = []
    for index in range(len(LEVELS)):
        edge = edges[WARMUP + index]
        found = falls[(falls > edge) & (falls < edge + BIT_TIME / 2)]
        if len(found) != 1:
            raise WaveformError(f"decision {index} shows {len(found)} busy falls in its phase")
        times.append(found[0] - edge)
    return np.array(times)


def run_timing(job):
    folder, header, cells, supply, shift, spiceinit = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "timing.sp").write_text(timing_deck(header, cells, supply, shift))
    run = subprocess.run(["ngspice", "-b", "timing.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=1800)
    (folder / "timing.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ContributionError(f"{folder}: ngspice exited with {run.returncode}")
    time, waves = read_wrdata(folder / "timing.txt", ["clock", "busy"])
    return busy_times(time, waves["clock"], waves["busy"], supply)


# ----------------------------------------------------------------------------
# Balances from decision times
# ----------------------------------------------------------------------------
def differences(times):
    """Mean time of the positive decisions less the negative ones, large and small."""
    levels = np.array(LEVELS)
    times = np.asarray(times, dtype=float)
    if times.shape != levels.shape or not np.all(np.isfinite(times)):
        raise ContributionError("decision times do not match the levels")

    def mean(level):
        return float(np.mean(times[np.isclose(levels, level)]))

    return mean(LARGE) - mean(-LARGE), mean(SMALL) - mean(-SMALL)


def slopes(nominal, shifted):
    """Change of each difference per volt of input, from a run with the input shifted."""
    large, small = differences(nominal)
    large_shifted, small_shifted = differences(shifted)
    slope_large = (large_shifted - large) / SHIFT
    slope_small = (small_shifted - small) / SHIFT
    if not slope_large < 0 or not slope_small < slope_large:
        raise ContributionError(f"input slopes {slope_large:.3g} and {slope_small:.3g} s/V "
                                "do not fall with level as decisions must")
    return slope_large, slope_small


def balance_shifts(nominal, perturbed_times, slope_large, slope_small):
    """Shifts of the decision balance and of the flag balance, in volts, and the skew.

    A difference moves by the skew plus slope times the offset-equivalent
    input u. Two levels give both. The decision balance moves by -u, and the
    flag balance, taken at the large level, by a further -skew/slope_large.
    """
    large, small = differences(nominal)
    large_new, small_new = differences(perturbed_times)
    change_large, change_small = large_new - large, small_new - small
    equivalent = (change_small - change_large) / (slope_small - slope_large)
    skew = change_large - slope_large * equivalent
    decision = -equivalent
    flag = decision - skew / slope_large
    return decision, flag, skew


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table_rows(entries):
    """Rows of the contribution table and the root sum of squares of each column."""
    rows, decision_sum, gap_sum = [], 0.0, 0.0
    for entry in entries:
        decision = entry["decision"] / entry["step"] * entry["sigma"]
        gap = (entry["flag"] - entry["decision"]) / entry["step"] * entry["sigma"]
        skew = entry["skew"] / entry["step"] * entry["sigma"]
        rows.append((entry["cell"], entry["device"], entry["kind"], entry["width"],
                     entry["length"], entry["sigma"], decision, gap, skew))
        decision_sum += decision ** 2
        gap_sum += gap ** 2
    return rows, math.sqrt(decision_sum), math.sqrt(gap_sum)


def write_table(path, rows, decision_rss, gap_rss, slope_large, slope_small, setup):
    lines = [
        ".. Generated by python3 -m duras.contribution from the decks it writes under",
        f"   {setup}; edit the generator, not this file.",
        "",
        "Mismatch contributions",
        "======================",
        "",
        "1 Method",
        "--------",
        "",
        "Each row is one device with its threshold magnitude raised by 5 mV through a source in "
        "series with its gate, or its width raised by 5 % for the current factor, in a copy of the "
        "schematic slice at typical. The trim is held at code 0 and the delay code at 32, with no "
        "logic. The time from the clock edge to the detector's busy node falling is read for "
        f"decisions of +-{LARGE * 1e3:.0f} and +-{SMALL * 1e3:.0f} mV at the slice input. A run with "
        f"the input shifted by {SHIFT * 1e3:.0f} mV gives the slopes of the two time differences, "
        f"{slope_large * 1e9:.3f} and {slope_small * 1e9:.3f} ps/mV, which separate an input "
        "offset from a skew between the polarities. The decision balance moves by the offset, and "
        f"the flag balance at the {LARGE * 1e3:.0f} mV level by a further skew over slope. The gap "
        "is their difference, which the calibration cannot remove.",
        "",
        "Each shift is scaled to one standard deviation of the kit's mismatch for that device's "
        "area (the delvto and factuo factors of the kit's low-voltage MOS mismatch library). The "
        "kit's width and length deviations are not included.",
        "",
        "2 Contributions",
        "---------------",
        "",
        "The table lists the shifts for one standard deviation of each device.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Device",
        "     - Step",
        "     - W/L (um)",
        "     - Sigma",
        "     - Decision balance (mV)",
        "     - Gap (mV)",
        "     - Skew (ps)",
    ]
    for cell, device, kind, width, length, sigma, decision, gap, skew in rows:
        sigma_text = f"{sigma * 1e3:.2f} mV" if kind == "threshold" else f"{sigma * 100:.2f} %"
        lines += [f"   * - {cell}", f"     - {device}", f"     - {kind}",
                  f"     - {width:g}/{length:g}", f"     - {sigma_text}",
                  f"     - {decision * 1e3:+.3f}", f"     - {gap * 1e3:+.3f}",
                  f"     - {skew * 1e12:+.3f}"]
    lines += ["", "3 Sum", "-----", "",
              f"The root sum of squares is {decision_rss * 1e3:.2f} mV for the decision balance "
              f"and {gap_rss * 1e3:.2f} mV for the gap between the flag and decision balances.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch contribution table of the slice")
    parser.add_argument("setup", help="folder of `signoff sim ... clk2q --corner tt --schematic`")
    parser.add_argument("table", help="reStructuredText file to write")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)

    setup = Path(arguments.setup)
    run = setup / "spec" / "clk2q" / "tt"
    deck = (run / "run.sp").read_text().splitlines()
    if not any(line.startswith(".include cells.spice") for line in deck):
        raise ContributionError(f"{run / 'run.sp'} does not include its cells")
    header = "\n".join(line for line in deck[1:deck.index(".include cells.spice")]
                       if not line.startswith("*"))
    supply = float(re.search(r"^\.param vdd=([0-9.]+)", "\n".join(deck), re.M).group(1))
    spiceinit = (setup / "spice" / ".spiceinit").read_text()
    cells = (run / "cells.spice").read_text()
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    factors = kit_mismatch(library)

    out = setup / "contribution"
    out.mkdir(exist_ok=True)
    jobs = [(out / "nominal", header, run / "cells.spice", supply, 0.0, spiceinit),
            (out / "shifted", header, run / "cells.spice", supply, SHIFT, spiceinit)]
    entries = []
    for cell, devices in DEVICES.items():
        for device in devices:
            _, lines, index = device_line(cells, cell, device)
            polarity, width, length = device_size(lines[index])
            threshold, beta = factors[polarity]
            for kind, step, sigma in (("threshold", THRESHOLD_STEP, threshold),
                                      ("beta", BETA_STEP, beta)):
                path = out / f"{cell}_{device}_{kind}.spice"
                path.write_text(perturbed(cells, cell, device, kind))
                jobs.append((out / f"{cell}_{device}_{kind}", header, path, supply, 0.0,
                             spiceinit))
                entries.append({"cell": cell, "device": device, "kind": kind, "width": width,
                                "length": length, "step": step,
                                "sigma": sigma / math.sqrt(width * length)})

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(run_timing, jobs))
    slope_large, slope_small = slopes(results[0], results[1])
    for entry, times in zip(entries, results[2:]):
        entry["decision"], entry["flag"], entry["skew"] = balance_shifts(
            results[0], times, slope_large, slope_small)
    rows, decision_rss, gap_rss = table_rows(entries)
    write_table(arguments.table, rows, decision_rss, gap_rss, slope_large, slope_small, out)
    print(f"decision_rss_mv = {decision_rss * 1e3:.4g}")
    print(f"gap_rss_mv = {gap_rss * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ContributionError, WaveformError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
