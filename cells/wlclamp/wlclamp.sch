v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wlclamp.sch: wordline clamp to VSS} 40 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -470 0 0 {name=p1 lab=WL}
C {devices/ipin.sym} 60 -440 0 0 {name=p2 lab=CLAMP}
C {devices/iopin.sym} 60 -410 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=N1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l1 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l3 sig_type=std_logic lab=CLAMP}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {N1: W 4 holds WL under 6% of VDD against a fully on W 2 L 0.15 pull-up at ff_hot} 360 -390 0 0 0.2 0.2 {}
