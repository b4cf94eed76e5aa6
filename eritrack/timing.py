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

