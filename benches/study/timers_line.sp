CONV and DCCRBD timers with lines started at the line
* ============================================================================
* timers_line.sp    line-started CONV and DCCRBD timers, second round
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include line_timer_parts.sp
.param vdd    = 1.2
.param level  = 0.548
.param foot   = 0
.param m      = 2
.param chain  = 1
.param buffer = 0
.param offset = 5
.param edge   = 400p
.param slope  = 30p

* switches for the .if blocks below
.param start_foot   = {foot}
.param replica_m    = {m}
.param unit_chain   = {chain}
.param with_buffer  = {buffer}
.param offset_gates = {offset}

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* The read level is the generator's settled level at the corner (--at level=).

Vdd      vdd    0      {vdd}
Vrl      rl     0      {level}
Vclk     clk    0      pwl(0 0 {edge} 0 {edge+slope} {vdd})

Xclk1    clk    clkb   vdd    0      inv_x2
Xclk2    clkb   clki   vdd    0      inv_x8

* ----------------------------------------------------------------------------
* Decoder, word line and read column, word 0 holds a zero on BL
* ----------------------------------------------------------------------------

Xdecode  clki   dec_b  vdd    0      row_decoder
Xwl      dec_b  wl     rl     vdd    0      level_driver
Xwl_load wl     vdd    0      word_line_load
Xcolumn  bl     blb    wl     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clki vdd 0 column16_wr
Xsa      bl     blb    0      q      qb     vdd    0      sense_amp
Xwrite   bl     blb    vdd    0      write_load

* start edge beside the word-line driver
Xstart   dec_b  start  vdd    0      inv_x4

* ----------------------------------------------------------------------------
* Replica control lines, raised from the clock buffer
* ----------------------------------------------------------------------------

Xrwl_c   clkb   rwlc   rl     vdd    0      level_driver
Xrwl_u   clkb   rwlu   rl     vdd    0      level_driver
Xrwl_l   clkb   rwll   rl     vdd    0      level_driver

* ----------------------------------------------------------------------------
* Replica lines: CONV, upper half started by START, lower half by the upper level sense
* ----------------------------------------------------------------------------

.if (start_foot == 1 && replica_m == 2)
Xconv    rblc   rwlc   start  vdd    0      conv_foot2
Xupper   rblu   rwlu   start  vdd    0      half_foot2
Xlower   rbll   rwll   lsu    vdd    0      half_foot2
.elseif (start_foot == 1)
Xconv    rblc   rwlc   start  vdd    0      conv_foot3
Xupper   rblu   rwlu   start  vdd    0      half_foot3
Xlower   rbll   rwll   lsu    vdd    0      half_foot3
.elseif (replica_m == 2)
Xconv    rblc   rwlc   start  vdd    0      column16_conv_wr_f2
Xupper   rblu   rwlu   start  vdd    0      rbl_half_wr_f2
Xlower   rbll   rwll   lsu    vdd    0      rbl_half_wr_f2
.else
Xconv    rblc   rwlc   start  vdd    0      column16_conv_wr_f3
Xupper   rblu   rwlu   start  vdd    0      rbl_half_wr_f3
Xlower   rbll   rwll   lsu    vdd    0      rbl_half_wr_f3
.endif

Xls_c    rblc   saec   vdd    0      level_sense_buffered
Xls_u    rblu   lsu    vdd    0      level_sense_buffered
Xls_l    rbll   saei   vdd    0      clkb   level_sense_buffered_reset
Xmux_c   saec   muxc   vdd    0      inv_x2

* ----------------------------------------------------------------------------
* SAE_i and START buffers, start offset and TMC
* ----------------------------------------------------------------------------

.if (with_buffer == 1)
Xbuf_i   saei   sense_t vdd   0      sense_buffer
Xbuf_s   start  start_b vdd   0      sense_buffer
Xload_s  start_b vdd   0      sense_load
.else
Vwire_i  saei   sense_t 0
Vwire_s  start  start_b 0
.endif

