bitline write margin of the bitcell
* ============================================================================
* write.sp    bitline write margin of the bitcell
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/bitcell_wr.spice
.param vdd  = 1.2
.param ramp = 2u

Xcell   bl     blb    wl     vdd    0      bitcell_wr
Vdd     vdd    0      {vdd}
Vwl     wl     0      {vdd}

* write driver
* Its source, the write ground, walks from VDD to 0 so that BL falls
* linearly. A slow data edge instead drops BL steeply near the driver's
* threshold and reads 30 mV low even over 2 us.
Vdata   data   0      pwl(0 0 1n {vdd})
Vground ground 0      pwl(0 {vdd} 2n {vdd} {ramp} 0)
Xdrive  bl     data   ground 0      sg13_lv_nmos w=1u l=0.13u
Xhold   blb    0      vdd    vdd    sg13_lv_pmos w=1u l=0.13u

* forced crossing after the walk, read as 0: a cell that never flips
Vend    end    0      pwl(0 {vdd} {ramp} {vdd} {ramp+2n} 0)

.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)={vdd} v(blb)={vdd}
.tran 0.5n {ramp+5n} uic

* BL where Q falls through VDD/2
* This is mid-flip, when BL has lost part of the driver's IR drop, so it
* reads under the DC trip point: 3 to 6 mV on the long cell, 25 mV on the
* minimum one.
.meas tran write_margin_mv find par('(time < ramp) * v(bl) * 1000')
+ when par('min(v(xcell.q), v(end))')={vdd/2} fall=1

.end
