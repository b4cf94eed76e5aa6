* a gate on the line, which the sum leaves out
.subckt line RBL Y VDD VSS
X0 Y RBL VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u
Cw0 RBL VSS 1e-15
.ends line
