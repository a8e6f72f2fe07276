* balance_garbled.spice: a capacitor value that is no number
.subckt column BL BLB VSS
C1 BL VSS 10f
C2 BLB VSS 9.8x
.ends column
