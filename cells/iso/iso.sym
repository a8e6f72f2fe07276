v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 780 80 780 {}
L 4 -80 -20 -80 780 {}
L 4 80 -20 80 780 {}
T {@symname} -40 784 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {ISO_N} -75 -6 0 0 0.18 0.18 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ISO_N dir=in}
L 4 -100 20 -80 20 {}
T {SA0} -75 14 0 0 0.18 0.18 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SA0 dir=in}
L 4 -100 40 -80 40 {}
T {SA1} -75 34 0 0 0.18 0.18 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SA1 dir=in}
L 4 -100 60 -80 60 {}
T {SA2} -75 54 0 0 0.18 0.18 {}
B 5 -102.5 57.5 -97.5 62.5 {name=SA2 dir=in}
L 4 -100 80 -80 80 {}
T {SA3} -75 74 0 0 0.18 0.18 {}
B 5 -102.5 77.5 -97.5 82.5 {name=SA3 dir=in}
L 4 -100 100 -80 100 {}
T {SA4} -75 94 0 0 0.18 0.18 {}
B 5 -102.5 97.5 -97.5 102.5 {name=SA4 dir=in}
L 4 -100 120 -80 120 {}
T {SA5} -75 114 0 0 0.18 0.18 {}
B 5 -102.5 117.5 -97.5 122.5 {name=SA5 dir=in}
L 4 -100 140 -80 140 {}
T {SA6} -75 134 0 0 0.18 0.18 {}
B 5 -102.5 137.5 -97.5 142.5 {name=SA6 dir=in}
L 4 -100 160 -80 160 {}
T {SA7} -75 154 0 0 0.18 0.18 {}
B 5 -102.5 157.5 -97.5 162.5 {name=SA7 dir=in}
L 4 -100 180 -80 180 {}
T {SA8} -75 174 0 0 0.18 0.18 {}
B 5 -102.5 177.5 -97.5 182.5 {name=SA8 dir=in}
L 4 -100 200 -80 200 {}
T {SA9} -75 194 0 0 0.18 0.18 {}
B 5 -102.5 197.5 -97.5 202.5 {name=SA9 dir=in}
L 4 -100 220 -80 220 {}
T {SA10} -75 214 0 0 0.18 0.18 {}
B 5 -102.5 217.5 -97.5 222.5 {name=SA10 dir=in}
L 4 -100 240 -80 240 {}
T {SA11} -75 234 0 0 0.18 0.18 {}
B 5 -102.5 237.5 -97.5 242.5 {name=SA11 dir=in}
L 4 -100 260 -80 260 {}
T {SA12} -75 254 0 0 0.18 0.18 {}
B 5 -102.5 257.5 -97.5 262.5 {name=SA12 dir=in}
L 4 -100 280 -80 280 {}
T {SA13} -75 274 0 0 0.18 0.18 {}
B 5 -102.5 277.5 -97.5 282.5 {name=SA13 dir=in}
L 4 -100 300 -80 300 {}
T {SA14} -75 294 0 0 0.18 0.18 {}
B 5 -102.5 297.5 -97.5 302.5 {name=SA14 dir=in}
L 4 -100 320 -80 320 {}
T {SA15} -75 314 0 0 0.18 0.18 {}
B 5 -102.5 317.5 -97.5 322.5 {name=SA15 dir=in}
L 4 -100 340 -80 340 {}
T {BUSYG} -75 334 0 0 0.18 0.18 {}
B 5 -102.5 337.5 -97.5 342.5 {name=BUSYG dir=in}
L 4 -100 360 -80 360 {}
T {ACC} -75 354 0 0 0.18 0.18 {}
B 5 -102.5 357.5 -97.5 362.5 {name=ACC dir=in}
L 4 -100 380 -80 380 {}
T {Q0} -75 374 0 0 0.18 0.18 {}
B 5 -102.5 377.5 -97.5 382.5 {name=Q0 dir=out}
L 4 -100 400 -80 400 {}
T {Q1} -75 394 0 0 0.18 0.18 {}
B 5 -102.5 397.5 -97.5 402.5 {name=Q1 dir=out}
L 4 -100 420 -80 420 {}
T {Q2} -75 414 0 0 0.18 0.18 {}
B 5 -102.5 417.5 -97.5 422.5 {name=Q2 dir=out}
L 4 -100 440 -80 440 {}
T {Q3} -75 434 0 0 0.18 0.18 {}
B 5 -102.5 437.5 -97.5 442.5 {name=Q3 dir=out}
L 4 -100 460 -80 460 {}
T {Q4} -75 454 0 0 0.18 0.18 {}
B 5 -102.5 457.5 -97.5 462.5 {name=Q4 dir=out}
L 4 -100 480 -80 480 {}
T {Q5} -75 474 0 0 0.18 0.18 {}
B 5 -102.5 477.5 -97.5 482.5 {name=Q5 dir=out}
L 4 -100 500 -80 500 {}
T {Q6} -75 494 0 0 0.18 0.18 {}
B 5 -102.5 497.5 -97.5 502.5 {name=Q6 dir=out}
L 4 -100 520 -80 520 {}
T {Q7} -75 514 0 0 0.18 0.18 {}
B 5 -102.5 517.5 -97.5 522.5 {name=Q7 dir=out}
L 4 -100 540 -80 540 {}
T {Q8} -75 534 0 0 0.18 0.18 {}
B 5 -102.5 537.5 -97.5 542.5 {name=Q8 dir=out}
L 4 -100 560 -80 560 {}
T {Q9} -75 554 0 0 0.18 0.18 {}
B 5 -102.5 557.5 -97.5 562.5 {name=Q9 dir=out}
L 4 -100 580 -80 580 {}
T {Q10} -75 574 0 0 0.18 0.18 {}
B 5 -102.5 577.5 -97.5 582.5 {name=Q10 dir=out}
L 4 -100 600 -80 600 {}
T {Q11} -75 594 0 0 0.18 0.18 {}
B 5 -102.5 597.5 -97.5 602.5 {name=Q11 dir=out}
L 4 -100 620 -80 620 {}
T {Q12} -75 614 0 0 0.18 0.18 {}
B 5 -102.5 617.5 -97.5 622.5 {name=Q12 dir=out}
L 4 -100 640 -80 640 {}
T {Q13} -75 634 0 0 0.18 0.18 {}
B 5 -102.5 637.5 -97.5 642.5 {name=Q13 dir=out}
L 4 -100 660 -80 660 {}
T {Q14} -75 654 0 0 0.18 0.18 {}
B 5 -102.5 657.5 -97.5 662.5 {name=Q14 dir=out}
L 4 -100 680 -80 680 {}
T {Q15} -75 674 0 0 0.18 0.18 {}
B 5 -102.5 677.5 -97.5 682.5 {name=Q15 dir=out}
L 4 -100 700 -80 700 {}
T {BUSY} -75 694 0 0 0.18 0.18 {}
B 5 -102.5 697.5 -97.5 702.5 {name=BUSY dir=out}
L 4 -100 720 -80 720 {}
T {PDIS} -75 714 0 0 0.18 0.18 {}
B 5 -102.5 717.5 -97.5 722.5 {name=PDIS dir=out}
L 4 -100 740 -80 740 {}
T {VDD} -75 734 0 0 0.18 0.18 {}
B 5 -102.5 737.5 -97.5 742.5 {name=VDD dir=inout}
L 4 -100 760 -80 760 {}
T {VSS} -75 754 0 0 0.18 0.18 {}
B 5 -102.5 757.5 -97.5 762.5 {name=VSS dir=inout}
