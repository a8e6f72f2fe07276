* model stage: header switch off
* ----------------------------------------------------------------------------
* leak_header.sp: header off with VVDD discharged
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supply
vdd vdd 0 {vdd}

xheader vdd vvdd vdd vdd 0 header

.save i(vdd)

* figures in the control block
.csparam vdd = {vdd}

.control
tran 0.1n 40n
meas tran i_avg avg i(vdd) from=20n to=40n
let i_header = -i_avg
print i_header
.endc
.end
