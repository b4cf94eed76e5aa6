timing multiplier alone: capture count, output delay and unit delay
* ============================================================================
* tmc.sp    TMC capture count, output delay and unit delay
* ============================================================================

.param vdd   = 1.2
.param start = 300p
.param t     = 265p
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

.tran 2p 4n

* ============================================================================
* Figures
* ============================================================================

.control
set num_threads=1
run

let level = v(vdd)[0]
let half = level / 2
let last = length(time) - 1

* crossings at half VDD
* A failed meas keeps the vector it was given, so each starts at -1 and
* only a positive time is taken as found.
let start_at  = -1
let sense_at  = -1
let sae_at    = -1
let place_2   = -1
let place_10  = -1
let forward_2 = -1
let forward_6 = -1
let back_6    = -1
let back_2    = -1
meas tran start_at  when v(start)=$&half rise=1
meas tran sense_at  when v(sae_i)=$&half rise=1
meas tran sae_at    when v(sae)=$&half rise=1
meas tran place_2   when v(r2)=$&half fall=1
meas tran place_10  when v(r10)=$&half fall=1
meas tran forward_2 when v(f2)=$&half fall=1
meas tran forward_6 when v(f6)=$&half fall=1
meas tran back_6    when v(u5)=$&half fall=1
meas tran back_2    when v(u1)=$&half fall=1

* capture count
* Every capture node must have settled below 0.2 VDD or above 0.8 VDD.
let capture_count = 0
let undecided = 0
foreach node a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12
  let share = v($node)[last] / level
  if share lt 0.2
    let capture_count = capture_count + 1
  else
    if share le 0.8
      let undecided = undecided + 1
      echo "capture node $node undecided at $&share of VDD"
    end
  end
end
let counted = undecided eq 0
if counted
  echo "capture_count = $&capture_count"
else
  echo "no capture count: $&undecided capture nodes undecided"
end

* interval START to SAE_I
let timed = 0
if start_at gt 0 and sense_at gt 0
  let t_ps = (sense_at - start_at) * 1e12
  if t_ps gt 0
    let timed = 1
    echo "t_ps = $&t_ps"
  else
    echo "no interval: SAE_I crossed before START"
  end
else
  echo "no interval: START or SAE_I never crossed"
end

* unit delay in place, on the capture nodes of the free copy
let placed = 0
if place_2 gt 0 and place_10 gt 0
  let tau_ps = (place_10 - place_2) / 8 * 1e12
  if tau_ps gt 0
    let placed = 1
    echo "tau_ps = $&tau_ps"
  else
    echo "no tau_ps: r10 fell before r2"
  end
else
  echo "no tau_ps: r2 or r10 never fell"
end

* unit delay of a plain chain, forward on the chain nodes
if forward_2 gt 0 and forward_6 gt 0
  let tau_chain_ps = (forward_6 - forward_2) / 4 * 1e12
  if tau_chain_ps gt 0
    echo "tau_chain_ps = $&tau_chain_ps"
  else
    echo "no tau_chain_ps: f6 fell before f2"
  end
else
  echo "no tau_chain_ps: f2 or f6 never fell"
end

* and backward on the gated nodes
if back_6 gt 0 and back_2 gt 0
  let tau_back_ps = (back_2 - back_6) / 4 * 1e12
  if tau_back_ps gt 0
    echo "tau_back_ps = $&tau_back_ps"
  else
    echo "no tau_back_ps: u1 fell before u5"
  end
else
  echo "no tau_back_ps: u5 or u1 never fell"
end

* output, START to SAE
let delayed = 0
if start_at gt 0 and sae_at gt 0
  let out_ps = (sae_at - start_at) * 1e12
  if out_ps gt 0
    let delayed = 1
    echo "out_ps = $&out_ps"
  else
    echo "no out_ps: SAE rose before START"
  end
else
  echo "no out_ps: START or SAE never crossed"
end

* count and output against the interval in units in place
if timed and placed
  let t_units = t_ps / tau_ps
  echo "t_units = $&t_units"
  if counted
    let count_excess = capture_count - nint(t_units)
    echo "count_excess = $&count_excess"
    if delayed
      let out_excess = (out_ps - t_ps - 2 * capture_count * tau_ps) / tau_ps
      echo "out_excess = $&out_excess"
    else
      echo "no out_excess: no output delay"
    end
  else
    echo "no count_excess or out_excess: no capture count"
  end
else
  echo "no t_units, count_excess or out_excess: no interval or no tau_ps"
end
.endc

.end
