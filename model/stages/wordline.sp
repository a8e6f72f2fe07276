* model stage: WLEN to the far wordline
* ----------------------------------------------------------------------------
* wordline.sp: decoder and wordline driver into a full row
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supply
vdd vdd 0 {vdd}

* word 15 decoded, WLEN with the front stage's edge
var  ar  0 {vdd}
varb arb 0 0
vwlen wlen_s 0 pwl(0 0 2n 0 {2n+wlen_rise/0.8} {vdd})
rwlen wlen_s wlen 100

xdec  ar ar ar ar arb arb arb arb wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8
+     wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 dec

* loads: 15 columns' gates and wiring on each row, the drawn column last
xrow0   wl0  0 rowload
xrow1   wl1  0 rowload
xrow2   wl2  0 rowload
xrow3   wl3  0 rowload
xrow4   wl4  0 rowload
xrow5   wl5  0 rowload
xrow6   wl6  0 rowload
xrow7   wl7  0 rowload
xrow8   wl8  0 rowload
xrow9   wl9  0 rowload
xrow10  wl10 0 rowload
xrow11  wl11 0 rowload
xrow12  wl12 0 rowload
xrow13  wl13 0 rowload
xrow14  wl14 0 rowload
xrow15  wl15 0 rowload
xcol    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       vdd 0 0 0 0 0 out vdd vdd 0 column
cout    out 0 10f

.save v(wlen) v(wl15)
.option trtol=1 bypass=1

* figures in the control block
.csparam vdd = {vdd}

.control
let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd
tran 5p 6n
meas tran t_wlen when v(wlen)=$&half rise=1
meas tran t_wl15 when v(wl15)=$&half rise=1
meas tran t_wl10 when v(wl15)=$&low rise=1
meas tran t_wl90 when v(wl15)=$&high rise=1
let t_wl = t_wl15 - t_wlen
let wl_rise = t_wl90 - t_wl10
print t_wl
print wl_rise
.endc
.end
