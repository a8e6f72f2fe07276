v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wlclamp.sch: wordline clamp to VSS} 40 -260 0 0 0.4 0.4 {}
T {CLAMP holds WL at VSS in power-down and during the VVDD ramp.} 40 -200 0 0 0.22 0.22 {}
T {W 4: holds WL under 6% of VDD
against a fully on W 2 L 0.15
pull-up at ff_hot} 360 -20 0 0 0.2 0.2 {}
N 120 0 280 0 {}
N 120 120 320 120 {}
N 320 -100 320 -30 {}
N 320 -100 460 -100 {}
N 320 30 320 120 {}
C {sky130_fd_pr/nfet3_01v8.sym} 300 0 0 0 {name=N1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/iopin.sym} 460 -100 0 0 {name=p1 lab=WL}
C {devices/ipin.sym} 120 0 0 0 {name=p2 lab=CLAMP}
C {devices/iopin.sym} 120 120 0 1 {name=p3 lab=VSS}
