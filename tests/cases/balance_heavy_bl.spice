* balance_heavy_bl.spice: BL 11.5 fF, BLB 10.8 fF, imbalance 6.278 %
.subckt other BL BLB VSS
C1 BL VSS 50f
.ends other

.subckt column BL BLB VSS
* plain, suffixed, exponent and continued values
C1 BL VSS 10f
C2 BLB VSS 9.8e-15
C3 BL BLB
+ 1fF
C4 BL xq 0.0005p
C5 xq VSS 3f
C6 VSS VSS 1f
.ends column
