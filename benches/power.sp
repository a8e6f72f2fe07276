* active power at 20 MHz alternating write and read
* ----------------------------------------------------------------------------
* power.sp: active power at 20 MHz alternating write and read
* ----------------------------------------------------------------------------

* full macro, all 16 columns extracted and every cell a transistor
.include $ROOT/spice/column.spice
.include $ROOT/spice/wclk.spice
.include $ROOT/spice/iguram.spice
.include $ROOT/spice/iguram_seq.spice

* pins
* Each pair writes and reads back a new word (0, 15, 5, 10), so the address
* buffers, registers, predecoders and decoder switch as in use.
.include $ROOT/tests/cases/power.pins.spice
.include $ROOT/benches/fixture.spice

* cells
* Each word starts with the complement of its data, so every write flips all
* 16 bits.
.include $ROOT/tests/cases/power.ic.spice

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram

.save v(vdd) v(xdut.vvdd) v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+     v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd)
+     i(v.xdut.vseq) i(v.xdut.vheader) i(v.xdut.viso) i(v.xdut.varray)
+     i(v.xdut.vtimer) i(v.xdut.vdec) i(v.xdut.vcolumns)

* Hold trtol at 1, as the digital sources did, so that edges and pulse widths
* keep their timing. Bypass skips settled devices. Solve with Sparse, because
* KLU keeps its first pivots for the branch rows of the supply meters (the
* zero-volt sources in the macro's netlist that split the power by block).
* With them the critical netlist took 18 Newton iterations a time point under
* KLU and 4.4 under Sparse 1.3. This bench alone solves with Sparse.
.option trtol=1 bypass=1 sparse

.control
tran 1n 449n

* mean supply power over two write-read pairs at 20 MHz, one of each word,
* after two pairs that settle the supplies
meas tran i_mean avg i(vdd) from=224n to=424n
meas tran vsup avg v(vdd) from=224n to=424n
let p_active_uw = -i_mean * vsup * 1e6
print p_active_uw

* always-on blocks
let p_seq = i(v.xdut.vseq) * v(vdd)
let p_iso = i(v.xdut.viso) * v(vdd)
let p_array = i(v.xdut.varray) * v(vdd)
let p_gated = i(v.xdut.vheader) * v(vdd)
meas tran e_seq avg p_seq from=224n to=424n
meas tran e_iso avg p_iso from=224n to=424n
meas tran e_array avg p_array from=224n to=424n
meas tran e_gated avg p_gated from=224n to=424n

* gated blocks, on VVDD
let p_timer = i(v.xdut.vtimer) * v(xdut.vvdd)
let p_dec = i(v.xdut.vdec) * v(xdut.vvdd)
let p_columns = i(v.xdut.vcolumns) * v(xdut.vvdd)
meas tran e_timer avg p_timer from=224n to=424n
meas tran e_dec avg p_dec from=224n to=424n
meas tran e_columns avg p_columns from=224n to=424n

* The header's share is what enters it from VDD less what leaves on VVDD.
let p_seq_uw = e_seq * 1e6
let p_iso_uw = e_iso * 1e6
let p_array_uw = e_array * 1e6
let p_timer_uw = e_timer * 1e6
let p_decoder_uw = e_dec * 1e6
let p_columns_uw = e_columns * 1e6
let p_header_uw = (e_gated - e_timer - e_dec - e_columns) * 1e6
let p_vvdd_uw = (e_timer + e_dec + e_columns) * 1e6
let p_vdd_uw = (e_seq + e_iso + e_array) * 1e6 + p_header_uw
print p_seq_uw
print p_iso_uw
print p_array_uw
print p_header_uw
print p_timer_uw
print p_decoder_uw
print p_columns_uw
print p_vdd_uw
print p_vvdd_uw

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
