==========================================
Eritrack logic cells and TMC datasheet
==========================================

1. Design
=========

The logic cells are static CMOS gates on one row of 5.27 um. NMOS devices stand on the VSS rail at the bottom edge and PMOS devices hang from the VDD rail at the top edge, each gate on one poly line that serves both. Diffusion columns and gates alternate on a slot grid of 0.41 um, the pitch of a Metal2 track, so that every pin of a row can rise on a Metal2 line of its own. Each device is a single finger, and an inverter of higher drive repeats the finger. The gap between the NMOS and PMOS holds the input pads at one height and one Metal1 jog that joins the output columns at another. A stack node of a NAND or NOR takes no contact. The substrate and well ties run under both rails along the whole cell, and the NWell reaches 0.1 um past each side, so cells abut in any order.

A composite cell (the latch, the TMC unit and the TMC) places gate cells side by side on the slot grid. Each pin rises on a Metal2 line to a Metal3 track of its net. A net takes the track nearest its pins whose neighbours are free over its span where one is left, which keeps the Metal2 lines short and the coupling between tracks low.

The latch is the textbook NAND latch: two NAND2 gates set and reset a cross-coupled NAND2 pair from D and its inverse, enabled by the inverse of CLK. It is transparent while CLK is low and holds while CLK is high, as the address, WE and DIN latches of the macro need.

The TMC unit is the delay unit of the digitized replica bitline delay technique, two NAND2 gates and one inverter at the read timing study's sizes. The chain NAND takes the timed edge on A and the hold on B and drives MID. The sense NAND takes MID on A and the capture edge on B and drives GATED. The inverter drives OUT. MID joins its three pins on a Metal2 strap over the NMOS, so the unit uses no Metal3 of its own.

The TMC strings N forward units and 2N - d backward units in one row, in groups of a backward, a forward and a backward unit. The backward units are flipped about their vertical axis, so that each backward link runs from GATED to the next unit's IN in the direction that the edge travels. A forward unit passes the start edge while SAE_I is low. When SAE_I rises, each forward unit not yet reached drops its GATED node N_k, which holds its chain NAND and freezes the front, so the capture count is the number of capture nodes A1 to AN that are low. Backward unit j is gated by N of forward unit ceil(j / 2), so every backward unit past the front injects a falling edge when SAE_I rises and the units of the reached part carry it to the output, two backward units a forward unit. The edge passes a backward unit through its sense NAND, and SAE_I falling clears all of them at once. An inverter turns the active-low end of the backward path into SAE. START reaches the first forward unit through two inverters whose delay puts the capture window at half a unit, so the count is T over the unit delay rounded to the nearest whole unit, and the output error lies within plus or minus one unit, with sharp edges on START and SAE_I. With SAE_I driven directly by a level-sense inverter onto every sense input, the front is frozen later and the count is one unit higher at most corners (section 7). The start-depth trim d takes the first d backward units off the path and takes SAE from the node d units before the end, each unit of trim advancing SAE by one unit delay. T must stay under the run-out of the N forward units, which a slow SAE_I brings forward. Past it SAE does not rise while START is high, and rises when START falls.

2. Ports
========

The ports of the gates are given in the following table. Every input is a Metal1 pad in the gap and every output a Metal1 landing on the output jog, each with room for a Via1.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Inputs
     - Output
   * - inv_x1 to inv_x8, inv_tmc
     - A
     - Y = not A
   * - nand2_x1, nand2_x2, nand2_tmc, nand2_sense
     - A (upper NMOS, next to Y), B
     - Y = not (A and B)
   * - nand3_x1
     - A (next to Y), B, C
     - Y = not (A and B and C)
   * - nor2_x1
     - A (lower PMOS, next to Y), B
     - Y = not (A or B)
   * - latch_x1
     - D, CLK (Metal3 and Metal2)
     - Q and QB (Metal3), Q = D while CLK is low

The ports of the TMC unit and the TMC are given in the following table. VDD and VSS are the Metal1 rails at the top and bottom edges of every cell.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Port
     - Layer
     - Function
   * - IN, HOLD, SENSE
     - Metal2
     - unit: chain NAND A, chain NAND B, sense NAND B
   * - MID, GATED, OUT
     - Metal2
     - unit: chain node, sense NAND output, inverter output
   * - START
     - Metal2
     - TMC: start edge, rising
   * - SAE_I
     - Metal3
     - TMC: capture edge, rising, on all 3N - d sense NANDs
   * - SAE
     - Metal2
     - TMC: output, rising T + 2 k tau + c after START
   * - A1 to AN
     - Metal2
     - TMC: capture nodes of the forward units, low once reached

