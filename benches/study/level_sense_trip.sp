buffered level sense against the drawn level sense, trip, input charge and delay
* ============================================================================
* level_sense_trip.sp    trip, input charge and delay of two level senses
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/level_sense_buffered.spice
.include ../../build/spice/level_sense.spice
.include ../../build/spice/inv_x1.spice
.param vdd   = 1.2
.param start = 100p
.param fall  = 600p
.param load  = 30f

* ============================================================================
* Supplies and stimuli
* ============================================================================

* A falls by half the supply in 300 ps and on to 0 V, as a replica line does
Vdd      vdd    0      {vdd}
Vsweep   sweep  0      {vdd}
Vnew     a_new  0      dc {vdd} pwl(0 {vdd} {start} {vdd} {start+fall} 0)
Vold     a_old  0      dc {vdd} pwl(0 {vdd} {start} {vdd} {start+fall} 0)
Vnew_l   l_new  0      dc {vdd} pwl(0 {vdd} {start} {vdd} {start+fall} 0)
Vold_l   l_old  0      dc {vdd} pwl(0 {vdd} {start} {vdd} {start+fall} 0)

* ============================================================================
* Cells
* ============================================================================

* DC transfer
Xdc_new  sweep  y_dc_new  vdd  0  level_sense_buffered
Xdc_old  sweep  y_dc_old  vdd  0  level_sense

* input charge and delay, two inv_x1 gates on Y
Xnew     a_new  y_new     vdd  0  level_sense_buffered
Xold     a_old  y_old     vdd  0  level_sense
Xg1      y_new  g1        vdd  0  inv_x1
Xg2      y_new  g2        vdd  0  inv_x1
Xg3      y_old  g3        vdd  0  inv_x1
Xg4      y_old  g4        vdd  0  inv_x1

* delay and edge into a heavy load
Xnew_l   l_new  y_new_l   vdd  0  level_sense_buffered
Xold_l   l_old  y_old_l   vdd  0  level_sense
Cnew     y_new_l  0  {load}
Cold     y_old_l  0  {load}

.tran 1p 1.2n

* ============================================================================
* Figures
* ============================================================================

.control
set num_threads=1
op
let supply = v(vdd)
let middle = supply / 2
let low    = supply * 0.1
let high   = supply * 0.9
set supply = "$&supply"
set half   = "$&middle"
set low    = "$&low"
set high   = "$&high"

* trip, Y at half the supply in a DC sweep of A
dc vsweep 1.32 0 -0.5m
meas dc trip_v     when v(y_dc_new)=$half
meas dc trip_old_v when v(y_dc_old)=$half
let trip_new = trip_v
let trip_old = trip_old_v
set trip_new = "$&trip_new"
set trip_old = "$&trip_old"

run

* input charge from VDD down to the trip, with Miller charge through Y
meas tran at_new when v(a_new)=$trip_new fall=1
meas tran at_old when v(a_old)=$trip_old fall=1
meas tran q_new integ i(vnew) from=0 to=$&at_new
meas tran q_old integ i(vold) from=0 to=$&at_old
let q_in_fc     = q_new * 1e15
let q_in_old_fc = q_old * 1e15
let c_in_ff     = q_in_fc / ($supply - $trip_new)
let c_in_old_ff = q_in_old_fc / ($supply - $trip_old)
echo "q_in_fc = $&q_in_fc"
echo "c_in_ff = $&c_in_ff"
echo "q_in_old_fc = $&q_in_old_fc"
echo "c_in_old_ff = $&c_in_old_ff"

* A through the trip to Y at half the supply
meas tran y_new_at when v(y_new)=$half rise=1
meas tran y_old_at when v(y_old)=$half rise=1
let delay_ps     = (y_new_at - at_new) * 1e12
let delay_old_ps = (y_old_at - at_old) * 1e12
echo "delay_ps = $&delay_ps"
echo "delay_old_ps = $&delay_old_ps"

* the same into the heavy load, with the rising edge from 10 to 90 percent
meas tran at_new_l when v(l_new)=$trip_new fall=1
meas tran at_old_l when v(l_old)=$trip_old fall=1
meas tran y_new_l_at when v(y_new_l)=$half rise=1
meas tran y_old_l_at when v(y_old_l)=$half rise=1
meas tran edge_new trig v(y_new_l) val=$low rise=1 targ v(y_new_l) val=$high rise=1
meas tran edge_old trig v(y_old_l) val=$low rise=1 targ v(y_old_l) val=$high rise=1
let delay_load_ps     = (y_new_l_at - at_new_l) * 1e12
let delay_load_old_ps = (y_old_l_at - at_old_l) * 1e12
let edge_load_ps      = edge_new * 1e12
let edge_load_old_ps  = edge_old * 1e12
echo "delay_load_ps = $&delay_load_ps"
echo "delay_load_old_ps = $&delay_load_old_ps"
echo "edge_load_ps = $&edge_load_ps"
echo "edge_load_old_ps = $&edge_load_old_ps"
.endc

.end
