sense amplifier delay from SAE to the rising output
* ============================================================================
* sa_delay.sp    sense-amplifier delay into the output latch
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/sense_amp.spice
.param vdd   = 1.2
.param vin   = 50m
.param rise  = 100p
.param edge  = 20p
.param fall  = 1.1n
.param cbl   = 13f

* ============================================================================
* Supplies and inputs
* ============================================================================

* the first amplifier sees BL higher, the second BLB higher
Vdd      vdd    0      {vdd}
Vhigh    high   0      {vdd}
Vlow     low    0      {vdd - vin}
Vsae     sae    0      pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)

Xbl      high   low    sae    q1     qb1    vdd    0      sense_amp
Xblb     low    high   sae    q2     qb2    vdd    0      sense_amp

* a third on floating bitlines of the column's own capacitance, which the
* amplifier's kickback moves
Cfh      fh     0      {cbl}
Cfl      fl     0      {cbl}
.ic v(fh)={vdd} v(fl)={vdd - vin}
Xfloat   fh     fl     sae    q3     qb3    vdd    0      sense_amp

* ============================================================================
* Output latches, NOR2 pairs
* ============================================================================

XP11     p11    q1     vdd    vdd    sg13_lv_pmos w=1.2u l=0.13u
XP12     d1     db1    p11    vdd    sg13_lv_pmos w=1.2u l=0.13u
XN11     d1     q1     0      0      sg13_lv_nmos w=0.3u l=0.13u
XN12     d1     db1    0      0      sg13_lv_nmos w=0.3u l=0.13u
XP13     p12    qb1    vdd    vdd    sg13_lv_pmos w=1.2u l=0.13u
XP14     db1    d1     p12    vdd    sg13_lv_pmos w=1.2u l=0.13u
XN13     db1    qb1    0      0      sg13_lv_nmos w=0.3u l=0.13u
XN14     db1    d1     0      0      sg13_lv_nmos w=0.3u l=0.13u

XP21     p21    q2     vdd    vdd    sg13_lv_pmos w=1.2u l=0.13u
XP22     d2     db2    p21    vdd    sg13_lv_pmos w=1.2u l=0.13u
XN21     d2     q2     0      0      sg13_lv_nmos w=0.3u l=0.13u
XN22     d2     db2    0      0      sg13_lv_nmos w=0.3u l=0.13u
XP23     p22    qb2    vdd    vdd    sg13_lv_pmos w=1.2u l=0.13u
XP24     db2    d2     p22    vdd    sg13_lv_pmos w=1.2u l=0.13u
XN23     db2    qb2    0      0      sg13_lv_nmos w=0.3u l=0.13u
XN24     db2    d2     0      0      sg13_lv_nmos w=0.3u l=0.13u

XP31     p31    q3     vdd    vdd    sg13_lv_pmos w=1.2u l=0.13u
XP32     d3     db3    p31    vdd    sg13_lv_pmos w=1.2u l=0.13u
XN31     d3     q3     0      0      sg13_lv_nmos w=0.3u l=0.13u
XN32     d3     db3    0      0      sg13_lv_nmos w=0.3u l=0.13u
XP33     p32    qb3    vdd    vdd    sg13_lv_pmos w=1.2u l=0.13u
XP34     db3    d3     p32    vdd    sg13_lv_pmos w=1.2u l=0.13u
XN33     db3    qb3    0      0      sg13_lv_nmos w=0.3u l=0.13u
XN34     db3    d3     0      0      sg13_lv_nmos w=0.3u l=0.13u

.tran 1p 2n

* ============================================================================
* Figures
* ============================================================================

* The delay is the later of Q (BL higher) and QB (BLB higher) on ideal
* bitlines, each from SAE at half VDD.  The glitch is the higher peak of
* their losing outputs while SAE is high, over VDD.  The floating delay is Q
* of the third amplifier, and the kick the lowest point of its higher
* bitline under VDD.  The reset time runs from the fall of SAE until both
* outputs are back under half VDD.
.control
set num_threads=1
run

let level = v(vdd)[0]
let half = level / 2

* a failed meas keeps its vector, so each time starts at -1
let sae_up    = -1
let sae_down  = -1
let q_up      = -1
let qb_up     = -1
let q_down    = -1
let qb_down   = -1
let q_float   = -1
meas tran sae_up   when v(sae)=$&half rise=1
meas tran sae_down when v(sae)=$&half fall=1
meas tran q_up     when v(q1)=$&half rise=1
meas tran qb_up    when v(qb2)=$&half rise=1
meas tran q_down   when v(q1)=$&half fall=1
meas tran qb_down  when v(qb2)=$&half fall=1
meas tran q_float  when v(q3)=$&half rise=1

if sae_up gt 0 and sae_down gt sae_up
  meas tran wrong_q  max v(qb1) from=$&sae_up to=$&sae_down
  meas tran wrong_qb max v(q2)  from=$&sae_up to=$&sae_down
  let glitch = wrong_q / level
  if wrong_qb gt wrong_q
    let glitch = wrong_qb / level
  end
  echo "glitch = $&glitch"
else
  echo "no glitch: SAE never rose and fell"
end

if sae_up gt 0 and q_up gt sae_up and qb_up gt sae_up
  let q_ps = (q_up - sae_up) * 1e12
  let qb_ps = (qb_up - sae_up) * 1e12
  let delay_ps = q_ps
  if qb_ps gt q_ps
    let delay_ps = qb_ps
  end
  echo "q_ps = $&q_ps"
  echo "qb_ps = $&qb_ps"
  echo "delay_ps = $&delay_ps"
else
  echo "no delay: an output never rose after SAE"
end

if sae_up gt 0 and sae_down gt sae_up and q_float gt sae_up
  let floating_ps = (q_float - sae_up) * 1e12
  echo "floating_ps = $&floating_ps"
  meas tran low_point min v(fh) from=$&sae_up to=$&sae_down
  let kick_mv = (level - low_point) * 1000
  echo "kick_mv = $&kick_mv"
else
  echo "no floating delay: Q of the floating amplifier never rose after SAE"
end

if sae_down gt 0 and q_down gt sae_down and qb_down gt sae_down
  let q_reset = (q_down - sae_down) * 1e12
  let qb_reset = (qb_down - sae_down) * 1e12
  let reset_ps = q_reset
  if qb_reset gt q_reset
    let reset_ps = qb_reset
  end
  echo "reset_ps = $&reset_ps"
else
  echo "no reset: an output never fell after SAE"
end
.endc

.end
