* garbled
Cw0 BL VSS two
