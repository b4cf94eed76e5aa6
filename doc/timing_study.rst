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
     - PMOS 4/0.13 (two fingers), NMOS two 0.15/0.13 in series, trip 0.74 V at tt
     - ``level_sense``, netlist only
   * - Replica precharge release
     - five inversions after the line's own control input
     - ``hold``, netlist only
   * - SAE_i reset
     - NMOS 1/0.13 held on by precharge (design review, section 3, C1)
     - netlist only
   * - TMC unit
     - two NAND2 and one inverter, sizes of ``benches/study/tmc_parts.sp``
     - ``tmc_unit``, netlist only
   * - N
     - 12 forward and 24 backward units. Eight run out at T of 6.55 units, and 12 run out at ss_hot
     - ``tmc12``, netlist only
   * - Start of the TMC
     - the cascade's own gates with the replica lines left out (section 5)
     - netlist only
   * - Start-depth trim
     - none holds the mean row (section 7)
     -

The trip of the level-sense inverter, from a DC sweep of ``level_sense`` in plain ngspice, is 0.743 V at tt, 0.718 V at tt_cold, 0.789 V at tt_hot, 0.677 V at ss_hot, 0.833 V at ff_cold, 0.778 V at sf and 0.706 V at fs. The binding rows that this point can meet, and the one it cannot, are summed up in section 8. The sae_mean_ratio row is out of reach with the planned DCCRBD at 16 rows, for the reasons of section 7.

The study decks are in ``benches/study``. Unless its section says otherwise, every figure below was made by ``benches/study/run_study.sh BENCH`` from the repository root, which runs ``signoff sim signoff/eritrack.toml BENCH`` at each corner with the generator's level of that corner (``--at level=``) on the extracted netlists of the listed cells. Parts that are not drawn yet are SPICE subcircuits of kit devices in ``timer_parts.sp``, ``tmc_parts.sp``, ``tmc_long.sp`` and ``read_level_parts.sp``. The per-corner statistics come from ``benches/study/summary.py BENCH FIGURE ...``, which reads the run logs. All runs use one thread, and the Monte Carlo runs use the seeds 1 to 40 of ``signoff sim``.

2. Data column
==============

The data column is ``column16_wr`` with its precharge, the idle input pair of a latch sense amplifier (two fingers of 2/0.5 um on each bitline, 1 um2 a side for the 8 mV offset target) and the drains of a 1/0.13 um write driver. Word line 0 reads a stored zero. The figures of ``benches/study/data_column.sp`` at each corner are given in the following table. C_BL is a charge of 2.1 fC (20 uA for 105 ps) put into BLB after the read, over its voltage step, I_cell is C_BL times the slope of the split between 30 and 60 mV, the push is the rise of BL above VDD on the word-line edge, the dip is the lowest BLB minus BL on that edge, and t_dev runs from the word line at half the level to a split of 75 mV.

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

The hand value is t_dev = (C_BL dV + Q_push) / I_cell with the figures of the same run. A DC run of the cell at the 548 mV level in ``benches/study/read_level_tracking.sp`` gives 3.67 uA against the 3.21 uA of the slope. It lies within 0.80 to 1.21 of the simulated time, because the current rises while the word line settles and I_cell is taken from one stretch of the slope. ``tests/test_timing.py`` holds the two within 0.7 to 1.3 on the schematic netlist (195 ps simulated against 163 ps by hand at tt). The extracted bitline is 15.7 fF, about half the 30 fF of the plan's first estimate, so the cell current that the time scale asks for is halved too. Both bitlines rise on the word-line edge by about 47 mV, and the differential push against the read is only 5 to 7 mV.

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

The drawn generator differs from these sizes (read-level generator datasheet, section 3). On the sign-off bench of the drawn cell, the study's sizes let RL drift 7.7 to 13.3 mV above its level during the read, because the boost moves the amplifier's offset, and the data word line read 602.0 mV at sf. Twelve widths were trimmed, the boost to 0.15 um and the decoupling from 80 to 560 um2 of gate among them, and every length was kept. The recovery column of the table above is the first time after the edge at which RL rises through 2 mV under its level, which at tt is the reservoir's dump and not the return after the droop. On the study's sizes that return took 633 ps at tt.

4. Replica lines and the push
=============================

A replica control line rising to the read level pushes charge into its floating replica bitline through the overlap of the replica access gates and through the wire that runs beside the bitline. With the control line on Metal2 beside the bitline, a half line of six m = 3 replica cells of a 0.15/0.50 um access was lifted to 1.52 V at ff_cold, and half lines of the 2 um cell to 1.58 V (m = 1) and 1.88 V (m = 3) at tt. These were exploratory runs of toy decks outside ``benches/study``. The 1.5 V limit of the kit leaves only 180 mV above a 1.32 V supply.

Two changes bring every line under the limit. The replica control line runs on Metal3 over the cell centre, which cut the extracted coupling of a half line from 2.41 fF to 0.57 fF. Each replica precharge is released five inversions after its own control input, so the push of the rising control line flows into VDD. Three inversions release the line before its control line has settled at every corner, by up to 187 ps at ss_hot, and gave 1.432 V at ff_cold in the reading of design review, section 3, C3, so every study deck now uses five. The peaks of ``benches/study/cascade.sp`` are given in the following table, with the release after the edge and, at two corners, with the release at the clock edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - CONV line (V)
     - Upper half, m = 3 (V)
     - Lower half, m = 3 (V)
     - Replica stub (V)
   * - tt
     - 1.207
     - 1.234
     - 1.246
     - 1.240
   * - ss_hot
     - 1.086
     - 1.107
     - 1.117
     - 1.111
   * - ff_cold
     - 1.329
     - 1.361
     - 1.377
     - 1.369
   * - other four corners
     - 1.207 to 1.208
     - 1.230 to 1.239
     - 1.241 to 1.253
     - 1.235 to 1.245

