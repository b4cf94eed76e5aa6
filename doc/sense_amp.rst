==================================================
Eritrack sense amplifier and level-sense datasheet
==================================================

1. Design
=========

The sense amplifier is a StrongARM latch. An NMOS input pair on BL and BLB pulls the internal nodes XA and XB down from a tail switched by SAE, a cross-coupled latch of NMOS and PMOS devices regenerates the outputs OA and OB, and four PMOS reset devices hold OA, OB, XA and XB at VDD while SAE is low. Two inverters buffer OA and OB into Q and QB, which are the input stage of the output latch. Both outputs are low in reset, and Q rises when BL is the higher bitline.

Each input device is two fingers of 1.0/0.5 um, so each bitline sees 1 um2 of gate, the area that the read timing study assumed for the bitline load. The fingers lie in one line up the column in the order dummy, A, B, B, A, dummy (A on BL, B on BLB), on three Activ islands: [dummy, A], [B, B] and [A, dummy]. Each drain then has two end diffusions of the same size. The dummy fingers have their gate and outer diffusion on VSS and their inner diffusion on the tail node, which loads both sides alike. A first layout on one continuous Activ strip put both dummies and twice the drain diffusion on the A drain, which gave a systematic offset of 118 mV in a plain ngspice run of the netlist during the design, so the strip is split.

Each internal node XA and XB carries an NMOS gate capacitor of 1.0/1.6 um (about 20 fF). It lengthens the first phase, in which the input pair discharges XA and XB, so that the input difference is integrated before the latch pair turns on. With the bitlines at VDD the input pair runs at a gate overdrive near 0.8 V and has little gain, and without the capacitors the mismatch of the latch pair reached the input two to three times larger (plain ngspice runs of the netlist during the design, 24 to 40 samples, about 37 mV of sigma). A P+ guard ring encloses the input pair and its dummies.

The cell is drawn for the 4.59 um column of the weak-read cell. BL and BLB arrive on Metal2 at the top edge, whose VSS rail, tap and implant mirror the bottom edge of a column. Q and QB leave on Metal2 at the bottom edge, the supply rails run across the cell on Metal1, and SAE runs across it on Metal3, so that adjacent amplifiers join by abutment. Every device has its channel width across the column, and the nets run on Metal2 tracks up the column. Each track of the A side has a twin of the same length on the B side, which keeps the extracted wiring of XA and XB at 9.35 and 9.42 fF and that of OA and OB at 6.45 and 6.33 fF (the extracted netlist of ``signoff run signoff/eritrack.toml``).

The level-sense inverter turns a replica bitline into a logic edge. Its PMOS pull-up of 4/0.13 um (two fingers) and two series NMOS of 0.15/0.13 um set the trip near 0.75 V at tt, as the read timing study picked. The variant ``level_sense_reset`` adds a 1/0.13 um NMOS from the output to VSS, gated by PRE, which holds the output of the lower DCCRBD half low between reads (design review, section 3, case C1). Both variants are 4.59 um wide and abut the bottom of a replica column, with the input A on Metal2 under the replica bitline.

2. Ports
========

The ports of the sense amplifier are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Layer
     - Function
   * - BL, BLB
     - Metal2
     - bitline inputs, at the top edge under the column's bitlines
   * - SAE
     - Metal3
     - sense enable, active high, across the cell
   * - Q, QB
     - Metal2
     - outputs at the bottom edge, both low in reset, Q high when BL is higher
   * - VDD
     - Metal1
     - supply rail across the cell, with its N tap
   * - VSS
     - Metal1
     - ground rails at the bottom and top edges; the top one is the column's bottom rail

The level-sense cells have the ports A (replica bitline in, Metal2), Y (output), VDD and VSS, and ``level_sense_reset`` has PRE (Metal3) as well.

3. Device sizes
===============

