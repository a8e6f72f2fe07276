* written pattern read back, critical netlist
* ----------------------------------------------------------------------------
* march.sp: written pattern read back, critical netlist
* ----------------------------------------------------------------------------

* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/wclk.spice
.include $ROOT/spice/iguram_crit.spice
.include $ROOT/spice/iguram_seq.spice

* pins
* Every word is written with its own pattern and read back, which puts both
* values in every column. Column 15 and row 15 are judged.
.include $ROOT/tests/cases/march.pins.spice
.include $ROOT/benches/fixture.spice

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram_crit

.save v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vvdd)

* Keep ngspice's default trtol (7) and bypass settled devices, because this
* bench judges bits, not edges. A mismatch sample at ss_cold read the same
* bits 1.7 times sooner than at trtol 2 (failure notes, section 4).
.option bypass=1

.control
* steps of up to 10 ns where nothing moves
tran 1n 674n 0 10n
* lowest VVDD after wake-up, over the 16-bit writes
let vvdd = v(xdut.vvdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) vvdd
.endc
.end
