v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header.sch: pMOS header, VVDD discharge and decoupling} 0 -560 0 0 0.4 0.4 {}
T {SLEEP high turns MSW off through two inverters. VDIS then empties VVDD through MDIS.} 0 -500 0 0 0.22 0.22 {}
T {MP1: hvt, off while asleep. A
standard-Vt device of this size
leaks tens of nA at ff_hot} 100 -340 0 0 0.2 0.2 {}
T {MN1: minimum; first driver
stage, keeps the SLEEP load
small} 100 280 0 0 0.2 0.2 {}
T {MP2: W 8 (2 fingers), turns MSW
off quickly at entry. It is hvt
as it is on while asleep} 400 -340 0 0 0.2 0.2 {}
T {MN2: W 1 sets the soft start:
VVDD reaches 95% in 3.4 ns at
ss_cold with the inrush held to
4.4 mA (8.5 mA at ff_hot)} 400 280 0 0 0.2 0.2 {}
T {MSW: W 400 L 0.35 (40 fingers).
L 0.35 leaves GIDL as the
off-current. W holds the droop of
a 16-bit write to 4.3% at ss_cold} 700 -180 0 0 0.2 0.2 {}
T {MDIS: W 1 L 0.5, only has to empty
VVDD while asleep. It is weak, so the
overlap with MSW at release
costs little} 740 280 0 0 0.2 0.2 {}
T {MDEC: nMOS gate capacitor,
5 x W 10 L 4 (200 um2,
about 1.7 pF) on VVDD} 1160 60 0 0 0.2 0.2 {}
N 0 -200 160 -200 {}
N 0 0 100 0 {}
N 0 240 160 240 {}
N 100 0 120 0 {}
N 120 -60 120 0 {}
N 120 0 120 60 {}
N 160 -200 160 -90 {}
N 160 -200 460 -200 {}
N 160 -30 160 0 {}
N 160 0 160 30 {}
N 160 0 200 0 {}
N 160 90 160 240 {}
N 160 240 460 240 {}
N 200 0 300 0 {}
N 300 0 400 0 {}
N 400 0 420 0 {}
N 420 -60 420 0 {}
N 420 0 420 60 {}
N 460 -200 460 -90 {}
N 460 -200 640 -200 {}
N 460 -30 460 0 {}
N 460 0 460 30 {}
N 460 0 500 0 {}
N 460 90 460 240 {}
N 460 240 880 240 {}
N 500 0 540 0 {}
N 540 0 600 0 {}
N 600 -100 600 0 {}
N 640 -200 640 -130 {}
N 640 -70 640 -20 {}
N 640 -20 880 -20 {}
N 760 80 840 80 {}
N 880 -20 880 50 {}
N 880 -20 1040 -20 {}
N 880 110 880 240 {}
N 880 240 1100 240 {}
N 1040 -20 1040 80 {}
N 1040 -20 1240 -20 {}
N 1040 80 1060 80 {}
N 1100 30 1100 50 {}
N 1100 30 1140 30 {}
N 1100 110 1100 240 {}
N 1100 240 1140 240 {}
N 1140 30 1140 240 {}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=SLEEP}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 140 -60 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 140 60 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_wire.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=SLEEPB}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 440 -60 0 0 {name=MP2 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 440 60 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_wire.sym} 540 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/pfet3_01v8.sym} 620 -100 0 0 {name=MSW L=0.35 W=400 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {devices/iopin.sym} 1240 -20 0 0 {name=p4 lab=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 860 80 0 0 {name=MDIS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/ipin.sym} 760 80 0 0 {name=p5 lab=VDIS}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 80 0 0 {name=MDEC L=4 W=10 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
