# ============================================================================
# tmc.py    TMC delay unit and timing multiplier
# ============================================================================
"""The delay unit of the timing multiplier and the multiplier itself.

A unit is a chain NAND (A timed, B the hold), a sense NAND (A the chain
node, B the capture edge) and an inverter.  In a forward unit the two NANDs
latch through GATED once SAE_I rises; a backward unit passes its edge
through the sense NAND and keeps the inverter as a load.
"""

from ..cell import CellError
from .logic import JOG, TRACKS, Row, inv, nand2

N_MAX = 32                      # forward units
STRAP = 1500                    # MID of every unit, on Metal2 over the NMOS
UPPER = [track for track in TRACKS if track > JOG]


def chain_nand():
    return nand2("nand2_tmc", (1300, 1300), (1300, 800))


def sense_nand():
    return nand2("nand2_sense", (1000, 300), (1500, 300))


def unit_inverter():
    return inv("inv_tmc", 500, 1000)


def tmc_unit(name="tmc_unit"):
    row = Row(name, ["IN", "HOLD", "SENSE", "MID", "GATED", "OUT", "VDD", "VSS"],
              doc="TMC delay unit, two NAND2 and an inverter")
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    row.place("GATE", chain_nand(), {"A": "IN", "B": "HOLD", "Y": "MID", **supplies})
    row.place("SENSE", sense_nand(), {"A": "MID", "B": "SENSE", "Y": "GATED", **supplies})
    row.place("INV", unit_inverter(), {"A": "MID", "Y": "OUT", **supplies})
    row.strap("MID", STRAP)
    return row.finish()


def check_size(name, units, trim):
    if isinstance(units, bool) or not isinstance(units, int):
        raise CellError(f"{name}: the number of forward units must be a whole number, not {units!r}")
    if not 1 <= units <= N_MAX:
        raise CellError(f"{name}: {units} forward units lie outside 1 to {N_MAX}")
    if isinstance(trim, bool) or not isinstance(trim, int):
        raise CellError(f"{name}: the start-depth trim must be a whole number of units, not {trim!r}")
    if not 0 <= trim <= units:
        raise CellError(f"{name}: a trim of {trim} lies outside 0 to {units}, the number of forward units")


def tmc(name="tmc", units=12, trim=0):
    """N forward and 2N - trim backward units; SAE rises T + 2 k tau after START."""
    check_size(name, units, trim)
    captures = [f"A{k}" for k in range(1, units + 1)]
    row = Row(name, ["START", "SAE_I", "SAE"] + captures + ["VDD", "VSS"],
              doc=f"timing multiplier, {units} forward and {2 * units - trim} backward units")
    cell, output = tmc_unit(), unit_inverter()
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    row.place("OUTPUT", output, {"A": f"U{trim}", "Y": "SAE", **supplies})

    # START reaches the first unit through two inverters, which set the
    # capture window at half a unit: with sharp START and SAE_I edges the
    # count is T over tau, rounded.  A slow SAE_I freezes the front later.
    row.place("DELAY1", output, {"A": "START", "Y": "STARTB", **supplies})
    row.place("DELAY2", inv("inv_x1", 300, 600), {"A": "STARTB", "Y": "S0", **supplies})

    # Backward units are flipped, so that their edge runs right to left from
    # GATED to the next unit's IN as it runs through the row.
    def backward(j):
        if j > trim:
            row.place(f"B{j}", cell, {"IN": "VDD" if j == 2 * units else f"U{j}", "HOLD": f"N{(j + 1) // 2}",
                                      "SENSE": "SAE_I", "MID": f"B{j}", "GATED": f"U{j - 1}", "OUT": f"H{j}",
                                      **supplies}, flip=True)

    for k in range(1, units + 1):
        backward(2 * k - 1)
        row.place(f"F{k}", cell, {"IN": "S0" if k == 1 else f"F{k - 1}", "HOLD": f"N{k}", "SENSE": "SAE_I",
                                  "MID": f"A{k}", "GATED": f"N{k}", "OUT": f"F{k}", **supplies})
        backward(2 * k)
    row.tie("VDD", "VDD")
    # Every net keeps to tracks over its pins, clear of the units' MID straps
    # and away from the Metal2 of the NMOS half.
    row.wire(reserved=[track for track in TRACKS if track not in UPPER], label=("SAE_I",))
    return row.finish()
