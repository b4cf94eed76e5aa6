======================================
Eritrack read timing study
======================================

1. Design point
===============

The study picks a weak-read data cell, a lowered read word-line level from a drawn generator, and the replica, level-sense and TMC sizes that steps 3 and 4 draw. It measures every stage of the CONV and DCCRBD timers at netlist level on the extracted columns, at the seven corners of the specification. The chosen point is given in the following table. Sizes are W/L in um.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Item
     - Choice
     - Compiler name
   * - Data cell
     - access 0.20/0.80, pull-down 0.30/0.13, pull-up 0.15/0.20, 4.59 x 3.94 um
     - ``WEAK_READ``, cells ``*_wr``
   * - Replica control line
     - Metal3 over the cell centre (it was Metal2 beside the replica bitline)
     - ``replica_cell``
   * - Read level
     - 548 mV at tt, from ``read_level`` (section 3)
     - ``read_level``, netlist only
   * - Word-line and control-line driver
     - NMOS pull-up 4/0.13 from the read level, gate at VDD, NMOS pull-down 0.5/0.13
     - ``rl_driver``, netlist only
   * - Replica strength ratio m
     - 3 for CONV and for the DCCRBD halves (2 was also run)
     - ``column16_conv_wr_m3``, ``rbl_half_wr_m3``
   * - Level-sense inverter
     - PMOS 4/0.13 (two fingers), NMOS two 0.15/0.13 in series, trip 0.70 V at tt
     - ``level_sense``, netlist only
   * - Replica precharge release
     - three inversions after the line's own control input
     - ``hold``, netlist only
   * - TMC unit
     - two NAND2 and one inverter, sizes of ``benches/study/tmc_parts.sp``
     - ``tmc_unit``, netlist only
   * - N
     - 12 forward and 24 backward units (8 overflows at tt)
     - ``tmc12``, netlist only
   * - Start of the TMC
     - the cascade's own gates with the replica lines left out (section 5)
     - netlist only
   * - Start-depth trim
     - none holds the mean row (section 7)
     -

The binding rows that this point can meet, and the one it cannot, are summed up in section 8. The sae_mean_ratio row is out of reach with the planned DCCRBD at 16 rows, for the reasons of section 7.

The study decks are in ``benches/study``. Every figure below was made by ``benches/study/run_study.sh BENCH`` from the repository root, which runs ``signoff sim signoff/eritrack.toml BENCH`` at each corner with the generator's level of that corner (``--at level=``) on the extracted netlists of the listed cells. Parts that are not drawn yet are SPICE subcircuits of kit devices in ``timer_parts.sp``, ``tmc_parts.sp``, ``tmc_long.sp`` and ``read_level_parts.sp``. The per-corner statistics come from ``benches/study/summary.py BENCH FIGURE ...``, which reads the run logs. All runs use one thread, and the Monte Carlo runs use the seeds 1 to 40 of ``signoff sim``.

2. Data column
==============

The data column is ``column16_wr`` with its precharge, the idle input pair of a latch sense amplifier (two fingers of 2/0.5 um on each bitline, 1 um2 a side for the 8 mV offset target) and the drains of a 1/0.13 um write driver. Word line 0 reads a stored zero. The figures of ``benches/study/data_column.sp`` at each corner are given in the following table. C_BL is the charge of a 2 nA.s current step into BLB over its voltage step, I_cell is C_BL times the slope of the split between 30 and 60 mV, the push is the rise of BL above VDD on the word-line edge, the dip is the lowest BLB minus BL on that edge, and t_dev runs from the word line at half the level to a split of 75 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (mV)
     - I_cell (uA)
     - C_BL (fF)
     - Push (mV)
     - Dip (mV)
     - Q_push (fC)
     - t_dev (ps)
     - Hand t_dev (ps)
   * - tt
     - 548
     - 3.21
     - 15.7
     - 46.9
     - -5.8
     - 0.091
     - 471
     - 394
   * - tt_cold
     - 580
     - 4.08
     - 15.6
     - 46.9
     - -5.5
     - 0.086
     - 347
     - 308
   * - tt_hot
     - 510
     - 1.84
     - 15.7
     - 46.9
     - -6.4
     - 0.101
     - 578
     - 695
   * - ss_hot
     - 511
     - 1.71
     - 16.1
     - 39.3
     - -4.6
     - 0.075
     - 806
     - 748
   * - ff_cold
     - 552
     - 3.70
     - 15.4
     - 54.8
     - -7.2
     - 0.111
     - 284
     - 341
   * - sf
     - 597
     - 3.28
     - 15.7
     - 47.5
     - -5.6
     - 0.088
     - 462
     - 385
   * - fs
     - 500
     - 3.01
     - 15.6
     - 46.2
     - -5.9
     - 0.093
     - 490
     - 420

