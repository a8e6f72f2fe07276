v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dec.sch: row decoder and wordline drivers} 0 -1360 0 0 0.4 0.4 {}
T {Two 2:4 predecoders (A1:A0 and A3:A2), a NAND3 a row with WLEN nearest the output, and a WL driver.} 0 -1300 0 0 0.22 0.22 {}
T {A1:A0} 330 -810 0 0 0.2 0.2 {}
T {A3:A2} 330 -450 0 0 0.2 0.2 {}
T {row gates: sizes in dec_nand3} 1380 -480 0 0 0.2 0.2 {}
T {WL drivers: sizes
in dec_wldrv} 1660 -500 0 0 0.2 0.2 {}
N 0 -1200 60 -1200 {}
N 0 -1160 60 -1160 {}
N 200 -930 300 -930 {}
N 200 -910 300 -910 {}
N 200 -890 300 -890 {}
N 200 -870 300 -870 {}
N 200 -570 300 -570 {}
N 200 -550 300 -550 {}
N 200 -530 300 -530 {}
N 200 -510 300 -510 {}
N 500 -930 1180 -930 {}
N 500 -910 1140 -910 {}
N 500 -890 1100 -890 {}
N 500 -870 1060 -870 {}
N 500 -570 1000 -570 {}
N 500 -550 960 -550 {}
N 500 -530 920 -530 {}
N 500 -510 880 -510 {}
N 600 -1040 1240 -1040 {}
N 880 -510 880 1590 {}
N 880 1590 880 1750 {}
N 880 1590 1380 1590 {}
N 880 1750 880 1910 {}
N 880 1750 1380 1750 {}
N 880 1910 880 2070 {}
N 880 1910 1380 1910 {}
N 880 2070 1380 2070 {}
N 920 -530 920 950 {}
N 920 950 920 1110 {}
N 920 950 1380 950 {}
N 920 1110 920 1270 {}
N 920 1110 1380 1110 {}
N 920 1270 920 1430 {}
N 920 1270 1380 1270 {}
N 920 1430 1380 1430 {}
N 960 -550 960 310 {}
N 960 310 960 470 {}
N 960 310 1380 310 {}
N 960 470 960 630 {}
N 960 470 1380 470 {}
N 960 630 960 790 {}
N 960 630 1380 630 {}
N 960 790 1380 790 {}
N 1000 -570 1000 -330 {}
N 1000 -330 1000 -170 {}
N 1000 -330 1380 -330 {}
N 1000 -170 1000 -10 {}
N 1000 -170 1380 -170 {}
N 1000 -10 1000 150 {}
N 1000 -10 1380 -10 {}
N 1000 150 1380 150 {}
N 1060 -870 1060 120 {}
N 1060 120 1060 760 {}
N 1060 120 1380 120 {}
N 1060 760 1060 1400 {}
N 1060 760 1380 760 {}
N 1060 1400 1060 2040 {}
N 1060 1400 1380 1400 {}
N 1060 2040 1380 2040 {}
N 1100 -890 1100 -40 {}
N 1100 -40 1100 600 {}
N 1100 -40 1380 -40 {}
N 1100 600 1100 1240 {}
N 1100 600 1380 600 {}
N 1100 1240 1100 1880 {}
N 1100 1240 1380 1240 {}
N 1100 1880 1380 1880 {}
N 1140 -910 1140 -200 {}
N 1140 -200 1140 440 {}
N 1140 -200 1380 -200 {}
N 1140 440 1140 1080 {}
N 1140 440 1380 440 {}
N 1140 1080 1140 1720 {}
N 1140 1080 1380 1080 {}
N 1140 1720 1380 1720 {}
N 1180 -930 1180 -360 {}
N 1180 -360 1180 280 {}
N 1180 -360 1380 -360 {}
N 1180 280 1180 920 {}
N 1180 280 1380 280 {}
N 1180 920 1180 1560 {}
N 1180 920 1380 920 {}
N 1180 1560 1380 1560 {}
N 1240 -1040 1240 -390 {}
N 1240 -390 1240 -230 {}
N 1240 -390 1380 -390 {}
N 1240 -230 1240 -70 {}
N 1240 -230 1380 -230 {}
N 1240 -70 1240 90 {}
N 1240 -70 1380 -70 {}
N 1240 90 1240 250 {}
N 1240 90 1380 90 {}
N 1240 250 1240 410 {}
N 1240 250 1380 250 {}
N 1240 410 1240 570 {}
N 1240 410 1380 410 {}
N 1240 570 1240 730 {}
N 1240 570 1380 570 {}
N 1240 730 1240 890 {}
N 1240 730 1380 730 {}
N 1240 890 1240 1050 {}
N 1240 890 1380 890 {}
N 1240 1050 1240 1210 {}
N 1240 1050 1380 1050 {}
N 1240 1210 1240 1370 {}
N 1240 1210 1380 1210 {}
N 1240 1370 1240 1530 {}
N 1240 1370 1380 1370 {}
N 1240 1530 1240 1690 {}
N 1240 1530 1380 1530 {}
N 1240 1690 1240 1850 {}
N 1240 1690 1380 1690 {}
N 1240 1850 1240 2010 {}
N 1240 1850 1380 1850 {}
N 1240 2010 1380 2010 {}
N 1500 -360 1640 -360 {}
N 1500 -200 1640 -200 {}
N 1500 -40 1640 -40 {}
N 1500 120 1640 120 {}
N 1500 280 1640 280 {}
N 1500 440 1640 440 {}
N 1500 600 1640 600 {}
N 1500 760 1640 760 {}
N 1500 920 1640 920 {}
N 1500 1080 1640 1080 {}
N 1500 1240 1640 1240 {}
N 1500 1400 1640 1400 {}
N 1500 1560 1640 1560 {}
N 1500 1720 1640 1720 {}
N 1500 1880 1640 1880 {}
N 1500 2040 1640 2040 {}
N 1760 -360 1840 -360 {}
N 1760 -200 1840 -200 {}
N 1760 -40 1840 -40 {}
N 1760 120 1840 120 {}
N 1760 280 1840 280 {}
N 1760 440 1840 440 {}
N 1760 600 1840 600 {}
N 1760 760 1840 760 {}
N 1760 920 1840 920 {}
N 1760 1080 1840 1080 {}
N 1760 1240 1840 1240 {}
N 1760 1400 1840 1400 {}
N 1760 1560 1840 1560 {}
N 1760 1720 1840 1720 {}
N 1760 1880 1840 1880 {}
N 1760 2040 1840 2040 {}
C {devices/iopin.sym} 0 -1200 0 1 {name=p1 lab=VVDD}
C {devices/lab_pin.sym} 60 -1200 0 1 {name=l1 sig_type=std_logic lab=VVDD}
C {devices/iopin.sym} 0 -1160 0 1 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 60 -1160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {dec_predec/dec_predec.sym} 400 -900 0 0 {name=Xlow}
C {devices/ipin.sym} 200 -930 0 0 {name=p3 lab=A0}
C {devices/ipin.sym} 200 -910 0 0 {name=p4 lab=AB0}
C {devices/ipin.sym} 200 -890 0 0 {name=p5 lab=A1}
C {devices/ipin.sym} 200 -870 0 0 {name=p6 lab=AB1}
C {devices/lab_pin.sym} 400 -970 3 0 {name=l3 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 400 -830 1 0 {name=l4 sig_type=std_logic lab=VSS}
C {dec_predec/dec_predec.sym} 400 -540 0 0 {name=Xhigh}
C {devices/ipin.sym} 200 -570 0 0 {name=p7 lab=A2}
C {devices/ipin.sym} 200 -550 0 0 {name=p8 lab=AB2}
C {devices/ipin.sym} 200 -530 0 0 {name=p9 lab=A3}
C {devices/ipin.sym} 200 -510 0 0 {name=p10 lab=AB3}
C {devices/lab_pin.sym} 400 -610 3 0 {name=l5 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 400 -470 1 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 600 -1040 0 0 {name=p11 lab=WLEN}
C {dec_nand3/dec_nand3.sym} 1440 -360 0 0 {name=Xrow0}
C {dec_wldrv/dec_wldrv.sym} 1700 -360 0 0 {name=Xdrv0}
C {devices/opin.sym} 1840 -360 0 0 {name=p12 lab=WL0}
C {devices/lab_pin.sym} 1430 -410 0 0 {name=l7 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 -310 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -410 0 0 {name=l9 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 -310 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 -200 0 0 {name=Xrow1}
C {dec_wldrv/dec_wldrv.sym} 1700 -200 0 0 {name=Xdrv1}
C {devices/opin.sym} 1840 -200 0 0 {name=p13 lab=WL1}
C {devices/lab_pin.sym} 1430 -250 0 0 {name=l11 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 -150 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l13 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 -40 0 0 {name=Xrow2}
C {dec_wldrv/dec_wldrv.sym} 1700 -40 0 0 {name=Xdrv2}
C {devices/opin.sym} 1840 -40 0 0 {name=p14 lab=WL2}
C {devices/lab_pin.sym} 1430 -90 0 0 {name=l15 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 10 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -90 0 0 {name=l17 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 120 0 0 {name=Xrow3}
C {dec_wldrv/dec_wldrv.sym} 1700 120 0 0 {name=Xdrv3}
C {devices/opin.sym} 1840 120 0 0 {name=p15 lab=WL3}
C {devices/lab_pin.sym} 1430 70 0 0 {name=l19 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 170 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l21 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 280 0 0 {name=Xrow4}
C {dec_wldrv/dec_wldrv.sym} 1700 280 0 0 {name=Xdrv4}
C {devices/opin.sym} 1840 280 0 0 {name=p16 lab=WL4}
C {devices/lab_pin.sym} 1430 230 0 0 {name=l23 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 330 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l25 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 440 0 0 {name=Xrow5}
C {dec_wldrv/dec_wldrv.sym} 1700 440 0 0 {name=Xdrv5}
C {devices/opin.sym} 1840 440 0 0 {name=p17 lab=WL5}
C {devices/lab_pin.sym} 1430 390 0 0 {name=l27 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 490 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 390 0 0 {name=l29 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 490 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 600 0 0 {name=Xrow6}
C {dec_wldrv/dec_wldrv.sym} 1700 600 0 0 {name=Xdrv6}
C {devices/opin.sym} 1840 600 0 0 {name=p18 lab=WL6}
C {devices/lab_pin.sym} 1430 550 0 0 {name=l31 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 650 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l33 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 650 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 760 0 0 {name=Xrow7}
C {dec_wldrv/dec_wldrv.sym} 1700 760 0 0 {name=Xdrv7}
C {devices/opin.sym} 1840 760 0 0 {name=p19 lab=WL7}
C {devices/lab_pin.sym} 1430 710 0 0 {name=l35 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 810 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 710 0 0 {name=l37 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 920 0 0 {name=Xrow8}
C {dec_wldrv/dec_wldrv.sym} 1700 920 0 0 {name=Xdrv8}
C {devices/opin.sym} 1840 920 0 0 {name=p20 lab=WL8}
C {devices/lab_pin.sym} 1430 870 0 0 {name=l39 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 970 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l41 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 970 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 1080 0 0 {name=Xrow9}
C {dec_wldrv/dec_wldrv.sym} 1700 1080 0 0 {name=Xdrv9}
C {devices/opin.sym} 1840 1080 0 0 {name=p21 lab=WL9}
C {devices/lab_pin.sym} 1430 1030 0 0 {name=l43 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 1130 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l45 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 1240 0 0 {name=Xrow10}
C {dec_wldrv/dec_wldrv.sym} 1700 1240 0 0 {name=Xdrv10}
C {devices/opin.sym} 1840 1240 0 0 {name=p22 lab=WL10}
C {devices/lab_pin.sym} 1430 1190 0 0 {name=l47 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 1290 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1190 0 0 {name=l49 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 1290 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 1400 0 0 {name=Xrow11}
C {dec_wldrv/dec_wldrv.sym} 1700 1400 0 0 {name=Xdrv11}
C {devices/opin.sym} 1840 1400 0 0 {name=p23 lab=WL11}
C {devices/lab_pin.sym} 1430 1350 0 0 {name=l51 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 1450 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1350 0 0 {name=l53 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 1450 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 1560 0 0 {name=Xrow12}
C {dec_wldrv/dec_wldrv.sym} 1700 1560 0 0 {name=Xdrv12}
C {devices/opin.sym} 1840 1560 0 0 {name=p24 lab=WL12}
C {devices/lab_pin.sym} 1430 1510 0 0 {name=l55 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 1610 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1510 0 0 {name=l57 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 1610 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 1720 0 0 {name=Xrow13}
C {dec_wldrv/dec_wldrv.sym} 1700 1720 0 0 {name=Xdrv13}
C {devices/opin.sym} 1840 1720 0 0 {name=p25 lab=WL13}
C {devices/lab_pin.sym} 1430 1670 0 0 {name=l59 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 1770 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l61 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 1770 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 1880 0 0 {name=Xrow14}
C {dec_wldrv/dec_wldrv.sym} 1700 1880 0 0 {name=Xdrv14}
C {devices/opin.sym} 1840 1880 0 0 {name=p26 lab=WL14}
C {devices/lab_pin.sym} 1430 1830 0 0 {name=l63 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 1930 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1830 0 0 {name=l65 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 1930 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {dec_nand3/dec_nand3.sym} 1440 2040 0 0 {name=Xrow15}
C {dec_wldrv/dec_wldrv.sym} 1700 2040 0 0 {name=Xdrv15}
C {devices/opin.sym} 1840 2040 0 0 {name=p27 lab=WL15}
C {devices/lab_pin.sym} 1430 1990 0 0 {name=l67 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1430 2090 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1990 0 0 {name=l69 sig_type=std_logic lab=VVDD}
C {devices/lab_pin.sym} 1700 2090 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 -930 3 0 {name=l71 sig_type=std_logic lab=pl0}
C {devices/lab_wire.sym} 1000 -570 3 0 {name=l72 sig_type=std_logic lab=ph0}
C {devices/lab_wire.sym} 1140 -910 3 0 {name=l73 sig_type=std_logic lab=pl1}
C {devices/lab_wire.sym} 960 -550 3 0 {name=l74 sig_type=std_logic lab=ph1}
C {devices/lab_wire.sym} 1100 -890 3 0 {name=l75 sig_type=std_logic lab=pl2}
C {devices/lab_wire.sym} 920 -530 3 0 {name=l76 sig_type=std_logic lab=ph2}
C {devices/lab_wire.sym} 1060 -870 3 0 {name=l77 sig_type=std_logic lab=pl3}
C {devices/lab_wire.sym} 880 -510 3 0 {name=l78 sig_type=std_logic lab=ph3}
