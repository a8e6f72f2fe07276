* column write and read-back, drawn column
* ----------------------------------------------------------------------------
* column.sp: column write and read-back, drawn column
* ----------------------------------------------------------------------------

* column
.include $ROOT/spice/column.spice

vdd     vdd  0  {vdd}
xcol    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pdis d gclk wden grst sae q15 vdd vdd 0 column

* next stage: the input pair of the isolation AND
xloadn  0   q15 0   0   sky130_fd_pr__nfet_01v8     W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadp  vdd q15 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wordline load of the other 15 columns: gates and wire
.subckt rowload wl
xgate   0 wl 0 0 sky130_fd_pr__nfet_01v8_lvt W={30*wacc} L={lacc} nf=30 ad={15*wacc*0.29} as={16*wacc*0.29} pd={30*(wacc+0.29)} ps={32*(wacc+0.29)}
cwire   wl 0 26f
.ends rowload
xrow0  wl0  rowload
xrow1  wl1  rowload
xrow2  wl2  rowload
xrow3  wl3  rowload
xrow4  wl4  rowload
xrow5  wl5  rowload
xrow6  wl6  rowload
xrow7  wl7  rowload
xrow8  wl8  rowload
xrow9  wl9  rowload
xrow10 wl10 rowload
xrow11 wl11 rowload
xrow12 wl12 rowload
xrow13 wl13 rowload
xrow14 wl14 rowload
xrow15 wl15 rowload

* control pins
* The timer's pulses at ss_cold (tools/stimulus.py, COLUMN_TIMING) drive the
* pins through 100 ohm with 100 ps edges. Cells 0, 8 and 15 are written with
* each value and read back.
.include $ROOT/tests/cases/column.pins.spice
rs_gclk  gclk_s  gclk  100
rs_grst  grst_s  grst  100
rs_d     d_s     d     100
rs_wden  wden_s  wden  100
rs_sae   sae_s   sae   100
rs_pdis  pdis_s  pdis  100
rs_wl0   wl0_s   wl0   100
rs_wl1   wl1_s   wl1   100
rs_wl2   wl2_s   wl2   100
rs_wl3   wl3_s   wl3   100
rs_wl4   wl4_s   wl4   100
rs_wl5   wl5_s   wl5   100
rs_wl6   wl6_s   wl6   100
rs_wl7   wl7_s   wl7   100
rs_wl8   wl8_s   wl8   100
rs_wl9   wl9_s   wl9   100
rs_wl10  wl10_s  wl10  100
rs_wl11  wl11_s  wl11  100
rs_wl12  wl12_s  wl12  100
rs_wl13  wl13_s  wl13  100
rs_wl14  wl14_s  wl14  100
rs_wl15  wl15_s  wl15  100

.save v(gclk) v(q15) v(sae) v(xcol.bl) v(xcol.blb)

* trtol 1, as with digital sources, for the pulse timing
.option trtol=1

.control
tran 0.1n 166n
let clk = v(gclk)
let q15 = v(q15)
let bl = v(xcol.bl)
let blb = v(xcol.blb)
let sae = v(sae)
set wr_singlescale
set wr_vecnames
wrdata waves.txt clk q15 sae bl blb
.endc
.end
