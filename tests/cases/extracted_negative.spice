* negative
Cw0 BL VSS -1e-16
