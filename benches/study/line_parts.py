#!/usr/bin/env python3
# ============================================================================
# line_parts.py    charge of each replica line by parts at tt
# ============================================================================
"""line_parts.py [LINE ...]

Extracts each line with signoff, sums its charge by parts over 0.4 V under
1.2 V, and runs the line alone by the charge method at tt.  Prints one row
a line, in fF: wire, devices by the net of their gate, hand sum, charge
method, and their ratio.
"""

import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, ROOT)

from eritrack.bench import run
from eritrack.charge import device_charge_by_gate, line_charge

LINES = ["column16_conv_wr_m3", "rbl_half_wr_m3", "column16_conv_wr_w3", "rbl_half_wr_w3",
         "column16_conv_wr_f2", "rbl_half_wr_f2", "column16_conv_wr_f3", "rbl_half_wr_f3",
         "column16_conv_wr_foot2", "rbl_half_wr_foot2", "column16_conv_wr_foot3", "rbl_half_wr_foot3"]
HIGH, LOW, VDD = 1.15, 0.75, 1.2


def main():
    lines = sys.argv[1:] or LINES
    subprocess.run(["signoff", "extract", "signoff/eritrack.toml"] + lines, cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    scale = 1e15 / (HIGH - LOW)
    for line in lines:
        netlist = os.path.join(ROOT, "build", "extracted", f"{line}.spice")
        parts = line_charge(netlist, "RBL", HIGH, LOW, VDD)
        by_gate = device_charge_by_gate(netlist, "RBL", HIGH, LOW, VDD)
        deck = "line_charge_foot.sp" if "foot" in line else "line_charge_one.sp"
        simulated = run(os.path.join(ROOT, "benches", "study", deck), line, ROOT, ["c_line_ff"])["c_line_ff"]
        hand = sum(parts.values()) * scale
        gates = "  ".join(f"{gate} {value * scale:5.2f}" for gate, value in sorted(by_gate.items()))
        print(f"{line:24s} wire {parts['wire'] * scale:5.2f}  {gates}  hand {hand:6.2f}  "
              f"charge {simulated:6.2f}  ratio {hand / simulated:.3f}")


if __name__ == "__main__":
    main()
