* ----------------------------------------------------------------------------
* fixture.spice: macro pin drivers, loads and supply for the benches
* ----------------------------------------------------------------------------
* The deck must include its pin sources (tests/cases/NAME.pins.spice) first.

* source impedance, 100 ohm behind 100 ps edges
rs_clk    clk_s    clk    100
rs_cen    cen_s    cen    100
rs_wen    wen_s    wen    100
rs_a0     a0_s     a0     100
rs_a1     a1_s     a1     100
rs_a2     a2_s     a2     100
rs_a3     a3_s     a3     100
rs_d0     d0_s     d0     100
rs_d1     d1_s     d1     100
rs_d2     d2_s     d2     100
rs_d3     d3_s     d3     100
rs_d4     d4_s     d4     100
rs_d5     d5_s     d5     100
rs_d6     d6_s     d6     100
rs_d7     d7_s     d7     100
rs_d8     d8_s     d8     100
rs_d9     d9_s     d9     100
rs_d10    d10_s    d10    100
rs_d11    d11_s    d11    100
rs_d12    d12_s    d12    100
rs_d13    d13_s    d13    100
rs_d14    d14_s    d14    100
rs_d15    d15_s    d15    100
rs_pd     pd_s     pd     100
rs_rst_n  rst_n_s  rst_n  100

* output loads, 10 fF a Q pin
cq0  q0  0 10f
cq1  q1  0 10f
cq2  q2  0 10f
cq3  q3  0 10f
cq4  q4  0 10f
cq5  q5  0 10f
cq6  q6  0 10f
cq7  q7  0 10f
cq8  q8  0 10f
cq9  q9  0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

* supply
vdd vdd 0 {vdd}
