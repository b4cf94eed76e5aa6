* ============================================================================
* line_timer_parts.sp    drivers, decoder, buffers and loads of the timers
* ============================================================================
* Parts of the second study round that are not drawn yet, built from the
* project's logic cells and the kit's devices.

* ----------------------------------------------------------------------------
* Drivers from the read level
* ----------------------------------------------------------------------------

* input active low
* The pull-up is an NMOS with its gate at VDD, since a PMOS from a rail near
* 0.55 V has too little gate drive to raise a line within 100 ps.
.subckt level_driver A Y RL VDD VSS
XI       A      AH     VDD    VSS    inv_x2
XUP      RL     AH     Y      VSS    sg13_lv_nmos w=2u    l=0.13u ng=2
XDOWN    Y      A      VSS    VSS    sg13_lv_nmos w=0.5u  l=0.13u
.ends level_driver

* ----------------------------------------------------------------------------
* Decoder, word 0 selected
* ----------------------------------------------------------------------------

* predecoded lines of two address bits each, both high for word 0
.subckt predecoder P VDD VSS
XNAND    VDD    VDD    PB     VDD    VSS    nand2_x1
XINV     PB     P      VDD    VSS    inv_x1
.ends predecoder

* row gates: the selected one and the fifteen whose enable input loads the line
.subckt row_decoder ENABLE DEC_B VDD VSS
XPA      PA     VDD    VSS    predecoder
XPB      PB     VDD    VSS    predecoder
XROW     PA     PB     ENABLE DEC_B  VDD    VSS    nand3_x1
XIDLE1   VSS    PB     ENABLE I1     VDD    VSS    nand3_x1
XIDLE2   VSS    PB     ENABLE I2     VDD    VSS    nand3_x1
XIDLE3   VSS    PB     ENABLE I3     VDD    VSS    nand3_x1
XIDLE4   PA     VSS    ENABLE I4     VDD    VSS    nand3_x1
XIDLE5   PA     VSS    ENABLE I5     VDD    VSS    nand3_x1
XIDLE6   PA     VSS    ENABLE I6     VDD    VSS    nand3_x1
XIDLE7   VSS    VSS    ENABLE I7     VDD    VSS    nand3_x1
XIDLE8   VSS    VSS    ENABLE I8     VDD    VSS    nand3_x1
XIDLE9   VSS    VSS    ENABLE I9     VDD    VSS    nand3_x1
XIDLE10  VSS    VSS    ENABLE I10    VDD    VSS    nand3_x1
XIDLE11  VSS    VSS    ENABLE I11    VDD    VSS    nand3_x1
XIDLE12  VSS    VSS    ENABLE I12    VDD    VSS    nand3_x1
XIDLE13  VSS    VSS    ENABLE I13    VDD    VSS    nand3_x1
XIDLE14  VSS    VSS    ENABLE I14    VDD    VSS    nand3_x1
XIDLE15  VSS    VSS    ENABLE I15    VDD    VSS    nand3_x1
.ends row_decoder

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* access gates of the other fifteen cells on the word line, each cell with
* one side reading and one side at VDD
.subckt word_line_load WL VDD VSS
XR1      VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR2      VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR3      VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR4      VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR5      VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR6      VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR7      VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR8      VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR9      VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR10     VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR11     VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR12     VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR13     VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR14     VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XR15     VDD    WL     VSS    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH1      VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH2      VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH3      VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH4      VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH5      VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH6      VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH7      VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH8      VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH9      VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH10     VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH11     VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH12     VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH13     VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH14     VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
XH15     VDD    WL     VDD    VSS    sg13_lv_nmos w=0.2u  l=0.8u
.ends word_line_load

