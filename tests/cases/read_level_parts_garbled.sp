* ============================================================================
* read_level_parts_garbled.sp    a generator with a device line cut short
* ============================================================================

.subckt read_level RL READ VDD VSS
XBIAS     BIAS   VSS    VDD    VDD    sg13_lv_pmos  w=0.15u l=0.37u
XACCESS1  BIAS   BIAS   CELL1  VSS    sg13_lv_nmos  w=0.2u
.ends read_level
