v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iso.sch: output isolation and predischarge gate} 0 -420 0 0 0.4 0.4 {}
T {ISO_N low holds Q0 to Q15 and BUSY low and PDIS high while VVDD is off. The sense amplifier
outputs, BUSYG and ACC come from the VVDD domain and may float then.} 0 -360 0 0 0.22 0.22 {}
N 0 -200 200 -200 {}
N 0 -120 60 -120 {}
N 0 -80 60 -80 {}
N 200 -200 200 20 {}
N 200 -200 800 -200 {}
N 200 20 200 160 {}
N 200 20 380 20 {}
N 200 160 200 300 {}
N 200 160 380 160 {}
N 200 300 200 440 {}
N 200 300 380 300 {}
N 200 440 200 580 {}
N 200 440 380 440 {}
N 200 580 200 720 {}
N 200 580 380 580 {}
N 200 720 200 860 {}
N 200 720 380 720 {}
N 200 860 200 1000 {}
N 200 860 380 860 {}
N 200 1000 200 1140 {}
N 200 1000 380 1000 {}
N 200 1140 380 1140 {}
N 280 -20 380 -20 {}
N 280 120 380 120 {}
N 280 260 380 260 {}
N 280 400 380 400 {}
N 280 540 380 540 {}
N 280 680 380 680 {}
N 280 820 380 820 {}
N 280 960 380 960 {}
N 280 1100 380 1100 {}
N 500 0 580 0 {}
N 500 140 580 140 {}
N 500 280 580 280 {}
N 500 420 580 420 {}
N 500 560 580 560 {}
N 500 700 580 700 {}
N 500 840 580 840 {}
N 500 980 580 980 {}
N 500 1120 580 1120 {}
N 800 -200 800 20 {}
N 800 20 800 160 {}
N 800 20 980 20 {}
N 800 160 800 300 {}
N 800 160 980 160 {}
N 800 300 800 440 {}
N 800 300 980 300 {}
N 800 440 800 580 {}
N 800 440 980 440 {}
N 800 580 800 720 {}
N 800 580 980 580 {}
N 800 720 800 860 {}
N 800 720 980 720 {}
N 800 860 800 1000 {}
N 800 860 980 860 {}
N 800 1000 800 1140 {}
N 800 1000 980 1000 {}
N 800 1140 980 1140 {}
N 880 -20 980 -20 {}
N 880 120 980 120 {}
N 880 260 980 260 {}
N 880 400 980 400 {}
N 880 540 980 540 {}
N 880 680 980 680 {}
N 880 820 980 820 {}
N 880 960 980 960 {}
N 880 1100 980 1100 {}
N 1100 0 1180 0 {}
N 1100 140 1180 140 {}
N 1100 280 1180 280 {}
N 1100 420 1180 420 {}
N 1100 560 1180 560 {}
N 1100 700 1180 700 {}
N 1100 840 1180 840 {}
N 1100 980 1180 980 {}
N 1100 1120 1180 1120 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=ISO_N}
C {devices/iopin.sym} 0 -120 0 1 {name=p2 lab=VDD}
C {devices/iopin.sym} 0 -80 0 1 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 60 -120 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -80 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 440 0 0 0 {name=XQ0}
C {devices/ipin.sym} 280 -20 0 0 {name=p4 lab=SA0}
C {devices/opin.sym} 580 0 0 0 {name=p5 lab=Q0}
C {devices/lab_pin.sym} 430 -50 3 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 50 1 0 {name=l4 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 440 140 0 0 {name=XQ1}
C {devices/ipin.sym} 280 120 0 0 {name=p6 lab=SA1}
C {devices/opin.sym} 580 140 0 0 {name=p7 lab=Q1}
C {devices/lab_pin.sym} 430 90 3 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 190 1 0 {name=l6 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 440 280 0 0 {name=XQ2}
C {devices/ipin.sym} 280 260 0 0 {name=p8 lab=SA2}
C {devices/opin.sym} 580 280 0 0 {name=p9 lab=Q2}
C {devices/lab_pin.sym} 430 230 3 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 330 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 440 420 0 0 {name=XQ3}
C {devices/ipin.sym} 280 400 0 0 {name=p10 lab=SA3}
C {devices/opin.sym} 580 420 0 0 {name=p11 lab=Q3}
C {devices/lab_pin.sym} 430 370 3 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 470 1 0 {name=l10 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 440 560 0 0 {name=XQ4}
C {devices/ipin.sym} 280 540 0 0 {name=p12 lab=SA4}
C {devices/opin.sym} 580 560 0 0 {name=p13 lab=Q4}
C {devices/lab_pin.sym} 430 510 3 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 610 1 0 {name=l12 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 440 700 0 0 {name=XQ5}
C {devices/ipin.sym} 280 680 0 0 {name=p14 lab=SA5}
C {devices/opin.sym} 580 700 0 0 {name=p15 lab=Q5}
C {devices/lab_pin.sym} 430 650 3 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 750 1 0 {name=l14 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 440 840 0 0 {name=XQ6}
C {devices/ipin.sym} 280 820 0 0 {name=p16 lab=SA6}
C {devices/opin.sym} 580 840 0 0 {name=p17 lab=Q6}
C {devices/lab_pin.sym} 430 790 3 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 890 1 0 {name=l16 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 440 980 0 0 {name=XQ7}
C {devices/ipin.sym} 280 960 0 0 {name=p18 lab=SA7}
C {devices/opin.sym} 580 980 0 0 {name=p19 lab=Q7}
C {devices/lab_pin.sym} 430 930 3 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 1030 1 0 {name=l18 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 440 1120 0 0 {name=XBUSY}
C {devices/ipin.sym} 280 1100 0 0 {name=p20 lab=BUSYG}
C {devices/opin.sym} 580 1120 0 0 {name=p21 lab=BUSY}
C {devices/lab_pin.sym} 430 1070 3 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 1170 1 0 {name=l20 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1040 0 0 0 {name=XQ8}
C {devices/ipin.sym} 880 -20 0 0 {name=p22 lab=SA8}
C {devices/opin.sym} 1180 0 0 0 {name=p23 lab=Q8}
C {devices/lab_pin.sym} 1030 -50 3 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 50 1 0 {name=l22 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1040 140 0 0 {name=XQ9}
C {devices/ipin.sym} 880 120 0 0 {name=p24 lab=SA9}
C {devices/opin.sym} 1180 140 0 0 {name=p25 lab=Q9}
C {devices/lab_pin.sym} 1030 90 3 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 190 1 0 {name=l24 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1040 280 0 0 {name=XQ10}
C {devices/ipin.sym} 880 260 0 0 {name=p26 lab=SA10}
C {devices/opin.sym} 1180 280 0 0 {name=p27 lab=Q10}
C {devices/lab_pin.sym} 1030 230 3 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 330 1 0 {name=l26 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1040 420 0 0 {name=XQ11}
C {devices/ipin.sym} 880 400 0 0 {name=p28 lab=SA11}
C {devices/opin.sym} 1180 420 0 0 {name=p29 lab=Q11}
C {devices/lab_pin.sym} 1030 370 3 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 470 1 0 {name=l28 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1040 560 0 0 {name=XQ12}
C {devices/ipin.sym} 880 540 0 0 {name=p30 lab=SA12}
C {devices/opin.sym} 1180 560 0 0 {name=p31 lab=Q12}
C {devices/lab_pin.sym} 1030 510 3 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 610 1 0 {name=l30 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1040 700 0 0 {name=XQ13}
C {devices/ipin.sym} 880 680 0 0 {name=p32 lab=SA13}
C {devices/opin.sym} 1180 700 0 0 {name=p33 lab=Q13}
C {devices/lab_pin.sym} 1030 650 3 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 750 1 0 {name=l32 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1040 840 0 0 {name=XQ14}
C {devices/ipin.sym} 880 820 0 0 {name=p34 lab=SA14}
C {devices/opin.sym} 1180 840 0 0 {name=p35 lab=Q14}
C {devices/lab_pin.sym} 1030 790 3 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 890 1 0 {name=l34 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1040 980 0 0 {name=XQ15}
C {devices/ipin.sym} 880 960 0 0 {name=p36 lab=SA15}
C {devices/opin.sym} 1180 980 0 0 {name=p37 lab=Q15}
C {devices/lab_pin.sym} 1030 930 3 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 1030 1 0 {name=l36 sig_type=std_logic lab=VSS}
C {iso_nand2/iso_nand2.sym} 1040 1120 0 0 {name=XPDIS}
C {devices/ipin.sym} 880 1100 0 0 {name=p38 lab=ACC}
C {devices/opin.sym} 1180 1120 0 0 {name=p39 lab=PDIS}
C {devices/lab_pin.sym} 1030 1070 3 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1030 1170 1 0 {name=l38 sig_type=std_logic lab=VSS}
