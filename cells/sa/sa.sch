v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa.sch: pMOS-input StrongARM sense amplifier and output latch} -1000 -620 0 0 0.4 0.4 {}
T {Bitlines rise from VSS, so the input pair is pMOS. Outputs and tails reset to VSS while SAE is low.
BL above BLB raises ob, and the NAND latch holds OUT while both outputs are reset.} -1000 -560 0 0 0.22 0.22 {}
T {drives tail and
four reset gates} -940 190 0 0 0.2 0.2 {}
T {minimum} -620 190 0 0 0.2 0.2 {}
T {tail: decision in 0.6 ns at ss_cold.
A wider one raises the offset} 310 -360 0 0 0.2 0.2 {}
T {input pair:
offset sigma 13 mV,
7 fF on each bitline} 110 -250 0 0 0.2 0.2 {}
T {cross-coupled pMOS} 110 -130 0 0 0.2 0.2 {}
T {cross-coupled nMOS} 110 60 0 0 0.2 0.2 {}
T {reset, minimum} -300 90 0 0 0.2 0.2 {}
T {reset, minimum} 570 90 0 0 0.2 0.2 {}
T {equal loads
on oa and ob} 760 190 0 0 0.2 0.2 {}
T {output latch,
set by ob} 1020 -460 0 0 0.2 0.2 {}
T {equal loads
on oa and ob} -20 730 0 0 0.2 0.2 {}
T {output latch, reset
by oa or GRST} 240 730 0 0 0.2 0.2 {}
T {drives the isolation
gate and wire} 800 730 0 0 0.2 0.2 {}
N -1000 -400 -880 -400 {}
N -1000 -40 -920 -40 {}
N -1000 160 -880 160 {}
N -920 -100 -920 -40 {}
N -920 -40 -920 20 {}
N -880 -400 -880 -130 {}
N -880 -400 -580 -400 {}
N -880 -70 -880 -40 {}
N -880 -40 -880 -10 {}
N -880 -40 -840 -40 {}
N -880 50 -880 160 {}
N -880 160 -580 160 {}
N -700 -40 -620 -40 {}
N -620 -100 -620 -40 {}
N -620 -40 -620 20 {}
N -580 -400 -580 -130 {}
N -580 -400 200 -400 {}
N -580 -70 -580 -40 {}
N -580 -40 -580 -10 {}
N -580 -40 -540 -40 {}
N -580 50 -580 160 {}
N -240 -160 0 -160 {}
N -240 -100 -240 -80 {}
N -240 -40 -120 -40 {}
N -240 20 -240 40 {}
N -120 -40 -120 440 {}
N -120 -40 0 -40 {}
N -120 440 20 440 {}
N -60 260 60 260 {}
N -60 700 60 700 {}
N 0 -280 0 -250 {}
N 0 -280 200 -280 {}
N 0 -190 0 -160 {}
N 0 -160 0 -145 {}
N 0 -145 0 -130 {}
N 0 -70 0 -40 {}
N 0 -40 0 0 {}
N 0 -40 360 -40 {}
N 0 0 0 10 {}
N 0 70 0 160 {}
N 0 160 400 160 {}
N 20 380 20 440 {}
N 20 440 20 500 {}
N 40 -100 40 -20 {}
N 40 -20 40 40 {}
N 40 -20 400 -20 {}
N 60 260 60 350 {}
N 60 260 260 260 {}
N 60 410 60 440 {}
N 60 440 60 470 {}
N 60 440 120 440 {}
N 60 530 60 700 {}
N 60 700 260 700 {}
N 120 440 220 440 {}
N 200 -400 200 -370 {}
N 200 -400 820 -400 {}
N 200 -310 200 -295 {}
N 200 -295 200 -280 {}
N 200 -280 400 -280 {}
N 220 380 220 440 {}
N 220 440 220 500 {}
N 260 260 260 350 {}
N 260 260 460 260 {}
N 260 410 260 440 {}
N 260 440 260 470 {}
N 260 440 460 440 {}
N 260 650 260 700 {}
N 260 700 840 700 {}
N 360 -100 360 -40 {}
N 360 -40 360 40 {}
N 400 -280 400 -250 {}
N 400 -190 400 -160 {}
N 400 -160 400 -145 {}
N 400 -160 640 -160 {}
N 400 -145 400 -130 {}
N 400 -70 400 -20 {}
N 400 -20 400 0 {}
N 400 -20 640 -20 {}
N 400 0 400 10 {}
N 400 70 400 160 {}
N 400 160 820 160 {}
N 460 260 460 350 {}
N 460 260 660 260 {}
N 460 410 460 440 {}
N 460 440 660 440 {}
N 640 -100 640 -80 {}
N 640 -20 780 -20 {}
N 640 40 640 60 {}
N 660 260 660 350 {}
N 660 260 840 260 {}
N 660 410 660 440 {}
N 660 440 720 440 {}
N 720 440 800 440 {}
N 780 -80 780 -20 {}
N 780 -20 780 40 {}
N 800 380 800 440 {}
N 800 440 800 500 {}
N 820 -400 820 -110 {}
N 820 -400 1040 -400 {}
N 820 -50 820 -20 {}
N 820 -20 820 10 {}
N 820 -20 880 -20 {}
N 820 70 820 160 {}
N 820 160 1040 160 {}
N 840 260 840 350 {}
N 840 410 840 440 {}
N 840 440 840 470 {}
N 840 440 1180 440 {}
N 840 530 840 700 {}
N 880 -20 1000 -20 {}
N 1000 -80 1000 -20 {}
N 1000 -20 1000 40 {}
N 1040 -400 1040 -110 {}
N 1040 -400 1240 -400 {}
N 1040 -50 1040 -20 {}
N 1040 -20 1040 10 {}
N 1040 -20 1240 -20 {}
N 1040 130 1040 160 {}
N 1240 -400 1240 -110 {}
N 1240 -50 1240 -20 {}
N 1240 -20 1300 -20 {}
C {devices/ipin.sym} -1000 -300 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -1000 -260 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -1000 -40 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} -700 -40 0 0 {name=p4 lab=GRST}
C {devices/opin.sym} 1180 440 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} -1000 -400 0 1 {name=p6 lab=VVDD}
C {devices/iopin.sym} -60 700 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -900 -100 0 0 {name=MIen_p L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} -900 20 0 0 {name=MIen_n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -840 -40 0 1 {name=l1 sig_type=std_logic lab=saeb}
C {sky130_fd_pr/pfet3_01v8.sym} -600 -100 0 0 {name=MIrst_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} -600 20 0 0 {name=MIrst_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -540 -40 0 1 {name=l2 sig_type=std_logic lab=grstb}
C {devices/lab_pin.sym} -1000 160 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -340 0 0 {name=Mtail L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {devices/lab_pin.sym} 160 -340 0 0 {name=l4 sig_type=std_logic lab=saeb}
C {devices/lab_wire.sym} 200 -295 0 1 {name=l5 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -220 0 0 {name=Minl L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 420 -220 0 1 {name=Minr L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l6 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 440 -220 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {sky130_fd_pr/pfet3_01v8.sym} 20 -100 0 1 {name=Mxpl L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -100 0 0 {name=Mxpr L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 20 40 0 1 {name=Mxnl L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 380 40 0 0 {name=Mxnr L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_wire.sym} 0 -145 0 0 {name=l8 sig_type=std_logic lab=xa}
C {devices/lab_wire.sym} 400 -145 0 1 {name=l9 sig_type=std_logic lab=xb}
C {devices/lab_wire.sym} 0 0 0 0 {name=l10 sig_type=std_logic lab=oa}
C {devices/lab_wire.sym} 400 0 0 1 {name=l11 sig_type=std_logic lab=ob}
C {sky130_fd_pr/nfet3_01v8.sym} -260 -130 0 0 {name=Mrxa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -240 -80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l13 sig_type=std_logic lab=saeb}
C {sky130_fd_pr/nfet3_01v8.sym} -260 -10 0 0 {name=Mroa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} -240 40 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 -10 0 0 {name=l15 sig_type=std_logic lab=saeb}
C {sky130_fd_pr/nfet3_01v8.sym} 660 -130 0 1 {name=Mrxb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 640 -80 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -130 0 1 {name=l17 sig_type=std_logic lab=saeb}
C {sky130_fd_pr/nfet3_01v8.sym} 660 10 0 1 {name=Mrob L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 640 60 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 10 0 1 {name=l19 sig_type=std_logic lab=saeb}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -80 0 0 {name=MIob_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 800 40 0 0 {name=MIob_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 -80 0 0 {name=MGq_pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 -80 0 0 {name=MGq_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 40 0 0 {name=MGq_na L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 100 0 0 {name=MGq_nb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l20 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l21 sig_type=std_logic lab=qlb}
C {devices/lab_wire.sym} 880 -20 0 0 {name=l22 sig_type=std_logic lab=obn}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l23 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 0 160 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 40 380 0 0 {name=MIoa_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 40 500 0 0 {name=MIoa_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 240 380 0 0 {name=MGqb_pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 440 380 0 0 {name=MGqb_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 640 380 0 0 {name=MGqb_pc L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 240 500 0 0 {name=MGqb_na L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 240 560 0 0 {name=MGqb_nb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 240 620 0 0 {name=MGqb_nc L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 420 380 0 0 {name=l25 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 220 560 0 0 {name=l26 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 620 380 0 0 {name=l27 sig_type=std_logic lab=grstb}
C {devices/lab_pin.sym} 220 620 0 0 {name=l28 sig_type=std_logic lab=grstb}
C {devices/lab_wire.sym} 120 440 0 0 {name=l29 sig_type=std_logic lab=oan}
C {sky130_fd_pr/pfet3_01v8.sym} 820 380 0 0 {name=MIout_p L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 820 500 0 0 {name=MIout_n L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_wire.sym} 720 440 0 0 {name=l30 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} -60 260 0 0 {name=l31 sig_type=std_logic lab=VVDD}
