======================================
Eritrack read timing study
======================================

1. Design point
===============

The study picks a weak-read data cell, a lowered read word-line level from a drawn generator, and the replica, level-sense and TMC sizes that steps 3 and 4 draw. It measures every stage of the CONV and DCCRBD timers at netlist level on the extracted columns, at the seven corners of the specification. The first round's point is given in the following table. Sizes are W/L in um. The second round (sections 15 to 29) replaces its replica lines, start, level sense, TMC and trim with the point of section 24.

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

Since the drawn ``tmc_unit`` took the name of the study's unit, ``signoff sim`` runs the extracted cell wherever a study deck instantiates ``tmc_unit``, and the study's capture NAND of ``tmc_parts.sp`` is now named ``nand2_capture`` so that the decks still run beside the drawn cell of the same name. The first round's TMC figures (sections 6 and 7) were made before that. Rerun at tt through ``signoff sim``, ``tmc.sp`` gives 72.7 ps forward and 74.7 ps backward (62.2 and 62.5 ps in section 6, which a plain ngspice run of the study netlist still gives), and ``timers.sp`` gives a CONV delay of 606 ps, T of 331 ps, a capture count of 6, 1948 ps at trim 0 and a ratio of 1.70 at trim 12 (section 7: 609 ps, 327 ps, 7, 1887 ps and 1.85). The first round's tables are left as they were run.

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

20. What the first part of the second round did not run
=======================================================

The following were not run in the first part of the second round, the replica lines. The timers follow in section 21.

- Mismatch of the line benches, and their crossings.
- A foot cell with the first round's wide access, and half lines without their dummy rows.
- The charge of the foot line itself and the load of START on the foot driver.
- Abutment of the buffered level sense under a column, beyond the drc of the single cell.

21. Second round: timers started at the line
============================================

``benches/study/timers_line.sp`` holds the CONV and DCCRBD timers of the revised plan on the drawn, extracted cells, beside the read column, with the parts that are not drawn yet built from the project's logic cells in ``benches/study/line_timer_parts.sp``. The clock passes an ``inv_x2`` and an ``inv_x8``. The first inverter raises the three replica control lines to the read level through their drivers (an ``inv_x2`` on a 2/0.13 um NMOS pull-up from the read level, gate at VDD, and a 0.5/0.13 um pull-down) and holds the reset of SAE_i. The second enables the row decoder, a ``nand3_x1`` on two predecoded lines of ``nand2_x1`` and ``inv_x1`` with the enable inputs of fifteen more row gates on its line, and releases the data precharge. The decoded edge drives the word-line driver (the same driver as the control lines, with the gates of fifteen more cells on its line) and, through an ``inv_x4``, the start edge. The start edge frees the CONV line and the upper half and enters the TMC. The upper level sense starts the lower half directly, and the lower level sense, ``level_sense_buffered_reset``, gives SAE_i. The read column is ``column16_wr`` with one idle ``sense_amp`` and two write-driver drains on its bitlines. Every run starts from ``uic`` with the clock edge at 400 ps and stops once the untrimmed DCCRBD output has fired, and a TMC that never fires reads the stop time of 8 ns at every trim.

The deck's parameters are given in the following table. The default values are the point chosen in section 24.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Parameter
     - Values
     - Default
   * - ``level``
     - read level, the generator's settled level at each corner (``run_study.sh``)
     - 0.548 V
   * - ``foot``
     - 0 starts the lines by the release of their precharge (``*_f2``, ``*_f3``), 1 by the fall of a foot line (``*_foot2``, ``*_foot3``), with the precharge released on the same edge
     - 0
   * - ``m``
     - 2 or 3 fingers a replica cell
     - 2
   * - ``chain``
     - 0 the drawn one-row ``tmc`` (12 forward units), 1 a string of 16 forward units of the extracted ``tmc_unit`` with no wiring between them, 2 the same string with one backward unit a forward unit (section 26)
     - 1
   * - ``buffer``
     - 1 puts an ``inv_x2`` and an ``inv_x8`` between SAE_i and the TMC, and a copy of them between the start edge and the TMC into the SAE_I inputs of 36 units, 0 drives the TMC from SAE_i and the start edge directly
     - 0
   * - ``offset``
     - start offset before the TMC: 0 none, 1 to 3 a pair of ``inv_x1``, ``inv_x2`` or ``inv_x4``, 4 a ``nand2_x1`` and an ``inv_x1``, 5 a pair of ``inv_x1`` whose middle node also drives an ``inv_x2``
     - 5

