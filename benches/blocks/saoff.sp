* sense-amplifier input offset by bisection
* ----------------------------------------------------------------------------
* saoff.sp: sense-amplifier input offset by bisection
* ----------------------------------------------------------------------------

.include $ROOT/benches/blocks/sa_neighbours.spice

* supplies
vdd   vdd  0  {vdd}
vvss  vss  0  0

* bitlines
* A first read sets the holder to prev, then the bitlines move to the split vd
* about vcm for the second read, which is judged. Both bitlines rise in a read,
* because the cell's low side is pulled up as its high node droops, so the
* common mode at SAE is near 0.4 V at every corner. make sense-budget passes
* each corner's own, from the least-split read of holdread, with --at.
.param vd=0 vcm=0.4 prev=0
.param vfirst={prev > 0.5 ? 0.3 : -0.3}
vbl   bls  0  pwl(0 {vcm+vfirst/2} 3.5n {vcm+vfirst/2} 4n {vcm+vd/2})
rbl   bls  bl  1k
vblb  blbs 0  pwl(0 {vcm-vfirst/2} 3.5n {vcm-vfirst/2} 4n {vcm-vd/2})
rblb  blbs blb 1k

* two SAE pulses, GRST high until 0.5 ns
vrd   rd   0  pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)
vrst  grst 0  pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* bisection of the split, 13 steps over +-200 mV
* A result at either end means that the offset lies outside the range, so it
* is printed as a word, which fails the run.
.control
let vsup = @vdd[dc]
let hv = vsup/2
let lo = -0.2
let hi = 0.2
let k = 0
while k < 13
  let split = (lo + hi)/2
  alterparam vd = $&split
  reset
  tran 5p 8n
  meas tran qo find v(q) at=7.9n
  if qo gt hv
    let hi = split
  else
    let lo = split
  end
  let k = k + 1
end
let offset_mv = 1000*(lo + hi)/2
if abs(offset_mv) gt 199
  echo "offset_mv = outside"
else
  echo "offset_mv = $&offset_mv"
end
.endc
.end
