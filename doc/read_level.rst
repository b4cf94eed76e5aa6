=======================================
Eritrack read-level generator datasheet
=======================================

1. Design
=========

``read_level`` sets the read word-line level RL to the voltage BIAS of four data-cell halves (the 0.20/0.80 um access over its 0.30/0.13 um pull-down) fed by a PMOS source, as the read timing study designed it (timing study, section 3). An error amplifier compares RL with BIAS and drives an 8 um PMOS pass device from VDD onto RL, against a small NMOS bleeder. While READ is low a reservoir gate capacitor charges to VDD, and at the start of a read a PMOS switch dumps it onto RL, so that the charge for the word-line edge comes mostly from the reservoir and from 560 um2 of NMOS decoupling on RL. The amplifier then only restores the rest. Every device is a kit device, ``sg13_lv_nmos`` or ``sg13_lv_pmos``, drawn by the project's transistor generator, and the cell holds no ideal element.

2. Ports
========

The ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Layer
     - Function
   * - RL
     - Metal3
     - read level out, a track that runs out to the left edge
   * - READ
     - Metal3
     - high during a read, a track that runs out to the right edge
   * - VDD
     - Metal1
     - supply rail along the top edge, with its N tap
   * - VSS
     - Metal1
     - ground rail along the bottom edge, joined by the capacitor columns to a second rail inside the cell

3. Devices and trims
====================

The cell carries the 37 devices of the study's ``read_level`` subcircuit with their kinds, terminals and lengths. Devices of several fingers, and the wide capacitors, are drawn as parallel fingers of equal width, 76 in all, which LVS merges. Twelve widths differ from the study, because the study's sizes did not hold the rail within 2 mV of its level through a read. The devices are listed in the following table with their total W/L in um.

.. list-table::
   :header-rows: 1
   :widths: 30 22 18 30

   * - Devices
     - Study W/L
     - Drawn W
     - Role
   * - BIAS (PMOS), ACCESS1 to 4, DOWN1 to 4
     - 0.15/0.37, 0.2/0.8, 0.3/0.13
     - as the study
     - replica bias of RL
   * - HOLD
     - 20/2
     - 20, two fingers
     - gate capacitor on BIAS
   * - SINK (PMOS), ACCESS5, DOWN5
     - 0.15/3, 0.2/0.8, 0.3/0.13
     - as the study
     - bias of the tail and the bleeder
   * - TAIL
     - 0.6/2
     - 0.6
     - amplifier tail
   * - BOOST, SWITCH
     - 6/2, 1/0.13
     - 0.15, 1
     - tail boost while READ is high
   * - SENSE, TARGET
     - 8/0.5 each
     - 8, four fingers each
     - amplifier input pair
   * - LOAD, LOADGATE (PMOS)
     - 10/0.13 each
     - 10, four fingers each
     - amplifier mirror load
   * - PASS (PMOS)
     - 8/0.13
     - 8, four fingers
     - pass device onto RL
   * - BLEED
     - 0.5/2
     - 0.25
     - bleeder from RL
   * - STEP1N, STEP2N, STEP3N
     - 0.5, 0.5, 1 at 0.13
     - 1, 1, 2
     - inverters that time the dump
   * - STEP1P, STEP2P, STEP3P (PMOS)
     - 1, 1, 2 at 0.13
     - 2, 2, 4 (two fingers)
     - inverters that time the dump
   * - NANDN1, NANDN2, NANDP1, NANDP2
     - 1/0.13 each
     - as the study
     - charge switch control
   * - FILL (PMOS)
     - 2/0.13
     - 2
     - charges the reservoir from VDD
   * - DUMP (PMOS)
     - 4/0.13
     - 16, eight fingers
     - dumps the reservoir onto RL
   * - STORE
     - 1/2
     - 2.0, two fingers
     - reservoir gate capacitor
   * - DECAP1, DECAP2
     - 20/2 each
     - 140 each, eight fingers
     - decoupling of RL

