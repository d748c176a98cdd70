# ============================================================================
# spice.py    Decks and ngspice runs of the command benches
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run failed or left out a figure that it had to print."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def project_file(relative):
    """Text of a project file with $ROOT resolved, for inlining into a deck."""
    return (ROOT / relative).read_text().replace("$ROOT", str(ROOT))


def run_deck(name, lines, timeout=3600):
    """Write a deck around the corner's header and cells, run it, and return
    the figures it echoed as 'name = value'."""
    folder = Path(environment("SIGNOFF_DIR"))
    deck = folder / f"{name}.sp"
    text = [f"DURAS {name}",
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            *lines, ".end", ""]
    deck.write_text("\n".join(text))
    log = folder / f"{name}.log"
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                             text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {run.returncode}, see {log}")
    errors = [line for line in run.stdout.splitlines() if line.lower().startswith("error")]
    if errors:
        raise SimulationError(f"{name}: {errors[0]}")
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{name}: unreadable figure line '{line}'") from None
    return figures


def require(figures, names, run):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{run}: no {', '.join(missing)}")
    return [figures[name] for name in names]
