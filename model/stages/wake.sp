* model stage: power-down release to RDY
* ----------------------------------------------------------------------------
* wake.sp: critical netlist released from power-down, no clock
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supply
vdd vdd 0 {vdd}

* pins: reset into power-down, PD released at t_release, CLK low
.param t_release = 30n
vrst  rst_n_s 0 pwl(0 0 2n 0 2.1n {vdd})
vpd   pd_s    0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.1n} 0)
vclk  clk   0 0
vcen  cen   0 {vdd}
vwen  wen   0 {vdd}
va    a     0 0
vd    d     0 0
rrst  rst_n_s rst_n 100
rpd   pd_s    pd    100

xdut clk cen wen a a a a d d d d d d d d d d d d d d d d
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram_crit

.save v(pd) v(rdy) v(xdut.vvdd) v(xdut.grst)
.option bypass=1

* figures in the control block
.csparam vdd = {vdd}
.csparam t_stop = {t_release+30n}

.control
let half = vdd/2
let v95 = 0.95*vdd
tran 0.1n $&t_stop
meas tran t_pd   when v(pd)=$&half fall=1
meas tran t_up   when v(xdut.vvdd)=$&v95 rise=1
meas tran t_grst when v(xdut.grst)=$&half fall=1
meas tran t_rdy  when v(rdy)=$&half rise=1
let t_vvdd = t_up - t_pd
let t_grst_release = t_grst - t_pd
let t_rdy_rise = t_rdy - t_pd
print t_vvdd
print t_grst_release
print t_rdy_rise
.endc
.end
