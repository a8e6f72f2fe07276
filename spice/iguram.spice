* ----------------------------------------------------------------------------
* iguram.spice: 256-bit 4T SRAM macro, 16 words of 16 bits
* ----------------------------------------------------------------------------

.subckt iguram CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PD RST_N RDY VDD VSS

* supply meters
* Zero-volt sources split each rail by block, so that a bench can read a
* block's own current (i(v.xdut.vtimer) and so on). On the critical netlist
* they slowed KLU to 18 Newton iterations a time point (4.4 under Sparse 1.3).
* The power and power-down benches therefore solve with Sparse.
vseq     VDD  VDD_SEQ     0
vheader  VDD  VDD_HEADER  0
viso     VDD  VDD_ISO     0
varray   VDD  VDD_ARRAY   0
vtimer   VVDD VVDD_TIMER  0
vdec     VVDD VVDD_DEC    0
vcolumns VVDD VVDD_COLUMN 0

* sequencer and clock gate
xseq    CLK PD CEN RST_N BUSY SLEEP VDIS CLAMP ISO_N GRST RDY GCLK VDD_SEQ VSS iguram_seq

* power switch
xheader VDD_HEADER VVDD SLEEP VDIS VSS header

* input buffers
* Every pin of the gated domain meets a gate first. With VVDD off, a pin held
* high would otherwise feed VVDD through a register's transmission gate.
xbcen   CEN  CENI  VVDD_TIMER VSS inbuf
xbwen   WEN  WENI  VVDD_TIMER VSS inbuf
xba0    A0   A0I   VVDD_TIMER VSS inbuf
xba1    A1   A1I   VVDD_TIMER VSS inbuf
xba2    A2   A2I   VVDD_TIMER VSS inbuf
xba3    A3   A3I   VVDD_TIMER VSS inbuf

xbd0    D0   D0I   VVDD_COLUMN VSS inbuf
xbd1    D1   D1I   VVDD_COLUMN VSS inbuf
xbd2    D2   D2I   VVDD_COLUMN VSS inbuf
xbd3    D3   D3I   VVDD_COLUMN VSS inbuf
xbd4    D4   D4I   VVDD_COLUMN VSS inbuf
xbd5    D5   D5I   VVDD_COLUMN VSS inbuf
xbd6    D6   D6I   VVDD_COLUMN VSS inbuf
xbd7    D7   D7I   VVDD_COLUMN VSS inbuf
xbd8    D8   D8I   VVDD_COLUMN VSS inbuf
xbd9    D9   D9I   VVDD_COLUMN VSS inbuf
xbd10   D10  D10I  VVDD_COLUMN VSS inbuf
xbd11   D11  D11I  VVDD_COLUMN VSS inbuf
xbd12   D12  D12I  VVDD_COLUMN VSS inbuf
xbd13   D13  D13I  VVDD_COLUMN VSS inbuf
xbd14   D14  D14I  VVDD_COLUMN VSS inbuf
xbd15   D15  D15I  VVDD_COLUMN VSS inbuf

* timer and decoder
xtimer  GCLK CENI WENI A0I A1I A2I A3I GRST AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3
+       WLEN SAE WDEN ACC BUSYG VVDD_TIMER VSS timer
xdec    AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VVDD_DEC VSS dec

* write clock, the data latches' only
xwclk   GCLK CENI WENI WCLK VVDD_TIMER VSS wclk

* wordline clamps
xclamp0  WL0  CLAMP VSS wlclamp
xclamp1  WL1  CLAMP VSS wlclamp
xclamp2  WL2  CLAMP VSS wlclamp
xclamp3  WL3  CLAMP VSS wlclamp
xclamp4  WL4  CLAMP VSS wlclamp
xclamp5  WL5  CLAMP VSS wlclamp
xclamp6  WL6  CLAMP VSS wlclamp
xclamp7  WL7  CLAMP VSS wlclamp
xclamp8  WL8  CLAMP VSS wlclamp
xclamp9  WL9  CLAMP VSS wlclamp
xclamp10 WL10 CLAMP VSS wlclamp
xclamp11 WL11 CLAMP VSS wlclamp
xclamp12 WL12 CLAMP VSS wlclamp
xclamp13 WL13 CLAMP VSS wlclamp
xclamp14 WL14 CLAMP VSS wlclamp
xclamp15 WL15 CLAMP VSS wlclamp

* isolation
xiso    ISO_N SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13 SA14 SA15 BUSYG ACC
+       Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BUSY PDIS VDD_ISO VSS iso

* columns
xcol0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D0I WCLK WDEN GRST SAE SA0  VDD_ARRAY VVDD_COLUMN VSS column
xcol1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D1I WCLK WDEN GRST SAE SA1  VDD_ARRAY VVDD_COLUMN VSS column
xcol2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D2I WCLK WDEN GRST SAE SA2  VDD_ARRAY VVDD_COLUMN VSS column
xcol3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D3I WCLK WDEN GRST SAE SA3  VDD_ARRAY VVDD_COLUMN VSS column
xcol4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D4I WCLK WDEN GRST SAE SA4  VDD_ARRAY VVDD_COLUMN VSS column
xcol5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D5I WCLK WDEN GRST SAE SA5  VDD_ARRAY VVDD_COLUMN VSS column
xcol6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D6I WCLK WDEN GRST SAE SA6  VDD_ARRAY VVDD_COLUMN VSS column
xcol7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D7I WCLK WDEN GRST SAE SA7  VDD_ARRAY VVDD_COLUMN VSS column
xcol8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D8I WCLK WDEN GRST SAE SA8  VDD_ARRAY VVDD_COLUMN VSS column
xcol9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D9I WCLK WDEN GRST SAE SA9  VDD_ARRAY VVDD_COLUMN VSS column
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D10I WCLK WDEN GRST SAE SA10 VDD_ARRAY VVDD_COLUMN VSS column
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D11I WCLK WDEN GRST SAE SA11 VDD_ARRAY VVDD_COLUMN VSS column
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D12I WCLK WDEN GRST SAE SA12 VDD_ARRAY VVDD_COLUMN VSS column
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D13I WCLK WDEN GRST SAE SA13 VDD_ARRAY VVDD_COLUMN VSS column
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D14I WCLK WDEN GRST SAE SA14 VDD_ARRAY VVDD_COLUMN VSS column
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D15I WCLK WDEN GRST SAE SA15 VDD_ARRAY VVDD_COLUMN VSS column

* The wordlines' wiring is in each extracted column.
.ends iguram
