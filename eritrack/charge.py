# ============================================================================
# charge.py    charge of a line by hand from an extracted netlist
# ============================================================================
"""Sums the charge that a line takes over a swing, part by part.

Wiring is every extracted capacitor on the line.  A drain or source on the
line adds its junction (bottom, STI edge and gate edge, as the kit's JUNCAP2
parameters give them) and the overlap of its gate, which stays put during
the swing.  Gates on the line are not summed, so a line with one is refused.
"""

import os
import re

from .measure import MeasureError

EPSILON_OX = 3.9 * 8.854e-12

# ----------------------------------------------------------------------------
# Kit parameters of sg13_lv (sg13g2_moslv_parm.lib, typical, extracted layout)
# ----------------------------------------------------------------------------
# (capacitance at zero bias, built-in voltage, grading) for the bottom in F/m2
# and the STI and gate edges in F/m; the overlap from lov less the pre_layout
# share over toxovo.
JUNCTION = {
    "sg13_lv_nmos": {"bottom": (0.97636e-3, 0.70829, 0.31309), "sti": (2.5279e-11, 0.79368, 0.27362),
                     "gate": (3e-11, 2.0, 0.5424), "overlap": EPSILON_OX * (2.9423e-8 - 9e-9) / 2.2404e-9,
                     "bulk_high": False},
    "sg13_lv_pmos": {"bottom": (0.86306e-3, 0.7686, 0.3618), "sti": (3.1915e-11, 1.7036, 0.2548),
                     "gate": (2.7474e-11, 1.399, 0.6475), "overlap": EPSILON_OX * (2.5254e-8 - 8.85e-9) / 1.9704e-9,
                     "bulk_high": True},
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"value not understood: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def junction_charge(parameters, reverse_from, reverse_to):
    """Charge per unit of a junction whose reverse bias moves between two values."""
    zero, built_in, grading = parameters

    def integral(bias):
        return zero * built_in / (1 - grading) * (1 + bias / built_in) ** (1 - grading)

    for bias in (reverse_from, reverse_to):
        if bias <= -built_in:
            raise MeasureError(f"a reverse bias of {bias:g} V forward biases the junction past its built-in voltage")
    return abs(integral(reverse_from) - integral(reverse_to))


def parse(path):
    """(devices, capacitors) of the first subcircuit in an extracted netlist."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no extracted netlist")
    devices, capacitors = [], []
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*") or words[0].lower().startswith((".subckt", ".ends")):
                continue
            where = f"{path}:{line_number}"
            if words[0][0] in "Xx" and len(words) >= 6 and words[5] in JUNCTION:
                values = {}
                for word in words[6:]:
                    if "=" not in word:
                        raise MeasureError(f"{where}: device parameter not understood: {word}")
                    key, value = word.split("=", 1)
                    values[key.lower()] = value
                try:
                    sizes = {key: number(values[key]) for key in ("w", "ad", "pd", "as", "ps")}
                except KeyError as missing:
                    raise MeasureError(f"{where}: device without {missing.args[0]}") from None
                devices.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                                "bulk": words[4], "model": words[5], **sizes})
            elif words[0][0] in "Cc":
                if len(words) != 4:
                    raise MeasureError(f"{where}: capacitor line not understood: {line.strip()}")
                value = number(words[3])
                if value < 0:
                    raise MeasureError(f"{where}: negative capacitance")
                capacitors.append((words[1], words[2], value))
            else:
                raise MeasureError(f"{where}: line not understood: {line.strip()}")
    if not devices and not capacitors:
        raise MeasureError(f"{path}: no device and no capacitor")
    return devices, capacitors


def line_charge(path, net, high, low, vdd):
    """Charge in coulombs, by part, that net takes falling from high to low volts."""
    return _sum(path, net, high, low, vdd)[0]


def device_charge_by_gate(path, net, high, low, vdd):
    """Junction and overlap charge of the devices on net, by the net of their gate."""
    return _sum(path, net, high, low, vdd)[1]


def _sum(path, net, high, low, vdd):
    if not high > low:
        raise MeasureError(f"the swing must fall, not run from {high} V to {low} V")
    devices, capacitors = parse(path)
    swing = high - low
    parts = {"wire": 0.0, "junction": 0.0, "overlap": 0.0}
    by_gate = {}
    seen = False
    for one, two, value in capacitors:
        if net in (one, two) and one != two:
            parts["wire"] += value * swing
            seen = True
    for device in devices:
        if device["gate"] == net:
            raise MeasureError(f"{path}: {device['name']} has its gate on {net}, which the sum leaves out")
        kit = JUNCTION[device["model"]]
        for side, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            if device[side] != net:
                continue
            seen = True
            if kit["bulk_high"]:
                reverse = (vdd - high, vdd - low)
            else:
                reverse = (high, low)
            junction = (device[area] * junction_charge(kit["bottom"], *reverse)
                        + device[perimeter] * junction_charge(kit["sti"], *reverse)
                        + device["w"] * junction_charge(kit["gate"], *reverse))
            overlap = device["w"] * kit["overlap"] * swing
            parts["junction"] += junction
            parts["overlap"] += overlap
            by_gate[device["gate"]] = by_gate.get(device["gate"], 0.0) + junction + overlap
    if not seen:
        raise MeasureError(f"{path}: net {net} is on no device or capacitor")
    return parts, by_gate
