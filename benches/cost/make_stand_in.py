# ============================================================================
# make_stand_in.py    read-path sized netlist for ngspice timing
# ============================================================================
"""Writes stand_in.sp for an array of bitcell_long into a run folder.

Every cell of the read row holds Q = 0, so each BL discharges.  The other
rows hold Q = VDD, which puts their leakage on BLB, against the read.
"""

import argparse
import os
import shutil
import sys

# repository root, eritrack is not installed
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from eritrack import netlist
from eritrack.primitives.bitcell import LONG, bitcell

HERE = os.path.dirname(os.path.abspath(__file__))
NGSPICE = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
CORNERS = ["mos_tt", "mos_tt_mismatch", "mos_ss", "mos_ss_mismatch"]

# gate cells
# The inverter and the NAND2 pull-down are sized up for the rising clock edge, so
# that the last timer unit switches by 2.5 ns at ss_hot, inside the read.
GATES = """\
.subckt inverter in out vdd vss
Xn      out     in      vss     vss     sg13_lv_nmos w=0.6u l=0.13u ng=1
Xp      out     in      vdd     vdd     sg13_lv_pmos w=1.8u l=0.13u ng=1
.ends inverter

.subckt nand2 a b out vdd vss
Xna     out     a       middle  vss     sg13_lv_nmos w=1u l=0.13u ng=1
Xnb     middle  b       vss     vss     sg13_lv_nmos w=1u l=0.13u ng=1
Xpa     out     a       vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1
Xpb     out     b       vdd     vdd     sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends nand2

.subckt nor2 a b out vdd vss
Xna     out     a       vss     vss     sg13_lv_nmos w=0.3u l=0.13u ng=1
Xnb     out     b       vss     vss     sg13_lv_nmos w=0.3u l=0.13u ng=1
Xpa     middle  a       vdd     vdd     sg13_lv_pmos w=1.2u l=0.13u ng=1
Xpb     out     b       middle  vdd     sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends nor2

.subckt timer_unit in out enable tap vdd vss
Xgate   in      enable  gated   vdd     vss     nand2
Xout    gated   out     vdd     vss     inverter
Xtap    out     enable  tap     vdd     vss     nand2
.ends timer_unit"""

DECODER_DEVICES = 2 * 2 + 8 * 4 + 16 * 4
UNIT_DEVICES = 2 * 4 + 2


def logic(vdd, units):
    """A clocked 4-to-16 decoder and a chain of timer units, with the rest state of their nodes."""
    # A0 and A1 are static, A2 and A3 come as clocked true and complement lines that
    # rest low, so no output is high before the clock and only output 0 rises.
    lines = [
        "Vaddress0 a0 0 0",
        "Vaddress1 a1 0 0",
        "Vaddress2 a2 0 0",
        f"Vaddress2_b a2_b 0 PWL(0 0 100p 0 150p {vdd:g})",
        "Vaddress3 a3 0 0",
        f"Vaddress3_b a3_b 0 PWL(0 0 100p 0 150p {vdd:g})",
        "Xaddress0_b a0 a0_b VDD VSS inverter",
        "Xaddress1_b a1 a1_b VDD VSS inverter",
    ]
    # selected line per bit value
    select = {bit: (f"a{bit}_b", f"a{bit}") for bit in range(4)}
    for group, (low_bit, high_bit) in enumerate([(0, 1), (2, 3)]):
        for value in range(4):
            inputs = f"{select[high_bit][value >> 1]} {select[low_bit][value & 1]}"
            lines.append(f"Xpredecode{group}_{value} {inputs} predecode{group}_{value} VDD VSS nand2")
    for output in range(16):
        lines.append(f"Xdecode{output} predecode0_{output & 3} predecode1_{output >> 2} word{output} VDD VSS nor2")

    # timer chain on the clock
    lines += [f"Vclock clock 0 PWL(0 0 100p 0 150p {vdd:g})", f"Venable enable 0 {vdd:g}"]
    chain = ["clock"] + [f"timer{unit}" for unit in range(1, units)] + ["sae"]
    for unit in range(units):
        lines.append(f"Xunit{unit} {chain[unit]} {chain[unit + 1]} enable tap{unit} VDD VSS timer_unit")

    # rest state at the uic start
    high = ["a0_b", "a1_b"] + [f"predecode{group}_{value}" for group in range(2) for value in range(4) if (group, value) != (0, 0)]
    high += [f"tap{unit}" for unit in range(units)] + [f"xunit{unit}.gated" for unit in range(units)]
    low = ["predecode0_0"] + [f"word{output}" for output in range(16)] + chain[1:]
    initial = [f".ic v({node})={vdd:g}" for node in high] + [f".ic v({node})=0" for node in low]
    return lines, initial