The hand value is t_dev = (C_BL dV + Q_push) / I_cell with the figures of the same run. It lies within 0.80 to 1.21 of the simulated time, because the current rises while the word line settles and I_cell is taken from one stretch of the slope. ``tests/test_timing.py`` holds the two within 0.7 to 1.3 on the schematic netlist (195 ps simulated against 163 ps by hand at tt). The extracted bitline is 15.7 fF, about half the 30 fF of the plan's first estimate, so the cell current that the time scale asks for is halved too. Both bitlines rise on the word-line edge by about 47 mV, and the differential push against the read is only 5 to 7 mV.

The cell at 0.55 V drew 6.2 % sigma of read current over 40 samples at tt (a plain ngspice operating point with ``mos_tt_mismatch``, outside ``signoff``). The 0.15/0.50 um access at 0.52 V drew 11.0 % and the 0.15/2.0 um access at 0.75 V 3.95 % in the same run, which is why the access is 0.80 um long and 0.20 um wide. The write-margin and read-disturb rows of the project moved to the new cell with their limits, and ``signoff run signoff/eritrack.toml`` gave 0.095 sigma over mean at sf, 1.08 V, 125 C (mean 189 mV) and a worst read bump of 105 mV at fs, 1.32 V, -40 C. A pull-up of 0.13 um left samples unwritten at 125 C in the same bench, so the pull-up is 0.20 um.

3. Read level
=============

The generator ``read_level`` of ``benches/study/read_level_parts.sp`` sets the level to the voltage B of four data-cell halves (the 0.20/0.80 um access over its pull-down) fed by a PMOS source. An error amplifier with a read-time boost drives a PMOS pass device onto the rail, a small reservoir capacitor supplies the charge of the word-line edge, and 80 um2 of NMOS gate decouple the rail. The drivers pull the lines up through an NMOS with its gate at VDD, because a PMOS from a 0.55 V rail has too little gate drive to raise a line within 100 ps. The figures of ``benches/study/read_level.sp`` and ``benches/study/read_level_tracking.sp``, loaded with 16 data cells, two DCCRBD control lines and a CONV control line, are given in the following table. The tracking figure is the cell's time over the delay of a NAND2 and an inverter, relative to tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (mV)
     - Line at 1 ns (mV)
     - Rise (ps)
     - Droop (mV)
     - Recovery (ps)
     - Static current (uA)
     - Tracking
   * - tt
     - 548.0
     - 554.7
     - 67
     - 14.3
     - 117
     - 20.4
     - 1.00
   * - tt_cold
     - 579.9
     - 587.4
     - 80
     - 13.7
     - 116
     - 25.8
     - 0.86
   * - tt_hot
     - 509.7
     - 513.8
     - 61
     - 14.6
     - 120
     - 16.1
     - 1.16
   * - ss_hot
     - 510.8
     - 505.0
     - 118
     - 16.2
     - 181
     - 10.5
     - 1.27
   * - ff_cold
     - 552.4
     - 563.5
     - 39
     - 10.5
     - 81
     - 34.4
     - 0.87
   * - sf
     - 596.7
     - 602.0
     - 85
     - 17.1
     - 119
     - 22.1
     - 0.97
   * - fs
     - 500.0
     - 507.4
     - 59
     - 10.9
     - 116
     - 18.6
     - 1.03
   * - tt, 1.08 V
     - 505.5
     - 506.7
     - 97
     - 13.0
     - 145
     - 15.2
     - 1.08
   * - tt, 1.32 V
     - 589.0
     - 599.2
     - 52
     - 15.1
     - 99
     - 26.1
     - 0.92

