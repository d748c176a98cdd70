# ============================================================================
# lock.py    Lock bench: lock time, errors and offsets
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from duras.decoder import (WaveformError, count_errors, first_rise, logic_levels, read_wrdata,
                           trim_codes)
from duras.spice import ROOT, SimulationError, environment, project_file, require, run_deck
from duras.stimuli import RECORDS

WAVES = ["bit", "lock", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6"]

# Bit windows of the record, counted from reset release
LARGE_EYE_BITS = (128, 191)
SMALL_EYE_BITS = (200, 299)


def decided_bits(record, time, bit_wave, supply, first, last):
    """Bits on the bit pin for record bits first to last.

    The pin is read just before the next clock edge, when the SR latch has
    held the decision for most of a period.
    """
    bits = np.arange(first, last + 1)
    at = np.array([record.decision_time(bit) for bit in bits]) + 0.95 * record.bit_time
    return logic_levels(time, bit_wave, at, supply)


def sent_bits(record, first, last):
    return record.source_bits()[record.reset_bits + first:record.reset_bits + last + 1]


def error_counts(record, time, waves, supply):
    figures = {}
    for name, (first, last) in (("errors_60mv", LARGE_EYE_BITS), ("errors_20mv", SMALL_EYE_BITS)):
        decided = decided_bits(record, time, waves["bit"], supply, first, last)
        figures[name] = count_errors(decided, sent_bits(record, first, last))
    return figures


def lock_time(record, time, waves, supply):
    """Time at which lock rises after reset is released."""
    return first_rise(time, waves["lock"], supply, after=record.reset_bits * record.bit_time)


def lock_bits(record, locked_at):
    return math.ceil((locked_at - record.reset_bits * record.bit_time) / record.bit_time)


def lock_figures(record, time, waves, supply):
    figures = {"lock_bits": lock_bits(record, lock_time(record, time, waves, supply))}
    figures.update(error_counts(record, time, waves, supply))
    return figures


def replica_deck(control):
    return [project_file("benches/null_replica.spice"),
            ".save v(replica_outp) v(replica_outn)", ".control", *control, ".endc"]


def injection_control(offset):
    """Injection current that moves the replica's null to `offset`."""
    return [f"alter vrdm dc = {offset!r}",
            "dc irinj 0 30u 0.1u",
            "let vod = v(replica_outp) - v(replica_outn)",
            "let inject_a = -1",
            "meas dc inject_a when vod=0 cross=1",
            "if inject_a gt 0",
            '  echo "injection_a = $&inject_a"',
            "end"]


def null_control(code, injection, label, supply):
    """Replica null at a trim code, echoed as `label` in volts."""
    lines = [f"alter irinj dc = {injection!r}"]
    for k in range(6):
        on = (abs(code) >> k) & 1
        lines += [f"alter vrp{k} dc = {supply * on * (code > 0)!r}",
                  f"alter vrn{k} dc = {supply * on * (code < 0)!r}"]
    return lines + ["dc vrdm -80m 80m 0.5m",
                    "let vod = v(replica_outp) - v(replica_outn)",
                    "let null = 1",
                    "meas dc null when vod=0 cross=1",
                    "if null lt 1",
                    f'  echo "{label} = $&null"',
                    "end"]


def transient_deck(record, injection):
    waves = " ".join(f"v({name})" for name in WAVES)
    codes = " ".join(f"v(xtop.dly{k})" for k in range(6))
    return [
        "* reltol=1e-3 cuts the run time of this long record by about 40 %.",
        "* The residual searches stay at 1e-4, where 1e-3 moved a balance 0.3 mV.",
        ".option reltol=1e-3",
        f".param injection = {injection!r}",
        (ROOT / "build" / "stimuli" / f"{record.name}.spice").read_text(),
        project_file("benches/slice_run.spice"),
        ".tran 10p {stop_time}",
        f".save {waves} v(xtop.slow) {codes}",
        ".control",
        "run",
        f"wrdata lock_waves.txt {waves}",
        f"wrdata loop_waves.txt v(xtop.slow) {codes}",
        ".endc",
    ]


def run_bench(record, offset=0.020):
    supply = float(environment("SIGNOFF_VDD"))
    digital = float(environment("SIGNOFF_VDDD"))
    (injection,) = require(run_deck("injection", replica_deck(injection_control(offset))),
                           ["injection_a"], "injection")
    print(f"inject_ua = {injection * 1e6:.4g}", flush=True)

    run_deck("transient", transient_deck(record, injection))
    folder = Path(environment("SIGNOFF_DIR"))
    time, waves = read_wrdata(folder / "lock_waves.txt", WAVES)
    trims = [waves[f"trim{k}"] for k in range(7)]
    last = record.decision_time(record.last_bit) + 0.5 * record.bit_time
    (frozen,) = trim_codes(time, trims, [last], digital)
    for name, value in error_counts(record, time, waves, digital).items():
        print(f"{name} = {value}")
    print(f"trim_at_freeze = {frozen}")

    codes = {"null_at_freeze": frozen}
    try:
        locked_at = lock_time(record, time, waves, digital)
    except WaveformError as error:
        locked_at = None
        lock_error = error
    if locked_at is not None:
        (at_lock,) = trim_codes(time, trims, [locked_at + record.bit_time / 4], digital)
        codes["null_at_lock"] = at_lock
        print(f"lock_bits = {lock_bits(record, locked_at)}")
        print(f"trim_at_lock = {at_lock}")

    control = []
    for label, code in codes.items():
        control += null_control(int(code), injection, label, supply)
    nulls = run_deck("nulls", replica_deck(control))
    for label in codes:
        (null,) = require(nulls, [label], "nulls")
        print(f"offset_{label[5:]}_mv = {abs(null) * 1e3:.4g}")
    if locked_at is None:
        raise lock_error


def main():
    parser = argparse.ArgumentParser(description="Lock run of the slice, as a signoff command bench.")
    parser.add_argument("record", choices=sorted(RECORDS))
    arguments = parser.parse_args()
    try:
        run_bench(RECORDS[arguments.record])
    except (WaveformError, SimulationError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
