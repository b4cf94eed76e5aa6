bitline write margin of the bitcell
* ============================================================================
* write.sp    bitline write margin of the bitcell
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/bitcell_long.spice
.param vdd  = 1.2
.param ramp = 1u

Xcell   bl     blb    wl     vdd    0      bitcell_long
Vdd     vdd    0      {vdd}
Vwl     wl     0      {vdd}

* write driver
* Its source, the write ground, walks from VDD to 0 so that BL falls
* linearly. A slow data edge instead drops BL steeply near the driver's
* threshold and reads 70 mV low at 200 ns.
Vdata   data   0      pwl(0 0 1n {vdd})
Vground ground 0      pwl(0 {vdd} 2n {vdd} {ramp} 0)
Xdrive  bl     data   ground 0      sg13_lv_nmos w=1u l=0.13u
Xhold   blb    0      vdd    vdd    sg13_lv_pmos w=1u l=0.13u

.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)={vdd} v(blb)={vdd}
.tran 0.5n {ramp} uic

* BL just past the flip, or 0 if Q never falls
.meas tran write_margin_mv max par('(v(xcell.q) < vdd/2) * v(bl) * 1000')

.end
