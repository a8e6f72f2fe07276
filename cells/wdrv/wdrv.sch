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
T {one per column,
small load on WDEN} -440 710 0 0 0.2 0.2 {}
T {drives the 2 um
BL pull-up gate} 60 -280 0 0 0.2 0.2 {}
T {drives the 1 um
BL pull-down gate} 420 -280 0 0 0.2 0.2 {}
T {BL to 90% in
0.35 ns at ss_cold} 1010 -110 0 0 0.2 0.2 {}
T {holds BL low against
the cell high node} 1010 10 0 0 0.2 0.2 {}
T {drives the 2 um
BLB pull-up gate} 60 710 0 0 0.2 0.2 {}
T {drives the 1 um
BLB pull-down gate} 420 710 0 0 0.2 0.2 {}
T {BLB to 90% in
0.35 ns at ss_cold} 1010 410 0 0 0.2 0.2 {}
T {holds BLB low against
the cell high node} 1010 530 0 0 0.2 0.2 {}
N -560 120 -400 120 {}
N -560 140 -400 140 {}
N -560 480 -420 480 {}
N -420 420 -420 480 {}
N -420 480 -420 540 {}
N -380 300 -380 390 {}
N -380 450 -380 480 {}
N -380 480 -380 510 {}
N -380 480 -320 480 {}
N -380 570 -380 680 {}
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
N 80 80 80 135 {}
N 80 80 280 80 {}
N 80 135 440 135 {}
N 80 420 80 480 {}
N 80 480 80 600 {}
N 80 600 80 655 {}
N 80 600 280 600 {}
N 80 655 440 655 {}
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
N 440 -160 440 -40 {}
N 440 -160 640 -160 {}
N 440 -40 440 20 {}
N 440 20 440 135 {}
N 440 360 440 480 {}
N 440 360 640 360 {}
N 440 480 440 540 {}
N 440 540 440 655 {}
N 480 -40 480 -10 {}
N 480 -40 680 -40 {}
N 480 50 480 160 {}
N 480 160 680 160 {}
N 480 480 480 510 {}
N 480 480 680 480 {}
N 480 570 480 680 {}
N 480 680 680 680 {}
N 500 -200 840 -200 {}
N 500 320 840 320 {}
N 680 -220 680 -190 {}
N 680 -220 900 -220 {}
N 680 -70 680 -40 {}
N 680 -40 680 -10 {}
N 680 -40 820 -40 {}
N 680 50 680 160 {}
N 680 160 900 160 {}
N 680 300 680 330 {}
N 680 300 900 300 {}
N 680 450 680 480 {}
N 680 480 680 510 {}
N 680 480 820 480 {}
N 680 570 680 680 {}
N 680 680 900 680 {}
N 820 -40 820 -10 {}
N 820 -10 820 20 {}
N 820 20 860 20 {}
N 820 480 820 510 {}
N 820 510 820 540 {}
N 820 540 860 540 {}
N 840 -200 840 -100 {}
N 840 -100 860 -100 {}
N 840 320 840 420 {}
N 840 420 860 420 {}
N 900 -220 900 -130 {}
N 900 -70 900 -40 {}
N 900 -40 900 -10 {}
N 900 -40 1240 -40 {}
N 900 50 900 160 {}
N 900 300 900 390 {}
N 900 450 900 480 {}
N 900 480 900 510 {}
N 900 480 1240 480 {}
N 900 570 900 680 {}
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
C {sky130_fd_pr/pfet3_01v8.sym} -400 420 0 0 {name=MIen_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} -400 540 0 0 {name=MIen_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -380 300 0 1 {name=l5 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} -380 680 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 480 0 1 {name=l7 sig_type=std_logic lab=wdenb}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -100 0 0 {name=MGpt_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -100 0 0 {name=MGpt_pa L=0.15 W=0.84 nf=1 mult=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 660 -160 0 0 {name=MGpd_pb L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 660 -100 0 0 {name=MGpd_pa L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 660 20 0 0 {name=MGpd_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 460 20 0 0 {name=MGpd_nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l10 sig_type=std_logic lab=wdenb}
C {devices/lab_pin.sym} 640 20 0 0 {name=l11 sig_type=std_logic lab=wdenb}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -100 0 0 {name=Mput L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 880 20 0 0 {name=Mpdt L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_wire.sym} 500 -200 0 0 {name=l12 sig_type=std_logic lab=put}
C {devices/lab_wire.sym} 820 -10 0 0 {name=l13 sig_type=std_logic lab=pdt}
C {sky130_fd_pr/pfet3_01v8.sym} 100 420 0 0 {name=MGpc_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 300 420 0 0 {name=MGpc_pa L=0.15 W=0.84 nf=1 mult=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 660 360 0 0 {name=MGdc_pb L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 660 420 0 0 {name=MGdc_pa L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 660 540 0 0 {name=MGdc_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 460 540 0 0 {name=MGdc_nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 640 420 0 0 {name=l16 sig_type=std_logic lab=wdenb}
C {devices/lab_pin.sym} 640 540 0 0 {name=l17 sig_type=std_logic lab=wdenb}
C {sky130_fd_pr/pfet3_01v8.sym} 880 420 0 0 {name=Mpuc L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 880 540 0 0 {name=Mpdc L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_wire.sym} 500 320 0 0 {name=l18 sig_type=std_logic lab=puc}
C {devices/lab_wire.sym} 820 510 0 0 {name=l19 sig_type=std_logic lab=pdc}
C {devices/lab_wire.sym} -100 40 0 0 {name=l20 sig_type=std_logic lab=dq}
C {devices/lab_wire.sym} -80 360 0 0 {name=l21 sig_type=std_logic lab=dqb}