* SAE_I inputs of the 36 units, the load that the START copy drives
.subckt sense_load LINE VDD VSS
XS1      LINE   VSS    Y1     VDD    VSS    nand2_sense
XS2      LINE   VSS    Y2     VDD    VSS    nand2_sense
XS3      LINE   VSS    Y3     VDD    VSS    nand2_sense
XS4      LINE   VSS    Y4     VDD    VSS    nand2_sense
XS5      LINE   VSS    Y5     VDD    VSS    nand2_sense
XS6      LINE   VSS    Y6     VDD    VSS    nand2_sense
XS7      LINE   VSS    Y7     VDD    VSS    nand2_sense
XS8      LINE   VSS    Y8     VDD    VSS    nand2_sense
XS9      LINE   VSS    Y9     VDD    VSS    nand2_sense
XS10     LINE   VSS    Y10    VDD    VSS    nand2_sense
XS11     LINE   VSS    Y11    VDD    VSS    nand2_sense
XS12     LINE   VSS    Y12    VDD    VSS    nand2_sense
XS13     LINE   VSS    Y13    VDD    VSS    nand2_sense
XS14     LINE   VSS    Y14    VDD    VSS    nand2_sense
XS15     LINE   VSS    Y15    VDD    VSS    nand2_sense
XS16     LINE   VSS    Y16    VDD    VSS    nand2_sense
XS17     LINE   VSS    Y17    VDD    VSS    nand2_sense
XS18     LINE   VSS    Y18    VDD    VSS    nand2_sense
XS19     LINE   VSS    Y19    VDD    VSS    nand2_sense
XS20     LINE   VSS    Y20    VDD    VSS    nand2_sense
XS21     LINE   VSS    Y21    VDD    VSS    nand2_sense
XS22     LINE   VSS    Y22    VDD    VSS    nand2_sense
XS23     LINE   VSS    Y23    VDD    VSS    nand2_sense
XS24     LINE   VSS    Y24    VDD    VSS    nand2_sense
XS25     LINE   VSS    Y25    VDD    VSS    nand2_sense
XS26     LINE   VSS    Y26    VDD    VSS    nand2_sense
XS27     LINE   VSS    Y27    VDD    VSS    nand2_sense
XS28     LINE   VSS    Y28    VDD    VSS    nand2_sense
XS29     LINE   VSS    Y29    VDD    VSS    nand2_sense
XS30     LINE   VSS    Y30    VDD    VSS    nand2_sense
XS31     LINE   VSS    Y31    VDD    VSS    nand2_sense
XS32     LINE   VSS    Y32    VDD    VSS    nand2_sense
XS33     LINE   VSS    Y33    VDD    VSS    nand2_sense
XS34     LINE   VSS    Y34    VDD    VSS    nand2_sense
XS35     LINE   VSS    Y35    VDD    VSS    nand2_sense
XS36     LINE   VSS    Y36    VDD    VSS    nand2_sense
.ends sense_load

* write-driver drains on a bitline pair
.subckt write_load BL BLB VDD VSS
XW1      BL     VSS    VSS    VSS    sg13_lv_nmos w=1u    l=0.13u
XW2      BLB    VSS    VSS    VSS    sg13_lv_nmos w=1u    l=0.13u
.ends write_load

* ----------------------------------------------------------------------------
* Buffers and start offset
* ----------------------------------------------------------------------------

.subckt sense_buffer A Y VDD VSS
X1       A      B      VDD    VSS    inv_x2
X2       B      Y      VDD    VSS    inv_x8
.ends sense_buffer

.subckt offset_x1 A Y VDD VSS
X1       A      B      VDD    VSS    inv_x1
X2       B      Y      VDD    VSS    inv_x1
.ends offset_x1

.subckt offset_x2 A Y VDD VSS
X1       A      B      VDD    VSS    inv_x2
X2       B      Y      VDD    VSS    inv_x2
.ends offset_x2

.subckt offset_x4 A Y VDD VSS
X1       A      B      VDD    VSS    inv_x4
X2       B      Y      VDD    VSS    inv_x4
.ends offset_x4

.subckt offset_nand A Y VDD VSS
X1       VDD    A      B      VDD    VSS    nand2_x1
X2       B      Y      VDD    VSS    inv_x1
.ends offset_nand

* an inv_x1 pair whose middle node also drives an inv_x2 gate
.subckt offset_loaded A Y VDD VSS
X1       A      B      VDD    VSS    inv_x1
X2       B      Y      VDD    VSS    inv_x1
XLOAD    B      C      VDD    VSS    inv_x2
.ends offset_loaded

* ----------------------------------------------------------------------------
* Replica lines with one start input
* ----------------------------------------------------------------------------

* The precharge is released on the start edge as the foot falls.
.subckt conv_foot2 RBL RWL START VDD VSS
X        RBL    RWL    START  START  FOOT   VDD    VSS    column16_conv_wr_foot2
.ends conv_foot2

.subckt half_foot2 RBL RWL START VDD VSS
X        RBL    RWL    START  START  FOOT   VDD    VSS    rbl_half_wr_foot2
.ends half_foot2

.subckt conv_foot3 RBL RWL START VDD VSS
X        RBL    RWL    START  START  FOOT   VDD    VSS    column16_conv_wr_foot3
.ends conv_foot3

.subckt half_foot3 RBL RWL START VDD VSS
X        RBL    RWL    START  START  FOOT   VDD    VSS    rbl_half_wr_foot3
.ends half_foot3

