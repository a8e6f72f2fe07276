* power-down supply current of the full array
* ----------------------------------------------------------------------------
* sleep.sp: power-down supply current of the full array
* ----------------------------------------------------------------------------
* RST_N puts the macro into power-down at once and PD keeps it there, with CLK
* running at 20 MHz throughout. Every cell starts in the march pattern by .ic,
* the sequencer by its reset and the gated domain discharged, so every latch
* is in a known state before the current is taken. The transient starts from
* these values (uic): an operating point with 512 held nodes did not finish
* its gmin stepping in several minutes, and every other node settles within
* nanoseconds of the start.

* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/iguram.spice
.include $ROOT/spice/iguram_seq.spice

* pins
.include $ROOT/tests/cases/sleep.pins.spice
.include $ROOT/benches/fixture.spice

* Time points every 20 ps in the averaging window: with coarser steps the
* clock's charge pulses at the pin gate integrate to a current of the wrong
* sign, a few nanoamperes. The source drives only its own resistor.
vtick   tick 0 pwl(0 0 20p 1 40p 0 r=0 td=800n)
rtick   tick 0 1meg

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rst_n rdy vdd 0 iguram

* cells
* word 0: 3b92
.ic v(xdut.xcol0.xcell0.q)={0} v(xdut.xcol0.xcell0.qb)={vdd}
+   v(xdut.xcol1.xcell0.q)={vdd} v(xdut.xcol1.xcell0.qb)={0}
+   v(xdut.xcol2.xcell0.q)={0} v(xdut.xcol2.xcell0.qb)={vdd}
+   v(xdut.xcol3.xcell0.q)={0} v(xdut.xcol3.xcell0.qb)={vdd}
+   v(xdut.xcol4.xcell0.q)={vdd} v(xdut.xcol4.xcell0.qb)={0}
+   v(xdut.xcol5.xcell0.q)={0} v(xdut.xcol5.xcell0.qb)={vdd}
+   v(xdut.xcol6.xcell0.q)={0} v(xdut.xcol6.xcell0.qb)={vdd}
+   v(xdut.xcol7.xcell0.q)={vdd} v(xdut.xcol7.xcell0.qb)={0}
+   v(xdut.xcol8.xcell0.q)={vdd} v(xdut.xcol8.xcell0.qb)={0}
+   v(xdut.xcol9.xcell0.q)={vdd} v(xdut.xcol9.xcell0.qb)={0}
+   v(xdut.xcol10.xcell0.q)={0} v(xdut.xcol10.xcell0.qb)={vdd}
+   v(xdut.xcol11.xcell0.q)={vdd} v(xdut.xcol11.xcell0.qb)={0}
+   v(xdut.xcol12.xcell0.q)={vdd} v(xdut.xcol12.xcell0.qb)={0}
+   v(xdut.xcol13.xcell0.q)={vdd} v(xdut.xcol13.xcell0.qb)={0}
+   v(xdut.xcol14.xcell0.q)={0} v(xdut.xcol14.xcell0.qb)={vdd}
+   v(xdut.xcol15.xcell0.q)={0} v(xdut.xcol15.xcell0.qb)={vdd}
* word 1: 99cb
.ic v(xdut.xcol0.xcell1.q)={vdd} v(xdut.xcol0.xcell1.qb)={0}
+   v(xdut.xcol1.xcell1.q)={vdd} v(xdut.xcol1.xcell1.qb)={0}
+   v(xdut.xcol2.xcell1.q)={0} v(xdut.xcol2.xcell1.qb)={vdd}
+   v(xdut.xcol3.xcell1.q)={vdd} v(xdut.xcol3.xcell1.qb)={0}
+   v(xdut.xcol4.xcell1.q)={0} v(xdut.xcol4.xcell1.qb)={vdd}
+   v(xdut.xcol5.xcell1.q)={0} v(xdut.xcol5.xcell1.qb)={vdd}
+   v(xdut.xcol6.xcell1.q)={vdd} v(xdut.xcol6.xcell1.qb)={0}
+   v(xdut.xcol7.xcell1.q)={vdd} v(xdut.xcol7.xcell1.qb)={0}
+   v(xdut.xcol8.xcell1.q)={vdd} v(xdut.xcol8.xcell1.qb)={0}
+   v(xdut.xcol9.xcell1.q)={0} v(xdut.xcol9.xcell1.qb)={vdd}
+   v(xdut.xcol10.xcell1.q)={0} v(xdut.xcol10.xcell1.qb)={vdd}
+   v(xdut.xcol11.xcell1.q)={vdd} v(xdut.xcol11.xcell1.qb)={0}
+   v(xdut.xcol12.xcell1.q)={vdd} v(xdut.xcol12.xcell1.qb)={0}
+   v(xdut.xcol13.xcell1.q)={0} v(xdut.xcol13.xcell1.qb)={vdd}
+   v(xdut.xcol14.xcell1.q)={0} v(xdut.xcol14.xcell1.qb)={vdd}
+   v(xdut.xcol15.xcell1.q)={vdd} v(xdut.xcol15.xcell1.qb)={0}
* word 2: 7f00
.ic v(xdut.xcol0.xcell2.q)={0} v(xdut.xcol0.xcell2.qb)={vdd}
+   v(xdut.xcol1.xcell2.q)={0} v(xdut.xcol1.xcell2.qb)={vdd}
+   v(xdut.xcol2.xcell2.q)={0} v(xdut.xcol2.xcell2.qb)={vdd}
+   v(xdut.xcol3.xcell2.q)={0} v(xdut.xcol3.xcell2.qb)={vdd}
+   v(xdut.xcol4.xcell2.q)={0} v(xdut.xcol4.xcell2.qb)={vdd}
+   v(xdut.xcol5.xcell2.q)={0} v(xdut.xcol5.xcell2.qb)={vdd}
+   v(xdut.xcol6.xcell2.q)={0} v(xdut.xcol6.xcell2.qb)={vdd}
+   v(xdut.xcol7.xcell2.q)={0} v(xdut.xcol7.xcell2.qb)={vdd}
+   v(xdut.xcol8.xcell2.q)={vdd} v(xdut.xcol8.xcell2.qb)={0}
+   v(xdut.xcol9.xcell2.q)={vdd} v(xdut.xcol9.xcell2.qb)={0}
+   v(xdut.xcol10.xcell2.q)={vdd} v(xdut.xcol10.xcell2.qb)={0}
+   v(xdut.xcol11.xcell2.q)={vdd} v(xdut.xcol11.xcell2.qb)={0}
+   v(xdut.xcol12.xcell2.q)={vdd} v(xdut.xcol12.xcell2.qb)={0}
+   v(xdut.xcol13.xcell2.q)={vdd} v(xdut.xcol13.xcell2.qb)={0}
+   v(xdut.xcol14.xcell2.q)={vdd} v(xdut.xcol14.xcell2.qb)={0}
+   v(xdut.xcol15.xcell2.q)={0} v(xdut.xcol15.xcell2.qb)={vdd}
* word 3: dd79
.ic v(xdut.xcol0.xcell3.q)={vdd} v(xdut.xcol0.xcell3.qb)={0}
+   v(xdut.xcol1.xcell3.q)={0} v(xdut.xcol1.xcell3.qb)={vdd}
+   v(xdut.xcol2.xcell3.q)={0} v(xdut.xcol2.xcell3.qb)={vdd}
+   v(xdut.xcol3.xcell3.q)={vdd} v(xdut.xcol3.xcell3.qb)={0}
+   v(xdut.xcol4.xcell3.q)={vdd} v(xdut.xcol4.xcell3.qb)={0}
+   v(xdut.xcol5.xcell3.q)={vdd} v(xdut.xcol5.xcell3.qb)={0}
+   v(xdut.xcol6.xcell3.q)={vdd} v(xdut.xcol6.xcell3.qb)={0}
+   v(xdut.xcol7.xcell3.q)={0} v(xdut.xcol7.xcell3.qb)={vdd}
+   v(xdut.xcol8.xcell3.q)={vdd} v(xdut.xcol8.xcell3.qb)={0}
+   v(xdut.xcol9.xcell3.q)={0} v(xdut.xcol9.xcell3.qb)={vdd}
+   v(xdut.xcol10.xcell3.q)={vdd} v(xdut.xcol10.xcell3.qb)={0}
+   v(xdut.xcol11.xcell3.q)={vdd} v(xdut.xcol11.xcell3.qb)={0}
+   v(xdut.xcol12.xcell3.q)={vdd} v(xdut.xcol12.xcell3.qb)={0}
+   v(xdut.xcol13.xcell3.q)={0} v(xdut.xcol13.xcell3.qb)={vdd}
+   v(xdut.xcol14.xcell3.q)={vdd} v(xdut.xcol14.xcell3.qb)={0}
+   v(xdut.xcol15.xcell3.q)={vdd} v(xdut.xcol15.xcell3.qb)={0}
* word 4: b2b6
.ic v(xdut.xcol0.xcell4.q)={0} v(xdut.xcol0.xcell4.qb)={vdd}
+   v(xdut.xcol1.xcell4.q)={vdd} v(xdut.xcol1.xcell4.qb)={0}
+   v(xdut.xcol2.xcell4.q)={vdd} v(xdut.xcol2.xcell4.qb)={0}
+   v(xdut.xcol3.xcell4.q)={0} v(xdut.xcol3.xcell4.qb)={vdd}
+   v(xdut.xcol4.xcell4.q)={vdd} v(xdut.xcol4.xcell4.qb)={0}
+   v(xdut.xcol5.xcell4.q)={vdd} v(xdut.xcol5.xcell4.qb)={0}
+   v(xdut.xcol6.xcell4.q)={0} v(xdut.xcol6.xcell4.qb)={vdd}
+   v(xdut.xcol7.xcell4.q)={vdd} v(xdut.xcol7.xcell4.qb)={0}
+   v(xdut.xcol8.xcell4.q)={0} v(xdut.xcol8.xcell4.qb)={vdd}
+   v(xdut.xcol9.xcell4.q)={vdd} v(xdut.xcol9.xcell4.qb)={0}
+   v(xdut.xcol10.xcell4.q)={0} v(xdut.xcol10.xcell4.qb)={vdd}
+   v(xdut.xcol11.xcell4.q)={0} v(xdut.xcol11.xcell4.qb)={vdd}
+   v(xdut.xcol12.xcell4.q)={vdd} v(xdut.xcol12.xcell4.qb)={0}
+   v(xdut.xcol13.xcell4.q)={vdd} v(xdut.xcol13.xcell4.qb)={0}
+   v(xdut.xcol14.xcell4.q)={0} v(xdut.xcol14.xcell4.qb)={vdd}
+   v(xdut.xcol15.xcell4.q)={vdd} v(xdut.xcol15.xcell4.qb)={0}
* word 5: 10ef
.ic v(xdut.xcol0.xcell5.q)={vdd} v(xdut.xcol0.xcell5.qb)={0}
+   v(xdut.xcol1.xcell5.q)={vdd} v(xdut.xcol1.xcell5.qb)={0}
+   v(xdut.xcol2.xcell5.q)={vdd} v(xdut.xcol2.xcell5.qb)={0}
+   v(xdut.xcol3.xcell5.q)={vdd} v(xdut.xcol3.xcell5.qb)={0}
+   v(xdut.xcol4.xcell5.q)={0} v(xdut.xcol4.xcell5.qb)={vdd}
+   v(xdut.xcol5.xcell5.q)={vdd} v(xdut.xcol5.xcell5.qb)={0}
+   v(xdut.xcol6.xcell5.q)={vdd} v(xdut.xcol6.xcell5.qb)={0}
+   v(xdut.xcol7.xcell5.q)={vdd} v(xdut.xcol7.xcell5.qb)={0}
+   v(xdut.xcol8.xcell5.q)={0} v(xdut.xcol8.xcell5.qb)={vdd}
+   v(xdut.xcol9.xcell5.q)={0} v(xdut.xcol9.xcell5.qb)={vdd}
+   v(xdut.xcol10.xcell5.q)={0} v(xdut.xcol10.xcell5.qb)={vdd}
+   v(xdut.xcol11.xcell5.q)={0} v(xdut.xcol11.xcell5.qb)={vdd}
+   v(xdut.xcol12.xcell5.q)={vdd} v(xdut.xcol12.xcell5.qb)={0}
+   v(xdut.xcol13.xcell5.q)={0} v(xdut.xcol13.xcell5.qb)={vdd}
+   v(xdut.xcol14.xcell5.q)={0} v(xdut.xcol14.xcell5.qb)={vdd}
+   v(xdut.xcol15.xcell5.q)={0} v(xdut.xcol15.xcell5.qb)={vdd}
* word 6: f624
.ic v(xdut.xcol0.xcell6.q)={0} v(xdut.xcol0.xcell6.qb)={vdd}
+   v(xdut.xcol1.xcell6.q)={0} v(xdut.xcol1.xcell6.qb)={vdd}
+   v(xdut.xcol2.xcell6.q)={vdd} v(xdut.xcol2.xcell6.qb)={0}
+   v(xdut.xcol3.xcell6.q)={0} v(xdut.xcol3.xcell6.qb)={vdd}
+   v(xdut.xcol4.xcell6.q)={0} v(xdut.xcol4.xcell6.qb)={vdd}
+   v(xdut.xcol5.xcell6.q)={vdd} v(xdut.xcol5.xcell6.qb)={0}
+   v(xdut.xcol6.xcell6.q)={0} v(xdut.xcol6.xcell6.qb)={vdd}
+   v(xdut.xcol7.xcell6.q)={0} v(xdut.xcol7.xcell6.qb)={vdd}
+   v(xdut.xcol8.xcell6.q)={0} v(xdut.xcol8.xcell6.qb)={vdd}
+   v(xdut.xcol9.xcell6.q)={vdd} v(xdut.xcol9.xcell6.qb)={0}
+   v(xdut.xcol10.xcell6.q)={vdd} v(xdut.xcol10.xcell6.qb)={0}
+   v(xdut.xcol11.xcell6.q)={0} v(xdut.xcol11.xcell6.qb)={vdd}
+   v(xdut.xcol12.xcell6.q)={vdd} v(xdut.xcol12.xcell6.qb)={0}
+   v(xdut.xcol13.xcell6.q)={vdd} v(xdut.xcol13.xcell6.qb)={0}
+   v(xdut.xcol14.xcell6.q)={vdd} v(xdut.xcol14.xcell6.qb)={0}
+   v(xdut.xcol15.xcell6.q)={vdd} v(xdut.xcol15.xcell6.qb)={0}
* word 7: 541d
.ic v(xdut.xcol0.xcell7.q)={vdd} v(xdut.xcol0.xcell7.qb)={0}
+   v(xdut.xcol1.xcell7.q)={0} v(xdut.xcol1.xcell7.qb)={vdd}
+   v(xdut.xcol2.xcell7.q)={vdd} v(xdut.xcol2.xcell7.qb)={0}
+   v(xdut.xcol3.xcell7.q)={vdd} v(xdut.xcol3.xcell7.qb)={0}
+   v(xdut.xcol4.xcell7.q)={vdd} v(xdut.xcol4.xcell7.qb)={0}
+   v(xdut.xcol5.xcell7.q)={0} v(xdut.xcol5.xcell7.qb)={vdd}
+   v(xdut.xcol6.xcell7.q)={0} v(xdut.xcol6.xcell7.qb)={vdd}
+   v(xdut.xcol7.xcell7.q)={0} v(xdut.xcol7.xcell7.qb)={vdd}
+   v(xdut.xcol8.xcell7.q)={0} v(xdut.xcol8.xcell7.qb)={vdd}
+   v(xdut.xcol9.xcell7.q)={0} v(xdut.xcol9.xcell7.qb)={vdd}
+   v(xdut.xcol10.xcell7.q)={vdd} v(xdut.xcol10.xcell7.qb)={0}
+   v(xdut.xcol11.xcell7.q)={0} v(xdut.xcol11.xcell7.qb)={vdd}
+   v(xdut.xcol12.xcell7.q)={vdd} v(xdut.xcol12.xcell7.qb)={0}
+   v(xdut.xcol13.xcell7.q)={0} v(xdut.xcol13.xcell7.qb)={vdd}
+   v(xdut.xcol14.xcell7.q)={vdd} v(xdut.xcol14.xcell7.qb)={0}
+   v(xdut.xcol15.xcell7.q)={0} v(xdut.xcol15.xcell7.qb)={vdd}
* word 8: 2a4a
.ic v(xdut.xcol0.xcell8.q)={0} v(xdut.xcol0.xcell8.qb)={vdd}
+   v(xdut.xcol1.xcell8.q)={vdd} v(xdut.xcol1.xcell8.qb)={0}
+   v(xdut.xcol2.xcell8.q)={0} v(xdut.xcol2.xcell8.qb)={vdd}
+   v(xdut.xcol3.xcell8.q)={vdd} v(xdut.xcol3.xcell8.qb)={0}
+   v(xdut.xcol4.xcell8.q)={0} v(xdut.xcol4.xcell8.qb)={vdd}
+   v(xdut.xcol5.xcell8.q)={0} v(xdut.xcol5.xcell8.qb)={vdd}
+   v(xdut.xcol6.xcell8.q)={vdd} v(xdut.xcol6.xcell8.qb)={0}
+   v(xdut.xcol7.xcell8.q)={0} v(xdut.xcol7.xcell8.qb)={vdd}
+   v(xdut.xcol8.xcell8.q)={0} v(xdut.xcol8.xcell8.qb)={vdd}
+   v(xdut.xcol9.xcell8.q)={vdd} v(xdut.xcol9.xcell8.qb)={0}
+   v(xdut.xcol10.xcell8.q)={0} v(xdut.xcol10.xcell8.qb)={vdd}
+   v(xdut.xcol11.xcell8.q)={vdd} v(xdut.xcol11.xcell8.qb)={0}
+   v(xdut.xcol12.xcell8.q)={0} v(xdut.xcol12.xcell8.qb)={vdd}
+   v(xdut.xcol13.xcell8.q)={vdd} v(xdut.xcol13.xcell8.qb)={0}
+   v(xdut.xcol14.xcell8.q)={0} v(xdut.xcol14.xcell8.qb)={vdd}
+   v(xdut.xcol15.xcell8.q)={0} v(xdut.xcol15.xcell8.qb)={vdd}
* word 9: 8b83
.ic v(xdut.xcol0.xcell9.q)={vdd} v(xdut.xcol0.xcell9.qb)={0}
+   v(xdut.xcol1.xcell9.q)={vdd} v(xdut.xcol1.xcell9.qb)={0}
+   v(xdut.xcol2.xcell9.q)={0} v(xdut.xcol2.xcell9.qb)={vdd}
+   v(xdut.xcol3.xcell9.q)={0} v(xdut.xcol3.xcell9.qb)={vdd}
+   v(xdut.xcol4.xcell9.q)={0} v(xdut.xcol4.xcell9.qb)={vdd}
+   v(xdut.xcol5.xcell9.q)={0} v(xdut.xcol5.xcell9.qb)={vdd}
+   v(xdut.xcol6.xcell9.q)={0} v(xdut.xcol6.xcell9.qb)={vdd}
+   v(xdut.xcol7.xcell9.q)={vdd} v(xdut.xcol7.xcell9.qb)={0}
+   v(xdut.xcol8.xcell9.q)={vdd} v(xdut.xcol8.xcell9.qb)={0}
+   v(xdut.xcol9.xcell9.q)={vdd} v(xdut.xcol9.xcell9.qb)={0}
+   v(xdut.xcol10.xcell9.q)={0} v(xdut.xcol10.xcell9.qb)={vdd}
+   v(xdut.xcol11.xcell9.q)={vdd} v(xdut.xcol11.xcell9.qb)={0}
+   v(xdut.xcol12.xcell9.q)={0} v(xdut.xcol12.xcell9.qb)={vdd}
+   v(xdut.xcol13.xcell9.q)={0} v(xdut.xcol13.xcell9.qb)={vdd}
+   v(xdut.xcol14.xcell9.q)={0} v(xdut.xcol14.xcell9.qb)={vdd}
+   v(xdut.xcol15.xcell9.q)={vdd} v(xdut.xcol15.xcell9.qb)={0}
* word 10: 69f8
.ic v(xdut.xcol0.xcell10.q)={0} v(xdut.xcol0.xcell10.qb)={vdd}
+   v(xdut.xcol1.xcell10.q)={0} v(xdut.xcol1.xcell10.qb)={vdd}
+   v(xdut.xcol2.xcell10.q)={0} v(xdut.xcol2.xcell10.qb)={vdd}
+   v(xdut.xcol3.xcell10.q)={vdd} v(xdut.xcol3.xcell10.qb)={0}
+   v(xdut.xcol4.xcell10.q)={vdd} v(xdut.xcol4.xcell10.qb)={0}
+   v(xdut.xcol5.xcell10.q)={vdd} v(xdut.xcol5.xcell10.qb)={0}
+   v(xdut.xcol6.xcell10.q)={vdd} v(xdut.xcol6.xcell10.qb)={0}
+   v(xdut.xcol7.xcell10.q)={vdd} v(xdut.xcol7.xcell10.qb)={0}
+   v(xdut.xcol8.xcell10.q)={vdd} v(xdut.xcol8.xcell10.qb)={0}
+   v(xdut.xcol9.xcell10.q)={0} v(xdut.xcol9.xcell10.qb)={vdd}
+   v(xdut.xcol10.xcell10.q)={0} v(xdut.xcol10.xcell10.qb)={vdd}
+   v(xdut.xcol11.xcell10.q)={vdd} v(xdut.xcol11.xcell10.qb)={0}
+   v(xdut.xcol12.xcell10.q)={0} v(xdut.xcol12.xcell10.qb)={vdd}
+   v(xdut.xcol13.xcell10.q)={vdd} v(xdut.xcol13.xcell10.qb)={0}
+   v(xdut.xcol14.xcell10.q)={vdd} v(xdut.xcol14.xcell10.qb)={0}
+   v(xdut.xcol15.xcell10.q)={0} v(xdut.xcol15.xcell10.qb)={vdd}
* word 11: cf31
.ic v(xdut.xcol0.xcell11.q)={vdd} v(xdut.xcol0.xcell11.qb)={0}
+   v(xdut.xcol1.xcell11.q)={0} v(xdut.xcol1.xcell11.qb)={vdd}
+   v(xdut.xcol2.xcell11.q)={0} v(xdut.xcol2.xcell11.qb)={vdd}
+   v(xdut.xcol3.xcell11.q)={0} v(xdut.xcol3.xcell11.qb)={vdd}
+   v(xdut.xcol4.xcell11.q)={vdd} v(xdut.xcol4.xcell11.qb)={0}
+   v(xdut.xcol5.xcell11.q)={vdd} v(xdut.xcol5.xcell11.qb)={0}
+   v(xdut.xcol6.xcell11.q)={0} v(xdut.xcol6.xcell11.qb)={vdd}
+   v(xdut.xcol7.xcell11.q)={0} v(xdut.xcol7.xcell11.qb)={vdd}
+   v(xdut.xcol8.xcell11.q)={vdd} v(xdut.xcol8.xcell11.qb)={0}
+   v(xdut.xcol9.xcell11.q)={vdd} v(xdut.xcol9.xcell11.qb)={0}
+   v(xdut.xcol10.xcell11.q)={vdd} v(xdut.xcol10.xcell11.qb)={0}
+   v(xdut.xcol11.xcell11.q)={vdd} v(xdut.xcol11.xcell11.qb)={0}
+   v(xdut.xcol12.xcell11.q)={0} v(xdut.xcol12.xcell11.qb)={vdd}
+   v(xdut.xcol13.xcell11.q)={0} v(xdut.xcol13.xcell11.qb)={vdd}
+   v(xdut.xcol14.xcell11.q)={vdd} v(xdut.xcol14.xcell11.qb)={0}
+   v(xdut.xcol15.xcell11.q)={vdd} v(xdut.xcol15.xcell11.qb)={0}
* word 12: ad6e
.ic v(xdut.xcol0.xcell12.q)={0} v(xdut.xcol0.xcell12.qb)={vdd}
+   v(xdut.xcol1.xcell12.q)={vdd} v(xdut.xcol1.xcell12.qb)={0}
+   v(xdut.xcol2.xcell12.q)={vdd} v(xdut.xcol2.xcell12.qb)={0}
+   v(xdut.xcol3.xcell12.q)={vdd} v(xdut.xcol3.xcell12.qb)={0}
+   v(xdut.xcol4.xcell12.q)={0} v(xdut.xcol4.xcell12.qb)={vdd}
+   v(xdut.xcol5.xcell12.q)={vdd} v(xdut.xcol5.xcell12.qb)={0}
+   v(xdut.xcol6.xcell12.q)={vdd} v(xdut.xcol6.xcell12.qb)={0}
+   v(xdut.xcol7.xcell12.q)={0} v(xdut.xcol7.xcell12.qb)={vdd}
+   v(xdut.xcol8.xcell12.q)={vdd} v(xdut.xcol8.xcell12.qb)={0}
+   v(xdut.xcol9.xcell12.q)={0} v(xdut.xcol9.xcell12.qb)={vdd}
+   v(xdut.xcol10.xcell12.q)={vdd} v(xdut.xcol10.xcell12.qb)={0}
+   v(xdut.xcol11.xcell12.q)={vdd} v(xdut.xcol11.xcell12.qb)={0}
+   v(xdut.xcol12.xcell12.q)={0} v(xdut.xcol12.xcell12.qb)={vdd}
+   v(xdut.xcol13.xcell12.q)={vdd} v(xdut.xcol13.xcell12.qb)={0}
+   v(xdut.xcol14.xcell12.q)={0} v(xdut.xcol14.xcell12.qb)={vdd}
+   v(xdut.xcol15.xcell12.q)={vdd} v(xdut.xcol15.xcell12.qb)={0}
* word 13: 02a7
.ic v(xdut.xcol0.xcell13.q)={vdd} v(xdut.xcol0.xcell13.qb)={0}
+   v(xdut.xcol1.xcell13.q)={vdd} v(xdut.xcol1.xcell13.qb)={0}
+   v(xdut.xcol2.xcell13.q)={vdd} v(xdut.xcol2.xcell13.qb)={0}
+   v(xdut.xcol3.xcell13.q)={0} v(xdut.xcol3.xcell13.qb)={vdd}
+   v(xdut.xcol4.xcell13.q)={0} v(xdut.xcol4.xcell13.qb)={vdd}
+   v(xdut.xcol5.xcell13.q)={vdd} v(xdut.xcol5.xcell13.qb)={0}
+   v(xdut.xcol6.xcell13.q)={0} v(xdut.xcol6.xcell13.qb)={vdd}
+   v(xdut.xcol7.xcell13.q)={vdd} v(xdut.xcol7.xcell13.qb)={0}
+   v(xdut.xcol8.xcell13.q)={0} v(xdut.xcol8.xcell13.qb)={vdd}
+   v(xdut.xcol9.xcell13.q)={vdd} v(xdut.xcol9.xcell13.qb)={0}
+   v(xdut.xcol10.xcell13.q)={0} v(xdut.xcol10.xcell13.qb)={vdd}
+   v(xdut.xcol11.xcell13.q)={0} v(xdut.xcol11.xcell13.qb)={vdd}
+   v(xdut.xcol12.xcell13.q)={0} v(xdut.xcol12.xcell13.qb)={vdd}
+   v(xdut.xcol13.xcell13.q)={0} v(xdut.xcol13.xcell13.qb)={vdd}
+   v(xdut.xcol14.xcell13.q)={0} v(xdut.xcol14.xcell13.qb)={vdd}
+   v(xdut.xcol15.xcell13.q)={0} v(xdut.xcol15.xcell13.qb)={vdd}
* word 14: e09c
.ic v(xdut.xcol0.xcell14.q)={0} v(xdut.xcol0.xcell14.qb)={vdd}
+   v(xdut.xcol1.xcell14.q)={0} v(xdut.xcol1.xcell14.qb)={vdd}
+   v(xdut.xcol2.xcell14.q)={vdd} v(xdut.xcol2.xcell14.qb)={0}
+   v(xdut.xcol3.xcell14.q)={vdd} v(xdut.xcol3.xcell14.qb)={0}
+   v(xdut.xcol4.xcell14.q)={vdd} v(xdut.xcol4.xcell14.qb)={0}
+   v(xdut.xcol5.xcell14.q)={0} v(xdut.xcol5.xcell14.qb)={vdd}
+   v(xdut.xcol6.xcell14.q)={0} v(xdut.xcol6.xcell14.qb)={vdd}
+   v(xdut.xcol7.xcell14.q)={vdd} v(xdut.xcol7.xcell14.qb)={0}
+   v(xdut.xcol8.xcell14.q)={0} v(xdut.xcol8.xcell14.qb)={vdd}
+   v(xdut.xcol9.xcell14.q)={0} v(xdut.xcol9.xcell14.qb)={vdd}
+   v(xdut.xcol10.xcell14.q)={0} v(xdut.xcol10.xcell14.qb)={vdd}
+   v(xdut.xcol11.xcell14.q)={0} v(xdut.xcol11.xcell14.qb)={vdd}
+   v(xdut.xcol12.xcell14.q)={0} v(xdut.xcol12.xcell14.qb)={vdd}
+   v(xdut.xcol13.xcell14.q)={vdd} v(xdut.xcol13.xcell14.qb)={0}
+   v(xdut.xcol14.xcell14.q)={vdd} v(xdut.xcol14.xcell14.qb)={0}
+   v(xdut.xcol15.xcell14.q)={vdd} v(xdut.xcol15.xcell14.qb)={0}
* word 15: 46d5
.ic v(xdut.xcol0.xcell15.q)={vdd} v(xdut.xcol0.xcell15.qb)={0}
+   v(xdut.xcol1.xcell15.q)={0} v(xdut.xcol1.xcell15.qb)={vdd}
+   v(xdut.xcol2.xcell15.q)={vdd} v(xdut.xcol2.xcell15.qb)={0}
+   v(xdut.xcol3.xcell15.q)={0} v(xdut.xcol3.xcell15.qb)={vdd}
+   v(xdut.xcol4.xcell15.q)={vdd} v(xdut.xcol4.xcell15.qb)={0}
+   v(xdut.xcol5.xcell15.q)={0} v(xdut.xcol5.xcell15.qb)={vdd}
+   v(xdut.xcol6.xcell15.q)={vdd} v(xdut.xcol6.xcell15.qb)={0}
+   v(xdut.xcol7.xcell15.q)={vdd} v(xdut.xcol7.xcell15.qb)={0}
+   v(xdut.xcol8.xcell15.q)={0} v(xdut.xcol8.xcell15.qb)={vdd}
+   v(xdut.xcol9.xcell15.q)={vdd} v(xdut.xcol9.xcell15.qb)={0}
+   v(xdut.xcol10.xcell15.q)={vdd} v(xdut.xcol10.xcell15.qb)={0}
+   v(xdut.xcol11.xcell15.q)={0} v(xdut.xcol11.xcell15.qb)={vdd}
+   v(xdut.xcol12.xcell15.q)={0} v(xdut.xcol12.xcell15.qb)={vdd}
+   v(xdut.xcol13.xcell15.q)={0} v(xdut.xcol13.xcell15.qb)={vdd}
+   v(xdut.xcol14.xcell15.q)={vdd} v(xdut.xcol14.xcell15.qb)={0}
+   v(xdut.xcol15.xcell15.q)={0} v(xdut.xcol15.xcell15.qb)={vdd}

.save v(clk) v(pd) i(vdd)

* Time steps as tight as with digital sources (trtol 1). No device bypass:
* the figure is a nanoampere average.
.option trtol=1

.control
tran 2n 860n uic
* mean supply current over one clock period, 800 ns into power-down
meas tran i_mean avg i(vdd) from=804n to=854n
let i_sleep_ua = -i_mean * 1e6
print i_sleep_ua
.endc
.end
