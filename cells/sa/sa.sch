v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa.sch: pMOS-input StrongARM sense amplifier and output holder} -1000 -620 0 0 0.4 0.4 {}
T {Bitlines rise from VSS, so the input pair is pMOS. Outputs and tails reset to VSS while SAE is low.
BL above BLB raises ob, which sets the holder, and the holder keeps OUT while both outputs are reset.} -1000 -560 0 0 0.22 0.22 {}
T {drives tail and four
reset gates; the pFET
only times the reset} -940 190 0 0 0.2 0.2 {}
T {tail: decision in 0.6 ns at ss_cold.
A wider one raises the offset} 310 -360 0 0 0.2 0.2 {}
T {input pair: W 1.0 for a
third less gate on each
bitline; offset against
the split in the datasheet} 110 -250 0 0 0.2 0.2 {}
T {cross-coupled pMOS} 110 -130 0 0 0.2 0.2 {}
T {cross-coupled nMOS} 110 60 0 0 0.2 0.2 {}
T {reset, minimum} -300 90 0 0 0.2 0.2 {}
T {reset, minimum} 570 90 0 0 0.2 0.2 {}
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
N -580 -400 200 -400 {}
N -240 -160 0 -160 {}
N -240 -100 -240 -80 {}
N -240 -40 -120 -40 {}
N -240 20 -240 40 {}
N -120 -40 -120 440 {}
N -120 -40 0 -40 {}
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
N 40 -100 40 -20 {}
N 40 -20 40 40 {}
N 40 -20 400 -20 {}
N 200 -400 200 -370 {}
N 200 -400 640 -400 {}
N 200 -310 200 -295 {}
N 200 -295 200 -280 {}
N 200 -280 400 -280 {}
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
N 640 -100 640 -80 {}
N 640 40 640 60 {}
T {holder: set by ob, reset by oa or GRST.
Equal loads on oa and ob} 40 730 0 0 0.2 0.2 {}
T {each pull-up is cut off by the
sense output that pulls its own
node low, so set and reset never fight} 300 150 0 0 0.2 0.2 {}
T {drives the isolation
gate and wire} 680 730 0 0 0.2 0.2 {}
N -60 260 340 260 {}
N 340 260 460 260 {}
N 460 260 720 260 {}
N -60 700 60 700 {}
N 60 700 200 700 {}
N 200 700 340 700 {}
N 340 700 460 700 {}
N 460 700 580 700 {}
N 580 700 720 700 {}
N -120 440 -120 560 {}
N -120 560 20 560 {}
N 60 440 60 530 {}
N 60 590 60 700 {}
N 100 640 160 640 {}
N 160 560 160 640 {}
N 200 440 200 530 {}
N 200 590 200 700 {}
N 60 440 130 440 {}
N 130 440 200 440 {}
N 200 440 340 440 {}
N 340 440 420 440 {}
N 340 260 340 270 {}
N 340 390 340 440 {}
N 340 440 340 470 {}
N 340 530 340 700 {}
N 420 360 420 440 {}
N 420 440 420 500 {}
N 460 260 460 270 {}
N 460 390 460 440 {}
N 460 440 460 470 {}
N 460 530 460 700 {}
N 460 440 580 440 {}
N 580 440 680 440 {}
N 580 440 580 530 {}
N 580 590 580 700 {}
N 680 380 680 440 {}
N 680 440 680 500 {}
N 720 260 720 350 {}
N 720 410 720 440 {}
N 720 440 720 470 {}
N 720 530 720 700 {}
N 720 440 900 440 {}
C {devices/ipin.sym} -1000 -300 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} -1000 -260 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -1000 -40 0 0 {name=p3 lab=SAE}
C {devices/iopin.sym} -1000 -400 0 1 {name=p6 lab=VVDD}
C {devices/iopin.sym} -60 700 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -900 -100 0 0 {name=MIen_p L=0.15 W=0.84 nf=1 mult=1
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
C {sky130_fd_pr/pfet3_01v8.sym} -20 -220 0 0 {name=Minl L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 420 -220 0 1 {name=Minr L=0.5 W=1 nf=1 mult=1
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
C {devices/lab_pin.sym} 0 160 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 100 640 0 0 {name=p4 lab=GRST}
C {devices/opin.sym} 900 440 0 0 {name=p5 lab=OUT}
C {devices/lab_pin.sym} -60 260 0 0 {name=l101 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} -60 700 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 40 560 0 0 {name=Mra L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 180 560 0 0 {name=Mrg L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 320 300 0 0 {name=MKqpa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 320 360 0 0 {name=MKqpb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 320 500 0 0 {name=MKqn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 300 300 0 0 {name=l103 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 300 360 0 0 {name=l104 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 300 500 0 0 {name=l105 sig_type=std_logic lab=qlb}
C {sky130_fd_pr/pfet3_01v8.sym} 440 300 0 0 {name=MKbpa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/pfet3_01v8.sym} 440 360 0 0 {name=MKbpb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 440 500 0 0 {name=MKbn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 420 300 0 0 {name=l106 sig_type=std_logic lab=ob}
C {sky130_fd_pr/nfet3_01v8.sym} 560 560 0 0 {name=Mrb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
C {devices/lab_pin.sym} 540 560 0 0 {name=l107 sig_type=std_logic lab=ob}
C {devices/lab_wire.sym} 580 440 0 0 {name=l108 sig_type=std_logic lab=qlb}
C {devices/lab_wire.sym} 130 440 0 0 {name=l109 sig_type=std_logic lab=ql}
C {sky130_fd_pr/pfet3_01v8.sym} 700 380 0 0 {name=MIout_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X body=VVDD}
C {sky130_fd_pr/nfet3_01v8.sym} 700 500 0 0 {name=MIout_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X body=VSS}
