* access-device drain below VSS
* ----------------------------------------------------------------------------
* junction.sp: access-device drain below VSS
* ----------------------------------------------------------------------------

* low storage node of bitcell, pulled below VSS
* The access device has gate, source and body at VSS, and the latch pfet is
* off with its gate at VDD. The access device's body current is its drain
* junction's forward current. Its source current is the channel's, which
* conducts in reverse once the drain is a threshold below the gate.
vdd     vdd    0  {vdd}
vdrain  drain  0  0
vsource source 0  0
vbody   body   0  0
xacc    drain 0   source body sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatch  drain vdd vdd    vdd  sky130_fd_pr__pfet_01v8     W=1.26 L=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

.control
dc vdrain 0 -0.7 -0.01
let junction = -i(vbody)
let channel = -i(vsource)
meas dc j350 find junction at=-0.35
meas dc j410 find junction at=-0.41
meas dc j500 find junction at=-0.5
meas dc j600 find junction at=-0.6
meas dc c350 find channel at=-0.35
meas dc c410 find channel at=-0.41
let i_junction_350mv_pa = j350 * 1e12
let i_junction_410mv_pa = j410 * 1e12
let i_junction_500mv_pa = j500 * 1e12
let i_junction_600mv_pa = j600 * 1e12
let i_channel_350mv_pa = c350 * 1e12
let i_channel_410mv_pa = c410 * 1e12
print i_junction_350mv_pa
print i_junction_410mv_pa
print i_junction_500mv_pa
print i_junction_600mv_pa
print i_channel_350mv_pa
print i_channel_410mv_pa
.endc
.end
