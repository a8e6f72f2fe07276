* power-down supply current of the full array
* ----------------------------------------------------------------------------
* sleep.sp: power-down supply current of the full array
* ----------------------------------------------------------------------------

* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/wclk.spice
.include $ROOT/spice/iguram.spice
.include $ROOT/spice/iguram_seq.spice

* pins
* RST_N puts the macro into power-down at once and PD keeps it there, with CLK
* running at 20 MHz throughout.
.include $ROOT/tests/cases/sleep.pins.spice
.include $ROOT/benches/fixture.spice

* Time points every 20 ps over the clock edges of the averaging window (804,
* 829 and 854 ns), where the pin gate draws its charge pulses. Each source
* drives only its own resistor. At ff_hot, ticks over the whole window and the
* trapezoidal rule read 6.74 nA in 14151 time points, and these ticks and
* Gear's method 6.59 nA in 2579 (failure notes, section 12).
vtick1  tick1 0 pulse(0 1 803.5n 20p 20p 20p 80p 32)
vtick2  tick2 0 pulse(0 1 828.5n 20p 20p 20p 80p 32)
vtick3  tick3 0 pulse(0 1 853.5n 20p 20p 20p 80p 32)
rtick1  tick1 0 1meg
rtick2  tick2 0 1meg
rtick3  tick3 0 1meg

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram

