* Reference for make schematic-match: netlist/iso.spice of commit 5ed73d8, before the schematic was redrawn
.subckt iso ISO_N SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13 SA14 SA15 BUSYG ACC Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
+ Q10 Q11 Q12 Q13 Q14 Q15 BUSY PDIS VDD VSS
*.PININFO ISO_N:I SA0:I SA1:I SA2:I SA3:I SA4:I SA5:I SA6:I SA7:I SA8:I SA9:I SA10:I SA11:I SA12:I SA13:I SA14:I SA15:I BUSYG:I
*+ ACC:I Q0:O Q1:O Q2:O Q3:O Q4:O Q5:O Q6:O Q7:O Q8:O Q9:O Q10:O Q11:O Q12:O Q13:O Q14:O Q15:O BUSY:O PDIS:O VDD:B VSS:B
XQ0 SA0 ISO_N Q0 VDD VSS iso_and2
XQ1 SA1 ISO_N Q1 VDD VSS iso_and2
XQ2 SA2 ISO_N Q2 VDD VSS iso_and2
XQ3 SA3 ISO_N Q3 VDD VSS iso_and2
XQ4 SA4 ISO_N Q4 VDD VSS iso_and2
XQ5 SA5 ISO_N Q5 VDD VSS iso_and2
XQ6 SA6 ISO_N Q6 VDD VSS iso_and2
XQ7 SA7 ISO_N Q7 VDD VSS iso_and2
XQ8 SA8 ISO_N Q8 VDD VSS iso_and2
XQ9 SA9 ISO_N Q9 VDD VSS iso_and2
XQ10 SA10 ISO_N Q10 VDD VSS iso_and2
XQ11 SA11 ISO_N Q11 VDD VSS iso_and2
XQ12 SA12 ISO_N Q12 VDD VSS iso_and2
XQ13 SA13 ISO_N Q13 VDD VSS iso_and2
XQ14 SA14 ISO_N Q14 VDD VSS iso_and2
XQ15 SA15 ISO_N Q15 VDD VSS iso_and2
XBUSY BUSYG ISO_N BUSY VDD VSS iso_and2
XPDIS ACC ISO_N PDIS VDD VSS iso_nand2
.ends

* expanding   symbol:  iso_and2/iso_and2.sym # of pins=5
** sym_path: cells/iso_and2/iso_and2.sym
* iso_and2 is a leaf of its own, defined once in netlist/iso_and2.spice

* expanding   symbol:  iso_nand2/iso_nand2.sym # of pins=5
** sym_path: cells/iso_nand2/iso_nand2.sym
* iso_nand2 is a leaf of its own, defined once in netlist/iso_nand2.spice
