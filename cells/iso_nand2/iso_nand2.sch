v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iso_nand2.sch: predischarge gate, B low forces Y high} 80 -400 0 0 0.4 0.4 {}
N 100 -300 220 -300 {}
N 220 -300 400 -300 {}
N 220 -300 220 -270 {}
N 400 -300 400 -270 {}
N 220 -210 220 -180 {}
N 220 -180 220 -160 {}
N 400 -210 400 -180 {}
N 220 -180 400 -180 {}
N 400 -180 500 -180 {}
N 220 -100 220 -90 {}
N 220 -90 220 -80 {}
N 220 -20 220 0 {}
N 100 0 220 0 {}
N 140 -240 180 -240 {}
N 140 -240 140 -130 {}
N 100 -130 140 -130 {}
N 140 -130 180 -130 {}
N 100 -50 180 -50 {}
N 320 -240 360 -240 {}
C {devices/iopin.sym} 100 -300 0 1 {name=p4 lab=VDD}
C {devices/ipin.sym} 100 -130 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 100 -50 0 0 {name=p2 lab=B}
C {devices/opin.sym} 500 -180 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 100 0 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l1 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l2 sig_type=std_logic lab=STACK}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 200 -240 0 0 {name=MPA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X body=VDD}
T {MPA: hvt W 1, turns the
predischarge back on
after an access, untimed} 40 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 380 -240 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X body=VDD}
T {MPB: hvt W 1, forces the
predischarge on in power-down} 430 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -130 0 0 {name=MNA L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
T {MNA: W 2. With MNB it pulls the 32
predischarge gates and wire (about 45 fF)
low well before the wordline rises at ss_cold} 250 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -50 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
T {MNB: W 2, lower device of
the stack. B low cuts it} 250 -60 0 0 0.2 0.2 {}
