=====================================
Eritrack design review table
=====================================

1. Findings on the plan
=======================

The plan was read against concrete failing cases before design work started. The table below gives each finding (R1 to R11 of the plan's review, R9 to R11 from its revision), its severity, the fix taken into the plan and the test or run that covers it. A finding whose part is not built yet names the step of the plan that builds its test.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fixed delays of the cascade (the pushed charge of the replica gates, the level-sense lag on a slow ramp, the upper inverter) were multiplied by the TMC and gave a mean ratio of 3.3.
     - high
     - The TMC start comes from a replica stub with the same replica cell and level-sense inverter. The access length is bounded so that the pushed charge stays under a tenth of a phase and no node exceeds 1.5 V.
     - Not built yet. The timing study (step 2), the timer bench (step 4) and the replica line peaks of the read bench (step 6).
   * - R2
     - The selected SAE closed the enable of the replica lines, so the other timer never tripped and every run under the trimmed-TMC fault was void.
     - high
     - Replica control lines, replica precharge and the TMC follow CLK only. The replica column carries its own precharge with its own gate (RPRE_B of the CONV column), apart from the data precharge.
     - Not built yet. A read run with DCCRBD leading CONV by 25 % (step 6).
   * - R3
     - One sample of 40 in the next TMC capture count adds about 20 ps to the sigma and breaks the sigma ratio.
     - high
     - The read bench prints the capture count, and a start-depth trim centres the typical capture at least 4 sigma(T) from a unit edge.
     - In part. The drawn TMC has the half-unit start offset (its count is T over the unit rounded, within 0.04 units at tt, with sharp START and SAE_I edges) and prints its capture count on the TMC bench, where the tmc_count row holds it at all seven corners. With SAE_I from the buffered level sense the count is one unit higher at most corners (logic cells and TMC datasheet, section 1). The read bench's count over 40 samples is not built yet (step 6).
   * - R4
     - With a replica cell equal to the data cell the differential at SAE is at least 130 mV, and the trimmed TMC still passed.
     - high
     - The replica strength ratio m is a compiler parameter. The replica cell widens its access to m times the data width at the data cell's length, in the data cell's footprint, for m from 1 to 3.
     - The generator tests of m at 1 and 3 and the refusal of 0, 4 and non-integers. The tmc_backward_trimmed patch is drawn and caught on the TMC bench's tmc_output row. The bl_diff row and the fault's aim at it are not built yet (step 6).
   * - R5
     - A full-macro read took 17 to 24 s, so each read fault took 80 to 110 minutes on one core.
     - high
     - The Monte Carlo rows run on the read path cell, from .ic with uic, at 4 s a run or less.
     - Not built yet. The read_full comparison test and the CI time of each landing (step 6). Issue 4, case 3 below measures the run cost now.
   * - R6
     - Ten TMC units of 62 ps gave a clock to data-out of about 2.36 ns against 1.5 ns.
     - high
     - T is 4 to 5 units at tt, and the cell current and N follow from that cap.
     - Not built yet. The clk_to_dout row and the timing study (steps 2 and 5). The drawn unit is 84 ps in place at tt against the study's 62 ps (read timing study, section 13), which lengthens the DCCRBD path.
   * - R7
     - One input device shrunk to minimum gave a smaller offset sigma, and a narrow bisection gave a void measure.
     - high
     - The input pair has a low W/L and a large area, and the offset search spans the full input range of both signs.
     - The offset bench spans plus and minus VDD and prints the span end where no flip is found (``benches/offset.sp``). ``tests/test_sense_amp.py`` finds a flip at 358 mV with the BL fingers shrunk to 0.15/0.13 um and the span end of 1200 mV with them tied off. The shrunk fault confirmed the case on the drawn cell: its sigma stays under 15 mV at the one corner of its rows, ff_cold before the amplifier's repair and tt_hot after it, so the fault sa_input_shrunk on the one-corner sigma row is not caught and stays pending, while sa_input_shrunk_mean on the one-corner mean row is caught (sense amplifier datasheet, section 9).
   * - R8
     - A slow start copy and a lower-half control line that took 2.3 to 3.7 ns to discharge let the next read start with replica cells on.
     - medium
     - The start stub switches on the same edge as the real level-sense inverters, and the lower control line has an NMOS reset held on by precharge.
     - Not built yet. Back-to-back read runs of the timer bench at ss_hot (step 4).
   * - R9
     - A longer access pushed more of its channel charge onto the bitline than the first time scale allowed for, and six 2 um replica gates lifted a half replica line over the kit's 1.5 V limit.
     - high
     - The weak read comes from a lowered read level with a shorter access (0.20/0.80 um), and the development time counts the push, t_dev = (C_BL dV + Q_push) / I_cell. The replica control line moved from Metal2 beside the replica bitline to Metal3 over the cell centre, which cut their coupling from 2.41 fF to 0.57 fF a half line. The study also releases each replica precharge after its own control line has risen, so the push goes into VDD.
     - The timing study, sections 2 and 4 (``benches/study/data_column.sp`` and ``benches/study/cascade.sp`` at the seven corners): push, Q_push and the peak of every line. ``tests/test_timing.py`` holds the development time against the hand formula. The read bench's peak figures are not built yet (step 6).
   * - R10
     - A one-stage start stub leaves the second stage's fixed delay in T, where the TMC triples it.
     - high
     - The plan's two-stage stub of the same replica cells was built and measured. It holds the fixed delays, but also 86 to 95 % of the line time, because the replica drains, the level-sense input and the precharge are most of a half line's load, so T falls under one unit. A start made of the cascade's own gates with the replica lines left out is proposed instead (timing study, sections 5 and 10), and the reading of that change is in section 3 below. Even so, the sae_mean_ratio row is out of reach at 16 rows (timing study, section 9).
     - The timing study, sections 5 and 7 (``benches/study/cascade.sp`` with double = 0 and 1 at the seven corners, and ``benches/study/timers.sp`` with 40 samples at each corner). The sae_mean_ratio row is not built yet (step 6).
   * - R11
     - The read-run cost of the plan left out switching logic and run length, so the read faults ran past the CI limit.
     - high
     - Read and timer runs stop at their later sense-enable edge, and a timer that has not fired reads the stop time. The faults aimed at Monte Carlo rows run at one corner.
     - The read-path cost report in ``benches/cost`` (sections 6 to 10): an 820-device stand-in with a switching decoder and timer chain at ss_hot, and a deck that stops at its sense-enable edge run through ``signoff sim`` with and without the edge. The faults are not planted yet (steps 3 and 6).

2. Cases from the second review
===============================

A second reading of the plan and the specification raised three cases. Each was checked with the shortest run that shows it, and the table below gives what was found and what stands now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Run and result
     - State
   * - 1
     - The weak-access bitcell is written only by the pattern bench, without mismatch and at 1.20 V and 27 C for the skewed corners, so a cell with weak access and a strong pull-up could fail to write in a few of 256 cells while every row passes.
     - Held. ``benches/write.sp`` on the extracted long cell at sf, 1.08 V, -40 C and 125 C with 40 samples: a 1.0 um pull-up gave 13.6 sigma, a 0.45 um pull-up left 24 of 40 samples unwritten at 125 C (cell datasheet, section 6).
     - Fixed. The long cell's pull-up is 0.65 um (7.0 sigma at 125 C), held by the project rows write_margin, write_margin_mean and read_disturb. The macro's own write driver is not built yet (step 5), so the rows use a 1/0.13 um NMOS driver in the bench.
   * - 2
     - The offset row bounds only the sigma, so a systematic offset common to every sample passes, and a corner where no sample flips prints the span end 40 times with a sigma of 0.
     - Held. The sigma row alone passes a shrunk input device: on the drawn cell with both BL fingers at 0.15/0.13 um the mean offset at ff_cold was 480.6 mV and the sigma 9.31 mV over 40 samples (the fault copy of ``signoff run``), and on the repaired cell with every BL finger at that size 458.9 mV and 9.93 mV at tt_hot.
     - Fixed. The project rows sa_offset_high and sa_offset_low hold the mean plus and minus 3 sigma within 50 mV at the seven corners, with the output latch loaded, and a sample at the span end reads VDD in mV, far past either limit. On the repaired cell the worst values are 34.1 and -26.0 mV at tt_hot, 40 samples (``signoff sim signoff/eritrack.toml offset --samples 40``, sense amplifier datasheet, section 5).
   * - 3
     - The plan's own cost table puts a read run at 11 to 22 s and each read fault at 52 to 101 minutes on one core, so CI cannot end within 60 minutes.
     - Held in part. A stand-in of 960 devices (16 rows of the long cell in 10 columns, ``benches/cost``) took 3.9 s to set up alone, 5.35 s for a 1.3 ns read at a 20 ps step limit and 21.3 s at 2 ps, so 25 to 99 minutes a read fault on one core.
     - Still open and listed. A read run of about 1,000 devices in a fresh ngspice process cannot reach 4 s. The read path must be timed when it is drawn and either kept to about 700 devices or run with its set-up paid once; otherwise both read faults become 'tool:' rows, each tested at its worst corner across all cores. The rule is written into the pending rows of the two read faults.

3. Reading of the timing study's proposed changes
=================================================

The changes that the read timing study proposes (section 10 of the study) were read by one reviewer who had only the plan, its review, the study with its decks and the specification. The reviewer ran copies of the study decks on the kit, reproduced the study's tt figures of ``timers.sp`` and ``cascade.sp`` to the picosecond, and worked the cases of the following table. No Monte Carlo was run in this reading.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In a second read one 3 ns cycle later, SAE_i is still high when the next word line rises (0.83 V at tt, and still high at the end of the 5.2 ns run at ss_hot). Its level-sense inverter pulls down through two 0.15/0.13 um NMOS in series against the sense inputs of all 36 TMC units, so the DCCRBD sense enable is still asserted at the second edge and a second read's T falls from 424 ps to 243 ps.
     - high
     - A 1/0.13 um NMOS reset on SAE_i held on by precharge, which brought SAE_i down by 2.41 ns at tt and 2.85 ns at ss_hot and made the second read repeat the first (T of 434 and 435 ps), at 10 ps later SAE_i. Taken into the plan for the timer blocks. A gated or buffered SAE_i is the alternative to weigh when the level-sense cell is drawn.
     - The reviewer's back-to-back copies of ``timers.sp`` at tt and ss_hot, with and without the reset. In the project, the back-to-back reads of the timer bench at ss_hot (R8, step 4). Not built yet.
   * - C2
     - The untrimmed DCCRBD does not finish within a 1.5 ns clock-high phase, so the plan's statement that the unselected timer always completes fails on a 3 ns cycle.
     - medium
     - The read bench and the macro run with a high phase longer than the slowest DCCRBD output plus margin, and a timer that has not fired reads the stop time.
     - The reviewer's back-to-back runs. In the project, the read bench's stop time (step 6). Not built yet.
   * - C3
     - ``timers.sp`` releases each replica precharge three inversions after its control input, which comes 16 to 31 ps after the line crosses half its level and up to 187 ps before it reaches 90 % at ss_hot. The peak table of the study came from ``cascade.sp``, which releases after five. With three, ``timers.sp`` peaked at 1.432 V (lower half) at ff_cold against 1.377 V.
     - medium
     - The release is five inversions, in every deck. The study's section 4 now names both figures, and the peak row of the read bench is to be kept at ff_cold with the read level's plus 3 sigma.
     - The reviewer's runs of a half line at the seven corners with three and five inversions, and of ``timers.sp`` at ff_cold. In the project, the read bench's peak figures (step 6). Not built yet.
   * - C4
     - A second read gives a smaller split at CONV's sense enable than the first read started with uic, 116 mV against 128 mV at tt and 98 mV against 107 mV at ss_hot, with the CONV delay almost unchanged. The cause was not found.
     - low
     - bl_diff is measured on a second read.
     - The reviewer's back-to-back runs. In the project, the read bench (step 6). Not built yet.
   * - C5
     - The study's first cause for a long T compared the line parts at m = 3 (212 ps) with the CONV delay at m = 2 (948 ps). Against the m = 3 CONV of ``timers.sp`` (588 ps) the line parts are 0.36 of it, about the plan's third, so the excess of T is the slope-dependent delay that the start of gates does not cancel, 212 ps at tt.
     - low
     - The study's section 7 restates the cause.
     - Arithmetic on the study's figures, and an m = 2 CONV in the ``timers.sp`` set-up (800 ps).

The reviewer found the following sound. The precharge held through the control-line edge draws 73 to 137 uA and 1.6 to 2.7 fC a half line and shortens its delay by 2 to 8 ps. The late release is needed at ff_cold, where a half line released at the clock edge peaked at 1.501 V at the 552 mV level and 1.504 V at 574 mV. The lower control line's reset brings it to -4 mV before the second edge. The sae_mean_ratio row is out of reach at the points run: against the m = 3 CONV, the whole backward path taken off (trim 18) gives a ratio of 1.70, and against an m = 2 CONV the ratio reaches 1.25 only with the whole backward path taken off. A faster TMC unit does not change 3T. The reviewer could not check a higher level-sense trip (the run gave no start edge), other hold lengths or m for the halves, a faster unit, Monte Carlo, the generator's droop under the NMOS drivers, or a Metal2 netlist for the 2.41 fF coupling figure.

4. Findings of the timer-control revision
=========================================

The plan's review added R12 to R16 when the timer control was revised (lines started at the line, control lines raised ahead, a small level sense and one trim). The table below gives what covers each finding now. The second round of the read timing study is in two parts, the replica lines (sections 15 to 20 of the study) and the timers (sections 21 to 29), and both have been run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Control lines inside the cascade and wide replica drains left T at 0.64 of the CONV delay.
     - high
     - Lines started at the line, the lower half released by the upper level sense, and a half line of about half the CONV charge.
     - The charge of every line at the seven corners (read timing study, section 19, ``benches/study/line_charge.sp``): the half line carries 0.76 to 0.97 of the CONV line with its level sense, not 0.6. The timers started at the line on the drawn cells (study, sections 21 to 25, ``benches/study/timers_line.sp`` with 40 samples at each corner): T is 0.97 to 1.06 of the CONV delay from the start edge, T over the unit 8.25 to 10.18, the ratio 1.47 to 1.64 at one trim of 14 units, the sigma ratio 1.73 at tt, no line over 1.355 V and a worst sag of 57.2 mV. The finding stands: the mean row stays out of reach. ``tests/test_study_benches.py`` keeps the deck running at tt.
   * - R13
     - A shorter access at the data width cannot give m = 3.
     - high
     - The replica cell keeps the data length and takes m from width, in fingers around shared bitline contacts.
     - ``benches/study/replica_current.sp`` at the seven corners (study, section 16): a 0.20/0.13 um access gives 0.62 to 1.19 of the data cell and a 0.20/0.30 um access 1.50 to 1.91, while the fingers give 2.11 to 2.17 and 3.17 to 3.25. ``tests/test_replica_line.py`` holds the short accesses under 2 and the fingers at m within bands on the schematic at tt.
   * - R14
     - The level sense and a holding precharge are most of a half line.
     - high
     - A level sense with a small first stage and a buffer, a precharge that sags the half and CONV lines alike or a foot-line start, and the charge of every part counted.
     - The buffered level sense at 1.78 fF against 4.11 fF (study, section 18), the sag within 4 % on both lines at every corner and no current before a foot start (section 17), and the charge of every line by parts with its hand sum (section 19). ``tests/test_charge.py`` holds the hand sum against the charge method within 0.85 to 1.15 on three extracted lines at tt.
   * - R15
     - One trim cannot serve both the mean row and the trimmed-TMC catch.
     - high
     - The trim is set by the mean row within 2k - 2, and the fault is previewed at that trim.
     - The fault previews of the timing study (section 26) at the trim of 14 units: a backward path of one unit a forward unit at tt_hot, with 40 samples (``signoff sim signoff/eritrack.toml timers_line --corner tt_hot --at level=0.5097 --at chain=2 --samples 40``). The trim lies above k, so the faulty copy fires at its floor and keeps 0.60 of the clean mean split (115.3 against 192.9 mV), 91.4 mV as the mean minus 3 sigma, so it passes the bl_diff row. The clean worst corner is at 149.6 mV, far above 60 mV, so the fault is a listed miss with this analysis.
   * - R16
     - The shrunk-input fault cannot fail the sigma row.
     - high
     - The fault stays aimed at the sigma row as a listed miss and is aimed at the offset mean row, which catches it.
     - The faults sa_input_shrunk (listed in ``signoff/pending``) and sa_input_shrunk_mean (caught) of ``signoff run signoff/eritrack.toml``, which every CI run makes.

5. Review of the sense-amplifier repair
=======================================

The repair of the sense amplifier for 150 ps departs from the plan's section 2.4, which asks for two fingers a side in the order A B B A at a low W/L. Before the cell was taken, one independent reviewer read the plan, the cell as it stood, the drawn attempt of eight fingers of 1.0/0.13 um a side (attempt 5 of the sense-amplifier datasheet, section 6) and the sizing runs, and ran the sizing netlist in plain ngspice. The reviewer accepted fingers in multiples of four in pairs of one net, mirrored, with dummy islands, and rejected attempt 5 for its bitline load. The findings and what was done are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Eight input fingers of 1.0/0.13 um a side load each bitline with 12.54 fF against 4.79 fF. On the study's read column (17.7 fF with the earlier amplifier, 25.4 fF with this one) the split at a fixed CONV sense enable and its sigma scale by about 0.70, which the reviewer put at 46.9 (sf) to 58.5 mV (ff_cold) as the mean minus 3 sigma, under 50 mV at three corners. Holding the split costs 213 to 261 ps of CONV delay at tt against 137 ps saved in the amplifier, so clock to data-out loses.
     - high
     - Four fingers of 1.0/0.2 um a side (attempt 6), 7.04 fF of bitline load, with the 1.6 um capacitors and six latch NMOS kept for the offset. The reviewer's text for the plan: the input fingers come in multiples of four, in pairs of one net mirrored, with dummy islands at the ends, and the extracted bitline load stays within 3 fF of the earlier cell. The plan is not edited here.
     - ``benches/sa_input.sp`` at the seven corners (sense-amplifier datasheet, section 6), and the timers of the second study round on the repaired cell (same datasheet, section 12).
   * - S2
     - The delay rows use ideal bitlines. On floating bitlines the firing tail pulls both lines down by 0.4 to 0.6 V within about 50 ps and takes the input pair's overdrive, so no variant met 150 ps there (reviewer's runs: 168 to 191 ps at tt).
     - medium
     - The delay bench prints the floating delay and the kick beside the rows, which keep the plan's definition. The precharge must restore the kick before the next read.
     - ``benches/sa_delay.sp``: 174 ps at tt and 291 ps at ss_hot floating, kicks of 394 to 514 mV. The back-to-back read at ss_hot is the timer issue's, and the read bench's; neither is run here.
   * - S3
     - Near the end of the offset's spread (15 mV at the input) the losing output peaks at 0.59 of VDD at tt and 0.72 at ff_cold for attempt 5 on ideal bitlines (0.37 and 0.50 for the earlier cell), so a latch on Q alone passes a wrong pulse.
     - medium
     - The output latch of the macro takes Q and QB, as the NOR2 pair of the benches does. The glitch at 50 mV is a row, sa_glitch, at 0.3 of VDD at every corner.
     - The repaired cell gives 0.37 (tt) to 0.46 of VDD (tt_hot, ff_cold) at 15 mV (``--at vin=15m``) and 0.08 to 0.20 at 50 mV. The output latch is drawn with the periphery (step 5).
   * - S4
     - The kit models threshold mismatch by area alone, while threshold moves steeply near 0.13 um, so the offset of short fingers may be optimistic.
     - medium
     - The input fingers are drawn at 0.2 um rather than 0.13 um.
     - Not covered. No model of the kit gives a halo term to test against.
   * - S5
     - One shrunk finger of eight would move the mean only 14 to 38 mV, which the mean rows would barely catch.
     - low
     - The fault shrinks every BL finger, as the specification's fault names the input device.
     - The faults sa_input_shrunk and sa_input_shrunk_mean (sense-amplifier datasheet, section 9).

The reviewer found the following sound. Every finger has the same surroundings, the offset is not hurt by floating bitlines (5.1 mV against 6.3 mV over 12 paired seeds), and the reset of 235 to 565 ps is an improvement, not tried back to back. The reviewer did not run the extracted netlists, the 40-sample corners, the read or access benches, back-to-back reads or a drawn output latch, and did not read the final cell of attempt 6.
