v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iso_and2.sch: isolation AND gate, B gates A} 40 -620 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 -560 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 60 -530 0 0 {name=p2 lab=B}
C {devices/opin.sym} 60 -500 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 60 -470 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -440 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l2 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MNA: W 0.84, upper device of the stack; A may float while VVDD is off} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l5 sig_type=std_logic lab=STACK}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MNB: W 0.84. B low cuts the stack whatever A does: no crowbar path} 360 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -450 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l9 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l11 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MPA: hvt W 0.84 for leakage; it is off in an idle read of 1} 360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -450 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l13 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -450 0 0 {name=l15 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MPB: hvt W 0.84, holds YB high in power-down} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MNY L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l17 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l19 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MNY: W 0.65, holds Y low in power-down} 760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -350 0 0 {name=MPY L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l21 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l23 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MPY: hvt W 1.3 drives the 10 fF pin load; off while asleep} 760 -360 0 0 0.2 0.2 {}
