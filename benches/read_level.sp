read word-line level of read_level under the load of one read
* ============================================================================
* read_level.sp    read level, droop and settling of read_level
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../build/spice/read_level.spice
.include read_level_loads.sp
.param vdd = 1.2

* ============================================================================
* Supplies and clock
* ============================================================================

* The clock rises at 1 ns and falls at 2.5 ns, and the control block below
* repeats those times.
Vdd        vdd      0        {vdd}
Vgenerator supply   0        {vdd}
Vbl        bl       0        {vdd}
Vblb       blb      0        {vdd}
Vrbl       rbl      0        {vdd}
Vclk       clk      0        pulse(0 {vdd} 0.985n 30p 30p 1.47n 3n)

* ============================================================================
* Generator, drivers and loads
* ============================================================================

Xlevel     rl       clk      supply   0        read_level

* ammeter of the charge the drivers draw
Vcharge    rl       rail     0

Xdecoder   clk      select   vdd      0        load_decoder

* two drivers on the data word line, one on each control line
Xdriver1   select   wl       rail     vdd      0        load_driver
Xdriver2   select   wl       rail     vdd      0        load_driver
Xdriver3   select   line1    rail     vdd      0        load_driver
Xdriver4   select   line2    rail     vdd      0        load_driver
Xdriver5   select   conv     rail     vdd      0        load_driver

Xword      wl       bl       blb      vdd      0        load_word_line
Xline1     line1    rbl      vdd      0        load_replica_line
Xline2     line2    rbl      vdd      0        load_replica_line
Xconv      conv     rbl      vdd      0        load_conv_line

* ============================================================================
* Figures
* ============================================================================

* The level before the read is a number of the run, and no .meas can take
* one as a crossing value, so the figures are worked out here from the
* waveforms and no sample-and-hold is needed.
.control
set num_threads=1
tran 1p 2.5n

meas tran rl_before find v(rl) at=0.95n
meas tran wl_read   find v(wl) at=2n
meas tran idd       find i(vgenerator) at=0.95n
meas tran charge    integ i(vcharge) from=0.95n to=2n

* last time out of 2 mV of the level before the read
* A rail still out of the band at the end of the read never settled, and
* reads the whole read, 1500 ps.
let read   = time ge 1e-9
let rl     = v(rl)
let out    = read * (abs(rl - rl_before) gt 2e-3)
let t_out  = vecmax(time * out)
let settle = 0
if t_out gt 1e-9
  let settle = t_out - 1e-9
end
if out[length(time) - 1] gt 0
  let settle = 1.5e-9
end

let rl_level_mv = rl_before * 1000
let wl_level_mv = wl_read * 1000
let rl_droop_mv = (rl_before - vecmin(rl + (1 - read) * 10)) * 1000
let rl_over_mv  = (vecmax(rl * read) - rl_before) * 1000
let settle_ps   = settle * 1e12
let idd_ua      = -idd * 1e6
let load_ff     = charge / rl_before * 1e15
print rl_level_mv wl_level_mv rl_droop_mv rl_over_mv settle_ps idd_ua load_ff
.endc

.end
