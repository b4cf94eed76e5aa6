* ============================================================================
* timer_parts.sp    level sense, drivers and hold chain of the timers
* ============================================================================
* Parts that are not drawn yet, at the sizes that the timer blocks will draw.

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

.subckt inv A Y VDD VSS
XP       Y      A      VDD    VDD    sg13_lv_pmos w=0.6u  l=0.13u
XN       Y      A      VSS    VSS    sg13_lv_nmos w=0.3u  l=0.13u
.ends inv

* level sense of a replica bitline, trip near 0.7 V at tt
.subckt level_sense A Y VDD VSS
XP       Y      A      VDD    VDD    sg13_lv_pmos w=4u    l=0.13u ng=2
XN1      Y      A      MID    VSS    sg13_lv_nmos w=0.15u l=0.13u
XN2      MID    A      VSS    VSS    sg13_lv_nmos w=0.15u l=0.13u
.ends level_sense

* ----------------------------------------------------------------------------
* Drivers from the read level
* ----------------------------------------------------------------------------

* input active low
* The pull-up is an NMOS with its gate at VDD, since a PMOS from a rail near
* 0.55 V has too little gate drive to raise a line within 100 ps.
.subckt rl_driver A Y RL VDD VSS
XI       A      AH     VDD    VSS    inv
XUP      RL     AH     Y      VSS    sg13_lv_nmos w=4u    l=0.13u ng=2
XDOWN    Y      A      VSS    VSS    sg13_lv_nmos w=0.5u  l=0.13u
.ends rl_driver

* replica precharge release, five inversions after the control line's input
.subckt hold A P VDD VSS
X1       A      H1     VDD    VSS    inv
X2       H1     H2     VDD    VSS    inv
X3       H2     H3     VDD    VSS    inv
X4       H3     H4     VDD    VSS    inv
X5       H4     P      VDD    VSS    inv
.ends hold

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* gates of six m = 3 replica access devices, the load of a lower control line
.subckt replica_gates LINE VDD VSS
XG1      VDD    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XG2      VDD    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XG3      VDD    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XG4      VDD    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XG5      VDD    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XG6      VDD    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
.ends replica_gates

* sense-amplifier input pair, idle, and write-driver drains on a bitline pair
* The latch is held in reset, so the input drains sit at VDD and the tail
* switch is off.
.subckt bitline_load BL BLB VDD VSS
XSA1     VDD    BL     TAIL   VSS    sg13_lv_nmos w=2u    l=0.5u ng=2
XSA2     VDD    BLB    TAIL   VSS    sg13_lv_nmos w=2u    l=0.5u ng=2
XTAIL    TAIL   VSS    VSS    VSS    sg13_lv_nmos w=2u    l=0.13u
XWD1     BL     VSS    VSS    VSS    sg13_lv_nmos w=1u    l=0.13u
XWD2     BLB    VSS    VSS    VSS    sg13_lv_nmos w=1u    l=0.13u
.ends bitline_load
