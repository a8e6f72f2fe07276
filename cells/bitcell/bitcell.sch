v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell.sch: loadless P-latch N-access 4T cell} 0 -560 0 0 0.4 0.4 {}
T {P1, P2: L 0.35 keeps the off-current
at GIDL level; W 1.26 keeps Q above
80% of VDD in a read at ff_hot} 610 -290 0 0 0.2 0.2 {}
T {N1, N2: W 0.42 is the least the lvt model takes. L 1.5 weakens
the pull on Q in a read but not the low-drain leakage that holds QB} 250 40 0 0 0.2 0.2 {}
N 60 -40 270 -40 {}
N 100 -420 100 -80 {}
N 100 -80 240 -80 {}
N 200 -340 300 -340 {}
N 270 -40 530 -40 {}
N 300 -340 300 -250 {}
N 300 -340 500 -340 {}
N 300 -190 300 -165 {}
N 300 -165 300 -140 {}
N 300 -140 300 -80 {}
N 300 -140 440 -140 {}
N 340 -220 360 -220 {}
N 360 -220 360 -160 {}
N 360 -160 500 -160 {}
N 440 -220 440 -140 {}
N 440 -220 460 -220 {}
N 500 -340 500 -250 {}
N 500 -190 500 -175 {}
N 500 -175 500 -160 {}
N 500 -160 500 -80 {}
N 560 -80 860 -80 {}
N 860 -420 860 -80 {}
C {devices/iopin.sym} 100 -420 3 0 {name=p1 lab=BL}
C {devices/iopin.sym} 860 -420 3 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 60 -40 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} 200 -340 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 200 60 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 320 -220 0 1 {name=P1 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 480 -220 0 0 {name=P2 L=0.35 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 270 -60 1 1 {name=N1 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 530 -60 3 0 {name=N2 L=1.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X body=VSS}
C {devices/lab_wire.sym} 300 -165 0 0 {name=l1 sig_type=std_logic lab=Q}
C {devices/lab_wire.sym} 500 -175 0 1 {name=l2 sig_type=std_logic lab=QB}