The devices of the sense amplifier are listed in the following table. Every width is a channel across the column.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Devices
     - W/L (um)
     - Role
   * - IN_A1, IN_A2, IN_B1, IN_B2
     - 1.0/0.5 each
     - input pair, two fingers a side
   * - DUMMY1, DUMMY2
     - 1.0/0.5
     - dummy fingers at the ends of the pair
   * - TAIL1 to TAIL4
     - 1.0/0.13 each
     - tail, 4 um
   * - LATCH_NA1 to 3, LATCH_NB1 to 3
     - 1.0/0.3 each
     - latch NMOS, 3 um a side
   * - LATCH_PA, LATCH_PB
     - 1.0/0.3
     - latch PMOS
   * - CAP_A, CAP_B
     - 1.0/1.6
     - gate capacitors on XA and XB
   * - RESET_A, RESET_B, RESET_XA, RESET_XB
     - 0.3/0.5
     - reset PMOS
   * - OUT_NA, OUT_NB, OUT_PA, OUT_PB
     - 1.0/0.13
     - output inverters

4. Cell sizes
=============

The sizes of the cells, from the sign-off's area figures, are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Cell
     - Size (um)
     - Area (um2)
   * - sense_amp
     - 4.590 x 32.180
     - 147.71
   * - level_sense, level_sense_reset
     - 4.590 x 4.405
     - 20.22
   * - guard_ring_p (2.0 x 1.5 um box)
     - 3.080 x 2.580
     - 7.95
   * - guard_ring_n (2.0 x 1.5 um box)
     - 3.500 x 3.000
     - 10.50

The guard-ring generator draws a ring of one contact width (0.30 um of Activ and Metal1) at 0.21 um from a box of 0.3 to 100 um a side, with pSD over a P+ ring or an NWell under an N+ ring and its inside. Outside CI, rings around boxes of 0.3 x 0.3, 100 x 0.3, 0.3 x 100 and 2.005 x 0.775 um, each as P+ and N+, passed the kit's DRC deck (``signoff run --only drc`` on a configuration of those eight cells).

5. Input offset
===============

The offset bench (``benches/offset.sp``) holds the higher bitline at VDD and the lower one VIN below it, and loads Q and QB with the output latch, a pair of NOR2 gates of kit devices. Each step is one transient of 3 ns from the reset state with SAE rising at 100 ps. Q high with QB low reads as BL higher, and any other end state, an undecided latch included, reads as BLB higher. The search first tries both ends of the span, plus and minus VDD. When both ends decide alike it prints the end on the side where the flip must lie, which is far past every limit. Otherwise thirteen bisection steps halve the span to 0.32 mV at 1.32 V, all within one run, which keeps its sample's mismatch. The offset is the input difference at the flip, positive when BL must be higher.

The offset of the extracted cell at each corner, 40 samples each, from ``signoff sim signoff/eritrack.toml offset``, is given in the following table. The limits are a sigma of at most 15 mV (sa_offset) and a mean plus and minus 3 sigma within 50 mV (project rows sa_offset_high and sa_offset_low).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 18 20

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean + 3 sigma
     - Mean - 3 sigma
     - Range (mV)
   * - tt
     - -1.12
     - 8.78
     - 25.2
     - -27.5
     - -16.8 to 14.5
   * - tt_cold
     - -1.32
     - 8.47
     - 24.1
     - -26.7
     - -16.6 to 13.6
   * - tt_hot
     - -0.87
     - 9.20
     - 26.7
     - -28.5
     - -16.8 to 16.0
   * - ss_hot
     - -1.08
     - 8.11
     - 23.2
     - -25.4
     - -15.4 to 13.8
   * - ff_cold
     - -1.15
     - 9.77
     - 28.2
     - -30.5
     - -18.9 to 16.0
   * - sf
     - -1.07
     - 8.49
     - 24.4
     - -26.5
     - -16.6 to 14.2
   * - fs
     - -1.20
     - 9.10
     - 26.1
     - -28.5
     - -17.1 to 15.1

