latch: Q follows D while CLK is low and holds while CLK is high
* ============================================================================
* latch_function.sp    transparency and hold of the NAND latch
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/CELL.spice

Vdd   vdd  0  1.2
* D high, low, then toggles while CLK is high
Vd    d    0  pwl(0 0 0.5n 0 0.55n 1.2 2n 1.2 2.05n 0 3.5n 0 3.55n 1.2 5.5n 1.2 5.55n 0)
Vclk  clk  0  pwl(0 0 3n 0 3.05n 1.2 4.5n 1.2 4.55n 0 5n 0 5.05n 1.2)
Xdut  d clk q qb vdd 0 CELL
Cq    q    0  5f

.tran 5p 7n

.control
set num_threads=1
run
meas tran q_follow_high find v(q) at=1.8n
meas tran q_follow_low  find v(q) at=2.9n
meas tran q_held_low    find v(q) at=4.4n
meas tran q_held_high   find v(q) at=6.9n
echo "q_follow_high = $&q_follow_high"
echo "q_follow_low = $&q_follow_low"
echo "q_held_low = $&q_held_low"
echo "q_held_high = $&q_held_high"
.endc
.end
