sag of the replica lines under their precharge, and the foot before and after the start
* ============================================================================
* replica_sag.sp    precharge sag and foot drop of the replica lines
* ============================================================================
* Every control line stands at the read level with every precharge on.  The
* precharge-start lines then sag by what their replica cells draw through
* the precharge.  The foot lines are started at 1 ns, so their sag before it
* shows that nothing flows, and their foot after it is the drop of the foot
* driver at the full replica current.

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/column16_conv_wr_m3.spice
.include ../../build/spice/rbl_half_wr_m3.spice
.include ../../build/spice/column16_conv_wr_w3.spice
.include ../../build/spice/rbl_half_wr_w3.spice
.include ../../build/spice/column16_conv_wr_f2.spice
.include ../../build/spice/rbl_half_wr_f2.spice
.include ../../build/spice/column16_conv_wr_f3.spice
.include ../../build/spice/rbl_half_wr_f3.spice
.include ../../build/spice/column16_conv_wr_foot2.spice
.include ../../build/spice/rbl_half_wr_foot2.spice
.include ../../build/spice/column16_conv_wr_foot3.spice
.include ../../build/spice/rbl_half_wr_foot3.spice
.param vdd   = 1.2
.param level = 0.548

Vdd      vdd    0      {vdd}
Vrl      rl     0      {level}
Vstart   start  0      pwl(0 0 1n 0 1.01n {vdd})

* ----------------------------------------------------------------------------
* Precharge start, CONV and half line of each replica cell
* ----------------------------------------------------------------------------

Xcm3     rcm3   rl     0      vdd    0      column16_conv_wr_m3
Xhm3     rhm3   rl     0      vdd    0      rbl_half_wr_m3
Xcw3     rcw3   rl     0      vdd    0      column16_conv_wr_w3
Xhw3     rhw3   rl     0      vdd    0      rbl_half_wr_w3
Xcf2     rcf2   rl     0      vdd    0      column16_conv_wr_f2
Xhf2     rhf2   rl     0      vdd    0      rbl_half_wr_f2
Xcf3     rcf3   rl     0      vdd    0      column16_conv_wr_f3
Xhf3     rhf3   rl     0      vdd    0      rbl_half_wr_f3

* ----------------------------------------------------------------------------
* Foot start
* ----------------------------------------------------------------------------

Xct2     rct2   rl     0      start  fct2   vdd    0      column16_conv_wr_foot2
Xht2     rht2   rl     0      start  fht2   vdd    0      rbl_half_wr_foot2
Xct3     rct3   rl     0      start  fct3   vdd    0      column16_conv_wr_foot3
Xht3     rht3   rl     0      start  fht3   vdd    0      rbl_half_wr_foot3

.tran 10p 2n

.meas tran sag_conv_m3_mv   find par('(vdd - v(rcm3)) * 1000') at=0.95n
.meas tran sag_half_m3_mv   find par('(vdd - v(rhm3)) * 1000') at=0.95n
.meas tran sag_conv_w3_mv   find par('(vdd - v(rcw3)) * 1000') at=0.95n
.meas tran sag_half_w3_mv   find par('(vdd - v(rhw3)) * 1000') at=0.95n
.meas tran sag_conv_f2_mv   find par('(vdd - v(rcf2)) * 1000') at=0.95n
.meas tran sag_half_f2_mv   find par('(vdd - v(rhf2)) * 1000') at=0.95n
.meas tran sag_conv_f3_mv   find par('(vdd - v(rcf3)) * 1000') at=0.95n
.meas tran sag_half_f3_mv   find par('(vdd - v(rhf3)) * 1000') at=0.95n
.meas tran sag_ratio_m3     param='sag_half_m3_mv / sag_conv_m3_mv'
.meas tran sag_ratio_w3     param='sag_half_w3_mv / sag_conv_w3_mv'
.meas tran sag_ratio_f2     param='sag_half_f2_mv / sag_conv_f2_mv'
.meas tran sag_ratio_f3     param='sag_half_f3_mv / sag_conv_f3_mv'
.meas tran sag_conv_foot2_mv find par('(vdd - v(rct2)) * 1000') at=0.95n
.meas tran sag_half_foot2_mv find par('(vdd - v(rht2)) * 1000') at=0.95n
.meas tran sag_conv_foot3_mv find par('(vdd - v(rct3)) * 1000') at=0.95n
.meas tran sag_half_foot3_mv find par('(vdd - v(rht3)) * 1000') at=0.95n
.meas tran foot_conv_foot2_mv find par('v(fct2) * 1000') at=1.95n
.meas tran foot_half_foot2_mv find par('v(fht2) * 1000') at=1.95n
.meas tran foot_conv_foot3_mv find par('v(fct3) * 1000') at=1.95n
.meas tran foot_half_foot3_mv find par('v(fht3) * 1000') at=1.95n

.control
set num_threads=1
.endc

.end
