* a device parameter without its value
.subckt line RBL VSS
X0 VSS VSS RBL VSS sg13_lv_nmos ad=0.1p pd pd=1u as=0.1p ps=1u w=0.2u l=0.8u
.ends line