The deck prints, from the clock edge at half VDD, the word line at half its level, the start edge, the CONV sense enable and its delay from the word line, and from the start edge the upper level sense and SAE_i (T). It prints the interval that the TMC sees, the capture count, the unit in place (between the first and the last captured node) and the interval over the unit. At each start-depth trim d from 0 to 2N - 2 (N - 2 for the string of chain 2) it prints the DCCRBD output, its ratio to the CONV delay from the clock and from the word line, and the split of the read column at it. It also prints each line's first 100 mV after its start, the line's level when its level sense fires, and the peak and the sag before its start of every replica line. ``benches/study/timer_summary.py`` sums up the runs of every corner at one trim, 2k - 2 at the lowest capture count of every corner and sample unless it is given.

The sae_mean_ratio row takes the DCCRBD delay over the CONV delay as the read bench will print them, from the clock edge (the sae_ps figures of the specification are clock to sense enable). The same ratio from the word line, which leaves out the clock buffer and the decoder, is printed beside it and is 0.23 to 0.31 higher at the chosen point.

22. Start by precharge release or by foot line
==============================================

Both starts of the plan were run on the drawn lines at m = 2, with the drawn one-row TMC, the SAE_i buffer and its copy, and no start offset (``benches/study/run_study.sh timers_line --at foot=F --at chain=0 --at buffer=1 --at offset=0``, nominal at each corner). The figures are given in the following table. The first 100 mV is the time from the start edge until the line is 100 mV under VDD, and the fire level is the line's level when its level sense crosses half VDD.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Corner
     - CONV from word line, release / foot (ps)
     - T, release / foot (ps)
     - CONV first 100 mV, release / foot (ps)
     - Upper first 100 mV, release / foot (ps)
     - Fire level, CONV / upper (V)
     - Capture count, release / foot
     - Peak, release / foot (V)
     - Sag, release, CONV / upper / lower (mV)
   * - tt
     - 732 / 938
     - 652 / 870
     - 65 / 211
     - 28 / 121
     - 0.43 / 0.20
     - 8 / 11
     - 1.227 / 1.245
     - 40.2 / 39.4 / 24.5
   * - tt_cold
     - 656 / 863
     - 630 / 886
     - 55 / 203
     - 30 / 124
     - 0.38 / 0.17
     - 8 / 11
     - 1.224 / 1.243
     - 41.7 / 33.3 / 30.5
   * - tt_hot
     - 818 / 1031
     - 699 / 895
     - 86 / 234
     - 33 / 127
     - 0.49 / 0.27
     - 9 / 11
     - 1.230 / 1.245
     - 35.2 / 37.8 / 18.0
   * - ss_hot
     - 1371 / 1705
     - 1216 / 1573
     - 156 / 394
     - 72 / 211
     - 0.38 / 0.20
     - 9 / 12
     - 1.101 / 1.118
     - 27.8 / 22.9 / 14.8
   * - ff_cold
     - 442 / 579
     - 391 / 526
     - 34 / 128
     - 12 / 75
     - 0.49 / 0.23
     - 8 / 10
     - 1.353 / 1.369
     - 48.8 / 55.4 / 28.0
   * - sf
     - 697 / 903
     - 669 / 924
     - 76 / 225
     - 42 / 132
     - 0.46 / 0.25
     - 9 / 11
     - 1.223 / 1.241
     - 31.1 / 21.1 / 20.4
   * - fs
     - 792 / 1002
     - 671 / 862
     - 64 / 208
     - 20 / 114
     - 0.40 / 0.17
     - 8 / 10
     - 1.231 / 1.247
     - 44.0 / 53.3 / 25.1

