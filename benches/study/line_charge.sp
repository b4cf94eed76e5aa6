charge of every replica line with its level sense, by a known current
* ============================================================================
* line_charge.sp    capacitance of the CONV and half replica lines
* ============================================================================
* Each line is released at 100 ps and discharged by a known current from
* 150 ps, and C = I dt / dV from 50 mV to 450 mV under VDD.  The replica
* cells stay off (RWL low, or FOOT at VDD with RWL at the read level).  The
* m3 lines are the first round's, with its bitline precharge and level sense.

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/column16_conv_wr_f2.spice
.include ../../build/spice/column16_conv_wr_f3.spice
.include ../../build/spice/column16_conv_wr_foot2.spice
.include ../../build/spice/column16_conv_wr_foot3.spice
.include ../../build/spice/column16_conv_wr_m3.spice
.include ../../build/spice/column16_conv_wr_w3.spice
.include ../../build/spice/level_sense.spice
.include ../../build/spice/level_sense_buffered.spice
.include ../../build/spice/rbl_half_wr_f2.spice
.include ../../build/spice/rbl_half_wr_f3.spice
.include ../../build/spice/rbl_half_wr_foot2.spice
.include ../../build/spice/rbl_half_wr_foot3.spice
.include ../../build/spice/rbl_half_wr_m3.spice
.include ../../build/spice/rbl_half_wr_w3.spice
.param vdd   = 1.2
.param level = 0.548
.param sink  = 10u
.param high  = {vdd - 0.05}
.param low   = {vdd - 0.45}

Vdd      vdd    0      {vdd}
Vrl      rl     0      {level}
Vpre     pre_b  0      pwl(0 0 100p 0 110p {vdd})

Xcm3     rcm3   0      pre_b  vdd    0      column16_conv_wr_m3
Xls_cm3  rcm3   ycm3   vdd    0      level_sense
Icm3     rcm3   0      pwl(0 0 150p 0 160p {sink})
Xhm3     rhm3   0      pre_b  vdd    0      rbl_half_wr_m3
Xls_hm3  rhm3   yhm3   vdd    0      level_sense
Ihm3     rhm3   0      pwl(0 0 150p 0 160p {sink})
Xcw3     rcw3   0      pre_b  vdd    0      column16_conv_wr_w3
Xls_cw3  rcw3   ycw3   vdd    0      level_sense_buffered
Icw3     rcw3   0      pwl(0 0 150p 0 160p {sink})
Xhw3     rhw3   0      pre_b  vdd    0      rbl_half_wr_w3
Xls_hw3  rhw3   yhw3   vdd    0      level_sense_buffered
Ihw3     rhw3   0      pwl(0 0 150p 0 160p {sink})
Xcf2     rcf2   0      pre_b  vdd    0      column16_conv_wr_f2
Xls_cf2  rcf2   ycf2   vdd    0      level_sense_buffered
Icf2     rcf2   0      pwl(0 0 150p 0 160p {sink})
Xhf2     rhf2   0      pre_b  vdd    0      rbl_half_wr_f2
Xls_hf2  rhf2   yhf2   vdd    0      level_sense_buffered
Ihf2     rhf2   0      pwl(0 0 150p 0 160p {sink})
Xcf3     rcf3   0      pre_b  vdd    0      column16_conv_wr_f3
Xls_cf3  rcf3   ycf3   vdd    0      level_sense_buffered
Icf3     rcf3   0      pwl(0 0 150p 0 160p {sink})
Xhf3     rhf3   0      pre_b  vdd    0      rbl_half_wr_f3
Xls_hf3  rhf3   yhf3   vdd    0      level_sense_buffered
Ihf3     rhf3   0      pwl(0 0 150p 0 160p {sink})
Xct2     rct2   rl     pre_b  0      fct2   vdd    0      column16_conv_wr_foot2
Xls_ct2  rct2   yct2   vdd    0      level_sense_buffered
Ict2     rct2   0      pwl(0 0 150p 0 160p {sink})
Xht2     rht2   rl     pre_b  0      fht2   vdd    0      rbl_half_wr_foot2
Xls_ht2  rht2   yht2   vdd    0      level_sense_buffered
Iht2     rht2   0      pwl(0 0 150p 0 160p {sink})
Xct3     rct3   rl     pre_b  0      fct3   vdd    0      column16_conv_wr_foot3
Xls_ct3  rct3   yct3   vdd    0      level_sense_buffered
Ict3     rct3   0      pwl(0 0 150p 0 160p {sink})
Xht3     rht3   rl     pre_b  0      fht3   vdd    0      rbl_half_wr_foot3
Xls_ht3  rht3   yht3   vdd    0      level_sense_buffered
Iht3     rht3   0      pwl(0 0 150p 0 160p {sink})

