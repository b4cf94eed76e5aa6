* small extracted netlist
.subckt t BL BLB
X0 BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 BL VSS 2.0e-16
Cw1 BLB BL 1.5e-16
Cw2 BLB VSS 9e-16
.ends t
