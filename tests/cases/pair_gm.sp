input pair sides at equal current: flip and transconductance ratio
* ============================================================================
* pair_gm.sp    shrunk and wide input sides at equal current
* ============================================================================

* tt_hot; a deck of kit devices alone, run in plain ngspice
.lib cornerMOSlv.lib mos_tt
.temp 125
.param vdd   = 1.2
.param tail  = 0.1
.param drain = 0.8
.param w_a   = 0.15u
.param l_a   = 0.13u
.param w_b   = 1u
.param l_b   = 0.2u
.csparam level = {vdd}

* side A at VDD on its gate, side B swept; each side four fingers
Vtail    s      0      {tail}
Vda      da     0      {drain}
Vdb      db     0      {drain}
Vga      ga     0      {vdd}
Vgb      gb     0      {vdd}
XA1      da     ga     s      0      sg13_lv_nmos w={w_a} l={l_a}
XA2      da     ga     s      0      sg13_lv_nmos w={w_a} l={l_a}
XA3      da     ga     s      0      sg13_lv_nmos w={w_a} l={l_a}
XA4      da     ga     s      0      sg13_lv_nmos w={w_a} l={l_a}
XB1      db     gb     s      0      sg13_lv_nmos w={w_b} l={l_b}
XB2      db     gb     s      0      sg13_lv_nmos w={w_b} l={l_b}
XB3      db     gb     s      0      sg13_lv_nmos w={w_b} l={l_b}
XB4      db     gb     s      0      sg13_lv_nmos w={w_b} l={l_b}

* ============================================================================
* Figures
* ============================================================================

* gm of A by a 10 mV step on its gate; B swept down from VDD until its
* current meets A's, with its gm there
.control
set num_threads=1
setplot const
let high = 0
let low = 0
let current_a = 0
let gm_a = 0
let up = level + 0.005
let down = level - 0.005
alter vga dc = $&up
op
let const.high = -i(vda)
alter vga dc = $&down
op
let const.low = -i(vda)
alter vga dc = $&level
op
let const.current_a = -i(vda)
let const.gm_a = (const.high - const.low) / 0.01
dc vgb 0 $&level 0.0005
let target = const.current_a
let short = -i(vdb) - target
let slope = deriv(-i(vdb))
meas dc flip when short=0 cross=1
meas dc gm_b find slope when short=0 cross=1
let offset_mv = (const.level - flip) * 1000
let gm_ratio = gm_b / const.gm_a
let current_ua = target * 1e6
echo "current_ua = $&current_ua"
echo "offset_mv = $&offset_mv"
echo "gm_ratio = $&gm_ratio"
.endc

.end
