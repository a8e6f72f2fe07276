* header: write droop, wake ramp, inrush and off-current
* ----------------------------------------------------------------------------
* header.sp: header droop, wake ramp, inrush and off-current
* ----------------------------------------------------------------------------

* supplies of the header and of the drivers
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* input driver, two kit inverters
.subckt drive in out vdd
x1 in  0 0 vdd vdd mid sky130_fd_sc_hd__inv_1
x2 mid 0 0 vdd vdd out sky130_fd_sc_hd__inv_4
.ends

* header, SLEEP falling at 20 ns
vsl sl_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xdsl sl_s sleep vdrv drive
xdvd sl_s vdis vdrv drive
xh vdd vvdd sleep vdis 0 header
* gated domain capacitance that does not switch
cdom vvdd 0 1p

* write: 16 bitlines 0.4 pF plus periphery 0.25 pF charged from VVDD at 60 ns
vw w_s 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
xdw w_s wn vdrv drive
xpre bl wn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad='4*0.29' as='4*0.29' pd='2*4.29' ps='2*4.29'
xwr bl wn vvdd vvdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad='20*0.29' as='20*0.29' pd='40' ps='40'
cbl bl 0 0.65p

.tran 0.01n 80n

.control
run
let half = v(vdd)[0]/2
let top = v(vdd)[0]*0.95
let top90 = v(vdd)[0]*0.9
meas tran t_ramp trig v(sleep) val=$&half fall=1 targ v(vvdd) val=$&top rise=1
meas tran i_off avg i(vdd) from=10n to=19.9n
meas tran i_inrush min i(vdd) from=20n to=40n
meas tran vvdd_min min v(vvdd) from=59n to=75n
meas tran vvdd_pre find v(vvdd) at=59n
meas tran t_bl trig v(wn) val=$&half fall=1 targ v(bl) val=$&top90 rise=1
let droop_pct = (vvdd_pre - vvdd_min)/vvdd_pre*100
let ramp_ns = t_ramp*1e9
let inrush_ma = -i_inrush*1e3
echo "droop_pct = $&droop_pct"
echo "ramp_ns = $&ramp_ns"
echo "inrush_ma = $&inrush_ma"
let off_na = -i_off*1e9
echo "off_na = $&off_na"
let bl_ns = t_bl*1e9
echo "bl_ns = $&bl_ns"
.endc
.end
