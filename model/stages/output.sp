* model stage: sense amplifier output to Q
* ----------------------------------------------------------------------------
* output.sp: isolation gate into the Q pin's load, both edges
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supply
vdd vdd 0 {vdd}

* latch output with the sense stage's edge: up at 1 ns, down at 3 ns
vsa sa 0 pwl(0 0 {1n-out_edge/1.6} 0 {1n+out_edge/1.6} {vdd} {3n-out_edge/1.6} {vdd} {3n+out_edge/1.6} 0)

xq  sa vdd q vdd 0 iso_and2
cq  q 0 10f

.save v(sa) v(q)

* figures in the control block
.csparam vdd = {vdd}

.control
let half = vdd/2
tran 5p 5n
meas tran t_rise trig v(sa) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_fall trig v(sa) val=$&half fall=1 targ v(q) val=$&half fall=1
print t_rise
print t_fall
.endc
.end
