read path of the study with the CONV and DCCRBD timers
* ============================================================================
* timers.sp    both timers, the TMC and the read column
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/column16_wr.spice
.include ../../build/spice/column16_conv_wr_m3.spice
.include ../../build/spice/rbl_half_wr_m3.spice
.include timer_parts.sp
.include tmc_parts.sp
.include tmc_long.sp
.param vdd   = 1.2
.param level = 0.548

* ----------------------------------------------------------------------------
* Clock, read level and releases
* ----------------------------------------------------------------------------
* The read level is the generator's settled level at the corner (--at level=).

Vdd      vdd    0      {vdd}
Vrl      rl     0      {level}
Vclkb    clkb   0      pwl(0 {vdd} 200p {vdd} 230p 0)
Vpre     pre    0      pwl(0 {vdd} 150p {vdd} 160p 0)
Vpreb    pre_b  0      pwl(0 0 150p 0 160p {vdd})
Xhold    clkb   held   vdd    0      hold

* ----------------------------------------------------------------------------
* Read column, word line 0 holds a zero on BL
* ----------------------------------------------------------------------------

Xdrive   clkb   wl     rl     vdd    0      rl_driver
Xcolumn  bl     blb    wl     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b vdd 0 column16_wr
Xload    bl     blb    vdd    0      bitline_load

* ----------------------------------------------------------------------------
* CONV, m = 3
* ----------------------------------------------------------------------------

Xdrive_c clkb   rwlc   rl     vdd    0      rl_driver
Xconv    rblc   rwlc   held   vdd    0      column16_conv_wr_m3
Xls_c    rblc   saec   vdd    0      level_sense
Xld_c    saec   loadc  vdd    0      inv

* ----------------------------------------------------------------------------
* DCCRBD, m = 3 halves
* ----------------------------------------------------------------------------

Xdrive_u clkb   rwlu   rl     vdd    0      rl_driver
Xup      rblu   rwlu   held   vdd    0      rbl_half_wr_m3
Xls_u    rblu   lsu    vdd    0      level_sense
Xinv_u   lsu    lsub   vdd    0      inv
Xdrive_l lsub   rwll   rl     vdd    0      rl_driver
Xreset_l rwll   pre    0      0      sg13_lv_nmos w=0.3u l=0.13u
Xhold_l  lsub   heldl  vdd    0      hold
Xlo      rbll   rwll   heldl  vdd    0      rbl_half_wr_m3
Xls_l    rbll   saei   vdd    0      level_sense
Xreset_i saei   pre    0      0      sg13_lv_nmos w=1u l=0.13u

* start: the same gates with the replica lines left out
Xinv_q1  held   lin1   vdd    0      inv
Xls_q1   lin1   lsq1   vdd    0      level_sense
Xinv_q1b lsq1   lsq1b  vdd    0      inv
Xdrive_q lsq1b  rwlq   rl     vdd    0      rl_driver
Xreset_q rwlq   pre    0      0      sg13_lv_nmos w=0.3u l=0.13u
Xgates   rwlq   vdd    0      replica_gates
Xhold_q  lsq1b  heldq  vdd    0      hold
Xinv_q2  heldq  lin2   vdd    0      inv
Xls_q2   lin2   start  vdd    0      level_sense

Xtmc     start  saei   sae_b  a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 vdd 0 tmc12
Xld_d    sae_b  sae    vdd    0      inv_tmc

* the operating point of this many latches fails with mismatch, so the run
* starts from uic and the precharge holds every line until 150 ps
.ic v(xcolumn.xr0.q)=0 v(xcolumn.xr0.qb)={vdd} v(bl)={vdd} v(blb)={vdd} v(rblc)={vdd} v(rblu)={vdd} v(rbll)={vdd}
.tran 2p 4n uic

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let last = length(time) - 1
let split = v(blb) - v(bl)

meas tran t_edge  when v(wl)=0.275 rise=1 td=200p
meas tran t_conv  when v(saec)=$&half rise=1 td=200p
meas tran t_start when v(start)=$&half rise=1 td=200p
meas tran t_sense when v(saei)=$&half rise=1 td=200p
meas tran dv_conv find split at=t_conv
let sae_conv_ps = (t_conv - t_edge) * 1e12
let start_ps    = (t_start - t_edge) * 1e12
let t_ps        = (t_sense - t_start) * 1e12
let bl_diff_conv_mv = dv_conv * 1000
echo "sae_conv_ps = $&sae_conv_ps"
echo "start_ps = $&start_ps"
echo "t_ps = $&t_ps"
echo "bl_diff_conv_mv = $&bl_diff_conv_mv"

* capture count
let capture_count = 0
foreach node a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12
  let capture_count = capture_count + (v($node)[last] lt half)
end
echo "capture_count = $&capture_count"

