==================================================
Eritrack sense amplifier and level-sense datasheet
==================================================

1. Design
=========

The sense amplifier is a StrongARM latch. An NMOS input pair on BL and BLB pulls the internal nodes XA and XB down from a tail switched by SAE, a cross-coupled latch of NMOS and PMOS devices regenerates the outputs OA and OB, and four PMOS reset devices hold OA, OB, XA and XB at VDD while SAE is low. Two inverters buffer OA and OB into Q and QB, which drive the output latch. Both outputs are low in reset, and Q rises when BL is the higher bitline.

Each side of the input pair is four fingers of 1.0/0.2 um, 0.8 um2 of gate a side at a W/L of 20, against two fingers of 1.0/0.5 um (1 um2, W/L of 4) before the repair of section 6. The wider pair integrates faster and pulls its output down harder once the latch has decided, and its width is held to what keeps the bitline load within about 2 fF of the earlier cell. The fingers sit in pairs of one net on their own Activ islands, [A A] and [B B], with the tail node between the two gates and a drain at each end, so every finger has one end diffusion of its own and both drains carry four. Up the column the islands read A B B A, so that the pair has a common centroid, with a dummy island at each end whose gate and outer diffusion are on VSS and whose inner diffusion is on the tail node. A first layout on one continuous Activ strip put both dummies and twice the drain diffusion on the A drain, which gave a systematic offset of 118 mV in a plain ngspice run of the netlist during the design, which is why every island is of one net. The gate pad of each island sits over its tail contact, clear of the drain stubs. A P+ guard ring encloses the pair and its dummies.

Each internal node XA and XB carries an NMOS gate capacitor of 1.0/1.6 um (about 20 fF), and the latch NMOS is six fingers of 1.0/0.3 um a side. With the bitlines near VDD the input pair runs at a large overdrive and a gain of about one until the latch NMOS turn on, so the latch NMOS mismatch reaches the input almost at its own size, and the capacitors and the wide latch NMOS hold it down. The latch PMOS is four fingers of 1.0/0.13 um a side, strong enough that the losing output recovers before it falls far, and the output inverters are skewed high (3 um PMOS over 1 um NMOS), so Q rises while OA is still well above half VDD. The reset PMOS are 0.6/0.13 um and bring the outputs back within 347 ps of the fall of SAE at tt. The tail is twelve fingers of 1.0/0.13 um.

The cell is drawn for the 4.59 um column of the weak-read cell. BL and BLB arrive on Metal2 at the top edge, whose VSS rail, tap and implant mirror the bottom edge of a column. Q and QB leave on Metal2 at the bottom edge, the supply rails run across the cell on Metal1, and SAE runs across it on Metal3, so that adjacent amplifiers join by abutment. Every device has its channel width across the column, and the nets run on Metal2 tracks up the column. Each track of the A side has a twin of the same length on the B side, which keeps the extracted wiring of XA and XB at 13.39 and 13.26 fF and that of OA and OB at 10.11 and 10.05 fF (the extracted netlist of ``signoff run`` on the cell, read by ``eritrack.measure.wiring_cap``).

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
   * - IN_A1 to IN_A4, IN_B1 to IN_B4
     - 1.0/0.2 each
     - input pair, four fingers a side
   * - DUMMY1, DUMMY2
     - 1.0/0.2
     - dummy fingers at the ends of the pair
   * - TAIL1 to TAIL12
     - 1.0/0.13 each
     - tail, 12 um
   * - LATCH_NA1 to 6, LATCH_NB1 to 6
     - 1.0/0.3 each
     - latch NMOS, 6 um a side
   * - LATCH_PA1 to 4, LATCH_PB1 to 4
     - 1.0/0.13 each
     - latch PMOS, 4 um a side
   * - CAP_A, CAP_B
     - 1.0/1.6
     - gate capacitors on XA and XB
   * - RESET_A, RESET_B, RESET_XA, RESET_XB
     - 0.6/0.13
     - reset PMOS
   * - OUT_PA1 to 3, OUT_PB1 to 3
     - 1.0/0.13 each
     - output inverter PMOS, 3 um a side
   * - OUT_NA, OUT_NB
     - 1.0/0.13
     - output inverter NMOS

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
     - 4.590 x 46.960
     - 215.55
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

