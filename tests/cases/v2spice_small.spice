* v2spice_small.spice: expected conversion of v2spice_small.json
.subckt gate_pair A B CLK Y Q VDD VSS
Xauto_7 CLK Y VDD VSS VSS VDD VDD Q sky130_fd_sc_hd__dfrtp_1
Xu_and A B VSS VSS VDD VDD both_0 sky130_fd_sc_hd__and2_0
Xu_inv both_0 VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
.ends gate_pair
