v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa.sch: pMOS-input StrongARM sense amplifier and output latch} 40 -120 0 0 0.4 0.4 {}
T {Bitlines rise from VSS, so the input pair is pMOS; outputs and tails reset to VSS while SAE is low.} 40 -80 0 0 0.22 0.22 {}
T {BL above BLB raises ob; the NAND latch holds OUT while both outputs are reset.} 40 -56 0 0 0.22 0.22 {}
C {devices/ipin.sym} 60 -410 0 0 {name=p1 lab=BL}
C {devices/ipin.sym} 60 -380 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} 60 -350 0 0 {name=p3 lab=SAE}
C {devices/ipin.sym} 60 -320 0 0 {name=p4 lab=GRST}
C {devices/opin.sym} 140 -290 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 60 -260 0 0 {name=p6 lab=VVDD}
C {devices/iopin.sym} 60 -230 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MIen_n L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l1 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 220 330 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 300 0 0 {name=l3 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {drives tail and four reset gates} 160 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 300 0 0 {name=MIen_p L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 330 0 1 {name=l5 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 560 270 0 1 {name=l6 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 520 300 0 0 {name=l7 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 560 300 0 1 {name=l8 sig_type=std_logic lab=VVDD}
T {drives tail and four reset gates} 500 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 300 0 0 {name=Mtail L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 330 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 270 0 1 {name=l10 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 860 300 0 0 {name=l11 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 900 300 0 1 {name=l12 sig_type=std_logic lab=VVDD}
T {tail: decision in 0.6 ns at ss_cold; wider raises the offset} 840 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 300 0 0 {name=Minl L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l13 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l14 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l15 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l16 sig_type=std_logic lab=VVDD}
T {input pair: offset sigma 13 mV, 7 fF on each bitline} 1180 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 300 0 0 {name=Minr L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l17 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l19 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l20 sig_type=std_logic lab=VVDD}
T {input pair: offset sigma 13 mV, 7 fF on each bitline} 1520 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=Mxpl L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l21 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l22 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l23 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l24 sig_type=std_logic lab=VVDD}
T {cross-coupled pMOS} 1860 345 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 520 0 0 {name=Mxpr L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 550 0 1 {name=l25 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 220 490 0 1 {name=l26 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 180 520 0 0 {name=l27 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 220 520 0 1 {name=l28 sig_type=std_logic lab=VVDD}
T {cross-coupled pMOS} 160 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 520 0 0 {name=Mxnl L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 1 {name=l29 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 560 550 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 520 0 0 {name=l31 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 560 520 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {cross-coupled nMOS} 500 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=Mxnr L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 1 {name=l33 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 900 550 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 520 0 0 {name=l35 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 900 520 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {cross-coupled nMOS} 840 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 520 0 0 {name=Mrxa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 490 0 1 {name=l37 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l39 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 1240 520 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {reset, minimum} 1180 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=Mrxb L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l41 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l43 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {reset, minimum} 1520 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 520 0 0 {name=Mroa L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 490 0 1 {name=l45 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 520 0 0 {name=l47 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {reset, minimum} 1860 565 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=Mrob L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 710 0 1 {name=l49 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 220 770 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 740 0 0 {name=l51 sig_type=std_logic lab=saeb}
C {devices/lab_pin.sym} 220 740 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {reset, minimum} 160 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 740 0 0 {name=MIoa_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 710 0 1 {name=l53 sig_type=std_logic lab=oan}
C {devices/lab_pin.sym} 560 770 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 740 0 0 {name=l55 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 560 740 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {equal loads on oa and ob} 500 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 740 0 0 {name=MIoa_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l57 sig_type=std_logic lab=oan}
C {devices/lab_pin.sym} 900 710 0 1 {name=l58 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 860 740 0 0 {name=l59 sig_type=std_logic lab=oa}
C {devices/lab_pin.sym} 900 740 0 1 {name=l60 sig_type=std_logic lab=VVDD}
T {equal loads on oa and ob} 840 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 740 0 0 {name=MIob_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 710 0 1 {name=l61 sig_type=std_logic lab=obn}
C {devices/lab_pin.sym} 1240 770 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 740 0 0 {name=l63 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1240 740 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {equal loads on oa and ob} 1180 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 740 0 0 {name=MIob_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l65 sig_type=std_logic lab=obn}
C {devices/lab_pin.sym} 1580 710 0 1 {name=l66 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1540 740 0 0 {name=l67 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1580 740 0 1 {name=l68 sig_type=std_logic lab=VVDD}
T {equal loads on oa and ob} 1520 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 740 0 0 {name=MIrst_n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 710 0 1 {name=l69 sig_type=std_logic lab=grstb}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 740 0 0 {name=l71 sig_type=std_logic lab=GRST}
C {devices/lab_pin.sym} 1920 740 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {minimum} 1860 785 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 960 0 0 {name=MIrst_p L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 990 0 1 {name=l73 sig_type=std_logic lab=grstb}
C {devices/lab_pin.sym} 220 930 0 1 {name=l74 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 180 960 0 0 {name=l75 sig_type=std_logic lab=GRST}
C {devices/lab_pin.sym} 220 960 0 1 {name=l76 sig_type=std_logic lab=VVDD}
T {minimum} 160 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 960 0 0 {name=MGq_na L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 930 0 1 {name=l77 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 560 990 0 1 {name=l78 sig_type=std_logic lab=gq_x}
C {devices/lab_pin.sym} 520 960 0 0 {name=l79 sig_type=std_logic lab=obn}
C {devices/lab_pin.sym} 560 960 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {output latch, set by ob} 500 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 960 0 0 {name=MGq_nb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 930 0 1 {name=l81 sig_type=std_logic lab=gq_x}
C {devices/lab_pin.sym} 900 990 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 960 0 0 {name=l83 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 900 960 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {output latch, set by ob} 840 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 960 0 0 {name=MGq_pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 990 0 1 {name=l85 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l86 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1200 960 0 0 {name=l87 sig_type=std_logic lab=obn}
C {devices/lab_pin.sym} 1240 960 0 1 {name=l88 sig_type=std_logic lab=VVDD}
T {output latch, set by ob} 1180 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 960 0 0 {name=MGq_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 990 0 1 {name=l89 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l90 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1540 960 0 0 {name=l91 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l92 sig_type=std_logic lab=VVDD}
T {output latch, set by ob} 1520 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 960 0 0 {name=MGqb_na L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l93 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 1920 990 0 1 {name=l94 sig_type=std_logic lab=gqb_x1}
C {devices/lab_pin.sym} 1880 960 0 0 {name=l95 sig_type=std_logic lab=oan}
C {devices/lab_pin.sym} 1920 960 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {output latch, reset by oa or GRST} 1860 1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1180 0 0 {name=MGqb_nb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l97 sig_type=std_logic lab=gqb_x1}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l98 sig_type=std_logic lab=gqb_x2}
C {devices/lab_pin.sym} 180 1180 0 0 {name=l99 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {output latch, reset by oa or GRST} 160 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1180 0 0 {name=MGqb_nc L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1150 0 1 {name=l101 sig_type=std_logic lab=gqb_x2}
C {devices/lab_pin.sym} 560 1210 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l103 sig_type=std_logic lab=grstb}
C {devices/lab_pin.sym} 560 1180 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {output latch, reset by oa or GRST} 500 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1180 0 0 {name=MGqb_pa L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1210 0 1 {name=l105 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l106 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 860 1180 0 0 {name=l107 sig_type=std_logic lab=oan}
C {devices/lab_pin.sym} 900 1180 0 1 {name=l108 sig_type=std_logic lab=VVDD}
T {output latch, reset by oa or GRST} 840 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1180 0 0 {name=MGqb_pb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1210 0 1 {name=l109 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 1240 1150 0 1 {name=l110 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1200 1180 0 0 {name=l111 sig_type=std_logic lab=ql}
C {devices/lab_pin.sym} 1240 1180 0 1 {name=l112 sig_type=std_logic lab=VVDD}
T {output latch, reset by oa or GRST} 1180 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1180 0 0 {name=MGqb_pc L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1210 0 1 {name=l113 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 1580 1150 0 1 {name=l114 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l115 sig_type=std_logic lab=grstb}
C {devices/lab_pin.sym} 1580 1180 0 1 {name=l116 sig_type=std_logic lab=VVDD}
T {output latch, reset by oa or GRST} 1520 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1180 0 0 {name=MIout_n L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1150 0 1 {name=l117 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1920 1210 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 1180 0 0 {name=l119 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 1920 1180 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {drives the isolation gate and wire} 1860 1225 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MIout_p L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l121 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l122 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l123 sig_type=std_logic lab=qlb}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l124 sig_type=std_logic lab=VVDD}
T {drives the isolation gate and wire} 160 1445 0 0 0.16 0.16 {}
