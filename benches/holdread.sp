* column read from the hold level after a long rest, macro periphery
* ----------------------------------------------------------------------------
* holdread.sp: column read from the hold level after a long rest
* ----------------------------------------------------------------------------

* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/wclk.spice
.include $ROOT/spice/iguram_rig.spice

* The rig's timer, decoder, clamps and isolation drive the column at the run's
* corner. The column sits in the deck, not in the rig, so that the probes
* still reach it once it is extracted.
vdd     vdd  0  {vdd}
xrig    clk grst clamp iso_n cen wen a0 a1 a2 a3
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pdis wclk wden sae sa q15 vdd 0 iguram_rig
xcol15  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pdis d15 wclk wden grst sae sa vdd vdd 0 column
cq15    q15 0 10f

* pins and sequencer outputs, the only vectors
* Every cell starts preset and rests for one second with the sequencer's
* outputs at their power-down levels (wordlines clamped, bitlines
* predischarged, gated registers in reset, VVDD up), so that its low node
* settles at its hold level. It is then read. Neighbouring rows hold opposite
* values. The control block runs the transient twice: with held at 1 the cells
* hold the words of the reads file, and with held at 0 their complements, so
* every cell holds each value in turn.
.include $ROOT/tests/cases/holdread.pins.spice
.param held = 1
.include $ROOT/tests/cases/holdread.ic.spice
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

.save v(clk) v(q15) v(sae) v(xcol15.bl) v(xcol15.blb) v(xcol15.xcell0.q) v(xcol15.xcell0.qb)
+     v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

.control
set wr_singlescale
set wr_vecnames
* steps of up to 10 ms in the rest
tran 1n 1000000224n 0 10m
* low node of cell 0, which holds a 1, at the end of the rest
meas tran vlow find v(xcol15.xcell0.qb) at=1000000014.0n
let vlow_mv = vlow * 1e3
print vlow_mv
let bl = v(xcol15.bl)
let blb = v(xcol15.blb)
wrdata waves1.txt v(clk) v(q15) v(sae) bl blb v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
* the complements: cell 0 holds a 0
alterparam held = 0
reset
tran 1n 1000000224n 0 10m
meas tran vlow find v(xcol15.xcell0.q) at=1000000014.0n
let vlow_mv = vlow * 1e3
print vlow_mv
let bl = v(xcol15.bl)
let blb = v(xcol15.blb)
wrdata waves0.txt v(clk) v(q15) v(sae) bl blb v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc
.end
