* area_blocks.spice: small netlist with known device and cell areas
.subckt leaf A Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.71 W=1 nf=1 ad='W * 0.29' as='W * 0.29'
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.21 W=4 nf=2 ad='W * 0.29' as='W * 0.29'
.ends
.subckt column A Y VDD VSS
X1 A M VDD VSS leaf
X2 M Y VDD VSS leaf
.ends
.subckt logic A Y VDD VSS
X1 A M VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
X2 A M VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1
.ends