3. Sizes
========

The devices of the gates are given in the following table, W in um at a length of 0.13 um.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Cell
     - NMOS
     - PMOS
   * - inv_x1, x2, x4, x8
     - 0.3 a finger, 1, 2, 4 or 8 fingers
     - 0.6 a finger
   * - inv_tmc
     - 0.5
     - 1.0
   * - nand2_x1
     - A 0.6, B 0.6
     - A 0.6, B 0.6
   * - nand2_x2
     - A 1.2, B 1.2
     - A 1.2, B 1.2
   * - nand2_tmc
     - A 1.3, B 1.3
     - A 1.3, B 0.8
   * - nand2_sense
     - A 1.0, B 1.5
     - A 0.3, B 0.3
   * - nand3_x1
     - 0.9 each
     - 0.6 each
   * - nor2_x1
     - 0.3 each
     - 1.2 each

The row takes NMOS from 0.15 to 1.5 um and PMOS from 0.3 to 1.3 um, and the generator refuses a width outside that range. The TMC sizes are those of the timing study with each device of two fingers drawn as one finger of the same total width. The cell sizes are given in the following table, from ``python3 -m eritrack build``.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - Cell
     - Size (um)
     - Area (um2)
     - Devices
   * - inv_x1, inv_tmc
     - 1.64 x 5.27
     - 8.64
     - 2
   * - inv_x2
     - 2.46 x 5.27
     - 12.96
     - 4
   * - inv_x4
     - 4.10 x 5.27
     - 21.61
     - 8
   * - inv_x8
     - 7.38 x 5.27
     - 38.89
     - 16
   * - nand2_x1, nand2_x2, nand2_tmc, nand2_sense, nor2_x1
     - 2.46 x 5.27
     - 12.96
     - 4
   * - nand3_x1
     - 3.28 x 5.27
     - 17.29
     - 6
   * - latch_x1
     - 13.12 x 5.27
     - 69.14
     - 20
   * - tmc_unit
     - 6.56 x 5.27
     - 34.57
     - 10
   * - tmc, N = 12, d = 0
     - 241.08 x 5.27
     - 1270.49
     - 366

The area figure of ``signoff run`` (CELL.area_um2) is larger, by the NWell that reaches 0.1 um past each side. The compiler builds the TMC for N from 1 to 32 forward units and a trim d from 0 to N, and it refuses an N or d that is not a whole number or lies outside its range with a message that names the range (``tests/test_tmc.py``).

4. TMC bench
============

The bench ``benches/tmc.sp`` drives the extracted TMC with ideal 40 ps edges, START at 300 ps and SAE_I an interval T = 265 ps later. A second copy of the TMC, whose SAE_I stays low, lets the start edge run through all twelve forward units, and the unit delay tau is taken in place on its capture nodes A2 to A10. Two plain chains of eight extracted units, one forward and one backward, give the unit delay without the wiring between units. Every time is taken on the run itself where its edge crosses half VDD, T included, so the interval is that of the run and not the parameter.

The figures of the bench are given in the following table. The crossing times behind them (start_at, sense_at, sae_at, place_2 and the others) are printed as well.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Figure
     - Unit
     - Definition
   * - capture_count
     -
     - capture nodes A1 to A12 below 0.2 VDD at the end of the run
   * - t_ps
     - ps
     - T, START to SAE_I
   * - tau_ps
     - ps
     - unit delay in place, A2 to A10 of the free copy over 8
   * - tau_chain_ps
     - ps
     - forward chain, chain node of unit 2 to that of unit 6 over 4
   * - tau_back_ps
     - ps
     - backward chain, gated node of unit 6 to that of unit 2 over 4
   * - out_ps
     - ps
     - START to SAE
   * - t_units
     - units
     - T / tau
   * - count_excess
     - units
     - capture count less T / tau rounded to the nearest whole number
   * - out_excess
     - units
     - (out_ps - T - 2 k tau) / tau, k being the capture count

