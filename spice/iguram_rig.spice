* ----------------------------------------------------------------------------
* iguram_rig.spice: the macro's periphery around one column
* ----------------------------------------------------------------------------
* The timer, decoder and wordline clamps of iguram and the two gates of the
* isolation that act on one column drive the control ports of that column,
* which the bench places beside the rig. The other 15 columns are represented
* by their gate loads on the wordlines and the column control lines. The
* header is left out, so VVDD is VDD. The sequencer is left out too, and
* GCLK, GRST, CLAMP and ISO_N are ports. WCLK, the write clock, is a port
* so that the bench can clock its column's data latch with it.

* access device of bitcell, for the wordline loads
.param wacc = 0.42 lacc = 1.5

.subckt iguram_rig GCLK GRST CLAMP ISO_N CEN WEN A0 A1 A2 A3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PDIS WCLK WDEN SAE SA Q VDD VSS

* input buffers
* Every pin of the gated domain meets a gate first. With VVDD off, a pin held
* high would otherwise feed VVDD through a register's transmission gate.
xbcen   CEN  CENI  VDD VSS inbuf
xbwen   WEN  WENI  VDD VSS inbuf
xba0    A0   A0I   VDD VSS inbuf
xba1    A1   A1I   VDD VSS inbuf
xba2    A2   A2I   VDD VSS inbuf
xba3    A3   A3I   VDD VSS inbuf

* timer and decoder
xtimer  GCLK CENI WENI A0I A1I A2I A3I GRST AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3
+       WLEN SAE WDEN ACC BUSYG VDD VSS timer
xdec    AR0 AR1 AR2 AR3 ARB0 ARB1 ARB2 ARB3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS dec

* write clock, the data latches' only
xwclk   GCLK CENI WENI WCLK VDD VSS wclk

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

* isolation: the column's output gate and the predischarge gate
xq      SA  ISO_N Q    VDD VSS iso_and2
xpdis   ACC ISO_N PDIS VDD VSS iso_nand2

* wordline loads: 15 columns' access gates and the row's wire
xrow0  WL0  VSS rowload
xrow1  WL1  VSS rowload
xrow2  WL2  VSS rowload
xrow3  WL3  VSS rowload
xrow4  WL4  VSS rowload
xrow5  WL5  VSS rowload
xrow6  WL6  VSS rowload
xrow7  WL7  VSS rowload
xrow8  WL8  VSS rowload
xrow9  WL9  VSS rowload
xrow10 WL10 VSS rowload
xrow11 WL11 VSS rowload
xrow12 WL12 VSS rowload
xrow13 WL13 VSS rowload
xrow14 WL14 VSS rowload
xrow15 WL15 VSS rowload

* control loads of columns 0 to 14
xcols  WCLK PDIS WDEN SAE VDD VSS columnload
.ends iguram_rig

* ----------------------------------------------------------------------------
* loads of the absent columns
* ----------------------------------------------------------------------------
* Each load is one device as wide as the gates it stands for, with drain,
* source and bulk on its rail. Sizes follow the leaves' input devices.

.subckt rowload WL VSS
xgate  VSS WL VSS VSS sky130_fd_pr__nfet_01v8_lvt W={30*wacc} L={lacc} nf=30 ad={15*wacc*0.29} as={16*wacc*0.29} pd={30*(wacc+0.29)} ps={32*(wacc+0.29)}
cwire  WL VSS 26f
.ends rowload

.subckt columnload WCLK PDIS WDEN SAE VDD VSS
* pdis: two nfet W 0.42 a column
xpdis  VSS PDIS VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=30 ad=1.827 as=1.827 pd=21.3 ps=21.3
* sa: enable inverter, nfet W 0.84 and pfet W 0.84
xsaen  VSS SAE  VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=15 ad=1.827 as=1.827 pd=16.95 ps=16.95
xsaep  VDD SAE  VDD VDD sky130_fd_pr__pfet_01v8 W=12.6 L=0.15 nf=15 ad=1.827 as=1.827 pd=16.95 ps=16.95
* wdrv: two NAND inputs and two pull-down stacks, nfet W 4.28 and pfet W 0.84
xwden  VSS WDEN VSS VSS sky130_fd_pr__nfet_01v8 W=64.2 L=0.15 nf=60 ad=9.309 as=9.309 pd=88.2 ps=88.2
xwdep  VDD WDEN VDD VDD sky130_fd_pr__pfet_01v8 W=12.6 L=0.15 nf=30 ad=1.827 as=1.827 pd=21.3 ps=21.3
* wiring of 15 columns, from the extracted column
cwwclk WCLK VSS 34f
cwpdis PDIS VSS 20.4f
cwwden WDEN VSS 64f
cwsae  SAE  VSS 22f
* wdrv: data latch's clock inverter and clocked gates, nfet W 0.84 and pfet W 0.84
xckn   VSS WCLK VSS VSS sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=30 ad=1.827 as=1.827 pd=21.3 ps=21.3
xckp   VDD WCLK VDD VDD sky130_fd_pr__pfet_01v8 W=12.6 L=0.15 nf=30 ad=1.827 as=1.827 pd=21.3 ps=21.3
.ends columnload