Over 40 samples at tt the level has a sigma of 7.4 mV (532 to 567 mV). A fixed 548 mV level gave tracking figures of 0.78 to 1.31 in the same tracking deck, so the generator holds the process and supply corners better and temperature worse. These runs were made with plain ngspice and the same substitutions that ``signoff sim`` makes, not through ``signoff``. The study's timer decks take the generator's settled level at each corner as a source, so the droop, the rise and the level's own mismatch are not in their figures.

4. Replica lines and the push
=============================

A replica control line rising to the read level pushes charge into its floating replica bitline through the overlap of the replica access gates and through the wire that runs beside the bitline. With the control line on Metal2 beside the bitline, a half line of six m = 3 replica cells of a 0.15/0.50 um access was lifted to 1.52 V at ff_cold, and half lines of the 2 um cell to 1.58 V (m = 1) and 1.88 V (m = 3) at tt. These were exploratory runs of toy decks outside ``benches/study``. The 1.5 V limit of the kit leaves only 180 mV above a 1.32 V supply.

Two changes bring every line under the limit. The replica control line runs on Metal3 over the cell centre, which cut the extracted coupling of a half line from 2.41 fF to 0.57 fF. Each replica precharge is released three inversions after its own control input, so the push of the rising control line flows into VDD. The peaks of ``benches/study/cascade.sp`` are given in the following table, with the release after the edge and, at two corners, with the release at the clock edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - CONV line (V)
     - Upper half, m = 3 (V)
     - Lower half, m = 3 (V)
     - Replica stub (V)
   * - tt
     - 1.208
     - 1.235
     - 1.246
     - 1.240
   * - ss_hot
     - 1.086
     - 1.107
     - 1.117
     - 1.111
   * - ff_cold
     - 1.329
     - 1.362
     - 1.377
     - 1.369
   * - other four corners
     - 1.207 to 1.208
     - 1.231 to 1.239
     - 1.241 to 1.253
     - 1.235 to 1.245

With the release at the clock edge the same deck gave 1.349 V (lower half, m = 3) and 1.351 V (stub) at tt, and 1.498 V for both at ff_cold (``CORNERS="tt ff_cold" benches/study/run_study.sh cascade --at late=0``). That is 2 mV under the limit at the generator's ff_cold level of 552 mV, with no margin for the level's own spread.

The data bitline peaks at 1.247 V at tt in ``benches/study/timers.sp``. No node of the study decks reaches 1.5 V with the release after the edge.

5. Cascade stages and start stubs
=================================

Each stage delay D of ``benches/study/cascade.sp`` runs from the stage's control line at half the level to the next control line at half the level, or to SAE_i for the lower half. A second run hangs an unfired copy of each half line on it (``--at double=1``), which doubles the line capacitance, so the fixed part is F = 2 D - D2 and the line part S = D2 - D. The stage parts with the release after the edge are given in the following table, in ps, with the CONV delay of the same deck (m = 2, level-sense output at VDD/2).