The rounding is the ngspice vector function nint, which takes a half to the even neighbour. count_excess is therefore a whole number, and one capture lost or gained gives exactly -1 or +1. The count itself steps where T / tau + t0 crosses a whole number, t0 being close to a half, so the count and the rounded T / tau can part by one unit only where T / tau lies near a half. The interval of 265 ps keeps T / tau at least 0.27 units from a half at every corner (sf is nearest, at 3.22). The earlier interval of 340 ps gave 2.50 at ss_hot, where the rounding is undecided. An interval that keeps every corner 0.25 units clear lies between 262 and 267 ps or between 152 and 169 ps, by the tau in place of the table below.

The bench prints no figure that rests on a bad measurement and echoes a line naming the reason in its place. The refusals are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Condition
     - Figures left out
   * - a capture node of the multiplier between 0.2 and 0.8 VDD at the end of the run
     - capture_count, count_excess, out_excess
   * - A10 of the free copy falling no later than A2, so tau is not positive
     - tau_ps, t_units, count_excess, out_excess
   * - the far node of a chain (unit 6 forward, unit 2 backward) no later than the near one
     - tau_chain_ps or tau_back_ps
   * - SAE_I no later than START
     - t_ps, t_units, count_excess, out_excess
   * - SAE no later than START
     - out_ps, out_excess
   * - a meas that finds no crossing
     - every figure that rests on it

A failed meas in ngspice prints an error line and leaves its vector as it was. Each crossing therefore starts at -1, and only a positive time counts as found. ``signoff sim`` voids a run whose failed measure other figures use, so both rows report such a run as not measured (checked with ``--at t=5n``, where SAE_I never rises). ``tests/test_tmc.py`` runs the figure code in plain ngspice on the stand-in cells of ``tests/cases/tmc_stand_in.sp``, ideal lines and sources set by parameters, with a clean case, one capture more and one less, an output just past each limit of tmc_output, an undecided capture node, a unit in the wrong order and two crossings that never happen.

The project rows on this bench are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 26 16 40

   * - Row
     - Figure
     - Limits
     - Corners and reason
   * - tmc_count
     - count_excess (units)
     - -0.5 to 0.5
     - all seven. count_excess is a whole number, so a lost or extra capture or a swapped edge falls outside.
   * - tmc_output
     - out_excess (units)
     - 1.5 to 5
     - tt. The capture, injection and output gates add about three units, and a backward path of N units gives k units less.

The figures of ``signoff sim signoff/eritrack.toml tmc --corner C --out build/helper_tmc/C`` on the extracted cells at T = 265 ps are given in the following table, one run for each corner C. The timing study's netlist unit at each corner is given in section 6 of the read timing study.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau in place (ps)
     - Chain forward (ps)
     - Chain backward (ps)
     - Count
     - T / tau
     - START to SAE (ps)
     - count_excess
     - out_excess
   * - tt
     - 84.4
     - 72.7
     - 74.7
     - 3
     - 3.14
     - 999.5
     - 0
     - 2.71
   * - tt_cold
     - 83.0
     - 71.8
     - 73.4
     - 3
     - 3.19
     - 988.9
     - 0
     - 2.72
   * - tt_hot
     - 86.8
     - 74.7
     - 76.8
     - 3
     - 3.05
     - 1022.1
     - 0
     - 2.72
   * - ss_hot
     - 135.8
     - 117.7
     - 119.6
     - 2
     - 1.95
     - 1164.2
     - 0
     - 2.62
   * - ff_cold
     - 55.2
     - 47.6
     - 49.0
     - 5
     - 4.80
     - 973.3
     - 0
     - 2.84
   * - sf
     - 82.2
     - 71.4
     - 72.6
     - 3
     - 3.22
     - 992.9
     - 0
     - 2.86
   * - fs
     - 86.4
     - 73.9
     - 76.8
     - 3
     - 3.07
     - 1011.2
     - 0
     - 2.63

A sweep of T from 150 to 420 ps in steps of 10 ps at tt (``signoff sim ... --at t=...``) moved the count from 2 to 5, and each of its three steps fell where x + t0 crosses a whole number, x being T / tau, with t0 between 0.489 and 0.496 units from the three steps together. The half-unit offset therefore sits within 0.01 units of its aim at tt. The first inverter is the unit's inverter (0.5/1.0 um) and the second a 0.3/0.6 um inverter, and a pair of the unit's inverters gave 0.63 to 0.68 units in the same sweep. Within a few ps of a unit edge the capture latch resolves slowly and the output comes later by up to two units. At 340 ps the ss_hot run lay at such an edge and gave out_excess 4.17, against 2.62 at 265 ps. The output row runs at tt only.