The trims were found in the attempts of the following table. Attempts 1 to 3 were plain ngspice runs of ``benches/read_level.sp`` on edited copies of the study's netlist, made while sizing and not kept in the repository. Attempts 4 and 5 were ``signoff sim signoff/eritrack.toml read_level`` on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Attempt
     - Change
     - Result
   * - 0
     - The study's sizes.
     - The rail never settled at any of the nine points (1500 ps), because READ raises the amplifier's offset and RL rose 7.7 to 13.3 mV over its level during the read (9.4 mV in a DC run at tt). The line read 602.0 mV at sf, over the band.
   * - 1
     - BOOST 0.15 um, TAIL 3 um, BLEED 1.2 um, so the tail current no longer changes with READ.
     - Run at tt, ss_hot, sf and ff_cold. The DC step fell to 0.2 mV, but the droop of 11.1 to 20.4 mV recovered slowly, and the line was still 10.6 to 16.3 mV low 1 ns into the read at tt, ss_hot and sf.
   * - 2
     - As 1, with STORE 2 um, DUMP 16 um and DECAP1 and DECAP2 40 um each.
     - Run at five corners. The rise at the dump fell to 2.3 mV and the line was within 6.8 mV of the level, but settling took 144 ps at ff_cold, 244 ps at fs and never ended at tt, ss_hot and sf.
   * - 3
     - DECAP1 and DECAP2 120 um, STORE 2.4 um, TAIL back to 0.6 um with BLEED 0.25 um.
     - On the netlist every point stayed within 1.8 mV of its level, at 19.2 uA at tt.
   * - 4
     - Attempt 3 drawn and extracted.
     - Settling took 380 ps at tt and never ended at 1.32 V. The wiring of STEP1, STEP2 and DUMP (10 to 13 fF each) put the dump about 120 ps behind the word lines. With the STEP inverters twice as wide, the dump was early and RL rose 3.3 mV over its level at ff_cold and 3.1 mV at fs.
   * - 5
     - As 4 with the wider inverters, DECAP1 and DECAP2 140 um, STORE 2.0 um.
     - Every point within 2 mV of its level, the design of this datasheet (section 5).

The reservoir cannot match the word-line charge at every corner. It gives its capacitance times VDD less RL, while the lines take theirs times RL, and the ratio of the two moves by about 16 % either way over the corners. The decoupling holds the rest under 2 mV with the bench's drivers.

4. Layout
=========

The cell is 45.02 um wide and 30.135 um high, 1356.7 um2. From the bottom edge it holds the VSS rail, a row of the capacitors HOLD, DECAP1 and DECAP2 in 10 and 17.5 um fingers, a second VSS rail, the NMOS row, a routing channel of nine Metal3 tracks, the PMOS row and the VDD rail. Every net that leaves its island runs on a Metal2 stripe into the channel and on one Metal3 track there. The PMOS reservoir switches and their logic stand over the NMOS logic at the right, and the amplifier's loads and pass device over the input pair at the left.

The cell passes the kit's DRC deck, LVS against its own netlist and extraction in ``signoff run build/rl/rl.toml --only drc,lvs,pex``, a configuration that includes ``signoff/eritrack.limits.toml`` and lists ``read_level`` alone. The extracted wiring is 177.9 fF in all, of which 101.8 fF lies on RL.

5. Figures
==========

The figures of the extracted cell at each corner and at the ends of the supply range are given in the following table, from ``signoff sim signoff/eritrack.toml read_level`` with the bench of ``benches/read_level.sp``. The bench selects its five word-line drivers through a decoder of three inverter stages, and a small inverter drives the gate of each driver's NMOS pull-up from RL (``benches/read_level_loads.sp``). The level is RL 50 ps before the clock edge, the line is the data word line 1 ns after it, the droop and the rise are the rail's lowest and highest point during the read against its level (a negative droop means that RL never fell below its level), and the load is the charge that the drivers draw in the first nanosecond divided by the level. The rows read_level_band, read_level_band_supply and read_level_line hold the level and the line between 500 and 600 mV, and read_level_settle holds the settling time under 300 ps. Every row is met.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (mV)
     - Line at 1 ns (mV)
     - Droop (mV)
     - Rise (mV)
     - Settling (ps)
     - Static current (uA)
     - Load (fF)
   * - tt
     - 549.9
     - 550.2
     - 0.23
     - 1.04
     - 0
     - 19.2
     - 57.3
   * - tt_cold
     - 581.5
     - 581.2
     - 0.66
     - 1.05
     - 0
     - 24.1
     - 58.8
   * - tt_hot
     - 512.4
     - 513.4
     - 0.55
     - 1.03
     - 0
     - 15.3
     - 58.5
   * - ss_hot
     - 513.9
     - 513.6
     - 0.81
     - 1.07
     - 0
     - 9.8
     - 58.5
   * - ff_cold
     - 553.6
     - 555.4
     - -0.35
     - 1.77
     - 0
     - 32.6
     - 54.0
   * - sf
     - 598.8
     - 597.7
     - 1.49
     - 1.16
     - 0
     - 20.7
     - 61.6
   * - fs
     - 501.6
     - 503.3
     - -0.12
     - 1.73
     - 0
     - 17.7
     - 51.8
   * - tt, 1.08 V
     - 507.4
     - 507.4
     - 0.25
     - 0.99
     - 0
     - 14.4
     - 56.7
   * - tt, 1.32 V
     - 590.8
     - 591.5
     - 0.28
     - 1.10
     - 0
     - 24.7
     - 57.4

