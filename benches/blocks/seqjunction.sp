* drain junction leakage of the sequencer's cells
* ----------------------------------------------------------------------------
* seqjunction.sp: drain junction leakage of the sequencer's cells
* ----------------------------------------------------------------------------
* The kit's cell netlists give no junction areas, so the sequencer's drain
* junctions leak nothing in the sign-off benches.

* device pairs, drains reverse-biased by the supply
* Each pair is one device 1 um wide with the kit's 0.29 um drain extension and
* its twin with no junction, both off. Their difference is the junction's
* leakage for 1 um of device width.
vdn   dn  0 {vdd}
vdn0  dn0 0 {vdd}
vdp   dp  0 0
vdp0  dp0 0 0
vwell well 0 {vdd}
xn    dn  0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0 pd=2.58 ps=0
xn0   dn0 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0 as=0 pd=0 ps=0
xp    dp  well well well sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0 pd=2.58 ps=0
xp0   dp0 well well well sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0 as=0 pd=0 ps=0

.control
op
let i_n_pa_per_um = (i(vdn0) - i(vdn)) * 1e12
let i_p_pa_per_um = (i(vdp) - i(vdp0)) * 1e12
print i_n_pa_per_um
print i_p_pa_per_um
.endc
.end
