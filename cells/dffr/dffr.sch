v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffr.sch: D register, rising edge, asynchronous clear} 40 -120 0 0 0.4 0.4 {}
T {Transmission-gate master-slave register; master transparent while CLK is low.} 40 -80 0 0 0.22 0.22 {}
T {R high forces Q to 0 in both latches, so release at either CLK phase keeps it.} 40 -56 0 0 0.22 0.22 {}
C {devices/ipin.sym} 60 -410 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 60 -380 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} 60 -350 0 0 {name=p3 lab=R}
C {devices/opin.sym} 140 -320 0 0 {name=p4 lab=Q}
C {devices/opin.sym} 140 -290 0 0 {name=p5 lab=QB}
C {devices/iopin.sym} 60 -260 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 60 -230 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MIck1_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l1 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 220 330 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 300 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {local clock, one small load on CLK} 160 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 300 0 0 {name=MIck1_p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 330 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 560 270 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 300 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 560 300 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {local clock, one small load on CLK} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=MIck2_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l9 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 900 330 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 300 0 0 {name=l11 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 900 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {local clock, drives four gates} 840 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 300 0 0 {name=MIck2_p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l15 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {local clock, drives four gates} 1180 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=MIctl_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l17 sig_type=std_logic lab=ctlb}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l19 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum size: internal node} 1520 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=MIctl_p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l21 sig_type=std_logic lab=ctlb}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l23 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {minimum size: internal node} 1860 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MTm_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l25 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 220 550 0 1 {name=l26 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 180 520 0 0 {name=l27 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 220 520 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {master input gate, minimum} 160 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 520 0 0 {name=MTm_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 550 0 1 {name=l29 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 560 490 0 1 {name=l30 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 520 520 0 0 {name=l31 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 560 520 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {master input gate, minimum} 500 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=MGm_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 1 {name=l33 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 900 550 0 1 {name=l34 sig_type=std_logic lab=gm_x}
C {devices/lab_pin.sym} 860 520 0 0 {name=l35 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 900 520 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {master; ctlb low forces mstb high} 840 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 520 0 0 {name=MGm_nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 1 {name=l37 sig_type=std_logic lab=gm_x}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l39 sig_type=std_logic lab=ctlb}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {master; ctlb low forces mstb high} 1180 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=MGm_pa L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l41 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l43 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {master; ctlb low forces mstb high} 1520 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 520 0 0 {name=MGm_pb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l45 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1920 490 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 520 0 0 {name=l47 sig_type=std_logic lab=ctlb}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {master; ctlb low forces mstb high} 1860 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MFm_ne L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l49 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 220 770 0 1 {name=l50 sig_type=std_logic lab=fm_xn}
C {devices/lab_pin.sym} 180 740 0 0 {name=l51 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 740 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {master keeper, weak} 160 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 740 0 0 {name=MFm_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 710 0 1 {name=l53 sig_type=std_logic lab=fm_xn}
C {devices/lab_pin.sym} 560 770 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 740 0 0 {name=l55 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 560 740 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {master keeper, weak} 500 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 740 0 0 {name=MFm_pe L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l57 sig_type=std_logic lab=mst}
C {devices/lab_pin.sym} 900 710 0 1 {name=l58 sig_type=std_logic lab=fm_xp}
C {devices/lab_pin.sym} 860 740 0 0 {name=l59 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 900 740 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {master keeper, weak} 840 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 740 0 0 {name=MFm_pa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l61 sig_type=std_logic lab=fm_xp}
C {devices/lab_pin.sym} 1240 710 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 740 0 0 {name=l63 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1240 740 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {master keeper, weak} 1180 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 740 0 0 {name=MTs_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 710 0 1 {name=l65 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l66 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1540 740 0 0 {name=l67 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1580 740 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {slave input gate, minimum} 1520 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 740 0 0 {name=MTs_p L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l69 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 1920 710 0 1 {name=l70 sig_type=std_logic lab=mstb}
C {devices/lab_pin.sym} 1880 740 0 0 {name=l71 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1920 740 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {slave input gate, minimum} 1860 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 960 0 0 {name=MGs_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 1 {name=l73 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 220 990 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 960 0 0 {name=l75 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 220 960 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {slave; R high forces qi low} 160 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 960 0 0 {name=MGs_nb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 930 0 1 {name=l77 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 560 990 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 960 0 0 {name=l79 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 560 960 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {slave; R high forces qi low} 500 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 960 0 0 {name=MGs_pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 990 0 1 {name=l81 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 900 930 0 1 {name=l82 sig_type=std_logic lab=gs_x}
C {devices/lab_pin.sym} 860 960 0 0 {name=l83 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 900 960 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {slave; R high forces qi low} 840 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 960 0 0 {name=MGs_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 990 0 1 {name=l85 sig_type=std_logic lab=gs_x}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 960 0 0 {name=l87 sig_type=std_logic lab=R}
C {devices/lab_pin.sym} 1240 960 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {slave; R high forces qi low} 1180 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 960 0 0 {name=MFs_ne L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l89 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l90 sig_type=std_logic lab=fs_xn}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l91 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {slave keeper, weak} 1520 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 960 0 0 {name=MFs_na L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l93 sig_type=std_logic lab=fs_xn}
C {devices/lab_pin.sym} 1920 990 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 960 0 0 {name=l95 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1920 960 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {slave keeper, weak} 1860 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1180 0 0 {name=MFs_pe L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l97 sig_type=std_logic lab=slv}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l98 sig_type=std_logic lab=fs_xp}
C {devices/lab_pin.sym} 180 1180 0 0 {name=l99 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {slave keeper, weak} 160 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1180 0 0 {name=MFs_pa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1210 0 1 {name=l101 sig_type=std_logic lab=fs_xp}
C {devices/lab_pin.sym} 560 1150 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l103 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 560 1180 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {slave keeper, weak} 500 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1180 0 0 {name=MIqb_n L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l105 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 900 1210 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1180 0 0 {name=l107 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 900 1180 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {output: four predecoder inputs and wire} 840 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1180 0 0 {name=MIqb_p L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1210 0 1 {name=l109 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1240 1150 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 1180 0 0 {name=l111 sig_type=std_logic lab=qi}
C {devices/lab_pin.sym} 1240 1180 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {output: four predecoder inputs and wire} 1180 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1180 0 0 {name=MIq_n L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l113 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1580 1210 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l115 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1580 1180 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {output: four predecoder inputs and wire} 1520 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1180 0 0 {name=MIq_p L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1210 0 1 {name=l117 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1920 1150 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 1180 0 0 {name=l119 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1920 1180 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {output: four predecoder inputs and wire} 1860 1225 0 0 0.16 0.16 {}