The crossings of the supply and temperature ranges that the seven corners leave out were run once outside CI with ``benches/crossings.sh offset``, 40 samples each on the extracted cell. Their figures are given in the following table, and every crossing meets the three offset limits.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 14 14 17 17

   * - Process
     - Temp (C)
     - VDD (V)
     - Mean (mV)
     - Sigma (mV)
     - Mean + 3 sigma
     - Mean - 3 sigma
   * - ss
     - -40
     - 1.08
     - -1.58
     - 7.45
     - 20.8
     - -23.9
   * - ff
     - 125
     - 1.08
     - -0.70
     - 8.96
     - 26.2
     - -27.6
   * - sf
     - -40
     - 1.08
     - -1.33
     - 7.54
     - 21.3
     - -23.9
   * - sf
     - -40
     - 1.32
     - -1.22
     - 9.00
     - 25.8
     - -28.2
   * - sf
     - 125
     - 1.08
     - -0.80
     - 8.24
     - 23.9
     - -25.5
   * - sf
     - 125
     - 1.32
     - -0.79
     - 9.61
     - 28.0
     - -29.6
   * - fs
     - -40
     - 1.08
     - -1.40
     - 8.03
     - 22.7
     - -25.5
   * - fs
     - -40
     - 1.32
     - -1.36
     - 9.58
     - 27.4
     - -30.1
   * - fs
     - 125
     - 1.08
     - -0.92
     - 8.83
     - 25.6
     - -27.4
   * - fs
     - 125
     - 1.32
     - -0.96
     - 10.22
     - 29.7
     - -31.6

The design target of the plan was a sigma of 8 mV. The cell reaches 8.1 to 9.8 mV, because the latch pair still adds about as much as the input pair at this input level. The smallest margin of every offset row is at ff_cold, so the one-corner rows of the shrunk-input fault sit there.

6. Speed and load
=================

The delay from SAE at half VDD to Q at half VDD, with the output latch loaded and no mismatch, is given in the following table (plain ngspice on the extracted netlist of the sign-off run). The settling time is the time until the losing internal node is back above 0.8 VDD.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Delay, 50 mV (ps)
     - Settling, 50 mV (ps)
     - Delay, 1 mV (ps)
     - Settling, 1 mV (ps)
   * - tt
     - 265
     - 444
     - 330
     - 811
   * - tt_cold
     - 242
     - 383
     - 324
     - 690
   * - tt_hot
     - 310
     - 553
     - 365
     - 1050
   * - ss_hot
     - 444
     - 695
     - 572
     - 1312
   * - ff_cold
     - 176
     - 315
     - 208
     - 552
   * - sf
     - 270
     - 438
     - 330
     - 806
   * - fs
     - 262
     - 452
     - 333
     - 814

The same deck on the netlist without wiring gives 215 ps at tt and 357 ps at ss_hot for 50 mV, so the wiring adds about a quarter. The read timing study budgeted 90 ps for the sense amplifier, so its clock to data-out estimate with CONV selected rises from 1.06 ns to about 1.24 ns at tt, still under the 1.5 ns limit. The capacitor that buys the offset costs this time.

A DC sweep of A on the extracted level_sense at tt (plain ngspice, outside the sign-off) puts Y at half VDD for A at 0.749 V, the same as the schematic and the study's netlist (``benches/study/timer_parts.sp``), since the wiring adds capacitance only.

In plain ngspice on the same extracted netlist, the charge that the sense amplifier draws from BL while SAE is low and BL moves from 1.0 to 1.2 V gives an input capacitance of 4.79 fF at tt (4.74 fF at ss and 4.83 fF at ff), against 2.79 fF for the study's netlist input pair alone. The difference is the 2.2 fF of BL wiring inside the cell, of which 1.0 fF couples to XA. On the 16-row bitline of the study this adds about 2 fF.

7. Second methods
=================

The following checks compare the bench with independent figures. They run in ``tests/test_sense_amp.py``.

