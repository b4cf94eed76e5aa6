timing multiplier reset between two reads
* ============================================================================
* tmc_reset.sp    TMC second read after a short low phase
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include tmc_parts.sp
.param vdd   = 1.2
.param start = 300p
.param t     = 300p
.param edge  = 40p
.param high  = 3n
.param low   = 1n
.param lag   = 0

* ============================================================================
* Supplies and stimuli
* ============================================================================

* START falls at the end of the high phase, SAE_I lag later
.param fall  = {start + high}
.param again = {start + high + low}

Vdd      vdd    0      {vdd}
Vstart   start  0      pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd}
+                          {fall-edge/2} {vdd} {fall+edge/2} 0
+                          {again-edge/2} 0 {again+edge/2} {vdd})
Vsense   sae_i  0      pwl(0 0 {start+t-edge/2} 0 {start+t+edge/2} {vdd}
+                          {fall+lag-edge/2} {vdd} {fall+lag+edge/2} 0
+                          {again+t-edge/2} 0 {again+t+edge/2} {vdd})

* ============================================================================
* Multiplier
* ============================================================================

Xtmc     start  sae_i  out    a1 a2 a3 a4 a5 a6 a7 a8  vdd  0  tmc8
Xnext    out    outb   vdd    0      inv_tmc

.tran 2p {start + 2 * high + low}

* ============================================================================
* Figures
* ============================================================================

.control
set num_threads=1
run

let half = v(vdd)[0] / 2
let last = length(time) - 1
meas tran fall_at  when v(start)=$&half fall=1
meas tran sense_at when v(sae_i)=$&half fall=1
meas tran again_at when v(start)=$&half rise=2
let before = again_at - 20p

* first count before either input falls
* SAE_I falling first releases the frozen front, which then runs on.
let count_at = fall_at - (fall_at - sense_at) * (sense_at lt fall_at)
let first = floor(mean(time lt count_at) * length(time)) - 1

* capture counts
let capture_count = 0
let capture_count_second = 0
foreach node a1 a2 a3 a4 a5 a6 a7 a8
  let capture_count = capture_count + (v($node)[first] lt half)
  let capture_count_second = capture_count_second + (v($node)[last] lt half)
end
echo "capture_count = $&capture_count"
echo "capture_count_second = $&capture_count_second"

* first and second output delay
meas tran out_delay        trig v(start) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran out_delay_second trig v(start) val=$&half rise=2 targ v(out) val=$&half rise=2
let out_ps        = out_delay * 1e12
let out_second_ps = out_delay_second * 1e12
echo "out_ps = $&out_ps"
echo "out_second_ps = $&out_second_ps"

* output reset
meas tran reset_delay trig v(start) val=$&half fall=1 targ v(out) val=$&half fall=1
let reset_ps = reset_delay * 1e12
echo "reset_ps = $&reset_ps"

* nodes away from idle during the low phase
let low_phase = (time gt fall_at) * (time lt before)
let busy = v(out) gt half
foreach node a1 a2 a3 a4 a5 a6 a7 a8 xtmc.n1 xtmc.n2 xtmc.n3 xtmc.n4 xtmc.n5 xtmc.n6 xtmc.n7 xtmc.n8 xtmc.u1 xtmc.u2 xtmc.u3 xtmc.u4 xtmc.u5 xtmc.u6 xtmc.u7 xtmc.u8 xtmc.u9 xtmc.u10 xtmc.u11 xtmc.u12 xtmc.u13 xtmc.u14 xtmc.u15
  let busy = busy + (v($node) lt half)
end
foreach node xtmc.f1 xtmc.f2 xtmc.f3 xtmc.f4 xtmc.f5 xtmc.f6 xtmc.f7 xtmc.b2 xtmc.b3 xtmc.b4 xtmc.b5 xtmc.b6 xtmc.b7 xtmc.b8 xtmc.b9 xtmc.b10 xtmc.b11 xtmc.b12 xtmc.b13 xtmc.b14 xtmc.b15 xtmc.b16
  let busy = busy + (v($node) gt half)
end
let idle_ps = (vecmax((busy gt 0) * low_phase * time) - fall_at) * 1e12
let busy_nodes = busy[floor(mean(time lt before) * length(time)) - 1]
echo "idle_ps = $&idle_ps"
echo "busy_nodes = $&busy_nodes"
.endc

.end
