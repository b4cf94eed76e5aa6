input offset of the latch sense amplifier
* ============================================================================
* offset.sp    input offset of the sense amplifier by bisection
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/sense_amp.spice
.param vdd = 1.2
.param vin = 0
.csparam span = {vdd}
.csparam half = {vdd / 2}

* the higher bitline sits at VDD, the lower one VIN below it
Vdd     vdd    0      {vdd}
Vbl     bl     0      {vin < 0 ? vdd + vin : vdd}
Vblb    blb    0      {vin > 0 ? vdd - vin : vdd}
Vsae    sae    0      pwl(0 0 100p 0 120p {vdd})
Xsa     bl     blb    sae    q      qb     vdd    0      sense_amp

* output latch, NOR2 pair, as the load of Q and QB
XP1     p1     q      vdd    vdd    sg13_lv_pmos w=1.2u l=0.13u
XP2     d      db     p1     vdd    sg13_lv_pmos w=1.2u l=0.13u
XN1     d      q      0      0      sg13_lv_nmos w=0.3u l=0.13u
XN2     d      db     0      0      sg13_lv_nmos w=0.3u l=0.13u
XP3     p2     qb     vdd    vdd    sg13_lv_pmos w=1.2u l=0.13u
XP4     db     d      p2     vdd    sg13_lv_pmos w=1.2u l=0.13u
XN3     db     qb     0      0      sg13_lv_nmos w=0.3u l=0.13u
XN4     db     d      0      0      sg13_lv_nmos w=0.3u l=0.13u

.tran 2p 3n

* ----------------------------------------------------------------------------
* Bisection over the full span of both signs
* ----------------------------------------------------------------------------
* Each step is one transient from the reset state.  Q high with QB low reads
* as BL higher; anything else, an undecided latch too, reads as BLB higher.  When both span ends decide alike the offset lies past the span,
* and the end on that side is printed, far past any limit.  Thirteen steps
* halve 2 VDD to 0.32 mV at 1.32 V.
.control
set num_threads=1
setplot const
let lo = -span
let hi = span
let mid = 0
let decision = 0
let low_side = 0
let offset = 0
let step = 0
let steps = 13

alterparam vin = $&lo
reset
run
let const.low_side = (v(q)[length(time) - 1] gt half) * (v(qb)[length(time) - 1] lt half)
destroy all
let value = const.hi
alterparam vin = $&value
reset
run
let const.decision = (v(q)[length(time) - 1] gt half) * (v(qb)[length(time) - 1] lt half)
destroy all

if const.low_side eq const.decision
  if const.decision eq 0
    let const.offset = const.span
  else
    let const.offset = -const.span
  end
else
  while const.step lt const.steps
    let const.mid = (const.lo + const.hi) / 2
    let value = const.mid
    alterparam vin = $&value
    reset
    run
    let const.decision = (v(q)[length(time) - 1] gt half) * (v(qb)[length(time) - 1] lt half)
    destroy all
    if const.decision eq 1
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.step = const.step + 1
  end
  let const.offset = (const.lo + const.hi) / 2
end

let offset_mv = const.offset * 1000
echo "offset_mv = $&offset_mv"
.endc

.end
