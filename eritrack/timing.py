# ============================================================================
# timing.py    hand formulas of the read timing study
# ============================================================================
"""First-order figures that the study decks are checked against."""

import math

from .measure import MeasureError


def development_time(c_bl, dv, q_push, i_cell):
    """Seconds for a bitline of c_bl farads to split by dv volts, after
    the access gate has pushed q_push coulombs onto it, at i_cell amperes."""
    for name, value in (("bitline capacitance", c_bl), ("split", dv), ("read current", i_cell)):
        if not value > 0:
            raise MeasureError(f"{name} must be positive, not {value!r}")
    if q_push < 0:
        raise MeasureError(f"pushed charge must not be negative, not {q_push!r}")
    return (c_bl * dv + q_push) / i_cell


def units_captured(interval, tau, offset=0.0):
    """TMC units the start edge passes in interval seconds, units of tau."""
    if not tau > 0:
        raise MeasureError(f"unit delay must be positive, not {tau!r}")
    if interval < offset:
        raise MeasureError(f"interval {interval!r} is shorter than the capture offset {offset!r}")
    # a part in 1e9 absorbs float rounding at an exact edge
    return math.floor((interval - offset) / tau * (1 + 1e-9))


def thermometer_count(levels, half):
    """Units reached, from the forward NAND outputs (low once reached).

    The reached units must form an unbroken run from the first unit; any
    other pattern is a capture that went wrong and is refused."""
    if not levels:
        raise MeasureError("no unit levels to count")
    reached = [level < half for level in levels]
    count = reached.index(False) if False in reached else len(reached)
    if any(reached[count:]):
        raise MeasureError(f"capture pattern is not a thermometer code: {''.join('1' if r else '0' for r in reached)}")
    return count
