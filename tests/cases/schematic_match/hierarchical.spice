* hierarchical.spice: two decoded rows drawn from a NAND2 and an inverter
.subckt rows A B C OUT0 OUT1 VDD VSS
Xgate0 A B y0 VDD VSS nand2
Xdrive0 y0 OUT0 VDD VSS inv
Xgate1 A C y1 VDD VSS nand2
Xdrive1 y1 OUT1 VDD VSS inv
.ends

.subckt nand2 A B Y VDD VSS
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMNA Y A mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMNB mid B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
.ends

.subckt inv A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=1
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
.ends
