* model stage: CLK pin to WLEN and WLEN to SAE
* ----------------------------------------------------------------------------
* front.sp: clock to wordline enable and sense enable, read cycle
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supply
vdd vdd 0 {vdd}

* pins: reset into power-down, wake, then one read of word 15 at t_edge
vrst  rst_n_s 0 pwl(0 0 2n 0 2.1n {vdd})
vpd   pd_s    0 0
vcen  cen_s   0 pwl(0 {vdd} {t_edge-10n} {vdd} {t_edge-9.9n} 0)
vwen  wen_s   0 {vdd}
va    a_s     0 {vdd}
vclk  clk_s   0 pwl(0 0 {t_edge} 0 {t_edge+0.1n} {vdd} {t_edge+10n} {vdd} {t_edge+10.1n} 0)
rrst  rst_n_s rst_n 100
rpd   pd_s    pd    100
rcen  cen_s   cen   100
rwen  wen_s   wen   100
ra    a_s     a     100
rclk  clk_s   clk   100

* sequencer, header, timer, decoder, write clock
xseq    clk pd cen rst_n busy sleep vdis clamp iso_n grst rdy gclk vdd 0 iguram_seq
xheader vdd vvdd sleep vdis 0 header
xtimer  gclk cen wen a a a a grst ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3
+       wlen sae wden acc busyg vvdd 0 timer
xdec    ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8
+       wl9 wl10 wl11 wl12 wl13 wl14 wl15 vvdd 0 dec
xwclk   gclk cen wen wclk vvdd 0 wclk
xbusy   busyg iso_n busy vdd 0 iso_and2
xpdisg  acc iso_n pdis vdd 0 iso_nand2

* loads: 15 columns' control inputs and wordline gates, one whole column
xcols   wclk pdis wden sae vdd 0 columnload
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
+       pdis 0 wclk wden grst sae sa vdd vvdd 0 column_lite
xq      sa iso_n q vdd 0 iso_and2
cq      q 0 10f

.save v(clk) v(wlen) v(sae) v(pdis) v(rdy)
.option trtol=1 bypass=1

* figures in the control block
.csparam vdd = {vdd}
.csparam t_edge = {t_edge}
.csparam t_look = {t_edge-2n}
.csparam t_stop = {t_edge+8n}

.control
let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd
tran 10p $&t_stop
meas tran t_clk  when v(clk)=$&half rise=1 td=$&t_look
meas tran t_wlen when v(wlen)=$&half rise=1 td=$&t_look
meas tran t_sae  when v(sae)=$&half rise=1 td=$&t_look
meas tran t_pdis when v(pdis)=$&half fall=1 td=$&t_look
meas tran t_wlen10 when v(wlen)=$&low rise=1 td=$&t_look
meas tran t_wlen90 when v(wlen)=$&high rise=1 td=$&t_look
meas tran t_sae10 when v(sae)=$&low rise=1 td=$&t_look
meas tran t_sae90 when v(sae)=$&high rise=1 td=$&t_look
meas tran rdy_at_edge find v(rdy) at=$&t_edge
let t_clk_wlen = t_wlen - t_clk
let t_wlen_sae = t_sae - t_wlen
let t_pdis_lead = t_wlen - t_pdis
let wlen_rise = t_wlen90 - t_wlen10
let sae_rise = t_sae90 - t_sae10
let rdy_frac = rdy_at_edge / vdd
print t_clk_wlen
print t_wlen_sae
print t_pdis_lead
print wlen_rise
print sae_rise
print rdy_frac
.endc
.end
