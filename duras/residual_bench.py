# ============================================================================
# residual_bench.py    Residual offset of a calibrated slice
# ============================================================================

import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from duras.decoder import WaveformError, logic_levels, read_wrdata, trim_codes
from duras.lock import (WAVES, injection_control, lock_bits, lock_time, null_control,
                        replica_deck, transient_deck)
from duras.residual import (SQUARE, Observation, SearchError, decision_balance,
                            detector_balance, residual)
from duras.spice import SimulationError, environment, project_file, require, run_deck
from duras.stimuli import COMMON_MODE, RECORDS

# The calibration runs the lock record to a few bits past freeze, because
# the searches need only the frozen codes. It freezes at bit 128, the lock
# time that the specification allows, rather than at the lock bench's bit
# 192: the eleven runs of this bench set the CI time, and every calibration
# of the CI run of commit 75902bb had locked by bit 77.
LOCK_RECORD   = RECORDS["lock"]
FREEZE_BIT    = 128
RECORD        = dataclasses.replace(LOCK_RECORD, name="residual", freeze_bit=FREEZE_BIT,
                                    last_bit=FREEZE_BIT + 4)
INJECTED      = 0.020
AVERAGED_BITS = 32
DELAY_PINS    = [f"dly{k}" for k in range(6)]

# Square input
BIT_TIME     = 2e-9
EDGE         = 50e-12
FIRST_EDGE   = 100e-12
LEVEL_PAIRS  = 2
WARMUP_PAIRS = 3

# Staircases
STAIR_STEP       = 0.004
WINDOW_MARGIN    = 0.010
EDGE_MARGIN      = 0.004
EXTENSION_LEVELS = 5
EXTENSIONS       = 2

# A mismatch sample draws its devices in netlist order, so the slice carries
# one draw in both decks only while the devices ahead of it agree. The first
# device of the bias block and the last of the trim DAC, drawn just before
# the core, are compared to check this. Core devices are not named, because
# an extracted core renumbers them.
PROBED = ["xbias.xmnc0.nsg13_lv_nmos", "xtrim.xjnn5.nsg13_lv_nmos"]

# The detector's bias node takes some ten bits to reach its periodic state
# from the operating point, which moves the delay by several picoseconds.
# Every run after the first starts it where the first run left it.
BIAS_NODE = "xslice.idly"

# Operating-point nodes not reused as nodesets, those held by sources and the
# bias node
SKIPPED = re.compile(r"^(vdda|vddd|reference_supply|inject_supply|data_p|data_n|inp|inn|"
                     r"clk|clock_source|level_\w+|xslice\.idly)$|#")


# ----------------------------------------------------------------------------
# Codes and stimulus
# ----------------------------------------------------------------------------
def rounded_mean(codes):
    """Mean of the codes, rounded half away from zero."""
    mean = float(np.mean(codes))
    return int(math.copysign(math.floor(abs(mean) + 0.5), mean))


def code_bits(trim, delay):
    """Deck parameters code_dp0 to code_dly5 for a signed trim and a delay code."""
    if not -63 <= trim <= 63 or not 0 <= delay <= 63:
        raise ValueError(f"trim {trim} or delay {delay} lies outside its range")
    bits = {}
    for k in range(6):
        on = (abs(trim) >> k) & 1
        bits[f"code_dp{k}"] = on if trim > 0 else 0
        bits[f"code_dn{k}"] = on if trim < 0 else 0
    for k in range(6):
        bits[f"code_dly{k}"] = (delay >> k) & 1
    return bits


