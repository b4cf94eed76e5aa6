read current of the bitcell from the discharge of a known load
* ============================================================================
* read_discharge.sp    cell read current from a bitline slope
* ============================================================================
* Second measurement of read_current.sp: I = C dV / dt over the first
* 60 mV of a 100 fF bitline, with the word line already high.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/spice/CELL.spice

.param load = 100f
Xcell   bl   blb  wl   vdd  0    CELL
Vdd     vdd  0    1.2
Vwl     wl   0    1.2
Vblb    blb  0    1.2
Cbl     bl   0    {load}

.ic v(xcell.q)=0 v(xcell.qb)=1.2 v(bl)=1.2
.tran 1p 2n uic
.control
run
meas tran start when v(bl)=1.19 fall=1
meas tran stop  when v(bl)=1.13 fall=1
let read_current_ua = 100e-15 * 0.06 / (stop - start) * 1e6
echo "read_current_ua = $&read_current_ua"
.endc
.end