* cells
* Every cell starts in the march pattern, the sequencer in its reset and the
* gated domain discharged, so that every latch is in a known state before the
* current is taken.
* word 0: 3b92
.ic v(xdut.xcol0.xcell0_q)={0} v(xdut.xcol0.xcell0_qb)={vdd}
+   v(xdut.xcol1.xcell0_q)={vdd} v(xdut.xcol1.xcell0_qb)={0}
+   v(xdut.xcol2.xcell0_q)={0} v(xdut.xcol2.xcell0_qb)={vdd}
+   v(xdut.xcol3.xcell0_q)={0} v(xdut.xcol3.xcell0_qb)={vdd}
+   v(xdut.xcol4.xcell0_q)={vdd} v(xdut.xcol4.xcell0_qb)={0}
+   v(xdut.xcol5.xcell0_q)={0} v(xdut.xcol5.xcell0_qb)={vdd}
+   v(xdut.xcol6.xcell0_q)={0} v(xdut.xcol6.xcell0_qb)={vdd}
+   v(xdut.xcol7.xcell0_q)={vdd} v(xdut.xcol7.xcell0_qb)={0}
+   v(xdut.xcol8.xcell0_q)={vdd} v(xdut.xcol8.xcell0_qb)={0}
+   v(xdut.xcol9.xcell0_q)={vdd} v(xdut.xcol9.xcell0_qb)={0}
+   v(xdut.xcol10.xcell0_q)={0} v(xdut.xcol10.xcell0_qb)={vdd}
+   v(xdut.xcol11.xcell0_q)={vdd} v(xdut.xcol11.xcell0_qb)={0}
+   v(xdut.xcol12.xcell0_q)={vdd} v(xdut.xcol12.xcell0_qb)={0}
+   v(xdut.xcol13.xcell0_q)={vdd} v(xdut.xcol13.xcell0_qb)={0}
+   v(xdut.xcol14.xcell0_q)={0} v(xdut.xcol14.xcell0_qb)={vdd}
+   v(xdut.xcol15.xcell0_q)={0} v(xdut.xcol15.xcell0_qb)={vdd}
* word 1: 99cb
.ic v(xdut.xcol0.xcell1_q)={vdd} v(xdut.xcol0.xcell1_qb)={0}
+   v(xdut.xcol1.xcell1_q)={vdd} v(xdut.xcol1.xcell1_qb)={0}
+   v(xdut.xcol2.xcell1_q)={0} v(xdut.xcol2.xcell1_qb)={vdd}
+   v(xdut.xcol3.xcell1_q)={vdd} v(xdut.xcol3.xcell1_qb)={0}
+   v(xdut.xcol4.xcell1_q)={0} v(xdut.xcol4.xcell1_qb)={vdd}
+   v(xdut.xcol5.xcell1_q)={0} v(xdut.xcol5.xcell1_qb)={vdd}
+   v(xdut.xcol6.xcell1_q)={vdd} v(xdut.xcol6.xcell1_qb)={0}
+   v(xdut.xcol7.xcell1_q)={vdd} v(xdut.xcol7.xcell1_qb)={0}
+   v(xdut.xcol8.xcell1_q)={vdd} v(xdut.xcol8.xcell1_qb)={0}
+   v(xdut.xcol9.xcell1_q)={0} v(xdut.xcol9.xcell1_qb)={vdd}
+   v(xdut.xcol10.xcell1_q)={0} v(xdut.xcol10.xcell1_qb)={vdd}
+   v(xdut.xcol11.xcell1_q)={vdd} v(xdut.xcol11.xcell1_qb)={0}
+   v(xdut.xcol12.xcell1_q)={vdd} v(xdut.xcol12.xcell1_qb)={0}
+   v(xdut.xcol13.xcell1_q)={0} v(xdut.xcol13.xcell1_qb)={vdd}
+   v(xdut.xcol14.xcell1_q)={0} v(xdut.xcol14.xcell1_qb)={vdd}
+   v(xdut.xcol15.xcell1_q)={vdd} v(xdut.xcol15.xcell1_qb)={0}
* word 2: 7f00
.ic v(xdut.xcol0.xcell2_q)={0} v(xdut.xcol0.xcell2_qb)={vdd}
+   v(xdut.xcol1.xcell2_q)={0} v(xdut.xcol1.xcell2_qb)={vdd}
+   v(xdut.xcol2.xcell2_q)={0} v(xdut.xcol2.xcell2_qb)={vdd}
+   v(xdut.xcol3.xcell2_q)={0} v(xdut.xcol3.xcell2_qb)={vdd}
+   v(xdut.xcol4.xcell2_q)={0} v(xdut.xcol4.xcell2_qb)={vdd}
+   v(xdut.xcol5.xcell2_q)={0} v(xdut.xcol5.xcell2_qb)={vdd}
+   v(xdut.xcol6.xcell2_q)={0} v(xdut.xcol6.xcell2_qb)={vdd}
+   v(xdut.xcol7.xcell2_q)={0} v(xdut.xcol7.xcell2_qb)={vdd}
+   v(xdut.xcol8.xcell2_q)={vdd} v(xdut.xcol8.xcell2_qb)={0}
+   v(xdut.xcol9.xcell2_q)={vdd} v(xdut.xcol9.xcell2_qb)={0}
+   v(xdut.xcol10.xcell2_q)={vdd} v(xdut.xcol10.xcell2_qb)={0}
+   v(xdut.xcol11.xcell2_q)={vdd} v(xdut.xcol11.xcell2_qb)={0}
+   v(xdut.xcol12.xcell2_q)={vdd} v(xdut.xcol12.xcell2_qb)={0}
+   v(xdut.xcol13.xcell2_q)={vdd} v(xdut.xcol13.xcell2_qb)={0}
+   v(xdut.xcol14.xcell2_q)={vdd} v(xdut.xcol14.xcell2_qb)={0}
+   v(xdut.xcol15.xcell2_q)={0} v(xdut.xcol15.xcell2_qb)={vdd}
* word 3: dd79
.ic v(xdut.xcol0.xcell3_q)={vdd} v(xdut.xcol0.xcell3_qb)={0}
+   v(xdut.xcol1.xcell3_q)={0} v(xdut.xcol1.xcell3_qb)={vdd}
+   v(xdut.xcol2.xcell3_q)={0} v(xdut.xcol2.xcell3_qb)={vdd}
+   v(xdut.xcol3.xcell3_q)={vdd} v(xdut.xcol3.xcell3_qb)={0}
+   v(xdut.xcol4.xcell3_q)={vdd} v(xdut.xcol4.xcell3_qb)={0}
+   v(xdut.xcol5.xcell3_q)={vdd} v(xdut.xcol5.xcell3_qb)={0}
+   v(xdut.xcol6.xcell3_q)={vdd} v(xdut.xcol6.xcell3_qb)={0}
+   v(xdut.xcol7.xcell3_q)={0} v(xdut.xcol7.xcell3_qb)={vdd}
+   v(xdut.xcol8.xcell3_q)={vdd} v(xdut.xcol8.xcell3_qb)={0}
+   v(xdut.xcol9.xcell3_q)={0} v(xdut.xcol9.xcell3_qb)={vdd}
+   v(xdut.xcol10.xcell3_q)={vdd} v(xdut.xcol10.xcell3_qb)={0}
+   v(xdut.xcol11.xcell3_q)={vdd} v(xdut.xcol11.xcell3_qb)={0}
+   v(xdut.xcol12.xcell3_q)={vdd} v(xdut.xcol12.xcell3_qb)={0}
+   v(xdut.xcol13.xcell3_q)={0} v(xdut.xcol13.xcell3_qb)={vdd}
+   v(xdut.xcol14.xcell3_q)={vdd} v(xdut.xcol14.xcell3_qb)={0}
+   v(xdut.xcol15.xcell3_q)={vdd} v(xdut.xcol15.xcell3_qb)={0}
* word 4: b2b6
.ic v(xdut.xcol0.xcell4_q)={0} v(xdut.xcol0.xcell4_qb)={vdd}
+   v(xdut.xcol1.xcell4_q)={vdd} v(xdut.xcol1.xcell4_qb)={0}
+   v(xdut.xcol2.xcell4_q)={vdd} v(xdut.xcol2.xcell4_qb)={0}
+   v(xdut.xcol3.xcell4_q)={0} v(xdut.xcol3.xcell4_qb)={vdd}
+   v(xdut.xcol4.xcell4_q)={vdd} v(xdut.xcol4.xcell4_qb)={0}
+   v(xdut.xcol5.xcell4_q)={vdd} v(xdut.xcol5.xcell4_qb)={0}
+   v(xdut.xcol6.xcell4_q)={0} v(xdut.xcol6.xcell4_qb)={vdd}
+   v(xdut.xcol7.xcell4_q)={vdd} v(xdut.xcol7.xcell4_qb)={0}
+   v(xdut.xcol8.xcell4_q)={0} v(xdut.xcol8.xcell4_qb)={vdd}
+   v(xdut.xcol9.xcell4_q)={vdd} v(xdut.xcol9.xcell4_qb)={0}
+   v(xdut.xcol10.xcell4_q)={0} v(xdut.xcol10.xcell4_qb)={vdd}
+   v(xdut.xcol11.xcell4_q)={0} v(xdut.xcol11.xcell4_qb)={vdd}
+   v(xdut.xcol12.xcell4_q)={vdd} v(xdut.xcol12.xcell4_qb)={0}
+   v(xdut.xcol13.xcell4_q)={vdd} v(xdut.xcol13.xcell4_qb)={0}
+   v(xdut.xcol14.xcell4_q)={0} v(xdut.xcol14.xcell4_qb)={vdd}
+   v(xdut.xcol15.xcell4_q)={vdd} v(xdut.xcol15.xcell4_qb)={0}
* word 5: 10ef
.ic v(xdut.xcol0.xcell5_q)={vdd} v(xdut.xcol0.xcell5_qb)={0}
+   v(xdut.xcol1.xcell5_q)={vdd} v(xdut.xcol1.xcell5_qb)={0}
+   v(xdut.xcol2.xcell5_q)={vdd} v(xdut.xcol2.xcell5_qb)={0}
+   v(xdut.xcol3.xcell5_q)={vdd} v(xdut.xcol3.xcell5_qb)={0}
+   v(xdut.xcol4.xcell5_q)={0} v(xdut.xcol4.xcell5_qb)={vdd}
+   v(xdut.xcol5.xcell5_q)={vdd} v(xdut.xcol5.xcell5_qb)={0}
+   v(xdut.xcol6.xcell5_q)={vdd} v(xdut.xcol6.xcell5_qb)={0}
+   v(xdut.xcol7.xcell5_q)={vdd} v(xdut.xcol7.xcell5_qb)={0}
+   v(xdut.xcol8.xcell5_q)={0} v(xdut.xcol8.xcell5_qb)={vdd}
+   v(xdut.xcol9.xcell5_q)={0} v(xdut.xcol9.xcell5_qb)={vdd}
+   v(xdut.xcol10.xcell5_q)={0} v(xdut.xcol10.xcell5_qb)={vdd}
+   v(xdut.xcol11.xcell5_q)={0} v(xdut.xcol11.xcell5_qb)={vdd}
+   v(xdut.xcol12.xcell5_q)={vdd} v(xdut.xcol12.xcell5_qb)={0}
+   v(xdut.xcol13.xcell5_q)={0} v(xdut.xcol13.xcell5_qb)={vdd}
+   v(xdut.xcol14.xcell5_q)={0} v(xdut.xcol14.xcell5_qb)={vdd}
+   v(xdut.xcol15.xcell5_q)={0} v(xdut.xcol15.xcell5_qb)={vdd}
* word 6: f624
.ic v(xdut.xcol0.xcell6_q)={0} v(xdut.xcol0.xcell6_qb)={vdd}
+   v(xdut.xcol1.xcell6_q)={0} v(xdut.xcol1.xcell6_qb)={vdd}
+   v(xdut.xcol2.xcell6_q)={vdd} v(xdut.xcol2.xcell6_qb)={0}
+   v(xdut.xcol3.xcell6_q)={0} v(xdut.xcol3.xcell6_qb)={vdd}
+   v(xdut.xcol4.xcell6_q)={0} v(xdut.xcol4.xcell6_qb)={vdd}
+   v(xdut.xcol5.xcell6_q)={vdd} v(xdut.xcol5.xcell6_qb)={0}
+   v(xdut.xcol6.xcell6_q)={0} v(xdut.xcol6.xcell6_qb)={vdd}
+   v(xdut.xcol7.xcell6_q)={0} v(xdut.xcol7.xcell6_qb)={vdd}
+   v(xdut.xcol8.xcell6_q)={0} v(xdut.xcol8.xcell6_qb)={vdd}
+   v(xdut.xcol9.xcell6_q)={vdd} v(xdut.xcol9.xcell6_qb)={0}
+   v(xdut.xcol10.xcell6_q)={vdd} v(xdut.xcol10.xcell6_qb)={0}
+   v(xdut.xcol11.xcell6_q)={0} v(xdut.xcol11.xcell6_qb)={vdd}
+   v(xdut.xcol12.xcell6_q)={vdd} v(xdut.xcol12.xcell6_qb)={0}
+   v(xdut.xcol13.xcell6_q)={vdd} v(xdut.xcol13.xcell6_qb)={0}
+   v(xdut.xcol14.xcell6_q)={vdd} v(xdut.xcol14.xcell6_qb)={0}
+   v(xdut.xcol15.xcell6_q)={vdd} v(xdut.xcol15.xcell6_qb)={0}
* word 7: 541d
.ic v(xdut.xcol0.xcell7_q)={vdd} v(xdut.xcol0.xcell7_qb)={0}
+   v(xdut.xcol1.xcell7_q)={0} v(xdut.xcol1.xcell7_qb)={vdd}
+   v(xdut.xcol2.xcell7_q)={vdd} v(xdut.xcol2.xcell7_qb)={0}
+   v(xdut.xcol3.xcell7_q)={vdd} v(xdut.xcol3.xcell7_qb)={0}
+   v(xdut.xcol4.xcell7_q)={vdd} v(xdut.xcol4.xcell7_qb)={0}
+   v(xdut.xcol5.xcell7_q)={0} v(xdut.xcol5.xcell7_qb)={vdd}
+   v(xdut.xcol6.xcell7_q)={0} v(xdut.xcol6.xcell7_qb)={vdd}
+   v(xdut.xcol7.xcell7_q)={0} v(xdut.xcol7.xcell7_qb)={vdd}
+   v(xdut.xcol8.xcell7_q)={0} v(xdut.xcol8.xcell7_qb)={vdd}
+   v(xdut.xcol9.xcell7_q)={0} v(xdut.xcol9.xcell7_qb)={vdd}
+   v(xdut.xcol10.xcell7_q)={vdd} v(xdut.xcol10.xcell7_qb)={0}
+   v(xdut.xcol11.xcell7_q)={0} v(xdut.xcol11.xcell7_qb)={vdd}
+   v(xdut.xcol12.xcell7_q)={vdd} v(xdut.xcol12.xcell7_qb)={0}
+   v(xdut.xcol13.xcell7_q)={0} v(xdut.xcol13.xcell7_qb)={vdd}
+   v(xdut.xcol14.xcell7_q)={vdd} v(xdut.xcol14.xcell7_qb)={0}
+   v(xdut.xcol15.xcell7_q)={0} v(xdut.xcol15.xcell7_qb)={vdd}
* word 8: 2a4a
.ic v(xdut.xcol0.xcell8_q)={0} v(xdut.xcol0.xcell8_qb)={vdd}
+   v(xdut.xcol1.xcell8_q)={vdd} v(xdut.xcol1.xcell8_qb)={0}
+   v(xdut.xcol2.xcell8_q)={0} v(xdut.xcol2.xcell8_qb)={vdd}
+   v(xdut.xcol3.xcell8_q)={vdd} v(xdut.xcol3.xcell8_qb)={0}
+   v(xdut.xcol4.xcell8_q)={0} v(xdut.xcol4.xcell8_qb)={vdd}
+   v(xdut.xcol5.xcell8_q)={0} v(xdut.xcol5.xcell8_qb)={vdd}
+   v(xdut.xcol6.xcell8_q)={vdd} v(xdut.xcol6.xcell8_qb)={0}
+   v(xdut.xcol7.xcell8_q)={0} v(xdut.xcol7.xcell8_qb)={vdd}
+   v(xdut.xcol8.xcell8_q)={0} v(xdut.xcol8.xcell8_qb)={vdd}
+   v(xdut.xcol9.xcell8_q)={vdd} v(xdut.xcol9.xcell8_qb)={0}
+   v(xdut.xcol10.xcell8_q)={0} v(xdut.xcol10.xcell8_qb)={vdd}
+   v(xdut.xcol11.xcell8_q)={vdd} v(xdut.xcol11.xcell8_qb)={0}
+   v(xdut.xcol12.xcell8_q)={0} v(xdut.xcol12.xcell8_qb)={vdd}
+   v(xdut.xcol13.xcell8_q)={vdd} v(xdut.xcol13.xcell8_qb)={0}
+   v(xdut.xcol14.xcell8_q)={0} v(xdut.xcol14.xcell8_qb)={vdd}
+   v(xdut.xcol15.xcell8_q)={0} v(xdut.xcol15.xcell8_qb)={vdd}
* word 9: 8b83
.ic v(xdut.xcol0.xcell9_q)={vdd} v(xdut.xcol0.xcell9_qb)={0}
+   v(xdut.xcol1.xcell9_q)={vdd} v(xdut.xcol1.xcell9_qb)={0}
+   v(xdut.xcol2.xcell9_q)={0} v(xdut.xcol2.xcell9_qb)={vdd}
+   v(xdut.xcol3.xcell9_q)={0} v(xdut.xcol3.xcell9_qb)={vdd}
+   v(xdut.xcol4.xcell9_q)={0} v(xdut.xcol4.xcell9_qb)={vdd}
+   v(xdut.xcol5.xcell9_q)={0} v(xdut.xcol5.xcell9_qb)={vdd}
+   v(xdut.xcol6.xcell9_q)={0} v(xdut.xcol6.xcell9_qb)={vdd}
+   v(xdut.xcol7.xcell9_q)={vdd} v(xdut.xcol7.xcell9_qb)={0}
+   v(xdut.xcol8.xcell9_q)={vdd} v(xdut.xcol8.xcell9_qb)={0}
+   v(xdut.xcol9.xcell9_q)={vdd} v(xdut.xcol9.xcell9_qb)={0}
+   v(xdut.xcol10.xcell9_q)={0} v(xdut.xcol10.xcell9_qb)={vdd}
+   v(xdut.xcol11.xcell9_q)={vdd} v(xdut.xcol11.xcell9_qb)={0}
+   v(xdut.xcol12.xcell9_q)={0} v(xdut.xcol12.xcell9_qb)={vdd}
+   v(xdut.xcol13.xcell9_q)={0} v(xdut.xcol13.xcell9_qb)={vdd}
+   v(xdut.xcol14.xcell9_q)={0} v(xdut.xcol14.xcell9_qb)={vdd}
+   v(xdut.xcol15.xcell9_q)={vdd} v(xdut.xcol15.xcell9_qb)={0}
* word 10: 69f8
.ic v(xdut.xcol0.xcell10_q)={0} v(xdut.xcol0.xcell10_qb)={vdd}
+   v(xdut.xcol1.xcell10_q)={0} v(xdut.xcol1.xcell10_qb)={vdd}
+   v(xdut.xcol2.xcell10_q)={0} v(xdut.xcol2.xcell10_qb)={vdd}
+   v(xdut.xcol3.xcell10_q)={vdd} v(xdut.xcol3.xcell10_qb)={0}
+   v(xdut.xcol4.xcell10_q)={vdd} v(xdut.xcol4.xcell10_qb)={0}
+   v(xdut.xcol5.xcell10_q)={vdd} v(xdut.xcol5.xcell10_qb)={0}
+   v(xdut.xcol6.xcell10_q)={vdd} v(xdut.xcol6.xcell10_qb)={0}
+   v(xdut.xcol7.xcell10_q)={vdd} v(xdut.xcol7.xcell10_qb)={0}
+   v(xdut.xcol8.xcell10_q)={vdd} v(xdut.xcol8.xcell10_qb)={0}
+   v(xdut.xcol9.xcell10_q)={0} v(xdut.xcol9.xcell10_qb)={vdd}
+   v(xdut.xcol10.xcell10_q)={0} v(xdut.xcol10.xcell10_qb)={vdd}
+   v(xdut.xcol11.xcell10_q)={vdd} v(xdut.xcol11.xcell10_qb)={0}
+   v(xdut.xcol12.xcell10_q)={0} v(xdut.xcol12.xcell10_qb)={vdd}
+   v(xdut.xcol13.xcell10_q)={vdd} v(xdut.xcol13.xcell10_qb)={0}
+   v(xdut.xcol14.xcell10_q)={vdd} v(xdut.xcol14.xcell10_qb)={0}
+   v(xdut.xcol15.xcell10_q)={0} v(xdut.xcol15.xcell10_qb)={vdd}
* word 11: cf31
.ic v(xdut.xcol0.xcell11_q)={vdd} v(xdut.xcol0.xcell11_qb)={0}
+   v(xdut.xcol1.xcell11_q)={0} v(xdut.xcol1.xcell11_qb)={vdd}
+   v(xdut.xcol2.xcell11_q)={0} v(xdut.xcol2.xcell11_qb)={vdd}
+   v(xdut.xcol3.xcell11_q)={0} v(xdut.xcol3.xcell11_qb)={vdd}
+   v(xdut.xcol4.xcell11_q)={vdd} v(xdut.xcol4.xcell11_qb)={0}
+   v(xdut.xcol5.xcell11_q)={vdd} v(xdut.xcol5.xcell11_qb)={0}
+   v(xdut.xcol6.xcell11_q)={0} v(xdut.xcol6.xcell11_qb)={vdd}
+   v(xdut.xcol7.xcell11_q)={0} v(xdut.xcol7.xcell11_qb)={vdd}
+   v(xdut.xcol8.xcell11_q)={vdd} v(xdut.xcol8.xcell11_qb)={0}
+   v(xdut.xcol9.xcell11_q)={vdd} v(xdut.xcol9.xcell11_qb)={0}
+   v(xdut.xcol10.xcell11_q)={vdd} v(xdut.xcol10.xcell11_qb)={0}
+   v(xdut.xcol11.xcell11_q)={vdd} v(xdut.xcol11.xcell11_qb)={0}
+   v(xdut.xcol12.xcell11_q)={0} v(xdut.xcol12.xcell11_qb)={vdd}
+   v(xdut.xcol13.xcell11_q)={0} v(xdut.xcol13.xcell11_qb)={vdd}
+   v(xdut.xcol14.xcell11_q)={vdd} v(xdut.xcol14.xcell11_qb)={0}
+   v(xdut.xcol15.xcell11_q)={vdd} v(xdut.xcol15.xcell11_qb)={0}
* word 12: ad6e
.ic v(xdut.xcol0.xcell12_q)={0} v(xdut.xcol0.xcell12_qb)={vdd}
+   v(xdut.xcol1.xcell12_q)={vdd} v(xdut.xcol1.xcell12_qb)={0}
+   v(xdut.xcol2.xcell12_q)={vdd} v(xdut.xcol2.xcell12_qb)={0}
+   v(xdut.xcol3.xcell12_q)={vdd} v(xdut.xcol3.xcell12_qb)={0}
+   v(xdut.xcol4.xcell12_q)={0} v(xdut.xcol4.xcell12_qb)={vdd}
+   v(xdut.xcol5.xcell12_q)={vdd} v(xdut.xcol5.xcell12_qb)={0}
+   v(xdut.xcol6.xcell12_q)={vdd} v(xdut.xcol6.xcell12_qb)={0}
+   v(xdut.xcol7.xcell12_q)={0} v(xdut.xcol7.xcell12_qb)={vdd}
+   v(xdut.xcol8.xcell12_q)={vdd} v(xdut.xcol8.xcell12_qb)={0}
+   v(xdut.xcol9.xcell12_q)={0} v(xdut.xcol9.xcell12_qb)={vdd}
+   v(xdut.xcol10.xcell12_q)={vdd} v(xdut.xcol10.xcell12_qb)={0}
+   v(xdut.xcol11.xcell12_q)={vdd} v(xdut.xcol11.xcell12_qb)={0}
+   v(xdut.xcol12.xcell12_q)={0} v(xdut.xcol12.xcell12_qb)={vdd}
+   v(xdut.xcol13.xcell12_q)={vdd} v(xdut.xcol13.xcell12_qb)={0}
+   v(xdut.xcol14.xcell12_q)={0} v(xdut.xcol14.xcell12_qb)={vdd}
+   v(xdut.xcol15.xcell12_q)={vdd} v(xdut.xcol15.xcell12_qb)={0}
* word 13: 02a7
.ic v(xdut.xcol0.xcell13_q)={vdd} v(xdut.xcol0.xcell13_qb)={0}
+   v(xdut.xcol1.xcell13_q)={vdd} v(xdut.xcol1.xcell13_qb)={0}
+   v(xdut.xcol2.xcell13_q)={vdd} v(xdut.xcol2.xcell13_qb)={0}
+   v(xdut.xcol3.xcell13_q)={0} v(xdut.xcol3.xcell13_qb)={vdd}
+   v(xdut.xcol4.xcell13_q)={0} v(xdut.xcol4.xcell13_qb)={vdd}
+   v(xdut.xcol5.xcell13_q)={vdd} v(xdut.xcol5.xcell13_qb)={0}
+   v(xdut.xcol6.xcell13_q)={0} v(xdut.xcol6.xcell13_qb)={vdd}
+   v(xdut.xcol7.xcell13_q)={vdd} v(xdut.xcol7.xcell13_qb)={0}
+   v(xdut.xcol8.xcell13_q)={0} v(xdut.xcol8.xcell13_qb)={vdd}
+   v(xdut.xcol9.xcell13_q)={vdd} v(xdut.xcol9.xcell13_qb)={0}
+   v(xdut.xcol10.xcell13_q)={0} v(xdut.xcol10.xcell13_qb)={vdd}
+   v(xdut.xcol11.xcell13_q)={0} v(xdut.xcol11.xcell13_qb)={vdd}
+   v(xdut.xcol12.xcell13_q)={0} v(xdut.xcol12.xcell13_qb)={vdd}
+   v(xdut.xcol13.xcell13_q)={0} v(xdut.xcol13.xcell13_qb)={vdd}
+   v(xdut.xcol14.xcell13_q)={0} v(xdut.xcol14.xcell13_qb)={vdd}
+   v(xdut.xcol15.xcell13_q)={0} v(xdut.xcol15.xcell13_qb)={vdd}
* word 14: e09c
.ic v(xdut.xcol0.xcell14_q)={0} v(xdut.xcol0.xcell14_qb)={vdd}
+   v(xdut.xcol1.xcell14_q)={0} v(xdut.xcol1.xcell14_qb)={vdd}
+   v(xdut.xcol2.xcell14_q)={vdd} v(xdut.xcol2.xcell14_qb)={0}
+   v(xdut.xcol3.xcell14_q)={vdd} v(xdut.xcol3.xcell14_qb)={0}
+   v(xdut.xcol4.xcell14_q)={vdd} v(xdut.xcol4.xcell14_qb)={0}
+   v(xdut.xcol5.xcell14_q)={0} v(xdut.xcol5.xcell14_qb)={vdd}
+   v(xdut.xcol6.xcell14_q)={0} v(xdut.xcol6.xcell14_qb)={vdd}
+   v(xdut.xcol7.xcell14_q)={vdd} v(xdut.xcol7.xcell14_qb)={0}
+   v(xdut.xcol8.xcell14_q)={0} v(xdut.xcol8.xcell14_qb)={vdd}
+   v(xdut.xcol9.xcell14_q)={0} v(xdut.xcol9.xcell14_qb)={vdd}
+   v(xdut.xcol10.xcell14_q)={0} v(xdut.xcol10.xcell14_qb)={vdd}
+   v(xdut.xcol11.xcell14_q)={0} v(xdut.xcol11.xcell14_qb)={vdd}
+   v(xdut.xcol12.xcell14_q)={0} v(xdut.xcol12.xcell14_qb)={vdd}
+   v(xdut.xcol13.xcell14_q)={vdd} v(xdut.xcol13.xcell14_qb)={0}
+   v(xdut.xcol14.xcell14_q)={vdd} v(xdut.xcol14.xcell14_qb)={0}
+   v(xdut.xcol15.xcell14_q)={vdd} v(xdut.xcol15.xcell14_qb)={0}
* word 15: 46d5
.ic v(xdut.xcol0.xcell15_q)={vdd} v(xdut.xcol0.xcell15_qb)={0}
+   v(xdut.xcol1.xcell15_q)={0} v(xdut.xcol1.xcell15_qb)={vdd}
+   v(xdut.xcol2.xcell15_q)={vdd} v(xdut.xcol2.xcell15_qb)={0}
+   v(xdut.xcol3.xcell15_q)={0} v(xdut.xcol3.xcell15_qb)={vdd}
+   v(xdut.xcol4.xcell15_q)={vdd} v(xdut.xcol4.xcell15_qb)={0}
+   v(xdut.xcol5.xcell15_q)={0} v(xdut.xcol5.xcell15_qb)={vdd}
+   v(xdut.xcol6.xcell15_q)={vdd} v(xdut.xcol6.xcell15_qb)={0}
+   v(xdut.xcol7.xcell15_q)={vdd} v(xdut.xcol7.xcell15_qb)={0}
+   v(xdut.xcol8.xcell15_q)={0} v(xdut.xcol8.xcell15_qb)={vdd}
+   v(xdut.xcol9.xcell15_q)={vdd} v(xdut.xcol9.xcell15_qb)={0}
+   v(xdut.xcol10.xcell15_q)={vdd} v(xdut.xcol10.xcell15_qb)={0}
+   v(xdut.xcol11.xcell15_q)={0} v(xdut.xcol11.xcell15_qb)={vdd}
+   v(xdut.xcol12.xcell15_q)={0} v(xdut.xcol12.xcell15_qb)={vdd}
+   v(xdut.xcol13.xcell15_q)={0} v(xdut.xcol13.xcell15_qb)={vdd}
+   v(xdut.xcol14.xcell15_q)={vdd} v(xdut.xcol14.xcell15_qb)={0}
+   v(xdut.xcol15.xcell15_q)={0} v(xdut.xcol15.xcell15_qb)={vdd}

