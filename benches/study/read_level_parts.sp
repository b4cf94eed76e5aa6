* ============================================================================
* read_level_parts.sp    read word-line level generator and its loads
* ============================================================================

* ============================================================================
* Generator
* ============================================================================

.subckt read_level RL READ VDD VSS

* replica bias
* Four data-cell halves carry the source current, so a data cell at the level
* on BIAS carries a quarter of it. The regulated level is BIAS itself. A
* divider from BIAS towards VDD would steepen the supply slope, which is
* already too steep for the logic delay.
XBIAS     BIAS   VSS    VDD    VDD    sg13_lv_pmos  w=0.15u l=0.37u
XACCESS1  BIAS   BIAS   CELL1  VSS    sg13_lv_nmos  w=0.2u  l=0.8u
XACCESS2  BIAS   BIAS   CELL2  VSS    sg13_lv_nmos  w=0.2u  l=0.8u
XACCESS3  BIAS   BIAS   CELL3  VSS    sg13_lv_nmos  w=0.2u  l=0.8u
XACCESS4  BIAS   BIAS   CELL4  VSS    sg13_lv_nmos  w=0.2u  l=0.8u
XDOWN1    CELL1  VDD    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u
XDOWN2    CELL2  VDD    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u
XDOWN3    CELL3  VDD    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u
XDOWN4    CELL4  VDD    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u
XHOLD     VSS    BIAS   VSS    VSS    sg13_lv_nmos  w=20u   l=2u    ng=2

* bias of the amplifier tail and the bleeder
* It is a second replica branch, since the boost device releases channel
* charge onto its gate when it turns on and would lift the target by 15 mV
* for the whole read.
XSINK     SINK   VSS    VDD    VDD    sg13_lv_pmos  w=0.15u l=3u
XACCESS5  SINK   SINK   CELL5  VSS    sg13_lv_nmos  w=0.2u  l=0.8u
XDOWN5    CELL5  VDD    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u

* error amplifier
* The tail gets a boost while READ is high, so the amplifier is fast during
* a read and costs little between reads.
XTAIL     TAIL   SINK   VSS    VSS    sg13_lv_nmos  w=0.6u  l=2u
XBOOST    BOOST  SINK   VSS    VSS    sg13_lv_nmos  w=6u    l=2u    ng=2
XSWITCH   TAIL   READ   BOOST  VSS    sg13_lv_nmos  w=1u    l=0.13u
XSENSE    MIRROR RL     TAIL   VSS    sg13_lv_nmos  w=8u    l=0.5u  ng=2
XTARGET   GATE   BIAS   TAIL   VSS    sg13_lv_nmos  w=8u    l=0.5u  ng=2
XLOAD     MIRROR MIRROR VDD    VDD    sg13_lv_pmos  w=10u   l=0.13u ng=4
XLOADGATE GATE   MIRROR VDD    VDD    sg13_lv_pmos  w=10u   l=0.13u ng=4

* pass device and bleeder
XPASS     RL     GATE   VDD    VDD    sg13_lv_pmos  w=8u    l=0.13u ng=4
XBLEED    RL     SINK   VSS    VSS    sg13_lv_nmos  w=0.5u  l=2u

* reservoir
* It charges to VDD between reads and is dumped onto RL at the start of a
* read, handing the word lines most of their charge so the error amplifier
* only restores the rest. The charging switch opens before the dump switch
* closes and closes only after it opens, so VDD never reaches RL directly.
XSTEP1N   STEP1  READ   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u
XSTEP1P   STEP1  READ   VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u
XSTEP2N   STEP2  STEP1  VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.13u
XSTEP2P   STEP2  STEP1  VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u
XSTEP3N   DUMP   STEP2  VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u
XSTEP3P   DUMP   STEP2  VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u
XNANDN1   CHARGE STEP1  STACK  VSS    sg13_lv_nmos  w=1u    l=0.13u
XNANDN2   STACK  DUMP   VSS    VSS    sg13_lv_nmos  w=1u    l=0.13u
XNANDP1   CHARGE STEP1  VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u
XNANDP2   CHARGE DUMP   VDD    VDD    sg13_lv_pmos  w=1u    l=0.13u
XFILL     STORE  CHARGE VDD    VDD    sg13_lv_pmos  w=2u    l=0.13u
XDUMP     RL     DUMP   STORE  VDD    sg13_lv_pmos  w=4u    l=0.13u ng=2
XSTORE    VSS    STORE  VSS    VSS    sg13_lv_nmos  w=1u    l=2u