* ----------------------------------------------------------------------------
* TMC of single extracted units, 16 forward units
* ----------------------------------------------------------------------------

* The units and gates of the drawn tmc, joined in the deck with no wiring
* between units: the stand-in for the TMC in two rows with short links. The
* ports carry the first 12 capture nodes, as the drawn tmc does; A13 to A16
* are probed inside.
.subckt tmc_string START SAE_I SAE A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 VDD VSS
XOUTPUT U0      SAE     VDD     VSS     inv_tmc
XDELAY1 START   STARTB  VDD     VSS     inv_tmc
XDELAY2 STARTB  S0      VDD     VSS     inv_x1
XF1     S0      N1      SAE_I   A1      N1      F1      VDD     VSS     tmc_unit
XF2     F1      N2      SAE_I   A2      N2      F2      VDD     VSS     tmc_unit
XF3     F2      N3      SAE_I   A3      N3      F3      VDD     VSS     tmc_unit
XF4     F3      N4      SAE_I   A4      N4      F4      VDD     VSS     tmc_unit
XF5     F4      N5      SAE_I   A5      N5      F5      VDD     VSS     tmc_unit
XF6     F5      N6      SAE_I   A6      N6      F6      VDD     VSS     tmc_unit
XF7     F6      N7      SAE_I   A7      N7      F7      VDD     VSS     tmc_unit
XF8     F7      N8      SAE_I   A8      N8      F8      VDD     VSS     tmc_unit
XF9     F8      N9      SAE_I   A9      N9      F9      VDD     VSS     tmc_unit
XF10    F9      N10     SAE_I   A10     N10     F10     VDD     VSS     tmc_unit
XF11    F10     N11     SAE_I   A11     N11     F11     VDD     VSS     tmc_unit
XF12    F11     N12     SAE_I   A12     N12     F12     VDD     VSS     tmc_unit
XF13    F12     N13     SAE_I   A13     N13     F13     VDD     VSS     tmc_unit
XF14    F13     N14     SAE_I   A14     N14     F14     VDD     VSS     tmc_unit
XF15    F14     N15     SAE_I   A15     N15     F15     VDD     VSS     tmc_unit
XF16    F15     N16     SAE_I   A16     N16     F16     VDD     VSS     tmc_unit
XB1     U1      N1      SAE_I   B1      U0      H1      VDD     VSS     tmc_unit
XB2     U2      N1      SAE_I   B2      U1      H2      VDD     VSS     tmc_unit
XB3     U3      N2      SAE_I   B3      U2      H3      VDD     VSS     tmc_unit
XB4     U4      N2      SAE_I   B4      U3      H4      VDD     VSS     tmc_unit
XB5     U5      N3      SAE_I   B5      U4      H5      VDD     VSS     tmc_unit
XB6     U6      N3      SAE_I   B6      U5      H6      VDD     VSS     tmc_unit
XB7     U7      N4      SAE_I   B7      U6      H7      VDD     VSS     tmc_unit
XB8     U8      N4      SAE_I   B8      U7      H8      VDD     VSS     tmc_unit
XB9     U9      N5      SAE_I   B9      U8      H9      VDD     VSS     tmc_unit
XB10    U10     N5      SAE_I   B10     U9      H10     VDD     VSS     tmc_unit
XB11    U11     N6      SAE_I   B11     U10     H11     VDD     VSS     tmc_unit
XB12    U12     N6      SAE_I   B12     U11     H12     VDD     VSS     tmc_unit
XB13    U13     N7      SAE_I   B13     U12     H13     VDD     VSS     tmc_unit
XB14    U14     N7      SAE_I   B14     U13     H14     VDD     VSS     tmc_unit
XB15    U15     N8      SAE_I   B15     U14     H15     VDD     VSS     tmc_unit
XB16    U16     N8      SAE_I   B16     U15     H16     VDD     VSS     tmc_unit
XB17    U17     N9      SAE_I   B17     U16     H17     VDD     VSS     tmc_unit
XB18    U18     N9      SAE_I   B18     U17     H18     VDD     VSS     tmc_unit
XB19    U19     N10     SAE_I   B19     U18     H19     VDD     VSS     tmc_unit
XB20    U20     N10     SAE_I   B20     U19     H20     VDD     VSS     tmc_unit
XB21    U21     N11     SAE_I   B21     U20     H21     VDD     VSS     tmc_unit
XB22    U22     N11     SAE_I   B22     U21     H22     VDD     VSS     tmc_unit
XB23    U23     N12     SAE_I   B23     U22     H23     VDD     VSS     tmc_unit
XB24    U24     N12     SAE_I   B24     U23     H24     VDD     VSS     tmc_unit
XB25    U25     N13     SAE_I   B25     U24     H25     VDD     VSS     tmc_unit
XB26    U26     N13     SAE_I   B26     U25     H26     VDD     VSS     tmc_unit
XB27    U27     N14     SAE_I   B27     U26     H27     VDD     VSS     tmc_unit
XB28    U28     N14     SAE_I   B28     U27     H28     VDD     VSS     tmc_unit
XB29    U29     N15     SAE_I   B29     U28     H29     VDD     VSS     tmc_unit
XB30    U30     N15     SAE_I   B30     U29     H30     VDD     VSS     tmc_unit
XB31    U31     N16     SAE_I   B31     U30     H31     VDD     VSS     tmc_unit
XB32    VDD     N16     SAE_I   B32     U31     H32     VDD     VSS     tmc_unit
.ends tmc_string

