* model stage: one bit cell's power-down current
* ----------------------------------------------------------------------------
* leak_cell.sp: bit cell with wordline and bitlines clamped to VSS
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supply
vdd vdd 0 {vdd}

xcell 0 0 0 vdd 0 bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.save i(vdd)

* figures in the control block
.csparam vdd = {vdd}

.control
tran 0.1n 40n
meas tran i_avg avg i(vdd) from=20n to=40n
let i_cell = -i_avg
print i_cell
.endc
.end