* decoupling, 2 x 40 um2
XDECAP1   VSS    RL     VSS    VSS    sg13_lv_nmos  w=20u   l=2u    ng=2
XDECAP2   VSS    RL     VSS    VSS    sg13_lv_nmos  w=20u   l=2u    ng=2

.ends read_level

* ============================================================================
* Loads
* ============================================================================

* data cell holding a zero on the BL side
.subckt cell_gates WL BL BLB VDD VSS
XLEFT     Q      WL     BL     VSS    sg13_lv_nmos  w=0.2u  l=0.8u
XRIGHT    BLB    WL     VDD    VSS    sg13_lv_nmos  w=0.2u  l=0.8u
XDOWN     Q      VDD    VSS    VSS    sg13_lv_nmos  w=0.3u  l=0.13u
.ends cell_gates

* wire of one line as the gates of a PMOS and an NMOS
* The two gates invert at opposite ends of the swing, so the pair keeps 4 to
* 6 fF from 0 to the level.
.subckt line_wire LINE VDD VSS
XWIREN    VSS    LINE   VSS    VSS    sg13_lv_nmos  w=0.5u  l=0.5u
XWIREP    VDD    LINE   VDD    VDD    sg13_lv_pmos  w=0.5u  l=0.5u
.ends line_wire

* sixteen data cells
.subckt data_word_line WL BL BLB VDD VSS
XCELL1   WL     BL     BLB    VDD    VSS    cell_gates
XCELL2   WL     BL     BLB    VDD    VSS    cell_gates
XCELL3   WL     BL     BLB    VDD    VSS    cell_gates
XCELL4   WL     BL     BLB    VDD    VSS    cell_gates
XCELL5   WL     BL     BLB    VDD    VSS    cell_gates
XCELL6   WL     BL     BLB    VDD    VSS    cell_gates
XCELL7   WL     BL     BLB    VDD    VSS    cell_gates
XCELL8   WL     BL     BLB    VDD    VSS    cell_gates
XCELL9   WL     BL     BLB    VDD    VSS    cell_gates
XCELL10  WL     BL     BLB    VDD    VSS    cell_gates
XCELL11  WL     BL     BLB    VDD    VSS    cell_gates
XCELL12  WL     BL     BLB    VDD    VSS    cell_gates
XCELL13  WL     BL     BLB    VDD    VSS    cell_gates
XCELL14  WL     BL     BLB    VDD    VSS    cell_gates
XCELL15  WL     BL     BLB    VDD    VSS    cell_gates
XCELL16  WL     BL     BLB    VDD    VSS    cell_gates
XWIRE1   WL     VDD    VSS    line_wire
XWIRE2   WL     VDD    VSS    line_wire
.ends data_word_line

* replica control line of a cascade half, six m = 3 access gates
.subckt replica_line LINE RBL VDD VSS
XACCESS1  RBL    LINE   VSS    VSS    sg13_lv_nmos  w=0.6u  l=0.8u
XACCESS2  RBL    LINE   VSS    VSS    sg13_lv_nmos  w=0.6u  l=0.8u
XACCESS3  RBL    LINE   VSS    VSS    sg13_lv_nmos  w=0.6u  l=0.8u
XACCESS4  RBL    LINE   VSS    VSS    sg13_lv_nmos  w=0.6u  l=0.8u
XACCESS5  RBL    LINE   VSS    VSS    sg13_lv_nmos  w=0.6u  l=0.8u
XACCESS6  RBL    LINE   VSS    VSS    sg13_lv_nmos  w=0.6u  l=0.8u
XWIRE     LINE   VDD    VSS    line_wire
.ends replica_line

* CONV control line, two m = 2 access gates
.subckt conv_line LINE RBL VDD VSS
XACCESS1  RBL    LINE   VSS    VSS    sg13_lv_nmos  w=0.4u  l=0.8u
XACCESS2  RBL    LINE   VSS    VSS    sg13_lv_nmos  w=0.4u  l=0.8u
XWIRE     LINE   VDD    VSS    line_wire
.ends conv_line
