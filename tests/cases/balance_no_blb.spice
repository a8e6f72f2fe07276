* balance_no_blb.spice: nothing on BLB
.subckt column BL BLB VSS
C1 BL VSS 10f
.ends column
