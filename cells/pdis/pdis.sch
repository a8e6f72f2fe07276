v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdis.sch: bitline predischarge to VSS} 80 -360 0 0 0.4 0.4 {}
T {N1, N2: W 0.42 L 0.15 take 25 fF from VDD
to 5% in 0.46 ns at ss_cold} 650 -110 0 0 0.2 0.2 {}
N 160 -240 400 -240 {}
N 160 -180 280 -180 {}
N 160 -20 280 -20 {}
N 280 -180 280 -130 {}
N 280 -70 280 -20 {}
N 280 -20 520 -20 {}
N 320 -100 400 -100 {}
N 400 -240 400 -100 {}
N 400 -100 480 -100 {}
N 520 -180 520 -130 {}
N 520 -180 640 -180 {}
N 520 -70 520 -20 {}
C {devices/iopin.sym} 160 -180 0 1 {name=p1 lab=BL}
C {devices/iopin.sym} 640 -180 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 160 -240 0 0 {name=p3 lab=PDIS}
C {devices/iopin.sym} 160 -20 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -100 0 1 {name=N1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 500 -100 0 0 {name=N2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
