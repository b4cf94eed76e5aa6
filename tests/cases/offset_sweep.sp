input offset of the sense amplifier by a stepped sweep
* ============================================================================
* offset_sweep.sp    stepped input sweep, second method of offset.sp
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/sense_amp.spice
.param vdd = 1.2
.param vin = 0
.param start = 0
.csparam first = {start}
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

* 0.25 mV steps from START; the flip is the middle of the first step that
* decides BL higher
.control
set num_threads=1
setplot const
let vin_now = first
let flip = 1
let found = 0
let step = 0
while const.step lt 16
  let value = const.vin_now
  alterparam vin = $&value
  reset
  run
  let decision = (v(q)[length(time) - 1] gt half) * (v(qb)[length(time) - 1] lt half)
  if decision eq 1
    if const.found eq 0
      let const.flip = const.vin_now - 0.000125
      let const.found = 1
    end
  end
  destroy all
  let const.vin_now = const.vin_now + 0.00025
  let const.step = const.step + 1
end
if const.found eq 1
  let flip_mv = const.flip * 1000
  echo "flip_mv = $&flip_mv"
end
.endc

.end
