======================================
Eritrack cell library datasheet
======================================

1. Design
=========

The cell family is a 6T bitcell and the cells of a replica column drawn from the same description. All gates are vertical GatPoly strips, so the channel length of every device runs along x. A longer access device widens the cell and leaves its height, and so the bitline length and pitch, unchanged.

The NMOS strip runs along the bottom of the cell in the order BL, PG_L, Q, PD_L, VSS, PD_R, QB, PG_R, BLB. The PMOS strip above it holds Q, PU_L, VDD, PU_R, QB. Each pull-down shares one vertical gate with the pull-up above it, and Q and QB cross over on two Metal1 tracks between the strips. The bitlines and two supply straps run vertically on Metal2, the word line horizontally on Metal3, and the supply rails horizontally on Metal1 along the bottom (VSS) and top (VDD) edges with a substrate or well tie under each rail. Rows are mirrored about x, so adjacent rows share a rail and its tie.

A replica cell ties its storage node Q to VSS, puts the gate of its left access device on a vertical replica control line RWL and ties the right access gate to VSS. RWL runs on Metal3 over the cell centre, so that its edge couples little charge into the replica bitline (0.57 fF a half line against 2.41 fF with RWL on Metal2 beside the bitline, read timing study, section 4). Its left access is m times the data access width at the data access length. A dummy cell ties both access gates to VSS. Every cell of the family has the footprint of the bitcell with the same sizes, because the NMOS strip is drawn tall enough for a replica access of three times the data width.

The precharge holds two precharge PMOS (BL and BLB to VDD) and one equalizer (BL to BLB), gated by PRE_B (active low) on Metal3. It has the width of one column and abuts the top row of a column. A data column stacks 16 bitcells under one precharge. A CONV replica column stacks two replica cells at the bottom, next to the end where RWL enters, and 14 dummy cells under the same precharge cell, whose gate it names RPRE_B. A half replica line of the DCCRBD stacks six replica cells and two dummy cells, and the start stub of the plan six replica cells, under the same precharge.

2. Ports
========

The ports of each cell are given in the following table. Every port is labelled on metal in the cell's top level.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Metal
   * - bitcell
     - BL, BLB, WL, VDD, VSS
     - BL, BLB Metal2; WL Metal3; VDD, VSS Metal1 rails and Metal2 straps
   * - replica_cell
     - BL, BLB, RWL, VDD, VSS
     - RWL Metal3, the others as the bitcell
   * - dummy_cell
     - BL, BLB, VDD, VSS
     - as the bitcell
   * - precharge
     - BL, BLB, PRE_B, VDD, VSS
     - PRE_B Metal3, the others as the bitcell
   * - column16
     - BL, BLB, WL0 to WL15, PRE_B, VDD, VSS
     - as its cells
   * - column16_conv, rbl_half_wr, rbl_stub_wr
     - RBL, RWL, RPRE_B, VDD, VSS
     - RBL is the BL line of the column. BLB is internal, held at VDD by the precharge.

3. Device sizes
===============

The bitcell is drawn in the sizes of the following table (W/L in um). The minimum cell uses the kit's minimum lengths. The weak-read cell is the one that the read timing study picked for reads at a lowered word-line level (read timing study, section 2). The long cell was the first candidate, and its 2 um access pushes too much charge into a replica line. The range-end cell is the longest access the generator must draw, with a 2.5 um pull-up, the longest the generator is signed off with.

.. list-table::
   :header-rows: 1

   * - Size
     - Access PG
     - Pull-down PD
     - Pull-up PU
     - Replica access (m = 1, 2, 3)
   * - minimum
     - 0.15/0.13
     - 0.30/0.13
     - 0.15/0.13
     - 0.15, 0.30, 0.45/0.13
   * - long
     - 0.15/2.0
     - 0.30/0.13
     - 0.15/0.65
     - 0.15, 0.30, 0.45/2.0
   * - weak read (wr)
     - 0.20/0.80
     - 0.30/0.13
     - 0.15/0.20
     - 0.20, 0.40, 0.60/0.80
   * - range end (l3400)
     - 0.15/3.4
     - 0.30/0.13
     - 0.15/2.5
     - 0.15, 0.30, 0.45/3.4

