read current of the bitcell with the bitline held at VDD
* ============================================================================
* read_current.sp    cell read current at the operating point
* ============================================================================
* CELL is replaced by the cell name; eritrack.bench.run runs it after make.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include build/spice/CELL.spice

Xcell   bl   blb  wl   vdd  0    CELL
Vdd     vdd  0    1.2
Vwl     wl   0    1.2
Vbl     bl   0    1.2
Vblb    blb  0    1.2

* cell holding a zero on the BL side
.nodeset v(xcell.q)=0 v(xcell.qb)=1.2
.op
.control
run
let read_current_ua = -i(vbl) * 1e6
let read_bump_mv = v(xcell.q) * 1000
echo "read_current_ua = $&read_current_ua"
echo "read_bump_mv = $&read_bump_mv"
.endc
.end
