* setup and hold of one input group to CLK, by bisection
* ----------------------------------------------------------------------------
* setuphold.sp: setup and hold of one input group to CLK
* ----------------------------------------------------------------------------
* The group moved_input (1 A, 2 D, 3 CEN, 4 WEN, set by the run) changes
* `setup` ns before the tested write and read edges and `hold` ns after them
* (tests/cases/setuphold.pins.spice). Each search runs five bisection steps
* between 3 ns (taken to pass) and -1 ns (taken to fail), then runs whichever
* of the two was never seen. A step passes when the read of row 15 gives Q15
* above 70% of the supply and the read of row 0 below 30%. Printed: the last
* passing and first failing offsets of each search, and setup_bracket and
* hold_bracket, 1 where both a pass and a failure were seen.

* The macro with column 15 alone, as iguram_col, plus the gate and wiring
* loads of the other 15 columns from the rig; their latch clock load goes on
* WCLK, which clocks the data latches in the macro. Every input, D15
* included, enters through its input buffer as in the macro. In a nominal run of an
* earlier 138 ns version of the scenario at ss_cold, WCLK rose within 4 ps and
* Q15 within 10 ps of the critical netlist's, in 54 s against 134 s.

* macro
.include $ROOT/spice/column.spice
.include $ROOT/spice/wclk.spice
.include $ROOT/spice/iguram_seq.spice
.include $ROOT/spice/iguram_rig.spice

xseq    clk pd cen rst_n busy sleep vdis clamp iso_n grst rdy gclk vdd 0 iguram_seq
xheader vdd vvdd sleep vdis 0 header
xbcen   cen  ceni  vvdd 0 inbuf
xbwen   wen  weni  vvdd 0 inbuf
xba0    a0   a0i   vvdd 0 inbuf
xba1    a1   a1i   vvdd 0 inbuf
xba2    a2   a2i   vvdd 0 inbuf
xba3    a3   a3i   vvdd 0 inbuf
xbd15   d15  d15i  vvdd 0 inbuf
xtimer  gclk ceni weni a0i a1i a2i a3i grst ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3
+       wlen sae wden acc busyg vvdd 0 timer
xdec    ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3 wlen
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vvdd 0 dec
xwclk   gclk ceni weni wclk vvdd 0 wclk
xiso    iso_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sa15 busyg acc
+       q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 busy pdis vdd 0 iso
xcol15  wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       pdis d15i wclk wden grst sae sa15 vdd vvdd 0 column

* wordline clamps
xclamp0  wl0  clamp 0 wlclamp
xclamp1  wl1  clamp 0 wlclamp
xclamp2  wl2  clamp 0 wlclamp
xclamp3  wl3  clamp 0 wlclamp
xclamp4  wl4  clamp 0 wlclamp
xclamp5  wl5  clamp 0 wlclamp
xclamp6  wl6  clamp 0 wlclamp
xclamp7  wl7  clamp 0 wlclamp
xclamp8  wl8  clamp 0 wlclamp
xclamp9  wl9  clamp 0 wlclamp
xclamp10 wl10 clamp 0 wlclamp
xclamp11 wl11 clamp 0 wlclamp
xclamp12 wl12 clamp 0 wlclamp
xclamp13 wl13 clamp 0 wlclamp
xclamp14 wl14 clamp 0 wlclamp
xclamp15 wl15 clamp 0 wlclamp

* loads of columns 0 to 14
xrow0  wl0  0 rowload
xrow1  wl1  0 rowload
xrow2  wl2  0 rowload
xrow3  wl3  0 rowload
xrow4  wl4  0 rowload
xrow5  wl5  0 rowload
xrow6  wl6  0 rowload
xrow7  wl7  0 rowload
xrow8  wl8  0 rowload
xrow9  wl9  0 rowload
xrow10 wl10 0 rowload
xrow11 wl11 0 rowload
xrow12 wl12 0 rowload
xrow13 wl13 0 rowload
xrow14 wl14 0 rowload
xrow15 wl15 0 rowload
xcols  wclk pdis wden sae vvdd 0 columnload

* pins
.include $ROOT/tests/cases/setuphold.pins.spice
.include $ROOT/benches/fixture.spice

* rows 0 and 15 of column 15 start at 0
.ic v(xcol15.xcell0_q)=0 v(xcol15.xcell0_qb)={vdd} v(xcol15.xcell15_q)=0 v(xcol15.xcell15_qb)={vdd}

.csparam moved={moved_input}
.csparam vsup={vdd}
.save v(clk) v(q15)

* Time steps as tight as with digital sources (trtol 1), so that the moved
* edges keep their timing.
.option trtol=1 bypass=1

.control
* Results are made before the first transient, so that later plots still see them.
let setup_ns = 0
let setup_fail_ns = 0
let setup_bracket = 0
let hold_ns = 0
let hold_fail_ns = 0
let hold_bracket = 0
let steps = 5
let side = 0
while side lt 2
  let pass = 3
  let fail = -1
  let seen_pass = 0
  let seen_fail = 0
  let k = 0
  while k lt steps + 2
    let run = 1
    let offset = (pass + fail) / 2
    if k = steps
      let offset = pass
      let run = 1 - seen_pass
    end
    if k = steps + 1
      let offset = fail
      let run = 1 - seen_fail
    end
    if run = 1
      if side = 0
        alterparam setup = $&offset
      else
        alterparam hold = $&offset
      end
      reset
      tran 0.1n $&stop
      meas tran qone find v(q15) at=$&strobe_one
      meas tran qzero find v(q15) at=$&strobe_zero
      let good = (qone gt 0.7 * vsup) * (qzero lt 0.3 * vsup)
      echo "side $&side step $&k offset $&offset passed $&good"
      if k lt steps
        if good = 1
          let pass = offset
          let seen_pass = 1
        else
          let fail = offset
          let seen_fail = 1
        end
      end
      if k = steps
        let seen_pass = good
      end
      if k = steps + 1
        let seen_fail = 1 - good
      end
    end
    let k = k + 1
  end
  let bracket = seen_pass * seen_fail
  if side = 0
    alterparam setup = $&half_period
    let setup_ns = pass
    let setup_fail_ns = fail
    let setup_bracket = bracket
  else
    alterparam hold = $&half_period
    let hold_ns = pass
    let hold_fail_ns = fail
    let hold_bracket = bracket
  end
  let side = side + 1
end
echo "moved_input = $&moved"
echo "setup_ns = $&setup_ns"
echo "setup_fail_ns = $&setup_fail_ns"
echo "setup_bracket = $&setup_bracket"
echo "hold_ns = $&hold_ns"
echo "hold_fail_ns = $&hold_fail_ns"
echo "hold_bracket = $&hold_bracket"
.endc
.end
