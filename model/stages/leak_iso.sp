* model stage: isolation gates in power-down
* ----------------------------------------------------------------------------
* leak_iso.sp: isolation with ISO_N low and the gated side at 0 V
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supply
vdd vdd 0 {vdd}

xiso 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 busy pdis vdd 0 iso

.save i(vdd)

* figures in the control block
.csparam vdd = {vdd}

.control
tran 0.1n 40n
meas tran i_avg avg i(vdd) from=20n to=40n
let i_iso = -i_avg
print i_iso
.endc
.end
