v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iso.sch: output isolation and predischarge gate} 40 -620 0 0 0.4 0.4 {}
C {devices/ipin.sym} 60 -560 0 0 {name=p1 lab=ISO_N}
C {devices/ipin.sym} 60 -530 0 0 {name=p2 lab=SA0}
C {devices/ipin.sym} 60 -500 0 0 {name=p3 lab=SA1}
C {devices/ipin.sym} 60 -470 0 0 {name=p4 lab=SA2}
C {devices/ipin.sym} 60 -440 0 0 {name=p5 lab=SA3}
C {devices/ipin.sym} 60 -410 0 0 {name=p6 lab=SA4}
C {devices/ipin.sym} 60 -380 0 0 {name=p7 lab=SA5}
C {devices/ipin.sym} 60 -350 0 0 {name=p8 lab=SA6}
C {devices/ipin.sym} 60 -320 0 0 {name=p9 lab=SA7}
C {devices/ipin.sym} 60 -290 0 0 {name=p10 lab=SA8}
C {devices/ipin.sym} 60 -260 0 0 {name=p11 lab=SA9}
C {devices/ipin.sym} 60 -230 0 0 {name=p12 lab=SA10}
C {devices/ipin.sym} 60 -200 0 0 {name=p13 lab=SA11}
C {devices/ipin.sym} 60 -170 0 0 {name=p14 lab=SA12}
C {devices/ipin.sym} 60 -140 0 0 {name=p15 lab=SA13}
C {devices/ipin.sym} 60 -110 0 0 {name=p16 lab=SA14}
C {devices/ipin.sym} 60 -80 0 0 {name=p17 lab=SA15}
C {devices/ipin.sym} 60 -50 0 0 {name=p18 lab=BUSYG}
C {devices/ipin.sym} 60 -20 0 0 {name=p19 lab=ACC}
C {devices/opin.sym} 60 10 0 0 {name=p20 lab=Q0}
C {devices/opin.sym} 60 40 0 0 {name=p21 lab=Q1}
C {devices/opin.sym} 60 70 0 0 {name=p22 lab=Q2}
C {devices/opin.sym} 60 100 0 0 {name=p23 lab=Q3}
C {devices/opin.sym} 60 130 0 0 {name=p24 lab=Q4}
C {devices/opin.sym} 60 160 0 0 {name=p25 lab=Q5}
C {devices/opin.sym} 60 190 0 0 {name=p26 lab=Q6}
C {devices/opin.sym} 60 220 0 0 {name=p27 lab=Q7}
C {devices/opin.sym} 60 250 0 0 {name=p28 lab=Q8}
C {devices/opin.sym} 60 280 0 0 {name=p29 lab=Q9}
C {devices/opin.sym} 60 310 0 0 {name=p30 lab=Q10}
C {devices/opin.sym} 60 340 0 0 {name=p31 lab=Q11}
C {devices/opin.sym} 60 370 0 0 {name=p32 lab=Q12}
C {devices/opin.sym} 60 400 0 0 {name=p33 lab=Q13}
C {devices/opin.sym} 60 430 0 0 {name=p34 lab=Q14}
C {devices/opin.sym} 60 460 0 0 {name=p35 lab=Q15}
C {devices/opin.sym} 60 490 0 0 {name=p36 lab=BUSY}
C {devices/opin.sym} 60 520 0 0 {name=p37 lab=PDIS}
C {devices/iopin.sym} 60 550 0 0 {name=p38 lab=VDD}
C {devices/iopin.sym} 60 580 0 0 {name=p39 lab=VSS}
C {iso_and2/iso_and2.sym} 600 -500 0 0 {name=XQ0}
C {devices/lab_pin.sym} 500 -500 0 0 {name=l1 sig_type=std_logic lab=SA0}
C {devices/lab_pin.sym} 500 -480 0 0 {name=l2 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 500 -460 0 0 {name=l3 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 500 -440 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 900 -500 0 0 {name=XQ1}
C {devices/lab_pin.sym} 800 -500 0 0 {name=l6 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 800 -480 0 0 {name=l7 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 800 -460 0 0 {name=l8 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 800 -440 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -420 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1200 -500 0 0 {name=XQ2}
C {devices/lab_pin.sym} 1100 -500 0 0 {name=l11 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 1100 -480 0 0 {name=l12 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 1100 -460 0 0 {name=l13 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1100 -440 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -420 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1500 -500 0 0 {name=XQ3}
C {devices/lab_pin.sym} 1400 -500 0 0 {name=l16 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 1400 -480 0 0 {name=l17 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 1400 -460 0 0 {name=l18 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 1400 -440 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -420 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 600 -340 0 0 {name=XQ4}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l21 sig_type=std_logic lab=SA4}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l22 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l23 sig_type=std_logic lab=Q4}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 900 -340 0 0 {name=XQ5}
C {devices/lab_pin.sym} 800 -340 0 0 {name=l26 sig_type=std_logic lab=SA5}
C {devices/lab_pin.sym} 800 -320 0 0 {name=l27 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 800 -300 0 0 {name=l28 sig_type=std_logic lab=Q5}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1200 -340 0 0 {name=XQ6}
C {devices/lab_pin.sym} 1100 -340 0 0 {name=l31 sig_type=std_logic lab=SA6}
C {devices/lab_pin.sym} 1100 -320 0 0 {name=l32 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l33 sig_type=std_logic lab=Q6}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -260 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1500 -340 0 0 {name=XQ7}
C {devices/lab_pin.sym} 1400 -340 0 0 {name=l36 sig_type=std_logic lab=SA7}
C {devices/lab_pin.sym} 1400 -320 0 0 {name=l37 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l38 sig_type=std_logic lab=Q7}
C {devices/lab_pin.sym} 1400 -280 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -260 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 600 -180 0 0 {name=XQ8}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l41 sig_type=std_logic lab=SA8}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l42 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l43 sig_type=std_logic lab=Q8}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 900 -180 0 0 {name=XQ9}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l46 sig_type=std_logic lab=SA9}
C {devices/lab_pin.sym} 800 -160 0 0 {name=l47 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 800 -140 0 0 {name=l48 sig_type=std_logic lab=Q9}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1200 -180 0 0 {name=XQ10}
C {devices/lab_pin.sym} 1100 -180 0 0 {name=l51 sig_type=std_logic lab=SA10}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=l52 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 1100 -140 0 0 {name=l53 sig_type=std_logic lab=Q10}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1500 -180 0 0 {name=XQ11}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=l56 sig_type=std_logic lab=SA11}
C {devices/lab_pin.sym} 1400 -160 0 0 {name=l57 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 1400 -140 0 0 {name=l58 sig_type=std_logic lab=Q11}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -100 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 600 -20 0 0 {name=XQ12}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l61 sig_type=std_logic lab=SA12}
C {devices/lab_pin.sym} 500 0 0 0 {name=l62 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 500 20 0 0 {name=l63 sig_type=std_logic lab=Q12}
C {devices/lab_pin.sym} 500 40 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 60 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 900 -20 0 0 {name=XQ13}
C {devices/lab_pin.sym} 800 -20 0 0 {name=l66 sig_type=std_logic lab=SA13}
C {devices/lab_pin.sym} 800 0 0 0 {name=l67 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 800 20 0 0 {name=l68 sig_type=std_logic lab=Q13}
C {devices/lab_pin.sym} 800 40 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 60 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1200 -20 0 0 {name=XQ14}
C {devices/lab_pin.sym} 1100 -20 0 0 {name=l71 sig_type=std_logic lab=SA14}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l72 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 1100 20 0 0 {name=l73 sig_type=std_logic lab=Q14}
C {devices/lab_pin.sym} 1100 40 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 1500 -20 0 0 {name=XQ15}
C {devices/lab_pin.sym} 1400 -20 0 0 {name=l76 sig_type=std_logic lab=SA15}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l77 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 1400 20 0 0 {name=l78 sig_type=std_logic lab=Q15}
C {devices/lab_pin.sym} 1400 40 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {iso_and2/iso_and2.sym} 600 200 0 0 {name=XBUSY}
C {devices/lab_pin.sym} 500 200 0 0 {name=l81 sig_type=std_logic lab=BUSYG}
C {devices/lab_pin.sym} 500 220 0 0 {name=l82 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 500 240 0 0 {name=l83 sig_type=std_logic lab=BUSY}
C {devices/lab_pin.sym} 500 260 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 280 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {XQ0..XQ15, XBUSY: Q and BUSY are 0 while ISO_N is low} 600 320 0 0 0.25 0.25 {}
C {iso_nand2/iso_nand2.sym} 1000 480 0 0 {name=XPDIS}
C {devices/lab_pin.sym} 900 480 0 0 {name=l86 sig_type=std_logic lab=ACC}
C {devices/lab_pin.sym} 900 500 0 0 {name=l87 sig_type=std_logic lab=ISO_N}
C {devices/lab_pin.sym} 900 520 0 0 {name=l88 sig_type=std_logic lab=PDIS}
C {devices/lab_pin.sym} 900 540 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 560 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {XPDIS: predischarge gate, PDIS low only inside an access and with ISO_N high} 1000 600 0 0 0.25 0.25 {}
