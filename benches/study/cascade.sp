fixed and line parts of the cascade stages and their start stubs
* ============================================================================
* cascade.sp    stage delays of the DCCRBD halves, CONV and start stubs
* ============================================================================
* double = 1 hangs a second, unfired copy of each half line on it, which
* doubles the line capacitance: F = 2 D - D2 and S = D2 - D.
* late = 1 releases each replica precharge after its own control line edge.

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/column16_conv_wr.spice
.include ../../build/spice/rbl_half_wr.spice
.include ../../build/spice/rbl_half_wr_m3.spice
.include ../../build/spice/rbl_stub_wr.spice
.include timer_parts.sp
.param vdd    = 1.2
.param level  = 0.548
.param double = 0
.param copies = {double}
.param late   = 1
.param released = {late}

* ----------------------------------------------------------------------------
* Clock, read level and releases
* ----------------------------------------------------------------------------
* The read level is the generator's settled level at the corner (--at level=).

Vdd      vdd    0      {vdd}
Vrl      rl     0      {level}
Vclkb    clkb   0      pwl(0 {vdd} 200p {vdd} 230p 0)
Vpre     pre    0      pwl(0 {vdd} 150p {vdd} 160p 0)
Vfree    free   0      pwl(0 0 150p 0 160p {vdd})
Xhold    clkb   held   vdd    0      hold
Xdrive   clkb   rwl    rl     vdd    0      rl_driver
.if (released == 1)
Xrelease clkb   rel    vdd    0      hold
.else
Xrelease free   rel    vdd    0      buffer
.endif

.subckt buffer A Y VDD VSS
X1       A      B      VDD    VSS    inv
X2       B      Y      VDD    VSS    inv
.ends buffer

* ----------------------------------------------------------------------------
* CONV, m = 2
* ----------------------------------------------------------------------------

Xconv    rblc   rwl    rel    vdd    0      column16_conv_wr
Xlsc     rblc   saec   vdd    0      level_sense
Xldc     saec   loadc  vdd    0      inv

* ----------------------------------------------------------------------------
* DCCRBD cascade, m = 2
* ----------------------------------------------------------------------------

Xup2     rblu2  rwl    rel    vdd    0      rbl_half_wr
Xls_u2   rblu2  lsu2   vdd    0      level_sense
Xinv_u2  lsu2   lsub2  vdd    0      inv
Xdrv_l2  lsub2  rwll2  rl     vdd    0      rl_driver
Xrst_l2  rwll2  pre    0      0      sg13_lv_nmos w=0.3u l=0.13u
.if (released == 1)
Xrel_l2   lsub2  rell2  vdd    0      hold
.else
Xrel_l2   free   rell2  vdd    0      buffer
.endif
Xlo2     rbll2  rwll2  rell2  vdd    0      rbl_half_wr
Xls_l2   rbll2  saei2  vdd    0      level_sense
Xld_l2   saei2  loadl2 vdd    0      inv
.if (copies == 1)
Xupd2    rblu2  0      rel    vdd    0      rbl_half_wr
Xlod2    rbll2  0      rell2  vdd    0      rbl_half_wr
.endif

* ----------------------------------------------------------------------------
* DCCRBD cascade, m = 3
* ----------------------------------------------------------------------------

Xup3     rblu3  rwl    rel    vdd    0      rbl_half_wr_m3
Xls_u3   rblu3  lsu3   vdd    0      level_sense
Xinv_u3  lsu3   lsub3  vdd    0      inv
Xdrv_l3  lsub3  rwll3  rl     vdd    0      rl_driver
Xrst_l3  rwll3  pre    0      0      sg13_lv_nmos w=0.3u l=0.13u
.if (released == 1)
Xrel_l3   lsub3  rell3  vdd    0      hold
.else
Xrel_l3   free   rell3  vdd    0      buffer
.endif
Xlo3     rbll3  rwll3  rell3  vdd    0      rbl_half_wr_m3
Xls_l3   rbll3  saei3  vdd    0      level_sense
Xld_l3   saei3  loadl3 vdd    0      inv
.if (copies == 1)
Xupd3    rblu3  0      rel    vdd    0      rbl_half_wr_m3
Xlod3    rbll3  0      rell3  vdd    0      rbl_half_wr_m3
.endif

