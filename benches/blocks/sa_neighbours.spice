* ----------------------------------------------------------------------------
* sa_neighbours.spice: the sense amplifier among its neighbours in the macro
* ----------------------------------------------------------------------------
* Nodes from the deck: vdd, vss, bl, blb, rd (the timer's read-enable, high
* for SAE) and grst. OUT is node q and the Q pin is node qpin.

* the column's extracted sense-amplifier wiring (make sa-wiring)
.include $ROOT/build/sense/sa_wiring.spice

* bitline loads: 16 access drains and the predischarge drain
xacc  bl   vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6.72 L=1.5 nf=16 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xaccb blb  vss vss vss sky130_fd_pr__nfet_01v8_lvt W=6.72 L=1.5 nf=16 ad=0.9744 as=0.9744 pd=11.36 ps=11.36
xpd   bl   vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdb  blb  vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAE: the timer's NAND2 with one input held on, then its W 4 / 2 line driver
xgp   net16 rd    vdd   vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgna  net16 rd    stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnb  stack vdd   vss   vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsap  sae   net16 vdd   vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsan  sae   net16 vss   vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the other 15 columns on SAE: enable inverters and wiring
xoen  vss sae vss vss sky130_fd_pr__nfet_01v8 W=12.6 L=0.15 nf=15 ad=1.827 as=1.827 pd=16.95 ps=16.95
xoep  vdd sae vdd vdd sky130_fd_pr__pfet_01v8 W=25.2 L=0.15 nf=15 ad=3.654 as=3.654 pd=34.35 ps=34.35
csae  sae vss {15*sae_wire}

* sense amplifier
xsa   bl blb sae grst q vdd vss sa

* OUT into the open isolation gate, with the Q pin's 10 fF
xiso  q vdd qpin vdd vss iso_and2
cq    qpin vss 10f
