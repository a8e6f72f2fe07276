* ----------------------------------------------------------------------------
* wclk.spice: write-only clock for the columns' data latches
* ----------------------------------------------------------------------------
* A latch, open while GCLK is low, holds the write request through the high
* phase, so that WCLK carries no runt pulse when WEN or CEN moves after the
* edge. The write drivers' data latches close only on write accesses.

.subckt wclk GCLK CEN WEN WCLK VVDD VSS

* write request, NOR of CEN and WEN
xrqp1    rqx    CEN    VVDD   VVDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrqp2    req    WEN    rqx    VVDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrqn1    req    CEN    VSS    VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrqn2    req    WEN    VSS    VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock inverse, two gates of W 0.42
xckp     gclkb  GCLK   VVDD   VVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckn     gclkb  GCLK   VSS    VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch input, open while GCLK is low, minimum (one inverter follows)
xlip1    lix    req    VVDD   VVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlip2    latb   GCLK   lix    VVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlin2    latb   gclkb  linx   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlin1    linx   req    VSS    VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch output and keeper, closed while GCLK is high
xlop     lat    latb   VVDD   VVDD  sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xlon     lat    latb   VSS    VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkp1    lkx    lat    VVDD   VVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkp2    latb   gclkb  lkx    VVDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkn2    latb   GCLK   lknx   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlkn1    lknx   lat    VSS    VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate, NAND of GCLK and the held request
xgp1     wclkb  GCLK   VVDD   VVDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2     wclkb  lat    VVDD   VVDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn1     wclkb  GCLK   gnx    VSS   sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2     gnx    lat    VSS    VSS   sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* driver, 16 column latches of about four W 0.42 clock gates each and the
* WCLK track of 1.8 fF a column, about 80 fF. Both edges time a latch, so
* the driver keeps its 2:1 ratio and its size.
xdrp     WCLK   wclkb  VVDD   VVDD  sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdrn     WCLK   wclkb  VSS    VSS   sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends wclk
