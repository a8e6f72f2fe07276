* model stage: SAE to the sense amplifier's output
* ----------------------------------------------------------------------------
* sense.sp: drawn column's sense amplifier on the split found at SAE
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supply
vdd vdd 0 {vdd}

* SAE with the front stage's edge, 50% at 1 ns
vsae sae_s 0 pwl(0 0 {1n-sae_rise/1.6} 0 {1n+sae_rise/1.6} {vdd})
rsae sae_s sae 100

* wordlines low and predischarge off: the bitlines start at the split that
* the bitline stage gave at SAE and are left floating
xcol  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 sae out vdd vdd 0 column
xq    out vdd q vdd 0 iso_and2
cq    q 0 10f

.ic v(xcol.bl)={v_bl_sae} v(xcol.blb)={v_blb_sae}
* the output latch starts at the other value, so OUT moves
.ic v(xcol.xsa_ql)={(1-data)*vdd} v(xcol.xsa_qlb)={data*vdd}
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={vdd}

.save v(sae) v(out)
.option trtol=1 bypass=1

* figures in the control block
.csparam vdd = {vdd}

.control
let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd
tran 5p 4n
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_cross when v(out)=$&half cross=1
meas tran t_out10 when v(out)=$&low cross=1
meas tran t_out90 when v(out)=$&high cross=1
meas tran out_end find v(out) at=4n
let t_decide = t_cross - t_sae
let out_edge = abs(t_out90 - t_out10)
let out_level = out_end / vdd
print t_decide
print out_edge
print out_level
.endc
.end
