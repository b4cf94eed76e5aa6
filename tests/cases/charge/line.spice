* a line of one NMOS drain, one PMOS drain and two capacitors, written by hand
.subckt line RBL RWL RPRE_B VDD VSS
X0 VSS RWL RBL VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.8u pre_layout=0
X1 VDD RPRE_B RBL VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0
Cw0 RBL VSS 1e-15
Cw1 RBL RWL 5e-16
Cw2 RWL VSS 9e-15
.ends line