The offset bench (``benches/offset.sp``) holds the higher bitline at VDD and the lower one VIN below it, and loads Q and QB with the output latch, a pair of NOR2 gates of kit devices. The bitlines are ideal sources, so the charge that the amplifier kicks back onto them when it fires is not seen; on a real bitline of about 16 fF the kickback moves both lines and can add to the offset. Each step is one transient of 3 ns from the reset state with SAE rising at 100 ps. Q high with QB low reads as BL higher, and any other end state, an undecided latch included, reads as BLB higher. The search first tries both ends of the span, plus and minus VDD. When both ends decide alike it prints the end on the side where the flip must lie, which is far past every limit. Otherwise thirteen bisection steps halve the span to 0.32 mV at 1.32 V, all within one run, which keeps its sample's mismatch. The offset is the input difference at the flip, positive when BL must be higher.

The offset of the extracted cell at each corner, 40 samples each, from ``signoff sim signoff/eritrack.toml offset --samples 40``, is given in the following table. The limits are a sigma of at most 15 mV (sa_offset) and a mean plus and minus 3 sigma within 50 mV (project rows sa_offset_high and sa_offset_low). The project row sa_offset_design holds the sigma to the design target of 11 mV at every corner.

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
     - 3.69
     - 9.10
     - 31.0
     - -23.6
     - -15.4 to 16.8
   * - tt_cold
     - 3.46
     - 8.60
     - 29.3
     - -22.3
     - -15.7 to 15.1
   * - tt_hot
     - 4.04
     - 10.01
     - 34.1
     - -26.0
     - -15.4 to 21.5
   * - ss_hot
     - 3.30
     - 8.65
     - 29.2
     - -22.6
     - -14.9 to 16.2
   * - ff_cold
     - 4.16
     - 9.85
     - 33.7
     - -25.4
     - -16.3 to 19.8
   * - sf
     - 3.69
     - 8.98
     - 30.6
     - -23.3
     - -15.1 to 16.8
   * - fs
     - 3.62
     - 9.31
     - 31.5
     - -24.3
     - -15.7 to 17.1

The sigma is 8.60 to 10.01 mV, against 8.1 to 9.8 mV for the cell before its repair, and under the design target of 11 mV at every corner with the least margin at tt_hot. The mean of 3.3 to 4.2 mV is common to the seven corners, which share their seeds. The nominal cell gives 1.61 mV extracted and 0.15 mV on the schematic at tt (``--samples 0``), so about 1.5 mV comes from the wiring, where XA and XB carry 13.39 and 13.26 fF, OA and OB 10.11 and 10.05 fF, and BL and BLB 3.04 and 3.00 fF. The smallest margin of every offset row is at tt_hot, so the one-corner rows of the shrunk-input fault sit there.

The crossing runs below were made on the cell before its repair and were not run again.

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

At the time of those runs the smallest margin of every offset row was at ff_cold.

6. Speed and load
=================

