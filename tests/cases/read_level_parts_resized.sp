* ============================================================================
* read_level_parts_resized.sp    the generator with one access lengthened
* ============================================================================

.subckt read_level RL READ VDD VSS
XBIAS     BIAS   VSS    VDD    VDD    sg13_lv_pmos  w=0.15u l=0.37u
XACCESS1  BIAS   BIAS   CELL1  VSS    sg13_lv_nmos  w=0.2u  l=0.9u
.ends read_level
