* column write and read under mismatch
* ----------------------------------------------------------------------------
* mismatch.sp: column write and read under mismatch
* ----------------------------------------------------------------------------
* One column (15) with the real timer, decoder, clamps, isolation, header and
* sequencer around it, so that its pulses are the macro's at each corner.
* Every cell is written with each value and read twice.

* macro pieces
.include $ROOT/spice/column.spice
.include $ROOT/spice/iguram_seq.spice

* pins
.model stim d_source(input_file = "$ROOT/tests/cases/mismatch.vec")
.include $ROOT/benches/fixture.spice

* column rig, as in iguram with one column
vss vss 0 0
xseq    clk pd cen rst_n busy sleep vdis clamp iso_n grst rdy gclk vdd vss iguram_seq
xheader vdd vvdd sleep vdis vss header
xtimer  gclk cen wen a0 a1 a2 a3 grst ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3
+       wlen sae wden acc busyg vvdd vss timer
xdec    ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vvdd vss dec
xclamp0  wl0  clamp vss wlclamp
xclamp1  wl1  clamp vss wlclamp
xclamp2  wl2  clamp vss wlclamp
xclamp3  wl3  clamp vss wlclamp
xclamp4  wl4  clamp vss wlclamp
xclamp5  wl5  clamp vss wlclamp
xclamp6  wl6  clamp vss wlclamp
xclamp7  wl7  clamp vss wlclamp
xclamp8  wl8  clamp vss wlclamp
xclamp9  wl9  clamp vss wlclamp
xclamp10 wl10 clamp vss wlclamp
xclamp11 wl11 clamp vss wlclamp
xclamp12 wl12 clamp vss wlclamp
xclamp13 wl13 clamp vss wlclamp
xclamp14 wl14 clamp vss wlclamp
xclamp15 wl15 clamp vss wlclamp
xiso    iso_n vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss sa15 busyg acc
+       q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 busy pdis vdd vss iso
xcol15  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pdis d15 gclk wden grst sae sa15 vdd vvdd vss column

* wordline wire estimate of a full row
cwwl0  wl0  vss 10f
cwwl1  wl1  vss 10f
cwwl2  wl2  vss 10f
cwwl3  wl3  vss 10f
cwwl4  wl4  vss 10f
cwwl5  wl5  vss 10f
cwwl6  wl6  vss 10f
cwwl7  wl7  vss 10f
cwwl8  wl8  vss 10f
cwwl9  wl9  vss 10f
cwwl10 wl10 vss 10f
cwwl11 wl11 vss 10f
cwwl12 wl12 vss 10f
cwwl13 wl13 vss 10f
cwwl14 wl14 vss 10f
cwwl15 wl15 vss 10f

.save v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
tran 100p 1954n
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
