* sense-amplifier output holder: hold over a long idle, and reset by GRST
* ----------------------------------------------------------------------------
* holder.sp: output holder over a long idle, and its GRST reset
* ----------------------------------------------------------------------------

.include $ROOT/benches/blocks/sa_neighbours.spice

* supplies
vdd   vdd  0  {vdd}
vvss  vss  0  0

* bitlines, at VSS but for three reads: 1 at 1 ns, 0 at 10.01 us, 1 at 20.02 us
.param hi=0.45 lo=0.15
vbl   bls  0  pwl(0 0 1n 0 1.2n {hi} 3.8n {hi} 4n 0
+                 10.01u 0 10.0102u {lo} 10.0128u {lo} 10.013u 0
+                 20.02u 0 20.0202u {hi} 20.0228u {hi} 20.023u 0)
rbl   bls  bl  1k
vblb  blbs 0  pwl(0 0 1n 0 1.2n {lo} 3.8n {lo} 4n 0
+                 10.01u 0 10.0102u {hi} 10.0128u {hi} 10.013u 0
+                 20.02u 0 20.0202u {lo} 20.0228u {lo} 20.023u 0)
rblb  blbs blb 1k

* SAE for each read; GRST high until 0.5 ns and again from 20.03 to 20.032 us
vrd   rd   0  pwl(0 0 1.5n 0 1.55n {vdd} 3.5n {vdd} 3.55n 0
+                 10.0105u 0 10.01055u {vdd} 10.01255u {vdd} 10.0126u 0
+                 20.0205u 0 20.02055u {vdd} 20.02255u {vdd} 20.0226u 0)
vrst  grst 0  pwl(0 {vdd} 0.5n {vdd} 0.55n 0 20.03u 0 20.03005u {vdd} 20.032u {vdd} 20.03205u 0)

.save v(qpin) v(q) v(sae) v(grst)

* Idle windows start 1 ns after the read's SAE falls and end at the next
* read's SAE. The figures are Q's level as a share of the supply.
.control
let vsup = @vdd[dc]
tran 10p 20.04u 0 2n
meas tran q1_min   min v(qpin) from=4.6n     to=10.0105u
meas tran q0_max   max v(qpin) from=10.0136u to=20.0205u
meas tran q1_set   find v(qpin) at=20.0295u
meas tran q_reset  max v(qpin) from=20.034u  to=20.04u
let hold1_min_pct = 100*q1_min/vsup
let hold0_max_pct = 100*q0_max/vsup
let read1_pct = 100*q1_set/vsup
let reset_max_pct = 100*q_reset/vsup
echo "hold1_min_pct = $&hold1_min_pct"
echo "hold0_max_pct = $&hold0_max_pct"
echo "read1_pct = $&read1_pct"
echo "reset_max_pct = $&reset_max_pct"
.endc
.end