* ----------------------------------------------------------------------------
* Replica stub, two short lines of the same six replica cells (m = 2)
* ----------------------------------------------------------------------------

Xstub1   rbls1  rwl    rel    vdd    0      rbl_stub_wr
Xls_s1   rbls1  lss1   vdd    0      level_sense
Xinv_s1  lss1   lss1b  vdd    0      inv
Xdrv_s2  lss1b  rwls2  rl     vdd    0      rl_driver
Xrst_s2  rwls2  pre    0      0      sg13_lv_nmos w=0.3u l=0.13u
.if (released == 1)
Xrel_s2   lss1b  rels2  vdd    0      hold
.else
Xrel_s2   free   rels2  vdd    0      buffer
.endif
Xstub2   rbls2  rwls2  rels2  vdd    0      rbl_stub_wr
Xls_s2   rbls2  startr vdd    0      level_sense
Xld_s2   startr loadr  vdd    0      inv

* ----------------------------------------------------------------------------
* Logic stub, the same gates with the replica lines left out (m = 3)
* ----------------------------------------------------------------------------

Xinv_q1  held   lin1   vdd    0      inv
Xls_q1   lin1   lsq1   vdd    0      level_sense
Xinv_q1b lsq1   lsq1b  vdd    0      inv
Xdrv_q2  lsq1b  rwlq2  rl     vdd    0      rl_driver
Xrst_q2  rwlq2  pre    0      0      sg13_lv_nmos w=0.3u l=0.13u
Xgates   rwlq2  vdd    0      replica_gates
Xhold_q2 lsq1b  relq2  vdd    0      hold
Xinv_q2  relq2  lin2   vdd    0      inv
Xls_q2   lin2   startl vdd    0      level_sense
Xld_q2   startl loadq  vdd    0      inv

.tran 2p 5n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.meas tran t_edge  when v(rwl)={level / 2} rise=1
.meas tran t_conv  when v(saec)={vdd / 2} rise=1
.meas tran t_l2    when v(rwll2)={level / 2} rise=1
.meas tran t_i2    when v(saei2)={vdd / 2} rise=1
.meas tran t_l3    when v(rwll3)={level / 2} rise=1
.meas tran t_i3    when v(saei3)={vdd / 2} rise=1
.meas tran t_s2    when v(rwls2)={level / 2} rise=1
.meas tran t_sr    when v(startr)={vdd / 2} rise=1
.meas tran t_sl    when v(startl)={vdd / 2} rise=1
.meas tran conv_ps        param='(t_conv - t_edge) * 1e12'
.meas tran d1_m2_ps       param='(t_l2 - t_edge) * 1e12'
.meas tran d2_m2_ps       param='(t_i2 - t_l2) * 1e12'
.meas tran d1_m3_ps       param='(t_l3 - t_edge) * 1e12'
.meas tran d2_m3_ps       param='(t_i3 - t_l3) * 1e12'
.meas tran stub1_ps       param='(t_s2 - t_edge) * 1e12'
.meas tran stub2_ps       param='(t_sr - t_s2) * 1e12'
.meas tran t_replica_ps   param='(t_i2 - t_sr) * 1e12'
.meas tran start_logic_ps param='(t_sl - t_edge) * 1e12'
.meas tran t_logic_ps     param='(t_i3 - t_sl) * 1e12'
.meas tran peak_conv_v    max v(rblc)  from=200p to=3n
.meas tran peak_upper_v   max v(rblu2) from=200p to=3n
.meas tran peak_lower_v   max v(rbll2) from=200p to=3n
.meas tran peak_upper3_v  max v(rblu3) from=200p to=3n
.meas tran peak_lower3_v  max v(rbll3) from=200p to=3n
.meas tran peak_stub_v    max v(rbls2) from=200p to=3n

.control
set num_threads=1
.endc

.end
