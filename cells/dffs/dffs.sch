v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffs.sch: D register, rising edge, asynchronous set} -440 -460 0 0 0.4 0.4 {}
T {Transmission-gate master-slave register, master transparent while CK is low.
S high forces Q to 1 in both latches, so release at either CK phase keeps it.} -440 -400 0 0 0.22 0.22 {}
T {minimum size:
internal node} -330 -280 0 0 0.2 0.2 {}
T {master input
gate, minimum} 70 -280 0 0 0.2 0.2 {}
T {master, S high
forces mstb low} 340 -300 0 0 0.2 0.2 {}
T {slave input
gate, minimum} 690 -280 0 0 0.2 0.2 {}
T {slave, ctlb low
forces qi high} 960 -280 0 0 0.2 0.2 {}
T {output: Q drives the replica
of a predecode line (cenr),
QB the ACC and BUSY gates} 1340 -280 0 0 0.2 0.2 {}
T {master keeper, weak} 380 710 0 0 0.2 0.2 {}
T {slave keeper, weak} 1000 710 0 0 0.2 0.2 {}
T {clocks from the timer's shared
buffer pair, CKB its inverse} -440 540 0 0 0.2 0.2 {}
N -440 -220 -280 -220 {}
N -440 160 -280 160 {}
N -440 300 -280 300 {}
N -440 680 -280 680 {}
N -400 -40 -340 -40 {}
N -340 -40 -320 -40 {}
N -320 -100 -320 -40 {}
N -320 -40 -320 20 {}
N -280 -220 -280 -130 {}
N -280 -220 360 -220 {}
N -280 -70 -280 -40 {}
N -280 -40 -280 -10 {}
N -280 -40 -240 -40 {}
N -280 50 -280 160 {}
N -280 160 360 160 {}
N -280 300 -120 300 {}
N -280 680 -120 680 {}
N -120 300 460 300 {}
N -120 680 460 680 {}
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
N 220 -40 220 210 {}
N 220 -40 320 -40 {}
N 220 210 220 480 {}
N 220 480 460 480 {}
N 320 -100 320 -40 {}
N 320 -40 320 20 {}
N 360 -220 360 -190 {}
N 360 -220 980 -220 {}
N 360 -70 360 -40 {}
N 360 -40 360 -10 {}
N 360 -40 560 -40 {}
N 360 50 360 160 {}
N 360 160 560 160 {}
N 460 300 460 330 {}
N 460 300 1080 300 {}
N 460 450 460 480 {}
N 460 480 460 510 {}
N 460 630 460 680 {}
N 460 680 1080 680 {}
N 500 360 580 360 {}
N 500 600 580 600 {}
N 560 -40 560 -10 {}
N 560 -40 620 -40 {}
N 560 50 560 160 {}
N 560 160 980 160 {}
N 580 360 580 480 {}
N 580 480 580 600 {}
N 580 480 620 480 {}
N 620 -40 620 210 {}
N 620 -40 680 -40 {}
N 620 210 620 480 {}
N 680 -120 680 -40 {}
N 680 -120 710 -120 {}
N 680 -40 680 40 {}
N 680 40 710 40 {}
N 770 -120 800 -120 {}
N 770 40 800 40 {}
N 800 -120 800 -40 {}
N 800 -40 800 40 {}
N 800 -40 840 -40 {}
N 840 -40 840 210 {}
N 840 -40 940 -40 {}
N 840 210 840 480 {}
N 840 480 1080 480 {}
N 940 -100 940 -40 {}
N 940 -40 940 20 {}
N 980 -220 980 -130 {}
N 980 -220 1180 -220 {}
N 980 -70 980 -40 {}
N 980 -40 980 -10 {}
N 980 -40 1180 -40 {}
N 980 110 980 160 {}
N 980 160 1360 160 {}
N 1080 300 1080 330 {}
N 1080 450 1080 480 {}
N 1080 480 1080 510 {}
N 1080 630 1080 680 {}
N 1120 360 1200 360 {}
N 1120 600 1200 600 {}
N 1180 -220 1180 -130 {}
N 1180 -220 1360 -220 {}
N 1180 -70 1180 -40 {}
N 1180 -40 1240 -40 {}
N 1200 360 1200 480 {}
N 1200 480 1200 600 {}
N 1200 480 1240 480 {}
N 1240 -40 1240 210 {}
N 1240 -40 1320 -40 {}
N 1240 210 1240 480 {}
N 1320 -100 1320 -40 {}
N 1320 -40 1320 20 {}
N 1360 -220 1360 -130 {}
N 1360 -220 1580 -220 {}
N 1360 -70 1360 -40 {}
N 1360 -40 1360 -10 {}
N 1360 -40 1400 -40 {}
N 1360 50 1360 160 {}
N 1360 160 1580 160 {}
N 1400 -40 1440 -40 {}
N 1440 -180 1440 -40 {}
N 1440 -180 1780 -180 {}
N 1440 -40 1540 -40 {}
N 1540 -100 1540 -40 {}
N 1540 -40 1540 20 {}
N 1580 -220 1580 -130 {}
N 1580 -70 1580 -40 {}
N 1580 -40 1580 -10 {}
N 1580 -40 1620 -40 {}
N 1580 50 1580 160 {}
N 1620 -40 1780 -40 {}
C {devices/iopin.sym} -440 -220 0 1 {name=p1 lab=VDD}
C {devices/lab_pin.sym} -440 160 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 300 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -440 680 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=S}
C {sky130_fd_pr/pfet3_01v8.sym} -300 -100 0 0 {name=MIctl_p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} -300 20 0 0 {name=MIctl_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -240 -40 0 1 {name=l3 sig_type=std_logic lab=ctlb}
C {devices/ipin.sym} 0 -40 0 0 {name=p4 lab=D}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -140 3 1 {name=MTm_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 120 60 1 1 {name=MTm_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l4 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 120 80 0 0 {name=l5 sig_type=std_logic lab=CKB}
C {sky130_fd_pr/pfet3_01v8.sym} 340 -160 0 0 {name=MGm_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 340 -100 0 0 {name=MGm_pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 340 20 0 0 {name=MGm_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 540 20 0 0 {name=MGm_nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 520 20 0 0 {name=l7 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet3_01v8.sym} 740 -140 3 1 {name=MTs_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 740 60 1 1 {name=MTs_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l8 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 740 80 0 0 {name=l9 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet3_01v8.sym} 960 -100 0 0 {name=MGs_pa L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -100 0 0 {name=MGs_pb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 960 20 0 0 {name=MGs_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 960 80 0 0 {name=MGs_nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l10 sig_type=std_logic lab=ctlb}
C {devices/lab_pin.sym} 940 80 0 0 {name=l11 sig_type=std_logic lab=ctlb}
C {sky130_fd_pr/pfet3_01v8.sym} 1340 -100 0 0 {name=MIqb_p L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 20 0 0 {name=MIqb_n L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/opin.sym} 1780 -180 0 0 {name=p5 lab=QB}
C {sky130_fd_pr/pfet3_01v8.sym} 1560 -100 0 0 {name=MIq_p L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1560 20 0 0 {name=MIq_n L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/opin.sym} 1780 -40 0 0 {name=p6 lab=Q}
C {sky130_fd_pr/pfet3_01v8.sym} 480 360 0 1 {name=MFm_pa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 480 420 0 1 {name=MFm_pe L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 480 540 0 1 {name=MFm_ne L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 480 600 0 1 {name=MFm_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 500 420 0 1 {name=l14 sig_type=std_logic lab=CKB}
C {devices/lab_pin.sym} 500 540 0 1 {name=l15 sig_type=std_logic lab=CK}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 360 0 1 {name=MFs_pa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 420 0 1 {name=MFs_pe L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 540 0 1 {name=MFs_ne L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 600 0 1 {name=MFs_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1120 420 0 1 {name=l16 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l17 sig_type=std_logic lab=CKB}
C {devices/lab_wire.sym} 220 210 0 0 {name=l18 sig_type=std_logic lab=mst}
C {devices/lab_wire.sym} 620 210 0 0 {name=l19 sig_type=std_logic lab=mstb}
C {devices/lab_wire.sym} 840 210 0 0 {name=l20 sig_type=std_logic lab=slv}
C {devices/lab_wire.sym} 1240 210 0 0 {name=l21 sig_type=std_logic lab=qi}
C {devices/ipin.sym} -400 400 0 0 {name=p7 lab=CK}
C {devices/ipin.sym} -400 480 0 0 {name=p8 lab=CKB}
