* ============================================================================
* tmc_parts.sp    TMC delay unit and timing multiplier
* ============================================================================

* ============================================================================
* Gates
* ============================================================================

.subckt inv_tmc A Y VDD VSS
XP       Y      A      VDD    VDD    sg13_lv_pmos w=1.00u l=0.13u ng=2
XN       Y      A      VSS    VSS    sg13_lv_nmos w=0.50u l=0.13u
.ends inv_tmc

* chain NAND
* A is the timed input. The B pull-up is wide because it forces the backward
* pair of a frozen unit high, and so sets most of the fixed output offset.
.subckt nand2 A B Y VDD VSS
XPA      Y      A      VDD    VDD    sg13_lv_pmos w=1.30u l=0.13u ng=2
XPB      Y      B      VDD    VDD    sg13_lv_pmos w=0.80u l=0.13u ng=2
XNA      Y      A      STACK  VSS    sg13_lv_nmos w=1.30u l=0.13u ng=2
XNB      STACK  B      VSS    VSS    sg13_lv_nmos w=1.30u l=0.13u ng=2
.ends nand2

* capture NAND
* Only its pull-down is timed, so the pull-ups stay small to keep the load
* on MID down. The lower NMOS takes SAE_I and is widened off the chain node.
.subckt nand2_capture A B Y VDD VSS
XPA      Y      A      VDD    VDD    sg13_lv_pmos w=0.30u l=0.13u
XPB      Y      B      VDD    VDD    sg13_lv_pmos w=0.30u l=0.13u
XNA      Y      A      STACK  VSS    sg13_lv_nmos w=1.00u l=0.13u ng=2
XNB      STACK  B      VSS    VSS    sg13_lv_nmos w=1.50u l=0.13u ng=2
.ends nand2_capture

* ============================================================================
* Delay unit
* ============================================================================

.subckt tmc_unit IN HOLD SENSE MID GATED OUT VDD VSS
XGATE    IN     HOLD   MID    VDD    VSS    nand2
XSENSE   MID    SENSE  GATED  VDD    VSS    nand2_capture
XINV     MID    OUT    VDD    VSS    inv_tmc
.ends tmc_unit

* ============================================================================
* Timing multiplier, 8 forward and 16 backward units
* ============================================================================

.subckt tmc8 START SAE_I OUT A1 A2 A3 A4 A5 A6 A7 A8 VDD VSS

* forward path
* The two NANDs of a unit form a latch through N. A unit not yet reached
* when SAE_I rises drops its N and holds its A high.
XF1      START  N1     SAE_I  A1     N1     F1     VDD    VSS    tmc_unit
XF2      F1     N2     SAE_I  A2     N2     F2     VDD    VSS    tmc_unit
XF3      F2     N3     SAE_I  A3     N3     F3     VDD    VSS    tmc_unit
XF4      F3     N4     SAE_I  A4     N4     F4     VDD    VSS    tmc_unit
XF5      F4     N5     SAE_I  A5     N5     F5     VDD    VSS    tmc_unit
XF6      F5     N6     SAE_I  A6     N6     F6     VDD    VSS    tmc_unit
XF7      F6     N7     SAE_I  A7     N7     F7     VDD    VSS    tmc_unit
XF8      F7     N8     SAE_I  A8     N8     F8     VDD    VSS    tmc_unit

* backward path
* Each unit inverts through its SAE_I-gated NAND and keeps its inverter as
* a load dummy. SAE_I falling then clears all 16 units at once, where an
* inverter chain would ripple back through them and take over 1 ns at tt.
XB16     VDD    N8     SAE_I  B16    U15    H16    VDD    VSS    tmc_unit
XB15     U15    N8     SAE_I  B15    U14    H15    VDD    VSS    tmc_unit
XB14     U14    N7     SAE_I  B14    U13    H14    VDD    VSS    tmc_unit
XB13     U13    N7     SAE_I  B13    U12    H13    VDD    VSS    tmc_unit
XB12     U12    N6     SAE_I  B12    U11    H12    VDD    VSS    tmc_unit
XB11     U11    N6     SAE_I  B11    U10    H11    VDD    VSS    tmc_unit
XB10     U10    N5     SAE_I  B10    U9     H10    VDD    VSS    tmc_unit
XB9      U9     N5     SAE_I  B9     U8     H9     VDD    VSS    tmc_unit
XB8      U8     N4     SAE_I  B8     U7     H8     VDD    VSS    tmc_unit
XB7      U7     N4     SAE_I  B7     U6     H7     VDD    VSS    tmc_unit
XB6      U6     N3     SAE_I  B6     U5     H6     VDD    VSS    tmc_unit
XB5      U5     N3     SAE_I  B5     U4     H5     VDD    VSS    tmc_unit
XB4      U4     N2     SAE_I  B4     U3     H4     VDD    VSS    tmc_unit
XB3      U3     N2     SAE_I  B3     U2     H3     VDD    VSS    tmc_unit
XB2      U2     N1     SAE_I  B2     U1     H2     VDD    VSS    tmc_unit
XB1      U1     N1     SAE_I  OUT    U0     H1     VDD    VSS    tmc_unit

.ends tmc8

* ============================================================================
* Plain chains for the unit delay
* ============================================================================

* forward units with SAE_I low
.subckt tmc_forward8 IN OUT VDD VSS
XF1      IN     N1     VSS    A1     N1     F1     VDD    VSS    tmc_unit
XF2      F1     N2     VSS    A2     N2     F2     VDD    VSS    tmc_unit
XF3      F2     N3     VSS    A3     N3     F3     VDD    VSS    tmc_unit
XF4      F3     N4     VSS    A4     N4     F4     VDD    VSS    tmc_unit
XF5      F4     N5     VSS    A5     N5     F5     VDD    VSS    tmc_unit
XF6      F5     N6     VSS    A6     N6     F6     VDD    VSS    tmc_unit
XF7      F6     N7     VSS    A7     N7     F7     VDD    VSS    tmc_unit
XF8      F7     N8     VSS    A8     N8     OUT    VDD    VSS    tmc_unit
.ends tmc_forward8

* backward units with SAE_I high
.subckt tmc_backward8 IN OUT VDD VSS
XB8      IN     VDD    VDD    B8     U7     H8     VDD    VSS    tmc_unit
XB7      U7     VDD    VDD    B7     U6     H7     VDD    VSS    tmc_unit
XB6      U6     VDD    VDD    B6     U5     H6     VDD    VSS    tmc_unit
XB5      U5     VDD    VDD    B5     U4     H5     VDD    VSS    tmc_unit
XB4      U4     VDD    VDD    B4     U3     H4     VDD    VSS    tmc_unit
XB3      U3     VDD    VDD    B3     U2     H3     VDD    VSS    tmc_unit
XB2      U2     VDD    VDD    B2     U1     H2     VDD    VSS    tmc_unit
XB1      U1     VDD    VDD    B1     OUT    H1     VDD    VSS    tmc_unit
.ends tmc_backward8
