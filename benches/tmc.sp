timing multiplier alone: capture count, output delay and unit delay
* ============================================================================
* tmc.sp    TMC capture count, output delay and unit delay
* ============================================================================

.param vdd   = 1.2
.param start = 300p
.param t     = 340p
.param edge  = 40p

* ============================================================================
* Supplies and edges
* ============================================================================

Vdd      vdd    0      {vdd}
Vstart   start  0      pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd})
Vsense   sae_i  0      pwl(0 0 {start+t-edge/2} 0 {start+t+edge/2} {vdd})
Vchain   chain  0      pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd})
Vback    back   0      pwl(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0)

* ============================================================================
* Multiplier
* ============================================================================

Xtmc     start  sae_i  sae
+        a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12  vdd  0  tmc

* a second copy never captures, so its start edge runs the whole forward path
Xfree    start  0      idle
+        r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12  vdd  0  tmc

* ============================================================================
* Unit chains for tau
* ============================================================================

* forward: SENSE low, so each unit passes IN to OUT through its chain NAND
Xf1      chain  g1     0      f1     g1     c1     vdd    0      tmc_unit
Xf2      c1     g2     0      f2     g2     c2     vdd    0      tmc_unit
Xf3      c2     g3     0      f3     g3     c3     vdd    0      tmc_unit
Xf4      c3     g4     0      f4     g4     c4     vdd    0      tmc_unit
Xf5      c4     g5     0      f5     g5     c5     vdd    0      tmc_unit
Xf6      c5     g6     0      f6     g6     c6     vdd    0      tmc_unit
Xf7      c6     g7     0      f7     g7     c7     vdd    0      tmc_unit
Xf8      c7     g8     0      f8     g8     c8     vdd    0      tmc_unit

* backward: HOLD and SENSE high, so each unit passes IN to GATED
Xb8      back   vdd    vdd    b8     u7     h8     vdd    0      tmc_unit
Xb7      u7     vdd    vdd    b7     u6     h7     vdd    0      tmc_unit
Xb6      u6     vdd    vdd    b6     u5     h6     vdd    0      tmc_unit
Xb5      u5     vdd    vdd    b5     u4     h5     vdd    0      tmc_unit
Xb4      u4     vdd    vdd    b4     u3     h4     vdd    0      tmc_unit
Xb3      u3     vdd    vdd    b3     u2     h3     vdd    0      tmc_unit
Xb2      u2     vdd    vdd    b2     u1     h2     vdd    0      tmc_unit
Xb1      u1     vdd    vdd    b1     u0     h1     vdd    0      tmc_unit

.csparam interval = {t}
.tran 2p 4n

* ============================================================================
* Figures
* ============================================================================

.control
set num_threads=1
run

let half = v(vdd)[0] / 2
let last = length(time) - 1

* capture count: forward chain nodes held low after SAE_I
let capture_count = 0
foreach node a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12
  let capture_count = capture_count + (v($node)[last] lt half)
end
echo "capture_count = $&capture_count"

* unit delay in place, on the capture nodes of the free copy
meas tran place_2  when v(r2)=$&half fall=1
meas tran place_10 when v(r10)=$&half fall=1
let tau_ps = (place_10 - place_2) / 8 * 1e12
echo "tau_ps = $&tau_ps"

* unit delay of a plain chain, forward on the chain nodes and backward on the gated nodes
meas tran forward_2 when v(f2)=$&half fall=1
meas tran forward_6 when v(f6)=$&half fall=1
meas tran back_6    when v(u5)=$&half fall=1
meas tran back_2    when v(u1)=$&half fall=1
let tau_chain_ps = (forward_6 - forward_2) / 4 * 1e12
let tau_back_ps  = (back_2 - back_6) / 4 * 1e12
echo "tau_chain_ps = $&tau_chain_ps"
echo "tau_back_ps = $&tau_back_ps"

* output, START to SAE, and both against the interval in units in place
meas tran out_delay trig v(start) val=$&half rise=1 targ v(sae) val=$&half rise=1
let out_ps = out_delay * 1e12
let t_ps = interval * 1e12
let count_excess = capture_count - t_ps / tau_ps
let out_excess = (out_ps - t_ps - 2 * capture_count * tau_ps) / tau_ps
echo "out_ps = $&out_ps"
echo "count_excess = $&count_excess"
echo "out_excess = $&out_excess"
.endc

.end
