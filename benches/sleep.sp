* power-down supply current of the full array
* ----------------------------------------------------------------------------
* sleep.sp: power-down supply current of the full array
* ----------------------------------------------------------------------------
* Every latch is set by writes first; CLK keeps running at 20 MHz asleep.
* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/iguram.spice
.include $ROOT/spice/iguram_seq.spice

* pins
.model stim d_source(input_file = "$ROOT/tests/cases/sleep.vec")
.include $ROOT/benches/fixture.spice

* Time points every 20 ps in the averaging window: with coarser steps the
* clock's charge pulses at the pin gate integrate to a current of the wrong
* sign, a few nanoamperes. The source drives only its own resistor.
vtick   tick 0 pwl(0 0 20p 1 40p 0 r=0 td=3200n)
rtick   tick 0 1meg

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram

.save v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd)

.control
tran 1n 3354n
* mean supply current over two clock periods late in power-down
meas tran i_mean avg i(vdd) from=3200n to=3300n
let i_sleep_ua = -i_mean * 1e6
print i_sleep_ua
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
