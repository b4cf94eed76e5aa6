# ============================================================================
# measure.py    figures read from extracted netlists
# ============================================================================

import os


class MeasureError(ValueError):
    """An input that cannot be measured."""


def wiring_cap(path, net):
    """Total extracted wiring capacitance on net, in farads."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no extracted netlist")
    total, seen = 0.0, False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*") or not words[0][0] in "Cc":
                if words and words[0][0] in "Xx" and net in words[1:-1]:
                    seen = True
                continue
            if len(words) != 4:
                raise MeasureError(f"{path}:{number}: capacitor line not understood: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise MeasureError(f"{path}:{number}: capacitor value not understood: {words[3]}") from None
            if value < 0:
                raise MeasureError(f"{path}:{number}: negative capacitance")
            if net in words[1:3]:
                total += value
                seen = True
    if not seen:
        raise MeasureError(f"{path}: net {net} is on no device or capacitor")
    return total
