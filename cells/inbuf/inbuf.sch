v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inbuf.sch: input buffer of a gated-domain pin} 0 -400 0 0 0.4 0.4 {}
T {The pin drives gates only. In power-down VVDD is at VSS, so a pin held high
sources no current into the gated domain through a register's transmission gate.} 0 -340 0 0 0.22 0.22 {}
T {W 0.42 and 0.84: about 2 fF
on the pin} 40 110 0 0 0.2 0.2 {}
T {W 0.42 and 0.84: one register
input and its wire} 340 110 0 0 0.2 0.2 {}
N 0 -200 460 -200 {}
N 160 -200 160 -90 {}
N 460 -200 460 -90 {}
N 0 200 460 200 {}
N 160 90 160 200 {}
N 460 90 460 200 {}
N 0 0 120 0 {}
N 120 -60 120 0 {}
N 120 0 120 60 {}
N 160 -30 160 0 {}
N 160 0 160 30 {}
N 160 0 420 0 {}
N 420 -60 420 0 {}
N 420 0 420 60 {}
N 460 -30 460 0 {}
N 460 0 460 30 {}
N 460 0 600 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -60 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 140 60 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -60 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 440 60 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VVDD}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=A}
C {devices/opin.sym} 600 0 0 0 {name=p4 lab=Y}
C {devices/lab_wire.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=ab}
