* a negative capacitor
.subckt line RBL VSS
Cw0 RBL VSS -1e-15
.ends line
