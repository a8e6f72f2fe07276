* ----------------------------------------------------------------------------
* iguram_col.spice: macro periphery around the critical column alone
* ----------------------------------------------------------------------------
* Same ports, sequencer, header, timer, decoder, clamps and isolation as
* iguram, with only column 15. D0 to D14 drive nothing and Q0 to Q14 stay
* low. Retention runs on it, because the cells keep their data on the
* always-on supply and every cell of the critical column is live. Note that
* VVDD ramps faster here than in the macro, because the gated domain carries
* one column's periphery instead of 16.

.subckt iguram_col CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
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
xiso    ISO_N VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS SA15 BUSYG ACC
+       Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BUSY PDIS VDD VSS iso

* the critical column only
xcol15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS D15I WCLK WDEN GRST SAE SA15 VDD VVDD VSS column

* wordline wiring of the 15 absent columns, 1.73 fF each in the extracted column
cwwl0  WL0  VSS 26f
cwwl1  WL1  VSS 26f
cwwl2  WL2  VSS 26f
cwwl3  WL3  VSS 26f
cwwl4  WL4  VSS 26f
cwwl5  WL5  VSS 26f
cwwl6  WL6  VSS 26f
cwwl7  WL7  VSS 26f
cwwl8  WL8  VSS 26f
cwwl9  WL9  VSS 26f
cwwl10 WL10 VSS 26f
cwwl11 WL11 VSS 26f
cwwl12 WL12 VSS 26f
cwwl13 WL13 VSS 26f
cwwl14 WL14 VSS 26f
cwwl15 WL15 VSS 26f
.ends iguram_col