A replica cell tied to a foot line conducts only once FOOT has fallen under the read level less a threshold, so every foot-started line waits for most of the foot's fall. The CONV line then takes 128 to 394 ps for its first 100 mV against 34 to 156 ps after a release, and the halves 75 to 211 ps against 12 to 72 ps. T is 862 to 1573 ps with the foot against 391 to 1216 ps with the release, and the foot-started CONV delay lies at 938 ps from the word line at tt, over the plan's window of 650 to 800 ps. The foot lines carry less charge (section 19), which does not make up for the wait. The lines are therefore started by the release of their precharge. The released lines sag 15 to 55 mV before their start at the nominal points, and the lower half less than the others, since its control line has risen with the others but its release comes a half-line later and its precharge holds it meanwhile. The foot lines stand 13 to 29 mV over VDD at their start, since the control line's push is held by a 0.6 um precharge only, and peak at 1.369 V (ff_cold). No line exceeds 1.5 V.

The level senses fire well under their DC trip (section 18). The CONV level sense fires with its line at 0.38 to 0.50 V, and the half-line level senses, on a steeper ramp, at 0.16 to 0.27 V, so each level sense adds about a third of the swing to its line's time. ``benches/study/level_sense_ramp.sp`` gives the same at tt for a line falling at 1 and 4 V/ns: the drawn cell fires at 0.405 V and 0.072 V, and a first stage of a 2 um PMOS over one 0.15 um NMOS fires at 0.503 V and 0.232 V. The wider first stage adds about 1.6 fF of gate to each line by hand (not run), about the charge it would save on the halves, and was not taken.

23. TMC unit and the fixed part of the output
=============================================

The drawn one-row ``tmc`` gives a unit of 82.5 to 88.3 ps in place at the nominal points of section 22 (56.1 and 135.2 ps at ff_cold and ss_hot), and the string of extracted units 71.0 to 74.7 ps (47.7 and 117.2 ps at ff_cold and ss_hot, means of the Monte Carlo runs of section 24). The string stands in for a TMC in two rows with short links, and the point needs its unit, since the drawn one-row TMC lengthens every unit of the output by about 17 %. The string has 16 forward units, because at ss_hot its samples capture up to 11 and the drawn TMC has 12.

The SAE_i buffer and its copy into the SAE_I inputs of 36 units took 129 to 304 ps and 101 to 243 ps (section 22's runs). The buffer's delay appears once in the output, since T is taken between the two buffers' outputs. Without the buffers the lower level sense drives the SAE_I inputs of the 48 units of the string directly. T then grows from 652 to 750 ps at tt, so the output gains about 90 ps at tt, and the point takes no buffer. The capture, injection and output gates of the TMC stay as drawn. At the point of section 24 the untrimmed output follows SAE_I by 2k units and 3.9 to 4.2 units more (the TMC bench's out_excess, 2.7 units at tt with sharp edges). With a trim above 2k the backward nodes over the front fall as SAE_I arrives, and the output fires at its floor, 155 ps (ff_cold) to 401 ps (ss_hot) after SAE_I, 246 ps at tt. At the floor the ratio is 1.18 (tt_hot) to 1.30 (tt_cold) on the means of the corners, so even a trim that takes off the whole backward path leaves the mean over 1.2 at five corners of seven, all but tt_hot and ss_hot.

The deck takes the output at trim d from the backward node d units before the end, plus the output gate, as the drawn TMC's trim does (logic cells and TMC datasheet, section 1). As a second method for the unit and the trim, the TMC bench's chains of extracted units (datasheet, section 4) give 72.7 ps forward and 74.7 ps backward at tt, and the 40 samples at tt give 72.0 ps forward in place and 74.3 ps a unit of trim (the output at trim 0 less that at trim 14, over 14).

24. Chosen point, offset and trim
=================================