.. list-table::
   :header-rows: 1

   * - Corner
     - CONV
     - F1, m = 2
     - S1, m = 2
     - F2, m = 2
     - S2, m = 2
     - F1, m = 3
     - S1, m = 3
     - F2, m = 3
     - S2, m = 3
   * - tt
     - 948
     - 357
     - 144
     - 176
     - 122
     - 316
     - 117
     - 154
     - 95
   * - tt_cold
     - 928
     - 373
     - 131
     - 176
     - 105
     - 328
     - 107
     - 157
     - 83
   * - tt_hot
     - 1017
     - 354
     - 162
     - 184
     - 139
     - 314
     - 132
     - 158
     - 109
   * - ss_hot
     - 1681
     - 611
     - 257
     - 304
     - 216
     - 531
     - 207
     - 263
     - 168
   * - ff_cold
     - 595
     - 221
     - 91
     - 111
     - 77
     - 198
     - 74
     - 97
     - 61
   * - sf
     - 961
     - 384
     - 135
     - 183
     - 107
     - 336
     - 110
     - 163
     - 85
   * - fs
     - 1023
     - 346
     - 164
     - 180
     - 143
     - 306
     - 134
     - 155
     - 112

The fixed part of a stage is more than twice its line part at every corner. F1 holds the control line's ramp, the release, the level-sense lag and the inverter and driver to the next line. F2 holds the same without the driver. The line parts at m = 3 are only 19 % shorter than at m = 2, because the replica drains grow with m.

The two-stage replica stub of the plan, two lines of the same six replica cells with their own level-sense inverters, drivers and releases, gave a start that trails the cascade's SAE_i by only 22 to 67 ps (``t_replica_ps``): the stub holds 95 % of the cascade delay at every corner. A half line's capacitance is mostly the part that the stub shares with it, namely the replica drains, the level-sense input and the precharge, so the stub keeps the line time as well as the fixed delays. The interval T that it leaves is under one TMC unit.

A start made of the cascade's own gates with the replica lines left out (an inverter takes the place of each line, and six m = 3 replica gates load the second driver) gave a start of 223 to 555 ps and an interval T of 206 to 615 ps at m = 3. This start holds the fixed gate delays but not the part of F that follows the line's slope, so T is longer than S1 + S2 by 71 to 240 ps.

6. TMC
======

The TMC follows the digitized replica bitline delay technique with the unit of two NAND2 and one inverter. In a forward unit the two NANDs form a latch: while SAE_i is low the unit passes the start edge, and once SAE_i rises a unit not yet reached drops its capture node and holds its chain node high, which freezes the front. A backward unit passes its neighbour's edge through a NAND gated by the capture node of its forward unit, so every unit past the front injects and the reached units carry the edge back to the output, two backward units for each forward unit. The output is active low. The capture count is the number of forward chain nodes that are low once SAE_i has risen. The sizes are those of ``benches/study/tmc_parts.sp`` (chain NAND PMOS 1.30 and 0.80 um, NMOS 1.30 um, inverter 1.00/0.50 um), and ``benches/study/tmc_long.sp`` strings 12 forward and 24 backward units of the same cell.

The backward unit delay is the step of the DCCRBD output from one trim to the next in ``benches/study/timers.sp``, the output at trim 0 less the output at trim 12 over 12. It is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - tt_cold
     - tt_hot
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - Backward unit (ps)
     - 63.5
     - 62.6
     - 64.9
     - no output
     - 42.4
     - 61.8
     - 64.9
   * - T over the unit
     - 6.6
     - 6.3
     - 7.5
     - over 12
     - 6.3
     - 6.6
     - 7.4

T spans 6.3 to 7.5 units where the TMC fires, above the 3.5 units that the plan asks for, and more than 12 units at ss_hot, so 12 forward units do not cover the slowest corner at this point. The 40 samples at tt landed on two capture counts, 8 and 9 (section 7), so the TMC output moved in steps of two units, 127 ps, as design review R3 warns.

7. Timers together
==================

