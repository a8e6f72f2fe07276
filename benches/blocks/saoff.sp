* sense-amplifier input offset by bisection
* ----------------------------------------------------------------------------
* saoff.sp: sense-amplifier input offset by bisection
* ----------------------------------------------------------------------------

.include $ROOT/benches/blocks/sa_neighbours.spice

* supplies
vdd   vdd  0  {vdd}
vvss  vss  0  0

* bitlines
* With prev at 1 a first read sets the holder to 1; with prev at 0 GRST has
* reset it. The bitlines then move to the split vd about vcm for the second
* read, which is judged. Both bitlines rise in a read, because the cell's low
* side is pulled up as its high node droops, so the common mode at SAE is near
* 0.4 V at every corner. make sense-budget passes each corner's own, from the
* least-split read of holdread, with --at.
.param vd=0 vcm=0.4 prev=0
.param vfirst={prev > 0.5 ? 0.3 : 0}
.param rdfirst={prev > 0.5 ? vdd : 0}
vbl   bls  0  pwl(0 {vcm+vfirst/2} 6.5n {vcm+vfirst/2} 7n {vcm+vd/2})
rbl   bls  bl  1k
vblb  blbs 0  pwl(0 {vcm-vfirst/2} 6.5n {vcm-vfirst/2} 7n {vcm-vd/2})
rblb  blbs blb 1k

* SAE for 5 ns, longer than the timer's 2.5 to 3.8 ns, so that the decision
* time near the offset is not read as offset; GRST high until 0.5 ns
vrd   rd   0  pwl(0 0 1n 0 1.05n {rdfirst} 6n {rdfirst} 6.05n 0 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0)
vrst  grst 0  pwl(0 {vdd} 0.5n {vdd} 0.55n 0)

* bisection of the split, 12 steps over +-200 mV
* A result at either end means that the offset lies outside the range, so it
* is printed as a word, which fails the run.
.control
let vsup = @vdd[dc]
let hv = vsup/2
let lo = -0.2
let hi = 0.2
let k = 0
while k < 12
  let split = (lo + hi)/2
  alterparam vd = $&split
  reset
  tran 10p 14n
  meas tran qo find v(q) at=13.9n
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