The point chosen for the timer blocks of step 4 is given in the following table. It is the best of the attempts of section 25, and it does not meet the mean row.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Choice
     - Cells
   * - Read level
     - the generator's level at each corner (548 mV at tt), unchanged
     - ``read_level``
   * - Lines and m
     - replica cells of two 0.20/0.80 um fingers (m = 2.11 to 2.17), CONV with 2 and each half with 6
     - ``column16_conv_wr_f2``, ``rbl_half_wr_f2``
   * - Start
     - release of the replica precharge (0.6 um CONV, 2.0 um half) by the start edge, the lower half by the upper level sense
     - study netlist (``inv_x4`` on the decoded edge)
   * - Level sense
     - ``level_sense_buffered``, with the reset on SAE_i
     - ``level_sense_buffered``, ``level_sense_buffered_reset``
   * - SAE_i and START buffers
     - none, SAE_i and the start edge drive the TMC directly
     -
   * - TMC
     - 16 forward and 32 backward units of ``tmc_unit`` with short links, 72 ps a unit at tt
     - to be drawn in two rows (step 4)
   * - Start offset
     - a pair of ``inv_x1`` whose middle node also drives an ``inv_x2``
     - study netlist
   * - Start-depth trim d
     - 14 units, 2k - 2 at the lowest capture count of 8 (ff_cold)
     - compiler parameter

The start offset was chosen at tt, where the interval over the unit plus the TMC's own half-unit offset should lie in the middle of a unit. The nominal runs at tt (``signoff sim signoff/eritrack.toml timers_line --corner tt --at level=0.548 --at offset=N``) are given in the following table. A pair of inverters moves the interval by about one unit, which leaves T near a unit edge, and the pair with a gate load on its middle node puts it mid-unit.

.. list-table::
   :header-rows: 1

   * - Offset
     - Interval (ps)
     - Interval over the unit
     - Capture count
   * - none
     - 749.4
     - 10.25
     - 11
   * - ``inv_x1`` pair
     - 679.3
     - 9.34
     - 10
   * - ``inv_x2`` pair
     - 688.6
     - 9.55
     - 10
   * - ``inv_x4`` pair
     - 686.8
     - 9.53
     - 10
   * - ``nand2_x1`` and ``inv_x1``
     - 674.6
     - 9.19
     - 10
   * - ``inv_x1`` pair, ``inv_x2`` load
     - 648.0
     - 9.01
     - 9

The chosen point was run with 40 samples at each corner, seeds 1 to 40 (``benches/study/run_study.sh timers_line --samples 40``), and summed up by ``benches/study/timer_summary.py``, which set the trim at 14 units from the lowest capture count of 8 at ff_cold. The figures are given in the following table. Delays are means over the samples, from the clock edge unless the column says otherwise. The ratio is the mean of the per-sample ratio, with the least and greatest sample, and the splits of the read column are the mean minus 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 8 8 9 9 7 8 10 12 8 8 8 7 7

   * - Corner
     - CONV from word line (ps)
     - CONV, mean / sigma (ps)
     - T, mean / sigma (ps)
     - Unit (ps)
     - T over the unit
     - Capture counts (samples)
     - Ratio at trim 14, mean [least, greatest]
     - Ratio from the word line
     - Split at CONV SAE (mV)
     - Split at DCCRBD SAE (mV)
     - Worst peak (V)
     - Worst sag (mV)
   * - tt
     - 725
     - 1056 / 22.1
     - 750 / 9.4
     - 72.0
     - 9.01
     - 9 (39), 10 (1)
     - 1.534 [1.448, 1.701]
     - 1.777
     - 76.7
     - 171.9
     - 1.229
     - 43.6
   * - tt_cold
     - 650
     - 979 / 21.5
     - 717 / 11.0
     - 71.0
     - 8.69
     - 9 (40)
     - 1.604 [1.524, 1.683]
     - 1.911
     - 73.1
     - 186.6
     - 1.225
     - 46.6
   * - tt_hot
     - 813
     - 1154 / 22.3
     - 809 / 9.2
     - 74.7
     - 9.43
     - 9 (19), 10 (21)
     - 1.534 [1.388, 1.649]
     - 1.759
     - 70.0
     - 149.6
     - 1.232
     - 39.3
   * - ss_hot
     - 1360
     - 1900 / 44.4
     - 1360 / 19.7
     - 117.2
     - 10.18
     - 10 (21), 11 (19)
     - 1.644 [1.492, 1.774]
     - 1.901
     - 69.5
     - 165.8
     - 1.102
     - 31.1
   * - ff_cold
     - 438
     - 658 / 12.5
     - 459 / 5.2
     - 47.7
     - 8.25
     - 8 (26), 9 (14)
     - 1.468 [1.335, 1.617]
     - 1.704
     - 83.9
     - 170.3
     - 1.355
     - 57.2
   * - sf
     - 691
     - 1035 / 20.8
     - 751 / 11.2
     - 71.4
     - 9.05
     - 9 (23), 10 (17)
     - 1.624 [1.489, 1.754]
     - 1.936
     - 67.3
     - 168.9
     - 1.224
     - 34.9
   * - fs
     - 786
     - 1107 / 24.9
     - 786 / 9.6
     - 73.8
     - 9.31
     - 9 (24), 10 (16)
     - 1.550 [1.409, 1.695]
     - 1.776
     - 79.2
     - 176.2
     - 1.233
     - 55.4

