v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dec_predec.sch: 2:4 predecoder} 0 -520 0 0 0.4 0.4 {}
T {Pk is high when A1:A0 equals k, and AB0 and AB1 are the complements.} 0 -460 0 0 0.22 0.22 {}
N 0 -380 60 -380 {}
N 0 -340 60 -340 {}
N 0 -260 100 -260 {}
N 0 -230 140 -230 {}
N 0 -200 180 -200 {}
N 0 -170 220 -170 {}
N 100 -260 100 200 {}
N 100 200 100 560 {}
N 100 200 340 200 {}
N 100 560 340 560 {}
N 140 -230 140 20 {}
N 140 20 140 380 {}
N 140 20 340 20 {}
N 140 380 340 380 {}
N 180 -200 180 340 {}
N 180 340 180 520 {}
N 180 340 340 340 {}
N 180 520 340 520 {}
N 220 -170 220 -20 {}
N 220 -20 220 160 {}
N 220 -20 340 -20 {}
N 220 160 340 160 {}
N 460 0 540 0 {}
N 460 180 540 180 {}
N 460 360 540 360 {}
N 460 540 540 540 {}
N 660 0 760 0 {}
N 660 180 760 180 {}
N 660 360 760 360 {}
N 660 540 760 540 {}
C {devices/iopin.sym} 0 -380 0 1 {name=p1 lab=VDD}
C {devices/lab_pin.sym} 60 -380 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 0 -340 0 1 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 60 -340 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 0 -260 0 0 {name=p3 lab=A0}
C {devices/ipin.sym} 0 -230 0 0 {name=p4 lab=AB0}
C {devices/ipin.sym} 0 -200 0 0 {name=p5 lab=A1}
C {devices/ipin.sym} 0 -170 0 0 {name=p6 lab=AB1}
C {dec_nand2/dec_nand2.sym} 400 0 0 0 {name=Xnand0}
C {dec_inv/dec_inv.sym} 600 0 0 0 {name=Xinv0}
C {devices/opin.sym} 760 0 0 0 {name=p7 lab=P0}
C {devices/lab_pin.sym} 390 -50 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 390 50 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 -50 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 50 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {dec_nand2/dec_nand2.sym} 400 180 0 0 {name=Xnand1}
C {dec_inv/dec_inv.sym} 600 180 0 0 {name=Xinv1}
C {devices/opin.sym} 760 180 0 0 {name=p8 lab=P1}
C {devices/lab_pin.sym} 390 130 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 390 230 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 130 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {dec_nand2/dec_nand2.sym} 400 360 0 0 {name=Xnand2}
C {dec_inv/dec_inv.sym} 600 360 0 0 {name=Xinv2}
C {devices/opin.sym} 760 360 0 0 {name=p9 lab=P2}
C {devices/lab_pin.sym} 390 310 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 390 410 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 310 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 410 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {dec_nand2/dec_nand2.sym} 400 540 0 0 {name=Xnand3}
C {dec_inv/dec_inv.sym} 600 540 0 0 {name=Xinv3}
C {devices/opin.sym} 760 540 0 0 {name=p10 lab=P3}
C {devices/lab_pin.sym} 390 490 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 390 590 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 600 490 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 590 0 0 {name=l18 sig_type=std_logic lab=VSS}
