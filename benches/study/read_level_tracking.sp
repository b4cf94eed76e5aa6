data-cell read time at a word-line level against a gate delay
* ============================================================================
* read_level_tracking.sp    cell read time at a level and gate delay
* ============================================================================
* Set level to rl_level_mv of read_level.sp at the same corner.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd   = 1.2
.param level = 0.55
.param c_bl  = 7.0f
.param dv    = 0.075

* ============================================================================
* Data cell, access and pull-down with the bitline at VDD
* ============================================================================

Vdd      vdd    0      {vdd}
Vbit     bit    0      {vdd}
Vlevel   wl     0      {level}
Xaccess  cell   wl     bit    0      sg13_lv_nmos w=0.2u  l=0.8u
Xdown    cell   vdd    0      0      sg13_lv_nmos w=0.3u  l=0.13u

* ============================================================================
* NAND2 and inverter, fan-out of four
* ============================================================================

Vclk     clk    0      pulse(0 {vdd} 0.2n 30p 30p 2n 4n)
Xshape1  clk1   clk    vdd    0      sg13g2_inv_1
Xshape2  clk2   clk1   vdd    0      sg13g2_inv_1
Xnand    nand   clk2   vdd    vdd    0      sg13g2_nand2_1
Xinv     out    nand   vdd    0      sg13g2_inv_1
Xfan1    fan1   out    vdd    0      sg13g2_inv_1
Xfan2    fan2   out    vdd    0      sg13g2_inv_1
Xfan3    fan3   out    vdd    0      sg13g2_inv_1
Xfan4    fan4   out    vdd    0      sg13g2_inv_1

.tran 1p 5n

* ============================================================================
* Figures
* ============================================================================

* read time of the cell on the column bitline of data_column.sp
* The bitline is 7 fF at tt and the split at sensing is 75 mV. Both are held
* fixed over the corners, so the ratio moves only with the cell current and
* the logic delay.
.meas tran cell_level  find i(vbit) at=4.5n
.meas tran rise_delay  trig v(clk2) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran fall_delay  trig v(clk2) val={vdd/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran cell_level_ua param='-cell_level * 1e6'
.meas tran cell_ps       param='c_bl * dv / -cell_level * 1e12'
.meas tran logic_ps      param='(rise_delay + fall_delay) / 2 * 1e12'
.meas tran tracking      param='cell_ps / logic_ps'

.control
set num_threads=1
.endc

.end
