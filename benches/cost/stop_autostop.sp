read that ends by autostop at its sense-enable edge
* ============================================================================
* stop_autostop.sp    read ended by the autostop option
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include sae_read.inc

.option autostop
.tran 5p 4.5n uic
.meas tran t_sae when v(sae)=0.6 rise=1 td=200p
.meas tran split_v find par('v(blb) - v(bl)') when v(sae)=0.6 rise=1 td=200p

.end
