* flat.spice: the rows of hierarchical.spice in one subcircuit, renamed and reordered
.subckt rows A B C OUT0 OUT1 VDD VSS
XMdrv1_n OUT1 row1_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMdrv0_p OUT0 row0_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=1
XMrow0_pa row0_b A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMrow0_nb VSS B row0_x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMrow1_pb row1_b C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMrow0_na row0_b A row0_x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMrow1_pa row1_b A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMrow1_na row1_x A row1_b VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMrow1_nb row1_x C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMdrv0_n OUT0 row0_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMrow0_pb row0_b B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMdrv1_p OUT1 row1_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=1
.ends
