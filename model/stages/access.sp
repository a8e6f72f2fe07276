* model bench: transistors' read access on the critical netlist
* ----------------------------------------------------------------------------
* access.sp: written words read back, CLK pin to Q
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* pins, their drivers and loads, supply
.include pins.spice
.include fixture.spice

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram_crit

.save v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.option trtol=1 bypass=1

* figures in the control block
.csparam vdd = {vdd}
.csparam t_stop = {t_stop}

.control
tran 1n $&t_stop
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