* start offset of whole gates
.if (offset_gates == 1)
Xoffset  start_b start_t vdd  0      offset_x1
.elseif (offset_gates == 2)
Xoffset  start_b start_t vdd  0      offset_x2
.elseif (offset_gates == 3)
Xoffset  start_b start_t vdd  0      offset_x4
.elseif (offset_gates == 4)
Xoffset  start_b start_t vdd  0      offset_nand
.elseif (offset_gates == 5)
Xoffset  start_b start_t vdd  0      offset_loaded
.else
Vwire_o  start_b start_t 0
.endif

.if (unit_chain == 1)
Xtmc     start_t sense_t sae a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 vdd 0 tmc_string
.elseif (unit_chain == 2)
Xtmc     start_t sense_t sae a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 vdd 0 tmc_string_short
.else
Xtmc     start_t sense_t sae a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 vdd 0 tmc
.endif
* tells the figures which multiplier runs
Vkind    kind   0      {unit_chain}
Xmux_d   sae    muxd   vdd    0      inv_x2

* the operating point of the latches fails with mismatch, so the run starts
* from uic and every precharge holds its line until the clock edge
.ic v(xcolumn.xr0.q)=0 v(xcolumn.xr0.qb)={vdd} v(bl)={vdd} v(blb)={vdd} v(rblc)={vdd} v(rblu)={vdd} v(rbll)={vdd}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1

* The run stops once the untrimmed DCCRBD output has fired; a TMC that never
* fires runs to 8 ns and reads the stop time.
stop when time > 500p when v(sae) > 0.7
tran 2p 8n uic

let half    = v(vdd)[0] / 2
let wl_half = v(rl)[0] / 2
let last    = length(time) - 1
let stop_t  = time[last]
let split   = v(blb) - v(bl)

* edges
meas tran t_clk   when v(clk)=$&half rise=1
meas tran t_wl    when v(wl)=$&wl_half rise=1 td=300p
meas tran t_start when v(start)=$&half rise=1 td=300p
meas tran t_conv  when v(saec)=$&half rise=1 td=300p
meas tran t_upper when v(lsu)=$&half rise=1 td=300p
meas tran t_sense when v(saei)=$&half rise=1 td=300p
meas tran t_tmc_start when v(start_t)=$&half rise=1 td=300p
meas tran t_tmc_sense when v(sense_t)=$&half rise=1 td=300p
meas tran dv_conv find split at=t_conv

let wl_ps          = (t_wl - t_clk) * 1e12
let start_ps       = (t_start - t_clk) * 1e12
let sae_conv_ps    = (t_conv - t_clk) * 1e12
let conv_wl_ps     = (t_conv - t_wl) * 1e12
let conv_start_ps  = (t_conv - t_start) * 1e12
let upper_ps       = (t_upper - t_start) * 1e12
let t_ps           = (t_sense - t_start) * 1e12
let interval_ps    = (t_tmc_sense - t_tmc_start) * 1e12
let sense_buffer_ps = (t_tmc_sense - t_sense) * 1e12
let start_buffer_ps = (t_tmc_start - t_start) * 1e12
let bl_diff_conv_mv = dv_conv * 1000
echo "wl_ps = $&wl_ps"
echo "start_ps = $&start_ps"
echo "sae_conv_ps = $&sae_conv_ps"
echo "conv_wl_ps = $&conv_wl_ps"
echo "conv_start_ps = $&conv_start_ps"
echo "upper_ps = $&upper_ps"
echo "t_ps = $&t_ps"
echo "interval_ps = $&interval_ps"
echo "sense_buffer_ps = $&sense_buffer_ps"
echo "start_buffer_ps = $&start_buffer_ps"
echo "bl_diff_conv_mv = $&bl_diff_conv_mv"

* capture count and the unit in place
* A forward node falls as the start passes its unit and stays low once
* captured, so the unit is taken between the first and the last captured
* node. The string multipliers have 16 forward units, the last four inside.
let kind = v(kind)[0]
let forward = 12
let top = 22
if kind eq 1
  let forward = 16
  let top = 30
end
if kind eq 2
  let forward = 16
  let top = 14