The DCCRBD output lies at 1.47 to 1.64 times the CONV delay on the means, against the row's 0.8 to 1.2. T is as long as the CONV delay from the start edge (0.97 to 1.06 of it on the means), because each half with its level sense takes 0.41 to 0.49 of the CONV line with its level sense. The line parts of a half are about 0.28 of the CONV line's (0.84 of its charge at three times its current), and each level sense adds its lag on top, once to CONV and twice to T. At a trim of 2k - 2 the output is SAE_I plus two units plus the TMC's gates, so the ratio cannot come under about the floor of section 23 plus two units, and the corners whose count lies above the lowest add two units for each count.

The sigma ratio at tt is 1.73 (DCCRBD sigma 38.1 ps at trim 14 over CONV sigma 22.1 ps), with 39 samples at 9 units and one at 10. Among the 39 samples of count 9 it is 1.37. T alone has a sigma of 9.4 ps, 0.42 of the CONV sigma, so the spread comes from the TMC. Among those samples the output at trim 14 follows SAE_I by 536 to 664 ps (sigma 22.6 ps), and the later outputs are those whose interval lies nearer the next unit edge (8.8 to 9.3 units), so the capture resolves more slowly the nearer the front is to an edge, as the logic cells and TMC datasheet (section 4) found within a few ps of an edge. The sample at count 10 had an interval of 9.01 units: its ninth capture node fell 16.5 ps after SAE_I crossed half VDD and its tenth node still fell, 107 ps after SAE_I. SAE_I rises from the level sense into the inputs of 48 units with no buffer, and the capture is therefore not decided by the interval alone. The cause was not isolated by a run. At the other corners the samples split between two counts, except at tt_cold (all at 9, sigma ratio 0.91).

With CONV selected the split at the sense enable is 67.3 mV (sf) to 83.9 mV (ff_cold) as the mean minus 3 sigma, inside the plan's band of 55 to 70 mV at the worst corner. With the DCCRBD selected it is 149.6 to 186.6 mV, since the DCCRBD fires late. No line exceeds 1.355 V (ff_cold). The worst sag before a start is 57.2 mV (ff_cold, the upper half), over the 50 mV of design review R12, and 55.4 mV at fs. At the nominal points the sag stays at or under 55.4 mV (section 22).

25. Attempts at the mean row, second round
==========================================

The second round made three attempts at the sae_mean_ratio row, numbered on from the first round's three (section 9). Each is given in the following table with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 8 40 26 26

   * - Attempt
     - Point
     - Result
     - Run
   * - 4
     - The revised plan's point on the drawn cells. Lines of m = 2 started at the line by precharge release or foot line, the drawn one-row TMC of 12 units, the SAE_i buffer and its copy, no start offset.
     - Release: 1.49 to 1.73 at trim 14 (2k - 2 at the lowest nominal count of 8), 2.59 to 2.85 untrimmed. Foot: 1.41 to 2.49 at trim 18, the CONV delay over the window at tt (938 ps), and all 12 units captured at ss_hot. Nominal runs.
     - ``run_study.sh timers_line --at foot=F --at chain=0 --at buffer=1 --at offset=0`` (section 22)
   * - 5
     - The fixed part cut. Release, m = 2, a string of 16 extracted units (72 ps), no buffers, a start offset that centres T in its unit at tt, one trim from 40 samples at every corner.
     - 1.47 (ff_cold) to 1.64 (ss_hot) at trim 14, 40 samples a corner. Sigma ratio 1.73 at tt.
     - ``run_study.sh timers_line --samples 40`` (section 24)
   * - 6
     - The levers of the window on attempt 5: a lower read level at tt, and m = 3 at every corner.
     - Level: at 0.530 V the CONV delay is 806 ps from the word line, at the top of the window, and the ratio 1.32 at that run's own 2k - 2 (trim 18), 1.59 at trim 14. At 0.515 V, 881 ps, over the window, 1.28 and 1.65. m = 3: the CONV delay is 564 ps from the word line at tt, under the window, and the ratio 1.59 to 1.82 at trim 14. Nominal runs.
     - ``signoff sim signoff/eritrack.toml timers_line --corner tt --at level=L`` for L of 0.530 and 0.515, ``run_study.sh timers_line --at m=3``

