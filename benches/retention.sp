* data kept through 50 us of power-down, critical column
* ----------------------------------------------------------------------------
* retention.sp: data kept through 50 us of power-down, critical column
* ----------------------------------------------------------------------------

* macro, its periphery around the critical column alone
.include $ROOT/spice/column.spice
.include $ROOT/spice/wclk.spice
.include $ROOT/spice/iguram_col.spice
.include $ROOT/spice/iguram_seq.spice

* pins
* Every cell of the critical column holds each value in turn through 50 us
* asleep and is read back.
.include $ROOT/tests/cases/retention.pins.spice
.include $ROOT/benches/fixture.spice

* cells
* Every word starts preset in the critical column's cells, so the first cycle
* after the wake-up is the power-down. The control block runs the transient
* twice: with held at 1 the cells hold the words of the reads file, and with
* held at 0 their complements, so every cell holds each value in turn.
.param held = 1
.include $ROOT/tests/cases/retention.ic.spice

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram_col

* pins only
.save v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* Keep ngspice's default trtol (7) and bypass settled devices, because this
* bench judges bits, not edges. A mismatch sample at ss_cold read the same
* bits 1.7 times sooner than at trtol 2 (failure notes, section 4).
.option bypass=1

.control
set wr_singlescale
set wr_vecnames
* steps of up to 1 us while asleep
tran 20n 50292n 0 1u
wrdata waves1.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* the complements
alterparam held = 0
reset
tran 20n 50292n 0 1u
wrdata waves0.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
