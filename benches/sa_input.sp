bitline load of the idle sense amplifier
* ============================================================================
* sa_input.sp    charge the idle sense amplifier draws from BL
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/sense_amp.spice
.param vdd   = 1.2
.param swing = 0.2

* SAE low; BL rises by the swing to VDD while BLB stays at VDD
Vdd      vdd    0      {vdd}
Vbl      bl     0      pwl(0 {vdd - swing} 1n {vdd - swing} 2n {vdd})
Vblb     blb    0      {vdd}
Vsae     sae    0      0
Xsa      bl     blb    sae    q      qb     vdd    0      sense_amp

.tran 5p 3n

* ============================================================================
* Figures
* ============================================================================

.control
set num_threads=1
run
let drawn = -i(vbl)
meas tran charge integ drawn from=1n to=2.5n
let step = v(bl)[length(time) - 1] - v(bl)[0]
if step gt 0
  let input_ff = charge / step * 1e15
  echo "input_ff = $&input_ff"
else
  echo "no input_ff: BL did not rise"
end
.endc

.end