The same figures of the timing study (timing study, section 3, a plain ngspice run of the study's deck) are given in the following table. The level rose by 1.2 to 3.1 mV with the trims, and the line now stays within 1.8 mV of the level, where the study's line rose up to 11.1 mV above it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (mV)
     - Line at 1 ns (mV)
     - Droop (mV)
     - Static current (uA)
   * - tt
     - 548.0
     - 554.7
     - 14.3
     - 20.4
   * - tt_cold
     - 579.9
     - 587.4
     - 13.7
     - 25.8
   * - tt_hot
     - 509.7
     - 513.8
     - 14.6
     - 16.1
   * - ss_hot
     - 510.8
     - 505.0
     - 16.2
     - 10.5
   * - ff_cold
     - 552.4
     - 563.5
     - 10.5
     - 34.4
   * - sf
     - 596.7
     - 602.0
     - 17.1
     - 22.1
   * - fs
     - 500.0
     - 507.4
     - 10.9
     - 18.6
   * - tt, 1.08 V
     - 505.5
     - 506.7
     - 13.0
     - 15.2
   * - tt, 1.32 V
     - 589.0
     - 599.2
     - 15.1
     - 26.1

The band is narrow for the process spread of the replica. The level sits 1.2 mV under the upper limit at sf and 1.6 mV over the lower limit at fs, because the replica follows the NMOS threshold, which is its purpose.

6. Settling
===========

The settling time runs from the clock edge to the last moment of the read (1.5 ns, until the clock falls) at which RL lies more than 2 mV from its level before the read. A rail that is still outside the band when the read ends reads 1500 ps, and a rail that never leaves it reads 0. The bench works this out in its control block from the waveform, with no sample-and-hold, and ``tests/test_read_level.py`` holds the measure to drawn rails just inside and just past 300 ps, to a rail that never returns and to two excursions in either order.

The extracted cell reads 0 at all nine points with the bench's decoder and drivers, whose word lines rise on a slow gate edge in step with the dump. Its largest excursions are 1.77 mV above the level at ff_cold and 1.49 mV under it at sf, so the margin to the band is 0.23 mV. Word-line drivers switched by a sharp edge draw the charge before the dump, dip the rail by several mV and fail read_level_settle at ss_hot (section 10).

Note that the study's recovery figure (117 ps at tt) is the first time after the edge that RL rises through 2 mV under its level, which at tt is the dump lifting RL to 557 mV before the word lines load it. On the study's sizes RL came back within 2 mV of its level 633 ps after the edge at tt and then rose 12.1 mV above it before the read ended (a plain ngspice run of this bench on the study's netlist, with the return after the lowest point as the measure), so this bench reads 1500 ps there.

7. Schematic and extracted netlist
==================================

The same bench at tt on the netlist of the generator (``signoff sim signoff/eritrack.toml read_level --corner tt --schematic``) and on the extracted cell is compared with the study in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic
     - Study
   * - Level (mV)
     - 549.86
     - 549.86
     - 548.0
   * - Line at 1 ns (mV)
     - 550.22
     - 548.78
     - 554.7
   * - Droop (mV)
     - 0.23
     - 1.24
     - 14.3
   * - Rise (mV)
     - 1.04
     - 2.19
     -
   * - Settling (ps)
     - 0
     - 161.5
     -
   * - Static current (uA)
     - 19.2
     - 19.2
     - 20.4

No figure differs by more than 10 mV. The level is a DC figure, the same on both netlists, and 1.9 mV over the study's because the trimmed bleeder and boost move the amplifier's offset. On the schematic the dump comes about 60 ps earlier, since its switch nodes carry no wiring, and lifts RL 2.19 mV over its level before the word lines load it, which reads 161.5 ps of settling. The 101.8 fF of wiring on RL and the later dump hold the extracted rail within 1.04 mV.

8. Crossings
============

The ten crossings of supply and temperature outside the seven corners were run once outside CI with ``benches/crossings.sh read_level 0``, the nominal run of the bench on the extracted cell at each. The figures are given in the following table, with the rows that each crossing misses.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (C)
     - VDD (V)
     - Level (mV)
     - Line at 1 ns (mV)
     - Settling (ps)
     - Rows missed
   * - ss
     - -40
     - 1.08
     - 595.54
     - 530.47
     - 0
     - none
   * - ff
     - 125
     - 1.08
     - 423.64
     - 425.47
     - 0
     - band, line
   * - sf
     - -40
     - 1.08
     - 587.46
     - 550.42
     - 0
     - none
   * - sf
     - -40
     - 1.32
     - 664.28
     - 663.01
     - 0
     - band, line
   * - sf
     - 125
     - 1.08
     - 518.42
     - 517.65
     - 0
     - none
   * - sf
     - 125
     - 1.32
     - 607.58
     - 607.22
     - 0
     - band, line
   * - fs
     - -40
     - 1.08
     - 493.16
     - 493.39
     - 0
     - band, line
   * - fs
     - -40
     - 1.32
     - 574.41
     - 575.75
     - 0
     - none
   * - fs
     - 125
     - 1.08
     - 415.42
     - 417.60
     - 1498.5
     - band, line, settle
   * - fs
     - 125
     - 1.32
     - 507.10
     - 509.92
     - 1500
     - settle

The level runs from 415 mV (fs, 125 C, 1.08 V) to 664 mV (sf, -40 C, 1.32 V), against the band of 500 to 600 mV that the seven corners hold. The replica bias follows the data cell, so the level falls where the cell is strong and rises where it is weak, and its supply slope (about 0.33 V/V at sf, -40 C) moves it by about 80 mV over the supply range. At fs and 125 C the rail drifts 2.3 and 2.8 mV above its level during the read, just past the 2 mV of the settling row. The band is the study's range over the seven corners and not a figure that the timers have been shown to need, so whether the generator must hold it at the crossings or only track the cell is left to the timer blocks, and these misses stand listed in the pending list. The cell was not changed for them.

9. Mismatch
===========

The rows read_level_band_mismatch and read_level_band_mismatch_3sigma run the read-level bench on the extracted cell over 40 samples at sf and fs, the corners of the smallest nominal margins (1.2 and 1.6 mV). The first wants every sample in the band of 500 to 600 mV, and the second the mean plus and minus 3 sigma. The figures of ``signoff sim signoff/eritrack.toml read_level --corner sf,fs --samples 40`` are given in the following table, together with the line 1 ns into the read and the settling time, which the stretch row read_level_settle_mismatch holds to 300 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level mean (mV)
     - Level sigma (mV)
     - Level range (mV)
     - Samples outside the band
     - Line range (mV)
     - Samples not settled in 300 ps
   * - sf
     - 600.55
     - 8.46
     - 581.62 to 614.68
     - 20
     - 581.04 to 613.08
     - 0
   * - fs
     - 503.48
     - 8.31
     - 485.31 to 517.69
     - 14
     - 487.37 to 518.89
     - 3 (1485 to 1492 ps)

Both band rows miss at both corners. The level's mismatch sigma is 8.3 to 8.5 mV, and the nominal levels of sf and fs lie 97.2 mV apart in a band of 100 mV, so no sigma that mismatch allows keeps 40 samples inside the band at both corners. The spread comes from the replica bias of four data-cell halves and the amplifier's input pair. At fs, three samples rise more than 2 mV over their level after the dump (up to 2.18 mV) and never count as settled.

The timers of the second study round were run at the level moved by 3 sigma either way at both corners (``signoff sim signoff/eritrack.toml timers_line --corner sf --at level=0.5713,0.5967,0.6221`` and the same at fs with 0.4751, 0.5000 and 0.5249, nominal runs with the sense amplifier of the second round, before its repair in the sense-amplifier datasheet, section 6). The CONV split at its sense enable moved from 98.2 to 91.7 and 104.3 mV at sf and from 113.5 to 108.4 and 118.5 mV at fs, the DCCRBD split at the trim of 14 units stayed within 221.6 to 253.3 mV, the CONV delay from the word line moved from 630 to 919 ps, and no line rose above 1.232 V. The data word line and the replica control lines take the same level, so the timers follow it, and the split at the CONV sense enable moves by at most 6.5 mV at 3 sigma. The generator was therefore not changed. The rows are stretch rows because the pending list may only narrow the specification's own list, which holds no read-level row, so they are printed on every run and gate nothing.

10. What was not run
====================

The following were not run.

- The timers with the generator itself under mismatch. The runs above move an ideal level source.
- A second read one cycle after the first, so the refill of the reservoir in the low phase is not measured.
- Wire resistance, since the extraction holds capacitance only.
- The cell in a macro with its drawn word-line drivers, whose timing sets the moment of the dump against the word-line edge. Drivers switched by a sharper edge than the bench's were seen to fail the settling row at ss_hot (333 ps) in plain ngspice runs of the extracted cell, which are not kept in the repository.
