stages after the sense enable: SAE buffer, sense amplifier and output latch
* ============================================================================
* access_stages.sp    SAE buffer, sense amplifier and output latch delays
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/sense_amp.spice
.include ../../build/spice/latch_x1.spice
.param vdd   = 1.2
.param split = 0.05
.param edge  = 300p
.param wide  = 1
.param wide_driver = {wide}

* ----------------------------------------------------------------------------
* Sense enable into the SAE line of 16 sense amplifiers
* ----------------------------------------------------------------------------
* Every bitline pair holds the split from an ideal source, BL high.

Vdd      vdd    0      {vdd}
Vbl      bl     0      {vdd}
Vblb     blb    0      {vdd - split}
Vsae     sae_in 0      pwl(0 0 {edge} 0 {edge + 30p} {vdd})

* two stages, the second four inv_x8 in parallel, or inv_x2 and one inv_x8
.if (wide_driver == 1)
Xbuf1    sae_in sae_b  vdd    0      inv_x4
Xbuf2    sae_b  sae    vdd    0      inv_x8
Xbuf3    sae_b  sae    vdd    0      inv_x8
Xbuf4    sae_b  sae    vdd    0      inv_x8
Xbuf5    sae_b  sae    vdd    0      inv_x8
.else
Xbuf1    sae_in sae_b  vdd    0      inv_x2
Xbuf2    sae_b  sae    vdd    0      inv_x8
.endif

Xsa1     bl     blb    sae    q      qb     vdd    0      sense_amp
Xsa2     bl     blb    sae    q2     qb2    vdd    0      sense_amp
Xsa3     bl     blb    sae    q3     qb3    vdd    0      sense_amp
Xsa4     bl     blb    sae    q4     qb4    vdd    0      sense_amp
Xsa5     bl     blb    sae    q5     qb5    vdd    0      sense_amp
Xsa6     bl     blb    sae    q6     qb6    vdd    0      sense_amp
Xsa7     bl     blb    sae    q7     qb7    vdd    0      sense_amp
Xsa8     bl     blb    sae    q8     qb8    vdd    0      sense_amp
Xsa9     bl     blb    sae    q9     qb9    vdd    0      sense_amp
Xsa10    bl     blb    sae    q10    qb10   vdd    0      sense_amp
Xsa11    bl     blb    sae    q11    qb11   vdd    0      sense_amp
Xsa12    bl     blb    sae    q12    qb12   vdd    0      sense_amp
Xsa13    bl     blb    sae    q13    qb13   vdd    0      sense_amp
Xsa14    bl     blb    sae    q14    qb14   vdd    0      sense_amp
Xsa15    bl     blb    sae    q15    qb15   vdd    0      sense_amp
Xsa16    bl     blb    sae    q16    qb16   vdd    0      sense_amp

* ----------------------------------------------------------------------------
* Output latch, open while SAE is high, and the output driver
* ----------------------------------------------------------------------------

Xopen    sae    open_b vdd    0      inv_x1
Xlatch   q      open_b dout_l dout_lb vdd  0      latch_x1
Xout1    dout_l dout_b vdd    0      inv_x2
Xout2    dout_b dout   vdd    0      inv_x8

* the latch and the outputs of every sense amplifier start low
.ic v(dout_l)=0 v(dout_lb)={vdd} v(dout_b)={vdd} v(dout)=0
.tran 1p 1.5n uic

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_in   when v(sae_in)=$&half rise=1
meas tran t_sae  when v(sae)=$&half rise=1
meas tran t_q    when v(q)=$&half rise=1 td=200p
meas tran t_l    when v(dout_l)=$&half rise=1 td=200p
meas tran t_dout when v(dout)=$&half rise=1 td=200p
let sae_buffer_ps = (t_sae - t_in) * 1e12
let sense_ps      = (t_q - t_sae) * 1e12
let latch_ps      = (t_l - t_q) * 1e12
let driver_ps     = (t_dout - t_l) * 1e12
let after_sae_ps  = (t_dout - t_in) * 1e12
echo "sae_buffer_ps = $&sae_buffer_ps"
echo "sense_ps = $&sense_ps"
echo "latch_ps = $&latch_ps"
echo "driver_ps = $&driver_ps"
echo "after_sae_ps = $&after_sae_ps"
.endc

.end
