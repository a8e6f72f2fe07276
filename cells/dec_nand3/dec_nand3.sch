v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dec_nand3.sch: row gate} 0 -400 0 0 0.4 0.4 {}
T {row gate: drives the
4 um WL driver; small,
since WLEN carries 16 and
each predecode line 4} 560 -200 0 0 0.2 0.2 {}
T {A (WLEN) nearest
the output} 560 50 0 0 0.2 0.2 {}
N 0 -200 160 -200 {}
N 0 40 100 40 {}
N 0 100 100 100 {}
N 0 160 100 160 {}
N 0 260 480 260 {}
N 100 40 440 40 {}
N 100 100 280 100 {}
N 100 160 120 160 {}
N 120 -70 120 160 {}
N 120 160 440 160 {}
N 160 -200 160 -100 {}
N 160 -200 320 -200 {}
N 160 -40 160 -20 {}
N 160 -20 320 -20 {}
N 280 -70 280 100 {}
N 280 100 440 100 {}
N 320 -200 320 -100 {}
N 320 -200 480 -200 {}
N 320 -40 320 -20 {}
N 320 -20 480 -20 {}
N 440 -70 440 40 {}
N 480 -200 480 -100 {}
N 480 -40 480 -20 {}
N 480 -20 480 0 {}
N 480 0 480 10 {}
N 480 0 520 0 {}
N 480 190 480 260 {}
N 520 0 640 0 {}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 260 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 140 -70 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -70 0 0 {name=MPB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 460 -70 0 0 {name=MPA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 460 40 0 0 {name=MNA L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 460 100 0 0 {name=MNB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 460 160 0 0 {name=MNC L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=A}
C {devices/ipin.sym} 0 100 0 0 {name=p4 lab=B}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=C}
C {devices/opin.sym} 640 0 0 0 {name=p6 lab=Y}
