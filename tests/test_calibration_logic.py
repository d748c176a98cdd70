# ============================================================================
# test_calibration_logic.py    Icarus and Verilator runs of the calibration logic
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from duras.prbs import prbs

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [ROOT / "rtl" / "duras_cal.sv", ROOT / "rtl" / "duras_cal_cosim.sv"]
BENCH = ROOT / "tests" / "logic" / "duras_cal_test.sv"
VERDICT = re.compile(r"^(\d+) passed, (\d+) failed$")

# Case 6 (PRBS15 after lock) is a listed miss: the quarter-code steps walk T
# by -2 to +4 codes over a PRBS15 period, against one code.
LISTED_MISSES = {"6"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the logic cannot be checked")
    return path


@pytest.fixture(scope="module")
def bench_lines(tmp_path_factory):
    build = tmp_path_factory.mktemp("logic")
    image = build / "duras_cal_test.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(DESIGN[0]), str(BENCH)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=build,
                         capture_output=True, text=True, timeout=900)
    if run.returncode != 0:
        pytest.fail(f"vvp exited with {run.returncode}:\n{run.stdout}\n{run.stderr}")
    return run.stdout.splitlines()


# ----------------------------------------------------------------------------
# Testbench verdict
# ----------------------------------------------------------------------------
def test_every_check_passes(bench_lines):
    verdicts = [VERDICT.match(line) for line in bench_lines]
    verdicts = [match for match in verdicts if match]
    assert len(verdicts) == 1, "the testbench printed no closing verdict"
    passed, failed = (int(group) for group in verdicts[0].groups())

    passes = [line[6:] for line in bench_lines if line.startswith("PASS  ")]
    failures = [line[6:] for line in bench_lines if line.startswith("FAIL  ")]
    assert (len(passes), len(failures)) == (passed, failed), "verdict disagrees with the check lines"

    cases = {name.split()[0] for name in passes + failures}
    assert cases == {str(number) for number in range(8)}, f"cases run: {sorted(cases)}"
    unexpected = [name for name in failures if name.split()[0] not in LISTED_MISSES]
    assert not unexpected, "failed checks:\n" + "\n".join(unexpected)


@pytest.mark.xfail(strict=True, reason="listed miss: PRBS15 walks the locked trim by more "
                                       "than one code")
def test_prbs15_after_lock_holds_trim_within_one_code(bench_lines):
    failures = [line[6:] for line in bench_lines if line.startswith("FAIL  6 ")]
    assert not failures, "\n".join(failures)


def test_bench_prbs_matches_python(bench_lines):
    for order in (7, 15):
        label = f"prbs{order}"
        lines = [line.split() for line in bench_lines if line.startswith(label + " ")]
        assert lines, f"the testbench printed no {label} line"
        expected = "".join(str(bit) for bit in prbs(order, len(lines[0][1])))
        assert lines[0][1] == expected


# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------
def test_logic_lints_clean():
    run = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", "duras_cal_cosim",
         *map(str, DESIGN)],
        capture_output=True, text=True)
    assert run.returncode == 0 and "%Warning" not in run.stderr, run.stderr
