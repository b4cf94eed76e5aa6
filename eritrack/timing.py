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



def effort_delay(fo1, stages):
    """Seconds through gates by logical effort, from the delay of an inverter
    driving its own copy (fo1, parasitic delay 1).  Each stage is (effort g,
    parasitic p, input width, load width), widths in any one unit."""
    if not fo1 > 0:
        raise MeasureError(f"inverter delay must be positive, not {fo1!r}")
    if not stages:
        raise MeasureError("no stages to time")
    unit = fo1 / 2
    total = 0.0
    for effort, parasitic, width_in, load in stages:
        if not (effort > 0 and parasitic >= 0 and width_in > 0 and load >= 0):
            raise MeasureError(f"stage ({effort!r}, {parasitic!r}, {width_in!r}, {load!r}) cannot be timed")
        total += unit * (effort * load / width_in + parasitic)
    return total


def tmc_unit_by_hand(fo1):
    """Forward delay of one TMC unit: the chain NAND into the unit's two
    loads, then the inverter into the next chain NAND, NMOS plus PMOS width."""
    chain, sense, inverter = 1.3 + 1.3, 1.0 + 0.3, 0.5 + 1.0
    return effort_delay(fo1, [(4 / 3, 2, chain, sense + inverter), (1, 1, inverter, chain)])
