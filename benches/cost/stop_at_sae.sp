read that stops at its sense-enable edge
* ============================================================================
* stop_at_sae.sp    read stopped at SAE, plain measures
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include sae_read.inc

.meas tran card_sae when v(sae)=0.6 rise=1 td=200p

.control
* The uic start lifts SAE to about 1 V for the first picoseconds, so the stop
* waits for the word-line edge.
stop when time > 200p when v(sae) > 0.6
tran 5p 4.5n uic
meas tran t_sae when v(sae)=0.6 rise=1 td=200p
let sae_ns = t_sae * 1e9
let last = length(time) - 1
let split_mv = (v(blb)[last] - v(bl)[last]) * 1000
let stop_ns = time[last] * 1e9
echo "sae_ns = $&sae_ns"
echo "split_mv = $&split_mv"
echo "stop_ns = $&stop_ns"
.endc

.end
