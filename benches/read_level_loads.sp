* ============================================================================
* read_level_loads.sp    drivers, decoder and word-line loads of read_level
* ============================================================================
* The names are kept apart from the catalogue's cells, since signoff would
* put a drawn cell of the same name in place of any of these.

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

.subckt load_inverter A Y VDD VSS
XP       Y      A      VDD    VDD    sg13_lv_pmos w=0.6u  l=0.13u
XN       Y      A      VSS    VSS    sg13_lv_nmos w=0.3u  l=0.13u
.ends load_inverter

* input active low
* The pull-up is an NMOS with its gate at VDD, since a PMOS from a rail near
* 0.55 V has too little gate drive to raise a line within 100 ps.
.subckt load_driver A Y RL VDD VSS
XI       A      AH     VDD    VSS    load_inverter
XUP      RL     AH     Y      VSS    sg13_lv_nmos w=4u    l=0.13u ng=2
XDOWN    Y      A      VSS    VSS    sg13_lv_nmos w=0.5u  l=0.13u
.ends load_driver

* row decoder, two buffers and a predriver
.subckt load_decoder CLK SELECT VDD VSS
XBUFFER1P DECODE1 CLK     VDD    VDD    sg13_lv_pmos w=2u    l=0.13u
XBUFFER1N DECODE1 CLK     VSS    VSS    sg13_lv_nmos w=1u    l=0.13u
XBUFFER2P DECODE2 DECODE1 VDD    VDD    sg13_lv_pmos w=6u    l=0.13u ng=2
XBUFFER2N DECODE2 DECODE1 VSS    VSS    sg13_lv_nmos w=3u    l=0.13u
XPREDRIVEP SELECT DECODE2 VDD    VDD    sg13_lv_pmos w=16u   l=0.13u ng=8
XPREDRIVEN SELECT DECODE2 VSS    VSS    sg13_lv_nmos w=8u    l=0.13u ng=4
.ends load_decoder

* ----------------------------------------------------------------------------
* Lines
* ----------------------------------------------------------------------------

* data cell holding a zero on the BL side
.subckt load_cell WL BL BLB VDD VSS
XLEFT    Q      WL     BL     VSS    sg13_lv_nmos w=0.2u  l=0.8u
XRIGHT   BLB    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XDOWN    Q      VDD    VSS    VSS    sg13_lv_nmos w=0.3u  l=0.13u
.ends load_cell

* wire of one line as the gates of a PMOS and an NMOS
* The two gates invert at opposite ends of the swing, so the pair keeps 4 to
* 6 fF from 0 to the level.
.subckt load_wire LINE VDD VSS
XWIREN   VSS    LINE   VSS    VSS    sg13_lv_nmos w=0.5u  l=0.5u
XWIREP   VDD    LINE   VDD    VDD    sg13_lv_pmos w=0.5u  l=0.5u
.ends load_wire

* sixteen data cells
.subckt load_word_line WL BL BLB VDD VSS
XCELL1   WL     BL     BLB    VDD    VSS    load_cell
XCELL2   WL     BL     BLB    VDD    VSS    load_cell
XCELL3   WL     BL     BLB    VDD    VSS    load_cell
XCELL4   WL     BL     BLB    VDD    VSS    load_cell
XCELL5   WL     BL     BLB    VDD    VSS    load_cell
XCELL6   WL     BL     BLB    VDD    VSS    load_cell
XCELL7   WL     BL     BLB    VDD    VSS    load_cell
XCELL8   WL     BL     BLB    VDD    VSS    load_cell
XCELL9   WL     BL     BLB    VDD    VSS    load_cell
XCELL10  WL     BL     BLB    VDD    VSS    load_cell
XCELL11  WL     BL     BLB    VDD    VSS    load_cell
XCELL12  WL     BL     BLB    VDD    VSS    load_cell
XCELL13  WL     BL     BLB    VDD    VSS    load_cell
XCELL14  WL     BL     BLB    VDD    VSS    load_cell
XCELL15  WL     BL     BLB    VDD    VSS    load_cell
XCELL16  WL     BL     BLB    VDD    VSS    load_cell
XWIRE1   WL     VDD    VSS    load_wire
XWIRE2   WL     VDD    VSS    load_wire
.ends load_word_line

* DCCRBD control line of a cascade half, six m = 3 access gates
.subckt load_replica_line LINE RBL VDD VSS
XACCESS1 RBL    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XACCESS2 RBL    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XACCESS3 RBL    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XACCESS4 RBL    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XACCESS5 RBL    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XACCESS6 RBL    LINE   VSS    VSS    sg13_lv_nmos w=0.6u  l=0.8u
XWIRE    LINE   VDD    VSS    load_wire
.ends load_replica_line

* CONV control line, two m = 2 access gates
.subckt load_conv_line LINE RBL VDD VSS
XACCESS1 RBL    LINE   VSS    VSS    sg13_lv_nmos w=0.4u  l=0.8u
XACCESS2 RBL    LINE   VSS    VSS    sg13_lv_nmos w=0.4u  l=0.8u
XWIRE    LINE   VDD    VSS    load_wire
.ends load_conv_line
