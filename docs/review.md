# Design review table

The plan was reviewed before any circuit existed; the findings R1 to R9 and their fixes are in the
architecture. This table names, for each finding, the bench or run that answers it and that run's result. A
finding whose test is missing or fails stays listed as open. The results come from the run of `.ci/run` on a
clean clone of commit dc4b671 unless a row names a block bench (`make blocks`, whose figures are in the block figures document).

| Finding | Failing case | Answered by | Result | Status |
|---|---|---|---|---|
| R1 hold is a DC condition | a low node gains about 2 mV/us, so a 50 us retention run cannot show a hold failure | `hold` bench: DC sweep of one cell at the rest and power-down bias with write duty 0.1, five corners and 20 samples at fs_cold and ss_cold; rows hold, hold_mismatch, array_leakage | margin 954 mV least over the five corners (sf_cold), 922 mV least over 20 samples at ss_cold, array share 1.1 nA at ff_hot; after one second at rest no wrong read and a split of at least 372 mV (CI run of commit dc4b671) | answered by the hold rows, and by `holdread`: every cell of a column written, left one second with no clock at every corner, then read (the low node of a cell reaches 563 mV at fs_cold, near its DC level, and is read correctly) |
| R2 VVDD sags in a 16-bit write | header sized for the ramp alone droops 0.3 to 0.8 V | `march` prints vvdd_min_pct after wake-up on iguram_crit, whose 16 columns' periphery are all transistors | lowest VVDD 95.2% of the supply (ff_hot) to 96.0% (ss_cold), no wrong bit at any corner (CI run of commit dc4b671) | answered; not a gating row |
| R3 power-down taken at an edge that starts an access | PD with a write on one edge half-writes a word | the sequencer takes PD only with CEN high; the timer starts nothing at an edge with CEN high | `wake` writes word 1 on an edge with PD high, powers down at the next edge and reads word 1 after wake-up | answered by `wake` |
| R4 gated domain wakes undefined | random WLEN or WDEN at wake writes a word | GRST from the always-on side clears every gated register and latch until VVDD settles; `wake` reads after release | `wake` couples the CEN and WEN registers and two sense-amplifier output latches towards their bad states (access pending, write, output 1) while VVDD ramps, then reads every written word | answered by `wake` |
| R5 RDY enters the clock gate asynchronously | runt GCLK half-captures an address | latch clock gate sky130_fd_sc_hd__dlclkp_1; power-down committed at the falling CLK edge so the last GCLK pulse keeps its width | the sequencer's block bench (`make blocks`): last GCLK pulse 24.9 ns at tt, ss_cold and ff_hot; `wake` puts an ignored 2 ns clock pulse 3, 6, 9 and 12 ns after four releases, with a write of word 2's complement on the pins, and reads word 2 last | answered by `wake` |
| R6 sequencer clocked in power-down | CLK at 20 MHz toggles always-on flops, 0.4 uA each | CLK pin gate closed by the power-down state; `sleep` runs with CLK at 20 MHz throughout on the full array | 3.9 nA at ff_hot and 0.4 nA at tt with CLK at 20 MHz throughout (CI run of commit dc4b671) | answered by `sleep` |
| R7 no defined first clock edge | 20 MHz clock adds up to 50 ns | datasheet constant t_pd_clk = 20 ns; `wake` clocks the first read exactly t_pd_clk after PD falls | t_wake at most 25.8 ns (ss_cold) with the first read at t_pd_clk (CI run of commit dc4b671) | answered by `wake` |
| R8 WLEN before the decoded address | old row's WL pulses 0.25 ns | WLEN after a replica of the address path; `decoder` toggles A between 0000 and 1111 | highest unselected wordline 0.045% of the supply (ff_hot), at most 10% allowed (CI run of commit dc4b671) | answered by `decoder` |
| R9 CI time | retention and mismatch on the whole macro | retention runs on the critical column with the macro's periphery, mismatch on the column alone, march and access on iguram_crit | 147.7 core-minutes in the CI run of commit dc4b671, 19 minutes of sign-off on 8 cores (`docs/ci-time.md`) | answered |