The delay bench (``benches/sa_delay.sp``) runs two amplifiers on ideal bitlines 50 mV apart, one with BL higher and one with BLB higher, each loaded by the NOR2 output latch of the offset bench, and a third with BL higher on floating bitlines of 13 fF each (the read column's bitline without an amplifier, timing study, section 2). SAE rises in 20 ps at 100 ps and falls at 1.1 ns. The delay is the later of the two rising outputs on ideal bitlines from SAE at half VDD, the glitch is the higher peak of their two losing outputs while SAE is high, over VDD, and the reset is the later of the two outputs back under half VDD after SAE falls. The floating delay is Q of the third amplifier, and the kick is the lowest point of its higher bitline under VDD while SAE is high. The figures of the extracted cell at each corner, with no mismatch, from ``signoff sim signoff/eritrack.toml sa_delay``, are given in the following table. The project rows sa_delay and sa_delay_ss_hot hold the delay to 150 ps at tt and 250 ps at ss_hot, as the plan's section 2.4 defines it, and sa_glitch holds the glitch to 0.3 at every corner, under the input threshold of the output latch.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 12 18 16

   * - Corner
     - SAE to Q (ps)
     - SAE to QB (ps)
     - Glitch (of VDD)
     - Reset (ps)
     - Floating, SAE to Q (ps)
     - Kick (mV)
   * - tt
     - 141.4
     - 139.4
     - 0.130
     - 347
     - 174.4
     - 451
   * - tt_cold
     - 138.9
     - 136.9
     - 0.082
     - 337
     - 172.3
     - 448
   * - tt_hot
     - 150.3
     - 148.4
     - 0.199
     - 358
     - 185.5
     - 456
   * - ss_hot
     - 234.1
     - 230.9
     - 0.095
     - 541
     - 291.0
     - 394
   * - ff_cold
     - 92.7
     - 91.5
     - 0.194
     - 226
     - 113.7
     - 514
   * - sf
     - 143.5
     - 141.6
     - 0.137
     - 318
     - 181.8
     - 445
   * - fs
     - 141.0
     - 138.9
     - 0.121
     - 371
     - 169.4
     - 458

The same bench on the schematic gives 120.9 ps at tt, so the wiring adds 17 % (``tests/test_sa_delay.py`` holds the extracted over the schematic within 1.0 to 1.4). The cell before the repair took 265 ps at tt and 444 ps at ss_hot on ideal bitlines in plain ngspice runs of the same load, and its reset took about 1 ns.

Two figures of the table lie outside what the rows judge. On floating bitlines the firing tail pulls both bitlines down by 394 to 514 mV within about 50 ps, through the gate capacitance of the input pair, which takes most of the pair's overdrive, so Q comes 21 to 57 ps later than on ideal bitlines (174 ps at tt, 291 ps at ss_hot). The precharge must restore that kick before the next read, which no bench here runs. At an input of 15 mV, near the end of the offset's spread, the glitch rises to 0.37 of VDD at tt and 0.46 at tt_hot and ff_cold (``--at vin=15m``), so an output latch that takes Q alone could pass a wrong pulse; the output latch of the macro must take both Q and QB, as the NOR2 pair of the benches does.

The repair was found on a parametric netlist of the same StrongARM in plain ngspice, with 8 fF on each internal node and 6 fF on each output as the wiring, which read the extracted delay of the drawn attempts 5 to 6 % low. Those runs were made while sizing and are not kept in the repository. The attempts are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Change
     - Result
   * - 1
     - The gate capacitors left out, on the cell as it stood.
     - 169 ps on the schematic at tt, but a sigma of 19 mV over 20 seeds. The capacitors set less of the delay than the output path, since Q rose about 87 ps after OA crossed half VDD.
   * - 2
     - Eight input fingers of 1.0/0.13 um a side, six latch NMOS, the capacitors kept, a tail of 8 um and output inverters skewed to 2/0.5 um, drawn.
     - 138 ps extracted at tt, but the losing output rose to 0.72 V while SAE was high, so both outputs stood high and left the NOR2 latch of the bench undecided when SAE fell. Rejected, and the glitch became a row.
   * - 3
     - A search of the tail, latch PMOS, capacitor, latch NMOS and output sizes with the glitch under 0.2 to 0.3 of VDD at tt, ss_hot and ff_cold.
     - With the earlier pair (two fingers of 1.0/0.5 um) the best was 165 ps on the schematic. Wider, shorter input fingers were needed.
   * - 4
     - Eight input fingers of 1.0/0.13 um, three latch NMOS, capacitors of 1.0/0.8 um, a tail of 10 um, latch PMOS of three fingers of 1.0/0.13 um, reset PMOS of 0.6/0.13 um and 3/1 um output inverters, drawn.
     - 128.2 ps at tt and 214.1 ps at ss_hot extracted, but a sigma of 11.06 mV at tt and 10.04 mV at tt_cold (40 samples), over the target of 11.
   * - 5
     - As 4 with six latch NMOS and the capacitors back at 1.0/1.6 um, drawn.
     - 127.6 ps at tt, 209.7 ps at ss_hot and a sigma of 6.66 to 8.19 mV at the seven corners (40 samples), but a bitline load of 12.54 fF against 4.79 fF. Rejected at review (design review, section 5): on the study's read column the split at the CONV sense enable falls to about 0.70 of its value, which puts the bitline split under 50 mV at three corners, and holding the split would cost more CONV delay than the amplifier saves.
   * - 6
     - Four input fingers of 1.0/0.2 um a side, six latch NMOS, capacitors of 1.0/1.6 um, a tail of 12 um, latch PMOS of four fingers of 1.0/0.13 um, drawn.
     - The cell of this datasheet.

The bench ``benches/sa_input.sp`` raises BL from 0.2 V under VDD to VDD with SAE low and gives the charge drawn over the step as a capacitance. The extracted cell takes 7.04 fF at tt (6.96 to 7.13 fF over the seven corners, ``signoff sim signoff/eritrack.toml sa_input``), against 4.79 fF for the cell before the repair in a plain ngspice run of the same step, and 12.54 fF for attempt 5. The extra 2.25 fF is mostly the gate overlap of twice the input width. Section 12 gives the timers on the repaired cell.

A DC sweep of A on the extracted level_sense at tt (plain ngspice, outside the sign-off) puts Y at half VDD for A at 0.749 V, the same as the schematic and the study's netlist (``benches/study/timer_parts.sp``), since the wiring adds capacitance only.



7. Second methods
=================

The following checks compare the benches with independent figures. They run in ``tests/test_sense_amp.py`` and ``tests/test_sa_delay.py``.

- Pair sigma by hand. With mismatch on the eight input fingers alone, twelve fixed seeds on the netlist give an offset sigma within 0.7 to 1.4 times sqrt(2) AVT / sqrt(W L), where AVT is the kit's 3.9 mV um for sg13_lv_nmos and W L is 0.8 um2 a side, so 6.17 mV. The run gave 5.22 mV. The extracted cell with every device mismatched gives 9.10 mV at tt, so the rest of the cell adds about 6.7 mV in quadrature.
- Bisection against a stepped sweep. A latch has no DC transfer, so the second method steps the input in fixed increments of 0.25 mV with one decision a step (``tests/cases/offset_sweep.sp``). With the BL input fingers shrunk to 0.15/0.13 um, the bisection gave 431.10 mV and the sweep 430.98 mV. The positive sign is the expected one, since the weak BL side needs BL higher.
- A flip far outside the usual bracket (the case of the plan's review, R7) is found at 431.10 mV by the same test, and a cell whose BL fingers are tied off prints the span end of 1200 mV.
- Delay on the schematic. The delay bench on the schematic gives 120.9 ps at tt against 141.4 ps extracted, within the 1.0 to 1.4 that the wiring allows.
- The delay bench's own figure code runs on an ideal amplifier (``tests/cases/sa_delay_stand_in.sp``): the later output and the later reset in either order, the higher glitch in either order, the floating amplifier's own delay with no kick, a delay just past 150 and 250 ps and a glitch just past 0.3, and an output that never rises, never resets or stands high before SAE, or an SAE that never falls, each of which gives no figure. The input bench reads a known capacitor of 5 and 12.5 fF in place of the amplifier (``tests/cases/sa_input_stand_in.sp``) within 0.1 %, and gives no figure when BL does not move.

8. Guard-ring check
===================

The guard-ring check (``python3 -m eritrack.checks.guard_ring``) reads the cell's GDS with klayout.db and traces the nets from poly through contacts and vias to the labels. It finds the gates on BL and BLB, takes the line of gates they lie on, and keeps the pair with the nearest gate beyond each end. It confirms that Activ and pSD form a closed ring, that one hole of the ring holds the whole row, and that the row reads the common-centroid order for its count of BL gates: D A B B A D for two a side, and for a multiple of four the pairs A A, B B, A A ... mirrored about the centre between a dummy at each end (D A A B B A A B B B B A A B B A A D for eight). A dummy is a gate whose poly net is not BL or BLB and equals the net of the diffusion beyond it. It then reads the extracted netlist, with every size read as a number (so 1u, 1.0u and 1e-6 are one size), and confirms an equal count of fingers on BL and BLB, two or a multiple of four, of one size on one source net, and two fingers of that size on that net with the gate tied to their other side. It prints ``guard_ring_errors = N`` and fails outright on a missing or unreadable layout or netlist, an unreadable size, a missing label, or no gate on BL or BLB.

The check runs in the sign-off as the command bench guard_ring, and the project row guard_ring holds its count at zero.

9. Faults
=========

The faults of the sense amplifier are given in the following table, with what each did in ``signoff sim`` of the patched copy at tt_hot, 40 samples, and in ``signoff run signoff/eritrack.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Fault
     - Change in the copy
     - Result
   * - sa_input_shrunk
     - every BL input finger drawn at the kit's minimum size of 0.15/0.13 um
     - not caught by sa_offset_tt_hot: the mean offset moves to 458.9 mV but its sigma is 9.93 mV, under the 15 mV limit. It stays open in the pending list.
   * - sa_input_shrunk_mean
     - the same patch
     - caught by sa_offset_high_tt_hot (488.7 mV against 50)
   * - guard_ring_removed
     - the ring left out of the drawing
     - caught by the guard_ring row (two failed conditions)

The shrunk device moves the offset far past every limit but does not widen its spread enough. The offset bench holds BL at VDD and lowers BLB, so at the flip the narrow A side and the wide B side carry the same current at different gate voltages, and a threshold shift of an A finger reaches the input divided by the ratio of the two transconductances there. A DC run of the two sides at tt_hot, with the tail node at 0.1 V (``tests/cases/pair_gm.sp`` in plain ngspice, which ``tests/test_sense_amp.py`` runs), puts the flip at 427.8 mV, against the copy's mean of 458.9 mV, the ratio at 2.56 and the B side's current over its transconductance at 0.193 V. A copy of that deck edited to ff_cold and the earlier cell's sizes (two fingers of 0.15/0.13 um against two of 1.0/0.5 um) gave 448 mV and 2.4, so the earlier datasheet's 'several times' was about two and a half.

By the kit's mismatch parameters (sg13g2_moslv_mismatch.lib: 3.9 mV um of threshold, 0.5 % um of mobility, and 4 nm of width and 2 nm of length a finger) the expected sigma of the faulty copy at tt_hot is the sum in quadrature of the following parts.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - At the device
     - At the input (mV)
   * - Threshold of the narrow side, 3.9 / sqrt(4 x 0.15 x 0.13)
     - 13.96 mV
     - 5.45 (over 2.56)
   * - Current factor of the narrow side
     - 2.36 %
     - 4.55 (times 0.193 V)
   * - Threshold of the wide side, 3.9 / sqrt(4 x 1.0 x 0.2)
     - 4.36 mV
     - 4.36
   * - Current factor of the wide side
     - 0.78 %
     - 1.50 (times 0.193 V)
   * - Rest of the cell, the clean 10.01 mV at tt_hot less its pair
     -
     - 7.88
   * - Sum in quadrature
     -
     - 11.6

The copy's 9.93 mV over seeds 1 to 40 lies within the spread of a 40-sample sigma about 11.6 mV (about 11 % a sample), and the expected value itself lies under 15 mV, so no seed draw makes the sigma row a dependable catch. This is the case of the plan's review R7. The sigma row alone therefore cannot see it, and the mean rows of the second review (case 2) do.

10. Sign-off status
===================

The sense amplifier, both level-sense cells and both guard rings pass drc and pex, and the sense amplifier and level-sense cells pass lvs in ``signoff run signoff/eritrack.toml``. The sign-off's lvs refuses a cell whose schematic holds no device, so the standalone rings stand as 'tool:' rows in the pending list. The test of the ring primitive holds each ring to one closed piece of Activ and of Metal1 with every contact inside, and the ring drawn in the sense amplifier passes lvs with it.

Outside CI, a block of two sense amplifiers side by side under two ``column16_wr`` columns (``benches/layout/sa_under_column.py``) was run through the kit's DRC deck with ``signoff run --only drc``, on the cell before its repair. Its supplies are not joined, since the periphery rails that join them are not drawn yet, so only its DRC counts. It found the implants of neighbouring precharge cells 0.27 um apart (pSD.b), and the precharge now draws one implant across the cell, after which the block was clean. The repaired cell has not been run in that block.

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

12. Timers on the repaired cell
===============================

The timer deck of the second study round (``benches/study/timers_line.sp``) holds one idle sense amplifier on the read column, so its bitline carries the amplifier's input. Its nominal runs at the generator's level of each corner (``signoff sim signoff/eritrack.toml timers_line --corner C --at level=L``, no mismatch) are given in the following table for the cell before the repair (run on a copy of the previous commit), attempt 5 and the repaired cell. The timers do not carry the amplifier, so the sense enables fall at the same moments in all three, and only the bitline split moves.

.. list-table::
   :header-rows: 1
   :widths: 14 17 17 17 17 18

   * - Corner
     - CONV split, before (mV)
     - CONV split, repaired (mV)
     - CONV split, attempt 5 (mV)
     - DCCRBD split at trim 14, before (mV)
     - DCCRBD split at trim 14, repaired (mV)
   * - tt
     - 109.5
     - 105.0
     - 81.2
     - 221.8
     - 198.1
   * - tt_cold
     - 109.6
     - 99.2
     - 76.5
     - 247.0
     - 218.0
   * - tt_hot
     - 93.6
     - 103.3
     - 80.3
     - 192.1
     - 188.2
   * - ss_hot
     - 100.9
     - 96.8
     - 75.3
     - 220.3
     - 197.9
   * - ff_cold
     - 116.6
     - 111.5
     - 85.9
     - 215.5
     - 193.4
   * - sf
     - 98.2
     - 90.6
     - 70.1
     - 221.6
     - 197.0
   * - fs
     - 113.5
     - 115.0
     - 89.0
     - 227.7
     - 205.6

The repaired cell leaves the CONV split at 0.90 to 1.10 of the earlier cell's, and attempt 5 took it down to about 0.74. The 40-sample figures of the study (section 24, 67.3 mV at sf as the mean minus 3 sigma with CONV) were made with the earlier cell and were not run again, so the bitline row's prediction stands on them and on this nominal ratio of 0.92 at sf.

With the buffered SAE of the study's access stages (``benches/study/access_stages.sp`` at tt) the repaired cell takes 199 ps from SAE to Q, against 264 ps before, because the buffer's edge is slower than the delay bench's 20 ps. The SAE buffer takes 197 ps against 180 ps, since the twelve tail fingers and the wider reset devices load SAE more, and the stages after SAE take 613 ps against 678 ps, 65 ps less. The study's estimate of clock to data-out at tt (section 27) therefore falls from 2.30 to about 2.24 ns with the DCCRBD selected and from 1.73 to about 1.67 ns with CONV.

