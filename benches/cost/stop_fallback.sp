read that stops at its sense-enable edge or reads the stop time
* ============================================================================
* stop_fallback.sp    read stopped at SAE, with a stop-time fallback
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include sae_read.inc

.control
stop when time > 200p when v(sae) > 0.6
tran 5p 4.5n uic

* crossing or stop time
* The last point is above the threshold only when the stop fired, so the
* measures run only then and never fail.
let last = length(time) - 1
let split = v(blb) - v(bl)
if v(sae)[last] > 0.6
  meas tran t_sae when v(sae)=0.6 rise=1 td=200p
  meas tran split_at_sae find split when v(sae)=0.6 rise=1 td=200p
else
  let t_sae = time[last]
  let split_at_sae = split[last]
end

let sae_ns = t_sae * 1e9
let split_mv = split_at_sae * 1000
echo "sae_ns = $&sae_ns"
echo "split_mv = $&split_mv"
.endc

.end
