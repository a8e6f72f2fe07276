v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header.sch: pMOS header, VVDD discharge and decoupling} 40 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} 60 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 60 -530 0 0 {name=p2 lab=VVDD}
C {devices/ipin.sym} 60 -500 0 0 {name=p3 lab=SLEEP}
C {devices/ipin.sym} 60 -470 0 0 {name=p4 lab=VDIS}
C {devices/iopin.sym} 60 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MSW L=0.35 W=400 nf=40 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l1 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l3 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MSW: W 400 L 0.35 (40 fingers). L 0.35 leaves GIDL as the off-current; W holds the droop of a 16-bit write to 4.3% at ss_cold} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MDIS L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 sig_type=std_logic lab=VDIS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MDIS: W 1 L 0.5. Only has to empty VVDD while asleep; weak, so the overlap with MSW at release costs little} 360 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l9 sig_type=std_logic lab=SLEEPB}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l11 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MN1: minimum; first driver stage, keeps the SLEEP load small} 960 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -600 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l13 sig_type=std_logic lab=SLEEPB}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l15 sig_type=std_logic lab=SLEEP}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MP1: hvt, off while asleep (a standard-Vt device of this size leaks tens of nA at ff_hot)} 960 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l17 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l19 sig_type=std_logic lab=SLEEPB}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MN2: W 1 sets the soft start: VVDD reaches 95% in 3.4 ns at ss_cold with the inrush held to 4.4 mA (8.5 mA at ff_hot)} 960 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -400 0 0 {name=MP2 L=0.15 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l21 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l23 sig_type=std_logic lab=SLEEPB}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MP2: W 8, turns MSW off quickly at entry; hvt, it is on while asleep} 960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MDEC L=4 W=10 nf=1 mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l27 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MDEC: nMOS gate capacitor, 5 x W 10 L 4 (200 um2, about 1.7 pF) on VVDD} 360 -10 0 0 0.2 0.2 {}
