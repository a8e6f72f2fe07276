v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wdrv.sch: bitline write driver with data register} 40 -120 0 0 0.4 0.4 {}
T {While WDEN is high BL goes to VVDD and BLB to VSS for a stored 1, the reverse for 0;} 40 -80 0 0 0.22 0.22 {}
T {all four drivers are off while WDEN is low, and the predischarge holds the bitlines.} 40 -56 0 0 0.22 0.22 {}
C {devices/ipin.sym} 60 -440 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 60 -410 0 0 {name=p2 lab=GCLK}
C {devices/ipin.sym} 60 -380 0 0 {name=p3 lab=WDEN}
C {devices/ipin.sym} 60 -350 0 0 {name=p4 lab=GRST}
C {devices/iopin.sym} 60 -320 0 0 {name=p5 lab=BL}
C {devices/iopin.sym} 60 -290 0 0 {name=p6 lab=BLB}
C {devices/iopin.sym} 60 -260 0 0 {name=p7 lab=VVDD}
C {devices/iopin.sym} 60 -230 0 0 {name=p8 lab=VSS}
C {dffr/dffr.sym} 200 340 0 0 {name=Xdata}
C {devices/lab_pin.sym} 100 340 0 0 {name=l1 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 100 360 0 0 {name=l2 sig_type=std_logic lab=GCLK}
C {devices/lab_pin.sym} 100 380 0 0 {name=l3 sig_type=std_logic lab=GRST}
C {devices/lab_pin.sym} 300 340 0 1 {name=l4 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 300 360 0 1 {name=l5 sig_type=std_logic lab=dqb}
C {devices/lab_pin.sym} 300 380 0 1 {name=l6 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 300 400 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {data register, cleared by GRST} 140 430 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 300 0 0 {name=MIen_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 270 0 1 {name=l8 sig_type=std_logic lab=wdenb}
C {devices/lab_pin.sym} 560 330 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 300 0 0 {name=l10 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 560 300 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {one per column, small load on WDEN} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 300 0 0 {name=MIen_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 330 0 1 {name=l12 sig_type=std_logic lab=wdenb}
C {devices/lab_pin.sym} 900 270 0 1 {name=l13 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 860 300 0 0 {name=l14 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 900 300 0 1 {name=l15 sig_type=std_logic lab=VVDD}
T {one per column, small load on WDEN} 840 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 300 0 0 {name=MGpt_na L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l16 sig_type=std_logic lab=put}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l17 sig_type=std_logic lab=gpt_x}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l18 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {drives the 2 um BL pull-up gate} 1180 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=MGpt_nb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l20 sig_type=std_logic lab=gpt_x}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l22 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {drives the 2 um BL pull-up gate} 1520 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=MGpt_pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l24 sig_type=std_logic lab=put}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l25 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l26 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l27 sig_type=std_logic lab=VVDD}
T {drives the 2 um BL pull-up gate} 1860 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=MGpt_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 550 0 1 {name=l28 sig_type=std_logic lab=put}
C {devices/lab_pin.sym} 220 490 0 1 {name=l29 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 180 520 0 0 {name=l30 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 220 520 0 1 {name=l31 sig_type=std_logic lab=VVDD}
T {drives the 2 um BL pull-up gate} 160 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 520 0 0 {name=MGpd_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 1 {name=l32 sig_type=std_logic lab=pdt}
C {devices/lab_pin.sym} 560 550 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 520 0 0 {name=l34 sig_type=std_logic lab=wdenb}
C {devices/lab_pin.sym} 560 520 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {drives the 1 um BL pull-down gate} 500 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=MGpd_nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 1 {name=l36 sig_type=std_logic lab=pdt}
C {devices/lab_pin.sym} 900 550 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 520 0 0 {name=l38 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 900 520 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {drives the 1 um BL pull-down gate} 840 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 520 0 0 {name=MGpd_pa L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l40 sig_type=std_logic lab=pdt}
C {devices/lab_pin.sym} 1240 490 0 1 {name=l41 sig_type=std_logic lab=gpd_x}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l42 sig_type=std_logic lab=wdenb}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l43 sig_type=std_logic lab=VVDD}
T {drives the 1 um BL pull-down gate} 1180 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=MGpd_pb L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l44 sig_type=std_logic lab=gpd_x}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l45 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l46 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l47 sig_type=std_logic lab=VVDD}
T {drives the 1 um BL pull-down gate} 1520 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 520 0 0 {name=MGpc_na L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 490 0 1 {name=l48 sig_type=std_logic lab=puc}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l49 sig_type=std_logic lab=gpc_x}
C {devices/lab_pin.sym} 1880 520 0 0 {name=l50 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {drives the 2 um BLB pull-up gate} 1860 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MGpc_nb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l52 sig_type=std_logic lab=gpc_x}
C {devices/lab_pin.sym} 220 770 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 740 0 0 {name=l54 sig_type=std_logic lab=dqb}
C {devices/lab_pin.sym} 220 740 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {drives the 2 um BLB pull-up gate} 160 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 740 0 0 {name=MGpc_pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 770 0 1 {name=l56 sig_type=std_logic lab=puc}
C {devices/lab_pin.sym} 560 710 0 1 {name=l57 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 520 740 0 0 {name=l58 sig_type=std_logic lab=WDEN}
C {devices/lab_pin.sym} 560 740 0 1 {name=l59 sig_type=std_logic lab=VVDD}
T {drives the 2 um BLB pull-up gate} 500 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 740 0 0 {name=MGpc_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l60 sig_type=std_logic lab=puc}
C {devices/lab_pin.sym} 900 710 0 1 {name=l61 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 860 740 0 0 {name=l62 sig_type=std_logic lab=dqb}
C {devices/lab_pin.sym} 900 740 0 1 {name=l63 sig_type=std_logic lab=VVDD}
T {drives the 2 um BLB pull-up gate} 840 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 740 0 0 {name=MGdc_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 710 0 1 {name=l64 sig_type=std_logic lab=pdc}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 740 0 0 {name=l66 sig_type=std_logic lab=wdenb}
C {devices/lab_pin.sym} 1240 740 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {drives the 1 um BLB pull-down gate} 1180 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 740 0 0 {name=MGdc_nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 710 0 1 {name=l68 sig_type=std_logic lab=pdc}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 740 0 0 {name=l70 sig_type=std_logic lab=dqb}
C {devices/lab_pin.sym} 1580 740 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {drives the 1 um BLB pull-down gate} 1520 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 740 0 0 {name=MGdc_pa L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l72 sig_type=std_logic lab=pdc}
C {devices/lab_pin.sym} 1920 710 0 1 {name=l73 sig_type=std_logic lab=gdc_x}
C {devices/lab_pin.sym} 1880 740 0 0 {name=l74 sig_type=std_logic lab=wdenb}
C {devices/lab_pin.sym} 1920 740 0 1 {name=l75 sig_type=std_logic lab=VVDD}
T {drives the 1 um BLB pull-down gate} 1860 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MGdc_pb L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 990 0 1 {name=l76 sig_type=std_logic lab=gdc_x}
C {devices/lab_pin.sym} 220 930 0 1 {name=l77 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 180 960 0 0 {name=l78 sig_type=std_logic lab=dqb}
C {devices/lab_pin.sym} 220 960 0 1 {name=l79 sig_type=std_logic lab=VVDD}
T {drives the 1 um BLB pull-down gate} 160 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 960 0 0 {name=Mput L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 990 0 1 {name=l80 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 560 930 0 1 {name=l81 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 520 960 0 0 {name=l82 sig_type=std_logic lab=put}
C {devices/lab_pin.sym} 560 960 0 1 {name=l83 sig_type=std_logic lab=VVDD}
T {BL to 90% in 0.35 ns at ss_cold} 500 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 960 0 0 {name=Mpdt L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 930 0 1 {name=l84 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 900 990 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 960 0 0 {name=l86 sig_type=std_logic lab=pdt}
C {devices/lab_pin.sym} 900 960 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {holds BL low against the cell high node} 840 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 960 0 0 {name=Mpuc L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 990 0 1 {name=l88 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l89 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1200 960 0 0 {name=l90 sig_type=std_logic lab=puc}
C {devices/lab_pin.sym} 1240 960 0 1 {name=l91 sig_type=std_logic lab=VVDD}
T {BLB to 90% in 0.35 ns at ss_cold} 1180 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=Mpdc L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l92 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l94 sig_type=std_logic lab=pdc}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {holds BLB low against the cell high node} 1520 1005 0 0 0.16 0.16 {}