The best figure is that of attempt 5, 1.47 to 1.64, and no lever within the window brings it under 1.2. A lower read level lengthens the lines against the gate delays, but the CONV delay reaches the top of the window at 0.530 V at tt, and the count grows with T, so at the one trim of every corner the ratio rises (1.59 at trim 14 against 1.53 at the chosen level). m = 3 shortens every line time against the level-sense lag and the TMC's gates, which raises the ratio. The analysis of section 24 sets the bound. At 16 rows T is as long as the CONV delay, since the two level senses of the cascade each add the lag that CONV pays once, and at the TMC's floor the output still lies 1.18 to 1.30 times the CONV delay. The row stays pending with the best figure of attempt 5.

26. Fault previews
==================

Both read faults were previewed at the chosen point and its trim of 14 units, each with 40 samples at the one corner of its row where the clean margin is smallest.

The replica count cut (three replica cells a half) was run at ss_hot, where the clean mean ratio is greatest (1.644), by ``benches/study/preview_cut.py ss_hot 0.5108 --samples 40``. The script draws ``rbl_half_wr_f2`` with three replica cells on a copy of the cells in ``build/preview`` and runs the same deck on that copy. T grows from 1360 ps to 1915 ps on the mean, the samples capture 14 to 16 units, and 8 samples fill all 16 forward units, never fire within the 8 ns run and read the stop time. The mean ratio at trim 14 is 2.80 against 1.64 clean, so the copy fails the mean row by far. The clean design fails the row too, so at this point the row does not tell the fault from the clean design, as in the first round (section 11).

The backward path cut to one unit a forward unit was run at tt_hot, where the clean split at the DCCRBD sense enable is least (149.6 mV as the mean minus 3 sigma), with the string TMC of that form (``signoff sim signoff/eritrack.toml timers_line --corner tt_hot --at level=0.5097 --at chain=2 --samples 40``). Every sample captured 9 units but one (8), so the trim of 14 lies above k and the faulty copy fires at its floor, as design review R15 found. Its split is 115.3 mV on the mean against 192.9 mV clean, 0.60 of it, and 91.4 mV as the mean minus 3 sigma, so the copy passes the bl_diff row and the fault is not caught there. Its ratio is 1.13, inside the mean row's band, which the clean design misses. The clean worst corner lies at 149.6 mV, far above the 60 mV under which R15 expects a catch, so the fault stays a listed miss at this point with this analysis. The trim was set by the mean row and not by the fault.

27. Clock to data-out
=====================

The clock-to-data-out time at tt with the DCCRBD selected is estimated from measured stages in the following table. The clock buffer, decoder and word-line driver are the stand-ins of ``line_timer_parts.sp`` in the timer runs (means of section 24). The stages after the sense enable come from ``benches/study/access_stages.sp`` at tt: an ``inv_x4`` and four ``inv_x8`` in parallel drive the SAE inputs of 16 drawn sense amplifiers with 50 mV at their inputs, the first amplifier's Q feeds a ``latch_x1`` open while SAE is high, and an ``inv_x2`` and an ``inv_x8`` drive the output. The TSEL mux is not modelled beyond an ``inv_x2`` load on each sense enable.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Stage
     - Delay (ps)
     - Run
   * - Clock edge to the word line at half its level
     - 330
     - timers_line, mean of 40 samples
   * - Word line to the DCCRBD sense enable at trim 14
     - 1288
     - timers_line, mean of 40 samples (1618 ps from the clock)
   * - SAE buffer into 16 sense amplifiers
     - 180
     - access_stages
   * - Sense amplifier, SAE to Q at 50 mV
     - 264
     - access_stages (265 ps in the sense amplifier datasheet, section 6)
   * - Output latch, D to Q
     - 129
     - access_stages
   * - Output driver
     - 105
     - access_stages
   * - Total with the DCCRBD
     - 2296
     - against 1500, and 2182 with a sense amplifier of 150 ps
   * - Total with CONV
     - 1734
     - CONV sense enable at 1056 ps from the clock, and 1620 with a sense amplifier of 150 ps

