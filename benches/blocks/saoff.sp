* sense-amplifier input offset by bisection
* ----------------------------------------------------------------------------
* saoff.sp: sense-amplifier input offset by bisection
* ----------------------------------------------------------------------------

* supplies
vdd   vdd  0  {vdd}
vvss  vss  0  0

* bitlines near VSS, split vd around vcm
.param vd=0 vcm=0.05
vbl   bls  0  {vcm+vd/2}
rbl   bls  bl  1k
vblb  blbs 0  {vcm-vd/2}
rblb  blbs blb 1k
cbl   bl   vss 25f
cblb  blb  vss 25f

* SAE through an enable inverter
vsen  sens 0  pulse({vdd} 0 1n 50p 50p 3n 10n)
xi1n  saen sens vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1p  saen sens vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* sense amplifier, GRST released at 0.5 ns
xsa   bl blb saen grst q vdd vss sa
vrst  grst 0  pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
cq    q vss 10f

* bisection of the split, 11 steps
.control
let vsup = @vdd[dc]
let hv = vsup/2
let lo = -0.06
let hi = 0.06
let k = 0
while k < 11
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  tran 5p 4n
  meas tran qo find v(q) at=3.9n
  if qo > hv
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let offset_mv = 1000*(lo + hi)/2
meas tran tq when v(q)=hv rise=1
echo "offset_mv = $&offset_mv"
.endc
.end
