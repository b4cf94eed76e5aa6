timing multiplier capture count and output delay
* ============================================================================
* tmc.sp    TMC capture count, output delay and unit delay
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include tmc_parts.sp
.param vdd   = 1.2
.param start = 300p
.param t     = 300p
.param edge  = 40p

* ============================================================================
* Supplies and stimuli
* ============================================================================

Vdd      vdd    0      {vdd}
Vstart   start  0      pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd})
Vsense   sae_i  0      pwl(0 0 {start+t-edge/2} 0 {start+t+edge/2} {vdd})
Vforward fin    0      pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd})
Vback    bin    0      pwl(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0)

* ============================================================================
* Multiplier and chains
* ============================================================================

Xtmc     start  sae_i  out    a1 a2 a3 a4 a5 a6 a7 a8  vdd  0  tmc8
Xnext    out    outb   vdd    0      inv_tmc

Xforward fin    fout   vdd    0      tmc_forward8
Xback    bin    bout   vdd    0      tmc_backward8

.tran 2p 4n

* ============================================================================
* Figures
* ============================================================================

.control
set num_threads=1
run

let half = v(vdd)[0] / 2
let last = length(time) - 1

* capture count
let capture_count = 0
foreach node a1 a2 a3 a4 a5 a6 a7 a8
  let capture_count = capture_count + (v($node)[last] lt half)
end
echo "capture_count = $&capture_count"

* output delay at trim 0
meas tran out_delay trig v(start) val=$&half rise=1 targ v(out) val=$&half rise=1
let out_ps = out_delay * 1e12
echo "out_ps = $&out_ps"

* unit delay, forward and backward
meas tran forward_2 when v(xforward.a2)=$&half fall=1
meas tran forward_6 when v(xforward.a6)=$&half fall=1
meas tran back_6    when v(xback.b6)=$&half rise=1
meas tran back_2    when v(xback.b2)=$&half rise=1
let tau_ps      = (forward_6 - forward_2) / 4 * 1e12
let tau_back_ps = (back_2 - back_6) / 4 * 1e12
echo "tau_ps = $&tau_ps"
echo "tau_back_ps = $&tau_back_ps"
.endc

.end
