# ============================================================================
# residual.py    Decision and detector balances under a square input
# ============================================================================

from dataclasses import dataclass

import numpy as np

SQUARE = 0.030
BISECTIONS = 5


class SearchError(ValueError):
    """A balance search found no edge, or more than one."""


@dataclass(frozen=True)
class Observation:
    """What the slice did at one DC level under the +-30 mV square.

    high_* belong to the half at level + 30 mV, low_* to the half at
    level - 30 mV. Decisions are 0 or 1, and the flags are 1 for slow.
    """

    level: float
    high_decision: int
    low_decision: int
    high_slow: int
    low_slow: int


def find_edge(name, staircase, probe, test, runs=BISECTIONS):
    """Level at which test(observation) turns from False to True.

    The staircase brackets the edge between two neighbouring levels, and
    each of the runs halves the bracket with one probe.
    """
    ordered = sorted(staircase, key=lambda observation: observation.level)
    if len(ordered) < 2:
        raise SearchError(f"{name}: the staircase has fewer than two levels")
    states = [bool(test(observation)) for observation in ordered]
    changes = [k for k in range(1, len(states)) if states[k] != states[k - 1]]
    if not changes:
        raise SearchError(f"{name}: no edge between {ordered[0].level:.4g} and "
                          f"{ordered[-1].level:.4g} V")
    if len(changes) > 1:
        raise SearchError(f"{name}: {len(changes)} edges in the staircase, the test is "
                          f"not monotone there")
    rising = not states[changes[0] - 1]
    below, above = ordered[changes[0] - 1].level, ordered[changes[0]].level
    for _ in range(runs):
        middle = (below + above) / 2
        state = bool(test(probe(middle)))
        if state == rising:
            above = middle
        else:
            below = middle
    return (below + above) / 2, rising


def decision_balance(staircase, probe, runs=BISECTIONS):
    """Input offset where decisions balance, as the midpoint of two edges.

    The low half first decides 1 at offset + 30 mV, and the high half first
    decides 0 at offset - 30 mV, going down.
    """
    low_edge, low_rising = find_edge("low half deciding 1", staircase, probe,
                                     lambda o: o.low_decision == 1, runs)
    high_edge, high_rising = find_edge("high half deciding 1", staircase, probe,
                                       lambda o: o.high_decision == 1, runs)
    if not (low_rising and high_rising):
        raise SearchError("a decision falls as the level rises, so the input is inverted")
    if not low_edge > high_edge:
        raise SearchError("the low half decides 1 below the level where the high half does")
    return (low_edge + high_edge) / 2


def detector_balance(staircase, probe, balance, runs=BISECTIONS):
    """Input offset where the slow flags of both polarities balance.

    Only levels within 30 mV of the decision balance count, where the high
    half's flag clears and the low half's flag sets as the level rises.
    """
    window = [o for o in staircase if abs(o.level - balance) <= SQUARE + 1e-12]
    high_edge, high_rising = find_edge("high half flag", window, probe,
                                       lambda o: o.high_slow == 0, runs)
    low_edge, low_rising = find_edge("low half flag", window, probe,
                                     lambda o: o.low_slow == 1, runs)
    if not (high_rising and low_rising):
        raise SearchError("a flag moves the wrong way with the level")
    return (high_edge + low_edge) / 2


def residual(decision, detector, step):
    """Residual offset: the distance between the balances plus one step."""
    if not step > 0:
        raise SearchError("the trim step must be positive")
    return abs(detector - decision) + step


def staircase_levels(centre, half_span, count):
    return list(np.linspace(centre - half_span, centre + half_span, count))