The ten crossings of supply and temperature outside the seven corners were run once outside CI with ``benches/crossings.sh tmc 0``, the nominal run on the extracted cells at each. They were run with the earlier interval of 340 ps and the earlier count_excess, the count less T / tau without rounding, and were not run again. Both rows held at every crossing under the earlier tmc_count limits of -1 to 1, as the following table gives. By the tau in place of this table, T / tau at 265 ps would lie within 0.03 units of a half at three crossings (sf at 1.08 V at both temperatures, fs at 125 C and 1.32 V), so the rounded count_excess is undecided there. No interval from 150 to 420 ps keeps all seventeen runs 0.25 units clear of a half.

.. list-table::
   :header-rows: 1

   * - Process
     - Temperature (C)
     - VDD (V)
     - tau in place (ps)
     - Count
     - count_excess
     - out_excess
   * - ss
     - -40
     - 1.08
     - 137.7
     - 2
     - -0.47
     - 3.12
   * - ff
     - 125
     - 1.08
     - 84.7
     - 4
     - -0.01
     - 2.78
   * - sf
     - -40
     - 1.08
     - 106.4
     - 3
     - -0.19
     - 2.79
   * - sf
     - -40
     - 1.32
     - 65.3
     - 5
     - -0.21
     - 2.94
   * - sf
     - 125
     - 1.08
     - 104.6
     - 3
     - -0.25
     - 2.95
   * - sf
     - 125
     - 1.32
     - 71.4
     - 5
     - 0.24
     - 2.90
   * - fs
     - -40
     - 1.08
     - 110.8
     - 3
     - -0.07
     - 2.57
   * - fs
     - -40
     - 1.32
     - 68.4
     - 5
     - 0.03
     - 2.71
   * - fs
     - 125
     - 1.08
     - 109.8
     - 3
     - -0.10
     - 2.63
   * - fs
     - 125
     - 1.32
     - 75.2
     - 5
     - 0.48
     - 2.69

5. Second methods
=================

The forward delay of a unit was estimated by logical effort from the FO1 inverter delay of 26 ps at tt (plan, timing budget table): the chain NAND (effort 4/3, parasitic 2) drives the 2.8 um of gate of the sense NAND and inverter from its 2.6 um input, and the inverter drives the 2.6 um of the next chain NAND from its 1.5 um input. That gives 80.2 ps against 72.7 ps for the extracted chain, and ``tests/test_tmc.py`` holds the ratio within 0.7 to 1.4. The same test runs the bench on the schematic, where tau in place is 68.2 ps and the chain 68.8 ps, and holds its count and output against the same limits.

The latch was run on its schematic netlist in ``tests/cases/latch_function.sp``: Q followed D high and low with CLK low and held both values with CLK high while D changed.

6. Faults
=========

The patch ``tests/faults/tmc_backward_trimmed.patch`` draws one backward unit a forward unit, N in all, so that the output follows START by T + k tau. On the bench at tt, with the interval of 265 ps, it gave out_excess -0.62 against the floor of 1.5 (``signoff sim`` of the patched copy; -1.60 with the earlier 340 ps), and the fault ``tmc_backward_trimmed_output`` holds that catch in CI. The specification aims the same fault at bl_diff, which needs the read bench, so that entry stays pending.

7. What was not run
===================

- Delay, input capacitance and setup figures of the gates and the latch were not characterised. The latch was run only on its schematic netlist.
- The TMC bench takes ideal edges. With SAE_I from the buffered level sense, which drives 36 sense NANDs and 101 fF of extracted wiring besides the gates, the count is one unit above T over the unit delay rounded at most corners, and the output later to match. That was seen in plain ngspice runs of the extracted TMC near T = 265 ps at the seven corners and seven crossings, which are not kept in the repository, and no row holds it.
- Mismatch was not run on the extracted TMC. The timing study gave a unit sigma of about 1.1 ps on the netlist.
- The TMC with a trim other than 0 was built and its wiring tested, but not simulated.
- The TMC is one row of 241 um. A forward link still crosses two backward units (about 3 fF), and a layout with the forward path on a row of its own was not drawn.
- Antenna and density rules were not run.
