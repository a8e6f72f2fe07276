* power-down release to the first correct read
* ----------------------------------------------------------------------------
* wake.sp: power-down release to the first correct read
* ----------------------------------------------------------------------------

* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/wclk.spice
.include $ROOT/spice/iguram_crit.spice
.include $ROOT/spice/iguram_seq.spice

* pins
* Every wake clocks its first read exactly t_pd_clk after PD falls. Before the
* first power-down a write comes with PD high on the same edge. Later wakes
* carry an ignored clock pulse stepped across RDY's rise (tools/stimulus.py).
.include $ROOT/tests/cases/wake.pins.spice
.include $ROOT/benches/fixture.spice

* Gated latches pushed towards their bad states while VVDD ramps: a CEN or WEN
* register showing an access or a write, a sense-amplifier output latch
* showing a 1. The coupling to VVDD lifts one node and the coupling to VSS
* holds the other, so each latch powers up wrong unless GRST clears it.
cbad1   xdut.xtimer.xcen.slv   xdut.vvdd 20f
cbad2   xdut.xtimer.xcen.mst   0         20f
cbad3   xdut.xtimer.xwen.slv   xdut.vvdd 20f
cbad4   xdut.xtimer.xwen.mst   0         20f
cbad5   xdut.xcol15.xsa_ql      xdut.vvdd 20f
cbad6   xdut.xcol15.xsa_qlb     0         20f
cbad7   xdut.xcol0.xsa.ql      xdut.vvdd 20f
cbad8   xdut.xcol0.xsa.qlb     0         20f

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram_crit

.save v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Keep ngspice's default trtol (7) and bypass settled devices. Against trtol 1
* the wake time at ss_cold moved from 26.50 to 26.71 ns with the same bits,
* in less than half the time.
.option bypass=1

.control
* steps of up to 10 ns where nothing moves, in the power-downs
tran 1n 1124n 0 10n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