With the release at the clock edge the same deck gave 1.349 V (lower half, m = 3) and 1.351 V (stub) at tt, and 1.498 V and 1.499 V at ff_cold (``CORNERS="tt ff_cold" benches/study/run_study.sh cascade --at late=0``). That is 2 mV under the limit at the generator's ff_cold level of 552 mV, with no margin for the level's own spread.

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
     - 943
     - 354
     - 141
     - 176
     - 122
     - 313
     - 114
     - 154
     - 95
   * - tt_cold
     - 925
     - 371
     - 129
     - 176
     - 105
     - 326
     - 105
     - 157
     - 83
   * - tt_hot
     - 1010
     - 350
     - 159
     - 184
     - 139
     - 311
     - 130
     - 158
     - 109
   * - ss_hot
     - 1674
     - 607
     - 254
     - 304
     - 216
     - 527
     - 204
     - 263
     - 168
   * - ff_cold
     - 591
     - 219
     - 89
     - 111
     - 77
     - 196
     - 72
     - 97
     - 61
   * - sf
     - 958
     - 382
     - 133
     - 183
     - 107
     - 334
     - 108
     - 163
     - 85
   * - fs
     - 1017
     - 343
     - 161
     - 180
     - 143
     - 304
     - 130
     - 154
     - 112

The fixed part of a stage is more than twice its line part at every corner. F1 holds the control line's ramp, the release, the level-sense lag and the inverter and driver to the next line. F2 holds the same without the driver. The line parts at m = 3 are only 19 % shorter than at m = 2, because the replica drains grow with m.

The two-stage replica stub of the plan, two lines of the same six replica cells with their own level-sense inverters, drivers and releases, gave a start that trails the cascade's SAE_i by only 22 to 68 ps (``t_replica_ps``): the stub holds 95 % of the cascade delay at every corner. A half line's capacitance is mostly the part that the stub shares with it, namely the replica drains, the level-sense input and the precharge, so the stub keeps the line time as well as the fixed delays. The interval T that it leaves is under one TMC unit.

A start made of the cascade's own gates with the replica lines left out (an inverter takes the place of each line, and six m = 3 replica gates load the second driver) gave a start of 248 to 618 ps and an interval T of 178 to 545 ps at m = 3. This start holds the fixed gate delays but not the part of F that follows the line's slope, so T is longer than S1 + S2 by 45 to 172 ps.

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
     - 63.4
     - 62.9
     - 64.9
     - no output
     - 42.6
     - 61.9
     - 64.9
   * - T over the unit
     - 5.2
     - 4.6
     - 6.1
     - over 12
     - 5.0
     - 5.0
     - 5.9

T spans 4.6 to 6.1 units where the TMC fires, above the 3.5 units that the plan asks for, and more than 12 units at ss_hot (T of 593 ps), so 12 forward units do not cover the slowest corner at this point. ``benches/study/tmc.sp`` on its own gives a forward unit of 62.2 ps and a backward unit of 62.5 ps at tt, and ``tests/test_timing.py`` holds its capture count and output against T over the unit at intervals of 150 and 350 ps (3 and 7 units, 660 and 1352 ps). The 12-unit TMC holds 360 devices.