``benches/study/timers.sp`` holds the read column, the CONV timer (m = 3) and the DCCRBD timer (two m = 3 halves, the start of section 5 and the 12-unit TMC) on one word-line edge, with the release after the edge. It prints the CONV and DCCRBD sense-enable delays from the word line at half the level, the split at each, the start, T, the capture count and the DCCRBD output at each start-depth trim from 0 to 12 units. The nominal figures at each corner are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - CONV SAE (ps)
     - Split at CONV SAE (mV)
     - Start (ps)
     - T (ps)
     - Capture count
     - DCCRBD SAE, trim 0 (ps)
     - Ratio, trim 0
     - Ratio, trim 12
   * - tt
     - 588
     - 128.3
     - 355
     - 424
     - 9
     - 2138
     - 3.64
     - 2.27 (40 samples)
   * - tt_cold
     - 515
     - 133.0
     - 350
     - 392
     - 8
     - 1955
     - 3.79
     - 2.34
   * - tt_hot
     - 657
     - 119.0
     - 362
     - 484
     - 10
     - 2430
     - 3.70
     - 2.51
   * - ss_hot
     - 983
     - 107.1
     - 553
     - 756
     - 12 (all)
     - none by 4 ns
     - none
     - none
   * - ff_cold
     - 380
     - 130.6
     - 235
     - 269
     - 8
     - 1309
     - 3.45
     - 2.11
   * - sf
     - 527
     - 117.4
     - 360
     - 408
     - 9
     - 2115
     - 4.02
     - 2.61
   * - fs
     - 678
     - 142.6
     - 351
     - 480
     - 9
     - 2201
     - 3.25
     - 2.10

The Monte Carlo run of ``timers.sp`` at tt with 40 samples (``CORNERS=tt benches/study/run_study.sh timers --samples 40``, summed up by ``benches/study/summary.py timers ... --gaps``) is given in the following table. One sample of the 40 (seed 24) captured all 12 units at a T of 436 ps and never fired, so the figures are of the other 39.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - CONV SAE (ps)
     - 585.7
     - 15.65
     - 539.6
     - 614.3
   * - T (ps)
     - 421.5
     - 8.31
     - 406.6
     - 436.7
   * - DCCRBD SAE, trim 0 (ps)
     - 2090
     - 61.8
     - 1984
     - 2171
   * - Ratio, trim 0
     - 3.57
     - 0.117
     - 3.31
     - 3.80
   * - Ratio, trim 12
     - 2.27
     - 0.104
     - 2.07
     - 2.46
   * - Split at CONV SAE (mV)
     - 122.2
     - 8.88
     - 107.4
     - 143.5
   * - Split at DCCRBD SAE, trim 0 (mV)
     - 441.4
     - 26.9
     - 385.5
     - 495.4

The capture counts of the samples, seed by seed from 1 to 40, were 9 8 8 8 9 9 8 9 8 8 9 9 8 9 9 8 9 9 9 8 8 8 9 12 9 8 9 9 8 8 9 9 8 8 8 8 9 8 9 9. The sigma of the DCCRBD delay over that of CONV is 3.95, set by the split of the samples between two counts. Without the quantization, three times the sigma of T over the sigma of CONV gives 1.59. Both are far above the goal of 0.65. The CONV timer's own mean minus 3 sigma of the split is 95.6 mV.

At ss_hot T spans all 12 forward units, so nothing is injected into the backward path and the DCCRBD never fires within the 4 ns run. The DCCRBD output trails CONV by a factor of 3.25 to 4.02 untrimmed, and the full trim of 12 units still leaves it well over the 1.2 limit. The first-order design of the plan asks for T of about a third of the CONV line time, but two things in this array make T about 0.7 of the whole CONV delay.

- A half line does not have half the capacitance of a CONV line. Its six m = 3 replica drains, its level-sense input and its precharge stay whole, so the line parts S1 + S2 at m = 3 add up to 212 ps at tt against a CONV delay of 948 ps in the same deck (section 5), where the plan's model gives a sixth of the CONV line time for each half.
- The fixed delays of the two stages (470 ps at tt for m = 3) are as long as the whole CONV delay. The replica stub cancels them but takes the line time with them (section 5), and a start of gates cancels only their gate part, so T keeps 71 to 240 ps of slope-dependent delay that the TMC then triples.

A trim in whole units takes off at most the backward path, 2k units, so the DCCRBD output cannot come below SAE_i plus the capture delay. SAE_i alone comes 779 ps after the word line at tt, 1.33 times the CONV delay.

8. Margins against the rows
===========================

