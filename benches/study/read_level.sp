read word-line level under the load of one read
* ============================================================================
* read_level.sp    read word-line level, droop and recovery
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include read_level_parts.sp
.include timer_parts.sp
.param vdd    = 1.2
.param period = 3n
.param edge   = 1n
.param slope  = 30p

* ============================================================================
* Supplies and clock
* ============================================================================

Vdd        vdd      0        {vdd}
Vgenerator supply   0        {vdd}
Vbl        bl       0        {vdd}
Vblb       blb      0        {vdd}
Vrbl       rbl      0        {vdd}
Vclk       clk      0        pulse(0 {vdd} {edge-slope/2} {slope} {slope} {period/2-slope} {period})

* ============================================================================
* Generator, drivers and loads
* ============================================================================

Xlevel     rl       clk      supply   0        read_level

* ammeter of the charge the drivers draw
Vcharge    rl       rail     0

* row decoder, two buffers and a predriver
Xbuffer1p  decode1  clk      vdd      vdd      sg13_lv_pmos  w=2u    l=0.13u
Xbuffer1n  decode1  clk      0        0        sg13_lv_nmos  w=1u    l=0.13u
Xbuffer2p  decode2  decode1  vdd      vdd      sg13_lv_pmos  w=6u    l=0.13u ng=2
Xbuffer2n  decode2  decode1  0        0        sg13_lv_nmos  w=3u    l=0.13u
Xpredrivep select   decode2  vdd      vdd      sg13_lv_pmos  w=16u   l=0.13u ng=8
Xpredriven select   decode2  0        0        sg13_lv_nmos  w=8u    l=0.13u ng=4

* two drivers on the data word line, one on each control line
Xdriver1   select   wl       rail     vdd      0        rl_driver
Xdriver2   select   wl       rail     vdd      0        rl_driver
Xdriver3   select   line1    rail     vdd      0        rl_driver
Xdriver4   select   line2    rail     vdd      0        rl_driver
Xdriver5   select   conv     rail     vdd      0        rl_driver

Xword      wl       bl       blb      vdd      0        data_word_line
Xline1     line1    rbl      vdd      0        replica_line
Xline2     line2    rbl      vdd      0        replica_line
Xconv      conv     rbl      vdd      0        conv_line

* ============================================================================
* Sample of the level before each read
* ============================================================================

* An ideal buffer and switch hold RL from the last low clock, so the rise
* marks and the recovery mark refer to the level before the read and not to
* the drooping rail.
Esense     sensed   0        rl       0        1
Eopen      open     0        vdd      clk      1
Ssample    sensed   held     open     0        sample
Cheld      held     0        100f
.model sample sw vt={vdd/2} vh=0 ron=1k roff=1e15

.tran 1p {edge + 2 * period}

* ============================================================================
* Figures
* ============================================================================

* first read
.meas tran rl_before  find v(rl) at={edge - 50p}
.meas tran wl_read    find v(wl) at={edge + 1n}
.meas tran wl_rise    trig par('v(wl) - 0.1 * v(held)') val=0 rise=1
+                     targ par('v(wl) - 0.9 * v(held)') val=0 rise=1
.meas tran rl_low     min v(rl) from={edge} to={edge + 1.5n}
.meas tran rl_high    max v(rl) from={edge} to={edge + period}

* recovered once RL climbs back to 2 mV under its level before the read
.meas tran rl_back    when par('v(rl) - v(held) + 2m')=0 rise=1 from={edge}
.meas tran idd        find i(vgenerator) at={edge - 50p}
.meas tran cell       find i(vbl) at={edge + 1n}

* switched load as the drivers' charge over the first nanosecond per volt of level
.meas tran charge     integ i(vcharge) from={edge - 50p} to={edge + 1n}

* second read, one cycle later
.meas tran rl_before_two find v(rl) at={edge + period - 50p}
.meas tran wl_read_two   find v(wl) at={edge + period + 1n}
.meas tran rl_low_two    min v(rl) from={edge + period} to={edge + period + 1.5n}

.meas tran rl_level_mv        param='rl_before * 1000'
.meas tran wl_level_mv        param='wl_read * 1000'
.meas tran wl_rise_ps         param='wl_rise * 1e12'
.meas tran rl_droop_mv        param='(rl_before - rl_low) * 1000'
.meas tran rl_over_mv         param='(rl_high - rl_before) * 1000'
.meas tran recover_ps         param='(rl_back - edge) * 1e12'
.meas tran idd_ua             param='-idd * 1e6'
.meas tran cell_read_ua       param='-cell * 1e6 / 16'
.meas tran load_ff            param='charge / rl_before * 1e15'
.meas tran rl_level_second_mv param='rl_before_two * 1000'
.meas tran wl_level_second_mv param='wl_read_two * 1000'
.meas tran rl_droop_second_mv param='(rl_before_two - rl_low_two) * 1000'

.control
set num_threads=1
.endc

.end