The precharge devices are 0.68/0.13 um and the equalizer is 0.30/0.13 um in both sizes.

The read figures come from ``benches/read_current.sp`` on the schematic netlists (tt, 1.2 V, 27 C, bitline held at VDD, operating point), run by ``eritrack.bench.run``. The same run gives the storage node's rise during the read, which is the read-disturb bump at this corner. A second measurement, ``benches/read_discharge.sp``, takes the current from the slope of a 100 fF bitline over its first 60 mV and gives 52.8 uA, 10.2 uA and 27.1 uA. ``tests/test_read_current.py`` holds the two within 10 % for the minimum and long cells. The weak-read cell reads at a lowered word-line level, where its current is 3.2 uA at tt (read timing study, section 2).

.. list-table::
   :header-rows: 1

   * - Cell
     - Read current (uA)
     - Storage node bump (mV)
   * - bitcell
     - 53.8
     - 163
   * - bitcell_long
     - 10.3
     - 25
   * - bitcell_wr
     - 27.3
     - 72

4. Cell sizes
=============

The signed-off cells and their sizes are given in the following table. The sizes are those printed by ``python3 -m eritrack build``, and the areas are the figures ``CELL.area_um2`` of ``signoff run signoff/eritrack.toml`` on this release.

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Width x height (um)
     - Area (um2)
   * - bitcell
     - minimum devices
     - 3.250 x 3.790
     - 12.318
   * - bitcell_long
     - long access
     - 6.990 x 3.790
     - 26.492
   * - bitcell_l3400
     - range end
     - 9.790 x 3.790
     - 37.104
   * - replica_cell_m1, replica_cell_m2
     - minimum devices, m = 1 and 2
     - 3.250 x 3.790
     - 12.318
   * - replica_cell_long_m1, replica_cell_long_m2
     - long access, m = 1 and 2
     - 6.990 x 3.790
     - 26.492
   * - replica_cell_l3400_m3
     - range end, m = 3
     - 9.790 x 3.790
     - 37.104
   * - dummy_cell, dummy_cell_long
     - minimum and long
     - 3.250 and 6.990 x 3.790
     - 12.318 and 26.492
   * - precharge, precharge_long
     - minimum and long pitch
     - 3.250 and 6.990 x 3.500
     - 11.375 and 24.465
   * - column16, column16_conv
     - minimum size
     - 3.250 x 64.140
     - 208.455
   * - column16_long, column16_conv_long
     - long size
     - 6.990 x 64.140
     - 448.339
   * - bitcell_wr, replica_cell_wr_m2, dummy_cell_wr
     - weak-read size, m = 2
     - 4.590 x 3.940
     - 18.085
   * - precharge_wr
     - weak-read pitch
     - 4.590 x 3.500
     - 16.065
   * - column16_wr, column16_conv_wr, column16_conv_wr_m3
     - weak-read size, CONV at m = 2 and 3
     - 4.590 x 66.540
     - 305.42
   * - rbl_half_wr, rbl_half_wr_m3
     - half replica line, six replica and two dummy cells, m = 2 and 3
     - 4.590 x 35.020
     - 160.74
   * - rbl_stub_wr
     - start stub line of the plan, six replica cells, m = 2
     - 4.590 x 27.140
     - 124.57

The cell width is 2 (1.365 + L_PD + L_PG) um while the pull-up is no longer than L_PD + L_PG + 0.455 um. The height is 3.79 um for every size whose widths stay within 0.30 um for the pull-down, 0.15 um for the access and 0.30 um for the pull-up. The weak-read cell's 0.20 um access makes room for a 0.60 um replica access, so its height is 3.94 um.