The predictions of the study for each binding row are given in the following table. They are netlist-level figures with a source at the generator's level, and the read path, the sense amplifier, the periphery and the macro are not built.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Row
     - Limit
     - Prediction
     - State
   * - bl_diff
     - mean minus 3 sigma at least 50 mV
     - With CONV selected, 95.6 mV at tt (40 samples) and 107 to 143 mV nominal at the seven corners. With the DCCRBD selected, over 380 mV, since it fires late.
     - Met with margin on either timer, at the cost of a slow read. The band of 55 to 70 mV that the plan asks for, and with it the catch of the trimmed-TMC fault, is not reached (section 11).
   * - sae_mean_ratio
     - 0.8 to 1.2
     - 3.25 to 4.02 untrimmed, 2.10 to 2.61 at the full trim of 12 units, no output at ss_hot
     - Out of reach with the planned DCCRBD at 16 rows (section 7 and section 9).
   * - sigma_ratio (goal)
     - at most 0.65
     - 3.95 at tt, 1.59 without the capture quantization
     - Out of reach at this point, since T is 0.72 of the CONV delay and not a third.
   * - clk_to_dout
     - at most 1.5 ns at tt
     - CONV SAE 588 ps after the word line at tt. The periphery budget of the plan (0.45 ns) gives about 1.04 ns. The DCCRBD untrimmed would give 2.59 ns.
     - Met with the CONV timer selected, by estimate. Fails with the DCCRBD selected.
   * - sa_offset
     - sigma at most 15 mV
     - Input pair of 1 um2 a side, 5.5 mV from the kit's mismatch of 3.9 mV um
     - Not simulated (step 3).
   * - pattern
     - no error
     - not run
     - Not built (step 5).

9. Attempts at the mean row
===========================

Three points were run against the sae_mean_ratio row. Each is given in the following table with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Attempt
     - Point
     - Result
     - Run
   * - 1
     - The plan's point. A 0.15/2.0 um access at a read level near 0.75 V, a two-stage replica stub, release of the replica precharge at the clock edge.
     - Half lines of six replica cells peaked at 1.58 V (m = 1) and 1.88 V (m = 3) at tt, over the 1.5 V limit, and the stub left T near one unit (design review, R9 and R10).
     - Toy decks of bitcell_long half lines, outside ``benches/study``.
   * - 2
     - The weak-read cell at m = 2, the plan's two-stage replica stub, release after each control line.
     - T of 22 to 67 ps at the seven corners, under one unit of 63 ps, so the TMC has nothing to multiply.
     - ``benches/study/run_study.sh cascade`` (``t_replica_ps``)
   * - 3
     - The weak-read cell at m = 3 in both timers, a start of the cascade's own gates, a 12-unit TMC, release after each control line.
     - Ratio 3.25 to 4.02 untrimmed and 2.10 to 2.61 with the full trim of 12 units. At ss_hot the TMC overflows and never fires.
     - ``benches/study/run_study.sh timers``

An exploratory toy of the third point at tt with a VDD-proportional level and a slower TMC reached a ratio of 1.05 at a trim of 10 units, but only because that trim took off the whole backward path, so the TMC multiplied nothing and the timer had become a CCRBD with a longer delay. That point is not a DCCRBD and is not proposed.

The analysis of section 7 puts the row out of reach for a DCCRBD of 12 replica cells on 8-cell halves under the 1.5 ns access of the specification. A ratio of 1 needs T near a third of the CONV line time, and that needs half lines whose fixed capacitance is small against their replica drains and fixed delays that are small against the bitline time. Both grow with the array: at 64 rows the CONV line time is four times longer and the cascade's fixed delays stay as they are. The row stays pending with the best figure of attempt 3, and the change proposed for the architecture is in section 10.

10. Proposed changes
====================

The study proposes the following changes to the architecture. Each was read by one reviewer who had only the plan, this study and the specification (design review table, section 3).

