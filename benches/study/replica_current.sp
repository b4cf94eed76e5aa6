replica cell current over the data cell current at the read level
* ============================================================================
* replica_current.sp    replica strength ratio m of each replica cell
* ============================================================================
* Every bitline stands at VDD and every gate at the read level, as at the
* start of a read; the data cell holds a zero on its BL side.

.lib cornerMOSlv.lib mos_tt
.include ../../build/spice/bitcell_wr.spice
.include ../../build/spice/replica_cell_wr_m2.spice
.include ../../build/spice/replica_cell_wr_m3.spice
.include ../../build/spice/replica_cell_wr_f2.spice
.include ../../build/spice/replica_cell_wr_f3.spice
.include ../../build/spice/replica_cell_wr_foot3.spice
.param vdd   = 1.2
.param level = 0.548

Vdd      vdd    0      {vdd}
Vrl      rl     0      {level}
Vdata    bld    0      {vdd}
Vm2      blm2   0      {vdd}
Vm3      blm3   0      {vdd}
Vf2      blf2   0      {vdd}
Vf3      blf3   0      {vdd}
Vfoot3   blfoot 0      {vdd}
Xdata    bld    vdd    rl     vdd    0      bitcell_wr
Xm2      blm2   vdd    rl     vdd    0      replica_cell_wr_m2
Xm3      blm3   vdd    rl     vdd    0      replica_cell_wr_m3
Xf2      blf2   vdd    rl     vdd    0      replica_cell_wr_f2
Xf3      blf3   vdd    rl     vdd    0      replica_cell_wr_f3
Xfoot3   blfoot vdd    rl     vdd    0      0      replica_cell_wr_foot3

* a shorter access at the data width, the lever that design review R13 rules out
Vl013    bl013  0      {vdd}
Vl030    bl030  0      {vdd}
XL013    bl013  rl     0      0      sg13_lv_nmos w=0.2u l=0.13u
XL030    bl030  rl     0      0      sg13_lv_nmos w=0.2u l=0.3u

.ic v(xdata.q)=0 v(xdata.qb)={vdd}
.tran 10p 200p

.meas tran i_data_ua  find par('-i(Vdata) * 1e6')  at=190p
.meas tran i_m2_ua    find par('-i(Vm2) * 1e6')    at=190p
.meas tran i_m3_ua    find par('-i(Vm3) * 1e6')    at=190p
.meas tran i_f2_ua    find par('-i(Vf2) * 1e6')    at=190p
.meas tran i_f3_ua    find par('-i(Vf3) * 1e6')    at=190p
.meas tran i_foot3_ua find par('-i(Vfoot3) * 1e6') at=190p
.meas tran i_l013_ua  find par('-i(Vl013) * 1e6')  at=190p
.meas tran i_l030_ua  find par('-i(Vl030) * 1e6')  at=190p
.meas tran q_data_mv  find par('v(xdata.q) * 1000') at=190p
.meas tran ratio_m2    param='i_m2_ua / i_data_ua'
.meas tran ratio_m3    param='i_m3_ua / i_data_ua'
.meas tran ratio_f2    param='i_f2_ua / i_data_ua'
.meas tran ratio_f3    param='i_f3_ua / i_data_ua'
.meas tran ratio_foot3 param='i_foot3_ua / i_data_ua'
.meas tran ratio_l013  param='i_l013_ua / i_data_ua'
.meas tran ratio_l030  param='i_l030_ua / i_data_ua'

.control
set num_threads=1
.endc

.end
