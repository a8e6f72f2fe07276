* iso: Q and PDIS delays, and current in power-down with floating inputs
* ----------------------------------------------------------------------------
* iso.sp: isolation delays and power-down current
* ----------------------------------------------------------------------------

* supplies
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
* gated supply of the input drivers, collapsing at 30 ns
vvv  vvdd 0 pwl(0 {vdd} 30n {vdd} 50n 0)

* input driver, two kit inverters
.subckt drive in out vsup
x1 in  0 0 vsup vsup mid sky130_fd_sc_hd__inv_1
x2 mid 0 0 vsup vsup out sky130_fd_sc_hd__inv_2
.ends drive

* ISO_N from the always-on side, low at 25 ns
viso iso_s 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
xdiso iso_s iso_n vdrv drive
* SA and ACC from the gated side
vsa  sa_s  0 pwl(0 0 5n 0 5.1n {vdd} 12n {vdd} 12.1n 0)
vacc acc_s 0 pwl(0 0 8n 0 8.1n {vdd} 15n {vdd} 15.1n 0)
xdacc acc_s acc vvdd drive
xdsa0 sa_s sa0 vvdd drive
xdsa1 sa_s sa1 vvdd drive
xdsa2 sa_s sa2 vvdd drive
xdsa3 sa_s sa3 vvdd drive
xdsa4 sa_s sa4 vvdd drive
xdsa5 sa_s sa5 vvdd drive
xdsa6 sa_s sa6 vvdd drive
xdsa7 sa_s sa7 vvdd drive
* SA8..SA15 and BUSYG float at mid-rail once VVDD is off (10k source)
vmid mid_s 0 pwl(0 0 5n 0 5.1n {vdd} 12n {vdd} 12.1n 0 30n 0 50n '{vdd}/2')
rsa8 mid_s sa8 10k
rsa9 mid_s sa9 10k
rsa10 mid_s sa10 10k
rsa11 mid_s sa11 10k
rsa12 mid_s sa12 10k
rsa13 mid_s sa13 10k
rsa14 mid_s sa14 10k
rsa15 mid_s sa15 10k
rbusy mid_s busyg 10k
xiso iso_n sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 busyg acc q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 busy pdis vdd 0 iso
* loads: 10 fF a pin, and on PDIS 32 predischarge gates (nfet W 1) and 100 um of wire
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
cbusy busy 0 10f
xpd0 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd1 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd2 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd3 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd4 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd5 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd6 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd7 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd8 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd9 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd10 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd11 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd12 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd13 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd14 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd15 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd16 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd17 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd18 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd19 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd20 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd21 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd22 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd23 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd24 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd25 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd26 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd27 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd28 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd29 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd30 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
xpd31 0 pdis 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='0.29' as='0.29' pd='2.58' ps='2.58'
cwire pdis 0 20f

.tran 0.01n 400n

.control
run
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
meas tran t_pdis_off trig v(acc) val=$&half rise=1 targ v(pdis) val=$&half fall=1
meas tran t_pdis_off10 trig v(acc) val=$&half rise=1 targ v(pdis) val=$&low fall=1
meas tran t_pdis_on trig v(acc) val=$&half fall=1 targ v(pdis) val=$&half rise=1
meas tran t_q_rise trig v(sa0) val=$&half rise=1 targ v(q0) val=$&half rise=1
meas tran t_q_fall trig v(sa0) val=$&half fall=1 targ v(q0) val=$&half fall=1
meas tran q_max_pd max v(q8) from=26n to=400n
meas tran busy_max_pd max v(busy) from=26n to=400n
meas tran pdis_min_pd min v(pdis) from=26n to=400n
meas tran i_pd avg i(vdd) from=300n to=400n
meas tran i_pd0 avg i(vdd) from=27n to=29.9n
meas tran i_awake avg i(vdd) from=20n to=24.9n
let pdis_off_ps = t_pdis_off*1e12
let pdis_off10_ps = t_pdis_off10*1e12
let q_rise_ps = t_q_rise*1e12
let pd_na = -i_pd*1e9
echo "pdis_off_ps = $&pdis_off_ps"
echo "pdis_off10_ps = $&pdis_off10_ps"
echo "q_rise_ps = $&q_rise_ps"
echo "iso_pd_na = $&pd_na"
meas tran vsa0 find v(sa0) at=350n
meas tran vsa8 find v(sa8) at=350n
meas tran vacc find v(acc) at=350n
meas tran vpstack find v(xiso.xpdis.stack) at=350n
meas tran vstack find v(xiso.xq0.stack) at=350n
meas tran vyb find v(xiso.xq0.yb) at=350n
meas tran vyb8 find v(xiso.xq8.yb) at=350n
.endc
.end
