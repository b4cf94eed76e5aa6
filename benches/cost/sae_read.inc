* ============================================================================
* sae_read.inc    one-cell read with an inverter sense enable
* ============================================================================

.include ../../build/spice/bitcell_long.spice
.param vdd = 1.2
.param bit = 0

.subckt inverter in out vdd vss
Xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
Xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends inverter

Xcell   bl     blb    wl     vdd    0      bitcell_long
Vdd     vdd    0      {vdd}
Vwl     wl     0      pwl(0 0 100p 0 150p {vdd})
Cbl     bl     0      10f
Cblb    blb    0      10f

* sense enable
* SAE rises when BL falls through the first inverter's threshold. With bit = 1
* the cell pulls BLB instead, so SAE never rises.
Xsense  bl     sense  vdd    0      inverter
Xbuffer sense  buffer vdd    0      inverter
Xsae    buffer sae    vdd    0      inverter

.ic v(xcell.q)={bit * vdd} v(xcell.qb)={vdd - bit * vdd} v(bl)={vdd} v(blb)={vdd}
.ic v(sense)=0 v(buffer)={vdd} v(sae)=0
