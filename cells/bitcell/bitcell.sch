v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch: loadless P-latch N-access 4T cell} 40 -520 0 0 0.4 0.4 {}
T {P1, P2: W 0.42 L 0.35. Long L keeps the off-current at GIDL level (hold bound)} 40 -80 0 0 0.25 0.25 {}
T {N1, N2: W 0.42 L 0.15 (first cut, set by the hold bench)} 40 -50 0 0 0.25 0.25 {}
N 200 -350 200 -300 {lab=Q}
N 400 -350 400 -300 {lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 180 -380 0 0 {name=M1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -410 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -380 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -380 0 0 {name=l3 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 200 -320 0 0 {name=l4 sig_type=std_logic lab=Q}
C {devices/iopin.sym} 60 -470 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} 60 -440 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 60 -410 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 60 -380 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -350 0 0 {name=p5 lab=VSS}
