v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch.sch: data latch, transparent while CLK is low} -440 -460 0 0 0.4 0.4 {}
T {Takes D while CLK is low and holds it while CLK is high, which covers the whole write pulse.
Q is the stored node itself and follows D, QB is its complement.} -440 -400 0 0 0.22 0.22 {}
T {input gate,
minimum} 70 -280 0 0 0.2 0.2 {}
T {drives QB: four driver
gates and the keeper} 300 -280 0 0 0.2 0.2 {}
T {keeper, weak: on
while CLK is high} 380 710 0 0 0.2 0.2 {}
T {local clock, one
small load on CLK} -340 710 0 0 0.2 0.2 {}
N -440 -220 360 -220 {}
N -440 160 360 160 {}
N -440 300 -280 300 {}
N -280 300 460 300 {}
N -440 680 -280 680 {}
N -280 680 460 680 {}
N 0 -40 60 -40 {}
N 60 -120 60 -40 {}
N 60 -120 90 -120 {}
N 60 -40 60 40 {}
N 60 40 90 40 {}
N 150 -120 180 -120 {}
N 150 40 180 40 {}
N 180 -120 180 -40 {}
N 180 -40 180 40 {}
N 180 -40 220 -40 {}
N 220 -40 320 -40 {}
N 220 -40 220 210 {}
N 220 210 220 480 {}
N 220 480 460 480 {}
N 220 210 280 210 {}
N 320 -100 320 -40 {}
N 320 -40 320 20 {}
N 360 -220 360 -130 {}
N 360 -70 360 -40 {}
N 360 -40 360 -10 {}
N 360 50 360 160 {}
N 360 -40 620 -40 {}
N 620 -40 780 -40 {}
N 620 -40 620 480 {}
N 580 480 620 480 {}
N 460 300 460 330 {}
N 460 450 460 480 {}
N 460 480 460 510 {}
N 460 630 460 680 {}
N 500 360 580 360 {}
N 580 360 580 480 {}
N 580 480 580 600 {}
N 500 600 580 600 {}
N -400 480 -320 480 {}
N -320 420 -320 480 {}
N -320 480 -320 540 {}
N -280 300 -280 390 {}
N -280 450 -280 480 {}
N -280 480 -280 510 {}
N -280 570 -280 680 {}
N -280 480 -240 480 {}
C {devices/ipin.sym} 0 -40 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 480 0 0 {name=p2 lab=CLK}
C {devices/opin.sym} 280 210 0 0 {name=p3 lab=Q}
C {devices/opin.sym} 780 -40 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -440 -220 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -440 680 0 1 {name=p6 lab=VSS}
C {devices/lab_pin.sym} -440 160 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 300 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -140 3 1 {name=MTp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 120 60 1 1 {name=MTn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 80 0 0 {name=l4 sig_type=std_logic lab=ckb}
C {sky130_fd_pr/pfet3_01v8.sym} 340 -100 0 0 {name=MFp L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 340 20 0 0 {name=MFn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 480 360 0 1 {name=MKpa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 480 420 0 1 {name=MKpe L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 480 540 0 1 {name=MKne L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 480 600 0 1 {name=MKna L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 500 420 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 500 540 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet3_01v8.sym} -300 420 0 0 {name=MIckp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} -300 540 0 0 {name=MIckn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -240 480 0 1 {name=l7 sig_type=std_logic lab=ckb}
