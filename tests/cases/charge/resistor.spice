* a resistor, which the sum does not read
.subckt line RBL VSS
R0 RBL VSS 1k
Cw0 RBL VSS 1e-15
.ends line
