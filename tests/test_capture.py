# ============================================================================
# test_capture.py    Capture margins from known waveforms
# ============================================================================

import numpy as np
import pytest

from duras import capture
from duras.decoder import WaveformError
from waves import logic_steps

SUPPLY = 1.2
PERIOD = 2e-9
CLOCK_LAG = 100e-12
FIRST = 4e-9
EDGES = FIRST + PERIOD * np.arange(12)
TIME = np.arange(0, FIRST + 13 * PERIOD, 1e-12)
# clki at the logic crosses half the supply 110 ps after the clock edge, and
# the capture edge is the next one, 2110 ps after it
OWN = 110
CAPTURE = 2110


def record(bit_delay=400e-12, slow_delay=1200e-12, late=None, wrong_bit=None, slow_level=None):
    """Waves of twelve clock edges, two at code 32 and then codes 0 and 63 in turn.

    The last decision has no capture edge, so nine are measured.

    bit changes bit_delay and slow slow_delay after each clock edge, each with
    a 20 ps ramp, so each settles 18 ps after it starts and leaves its rail
    2 ps after it starts. late maps a decision to a slow delay of its own.
    """
    codes = [32, 32] + [0 if k % 2 == 0 else 63 for k in range(10)]
    sent = [k % 2 for k in range(12)]
    late = late or {}

    clock_starts = np.sort(np.concatenate([[0.0], EDGES, EDGES + PERIOD / 2]))
    clock_values = [0] + [1, 0] * len(EDGES)
    waves = {
        "clk": logic_steps(TIME, clock_starts, clock_values, SUPPLY),
        "clki_logic": logic_steps(TIME, clock_starts + CLOCK_LAG, clock_values, SUPPLY),
        "input": logic_steps(TIME, np.concatenate([[0.0], EDGES - PERIOD / 2]), [0] + sent,
                             0.12) - 0.06,
    }
    decided = list(sent)
    if wrong_bit is not None:
        decided[wrong_bit] ^= 1
    waves["bit"] = logic_steps(TIME, np.concatenate([[0.0], EDGES + bit_delay]), [0] + decided,
                               SUPPLY)
    slow_starts = [0.0] + [edge + late.get(k, slow_delay) for k, edge in enumerate(EDGES)]
    waves["slow"] = logic_steps(TIME, np.array(slow_starts),
                                [0] + [int(code != 63) for code in codes], SUPPLY)
    if slow_level is not None:
        index, level = slow_level
        at = (TIME > EDGES[index] + PERIOD - 50e-12) & (TIME < EDGES[index] + PERIOD + 300e-12)
        waves["slow"] = np.where(at, level, waves["slow"])
    for k in range(6):
        waves[f"dly{k}"] = logic_steps(TIME, np.concatenate([[0.0], EDGES - 0.8e-9]),
                                       [0] + [(code >> k) & 1 for code in codes], SUPPLY)
    return waves


def report(waves):
    return capture.figures(capture.margins(TIME, waves, SUPPLY, SUPPLY, PERIOD))


def test_known_margins():
    figures = report(record())
    assert figures["setup_ps"] == pytest.approx(CAPTURE - 1218, abs=1)
    assert figures["hold_ps"] == pytest.approx(2402 - CAPTURE, abs=1)
    assert figures["window_open_ps"] == pytest.approx(1218 - OWN, abs=1)
    assert figures["window_close_ps"] == pytest.approx(2402 - CAPTURE, abs=1)
    assert figures["bit_setup_ps"] == pytest.approx(CAPTURE - 418, abs=1)
    assert figures["decisions"] == 9


def test_setup_is_the_latest_flag_at_code_63_in_either_order():
    # decisions 3 and 5 are at code 63; a later flag in either one sets the row
    for late in ({3: 1500e-12, 5: 1300e-12}, {3: 1300e-12, 5: 1500e-12}):
        figures = report(record(late=late))
        assert figures["setup_ps"] == pytest.approx(CAPTURE - 1518, abs=1)


def test_setup_ignores_late_flags_at_code_0():
    figures = report(record(late={4: 1500e-12}))
    assert figures["setup_ps"] == pytest.approx(CAPTURE - 1218, abs=1)
    assert figures["window_open_ps"] == pytest.approx(1518 - OWN, abs=1)


def test_hold_is_the_earliest_change_of_either_output():
    early_flag = report(record(late={4: 150e-12}))
    assert early_flag["hold_ps"] == pytest.approx(2152 - CAPTURE, abs=1)
    early_bit = report(record(bit_delay=150e-12))
    assert early_bit["hold_ps"] == pytest.approx(2152 - CAPTURE, abs=1)


def test_flag_between_the_rails_at_capture_fails():
    with pytest.raises(WaveformError, match="between the rails"):
        report(record(slow_level=(5, 0.6)))


def test_wrong_bit_fails():
    with pytest.raises(WaveformError, match="wrong bit"):
        report(record(wrong_bit=6))


def test_no_flag_change_at_code_63_fails():
    waves = record()
    waves["slow"] = np.zeros_like(TIME)
    with pytest.raises(WaveformError, match="flag settling at code 63"):
        report(waves)


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert capture.main() == 1
    assert "error:" in capsys.readouterr().out
    (tmp_path / "capture_waves.txt").write_text("0 1 0 x\n")
    assert capture.main() == 1


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    waves = record()
    columns = []
    for name in capture.WAVES:
        columns += [TIME, waves[name]]
    np.savetxt(tmp_path / "capture_waves.txt", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert capture.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["setup_ps"]) == pytest.approx(CAPTURE - 1218, abs=1)
    assert float(printed["hold_ps"]) == pytest.approx(2402 - CAPTURE, abs=1)
