* read access time and high node, critical netlist
* ----------------------------------------------------------------------------
* access.sp: read access time and high node, critical netlist
* ----------------------------------------------------------------------------

* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/wclk.spice
.include $ROOT/spice/iguram_crit.spice
.include $ROOT/spice/iguram_seq.spice

* pins
* Row 15 and column 15 switch both ways, and the far cell (15, 15) is read last.
.include $ROOT/tests/cases/access.pins.spice
.include $ROOT/benches/fixture.spice

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram_crit

.save v(vdd) v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.xcol15.xcell15_q) v(xdut.xcol15.xcell15_qb)

* Hold trtol at 1, as the digital sources did, so that edges and pulse widths
* keep their timing. Bypass skips settled devices.
.option trtol=1 bypass=1

.control
tran 1n 174n
* high node of the far cell while row 15 is read back as ones (edges at 64 ns and 104 ns)
let qhigh = v(xdut.xcol15.xcell15_q)
meas tran qmin min qhigh from=64n to=123n
meas tran vsup avg v(vdd) from=64n to=124n
let vq_min_pct = 100 * qmin / vsup
print vq_min_pct
* storage-node extremes of the far cell from its first write to the end
meas tran qlowest min v(xdut.xcol15.xcell15_q) from=24n to=174n
meas tran qblowest min v(xdut.xcol15.xcell15_qb) from=24n to=174n
meas tran qhighest max v(xdut.xcol15.xcell15_q) from=24n to=174n
meas tran qbhighest max v(xdut.xcol15.xcell15_qb) from=24n to=174n
let vnode_min_v = (qlowest + qblowest - abs(qlowest - qblowest)) / 2
let vnode_max_v = (qhighest + qbhighest + abs(qhighest - qbhighest)) / 2
print vnode_min_v
print vnode_max_v
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