def deck(columns, rows, stop, step, corner, seed, load, vdd=1.2, temp=27, units=0, stop_at_sae=False):
    word_lines = [f"Vhold{row} WL{row} 0 0" for row in range(1, rows)]
    array, initial = [], []
    for row in range(rows):
        for column in range(columns):
            instance = f"row{row}_column{column}"
            array.append(f"X{instance} BL{column} BLB{column} WL{row} VDD VSS bitcell_long")
            q = 0 if row == 0 else vdd
            initial.append(f".ic v(x{instance}.q)={q:g} v(x{instance}.qb)={vdd - q:g}")
    array += [f"Cload_{line}{column} {line}{column} VSS {load}" for column in range(columns) for line in ("BL", "BLB")]
    initial += [f".ic v(BL{column})={vdd:g} v(BLB{column})={vdd:g}" for column in range(columns)]
    initial.append(f".ic v(VDD)={vdd:g} " + " ".join(f"v(WL{row})=0" for row in range(rows)))
    saved, gates, timing, stop_when = "v(WL0) v(BL0) v(BLB0) v(xrow0_column0.q)", "", "", ""
    if units:
        extra, extra_initial = logic(vdd, units)
        array += [""] + extra
        initial += extra_initial
        saved += " v(word0) v(sae)"
        gates = "\n\n" + GATES
        timing = (f"meas tran word0_rise when v(word0)={vdd / 2:g} rise=1\n"
                  f"meas tran sae_rise when v(sae)={vdd / 2:g} rise=1")
        if stop_at_sae:
            # The uic start lifts SAE by about 0.35 V in its first picosecond, so the
            # stop waits for the clock edge.
            stop_when = f"stop when time > 150p when v(sae) > {vdd / 2:g}\n"
    with open(os.path.join(HERE, "stand_in.sp")) as handle:
        template = handle.read()
    return template.format(
        models=os.path.join(NGSPICE, "models", "cornerMOSlv.lib"), corner=corner, seed=seed, temp=f"{temp:g}", vdd=f"{vdd:g}",
        bitcell=netlist.write(bitcell("bitcell_long", LONG)).strip(), gates=gates,
        word_lines="\n".join(word_lines), array="\n".join(array), initial="\n".join(initial),
        saved=saved, step=step, stop=stop, timing=timing, stop_when=stop_when)


def devices(columns, rows, units):
    return columns * rows * 6 + (units * UNIT_DEVICES + DECODER_DEVICES if units else 0)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder, created if missing")
    parser.add_argument("--columns", type=int, default=10)
    parser.add_argument("--rows", type=int, default=16)
    parser.add_argument("--stop", default="1.3n")
    parser.add_argument("--step", default="20p", help="step limit, also the print step")
    parser.add_argument("--corner", default="mos_tt", choices=CORNERS)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--load", default="10f", help="wire load on each bitline")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--logic", action=argparse.BooleanOptionalAction, default=False,
                        help="add the decoder and the timer chain")
    parser.add_argument("--units", type=int, default=24, help="timer units with --logic")
    parser.add_argument("--stop-at-sae", action="store_true", help="end the transient when SAE rises, with --logic")
    args = parser.parse_args()
    if args.stop_at_sae and not args.logic:
        parser.error("--stop-at-sae needs --logic")
    units = args.units if args.logic else 0
    os.makedirs(args.folder, exist_ok=True)
    shutil.copy(os.path.join(NGSPICE, ".spiceinit"), args.folder)
    path = os.path.join(args.folder, "stand_in.sp")
    with open(path, "w") as handle:
        handle.write(deck(args.columns, args.rows, args.stop, args.step, args.corner, args.seed, args.load,
                          args.vdd, args.temp, units, args.stop_at_sae))
    print(f"{path}: {devices(args.columns, args.rows, units)} devices")


if __name__ == "__main__":
    main()
