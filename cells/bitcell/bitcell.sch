v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch: loadless P-latch N-access 4T cell} 40 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -470 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 60 -440 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 60 -410 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 60 -380 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -350 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l1 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l3 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {P1: L 0.35 keeps its off-current at GIDL level; W 1.26 keeps Q above 80% of VDD in a read at ff_hot} 360 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l7 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {P2: mirror of P1} 360 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -140 0 0 {name=N1 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l9 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l10 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l11 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 -140 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {N1: W 0.42 is the least the lvt model takes; L 1.5 weakens its pull on Q in a read but not the low-drain leakage that holds QB} 360 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -20 0 0 {name=N2 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 10 0 1 {name=l14 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l15 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {N2: mirror of N1} 360 -30 0 0 0.2 0.2 {}
