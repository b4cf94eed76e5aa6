* ============================================================================
* read_level_parts_other.sp    parts with no read_level subcircuit
* ============================================================================

.subckt rl_driver A Y RL VDD VSS
XDOWN    Y      A      VSS    VSS    sg13_lv_nmos w=0.5u  l=0.13u
.ends rl_driver
