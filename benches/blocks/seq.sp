* seq: sequencer power-down, wake, short power-down, reset and leakage
* ----------------------------------------------------------------------------
* seq.sp: sequencer power-down, wake, short power-down and leakage
* ----------------------------------------------------------------------------
.include $ROOT/spice/iguram_seq.spice

* supplies: vdd feeds the sequencer alone, vdrv the input drivers
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* input drivers: PWL into two kit inverters
.subckt drive in out vdrv
x1 in  0 0 vdrv vdrv mid sky130_fd_sc_hd__inv_1
x2 mid 0 0 vdrv vdrv out sky130_fd_sc_hd__inv_2
.ends drive

* stimulus, CLK gated off at 650 ns
vclk  clk_s  0 pulse(0 {vdd} 9.95n 100p 100p 24.9n 50n)
vpd   pd_s   0 pwl(0 0 100n 0 100.1n {vdd} 412n {vdd} 412.1n 0 500n 0 500.1n {vdd} 538n {vdd} 538.1n 0)
vrst  rst_s  0 pwl(0 0 30n 0 30.1n {vdd} 600n {vdd} 600.1n 0)
vbusy busy_s 0 pwl(0 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0)
vcen  cen_s  0 {vdd}
vclken clken 0 pwl(0 {vdd} 650n {vdd} 650.1n 0)
xclkg clk_s clken 0 0 vdrv vdrv clk_n sky130_fd_sc_hd__nand2_1
xclki clk_n 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2
xdpd   pd_s   pd    vdrv drive
xdrst  rst_s  rst_n vdrv drive
xdbusy busy_s busy  vdrv drive
xdcen  cen_s  cen   vdrv drive

xseq clk pd cen rst_n busy sleep vdis clamp iso_n grst rdy gclk vdd 0 iguram_seq

* loads: header and iso on their own supply, 16 WL clamps, GRST, GCLK and RDY
vaon vaon 0 {vdd}
xhdr vaon vvdd sleep vdis 0 header
cdom vvdd 0 1p
xiso iso_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 busy_int pdis vaon 0 iso
.subckt clampload g
xn 0 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
.ends clampload
xcl0 clamp clampload
xcl1 clamp clampload
xcl2 clamp clampload
xcl3 clamp clampload
xcl4 clamp clampload
xcl5 clamp clampload
xcl6 clamp clampload
xcl7 clamp clampload
xcl8 clamp clampload
xcl9 clamp clampload
xcl10 clamp clampload
xcl11 clamp clampload
xcl12 clamp clampload
xcl13 clamp clampload
xcl14 clamp clampload
xcl15 clamp clampload
cclamp clamp 0 20f
cgrst  grst  0 200f
crdy   rdy   0 10f
* GCLK: the timer's clock inverter and the write clock's gates, 10.6 fF of
* gates and 1.0 fF of wire in the energy bench at tt, with margin
cgclk  gclk  0 20f

.tran 0.05n 1001n
.save v(clk) v(pd) v(rst_n) v(sleep) v(vdis) v(clamp) v(iso_n) v(grst) v(rdy) v(gclk) v(xseq.clk_pin) v(vvdd) i(vdd)

* reset release with PD low: wake
.meas tran rst_rdy   trig v(rst_n) val='vdd/2' rise=1 targ v(rdy) val='vdd/2' rise=1
* BUSY high blocks power-down at 110 ns; RDY must still be high at 150 ns
.meas tran rdy_busy  find v(rdy) at=150n
* power-down sampled at 160 ns, committed at the falling edge at 185 ns
.meas tran clk_rdy   trig v(clk) val='vdd/2' fall=4 targ v(rdy) val='vdd/2' fall=1
.meas tran clk_iso   trig v(clk) val='vdd/2' fall=4 targ v(iso_n) val='vdd/2' fall=1
.meas tran clk_grst  trig v(clk) val='vdd/2' fall=4 targ v(grst) val='vdd/2' rise=1
.meas tran clk_sleep trig v(clk) val='vdd/2' fall=4 targ v(sleep) val='vdd/2' rise=1
.meas tran clk_vdis  trig v(clk) val='vdd/2' fall=4 targ v(vdis) val='vdd/2' rise=1
.meas tran gclk_last trig v(gclk) val='vdd/2' rise=3 targ v(gclk) val='vdd/2' fall=3
.meas tran gclk_min_high min v(gclk) from=165n to=180n
* CLK blocked while asleep
.meas tran clkpin_max max v(xseq.clk_pin) from=200n to=400n
.meas tran gclk_max   max v(gclk) from=200n to=400n
* release at 412 ns
.meas tran rel_vvdd95 trig v(pd) val='vdd/2' fall=1 targ v(vvdd) val='0.95*vdd' rise=2
.meas tran rel_sleep trig v(pd) val='vdd/2' fall=1 targ v(sleep) val='vdd/2' fall=2
.meas tran rel_vdis  trig v(pd) val='vdd/2' fall=1 targ v(vdis)  val='vdd/2' fall=2
.meas tran rel_grst  trig v(pd) val='vdd/2' fall=1 targ v(grst)  val='vdd/2' fall=2
.meas tran rel_iso   trig v(pd) val='vdd/2' fall=1 targ v(iso_n) val='vdd/2' rise=2
.meas tran rel_clamp trig v(pd) val='vdd/2' fall=1 targ v(clamp) val='vdd/2' fall=2
.meas tran rel_rdy   trig v(pd) val='vdd/2' fall=1 targ v(rdy)   val='vdd/2' rise=2
* 3 ns power-down: sampled at 510 ns, committed at 535 ns, released at 538 ns
.meas tran short_rdy_low  min v(rdy) from=535n to=541n
.meas tran short_grst_hi  max v(grst) from=535n to=541n
.meas tran short_rdy trig v(pd) val='vdd/2' fall=2 targ v(rdy) val='vdd/2' rise=3
.meas tran short_iso trig v(pd) val='vdd/2' fall=2 targ v(iso_n) val='vdd/2' rise=3
* reset at 600 ns
.meas tran rst_rdy_fall trig v(rst_n) val='vdd/2' fall=1 targ v(rdy) val='vdd/2' fall=3
.meas tran rst_sleep    trig v(rst_n) val='vdd/2' fall=1 targ v(sleep) val='vdd/2' rise=3
.meas tran rst_clkpin   max v(xseq.clk_pin) from=620n to=1000n

.control
run
* leakage: asleep after PD entry with CLK running, and after reset with CLK stopped
meas tran i_sleep_pd  avg i(vdd) from=250n to=400n
meas tran i_sleep_rst avg i(vdd) from=700n to=1000n
let leak_pd_na  = -i_sleep_pd*1e9
let leak_rst_na = -i_sleep_rst*1e9
echo "leak_pd_na = $&leak_pd_na"
echo "leak_rst_na = $&leak_rst_na"
.endc
.end
