* bit cell hold margin at the rest and power-down bias
* ----------------------------------------------------------------------------
* hold.sp: bit cell hold margin at the rest and power-down bias
* ----------------------------------------------------------------------------

* The configuration lowers gmin to 1e-15. ngspice's default puts 1 pS on every
* junction, about 1 pA here, which outweighs the access device's own
* off-current below 10 fA at 0 C and would decide the balance alone.
.csparam supply={vdd}

* one cell at rest, WL and both bitlines at VSS as in power-down
vdd     vdd  0    {vdd}
vwl     wl   0    0
vbl     bl   0    0
vblb    blb  0    0
x1      bl   blb  wl  vdd  0  bitcell

* node forcing
* 10 kohm closes the source onto a node and 1e20 ohm leaves it free. A smaller
* closing resistor would round the femtoampere currents away.
vforce  force  0  0
rq      x1.q   force  1e20
rqb     x1.qb  force  10k

* Each storage node is forced in turn as the low node and swept from VSS to
* the supply. The cell's current into it is written once with the low node's
* bitline at VSS and once at VDD (a write to another row lifting it), and
* benches/post/hold.py weights the two by the write duty. Its hold_snm_mv is
* the worse of the two stored values, hold_vqb_mv the higher stable low level
* and i_array_na 256 times the high node's access leakage into its bitline.
.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* stored 1: QB low, BLB at VSS then VDD
dc vforce 0 $&supply 0.005 vblb 0 $&supply $&supply
wrdata hold_one.txt v(x1.q) i(vforce) i(vbl)

* stored 0: Q low, BL at VSS then VDD
alter rq = 10k
alter rqb = 1e20
dc vforce 0 $&supply 0.005 vbl 0 $&supply $&supply
wrdata hold_zero.txt v(x1.qb) i(vforce) i(vblb)
.endc
.end
