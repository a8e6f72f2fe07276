* model stage: far wordline to the bitline split that the sense amplifier needs
* ----------------------------------------------------------------------------
* bitline.sp: drawn column, far cell read onto predischarged bitlines
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supply
vdd vdd 0 {vdd}

* predischarge off t_pdis_lead before the wordline, wordline with the
* wordline stage's edge, its 50% point at t_wl50
.param t_wl50 = 3n
vpdis pdis_s 0 pwl(0 {vdd} {t_wl50-t_pdis_lead-0.05n} {vdd} {t_wl50-t_pdis_lead+0.05n} 0)
vwl   wl_s   0 pwl(0 0 {t_wl50-wl_rise/1.6} 0 {t_wl50+wl_rise/1.6} {vdd})
rpdis pdis_s pdis 100
rwl   wl_s   wl15 100

xcol  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+     pdis 0 0 0 0 0 out vdd vdd 0 column
cout  out 0 10f

* split, for the measures only
bsplit split 0 v=abs(v(xcol.bl)-v(xcol.blb))

* rows 0 to 14 alternate, the far cell holds the value read
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd}
.ic v(xcol.xcell15_q)={data*vdd} v(xcol.xcell15_qb)={(1-data)*vdd}

.save v(wl15) v(split) v(xcol.bl) v(xcol.blb)
.option trtol=1 bypass=1

* figures in the control block
.csparam vdd = {vdd}
.csparam v_sa_need = {v_sa_need}
.csparam t_sae = {t_wl50+t_wlen_sae-t_wl}
.csparam t_stop = {max(t_wl50+4n, t_wl50+t_wlen_sae-t_wl+1n)}

.control
let half = vdd/2
tran 5p $&t_stop
meas tran t_wl when v(wl15)=$&half rise=1
meas tran t_need when v(split)=$&v_sa_need rise=1
meas tran v_bl_sae find v(xcol.bl) at=$&t_sae
meas tran v_blb_sae find v(xcol.blb) at=$&t_sae
let t_split = t_need - t_wl
print t_split
print v_bl_sae
print v_blb_sae
.endc
.end