The row fails with either timer at this point. Beside the DCCRBD's lateness, the stand-ins of the periphery take 744 ps (clock buffer, decoder and word-line driver 330 ps, SAE buffer 180 ps, latch and driver 234 ps) against the plan's 450 ps. Their sizes were not optimised here, and the periphery of step 5 is drawn against that budget.

The sense amplifier of these runs is the cell before its repair. The repaired cell (sense-amplifier datasheet, sections 6 and 12) takes 199 ps from the buffered SAE at tt, its SAE buffer 197 ps, and the stages after SAE 613 ps against 678 ps, so the estimate falls to about 2.24 ns with the DCCRBD and 1.67 ns with CONV. Its larger input leaves the nominal CONV split at 0.90 to 1.10 of the figures here; the 40-sample runs of section 24 were not repeated.

28. Margins of the second round
===============================

The predictions of the second round for each binding row and for the limits of the plan are given in the following table. They come from the runs of sections 24 to 27, on extracted cells with study stand-ins for the periphery, the TMC in two rows and the level source.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Row
     - Limit
     - Prediction
     - State
   * - bl_diff
     - mean minus 3 sigma at least 50 mV
     - 67.3 mV (sf) to 83.9 mV with CONV selected, 149.6 to 186.6 mV with the DCCRBD at trim 14
     - Met on either timer by prediction, by 17 mV at the worst corner with CONV.
   * - sae_mean_ratio
     - 0.8 to 1.2
     - 1.47 (ff_cold) to 1.64 (ss_hot) at trim 14, 40 samples a corner
     - Out of reach after three attempts of this round (section 25).
   * - sigma_ratio (goal)
     - at most 0.65
     - 1.73 at tt, 1.37 over the 39 samples of one count, T alone 0.42
     - Unmet at this point, by the TMC's capture spread (section 24).
   * - clk_to_dout
     - at most 1.5 ns at tt
     - 2.30 ns with the DCCRBD and 1.73 ns with CONV, from measured stages
     - Unmet at this point (section 27).
   * - Replica line peak
     - under 1.5 V on every node
     - 1.355 V at ff_cold
     - Met with 145 mV.
   * - Sag before the start
     - within 50 mV of VDD (design review R12)
     - 57.2 mV at ff_cold and 55.4 mV at fs in the worst sample, 55.4 mV at the nominal points
     - Missed by 7 mV. The precharge widths were set at tt for equal sag (section 17).
   * - read_level_band
     - 500 to 600 mV
     - the generator's own level, unchanged
     - The band rows stand as they are.

29. What the second round did not run
=====================================

The following were not run in the second round.

- The timer deck at the crossings of the specification's corners, and at the 0.9 V stretch point.
- The drawn generator in the timer deck. The deck takes an ideal source at the generator's settled level of each corner, so its droop under the drivers, its rise and its level sigma of 7.4 mV are not in the timer figures.
- Back-to-back reads. The SAE_i reset is in the deck but a second read was not run.
- The TSEL mux, and the SAE line of the macro in the timer deck (the stages after the sense enable were run apart, section 27).
- The TMC in two rows. The string of units has no wiring between units, and its SAE_I reaches the inputs of all 48 units. A SAE_I that reaches only the forward capture inputs, with a buffer or a sharper edge, was not run, so the cause of the capture spread of section 24 was not isolated.
- A half line of six rows with no dummy cells, estimated at 0.68 of the CONV charge (section 19), because it changes the plan's 8-cell halves.
- The fault previews at other corners, and either fault on the sign-off (step 4 and step 6).
- The DRBD and CCRBD variants.
