* Reference for make schematic-match: netlist/wlclamp.spice of commit 5ed73d8, before the schematic was redrawn
.subckt wlclamp WL CLAMP VSS
*.PININFO WL:B CLAMP:I VSS:B
XN1 WL CLAMP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