- Each replica precharge is released a fixed delay after its own control line rises, not at the clock edge, so that no replica line exceeds the kit's 1.5 V limit at ff_cold.
- The replica control line runs on Metal3 over the cell centre, away from the replica bitline.
- The word lines and replica control lines are pulled up from the read level through an NMOS with its gate at VDD.
- The TMC start comes from the cascade's own gates with the replica lines left out, since a stub of the same replica cells holds 95 % of the line time.
- m is set per timer, and the TMC has 12 forward units.
- The sae_mean_ratio row is expected to stay unmet with the planned 16-row DCCRBD. The timers are still built and measured as planned, and the read bench prints the row with its figure.

11. Fault previews
==================

Both read faults were previewed against the clean figures of section 7, without a run of their own, because the clean design already fails the row that each must fail.

- replica_count_cut (the DCCRBD cut to six replica cells) must fail sae_mean_ratio. The clean design fails that row by a factor of 2.1 or more at every corner, so no run can tell the fault from the clean design. It was not run.
- tmc_backward_trimmed (a backward path of N units) must fail bl_diff. With N backward units the output comes k units earlier, which is the output at a trim equal to the capture count. At tt that is the output at trim 8 or 9, 1578 or 1516 ps after the word line on the mean of the 40 samples, where the split averages 335 or 321 mV (``timers.sp``). The fault would pass bl_diff and would not be caught at this point.

The plan's rule applies: a preview that passes its row means the operating point is wrong. No point of this study brings the DCCRBD near the CONV delay (section 9), so the catch of both faults is unmet with the mean row.

12. Read-path cost
==================

The cost of a read run was measured on an 820-device stand-in with a switching decoder and a 24-unit timer chain at ss_hot (read-path cost report, sections 6 to 10). A run that stops at its sense-enable edge takes 4.98 s at a 20 ps step limit and 10.37 s at 5 ps, to 2.8 ns. A run to 4.5 ns, the stop time of the replica-count fault, takes 6.69 s and 15.05 s. The bitline split moves 0.12 mV between 20 ps and 2 ps, but the sense-enable time moves 19 ps, so timing figures need a 5 ps step limit or finer. The CI estimate of the plan is 26.9 minutes at 5 ps (36.1 minutes with the 34 % spread), under the 45 minutes asked, and it misses at 2 ps (55.2 minutes, 74.0 with the spread). The study's own timer deck has about 700 devices, and its ``signoff sim`` runs took 38 to 48 s each at tt on a loaded machine at a 2 ps step limit to 4 ns, which is the cost that the read bench must cut by stopping at its edge and a coarser step.

A deck that ends its transient with ``stop when`` keeps its measures under ``signoff``, and a form that measures only when the edge was reached and otherwise prints the stop time gives a figure in both cases with no error (read-path cost report, section 9). The read bench will use that form.

13. What was not run
====================

The following were not run or not built.

- The read path cell, the sense amplifier, the periphery and the macro, so every row figure is a netlist-level prediction with ideal clock edges and an ideal precharge drive.
- The timer decks take a source at the generator's settled level of each corner. The generator's droop on the edge, its rise and its 7.4 mV level sigma are not in the timer figures, and the generator's runs were plain ngspice runs with the tool's substitutions, not ``signoff sim``.
- Monte Carlo at corners other than tt, and the dV mean minus 3 sigma at each corner with the data cell's mismatch. The cost of 280 runs of the 700-device timer deck (about 40 s each at a 2 ps step) was spent on the tt run instead, since the nominal corners already place the mean row out of reach.
- The 0.9 V stretch point and the crossings of the specification's section on corners.
- Back-to-back reads, the DRBD and CCRBD variants, and the sympy comparison.
- The level-sense trip study over trip points other than the chosen inverter and the 0.15/0.50 um NMOS inverter of the first runs.
- A run of either read fault (section 11).
- Section 4's 1.5 V excursions of the long cell and of the 0.15/0.50 um access were toy decks outside ``benches/study``, and the read-current sigmas of section 2 are plain ngspice runs, not reproduced by a committed deck.
