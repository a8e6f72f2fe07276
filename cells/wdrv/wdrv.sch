v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wdrv.sch: bitline write driver with data latch} -600 -460 0 0 0.4 0.4 {}
T {While WDEN is high BL goes to VVDD and BLB to VSS for a stored 1, the reverse for 0.
All four drivers are off while WDEN is low, and the predischarge holds the bitlines.} -600 -400 0 0 0.22 0.22 {}
T {data latch, open
while GCLK is low} -240 235 0 0 0.2 0.2 {}
T {drives the 2 um
BL pull-up gate} 60 -280 0 0 0.2 0.2 {}
T {BL to 90% in
0.35 ns at ss_cold} 1010 -110 0 0 0.2 0.2 {}
T {drives the 2 um
BLB pull-up gate} 60 710 0 0 0.2 0.2 {}
T {BLB to 90% in
0.35 ns at ss_cold} 1010 410 0 0 0.2 0.2 {}
T {series stack, WDEN above the data
so that BL sees one off drain in a read;
holds BL low against the cell high node} 1010 10 0 0 0.2 0.2 {}
T {series stack, as for BL} 1010 560 0 0 0.2 0.2 {}
T {stack: W 0.64 on WDEN and
W 0.84 on the data, small:
the bitline rests at VSS, and
only one access device lifts it} 660 110 0 0 0.2 0.2 {}
N -560 120 -400 120 {}
N -560 140 -400 140 {}
N -200 120 -100 120 {}
N -200 140 -80 140 {}
N -100 -40 -100 40 {}
N -100 -40 80 -40 {}
N -100 40 -100 120 {}
N -80 140 -80 360 {}
N -80 360 -80 480 {}
N -80 480 80 480 {}
N 0 -220 120 -220 {}
N 0 160 320 160 {}
N 0 300 120 300 {}
N 0 680 320 680 {}
N 80 -100 80 -40 {}
N 80 -40 80 80 {}
N 80 80 280 80 {}
N 80 420 80 480 {}
N 80 480 80 600 {}
N 80 600 280 600 {}
N 120 -220 120 -130 {}
N 120 -220 320 -220 {}
N 120 -70 120 -40 {}
N 120 -40 320 -40 {}
N 120 300 120 390 {}
N 120 300 320 300 {}
N 120 450 120 480 {}
N 120 480 320 480 {}
N 320 -220 320 -130 {}
N 320 -220 680 -220 {}
N 320 -70 320 -40 {}
N 320 -40 320 -10 {}
N 320 -40 360 -40 {}
N 320 110 320 160 {}
N 320 160 480 160 {}
N 320 300 320 390 {}
N 320 300 680 300 {}
N 320 450 320 480 {}
N 320 480 320 510 {}
N 320 480 360 480 {}
N 320 630 320 680 {}
N 320 680 480 680 {}
N 360 -200 360 -40 {}
N 360 -200 500 -200 {}
N 360 320 360 480 {}
N 360 320 500 320 {}
N 480 160 680 160 {}
N 480 680 680 680 {}
N 500 -200 840 -200 {}
N 500 320 840 320 {}
N 680 -220 900 -220 {}
N 680 160 900 160 {}
N 680 300 900 300 {}
N 680 680 900 680 {}
N 840 -200 840 -100 {}
N 840 -100 860 -100 {}
N 840 320 840 420 {}
N 840 420 860 420 {}
N 900 -220 900 -130 {}
N 900 -70 900 -40 {}
N 900 -40 900 -10 {}
N 900 -40 1240 -40 {}
N 900 300 900 390 {}
N 900 450 900 480 {}
N 900 480 900 510 {}
N 900 480 1240 480 {}
N 900 110 900 160 {}
N 900 630 900 680 {}
C {devices/ipin.sym} -560 120 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -560 140 0 0 {name=p2 lab=GCLK}
C {devices/ipin.sym} -560 480 0 0 {name=p3 lab=WDEN}
C {devices/iopin.sym} 1240 -40 0 0 {name=p5 lab=BL}
C {devices/iopin.sym} 1240 480 0 0 {name=p6 lab=BLB}
C {devices/iopin.sym} 0 -220 0 1 {name=p7 lab=VVDD}
C {devices/iopin.sym} 0 680 0 1 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 0 160 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 300 0 0 {name=l2 sig_type=std_logic lab=VVDD}
C {latch/latch.sym} -300 120 0 0 {name=Xdata}
C {devices/lab_pin.sym} -200 160 0 1 {name=l3 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} -200 180 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -100 0 0 {name=MGpt_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -100 0 0 {name=MGpt_pa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 300 20 0 0 {name=MGpt_na L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 300 80 0 0 {name=MGpt_nb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l8 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 280 20 0 0 {name=l9 sig_type=std_logic lab=WDEN}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -100 0 0 {name=Mput L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {devices/lab_wire.sym} 500 -200 0 0 {name=l12 sig_type=std_logic lab=put}
C {sky130_fd_pr/pfet3_01v8.sym} 100 420 0 0 {name=MGpc_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 300 420 0 0 {name=MGpc_pa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 300 540 0 0 {name=MGpc_na L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 300 600 0 0 {name=MGpc_nb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 280 420 0 0 {name=l14 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 280 540 0 0 {name=l15 sig_type=std_logic lab=WDEN}
C {sky130_fd_pr/pfet3_01v8.sym} 880 420 0 0 {name=Mpuc L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {devices/lab_wire.sym} 500 320 0 0 {name=l18 sig_type=std_logic lab=puc}
C {devices/lab_wire.sym} -100 40 0 0 {name=l20 sig_type=std_logic lab=dq}
C {devices/lab_wire.sym} -80 360 0 0 {name=l21 sig_type=std_logic lab=dqb}
C {sky130_fd_pr/nfet3_01v8.sym} 880 20 0 0 {name=Men_t L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 880 80 0 0 {name=Md_t L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 880 540 0 0 {name=Men_c L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 880 600 0 0 {name=Md_c L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 860 20 0 0 {name=l201 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 860 80 0 0 {name=l202 sig_type=std_logic lab=dqb}
C {devices/lab_pin.sym} 860 540 0 0 {name=l203 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 860 600 0 0 {name=l204 sig_type=std_logic lab=dq}
