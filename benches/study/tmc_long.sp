* ============================================================================
* tmc_long.sp    timing multiplier of 12 forward and 24 backward units
* ============================================================================
* Same units and wiring as tmc8 of tmc_parts.sp, longer for the study's T.

.subckt tmc12 START SAE_I OUT A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 VDD VSS

* forward path
XF1      START  N1     SAE_I  A1     N1     F1     VDD    VSS    tmc_unit
XF2      F1     N2     SAE_I  A2     N2     F2     VDD    VSS    tmc_unit
XF3      F2     N3     SAE_I  A3     N3     F3     VDD    VSS    tmc_unit
XF4      F3     N4     SAE_I  A4     N4     F4     VDD    VSS    tmc_unit
XF5      F4     N5     SAE_I  A5     N5     F5     VDD    VSS    tmc_unit
XF6      F5     N6     SAE_I  A6     N6     F6     VDD    VSS    tmc_unit
XF7      F6     N7     SAE_I  A7     N7     F7     VDD    VSS    tmc_unit
XF8      F7     N8     SAE_I  A8     N8     F8     VDD    VSS    tmc_unit
XF9      F8     N9     SAE_I  A9     N9     F9     VDD    VSS    tmc_unit
XF10     F9     N10    SAE_I  A10    N10    F10    VDD    VSS    tmc_unit
XF11     F10    N11    SAE_I  A11    N11    F11    VDD    VSS    tmc_unit
XF12     F11    N12    SAE_I  A12    N12    F12    VDD    VSS    tmc_unit

* backward path
XB24     VDD    N12    SAE_I  B24    U23    H24    VDD    VSS    tmc_unit
XB23     U23    N12    SAE_I  B23    U22    H23    VDD    VSS    tmc_unit
XB22     U22    N11    SAE_I  B22    U21    H22    VDD    VSS    tmc_unit
XB21     U21    N11    SAE_I  B21    U20    H21    VDD    VSS    tmc_unit
XB20     U20    N10    SAE_I  B20    U19    H20    VDD    VSS    tmc_unit
XB19     U19    N10    SAE_I  B19    U18    H19    VDD    VSS    tmc_unit
XB18     U18    N9     SAE_I  B18    U17    H18    VDD    VSS    tmc_unit
XB17     U17    N9     SAE_I  B17    U16    H17    VDD    VSS    tmc_unit
XB16     U16    N8     SAE_I  B16    U15    H16    VDD    VSS    tmc_unit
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
XB1      U1     N1     SAE_I  B1     OUT    H1     VDD    VSS    tmc_unit
.ends tmc12
