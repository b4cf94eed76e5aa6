charge of one foot-line replica line over its swing, by a known current
* ============================================================================
* line_charge_foot.sp    line capacitance of one extracted foot column
* ============================================================================
* RWL stands at the read level and START low, so FOOT holds the replica
* cells off as it does before a start.  tests/test_charge.py puts other foot
* lines in place of rbl_half_wr_foot3.

.lib cornerMOSlv.lib mos_tt
.include ../../build/extracted/rbl_half_wr_foot3.spice
.param vdd   = 1.2
.param level = 0.548
.param sink  = 10u
.param high  = 1.15
.param low   = 0.75

Vdd      vdd    0      {vdd}
Vpre     pre_b  0      pwl(0 0 100p 0 110p {vdd})
Isink    rbl    0      pwl(0 0 150p 0 160p {sink})
Vrwl     rwl    0      {level}
Vstart   start  0      0
Xline    rbl    rwl    pre_b  start  foot   vdd    0      rbl_half_wr_foot3

.tran 2p 2n

.meas tran t_high    when v(rbl)={high} fall=1
.meas tran t_low     when v(rbl)={low} fall=1
.meas tran c_line_ff param='sink * (t_low - t_high) / (high - low) * 1e15'

.control
set num_threads=1
.endc

.end