end
let capture_count = 0
let t_first = 0
let t_front = 0
foreach node 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $node le 12
    let a_last = v(a$node)[last]
  else
    if $node le forward
      let a_last = v(xtmc.a$node)[last]
    else
      let a_last = v(vdd)[0]
    end
  end
  if a_last lt half
    let capture_count = capture_count + 1
    if $node le 12
      meas tran t_a{$node} when v(a$node)=$&half fall=1 td=300p
    else
      meas tran t_a{$node} when v(xtmc.a$node)=$&half fall=1 td=300p
    end
    let t_front = t_a{$node}
    if capture_count eq 1
      let t_first = t_front
    end
  end
end
echo "capture_count = $&capture_count"
if capture_count ge 2
  let tau_ps = (t_front - t_first) / (capture_count - 1) * 1e12
  let units = interval_ps / tau_ps
  echo "tau_ps = $&tau_ps"
  echo "units = $&units"
end

* DCCRBD output at each start-depth trim
* A trim of d takes the fall of the backward node d units before the output,
* plus the output gate's own delay. A TMC that has not fired reads the stop
* time at every trim.
let fired = v(sae)[last] gt half
if fired
  meas tran t_sae when v(sae)=$&half rise=1 td=300p
  meas tran t_u0 when v(xtmc.u0)=$&half fall=1 td=300p
  let gate = t_sae - t_u0
end
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  if $trim le top
    let t_out = stop_t
    if fired
      if v(xtmc.u$trim)[last] lt half
        meas tran t_u{$trim} when v(xtmc.u$trim)=$&half fall=1 td=300p
        let t_out = t_u{$trim} + gate
      end
    end
    let sae_ps   = (t_out - t_clk) * 1e12
    let ratio    = sae_ps / sae_conv_ps
    let ratio_wl = (t_out - t_wl) / (t_conv - t_wl)
    let split_mv = split[last] * 1000
    if t_out lt stop_t
      meas tran dv_trim{$trim} find split at=t_out
      let split_mv = dv_trim{$trim} * 1000
    end
    echo "sae_ps_trim{$trim} = $&sae_ps"
    echo "ratio_trim{$trim} = $&ratio"
    echo "ratio_wl_trim{$trim} = $&ratio_wl"
    echo "split_mv_trim{$trim} = $&split_mv"
  end
end

* each line's first 100 mV after its start, and its level when its level
* sense fires
let drop = v(vdd)[0] - 0.1
meas tran t_drop_c when v(rblc)=$&drop fall=1 td=300p
meas tran t_drop_u when v(rblu)=$&drop fall=1 td=300p
meas tran t_drop_l when v(rbll)=$&drop fall=1 td=300p
meas tran fire_conv_v  find v(rblc) at=t_conv
meas tran fire_upper_v find v(rblu) at=t_upper
meas tran fire_lower_v find v(rbll) at=t_sense
let drop_conv_ps  = (t_drop_c - t_start) * 1e12
let drop_upper_ps = (t_drop_u - t_start) * 1e12
let drop_lower_ps = (t_drop_l - t_upper) * 1e12
echo "drop_conv_ps = $&drop_conv_ps"
echo "drop_upper_ps = $&drop_upper_ps"
echo "drop_lower_ps = $&drop_lower_ps"

* peaks and sag of every replica line, the sag just before its start
meas tran peak_conv_v  max v(rblc) from=300p
meas tran peak_upper_v max v(rblu) from=300p
meas tran peak_lower_v max v(rbll) from=300p
meas tran peak_bl_v    max v(bl)   from=300p
meas tran v_conv_start  find v(rblc) at=t_start
meas tran v_upper_start find v(rblu) at=t_start
meas tran v_lower_start find v(rbll) at=t_upper
let sag_conv_mv  = (v(vdd)[0] - v_conv_start) * 1000
let sag_upper_mv = (v(vdd)[0] - v_upper_start) * 1000
let sag_lower_mv = (v(vdd)[0] - v_lower_start) * 1000
echo "peak_conv_v = $&peak_conv_v"
echo "peak_upper_v = $&peak_upper_v"
echo "peak_lower_v = $&peak_lower_v"
echo "peak_bl_v = $&peak_bl_v"
echo "sag_conv_mv = $&sag_conv_mv"
echo "sag_upper_mv = $&sag_upper_mv"
echo "sag_lower_mv = $&sag_lower_mv"
.endc

.end