.tran 2p 2.5n

.meas tran th_cm3 when v(rcm3)={high} fall=1
.meas tran tl_cm3 when v(rcm3)={low} fall=1
.meas tran c_cm3_ff param='sink * (tl_cm3 - th_cm3) / (high - low) * 1e15'
.meas tran th_hm3 when v(rhm3)={high} fall=1
.meas tran tl_hm3 when v(rhm3)={low} fall=1
.meas tran c_hm3_ff param='sink * (tl_hm3 - th_hm3) / (high - low) * 1e15'
.meas tran th_cw3 when v(rcw3)={high} fall=1
.meas tran tl_cw3 when v(rcw3)={low} fall=1
.meas tran c_cw3_ff param='sink * (tl_cw3 - th_cw3) / (high - low) * 1e15'
.meas tran th_hw3 when v(rhw3)={high} fall=1
.meas tran tl_hw3 when v(rhw3)={low} fall=1
.meas tran c_hw3_ff param='sink * (tl_hw3 - th_hw3) / (high - low) * 1e15'
.meas tran th_cf2 when v(rcf2)={high} fall=1
.meas tran tl_cf2 when v(rcf2)={low} fall=1
.meas tran c_cf2_ff param='sink * (tl_cf2 - th_cf2) / (high - low) * 1e15'
.meas tran th_hf2 when v(rhf2)={high} fall=1
.meas tran tl_hf2 when v(rhf2)={low} fall=1
.meas tran c_hf2_ff param='sink * (tl_hf2 - th_hf2) / (high - low) * 1e15'
.meas tran th_cf3 when v(rcf3)={high} fall=1
.meas tran tl_cf3 when v(rcf3)={low} fall=1
.meas tran c_cf3_ff param='sink * (tl_cf3 - th_cf3) / (high - low) * 1e15'
.meas tran th_hf3 when v(rhf3)={high} fall=1
.meas tran tl_hf3 when v(rhf3)={low} fall=1
.meas tran c_hf3_ff param='sink * (tl_hf3 - th_hf3) / (high - low) * 1e15'
.meas tran th_ct2 when v(rct2)={high} fall=1
.meas tran tl_ct2 when v(rct2)={low} fall=1
.meas tran c_ct2_ff param='sink * (tl_ct2 - th_ct2) / (high - low) * 1e15'
.meas tran th_ht2 when v(rht2)={high} fall=1
.meas tran tl_ht2 when v(rht2)={low} fall=1
.meas tran c_ht2_ff param='sink * (tl_ht2 - th_ht2) / (high - low) * 1e15'
.meas tran th_ct3 when v(rct3)={high} fall=1
.meas tran tl_ct3 when v(rct3)={low} fall=1
.meas tran c_ct3_ff param='sink * (tl_ct3 - th_ct3) / (high - low) * 1e15'
.meas tran th_ht3 when v(rht3)={high} fall=1
.meas tran tl_ht3 when v(rht3)={low} fall=1
.meas tran c_ht3_ff param='sink * (tl_ht3 - th_ht3) / (high - low) * 1e15'
.meas tran ratio_m3 param='c_hm3_ff / c_cm3_ff'
.meas tran ratio_w3 param='c_hw3_ff / c_cw3_ff'
.meas tran ratio_f2 param='c_hf2_ff / c_cf2_ff'
.meas tran ratio_f3 param='c_hf3_ff / c_cf3_ff'
.meas tran ratio_foot2 param='c_ht2_ff / c_ct2_ff'
.meas tran ratio_foot3 param='c_ht3_ff / c_ct3_ff'

.control
set num_threads=1
.endc

.end
