* ----------------------------------------------------------------------------
* iguram_crit.spice: macro with only the critical row and column live
* ----------------------------------------------------------------------------
* Same ports and periphery as iguram. Column 15 (far end of the wordlines)
* keeps all 16 cells; columns 0 to 14 keep row 15 (far from the sense
* amplifiers) and carry the other cells as device loads. Every column's
* predischarge, write driver and sense amplifier stay transistors, so VVDD
* carries the real write and sense current. Only column 15 and row 15 hold
* data.

.subckt iguram_crit CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 PD RST_N RDY VDD VSS

* sequencer and clock gate
xseq    CLK PD CEN RST_N BUSY SLEEP VDIS CLAMP ISO_N GRST RDY GCLK VDD VSS iguram_seq

* power switch
xheader VDD VVDD SLEEP VDIS VSS header

* input buffers
* Every pin of the gated domain meets a gate first. With VVDD off, a pin held
* high would otherwise feed VVDD through a register's transmission gate.
xbcen   CEN  CENI  VVDD VSS inbuf
xbwen   WEN  WENI  VVDD VSS inbuf
xba0    A0   A0I   VVDD VSS inbuf
xba1    A1   A1I   VVDD VSS inbuf
xba2    A2   A2I   VVDD VSS inbuf
xba3    A3   A3I   VVDD VSS inbuf

xbd0    D0   D0I   VVDD VSS inbuf
xbd1    D1   D1I   VVDD VSS inbuf
xbd2    D2   D2I   VVDD VSS inbuf
xbd3    D3   D3I   VVDD VSS inbuf
xbd4    D4   D4I   VVDD VSS inbuf
xbd5    D5   D5I   VVDD VSS inbuf
xbd6    D6   D6I   VVDD VSS inbuf
xbd7    D7   D7I   VVDD VSS inbuf
xbd8    D8   D8I   VVDD VSS inbuf
xbd9    D9   D9I   VVDD VSS inbuf
xbd10   D10  D10I  VVDD VSS inbuf
xbd11   D11  D11I  VVDD VSS inbuf
xbd12   D12  D12I  VVDD VSS inbuf
xbd13   D13  D13I  VVDD VSS inbuf
xbd14   D14  D14I  VVDD VSS inbuf
xbd15   D15  D15I  VVDD VSS inbuf

* timer and decoder
xtimer  GCLK CENI WENI A0I A1I A2I A3I GRST AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3
+       WLEN SAE WDEN ACC BUSYG VVDD VSS timer
xdec    AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VVDD VSS dec

* write clock, the data latches' only
xwclk   GCLK CENI WENI WCLK VVDD VSS wclk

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
+       Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BUSY PDIS VDD VSS iso

* columns
xcol0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D0I WCLK WDEN GRST SAE SA0  VDD VVDD VSS column_lite
xcol1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D1I WCLK WDEN GRST SAE SA1  VDD VVDD VSS column_lite
xcol2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D2I WCLK WDEN GRST SAE SA2  VDD VVDD VSS column_lite
xcol3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D3I WCLK WDEN GRST SAE SA3  VDD VVDD VSS column_lite
xcol4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D4I WCLK WDEN GRST SAE SA4  VDD VVDD VSS column_lite
xcol5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D5I WCLK WDEN GRST SAE SA5  VDD VVDD VSS column_lite
xcol6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D6I WCLK WDEN GRST SAE SA6  VDD VVDD VSS column_lite
xcol7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D7I WCLK WDEN GRST SAE SA7  VDD VVDD VSS column_lite
xcol8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D8I WCLK WDEN GRST SAE SA8  VDD VVDD VSS column_lite
xcol9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D9I WCLK WDEN GRST SAE SA9  VDD VVDD VSS column_lite
xcol10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D10I WCLK WDEN GRST SAE SA10 VDD VVDD VSS column_lite
xcol11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D11I WCLK WDEN GRST SAE SA11 VDD VVDD VSS column_lite
xcol12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D12I WCLK WDEN GRST SAE SA12 VDD VVDD VSS column_lite
xcol13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D13I WCLK WDEN GRST SAE SA13 VDD VVDD VSS column_lite
xcol14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D14I WCLK WDEN GRST SAE SA14 VDD VVDD VSS column_lite
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D15I WCLK WDEN GRST SAE SA15 VDD VVDD VSS column

* The wordlines' wiring is in column 15's extraction and in column_lite.
.ends iguram_crit
