* timer and row decoder, unselected wordline disturbance
* ----------------------------------------------------------------------------
* decoder.sp: timer and row decoder, unselected wordline disturbance
* ----------------------------------------------------------------------------

* supply, standing in for VVDD (no header here)
vdd   vdd   0  {vdd}
vvss  vss   0  0

* clock and reset through 100 ohm, 50 ps edges
vclk  clks  0  pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
rclk  clks  gclk  100
vrst  rsts  0  pwl(0 {vdd} 2n {vdd} 2.05n 0)
rrst  rsts  grst  100

* reads only, A toggling between 0000 and 1111 at each edge, changed mid-cycle
* The edge at 65 ns has CEN high and must raise no wordline.
vcen  cens  0  pwl(0 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0)
rcen  cens  cen  100
vwen  wens  0  {vdd}
rwen  wens  wen  100
va    as    0  pwl(0 0 15n 0 15.05n {vdd} 35n {vdd} 35.05n 0 55n 0 55.05n {vdd} 75n {vdd} 75.05n 0)
ra0   as    a0   100
ra1   as    a1   100
ra2   as    a2   100
ra3   as    a3   100

* devices under test
xtim  gclk cen wen a0 a1 a2 a3 grst ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3 wlen sae wden acc busy vdd vss timer
xdec  ar0 ar1 ar2 ar3 arb0 arb1 arb2 arb3 wlen
+     wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss dec

* wordline loads: 16 cells of two access gates each (sized as in bitcell), 40 um of wire at 0.2 fF/um
.subckt wlload wl vss
xacc  vss wl vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
cwire wl  vss 8f
.ends
xl0   wl0  vss wlload
xl1   wl1  vss wlload
xl2   wl2  vss wlload
xl3   wl3  vss wlload
xl4   wl4  vss wlload
xl5   wl5  vss wlload
xl6   wl6  vss wlload
xl7   wl7  vss wlload
xl8   wl8  vss wlload
xl9   wl9  vss wlload
xl10  wl10 vss wlload
xl11  wl11 vss wlload
xl12  wl12 vss wlload
xl13  wl13 vss wlload
xl14  wl14 vss wlload
xl15  wl15 vss wlload

* next-stage loads: 16 write-register clock inputs, 16 sense-amplifier enables, 16 write-driver enables
xgn   vss  gclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xgp   vdd  gclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=16
xsn   vss  sae  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
xsp   vdd  sae  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
xwn   vss  wden vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.28 nf=1 ad=1.241  as=1.241  pd=9.14  ps=9.14  m=16
xwp   vdd  wden vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
xan   vss  acc  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xap   vdd  acc  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
xbn   vss  busy vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp   vdd  busy vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cgclk gclk vss 10f
csae  sae  vss 12f
cwden wden vss 12f
cwlen wlen vss 12f
cacc  acc  vss 10f
cbusy busy vss 10f

.save v(vdd) v(gclk) v(wl0) v(wl15) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+     v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14)

.control
tran 10p 105n

* unselected wordlines: rows 1 to 14 always, row 0 while A is 1111, row 15 while A is 0000
meas tran u1  max v(wl1)
meas tran u2  max v(wl2)
meas tran u3  max v(wl3)
meas tran u4  max v(wl4)
meas tran u5  max v(wl5)
meas tran u6  max v(wl6)
meas tran u7  max v(wl7)
meas tran u8  max v(wl8)
meas tran u9  max v(wl9)
meas tran u10 max v(wl10)
meas tran u11 max v(wl11)
meas tran u12 max v(wl12)
meas tran u13 max v(wl13)
meas tran u14 max v(wl14)
meas tran z0a max v(wl0)  from=25n to=45n
meas tran z0b max v(wl0)  from=65n to=85n
meas tran z15a max v(wl15) from=0n  to=25n
meas tran z15b max v(wl15) from=45n to=105n
compose unsel values $&u1 $&u2 $&u3 $&u4 $&u5 $&u6 $&u7 $&u8 $&u9 $&u10 $&u11 $&u12 $&u13 $&u14 $&z0a $&z0b $&z15a $&z15b
meas tran vsup find v(vdd) at=1n
let wl_unsel_max_pct = 100 * vecmax(unsel) / vsup

* clock to selected wordline, worst of three edges with an address change
meas tran tc2  when v(gclk)={vdd/2} rise=2
meas tran tw2  when v(wl15)={vdd/2} rise=1
meas tran tc3  when v(gclk)={vdd/2} rise=3
meas tran tw3  when v(wl0)={vdd/2} rise=2
meas tran tc5  when v(gclk)={vdd/2} rise=5
meas tran tw5  when v(wl0)={vdd/2} rise=3
let d2 = tw2 - tc2
let d3 = tw3 - tc3
let d5 = tw5 - tc5
compose twl values $&d2 $&d3 $&d5
let t_wl_ns = 1e9 * vecmax(twl)

echo "wl_unsel_max_pct = $&wl_unsel_max_pct"
echo "t_wl_ns = $&t_wl_ns"
.endc
.end
