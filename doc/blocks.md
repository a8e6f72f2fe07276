# Block figures

The sequencer, header, isolation gates and sense amplifier were sized with block benches that run outside
sign-off. `make blocks` runs benches/blocks/*.sp through `signoff sim` with the configuration
benches/blocks/blocks.toml. The figures below are from one run of `make blocks` on commit 59ef957 (schematic
netlists), except those of the sequencer, which are from `signoff sim benches/blocks/blocks.toml seq --corner
tt,ss_cold,ff_hot` on the circuits of commit 2db551b, with the sequencer's kit cells extracted from the kit's
layouts. Times are from the 50% point of the named edge.

## 1. Sequencer

The bench drives the sequencer through kit inverters with CLK at 20 MHz, loads it with the real header and
isolation gates, 16 clamp gates, 200 fF on GRST and 20 fF on GCLK, and walks it through reset, an access blocked
by BUSY, power-down, release, a 3 ns power-down and reset again. Its figures are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PD release to SLEEP low (ns) | 0.74 | 1.21 | 0.56 |
| PD release to VVDD at 95% (ns) | 3.24 | 4.64 | 2.55 |
| PD release to GRST low (ns) | 6.13 | 10.12 | 4.49 |
| PD release to ISO_N high (ns) | 7.49 | 12.42 | 5.46 |
| PD release to CLAMP low (ns) | 7.97 | 13.24 | 5.80 |
| PD release to RDY high (ns) | 8.97 | 14.97 | 6.50 |
| after a 3 ns power-down: PD release to RDY high (ns) | 8.97 | 14.97 | 6.50 |
| CLK falling edge of entry to RDY low (ns) | 0.96 | 1.63 | 0.68 |
| last GCLK pulse before power-down (ns) | 24.93 | 24.86 | 24.93 |
| highest pin-gate output while asleep, CLK running (mV) | 4.0 | 3.3 | 5.3 |
| leakage asleep, CLK running (nA) | 0.73 | 0.90 | 3.10 |
| leakage after reset, CLK stopped (nA) | 0.65 | 0.53 | 1.90 |

RDY is high 15.0 ns after release at ss_cold, so the datasheet constant t_pd_clk of 20 ns leaves 5 ns. With the
kit's plain netlists, which carry no drain junctions, the same bench gave 10.8 ns (commit 59ef957).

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