The unit itself was studied on ``benches/study/tmc.sp`` and ``benches/study/tmc_reset.sp`` (8 forward units, ideal 40 ps edges on START and SAE_i, plain ngspice runs with the tool's substitutions). The figures per corner are given in the following table. The offset t0 is that of k = floor((T - t0) / tau), and c is the output less T less 2 k tau_b.

.. list-table::
   :header-rows: 1

   * - Corner
     - Forward unit (ps)
     - Backward unit (ps)
     - t0 (ps)
     - c (ps)
     - Longest T for 8 units (ps)
   * - tt
     - 62.2
     - 62.5
     - -86.5
     - 126.7
     - 407
   * - tt_cold
     - 61.8
     - 61.8
     - -85.5
     - 125.2
     - 404
   * - tt_hot
     - 63.5
     - 64.2
     - -88.7
     - 131.1
     - 416
   * - ss_hot
     - 98.8
     - 98.1
     - -135.3
     - 194.0
     - 646
   * - ff_cold
     - 41.4
     - 42.0
     - -57.7
     - 87.9
     - 272
   * - sf
     - 61.2
     - 61.1
     - -85.1
     - 124.4
     - 400
   * - fs
     - 63.2
     - 63.9
     - -87.4
     - 129.8
     - 414

At every corner t0 is -1.40 units and c is 2.0 backward units, so the output is T + 2 k tau_b + c, and a trim of d units takes d tau_b off while d is under 2k. A unit of 62 ps is slower than the 45 to 55 ps the plan hoped for. Over 216 size sets of plain chains the fastest balanced unit was 58 to 59 ps, because the capture NAND hangs on every chain node. Over 40 samples at tt the unit delay had a sigma of 1.08 ps forward and 1.06 ps backward, and the output at T = 250 ps 4.45 ps, with every sample on 5 units. Near a unit edge the capture latch resolves slowly: within 15 ps under an edge c grows by up to 117 ps, but the output stays monotonic in T. Eight forward units run out once T reaches 6.55 units, and the study's T needs more (section 7), so the TMC is 12 units long. In 84 runs of two reads with a 1 ns low phase (seven corners, four intervals, three orders of the falling edges) the second count always equalled the first. One hazard remains: when START falls before SAE_i with the chain full, OUT rises about 140 ps into the low phase.

The backward unit inverts through its capture NAND and keeps its inverter as a load. With the edge passed through the inverter instead, as first planned, SAE_i falling cleared the backward path one unit at a time, which took 1.16 ns at tt and 1.83 ns at ss_hot, and a second read at ss_hot gave no output at all.

7. Timers together
==================

``benches/study/timers.sp`` holds the read column, the CONV timer (m = 3) and the DCCRBD timer (two m = 3 halves, the start of section 5, the SAE_i reset and the 12-unit TMC) on one word-line edge, with the release five inversions after each edge. It prints the CONV and DCCRBD sense-enable delays from the word line at half the level, the split at each, the start, T, the capture count, the peak of every line and the DCCRBD output at each start-depth trim from 0 to 12 units. The nominal figures at each corner (``benches/study/run_study.sh timers``) are given in the following table.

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
     - 609
     - 133.1
     - 466
     - 327
     - 7
     - 1887
     - 3.1
     - 1.85
   * - tt_cold
     - 531
     - 137.2
     - 459
     - 290
     - 6
     - 1743
     - 3.28
     - 1.86
   * - tt_hot
     - 686
     - 124.1
     - 478
     - 397
     - 8
     - 2114
     - 3.08
     - 1.95
   * - ss_hot
     - 1026
     - 111.7
     - 740
     - 593
     - 12 (all)
     - none by 4 ns
     - none
     - none
   * - ff_cold
     - 397
     - 137.2
     - 306
     - 211
     - 6
     - 1186
     - 2.99
     - 1.7
   * - sf
     - 546
     - 121.7
     - 473
     - 309
     - 7
     - 1857
     - 3.4
     - 2.04
   * - fs
     - 702
     - 147.5
     - 462
     - 385
     - 8
     - 2086
     - 2.97
     - 1.86

The Monte Carlo runs with 40 samples at each corner (``benches/study/run_study.sh timers --samples 40``, summed up by ``benches/study/summary.py timers FIGURE ... --gaps``, which leaves out a run whose DCCRBD never fired, and whose ``--worst bl_diff_conv_mv`` names ss_hot) are given in the following table. The ratios are means over the samples of the per-sample ratio, as the sae_mean_ratio row takes them, and the splits are the mean minus 3 sigma, as the bl_diff row takes them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples that fired
     - CONV SAE mean (ps)
     - CONV SAE sigma (ps)
     - T mean (ps)
     - T sigma (ps)
     - Ratio, trim 0
     - Ratio, trim 12
     - Split at CONV SAE, mean minus 3 sigma (mV)
     - Split at DCCRBD SAE, trim 0, mean minus 3 sigma (mV)
     - Capture counts (samples)
   * - tt
     - 40
     - 612.3
     - 13.7
     - 328.9
     - 10.4
     - 3.09
     - 1.85
     - 97.9
     - 323.6
     - 7 (40)
   * - tt_cold
     - 40
     - 534.0
     - 12.2
     - 291.9
     - 11.7
     - 3.33
     - 1.92
     - 102.4
     - 346.2
     - 6 (23), 7 (17)
   * - tt_hot
     - 39
     - 688.5
     - 14.9
     - 398.1
     - 10.2
     - 3.05
     - 1.92
     - 91.9
     - 299.2
     - 7 (8), 8 (31), 12 (1)
   * - ss_hot
     - 1
     - 1032
     - 22.8
     - 597.8
     - 21.2
     - none
     - none
     - 80.7
     - none
     - 8 (1), 12 (39)
   * - ff_cold
     - 40
     - 398.8
     - 9.05
     - 211.9
     - 5.80
     - 3.01
     - 1.73
     - 106.9
     - 341.4
     - 6 (24), 7 (16)
   * - sf
     - 40
     - 548.1
     - 11.5
     - 311.1
     - 12.2
     - 3.38
     - 2.03
     - 90.1
     - 328.4
     - 6 (5), 7 (35)
   * - fs
     - 40
     - 705.1
     - 17.0
     - 386.8
     - 9.87
     - 2.92
     - 1.82
     - 108.0
     - 328.8
     - 7 (12), 8 (28)

At tt every sample captured 7 units, so the quantization of design review R3 did not appear there, and the sigma of the DCCRBD delay (14.2 ps) over that of CONV (13.7 ps) is 1.04. Three times the sigma of T over the sigma of CONV is 2.28. At the other corners the samples split between two counts and the sigma ratio at trim 0 rises to 2.3 to 5.2. At ss_hot T spans all 12 forward units in 39 samples, so nothing is injected into the backward path and the DCCRBD never fires within the 4 ns run. In one sample at tt_hot (T of 417 ps) the count also reached 12.

The DCCRBD output trails CONV by a factor of 2.92 to 3.38 untrimmed, and the full trim of 12 units still leaves it at 1.73 to 2.03. The line parts of the halves are not the cause. At m = 3 they add up to 210 ps at tt, 0.34 of the CONV delay of ``timers.sp``, which is about the third of the plan's model. T is longer than the line parts by 117 ps at tt (45 to 172 ps over the corners in ``cascade.sp``), because the start of gates cancels the gate delays of the two stages but not the part that follows the line's slope, the level-sense lag on a slow ramp and the release transient. A replica stub cancels that part too, but it takes the line time with it (section 5). So T is 0.54 of the CONV delay at tt, and 3T alone is 1.6 times CONV.

A trim in whole units takes off at most the backward path, 2k units, so the DCCRBD output cannot come below SAE_i plus the capture delay. SAE_i alone comes 793 ps after the word line at tt (start 466 ps and T 327 ps), 1.30 times the CONV delay. The two cascade stages carry two fixed parts of about 310 ps and 150 ps against the single fixed part of CONV, and their slope-dependent lag adds to both. A slower read does not help within the access row: the line time that a weaker cell adds grows in both timers, while the 1.5 ns access caps the CONV delay near 1.05 ns.

8. Margins against the rows
===========================

The clock-to-data-out budget at tt is estimated from unit delays in the following table. The unit is one NAND2 and one inverter of the TMC, 62 ps forward at tt in ``benches/study/tmc.sp``, and the word-line step is the driver delay in ``timers.sp`` from its input edge to the word line at half the level. The periphery is not built, so its stages are estimates.

.. list-table::
   :header-rows: 1

   * - Stage
     - Estimate (ps)
     - Basis
   * - Clock buffer
     - 62
     - two inverters, one unit
   * - Decoder
     - 124
     - two NAND levels and an inverter, two units
   * - Word-line driver
     - 48
     - measured, input edge to the word line at half the level
   * - Word line to SAE, CONV
     - 612
     - measured, mean of 40 samples at tt (section 7)
   * - SAE buffer
     - 62
     - two inverters, one unit
   * - Sense amplifier
     - 90
     - about one and a half units
   * - Output latch
     - 62
     - one unit
   * - Total with CONV
     - 1060
     - against 1500
   * - Total with the DCCRBD, trim 0
     - 2338
     - against 1500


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
     - With CONV selected, 80.7 mV at ss_hot (the worst) to 108.0 mV at fs, 40 samples at each corner. With the DCCRBD selected, 299 to 346 mV where it fires, since it fires late, and no sense enable at ss_hot.
     - Met with margin on either timer, at the cost of a slow read. The band of 55 to 70 mV that the plan asks for, and with it the catch of the trimmed-TMC fault, is not reached (section 11).
   * - sae_mean_ratio
     - 0.8 to 1.2
     - 2.92 to 3.38 untrimmed and 1.73 to 2.03 at the full trim of 12 units, 40 samples at each corner, no output at ss_hot
     - Out of reach with the planned DCCRBD at 16 rows (section 7 and section 9).
   * - sigma_ratio (goal)
     - at most 0.65
     - 1.04 at tt (14.2 ps over 13.7 ps), three times the sigma of T over that of CONV 2.28, and 2.3 to 5.2 at the other corners
     - Out of reach at this point, since T is 0.54 of the CONV delay and not a third.
   * - clk_to_dout
     - at most 1.5 ns at tt
     - 1.06 ns at tt with CONV selected and 2.34 ns with the DCCRBD untrimmed (table above)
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
     - T of 22 to 68 ps at the seven corners, under one unit of 62 ps, so the TMC has nothing to multiply.
     - ``benches/study/run_study.sh cascade`` (``t_replica_ps``)
   * - 3
     - The weak-read cell at m = 3 in both timers, a start of the cascade's own gates, a 12-unit TMC, release after each control line.
     - Ratio 2.92 to 3.38 untrimmed and 1.73 to 2.03 with the full trim of 12 units, 40 samples at each corner. At ss_hot the TMC overflows in 39 samples of 40 and never fires.
     - ``benches/study/run_study.sh timers``

An exploratory toy of the third point at tt with a VDD-proportional level and a slower TMC reached a ratio of 1.05 at a trim of 10 units, but only because that trim took off the whole backward path, so the TMC multiplied nothing and the timer had become a CCRBD with a longer delay. That point is not a DCCRBD and is not proposed.

The analysis of section 7 puts the row out of reach for a DCCRBD of 12 replica cells on 8-cell halves under the 1.5 ns access of the specification. A ratio of 1 needs the two stages' fixed delays and their slope-dependent lag to be small against the bitline time, and at 16 rows they are as long as the whole CONV delay. To first order, and not run, they stay as they are at 64 rows while the CONV line time grows four times. The row stays pending with the best figure of attempt 3, and the changes proposed for the architecture are in section 10.

10. Proposed changes
====================

The study proposes the following changes to the architecture. A first set was read by one reviewer who had only the plan, this study and the specification, and the reading added the SAE_i reset, the five-inversion release and the high phase (design review table, section 3).

- Each replica precharge is released five inversions after its own control input, not at the clock edge, so that no replica line exceeds the kit's 1.5 V limit at ff_cold.
- SAE_i has an NMOS reset held on by precharge, so that a second read one cycle later starts with the TMC cleared (design review, section 3, C1).
- The clock-high phase of the read bench and the macro outlasts the slowest DCCRBD output, and a timer that has not fired reads the stop time (C2). bl_diff is taken on a second read (C4).
- The replica control line runs on Metal3 over the cell centre, away from the replica bitline.
- The word lines and replica control lines are pulled up from the read level through an NMOS with its gate at VDD.
- The TMC start comes from the cascade's own gates with the replica lines left out, since a stub of the same replica cells holds 95 % of the line time.
- m is set per timer, and the TMC has 12 forward units.
- The sae_mean_ratio row is expected to stay unmet with the planned 16-row DCCRBD. The timers are still built and measured as planned, and the read bench prints the row with its figure.

11. Fault previews
==================

Both read faults were previewed against the clean figures of section 7, without a run of their own, because the clean design already fails the row that each must fail.

- replica_count_cut (the DCCRBD cut to six replica cells) must fail sae_mean_ratio. The clean design fails that row by a factor of 1.73 or more at every corner, so no run can tell the fault from the clean design. It was not run.
- tmc_backward_trimmed (a backward path of N units) must fail bl_diff. With N backward units the output comes k units earlier, which is the output at a trim equal to the capture count. At tt, where every sample captured 7 units, that is the output at trim 7, 1441 ps after the word line on the mean of the 40 samples, where the split averages 305 mV (``timers.sp``). The fault would pass bl_diff and would not be caught at this point.

The plan's rule applies: a preview that passes its row means the operating point is wrong. No point of this study brings the DCCRBD near the CONV delay (section 9), so the catch of both faults is unmet with the mean row.

12. Read-path cost
==================

The cost of a read run was measured on an 820-device stand-in with a switching decoder and a 24-unit timer chain at ss_hot (read-path cost report, sections 6 to 10). A run that stops at its sense-enable edge takes 4.98 s at a 20 ps step limit and 10.37 s at 5 ps, to 2.8 ns. A run to 4.5 ns, the stop time of the replica-count fault, takes 6.69 s and 15.05 s. The bitline split moves 0.12 mV between 20 ps and 2 ps, but the sense-enable time moves 19 ps, so timing figures need a 5 ps step limit or finer. The CI estimate of the plan is 26.9 minutes at 5 ps (36.1 minutes with the 34 % spread), under the 45 minutes asked, and it misses at 2 ps (55.2 minutes, 74.0 with the spread). The study's own timer deck has 751 devices (the 12-unit TMC is 360 of them), and its 280 Monte Carlo runs at a 2 ps step limit to 4 ns took about 35 minutes on six cores, about 45 s a run, on a machine shared with other runs. That is the cost that the read bench must cut by stopping at its edge and a coarser step.

A deck that ends its transient with ``stop when`` keeps its measures under ``signoff``, and a form that measures only when the edge was reached and otherwise prints the stop time gives a figure in both cases with no error (read-path cost report, section 9). The read bench will use that form.

13. Drawn TMC against the study
===============================

The TMC unit and a TMC of 12 forward units are drawn (logic cells and TMC datasheet). Their unit delay on the extracted cells, from ``signoff sim signoff/eritrack.toml tmc --corner C``, is given in the following table against the forward unit of section 6. The chain is a string of eight extracted units joined in the deck, and the unit in place is taken on the capture nodes of a TMC whose SAE_I stays low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Study (ps)
     - Extracted chain (ps)
     - Chain over study
     - In place (ps)
     - In place over study
   * - tt
     - 62.2
     - 72.7
     - 1.17
     - 84.4
     - 1.36
   * - tt_cold
     - 61.8
     - 71.8
     - 1.16
     - 83.0
     - 1.34
   * - tt_hot
     - 63.5
     - 74.7
     - 1.18
     - 86.8
     - 1.37
   * - ss_hot
     - 98.8
     - 117.7
     - 1.19
     - 135.8
     - 1.37
   * - ff_cold
     - 41.4
     - 47.6
     - 1.15
     - 55.2
     - 1.33
   * - sf
     - 61.2
     - 71.4
     - 1.17
     - 82.2
     - 1.34
   * - fs
     - 63.2
     - 73.9
     - 1.17
     - 86.4
     - 1.37

Every corner differs by more than 10 %, and by nearly the same factor, for three reasons that were separated at tt.

- The study's devices of two fingers share their drains, and the drawn cells have each of them as one finger of the same width, whose junction is larger. On the schematic netlist of the drawn cells, where the kit model sizes the junctions, the chain gives 68.8 ps, 1.11 times the study.
- The drawn diffusion columns sit on the 0.41 um slot grid, 0.265 um from the gate, and the unit's own wiring adds 2.5 fF to MID. The extracted chain gives 72.7 ps, 1.06 times the schematic.
- In the TMC each unit drives a link to a unit that is not its neighbour in the row. The forward links carry about 3 fF of extracted wiring and the backward links 2.2 to 4.5 fF, much of it coupling to the SAE_I and N tracks beside them, so the unit in place is 1.16 times the chain. Before the backward units were flipped their links crossing a forward unit carried up to 8.6 fF.

The ratio holds within 0.05 over the corners, so the multiplication and the count keep their form, and only the time scale changes. The study's T of 327 ps at tt is 3.9 units in place against 5.2 in section 6, still above the 3.5 units that the plan asks for, and the untrimmed output of the DCCRBD grows with the unit. The clock-to-data-out estimate of section 8, which counts several stages as one unit of 62 ps, is left as it stands. A shorter forward link needs the forward path on a row of its own, which was not drawn.

14. What was not run
====================

The following were not run or not built.

- The read path cell, the sense amplifier, the periphery and the macro, so every row figure is a netlist-level prediction with ideal clock edges and an ideal precharge drive.
- The timer decks take a source at the generator's settled level of each corner. The generator's droop on the edge, its rise and its 7.4 mV level sigma are not in the timer figures, and the generator's runs were plain ngspice runs with the tool's substitutions, not ``signoff sim``.
- Back-to-back reads in the study decks (the reading of design review, section 3, ran them on copies).
- The 0.9 V stretch point and the crossings of the specification's section on corners.
- The DRBD and CCRBD variants, and the sympy comparison.
- The level-sense trip study over trip points other than the chosen inverter and the 0.15/0.50 um NMOS inverter of the first runs.
- A run of either read fault (section 11).
- Section 4's 1.5 V excursions of the long cell and of the 0.15/0.50 um access were toy decks outside ``benches/study``, and the read-current sigmas of section 2 are plain ngspice runs, not reproduced by a committed deck.

15. Second round: replica lines
===============================

The second round starts every replica line at the line, by the release of its precharge or by the fall of a foot line, with its control line already at the read level. It opens with the cells of the lines and the charge that each part of a line takes, because a half line must carry about half the charge of the CONV line for T to come near a third of the CONV delay (design review, R12 and R14). The lines compared are given in the following table. All are drawn at the weak-read pitch and signed off in drc, lvs and pex (cell datasheet, section 8).

.. list-table::
   :header-rows: 1
   :widths: 16 34 24 26

   * - Lines
     - Replica cell
     - Start
     - Precharge, CONV and half (um)
   * - m3
     - first round, one 0.60/0.80 um access
     - precharge release
     - bitline precharge 0.68 with equalizer
   * - w3
     - one 0.60/0.80 um access
     - precharge release
     - 0.9 and 2.9
   * - f2, f3
     - two or three 0.20/0.80 um fingers around shared bitline contacts
     - precharge release
     - 0.6 and 2.0, 0.9 and 2.9
   * - foot2, foot3
     - the same fingers, sources on FOOT
     - foot fall
     - 0.6 on both, foot pull-down 1.8 and 5.4, 2.7 and 8.1

The figures of this round come from ``signoff sim`` on the extracted cells through ``benches/study/run_study.sh BENCH`` at each corner's generator level, unless a paragraph names another run. The level sense of the new lines is ``level_sense_buffered`` (section 18).

16. Replica current ratio
=========================

The current ratio is the replica cell's current over the data cell's at the start of a read, with every bitline at VDD and every gate at the generator's level (``benches/study/replica_current.sp``). The data cell holds a zero and reads through its access and pull-down. The ratios at each corner are given in the following table. The last two columns are a single 0.20 um access of 0.13 and 0.30 um length, the shorter access that design review R13 rules out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Data cell (uA)
     - m3, one access
     - f2
     - f3
     - 0.20/0.13
     - 0.20/0.30
   * - tt
     - 3.67
     - 2.98
     - 2.14
     - 3.20
     - 0.78
     - 1.66
   * - tt_cold
     - 4.42
     - 3.16
     - 2.16
     - 3.24
     - 0.62
     - 1.50
   * - tt_hot
     - 3.01
     - 2.83
     - 2.12
     - 3.18
     - 1.19
     - 1.91
   * - ss_hot
     - 1.84
     - 3.19
     - 2.11
     - 3.17
     - 0.68
     - 1.64
   * - ff_cold
     - 6.25
     - 2.80
     - 2.17
     - 3.25
     - 0.86
     - 1.67
   * - sf
     - 3.83
     - 3.20
     - 2.14
     - 3.21
     - 0.85
     - 1.66
   * - fs
     - 3.49
     - 2.76
     - 2.13
     - 3.20
     - 0.72
     - 1.66

The fingers hold their ratio within 2.11 to 2.17 and 3.17 to 3.25 over the corners, against 2.76 to 3.20 for the single wide access, because each finger has the data access's width and so its narrow-width threshold. A finger reads about 7 % more than the data access, whose source sits on the storage node 7 to 12 mV above VSS. The foot cell at FOOT = 0 reads as the fingered cell. The short accesses stay under 2 at every corner, so m = 3 cannot come from length, as R13 found. The figures are the same on the schematic netlists, since a DC current does not see the wiring, and ``tests/test_replica_line.py`` holds the schematic ratios at tt in a plain ngspice run of the same deck (2.14 and 3.20 for the fingers, 0.78 and 1.66 for the short accesses).

17. Sag and foot
================

Before a precharge start the control line is up and the replica cells pull on the precharge, so each line sags below VDD. The half line draws three times the current of the CONV line, so its precharge is about three times as wide, and the widths were trimmed on ``benches/study/replica_sag.sp`` at tt until both lines sag alike. The sag at each corner is given in the following table, in mV. The foot columns give the foot's rise at the full replica current, with the precharge held and START high.

.. list-table::
   :header-rows: 1

   * - Corner
     - m3 CONV
     - m3 half
     - w3 CONV / half
     - f2 CONV / half
     - f3 CONV / half
     - Foot, foot2 CONV / half
     - Foot, foot3 CONV / half
   * - tt
     - 46.6
     - 150
     - 45.2 / 45.0
     - 46.1 / 46.1
     - 48.8 / 48.6
     - 5.9 / 5.3
     - 5.7 / 5.1
   * - tt_cold
     - 55.1
     - 183
     - 53.5 / 53.2
     - 51.6 / 51.9
     - 54.9 / 54.6
     - 6.5 / 5.8
     - 6.2 / 5.5
   * - tt_hot
     - 39.3
     - 124
     - 38.1 / 37.9
     - 40.9 / 40.6
     - 43.0 / 42.7
     - 5.9 / 5.3
     - 5.6 / 5.1
   * - ss_hot
     - 36.9
     - 119
     - 35.9 / 35.2
     - 34.5 / 33.4
     - 35.7 / 35.0
     - 4.5 / 4.0
     - 4.3 / 3.9
   * - ff_cold
     - 49.2
     - 157
     - 47.7 / 47.9
     - 51.9 / 52.8
     - 55.3 / 55.7
     - 7.9 / 7.3
     - 7.7 / 7.0
   * - sf
     - 46.8
     - 151
     - 45.3 / 45.2
     - 43.1 / 43.2
     - 45.6 / 45.5
     - 6.3 / 5.7
     - 6.1 / 5.5
   * - fs
     - 44.5
     - 144
     - 43.2 / 42.9
     - 47.7 / 47.4
     - 50.3 / 49.9
     - 5.6 / 5.0
     - 5.3 / 4.8

With the new precharges the half line and the CONV line sag within 4 % of each other at every corner, 33 to 56 mV, which is 7 to 10 % of the swing to the trip of the buffered level sense. The first round's bitline precharge let the m3 half sag three times as far as its CONV line. The foot lines sag by under 0.01 mV before their start, so no current flows before it, and the foot rises by 4 to 8 mV at the full current. ``tests/test_replica_line.py`` holds the schematic sag ratios at tt within 0.9 to 1.1 and the foot line's sag under 1 mV.

18. Level sense
===============

The buffered level sense (sense amplifier datasheet, section 11) has a first stage of a 0.6/0.13 um PMOS over two series 0.15/0.13 um NMOS and a buffer of two inverters. Its figures from ``benches/study/level_sense_trip.sp`` through ``signoff sim`` at each corner (no generator level) are given in the following table against the first round's level sense. C in is the charge that A takes from VDD down to the trip over that swing, with two ``inv_x1`` gates on Y, and the delay runs from A at the trip to Y at half the supply as A falls by half the supply in 300 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip (V)
     - First round trip (V)
     - C in (fF)
     - First round C in (fF)
     - Delay (ps)
     - First round delay (ps)
   * - tt
     - 0.662
     - 0.749
     - 1.78
     - 4.11
     - 196
     - 98
   * - tt_cold
     - 0.652
     - 0.723
     - 1.76
     - 4.07
     - 201
     - 99
   * - tt_hot
     - 0.684
     - 0.799
     - 1.80
     - 4.21
     - 187
     - 97
   * - ss_hot
     - 0.606
     - 0.682
     - 1.70
     - 3.88
     - 279
     - 138
   * - ff_cold
     - 0.729
     - 0.843
     - 1.87
     - 4.42
     - 137
     - 71
   * - sf
     - 0.699
     - 0.786
     - 1.77
     - 4.13
     - 197
     - 99
   * - fs
     - 0.624
     - 0.711
     - 1.78
     - 4.09
     - 194
     - 98

The input takes 0.43 of the first round's effective capacitance but 1.78 fF, not the 1 fF of the plan, because the wiring of A inside the cell adds 0.5 fF to the 1.28 fF of the schematic netlist. The trip is 0.09 V lower at tt, which lengthens the swing of every line alike, and the cell's own delay doubles. The DC trip of the schematic netlist equals the extracted one within 0.1 mV at every corner, which is the second method for the trip. A first stage with a 0.70 V trip needs a 1.0 um PMOS over three series NMOS, about 2.1 fF (sense amplifier datasheet, section 11). The first round's input reads 4.1 fF here against the 5.4 fF of design review R14, whose run is not in the project, so the two methods could not be compared.

19. Charge of the lines
=======================

The charge of each line is taken by the charge method of the data column, on a scale to suit the swing. The precharge is released, the replica cells stay off (RWL low, or FOOT at VDD with RWL at the read level), a known 10 uA current is drawn from the line, and C = I dt / dV over the 0.40 V from 50 mV to 450 mV under VDD. ``benches/study/line_charge.sp`` takes every line with its level sense at each corner, and ``benches/study/line_charge_one.sp`` and ``line_charge_foot.sp`` take one extracted line alone. The hand sum of ``eritrack.charge`` reads the extracted netlist of a line and adds its wiring (every capacitor on RBL), the junction of every drain on RBL from the kit's JUNCAP2 parameters over the same swing, and the gate overlap from the kit's overlap length and oxide. The parts at tt are given in the following table, in fF, with the charge method on the line alone and with its level sense. ``benches/study/line_parts.py`` prints all but the last column, which is ``line_charge.sp`` at tt, and the replica, dummy and precharge columns are the devices whose gate is on RWL, VSS and RPRE_B.

.. list-table::
   :header-rows: 1
   :widths: 16 9 10 10 11 10 10 12 12

   * - Line
     - Wire
     - Replica drains
     - Dummy drains
     - Precharge
     - Hand sum
     - Line alone
     - Hand / line
     - With level sense
   * - m3 CONV
     - 7.37
     - 0.98
     - 2.85
     - 1.15
     - 12.35
     - 12.53
     - 0.99
     - 17.11
   * - m3 half
     - 4.18
     - 2.93
     - 0.41
     - 1.15
     - 8.66
     - 9.11
     - 0.95
     - 13.67
   * - w3 CONV
     - 7.33
     - 0.98
     - 2.85
     - 0.49
     - 11.65
     - 12.41
     - 0.94
     - 14.17
   * - w3 half
     - 4.43
     - 2.93
     - 0.41
     - 1.52
     - 9.29
     - 9.82
     - 0.95
     - 11.58
   * - f2 CONV
     - 7.95
     - 0.51
     - 2.85
     - 0.34
     - 11.65
     - 11.74
     - 0.99
     - 13.50
   * - f2 half
     - 6.23
     - 1.53
     - 0.41
     - 1.06
     - 9.22
     - 9.56
     - 0.96
     - 11.32
   * - f3 CONV
     - 8.38
     - 0.85
     - 2.85
     - 0.49
     - 12.57
     - 13.34
     - 0.94
     - 15.10
   * - f3 half
     - 7.58
     - 2.56
     - 0.41
     - 1.52
     - 12.07
     - 12.55
     - 0.96
     - 14.32
   * - foot2 CONV
     - 8.38
     - 0.51
     - 2.85
     - 0.34
     - 12.07
     - 12.18
     - 0.99
     - 13.94
   * - foot2 half
     - 6.68
     - 1.53
     - 0.41
     - 0.34
     - 8.95
     - 9.28
     - 0.96
     - 11.03
   * - foot3 CONV
     - 8.82
     - 0.85
     - 2.85
     - 0.34
     - 12.86
     - 13.03
     - 0.99
     - 14.84
   * - foot3 half
     - 8.02
     - 2.56
     - 0.41
     - 0.34
     - 11.32
     - 11.81
     - 0.96
     - 13.60

The hand sum lies 1 to 6 % under the charge method on every line. The cause was not isolated. The sum takes the gate edge of each junction as the device width and adds no outer fringe of the gate. ``tests/test_charge.py`` holds the two within 0.85 to 1.15 on the extracted f3 half, foot3 half and w3 CONV lines at tt. The half line over the CONV line, each with its level sense, is given in the following table for every start and m.

.. list-table::
   :header-rows: 1

   * - Corner
     - m3
     - w3
     - f2
     - f3
     - foot2
     - foot3
   * - tt
     - 0.80
     - 0.82
     - 0.84
     - 0.95
     - 0.79
     - 0.92
   * - tt_cold
     - 0.79
     - 0.82
     - 0.84
     - 0.95
     - 0.79
     - 0.92
   * - tt_hot
     - 0.81
     - 0.82
     - 0.84
     - 0.94
     - 0.79
     - 0.92
   * - ss_hot
     - 0.80
     - 0.84
     - 0.82
     - 0.97
     - 0.77
     - 0.90
   * - ff_cold
     - 0.80
     - 0.81
     - 0.81
     - 0.95
     - 0.76
     - 0.88
   * - sf
     - 0.80
     - 0.82
     - 0.84
     - 0.95
     - 0.79
     - 0.92
   * - fs
     - 0.79
     - 0.82
     - 0.84
     - 0.95
     - 0.79
     - 0.92

No line reaches the 0.6 that the plan asks for. ``signoff run signoff/eritrack.toml`` prints the foot2 figure at tt as the stretch row half_line_charge (0.791), which keeps the deck running as the cells change. The best is the foot start at m = 2, 0.76 to 0.79, and the first round's m3 lines stay at 0.80, since the smaller level sense and the equal-sag precharge add about as much to the half as they take away. The table of parts shows why. The wiring of a line is 0.46 fF a row on the CONV line, so the half line's eight rows carry more than half of the CONV line's wiring once the replica cells add their own. At m = 3 the drains of the replica cells (RWL) and the dummy cells (VSS) come to about the same total on both lines, 3.3 to 3.8 fF, because six replica cells of m = 3 have the junction and overlap of about 14 data-width drains. At m = 2 the half's drains are 1.9 fF against 3.4 fF. The level sense and the precharge then add the same or more to the half line.

The fingers do not pay at this access length. Sharing a bitline contact saves about 0.06 fF of junction and overlap a cell at m = 3, and the Metal1 track that joins the inner contact to the bitline, across 2.5 um of the cell and past the RWL poly bar, adds 0.5 fF of wiring a cell (about 0.2 fF of it to RWL). The f3 half therefore carries more charge than the w3 half. Two attempts at a shorter route were extracted on the single cell and discarded: the BL track moved up to 2.80 um (more wiring to VDD) and the RWL contact's Metal2 pad turned along the bar with the track at 2.10 um, which saved 0.05 fF a cell and is the drawn cell.

By arithmetic on the tt parts above (not run), the foot2 half without its two dummy rows would carry about 9.5 fF with its level sense, 0.68 of the foot2 CONV line. That half line, and a replica cell at m = 3 whose wide access is tied to a foot, are left to the next part of the second round with the timers, since a half line of six rows changes the plan's 8-cell halves.

20. What the second round has not run yet
=========================================

The following were not run in this part of the second round.

- The timers themselves with these lines, the start edge, the TMC and the trim (the next part of the second round), so no figure of this part is a delay.
- Mismatch of any of these benches, and their crossings.
- A foot cell with the first round's wide access, and half lines without their dummy rows.
- The charge of the foot line itself and the load of START on the foot driver.
- Abutment of the buffered level sense under a column, beyond the drc of the single cell.
