v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iso_and2.sch: isolation AND gate, B gates A} 0 -520 0 0 0.4 0.4 {}
T {B low holds Y low whatever A does, and A may float while VVDD is off.} 0 -460 0 0 0.22 0.22 {}
T {MPB: hvt W 0.42,
holds YB high in
power-down, untimed} 40 -330 0 0 0.2 0.2 {}
T {MPA: hvt W 0.84 for
leakage, off in an
idle read of 1} 260 -330 0 0 0.2 0.2 {}
T {MNA: W 0.64, upper device of
the stack; A may float while
VVDD is off} 450 30 0 0 0.2 0.2 {}
T {MNB: W 0.64. B low cuts the
stack whatever A does: no
crowbar path} 450 130 0 0 0.2 0.2 {}
T {MPY: hvt W 1.3 drives the
10 fF pin load; off while
asleep} 640 -330 0 0 0.2 0.2 {}
T {MNY: W 0.65, holds Y
low in power-down} 640 300 0 0 0.2 0.2 {}
N 0 -200 160 -200 {}
N 0 40 100 40 {}
N 0 140 100 140 {}
N 0 260 320 260 {}
N 100 40 280 40 {}
N 100 140 120 140 {}
N 120 -70 120 140 {}
N 120 140 280 140 {}
N 160 -200 160 -100 {}
N 160 -200 320 -200 {}
N 160 -40 160 -20 {}
N 160 -20 320 -20 {}
N 280 -70 280 40 {}
N 320 -200 320 -100 {}
N 320 -200 700 -200 {}
N 320 -40 320 -20 {}
N 320 -20 320 0 {}
N 320 0 320 10 {}
N 320 0 360 0 {}
N 320 70 320 90 {}
N 320 90 320 110 {}
N 320 170 320 260 {}
N 320 260 700 260 {}
N 360 0 420 0 {}
N 420 0 640 0 {}
N 640 0 660 0 {}
N 660 -60 660 0 {}
N 660 0 660 60 {}
N 700 -200 700 -90 {}
N 700 -30 700 0 {}
N 700 0 700 30 {}
N 700 0 740 0 {}
N 700 90 700 260 {}
N 740 0 840 0 {}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 260 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 140 -70 0 0 {name=MPB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 300 -70 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 300 40 0 0 {name=MNA L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 300 140 0 0 {name=MNB L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 0 140 0 0 {name=p4 lab=B}
C {devices/lab_wire.sym} 320 90 0 0 {name=l1 sig_type=std_logic lab=STACK}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 680 -60 0 0 {name=MPY L=0.15 W=1.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 680 60 0 0 {name=MNY L=0.15 W=0.65 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_wire.sym} 420 0 0 0 {name=l2 sig_type=std_logic lab=YB}
C {devices/opin.sym} 840 0 0 0 {name=p5 lab=Y}