.save v(clk) v(pd) i(vdd)
+     i(vclk_s) i(vcen_s) i(vwen_s) i(va0_s) i(va1_s) i(va2_s) i(va3_s) i(vd0_s)
+     i(vd1_s) i(vd2_s) i(vd3_s) i(vd4_s) i(vd5_s) i(vd6_s) i(vd7_s) i(vd8_s)
+     i(vd9_s) i(vd10_s) i(vd11_s) i(vd12_s) i(vd13_s) i(vd14_s) i(vd15_s) i(vpd_s)
+     i(vrst_n_s)

* Integrate by Gear's method, whose currents do not ring from point to point
* as the trapezoidal rule's do, and bypass no device, because the figure is a
* nanoampere average. Without the ticks the trapezoidal rule read 7.54 nA at
* ff_hot and Gear's 6.83. Solve with Sparse 1.3: with the supply meters and
* the input buffers KLU took over 30 minutes (failure notes, 10.2).
.option method=gear sparse

.control
* Start from the held values (uic). An operating point with 512 held nodes did
* not finish its gmin stepping in several minutes, and every other node
* settles within nanoseconds of the start.
tran 2n 860n uic
* mean supply current over one clock period, 800 ns into power-down
meas tran i_mean avg i(vdd) from=804n to=854n
let i_sleep_ua = -i_mean * 1e6
print i_sleep_ua
* current that each pin's driver sends into the macro or takes from it, summed
meas tran i_clk avg i(vclk_s) from=804n to=854n
meas tran i_cen avg i(vcen_s) from=804n to=854n
meas tran i_wen avg i(vwen_s) from=804n to=854n
meas tran i_a0 avg i(va0_s) from=804n to=854n
meas tran i_a1 avg i(va1_s) from=804n to=854n
meas tran i_a2 avg i(va2_s) from=804n to=854n
meas tran i_a3 avg i(va3_s) from=804n to=854n
meas tran i_d0 avg i(vd0_s) from=804n to=854n
meas tran i_d1 avg i(vd1_s) from=804n to=854n
meas tran i_d2 avg i(vd2_s) from=804n to=854n
meas tran i_d3 avg i(vd3_s) from=804n to=854n
meas tran i_d4 avg i(vd4_s) from=804n to=854n
meas tran i_d5 avg i(vd5_s) from=804n to=854n
meas tran i_d6 avg i(vd6_s) from=804n to=854n
meas tran i_d7 avg i(vd7_s) from=804n to=854n
meas tran i_d8 avg i(vd8_s) from=804n to=854n
meas tran i_d9 avg i(vd9_s) from=804n to=854n
meas tran i_d10 avg i(vd10_s) from=804n to=854n
meas tran i_d11 avg i(vd11_s) from=804n to=854n
meas tran i_d12 avg i(vd12_s) from=804n to=854n
meas tran i_d13 avg i(vd13_s) from=804n to=854n
meas tran i_d14 avg i(vd14_s) from=804n to=854n
meas tran i_d15 avg i(vd15_s) from=804n to=854n
meas tran i_pd avg i(vpd_s) from=804n to=854n
meas tran i_rst_n avg i(vrst_n_s) from=804n to=854n
let i_pins = abs(i_clk) + abs(i_cen) + abs(i_wen) + abs(i_a0) + abs(i_a1) + abs(i_a2)
let i_pins = i_pins + abs(i_a3) + abs(i_d0) + abs(i_d1) + abs(i_d2) + abs(i_d3) + abs(i_d4)
let i_pins = i_pins + abs(i_d5) + abs(i_d6) + abs(i_d7) + abs(i_d8) + abs(i_d9) + abs(i_d10)
let i_pins = i_pins + abs(i_d11) + abs(i_d12) + abs(i_d13) + abs(i_d14) + abs(i_d15) + abs(i_pd)
let i_pins = i_pins + abs(i_rst_n)
let i_pins_na = i_pins * 1e9
print i_pins_na
.endc
.end
