* ============================================================================
* sa_input_stand_in.sp    a known capacitor in place of the amplifier
* ============================================================================

.param c_in = 5f

.subckt sense_amp BL BLB SAE Q QB VDD VSS
Cin      BL     VSS    {c_in}
Rq       Q      VSS    1meg
Rqb      QB     VSS    1meg
.ends
