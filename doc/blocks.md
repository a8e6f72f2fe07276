# Block figures

The sequencer, header, isolation gates and sense amplifier were sized with block benches that run outside
sign-off. `make blocks` runs benches/blocks/*.sp through `signoff sim` with the configuration
benches/blocks/blocks.toml. The figures below are from one run of `make blocks` on commit 59ef957 (schematic
netlists). Times are from the 50% point of the named edge.

## 1. Sequencer

The bench drives the sequencer through kit inverters with CLK at 20 MHz, loads it with the real header and
isolation gates, 16 clamp gates, 200 fF on GRST and 70 fF on GCLK, and walks it through reset, an access blocked
by BUSY, power-down, release, a 3 ns power-down and reset again. Its figures are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PD release to SLEEP low (ns) | 0.49 | 0.76 | 0.37 |
| PD release to VVDD at 95% (ns) | 2.97 | 4.18 | 2.36 |
| PD release to GRST low (ns) | 5.21 | 8.15 | 3.93 |
| PD release to ISO_N high (ns) | 5.56 | 8.89 | 4.15 |
| PD release to CLAMP low (ns) | 6.10 | 9.82 | 4.52 |
| PD release to RDY high (ns) | 6.69 | 10.84 | 4.96 |
| after a 3 ns power-down: PD release to RDY high (ns) | 6.70 | 10.84 | 4.95 |
| CLK falling edge of entry to RDY low (ns) | 0.63 | 1.01 | 0.47 |
| last GCLK pulse before power-down (ns) | 24.97 | 24.94 | 24.96 |
| highest pin-gate output while asleep, CLK running (mV) | 3.9 | 2.7 | 4.0 |
| leakage asleep, CLK running (nA) | 0.64 | 0.29 | 2.27 |
| leakage after reset, CLK stopped (nA) | 0.30 | 0.21 | 1.49 |

RDY is high 10.8 ns after release at ss_cold, so the datasheet constant t_pd_clk of 20 ns leaves 9 ns.

## 2. Header

The header bench loads VVDD with 1 pF of gated-domain capacitance and charges a further 0.65 pF from it in 0.41
ns (about 1.05 pC, more than the 0.65 pC of sixteen bitlines). Its figures are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VVDD droop in the write load (%) | 4.92 | 4.34 | 5.40 |
| SLEEP falling to VVDD at 95% (ns) | 2.48 | 3.40 | 1.98 |
| inrush peak (mA) | 6.5 | 4.4 | 8.5 |
| off-current (nA) | 0.015 | 0.004 | 0.093 |

The droop target of 5% is set at ss_cold. The 5.4% of ff_hot in this load is 4.8% in the macro's own writes (the
march's lowest VVDD, 95.2% at ff_hot).

## 3. Isolation

The isolation bench loads PDIS with 32 predischarge gates of W 1 um and 20 fF, and each Q pin with 10 fF. Its
figures are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ACC to PDIS 50% (ps) | 83 | 112 | 70 |
| ACC to PDIS 10% (ps) | 144 | 182 | 127 |
| SA output to Q (ps) | 119 | 185 | 97 |
| power-down current, gated inputs collapsed (nA) | 1.5 | 1.2 | 3.1 |

## 4. Sense-amplifier offset

The offset bench (`saoff`) finds the input offset by bisection of the bitline split over 12 steps, in 20
fixed-seed samples at each corner. It places the sense amplifier among its neighbours in the macro with the
extracted wiring and holds SAE high for 5 ns. The row `sa_offset` in blocks.toml asks for a sigma of at most 16.7
mV at ss_cold and ff_hot, a sixth of the 100 mV split that the timer waits for.

The figures that this section gave were measured at a 50 mV common mode, which no read has, and are withdrawn
(failure notes, section 15). The offset at each corner's read common mode, and the budget that sets it against the
least split at SAE, are given in the datasheet, section 10 (`make sense-budget`). The sigma at ff_hot given there
is above the row's 16.7 mV.