5. Layout derivation
====================

The fixed offsets of the bitcell, and the rule of the SG13G2 Layout Rules that sets each, are given in the following table (heights from the bottom edge, in um).

.. list-table::
   :header-rows: 1

   * - Offset
     - Value
     - Set by
   * - VSS rail and substrate tie
     - 0 to 0.40, tie 0.105 to 0.405
     - Act.b with the tie of the mirrored row (0.21), pSD.c1
   * - access gate contacts, word line
     - 0.84
     - M1.e to the VSS rail (0.22), and the 0.09 um2 Metal1 pad (M1.d) clear of the storage contact metal (M1.b)
   * - NMOS strip
     - 1.12 to 1.57
     - Cnt.e (0.14) below, three replica access widths (0.45)
   * - Q and QB tracks
     - 1.87 and 2.35
     - Cnt.e to the NMOS strip, Gat.b between the two cross-couple poly pads (0.18)
   * - pull-up gate step
     - 1.93
     - Gat.b to the access gate end caps of the widest replica access
   * - NWell
     - 2.07 to the top
     - NW.d to the NMOS strip (0.31), NW.c around the PMOS strip (0.31)
   * - PMOS strip
     - 2.62 to 2.92
     - Cnt.e and M1.b to the QB track
   * - well tie and VDD rail
     - tie 3.25 to 3.55, rail 3.23 to 3.79
     - pSD.d1 (0.03) to the pull-up pSD, NW.e (0.24) at the top edge

Along x, a dogbone of Activ (0.30 um tall) holds each contact of a 0.15 um wide device, so every contact next to such a device lies at least 0.14 um from the gate (Cnt.c plus Gat.d). The bitline contacts lie 0.30 um from the access gates and the storage contacts 0.20 um, so that the word-line pads keep M1.b and Mn.b to the bitline and storage metal.

6. Write margin
===============

