read disturb of the bitcell
* ============================================================================
* read_disturb.sp    storage-node bump of the bitcell during a read
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/bitcell_wr.spice
.param vdd = 1.2

Xcell   bl     blb    wl     vdd    0      bitcell_wr
Vdd     vdd    0      {vdd}
Vwl     wl     0      pwl(0 0 1n 0 1.1n {vdd})

* precharge left on, the worst case: the bitlines never droop
Xpre    bl     0      vdd    vdd    sg13_lv_pmos w=1u l=0.13u
Xpreb   blb    0      vdd    vdd    sg13_lv_pmos w=1u l=0.13u

.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(bl)={vdd} v(blb)={vdd}
.tran 0.1n 40n uic

* from the word-line edge, past the start-up kick of uic
.meas tran q_bump_mv max  par('v(xcell.q) * 1000') from=1n to=40n
.meas tran q_held_mv find par('v(xcell.q) * 1000') at=40n

.end
