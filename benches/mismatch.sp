* column write and read under mismatch, driven by the macro's periphery
* ----------------------------------------------------------------------------
* mismatch.sp: column write and read under mismatch, macro periphery
* ----------------------------------------------------------------------------

* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/wclk.spice
.include $ROOT/spice/iguram_rig.spice

* The rig's timer, decoder, clamps and isolation drive the column at the run's
* corner. Every cell and every periphery block is an instance, so each device
* draws its own mismatch. The column sits in the deck, not in the rig, so that
* the bitline probes still reach it once it is extracted.
vdd     vdd  0  {vdd}
xrig    clk grst clamp iso_n cen wen a0 a1 a2 a3
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pdis wclk wden sae sa q15 vdd 0 iguram_rig
xcol15  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pdis d15 wclk wden grst sae sa vdd vdd 0 column
cq15    q15 0 10f

* pins and sequencer outputs, the only vectors
* Every cell is written with each value and read twice.
.include $ROOT/tests/cases/mismatch.pins.spice
rs_clk    clk_s    clk    100
rs_cen    cen_s    cen    100
rs_wen    wen_s    wen    100
rs_a0     a0_s     a0     100
rs_a1     a1_s     a1     100
rs_a2     a2_s     a2     100
rs_a3     a3_s     a3     100
rs_d15    d15_s    d15    100
rs_grst   grst_s   grst   100
rs_clamp  clamp_s  clamp  100
rs_iso_n  iso_n_s  iso_n  100

* Keep ngspice's default trtol (7) and bypass settled devices, because this
* bench judges bits. Against trtol 2 a mismatch sample at ss_cold ran 1.7
* times sooner with the same bits. Its least split read 338.3 mV against 329.3
* (sampled at SAE between coarser steps) and its WL-to-SAE delay 0.936 ns
* against 0.936.
.option bypass=1

.save v(clk) v(q15) v(sae) v(xcol15.bl) v(xcol15.blb)
+     v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

.control
tran 1n 1174n
let bl = v(xcol15.bl)
let blb = v(xcol15.blb)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(q15) v(sae) bl blb v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc
.end
