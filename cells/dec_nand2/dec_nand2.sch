v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dec_nand2.sch: predecode NAND2} 0 -400 0 0 0.4 0.4 {}
T {W 0.84 throughout: drives the
predecode inverter, which
drives four NAND3 inputs} 400 -170 0 0 0.2 0.2 {}
T {A nearest the output} 400 50 0 0 0.2 0.2 {}
N 0 -200 160 -200 {}
N 0 40 100 40 {}
N 0 100 100 100 {}
N 0 200 320 200 {}
N 100 40 280 40 {}
N 100 100 120 100 {}
N 120 -70 120 100 {}
N 120 100 280 100 {}
N 160 -200 160 -100 {}
N 160 -200 320 -200 {}
N 160 -40 160 -20 {}
N 160 -20 320 -20 {}
N 280 -70 280 40 {}
N 320 -200 320 -100 {}
N 320 -40 320 -20 {}
N 320 -20 320 0 {}
N 320 0 320 10 {}
N 320 0 360 0 {}
N 320 130 320 200 {}
N 360 0 480 0 {}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 200 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -70 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -70 0 0 {name=MPA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 300 40 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 300 100 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 0 100 0 0 {name=p4 lab=B}
C {devices/opin.sym} 480 0 0 0 {name=p5 lab=Y}