def square_values(levels, pairs=LEVEL_PAIRS, warmup=0):
    """Differential value of every bit, each level holding pairs of a high and a
    low half, after warmup more pairs at the first level."""
    counts = np.full(len(levels), 2 * pairs)
    counts[0] += 2 * warmup
    return (np.repeat(np.asarray(levels, dtype=float), counts)
            + np.tile([SQUARE, -SQUARE], int(counts.sum()) // 2))


def pwl_corners(values, bit_time=BIT_TIME, edge=EDGE, first=FIRST_EDGE):
    """Corner points of a source that holds values[k] around clock edge k.

    The value changes half a period after each edge, in the reset phase.
    """
    times, points = [0.0], [values[0]]
    for index in range(1, len(values)):
        change = first + (index - 0.5) * bit_time
        times += [change, change + edge]
        points += [values[index - 1], values[index]]
    times.append(first + (len(values) - 0.5) * bit_time)
    points.append(values[-1])
    return times, points


def pwl(times, points, sign):
    pairs = " ".join(f"{t:.6g} {COMMON_MODE + sign * v / 2:.7g}" for t, v in zip(times, points))
    return f"pwl({pairs})"


def read_edges(count, pairs=LEVEL_PAIRS, warmup=0, bit_time=BIT_TIME, first=FIRST_EDGE):
    """Clock edges of the high and the low half of each level's last pair."""
    high_bits = 2 * warmup + (np.arange(count) * pairs + pairs - 1) * 2
    return first + high_bits * bit_time, first + (high_bits + 1) * bit_time


def capture_times(time, clock, edges, digital, bit_time=BIT_TIME):
    """Instants at which the logic would register each decision.

    The logic takes bit and slow at the rising edge of clki that follows
    the decision's own, so both are read there, at the outputs of the
    logic's input cells.
    """
    above = clock > digital / 2
    index = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    fraction = (digital / 2 - clock[index - 1]) / (clock[index] - clock[index - 1])
    rising = time[index - 1] + fraction * (time[index] - time[index - 1])
    captures = []
    for edge in np.atleast_1d(edges):
        found = rising[(rising > edge + bit_time / 2) & (rising < edge + 1.5 * bit_time)]
        if len(found) != 1:
            raise WaveformError(f"no single capture edge of clki follows the decision at {edge:.5g} s")
        captures.append(found[0])
    return np.array(captures)


def stop_time(count, pairs=LEVEL_PAIRS, warmup=0, bit_time=BIT_TIME, first=FIRST_EDGE):
    """End of a run, a quarter period after the edge that captures its last decision."""
    bits = 2 * (count * pairs + warmup)
    return first + (bits + 0.25) * bit_time


def bias_time(count, pairs=LEVEL_PAIRS, warmup=0, bit_time=BIT_TIME):
    """Time that stands as far before the last edge as a run starts before its first."""
    return (2 * (count * pairs + warmup) - 1) * bit_time


def read_levels(time, wave, at_times, supply):
    """Logic values against half the supply, and how many lay within a tenth of it.

    The bisection closes in on decisions that end as the detector samples.
    A flag still between the rails there is read against half the supply
    and counted, because the logic would see it as unknown.
    """
    if np.min(at_times) < time[0] or np.max(at_times) > time[-1]:
        raise WaveformError("a sampling time lies outside the waveform")
    values = np.interp(at_times, time, wave)
    undecided = int(np.count_nonzero(np.abs(values - supply / 2) < 0.1 * supply))
    return (values > supply / 2).astype(int), undecided


def observations(levels, time, bit, slow, clock, supply, digital, warmup=0):
    """What the slice did at each level, read at the logic's capture edges, and
    the count of reads between the rails."""
    captures = [capture_times(time, clock, edges, digital)
                for edges in read_edges(len(levels), warmup=warmup)]
    reads = [read_levels(time, wave, at, supply) for wave in (bit, slow) for at in captures]
    (high_bit, low_bit, high_slow, low_slow) = [values for values, _ in reads]
    found = [Observation(float(level), int(high_bit[k]), int(low_bit[k]), int(high_slow[k]),
                         int(low_slow[k])) for k, level in enumerate(levels)]
    return found, sum(undecided for _, undecided in reads)


# ----------------------------------------------------------------------------
# Staircases
# ----------------------------------------------------------------------------
def window_levels(centre, step=STAIR_STEP, margin=WINDOW_MARGIN):
    """Even staircase over both decision edges and the flag window between them."""
    count = math.ceil(round((SQUARE + margin) / step, 6))
    return [float(centre + k * step) for k in range(-count, count + 1)]


def edge_levels(centre, step=STAIR_STEP, margin=EDGE_MARGIN):
    """Staircase over the two decision edges alone, at centre -+ 30 mV."""
    count = math.ceil(round(margin / step, 6))
    offsets = [k * step for k in range(-count, count + 1)]
    return [float(centre + side * SQUARE + offset) for side in (-1, 1) for offset in offsets]


def missing_sides(staircase):
    """Sides on which a decision edge lies beyond the staircase.

    The high half deciding 1 at the lowest level puts its edge below, and
    the low half deciding 0 at the highest level puts its edge above.
    """
    ordered = sorted(staircase, key=lambda observation: observation.level)
    sides = []
    if ordered[0].high_decision == 1:
        sides.append(-1)
    if ordered[-1].low_decision == 0:
        sides.append(1)
    return sides


def extension(staircase, side, step=STAIR_STEP, count=EXTENSION_LEVELS):
    levels = [observation.level for observation in staircase]
    end = max(levels) if side > 0 else min(levels)
    return [float(end + side * k * step) for k in range(1, count + 1)]


def gap_levels(staircase, step=STAIR_STEP):
    """Levels that fill a bracket of a decision edge wider than one step."""
    ordered = sorted(staircase, key=lambda observation: observation.level)
    levels = []
    for test in (lambda o: o.high_decision, lambda o: o.low_decision):
        for below, above in zip(ordered, ordered[1:]):
            if test(below) != test(above) and above.level - below.level > 1.01 * step:
                count = math.ceil(round((above.level - below.level) / step, 6))
                width = (above.level - below.level) / count
                levels += [below.level + k * width for k in range(1, count)]
    return [float(level) for level in sorted(set(levels))]


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
def frozen_codes(record, time, waves, loop_time, delays, digital):
    """Trim code held after freeze and the delay code to force.

    The delay code is the mean over the bits before freeze, because the
    code held at freeze can be a dither extreme.
    """
    (trim,) = trim_codes(time, [waves[f"trim{k}"] for k in range(7)],
                         [record.decision_time(record.last_bit) + 0.5 * record.bit_time], digital)
    bits = np.arange(record.freeze_bit - AVERAGED_BITS, record.freeze_bit)
    at = [record.decision_time(bit) for bit in bits]
    codes = sum(logic_levels(loop_time, delays[k], at, digital).astype(int) << k
                for k in range(6))
    return int(trim), rounded_mean(codes)


def probe_lines(path, label):
    """Echo the threshold draw of a few slice devices under `label`."""
    lines = []
    for index, device in enumerate(PROBED):
        lines += [f"let draw = @n.{path}.{device}[delvto]",
                  f'echo "{label}_draw{index} = $&draw"']
    return lines


def same_sample(calibration, search):
    """The search slice must carry the mismatch draw of the calibrated one."""
    for index, device in enumerate(PROBED):
        (before,) = require(calibration, [f"calibration_draw{index}"], "calibration")
        (after,) = require(search, [f"search_draw{index}"], "search")
        if abs(before - after) > 1e-9:
            raise SimulationError(f"{device} draws {before:.4g} V in the calibration and "
                                  f"{after:.4g} V in the search, so they are not one sample")


def calibration_deck(injection):
    """The lock bench's deck on the shortened record, echoing the slice's draws."""
    deck = transient_deck(LOCK_RECORD, injection)
    generated = f"* Generated by python3 -m duras.stimuli for the {LOCK_RECORD.name} record"
    stimulus = [k for k, line in enumerate(deck) if line.startswith(generated)]
    if len(stimulus) != 1:
        raise SimulationError("the lock deck holds no single data record to shorten")
    deck[stimulus[0]] = "\n".join(RECORD.deck_lines())
    deck[deck.index(".endc"):deck.index(".endc")] = probe_lines("xtop.xslice", "calibration")
    return deck


def calibrate(digital):
    (injection,) = require(run_deck("injection", replica_deck(injection_control(INJECTED))),
                           ["injection_a"], "injection")
    print(f"inject_ua = {injection * 1e6:.4g}", flush=True)

    deck = calibration_deck(injection)
    figures = run_deck("calibration", deck)
    folder = Path(environment("SIGNOFF_DIR"))
    time, waves = read_wrdata(folder / "lock_waves.txt", WAVES)
    loop_time, loop = read_wrdata(folder / "loop_waves.txt", ["slow", *DELAY_PINS])
    trim, delay = frozen_codes(RECORD, time, waves, loop_time,
                               [loop[name] for name in DELAY_PINS], digital)
    try:
        locked_at = lock_time(RECORD, time, waves, digital)
        print(f"lock_bits = {lock_bits(RECORD, locked_at)}")
    except WaveformError as error:
        print(f"note: the calibration did not lock ({error}), so its frozen code is used")
    print(f"frozen_trim_code = {trim}")
    print(f"forced_delay_code = {delay}", flush=True)
    return injection, trim, delay, figures


def replica_nulls(injection, trim, supply):
    """Replica null at the frozen code, and the step to the next code away from zero.

    At code 0 both neighbours are taken and the larger step counts. At a
    rail the step toward zero stands in.
    """
    codes = {"null_frozen": trim}
    if trim == 0:
        codes.update(null_up=1, null_down=-1)
    elif abs(trim) < 63:
        codes["null_next"] = trim + (1 if trim > 0 else -1)
    else:
        print(f"note: the frozen code {trim} is at a rail, so the step toward zero is used")
        codes["null_next"] = trim - (1 if trim > 0 else -1)
    control = []
    for label, code in codes.items():
        control += null_control(code, injection, label, supply)
    nulls = run_deck("nulls", replica_deck(control))
    values = dict(zip(codes, require(nulls, list(codes), "nulls")))
    frozen = values.pop("null_frozen")
    return frozen, max(abs(value - frozen) for value in values.values())


# ----------------------------------------------------------------------------
# Search runs
# ----------------------------------------------------------------------------
class ForcedSlice:
    """Runs of the slice alone with its trim and delay codes forced."""

    def __init__(self, injection, trim, delay, supply, digital, draws):
        self.injection = injection
        self.trim = trim
        self.delay = delay
        self.supply = supply
        self.digital = digital
        self.draws = draws
        self.runs = 0
        self.undecided = 0
        self.nodesets = []
        self.bias = None

    def deck(self, levels, warmup=0):
        times, points = pwl_corners(square_values(levels, warmup=warmup))
        parameters = {"injection": self.injection, "bit_time": BIT_TIME,
                      "first_edge": FIRST_EDGE, "stop_time": stop_time(len(levels), warmup=warmup),
                      **code_bits(self.trim, self.delay)}
        start = [] if self.bias is None else [f".ic v({BIAS_NODE})={self.bias:.6g}"]
        return [*(f".param {name} = {value!r}" for name, value in parameters.items()),
                "Vdata_p data_p 0 " + pwl(times, points, 1.0),
                "Vdata_n data_n 0 " + pwl(times, points, -1.0),
                project_file("benches/residual_run.spice"),
                *self.nodesets,
                *start,
                ".tran 10p {stop_time}",
                f".save v(bit_logic) v(slow_logic) v(clki_logic) v({BIAS_NODE})",
                ".control",
                *probe_lines("xslice", "search"),
                "run",
                f"wrdata search_waves.txt v(bit_logic) v(slow_logic) v(clki_logic) v({BIAS_NODE})",
                ".endc"]

    def observe(self, levels):
        """Observations at the levels. The first run warms up at its first level,
        and leaves its operating point and bias to the later ones."""
        warmup = WARMUP_PAIRS if self.bias is None else 0
        self.runs += 1
        name = f"search{self.runs:02d}"
        figures = run_deck(name, self.deck(levels, warmup))
        folder = Path(environment("SIGNOFF_DIR"))
        log = (folder / f"{name}.log").read_text()
        if re.search(r"transient op|stepping failed", log, re.IGNORECASE):
            raise SimulationError(f"{name}: the operating point did not converge, see {name}.log")
        time, waves = read_wrdata(folder / "search_waves.txt", ["bit", "slow", "clock", "bias"])
        if self.bias is None:
            same_sample(self.draws, figures)
            self.nodesets = nodeset_lines(log)
            self.bias = float(np.interp(bias_time(len(levels), warmup=warmup), time,
                                        waves["bias"]))
        found, undecided = observations(levels, time, waves["bit"], waves["slow"], waves["clock"],
                                        self.supply, self.digital, warmup)
        self.undecided += undecided
        with open(folder / "observations.txt", "w" if self.runs == 1 else "a") as record:
            if self.runs == 1:
                record.write("run trim level_mv high_decision low_decision high_slow low_slow\n")
            for observation in found:
                record.write(f"{name} {self.trim:4d} {observation.level * 1e3:9.4f} "
                             f"{observation.high_decision} {observation.low_decision} "
                             f"{observation.high_slow} {observation.low_slow}\n")
        return found

    def probe(self, level):
        (observation,) = self.observe([level])
        return observation

    def staircase(self, levels):
        """Observations over the levels, extended where a decision edge lies beyond
        them, and filled in where one lies in a gap."""
        staircase = self.observe(levels)
        for _ in range(EXTENSIONS):
            sides = missing_sides(staircase)
            if not sides:
                break
            staircase += self.observe([level for side in sides
                                       for level in extension(staircase, side)])
        gaps = gap_levels(staircase)
        if gaps:
            staircase += self.observe(gaps)
        return staircase


def nodeset_lines(log):
    """Nodesets from the operating point that a run printed.

    Later runs start from it, which spares them the gmin stepping of a cold
    start. Their operating point is still solved in full.
    """
    table = log.split("Initial Transient Solution", 1)
    if len(table) < 2:
        return []
    lines = table[1].splitlines()
    header = next((k for k, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"]),
                  None)
    if header is None:
        return []
    values = []
    for line in lines[header + 2:]:
        words = line.split()
        if len(words) != 2:
            break
        if not SKIPPED.search(words[0]):
            values.append(f"v({words[0]})={words[1]}")
    return [".nodeset " + " ".join(values[k:k + 6]) for k in range(0, len(values), 6)]


def run_bench():
    supply = float(environment("SIGNOFF_VDD"))
    digital = float(environment("SIGNOFF_VDDD"))
    injection, trim, delay, calibration = calibrate(digital)
    null_frozen, step = replica_nulls(injection, trim, supply)
    runs = ForcedSlice(injection, trim, delay, supply, digital, calibration)

    # decision balance at the frozen code
    window = runs.staircase(window_levels(0.0))
    after = decision_balance(window, runs.probe)
    print(f"decision_balance_mv = {after * 1e3:.4g}", flush=True)

    # decision balance at code 0, where the replica's nulls put it
    runs.trim = 0
    before = decision_balance(runs.staircase(edge_levels(after + INJECTED - null_frozen)),
                              runs.probe)
    print(f"balance_before_mv = {before * 1e3:.4g}")
    print(f"offset_before_mv = {abs(before) * 1e3:.4g}")
    print(f"offset_after_mv = {abs(after) * 1e3:.4g}", flush=True)

    # detector balance at the frozen code
    runs.trim = trim
    detector = detector_balance(window, runs.probe, after)
    print(f"detector_balance_mv = {detector * 1e3:.4g}")
    print(f"step_mv = {step * 1e3:.4g}")
    print(f"search_runs = {runs.runs}")
    print(f"undecided_reads = {runs.undecided}")
    print(f"residual_mv = {residual(after, detector, step) * 1e3:.4g}")


def main():
    try:
        run_bench()
    except (WaveformError, SimulationError, SearchError, ValueError, OSError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