* The same with one backward unit a forward unit, N in all: the copy of the
* trimmed-TMC fault for its preview, whose output follows START by T + k tau.
.subckt tmc_string_short START SAE_I SAE A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 VDD VSS
XOUTPUT U0      SAE     VDD     VSS     inv_tmc
XDELAY1 START   STARTB  VDD     VSS     inv_tmc
XDELAY2 STARTB  S0      VDD     VSS     inv_x1
XF1     S0      N1      SAE_I   A1      N1      F1      VDD     VSS     tmc_unit
XF2     F1      N2      SAE_I   A2      N2      F2      VDD     VSS     tmc_unit
XF3     F2      N3      SAE_I   A3      N3      F3      VDD     VSS     tmc_unit
XF4     F3      N4      SAE_I   A4      N4      F4      VDD     VSS     tmc_unit
XF5     F4      N5      SAE_I   A5      N5      F5      VDD     VSS     tmc_unit
XF6     F5      N6      SAE_I   A6      N6      F6      VDD     VSS     tmc_unit
XF7     F6      N7      SAE_I   A7      N7      F7      VDD     VSS     tmc_unit
XF8     F7      N8      SAE_I   A8      N8      F8      VDD     VSS     tmc_unit
XF9     F8      N9      SAE_I   A9      N9      F9      VDD     VSS     tmc_unit
XF10    F9      N10     SAE_I   A10     N10     F10     VDD     VSS     tmc_unit
XF11    F10     N11     SAE_I   A11     N11     F11     VDD     VSS     tmc_unit
XF12    F11     N12     SAE_I   A12     N12     F12     VDD     VSS     tmc_unit
XF13    F12     N13     SAE_I   A13     N13     F13     VDD     VSS     tmc_unit
XF14    F13     N14     SAE_I   A14     N14     F14     VDD     VSS     tmc_unit
XF15    F14     N15     SAE_I   A15     N15     F15     VDD     VSS     tmc_unit
XF16    F15     N16     SAE_I   A16     N16     F16     VDD     VSS     tmc_unit
XB1     U1      N1      SAE_I   B1      U0      H1      VDD     VSS     tmc_unit
XB2     U2      N2      SAE_I   B2      U1      H2      VDD     VSS     tmc_unit
XB3     U3      N3      SAE_I   B3      U2      H3      VDD     VSS     tmc_unit
XB4     U4      N4      SAE_I   B4      U3      H4      VDD     VSS     tmc_unit
XB5     U5      N5      SAE_I   B5      U4      H5      VDD     VSS     tmc_unit
XB6     U6      N6      SAE_I   B6      U5      H6      VDD     VSS     tmc_unit
XB7     U7      N7      SAE_I   B7      U6      H7      VDD     VSS     tmc_unit
XB8     U8      N8      SAE_I   B8      U7      H8      VDD     VSS     tmc_unit
XB9     U9      N9      SAE_I   B9      U8      H9      VDD     VSS     tmc_unit
XB10    U10     N10     SAE_I   B10     U9      H10     VDD     VSS     tmc_unit
XB11    U11     N11     SAE_I   B11     U10     H11     VDD     VSS     tmc_unit
XB12    U12     N12     SAE_I   B12     U11     H12     VDD     VSS     tmc_unit
XB13    U13     N13     SAE_I   B13     U12     H13     VDD     VSS     tmc_unit
XB14    U14     N14     SAE_I   B14     U13     H14     VDD     VSS     tmc_unit
XB15    U15     N15     SAE_I   B15     U14     H15     VDD     VSS     tmc_unit
XB16    VDD     N16     SAE_I   B16     U15     H16     VDD     VSS     tmc_unit
.ends tmc_string_short