* DCCRBD sense enable at each start-depth trim, with its split
* The backward path is active low, so a trim of d takes the fall of its
* node d units before the output.
meas tran t_trim0 when v(sae)=$&half rise=1 td=200p
meas tran dv_trim0 find split at=t_trim0
let trim0_ps = (t_trim0 - t_edge) * 1e12
let trim0_mv = dv_trim0 * 1000
echo "trim0_ps = $&trim0_ps"
echo "trim0_mv = $&trim0_mv"
meas tran t_trim1 when v(xtmc.u1)=$&half fall=1 td=200p
meas tran dv_trim1 find split at=t_trim1
let trim1_ps = (t_trim1 - t_edge) * 1e12
let trim1_mv = dv_trim1 * 1000
echo "trim1_ps = $&trim1_ps"
echo "trim1_mv = $&trim1_mv"
meas tran t_trim2 when v(xtmc.u2)=$&half fall=1 td=200p
meas tran dv_trim2 find split at=t_trim2
let trim2_ps = (t_trim2 - t_edge) * 1e12
let trim2_mv = dv_trim2 * 1000
echo "trim2_ps = $&trim2_ps"
echo "trim2_mv = $&trim2_mv"
meas tran t_trim3 when v(xtmc.u3)=$&half fall=1 td=200p
meas tran dv_trim3 find split at=t_trim3
let trim3_ps = (t_trim3 - t_edge) * 1e12
let trim3_mv = dv_trim3 * 1000
echo "trim3_ps = $&trim3_ps"
echo "trim3_mv = $&trim3_mv"
meas tran t_trim4 when v(xtmc.u4)=$&half fall=1 td=200p
meas tran dv_trim4 find split at=t_trim4
let trim4_ps = (t_trim4 - t_edge) * 1e12
let trim4_mv = dv_trim4 * 1000
echo "trim4_ps = $&trim4_ps"
echo "trim4_mv = $&trim4_mv"
meas tran t_trim5 when v(xtmc.u5)=$&half fall=1 td=200p
meas tran dv_trim5 find split at=t_trim5
let trim5_ps = (t_trim5 - t_edge) * 1e12
let trim5_mv = dv_trim5 * 1000
echo "trim5_ps = $&trim5_ps"
echo "trim5_mv = $&trim5_mv"
meas tran t_trim6 when v(xtmc.u6)=$&half fall=1 td=200p
meas tran dv_trim6 find split at=t_trim6
let trim6_ps = (t_trim6 - t_edge) * 1e12
let trim6_mv = dv_trim6 * 1000
echo "trim6_ps = $&trim6_ps"
echo "trim6_mv = $&trim6_mv"
meas tran t_trim7 when v(xtmc.u7)=$&half fall=1 td=200p
meas tran dv_trim7 find split at=t_trim7
let trim7_ps = (t_trim7 - t_edge) * 1e12
let trim7_mv = dv_trim7 * 1000
echo "trim7_ps = $&trim7_ps"
echo "trim7_mv = $&trim7_mv"
meas tran t_trim8 when v(xtmc.u8)=$&half fall=1 td=200p
meas tran dv_trim8 find split at=t_trim8
let trim8_ps = (t_trim8 - t_edge) * 1e12
let trim8_mv = dv_trim8 * 1000
echo "trim8_ps = $&trim8_ps"
echo "trim8_mv = $&trim8_mv"
meas tran t_trim9 when v(xtmc.u9)=$&half fall=1 td=200p
meas tran dv_trim9 find split at=t_trim9
let trim9_ps = (t_trim9 - t_edge) * 1e12
let trim9_mv = dv_trim9 * 1000
echo "trim9_ps = $&trim9_ps"
echo "trim9_mv = $&trim9_mv"
meas tran t_trim10 when v(xtmc.u10)=$&half fall=1 td=200p
meas tran dv_trim10 find split at=t_trim10
let trim10_ps = (t_trim10 - t_edge) * 1e12
let trim10_mv = dv_trim10 * 1000
echo "trim10_ps = $&trim10_ps"
echo "trim10_mv = $&trim10_mv"
meas tran t_trim11 when v(xtmc.u11)=$&half fall=1 td=200p
meas tran dv_trim11 find split at=t_trim11
let trim11_ps = (t_trim11 - t_edge) * 1e12
let trim11_mv = dv_trim11 * 1000
echo "trim11_ps = $&trim11_ps"
echo "trim11_mv = $&trim11_mv"
meas tran t_trim12 when v(xtmc.u12)=$&half fall=1 td=200p
meas tran dv_trim12 find split at=t_trim12
let trim12_ps = (t_trim12 - t_edge) * 1e12
let trim12_mv = dv_trim12 * 1000
echo "trim12_ps = $&trim12_ps"
echo "trim12_mv = $&trim12_mv"

meas tran peak_conv_v  max v(rblc) from=200p to=3n
meas tran peak_upper_v max v(rblu) from=200p to=3n
meas tran peak_lower_v max v(rbll) from=200p to=3n
meas tran peak_bl_v    max v(bl)   from=200p to=3n
echo "peak_conv_v = $&peak_conv_v"
echo "peak_upper_v = $&peak_upper_v"
echo "peak_lower_v = $&peak_lower_v"
echo "peak_bl_v = $&peak_bl_v"
.endc

.end
