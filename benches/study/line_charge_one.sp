charge of one replica line over its swing, by a known current
* ============================================================================
* line_charge_one.sp    line capacitance of one extracted column
* ============================================================================
* The replica cells stay off with RWL low.  line_charge_foot.sp is the same
* run for a foot line.  tests/test_charge.py puts other lines in place of
* rbl_half_wr_f3.

.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/rbl_half_wr_f3.spice
.param vdd   = 1.2
.param level = 0.548
.param sink  = 10u
.param high  = 1.15
.param low   = 0.75

Vdd      vdd    0      {vdd}
Vpre     pre_b  0      pwl(0 0 100p 0 110p {vdd})
Isink    rbl    0      pwl(0 0 150p 0 160p {sink})
Vrwl     rwl    0      0
Xline    rbl    rwl    pre_b  vdd    0      rbl_half_wr_f3

.tran 2p 2n

.meas tran t_high    when v(rbl)={high} fall=1
.meas tran t_low     when v(rbl)={low} fall=1
.meas tran c_line_ff param='sink * (t_low - t_high) / (high - low) * 1e15'

.control
set num_threads=1
.endc

.end
