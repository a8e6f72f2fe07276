* balance_heavy_blb.spice: BL 10.8 fF, BLB 11.5 fF, imbalance 6.278 %
.subckt column BL BLB VSS
C1 BLB VSS 10f
C2 BL VSS 9.8e-15
C3 BLB BL 1fF
C4 BLB xq 0.0005p
.ends column
