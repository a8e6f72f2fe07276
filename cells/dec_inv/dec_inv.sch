v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dec_inv.sch: predecode inverter} 0 -400 0 0 0.4 0.4 {}
T {predecode: four NAND3
inputs of W 0.42/0.84} 200 -120 0 0 0.2 0.2 {}
N 0 -200 160 -200 {}
N 0 0 100 0 {}
N 0 200 160 200 {}
N 100 0 120 0 {}
N 120 -60 120 0 {}
N 120 0 120 60 {}
N 160 -200 160 -90 {}
N 160 -30 160 0 {}
N 160 0 160 30 {}
N 160 0 200 0 {}
N 160 90 160 200 {}
N 200 0 300 0 {}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -60 0 0 {name=MP L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 140 60 0 0 {name=MN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=A}
C {devices/opin.sym} 300 0 0 0 {name=p4 lab=Y}