Writing is hardest with slow NMOS and fast PMOS (the kit's ``mos_sf`` section, labelled "Slow n, Fast p" in cornerMOSlv.lib) at the low supply. The bitline write margin is the BL voltage at which Q falls through VDD/2 while BL is pulled down linearly through a 1/0.13 um NMOS write driver, with WL at VDD and BLB held at VDD. A sample that never flips prints 0. The figure reads 3 to 6 mV under the DC trip point of the long cell and about 25 mV under that of the minimum cell, because Q crosses VDD/2 part of the way through the flip.

The pull-up length of the long cell was chosen with ``benches/write.sp`` on the extracted layouts, with ``signoff sim`` at sf, 1.08 V, -40 C and 125 C and 40 mismatch samples (seeds 1 to 40). The following table gives the mean and sigma of the margin for some of the lengths tried. At -40 C every length had a mean above 9 sigma, so 125 C sets the length.

.. list-table::
   :header-rows: 1

   * - Pull-up L (um)
     - Mean, 125 C (mV)
     - Sigma, 125 C (mV)
     - Mean / sigma
   * - 0.45
     - 8.5
     - 12.6
     - 0.67 (24 samples never flip)
   * - 0.55
     - 69.3
     - 22.1
     - 3.14
   * - 0.60
     - 102.5
     - 18.9
     - 5.43
   * - 0.65
     - 128.0
     - 18.3
     - 6.98
   * - 0.80
     - 185.4
     - 19.3
     - 9.60
   * - 1.00
     - 243.6
     - 17.9
     - 13.60

A straight-line fit to 1,200 pooled samples at 125 C (mean = 0.541 L - 225 mV with L in nm, sigma 20 mV) gives a mean of 5 sigma at about 0.60 um. Five blocks of 40 seeds at 0.605 um gave ratios of 4.91 to 6.46, so 0.605 um would pass or fail on the draw. The long cell uses 0.65 um. The lengths away from 0.6 um were run on the layout before its last change (the pull-up gate step), and the lengths of 0.595 to 0.61 um, run on both, moved by under 0.1 mV. The same study gave the minimum cell 244 mV over 22.6 mV at -40 C and 291 mV over 23.3 mV at 125 C. A plain ngspice run of the 0.605 um schematic with ``mos_sf_mismatch`` and the same seeds gave 166.8 mV over 15.6 mV at -40 C and 105.0 mV over 16.9 mV at 125 C, against 165.5 mV over 15.3 mV and 105.2 mV over 18.8 mV from the extracted layout.

The weak-read cell was sized with the same bench on extracted layouts (``signoff sim`` at sf, 1.08 V, -40 C and 125 C, 40 samples), the 0.13 and 0.30 um pull-ups as scratch builds that are not in the catalogue. A 0.13 um pull-up left samples at 0 mV at 125 C, a 0.20 um pull-up gave 150 to 233 mV (sigma 17.9 mV) and a 0.30 um pull-up 267 to 329 mV. The cell uses 0.20 um. The project's configuration holds the weak-read cell to these figures in three rows, which held the long cell in the first release with the same limits. The rows are given in the following table with their worst values from ``signoff run signoff/eritrack.toml`` on this release. The long cell gave 0.143, 128 mV and 80 mV in the first release.

.. list-table::
   :header-rows: 1

   * - Row
     - Conditions
     - Limit
     - Worst
   * - write_margin
     - sf, 1.08 V, -40 C and 125 C, 40 samples
     - sigma / mean at most 0.2
     - 0.095 at 125 C (0.058 at -40 C)
   * - write_margin_mean
     - as above
     - mean at least 1 mV
     - 189 mV at 125 C (249 mV at -40 C)
   * - read_disturb
     - fs, 1.32 V, -40 C and 125 C, 40 samples, each sample
     - peak of a stored zero at most 540 mV
     - 105 mV at -40 C

The read-disturb bench (``benches/read_disturb.sp``) stores a zero on the BL side, raises WL and holds both bitlines at VDD through PMOS left on, the worst case for a read. The limit is half the lowest supply. In the study no sample flipped, and the minimum cell peaked at 233 mV at fs, 1.32 V and 125 C. The long cell's peak is the word-line edge coupling through its 2 um access gate. Reads of the weak-read cell run at a lowered word-line level, so this full-level bench bounds its disturb from above.

7. Bitline capacitance
======================

The bitline wiring capacitance of one cell is given in the following table. The extracted value is the sum of the capacitors on BL in ``signoff extract signoff/eritrack.toml bitcell bitcell_long``. The hand value is the calculation of ``tests/test_measure.py`` from the drawn dimensions and the kit's extraction coefficients (Metal2 area and fringe to substrate and to Metal1, the sidewall to the word-line via pad, and the Metal3 word-line crossing). The test holds the ratio within 0.7 to 1.3.

.. list-table::
   :header-rows: 1

   * - Cell
     - Extracted (fF)
     - Hand (fF)
     - Hand / extracted
   * - bitcell
     - 0.608
     - 0.460
     - 0.76
   * - bitcell_long
     - 0.421
     - 0.347
     - 0.82

The hand value omits the Metal1 pad of the bitline contact and the coupling to the storage node, which is why it reads low. The junction of the access device adds about as much again, as the device's AD and PD in the extracted netlist show (0.125 um2 and 1.66 um). The extracted bitline of column16_long, with the precharge, carries 7.18 fF of wiring.

8. Replica lines of the second study round
==========================================

The second round of the read timing study starts every replica line at the line, by the release of its precharge or by the fall of a foot line, and weighs the charge of each part of a half line against the CONV line. Its cells are drawn at the weak-read pitch and listed in the following table, with the sizes that ``python3 -m eritrack build`` prints.

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Width x height (um)
   * - replica_cell_wr_f2, replica_cell_wr_f3
     - replica cell of m fingers of the data access (0.20/0.80 um), sources on VSS
     - 4.590 x 3.940
   * - replica_cell_wr_foot2, replica_cell_wr_foot3
     - the same with the sources on FOOT
     - 4.590 x 3.940
   * - replica_cell_wr_m3
     - the first round's replica cell at m = 3, one access 0.60/0.80 um, for the current ratio
     - 4.590 x 3.940
   * - column16_conv_wr_f2, column16_conv_wr_f3
     - CONV line, two fingered replica cells and 14 dummy cells, 0.6 and 0.9 um precharge
     - 4.590 x 65.730 and 65.880
   * - rbl_half_wr_f2, rbl_half_wr_f3
     - half line, six fingered replica cells and two dummy cells, 2.0 and 2.9 um precharge
     - 4.590 x 34.910 and 35.360
   * - column16_conv_wr_w3, rbl_half_wr_w3
     - the same lines at m = 3 with one wide access a cell, 0.9 and 2.9 um precharge
     - 4.590 x 65.880 and 35.360
   * - column16_conv_wr_foot2, column16_conv_wr_foot3
     - CONV line of foot-tied cells, 0.6 um precharge, foot driver of 1.8 and 2.7 um under row 0
     - 4.590 x 69.355 and 69.805
   * - rbl_half_wr_foot2, rbl_half_wr_foot3
     - half line of foot-tied cells, 0.6 um precharge, foot driver of 5.4 and 8.1 um under row 0
     - 4.590 x 39.635 and 40.985

The fingered replica cell fills the NMOS strip with m access fingers in a row. Each inner diffusion is shared by two fingers, so m = 2 has one bitline contact between two VSS contacts and m = 3 has two, in the order BL, VSS, BL, VSS with the first BL contact under the bitline. The gates join in a poly bar above the fingers, and one contact takes RWL up to its Metal3 line over the cell centre. A Metal1 track at 2.10 to 2.26 um joins the inner bitline contact to the bitline. The storage latch is left out, because the tied node is the fingers' source, so VDD and BLB only pass through. The foot variant runs the sources down to a Metal1 link at 0.65 to 0.86 um and up a Via1 to FOOT on Metal2 at x = 3.50 um. Every pin keeps its place in the bitcell, so the cell abuts dummy cells and the precharge. The poly bar, the track and the link sit at fixed heights, so the generator refuses an access that reaches the bar, and only the weak-read size is signed off.

The replica-line precharge is one PMOS from VDD to BL in two fingers around one bitline contact, with a 0.30 um PMOS on BLB and no equalizer, whose drain would load the line. PRE_B runs across the cell on Metal3 as in the bitline precharge. The half line draws three times the current of the CONV line before its release, so its precharge is about three times as wide. The widths were set so that both lines sag by the same amount at the read level (read timing study, section 15).

The foot driver is an inverter from START to FOOT under row 0. Its two NMOS fingers of half the pull-down width and two 0.50 um PMOS fingers share one drain column under the FOOT line, START comes up on Metal2 at x = 1.20 um and turns into a poly bar between the devices, and BL and RWL pass through on Metal2 and Metal3. The pull-down is 0.45 um for every replica finger on the line, so that the foot rises by the same few millivolts on every line.

9. Sign-off status
==================

Every cell of sections 4 and 8 passes drc, lvs and pex in ``signoff run signoff/eritrack.toml``, with the replica control line on Metal3. The generator was also run over a range of sizes outside CI (lengths of 0.135 um, access lengths of 0.5, 1.205 and 3.4 um, pull-up lengths of 0.655 and 2.5 um, wider devices of 0.20, 0.45 and 0.30 um, each as bitcell, replica cell at m = 3, dummy cell and precharge, and a 16-row column at a 3.4 um access), and all 30 cells passed drc and lvs. The specification rows of the macro are open, as ``signoff/pending`` lists.
