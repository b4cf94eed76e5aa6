level sense on a falling line, drawn cell against a wider first stage
* ============================================================================
* level_sense_ramp.sp    level where the level sense fires on a ramp
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/level_sense_buffered.spice
.include ../../build/spice/inv_x1.spice
.param vdd  = 1.2
.param slow = 1
.param fast = 4

* ----------------------------------------------------------------------------
* First stage of 2 um over one 0.15 um NMOS, same buffer as the drawn cell
* ----------------------------------------------------------------------------

.subckt level_sense_wide A Y VDD VSS
XP1      SENSE  A      VDD    VDD    sg13_lv_pmos w=2u    l=0.13u
XN1      SENSE  A      VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u
XBP      BUFFER SENSE  VDD    VDD    sg13_lv_pmos w=0.3u  l=0.13u
XBN      BUFFER SENSE  VSS    VSS    sg13_lv_nmos w=0.6u  l=0.13u
XOP      Y      BUFFER VDD    VDD    sg13_lv_pmos w=4u    l=0.13u ng=2
XON      Y      BUFFER VSS    VSS    sg13_lv_nmos w=1u    l=0.13u
.ends level_sense_wide

* ----------------------------------------------------------------------------
* Lines falling from VDD at 1 and 4 V/ns, like the CONV line and a half
* ----------------------------------------------------------------------------

Vdd      vdd    0      {vdd}
Vslow    slow   0      pwl(0 {vdd} 100p {vdd} {100p + vdd / slow * 1n} 0)
Vfast    fast   0      pwl(0 {vdd} 100p {vdd} {100p + vdd / fast * 1n} 0)

Xdrawn_s slow   ds     vdd    0      level_sense_buffered
Xdrawn_f fast   df     vdd    0      level_sense_buffered
Xwide_s  slow   ws     vdd    0      level_sense_wide
Xwide_f  fast   wf     vdd    0      level_sense_wide
Xload1   ds     l1     vdd    0      inv_x1
Xload2   df     l2     vdd    0      inv_x1
Xload3   ws     l3     vdd    0      inv_x1
Xload4   wf     l4     vdd    0      inv_x1

.tran 1p 1.5n

* ----------------------------------------------------------------------------
* Figures: the line's level when Y crosses half the supply
* ----------------------------------------------------------------------------

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran t_ds when v(ds)=$&half rise=1
meas tran t_df when v(df)=$&half rise=1
meas tran t_ws when v(ws)=$&half rise=1
meas tran t_wf when v(wf)=$&half rise=1
meas tran fire_drawn_slow_v find v(slow) at=t_ds
meas tran fire_drawn_fast_v find v(fast) at=t_df
meas tran fire_wide_slow_v  find v(slow) at=t_ws
meas tran fire_wide_fast_v  find v(fast) at=t_wf
.endc

.end
