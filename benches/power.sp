* active power at 20 MHz alternating write and read
* ----------------------------------------------------------------------------
* power.sp: active power at 20 MHz alternating write and read
* ----------------------------------------------------------------------------
* Row 15 is live in every column, so all 16 bitline pairs swing.
* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/iguram_crit.spice
.include $ROOT/spice/iguram_seq.spice

* pins
.include $ROOT/tests/cases/power.pins.spice
.include $ROOT/benches/fixture.spice

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram_crit

.save v(vdd) v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd)

* Time steps as tight as with digital sources (trtol 1), so edges and
* pulse widths keep their timing; bypass skips settled devices.
.option trtol=1 bypass=1

.control
tran 1n 649n
* mean supply power over four write-read pairs at 20 MHz
meas tran i_mean avg i(vdd) from=224n to=624n
meas tran vsup avg v(vdd) from=224n to=624n
let p_active_uw = -i_mean * vsup * 1e6
print p_active_uw
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