- Pair sigma by hand. With mismatch on the four input fingers alone, twelve fixed seeds on the netlist give an offset sigma within 0.7 to 1.4 times sqrt(2) AVT / sqrt(W L), where AVT is the kit's 3.9 mV um for sg13_lv_nmos and W L is 1 um2 a side, so 5.52 mV. The run gave 6.54 mV. The extracted cell with every device mismatched gives 8.78 mV at tt, so the rest of the cell adds about 5.7 mV in quadrature.
- Bisection against a stepped sweep. A latch has no DC transfer, so the second method steps the input in fixed increments of 0.25 mV with one decision a step (``tests/cases/offset_sweep.sp``). With the BL input fingers shrunk to 0.15/0.13 um, the bisection gave 358.15 mV and the sweep 358.28 mV. The positive sign is the expected one, since the weak BL side needs BL higher.
- A flip far outside the usual bracket (the case of the plan's review, R7) is found at 358 mV by the same test, and a cell whose BL fingers are tied off prints the span end of 1200 mV.

8. Guard-ring check
===================

The guard-ring check (``python3 -m eritrack.checks.guard_ring``) reads the cell's GDS with klayout.db and traces the nets from poly through contacts and vias to the labels. It finds the gates on BL and BLB, takes the line of gates they lie on, and keeps the pair with the nearest gate beyond each end. It confirms that Activ and pSD form a closed ring, that one hole of the ring holds all six gates, and that the row reads dummy, A, B, B, A, dummy, where a dummy is a gate whose poly net is not BL or BLB and equals the net of the diffusion beyond it. It then reads the extracted netlist and confirms two fingers on each of BL and BLB of one size on one source net, and two fingers of that size on that net with the gate tied to their other side. It prints ``guard_ring_errors = N`` and fails outright on a missing or unreadable layout or netlist, a missing label, or no gate on BL or BLB.

The check runs in the sign-off as the command bench guard_ring, and the project row guard_ring holds its count at zero.

9. Faults
=========

The faults of the sense amplifier are given in the following table, with what each did in ``signoff run signoff/eritrack.toml``. Each shrunk-input copy ran 40 samples at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Fault
     - Change in the copy
     - Result
   * - sa_input_shrunk
     - both BL input fingers, and the dummies that share their islands, at the kit's minimum 0.15/0.13 um
     - not caught by sa_offset_ff_cold: the mean offset moves to 480.6 mV but its sigma is 9.31 mV, under the 15 mV limit. It stays open in the pending list.
   * - sa_input_shrunk_mean
     - the same patch
     - caught by sa_offset_high_ff_cold (508.6 mV against 50)
   * - guard_ring_removed
     - the ring left out of the drawing
     - caught by the guard_ring row (two failed conditions)

The shrunk device moves the offset far past every limit but does not widen its spread enough. At the flip the shrunk A side carries the same current as the B side at an overdrive several times larger, so a threshold shift of the shrunk device reaches the input reduced by the ratio of the two overdrives. This is the case of the plan's review R7. The sigma row alone therefore cannot see it, and the mean rows of the second review (case 2) do.

10. Sign-off status
===================

The sense amplifier, both level-sense cells and both guard rings pass drc and pex, and the sense amplifier and level-sense cells pass lvs in ``signoff run signoff/eritrack.toml``. The sign-off's lvs refuses a cell whose schematic holds no device, so the standalone rings stand as 'tool:' rows in the pending list. The test of the ring primitive holds each ring to one closed piece of Activ and of Metal1 with every contact inside, and the ring drawn in the sense amplifier passes lvs with it.

Outside CI, a block of two sense amplifiers side by side under two ``column16_wr`` columns (``benches/layout/sa_under_column.py``) was run through the kit's DRC deck with ``signoff run --only drc``. Its supplies are not joined, since the periphery rails that join them are not drawn yet, so only its DRC counts. It found the implants of neighbouring precharge cells 0.27 um apart (pSD.b), and the precharge now draws one implant across the cell, after which the block was clean.

11. Buffered level sense
========================

The cells ``level_sense_buffered`` and ``level_sense_buffered_reset`` sense a replica bitline with a small first stage and a buffer of two inverters. The first stage is a 0.6/0.13 um PMOS over the two series 0.15/0.13 um NMOS of ``level_sense``, so its input takes about half the charge of the drawn inverter down to its own trip. The buffer's first inverter is small and skewed low, so it loads the first stage lightly and takes its rising output early. The output inverter drives a few tens of fF. There are three inversions from A to Y, so Y rises when A falls below the trip, as in ``level_sense``. The reset variant adds a 1/0.13 um NMOS from Y to VSS, gated by PRE, which holds Y low between reads.

Both cells are 4.59 x 5.595 um and are drawn for the column of the weak-read cell like ``level_sense``. A arrives on Metal2 at x 0.155 to 0.355 um under the replica bitline, the top edge mirrors the bottom edge of a column, and the VDD rail with its N tap lies along the bottom edge. The column's supply straps run through the cell on Metal2, Y leaves on Metal2 at the bottom edge, and PRE runs across the cell on Metal3. The ports are A, Y, VDD and VSS, and PRE last in the reset variant.

The devices are listed in the following table. Every device is a single finger at L = 0.13 um.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 40

   * - Devices
     - Type
     - W (um)
     - Role
   * - P1
     - PMOS
     - 0.6
     - first stage pull-up, gate A
   * - N1, N2
     - NMOS
     - 0.15 each
     - first stage pull-down in series, gate A
   * - BP, BN
     - PMOS, NMOS
     - 0.3, 0.6
     - buffer inverter, from SENSE to BUFFER
   * - OP1, OP2
     - PMOS
     - 2.0 each
     - output pull-up, from BUFFER to Y
   * - ON
     - NMOS
     - 1.0
     - output pull-down
   * - RESET
     - NMOS
     - 1.0
     - Y to VSS while PRE is high, reset variant only

The trip lies below the 0.74 V of the timing study. It is set by the PMOS against the NMOS stack near their thresholds, so a smaller PMOS lowers it. On the schematic at tt, a first stage that reaches 0.70 V needs a 1.0 um PMOS over three series NMOS or a 0.8 um PMOS over four, at about 2 fF of input. A diode-connected NMOS under the stack was also tried. It raised the DC trip above 0.8 V, but its node rests near VSS and A pulls it below ground on a falling ramp, so the first stage output began to rise only when A reached about 0.54 V. The cell therefore keeps the plain stack and its trip of 0.66 V.

The bench ``benches/study/level_sense_trip.sp`` compares the cell with ``level_sense``. The trip is A at which Y crosses half the supply in a DC sweep of A. A then falls by half the supply in 300 ps and on to 0 V. The input charge is the integral of the current of the A source from VDD down to the trip, with two ``inv_x1`` gates on Y, so that the Miller charge of the first stage is counted. The effective capacitance is that charge over the swing. The delay runs from A at the trip to Y at half the supply, with the same two gates on Y. The edge is the 10 to 90 percent rise of Y with 30 fF on Y.

The figures of the extracted cells at each corner are given in the following table. They come from plain ngspice runs of the bench on ``build/extracted/level_sense_buffered.spice`` and ``build/extracted/level_sense.spice`` (``signoff extract``). The DC trip of the schematic netlist is the same to 0.1 mV at every corner, since the wiring adds capacitance only.

.. list-table::
   :header-rows: 1
   :widths: 14 13 13 14 14 16 16

   * - Corner
     - Trip (V)
     - Old trip (V)
     - C in (fF)
     - Old C in (fF)
     - Delay (ps)
     - Edge, 30 fF (ps)
   * - tt
     - 0.662
     - 0.749
     - 1.78
     - 4.12
     - 195
     - 67
   * - tt_cold
     - 0.652
     - 0.723
     - 1.76
     - 4.07
     - 201
     - 63
   * - tt_hot
     - 0.684
     - 0.799
     - 1.80
     - 4.22
     - 187
     - 73
   * - ss_hot
     - 0.606
     - 0.682
     - 1.70
     - 3.88
     - 279
     - 103
   * - ff_cold
     - 0.729
     - 0.843
     - 1.87
     - 4.42
     - 137
     - 45
   * - sf
     - 0.699
     - 0.786
     - 1.77
     - 4.13
     - 197
     - 62
   * - fs
     - 0.624
     - 0.711
     - 1.78
     - 4.09
     - 194
     - 72

At tt the extracted input charge is 0.96 fC over the swing from 1.2 V to 0.662 V, against 1.86 fC for ``level_sense`` over its swing to 0.749 V. On the schematic netlist the new cell takes 0.69 fC (1.28 fF), and the wiring of A in the extracted cell adds 0.86 fF to VDD, VSS and SENSE. The delay of ``level_sense`` to its own output is 97 ps at tt and 136 ps at ss_hot, so the buffer roughly doubles the delay. With 30 fF on Y the two cells are within 30 ps of each other at tt (223 against 196 ps), because the output inverter of the new cell gives an edge of 67 ps where ``level_sense`` gives 166 ps.

The buffered cells pass drc, lvs and pex in ``signoff run`` on a configuration of the two cells and ``level_sense``. The test ``tests/test_level_sense.py`` runs the bench on the schematic netlist at tt and holds the trip within 0.65 to 0.85 V and the input capacitance under 2 fF.
