read of the data column at the lowered word-line level
* ============================================================================
* data_column.sp    cell current, bitline load, development and push
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/column16_wr.spice
.include timer_parts.sp
.param vdd   = 1.2
.param level = 0.548
.param dv    = 0.075
.param probe = 20u

* ----------------------------------------------------------------------------
* Column
* The read level is the generator's settled level at the corner (--at level=).
* ----------------------------------------------------------------------------

Vdd      vdd    0      {vdd}
Vrl      rl     0      {level}
Vclkb    clkb   0      pwl(0 {vdd} 200p {vdd} 230p 0)
Vpre     pre_b  0      pwl(0 0 150p 0 160p {vdd})
Xdrive   clkb   wl     rl     vdd    0      rl_driver
Xcolumn  bl     blb    wl     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b vdd 0 column16_wr
Xload    bl     blb    vdd    0      bitline_load

* known charge into BLB after the read, for its capacitance
Iprobe   blb    0      pwl(0 0 3n 0 3.01n {probe} 3.11n {probe} 3.12n 0)

.ic v(xcolumn.xr0.q)=0 v(xcolumn.xr0.qb)={vdd}
.tran 2p 3.4n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.meas tran t_edge    when v(wl)={level / 2} rise=1
.meas tran t_split   when par('v(blb) - v(bl)')={dv} cross=1
.meas tran t_30      when par('v(blb) - v(bl)')=0.03 cross=1
.meas tran t_60      when par('v(blb) - v(bl)')=0.06 cross=1
.meas tran bl_peak   max v(bl) from=200p to=800p
.meas tran split_min min par('v(blb) - v(bl)') from=200p to=800p
.meas tran blb_on    find v(blb) at=2.99n
.meas tran blb_off   find v(blb) at=3.2n
.meas tran c_bl_ff   param='probe * 0.105n / (blb_on - blb_off) * 1e15'
.meas tran i_cell_ua param='c_bl_ff * 0.03e-15 / (t_60 - t_30) * 1e6'
.meas tran t_dev_ps  param='(t_split - t_edge) * 1e12'
.meas tran push_mv   param='(bl_peak - vdd) * 1000'
.meas tran dip_mv    param='split_min * 1000'
.meas tran q_push_fc param='-split_min * c_bl_ff'

.control
set num_threads=1
.endc

.end
