# IGURAM datasheet

256-bit synchronous SRAM hard macro on SKY130 (sky130A), 16 words of 16 bits, 1.62 to 1.98 V, 0 to 70 C.

## 1. Description

IGURAM stores 16 words of 16 bits in loadless P-latch N-access 4T cells: two cross-coupled pfet_01v8 hold the
data and two nfet_01v8_lvt access devices tie the storage nodes to bitlines that rest at VSS. The access
devices' off-current holds the low node down, so the cell needs no load devices and keeps its data on the
always-on supply while the periphery is switched off. The cell follows "A 4-kB 500-MHz 4-T CMOS SRAM Using Low-
VTHN Bitline Drivers and High-VTHP Latches" (IEEE Transactions on VLSI Systems, 2004, sections II.B and II.C),
drawn under SKY130's ordinary logic rules with the bitlines predischarged to VSS.

The decoder, timer, write drivers and sense amplifiers sit on a gated rail (VVDD) behind a pMOS header. A
sequencer of sky130_fd_sc_hd cells on the always-on rail turns the header off in power-down and back on at wake-
up, clamps the wordlines and bitlines to VSS, isolates Q and holds the gated registers in reset until VVDD has
settled. Accesses are synchronous to CLK; the read is self-timed, with the sense amplifier enabled a fixed delay
after the wordline by a chain in the timer.

Each column latches D while the write clock is low and holds it for the whole write, drives one bitline to VVDD
through a W 2 pull-up and holds the other at VSS through a stack of a WDEN device and a data device. A read
lifts one bitline through the cell; a pMOS-input StrongARM decides, and its outputs set or reset a cross-coupled
holder that keeps Q until the next read and that GRST clears after wake-up. VSS shields in metal2 run between
neighbouring columns' bitlines in the array.

The design has no feedback amplifier and no self-biased block, so no stability or start-up figure applies. The
sense amplifier is a clocked StrongARM latch with no trim; its offset is covered by the mismatch rows.

## 2. Pins

The macro has one supply pin pair. Each signal pin belongs to the always-on domain (VDD) or feeds a register of
the gated domain (VVDD), which is unpowered in power-down.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | | 1.62 to 1.98 V; the only supply |
| CLK | input | always-on | rising edge starts an access while RDY is high; blocked at the pin in power-down |
| CEN | input | gated, and the sequencer | active-low enable, sampled at CLK rising; high at an edge lets PD be taken |
| WEN | input | gated | active-low write enable, sampled at CLK rising |
| A[3:0] | input | gated | word address, sampled at CLK rising |
| D[15:0] | input | gated | write data, sampled at CLK rising |
| Q[15:0] | output | always-on | read data, valid t_access after CLK and held until the next read; 0 in power-down |
| PD | input | always-on | 1 requests power-down, taken at the first CLK edge with CEN high; release (PD low) needs no clock |
| RST_N | input | always-on | asynchronous reset into power-down, for power-on |
| RDY | output | always-on | 1 while accesses are accepted |

Every input of the gated domain meets a buffer on VVDD before its register, so in power-down the pins drive
gates only and may be held at either level; their current is the `pin_leak` row (section 4).

## 3. Operation

A read or write is started by a CLK rising edge with CEN low while RDY is high. WEN low selects a write of D to
word A; WEN high a read of word A onto Q. Q holds its value until the next read. An edge with CEN high starts no
access.

Power-down is requested by PD high and is taken at the first CLK edge with CEN high. RDY falls at the CLK
falling edge that follows, half a clock after the taking edge, and the sequencer then clamps the wordlines and
bitlines, resets the gated registers, isolates Q to 0 and turns the header off. CLK is blocked at the pin, so a
clock that keeps running charges only the pin gate's input. The array keeps its data.

Wake-up starts when PD falls, with no clock. The header turns on, VVDD ramps, and a delay line of kit delay
cells releases GRST, then the isolation and clamps, then RDY. The first CLK edge that the macro accepts is
t_pd_clk after PD falls. RST_N low takes the macro to power-down at once.

The timing contract is given in the next table. Setup and hold were measured by `make setup-hold`, which moves
each input's edge towards CLK until a read or a write fails.

| Parameter | Min | Max | Unit | Notes |
|---|---|---|---|---|
| CLK period | 50 | | ns | 20 MHz, the rate of the active-power row |
| t_access, CLK rising to Q valid | | 6 | ns | 1.62 V, ss, 0 and 70 C |
| t_pd_clk, PD falling to the first accepted CLK edge | 20 | | ns | one value at every corner |
| CEN high at every CLK edge from PD falling until t_pd_clk | | | | edges before t_pd_clk must not start accesses |
| RDY falling after the CLK edge that takes PD | | | | at the next CLK falling edge |
| t_wake, PD falling to Q valid of a read clocked at t_pd_clk | | 40 | ns | every corner |
| CLK high | 10 | | ns | the data latches stay closed while CLK is high; WDEN ends 4.5 ns after the edge at ss_cold, 0 C |
| t_su, A, D, CEN, WEN to CLK rising | 0.5 | | ns | measured worst -0.125 ns (every input at ff_hot) |
| t_su, CEN to the CLK edge that takes PD | 1.0 | | ns | the sequencer's request register, 0.98 ns at the slow Liberty corner with the clock uncertainty |
| t_h, A, D, CEN, WEN after CLK rising | 1.0 | | ns | measured worst 0.750 ns (D at ss_cold) |

The setup and hold limits above carry margin over the search, whose figures are given in the next table (`make
setup-hold` on the circuits of commit 2db551b with the sequencer's kit cells extracted, a bisection step of 0.125
ns between 3 and -1 ns from the edge). A negative setup
means that the input may still change after the edge. Every input, D included, enters through its input buffer
as in the macro. D's window is set by the column's data latch, which closes one buffer and one gate after the
write clock rises. The CLK high time and WDEN's end are from the energy bench at ss_cold and at tt (3.0 ns)
on the same circuits. CEN's setup to the edge that takes PD is the routed sequencer's slow-corner figure
(report_checks from CEN on the flow's routed database, failure notes, 9.10); no simulation covers a CEN that
moves inside it while PD is high.

| Input | Setup ss_cold (ns) | Setup ff_hot (ns) | Hold ss_cold (ns) | Hold ff_hot (ns) |
|---|---|---|---|---|
| A | -0.375 | -0.125 | 0.500 | 0.250 |
| D | -0.250 | -0.125 | 0.750 | 0.375 |
| CEN | -0.375 | -0.125 | 0.500 | 0.250 |
| WEN | -0.375 | -0.125 | 0.500 | 0.250 |

The waveform below shows a write, a read, a power-down taken at an edge with CEN high, and the wake-up with its
first read clocked t_pd_clk after PD falls. CLK may keep running in power-down; its edges are blocked at the
pin.

```
CLK   __/‾‾\__/‾‾\__/‾‾\__/‾‾\__/‾‾\________________________/‾‾\__/‾‾\______
CEN   _____/‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____/‾‾‾‾‾‾‾‾‾‾‾‾
WEN   _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
A, D  =X=w=X=======X=r=X===================================X=r=X============
PD    _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________
RDY   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
Q     =================X=word=\________________________________X=word=======
       write       read  PD taken     PD falls            first accepted edge
```

## 4. Characteristics

Every row of the specification and of the project is listed below with its limit, its figure at the worst
corner, the margin and the netlist that produced it. Every figure is from one run of `.ci/run` on a clean clone
of commit b29a391 with an empty HOME (8 cores, 15 min 54 s), whose sign-offs of the macro and of the column both
ended SIGNOFF PASS with no row of theirs in `signoff/pending`. Only SIGNOFF PASS on the last line of `signoff run` is
signed off. "Extracted" means that the drawn column (all 16 cells with predischarge, write driver and sense
amplifier) is simulated as extracted from its layout by Magic, with the other blocks as schematics and the
sequencer's kit cells as extracted from the kit's layouts.

| Row | Limit | Figure | Worst at | Margin | Source |
|---|---|---|---|---|---|
| t_access | at most 6 ns | 5.179 ns | ss_cold temp=0 | 13.7% | extracted column |
| retention | at most 0 bits | 0 bits | every run | met | extracted column |
| i_sleep | at most 1.5 uA | 0.004530 uA | ff_hot | 99.7% | 16 extracted columns |
| t_wake | at most 40 ns | 26.26 ns | ss_cold | 34.3% | extracted column |
| mismatch | at most 0 bits | 0 bits | every run | met | extracted column on the rig |
| p_active | at most 100 uW | 97.08 uW | tt | 2.9% | 16 extracted columns |
| model_access | at most 15 % | 9.041 % | sf_cold | 39.7% | model against extracted column |
| func_tt | at most 0 bits | 0 bits | every run | met | extracted column |
| func | at most 0 bits | 0 bits | every run | met | extracted column |
| logic_bench | at most 0 checks | 0 checks | every run | met | RTL and model (Icarus) |
| logic_reset | at most 0 outputs | 0 outputs | every run | met | RTL and model (Icarus) |
| flow_violations | at most 0 violations | 0 violations | every run | met | routed sequencer |
| flow_setup_slow | at least 0 ns | 0.4943 ns | slow Liberty | 0.4943 ns | routed sequencer |
| flow_hold_slow | at least 0 ns | 0.4186 ns | slow Liberty | 0.4186 ns | routed sequencer |
| flow_setup_fast | at least 0 ns | 3.339 ns | fast Liberty | 3.339 ns | routed sequencer |
| flow_hold_fast | at least 0 ns | 0.1005 ns | fast Liberty | 0.1005 ns | routed sequencer |
| i_sleep_tt (stretch) | at most 0.5 uA | 0.001451 uA | tt | 99.7% | 16 extracted columns |
| high_node (stretch) | at least 60 % | 91.40 % | ff_hot | 52.3% | extracted column |
| decoder | at most 10 % | 0.04222 % | ff_hot | 99.6% | schematic |
| hold | at least 500 mV | 954.2 mV | sf_cold | 90.8% | bit cell schematic |
| hold_mismatch | at least 500 mV | 922.1 mV | ss_cold sample 18 | 84.4% | bit cell schematic |
| holdread | at most 0 bits | 0 bits | every run | met | extracted column on the rig |
| holdread_mismatch | at most 0 bits | 0 bits | every run | met | extracted column on the rig |
| short_powerdown | at most 0 bits | 0 bits | every run | met | extracted column |
| read_high_node | at least 50 % | 87.72 % | sf_cold | 75.4% | extracted column |
| array_leakage | at most 300 nA | 1.112 nA | ff_hot | 99.6% | bit cell schematic |
| pin_leak | at most 15 nA | 0.1532 nA | ff_hot | 99.0% | 16 extracted columns |
| column (column configuration) | at most 0 bits | 0 bits | every run | met | extracted |
| balance (column configuration) | at most 2 % | 0.781 % | | 60.9% | extracted |

The access time at ss_cold and 70 C is 4.876 ns. The least bitline split at SAE is 300.6 mV in the 20 mismatch
samples at ff_hot and 309.5 mV at ss_cold, and 219.5 mV (fs_cold) in the reads after one second at rest (246.1
mV under mismatch at ss_cold). VVDD stays above 96.7% of the supply in 16-bit writes. The flow's figures are
those of the routed sequencer at the kit's slow and fast Liberty corners with a 5% derate; the signoff report
files them under tt. p_active is met with 2.9 uW to spare (section 7).

## 5. Real-number model

`model/iguram.sv` is a real-number SystemVerilog model of the macro. It contains the sequencer's RTL and models
the gated domain and the array at the pins: writes, reads, power-down, RDY and the timing contract. A read that
breaks the setup or hold time, or that follows a wake whose GRST came before VVDD settled, drives X on Q. The
model's parameters are characterised at each corner by the `model` bench (`model/characterise.py`), which runs
one short ngspice bench for each stage with its own load and input edge, not the full path:

| Parameter | Stage bench | Load |
|---|---|---|
| T_CLK_WLEN | CLK pin to WLEN through the pin gate, clock gate and timer | decoder, 16 columns' control inputs |
| T_WLEN_SAE | WLEN to SAE, the timer's own chain | 16 sense amplifiers |
| T_WL | WLEN to the far wordline, with the front stage's WLEN edge | a full row, the drawn column last |
| T_SPLIT | far wordline to a bitline split of 150 mV (the offset's mean and six sigma, section 10) | drawn column |
| T_DECIDE | SAE to the latch output, from the split reached at SAE | drawn column, Q gate |
| T_OUT | latch output to Q | 10 fF |
| I_CELL, I_HEADER, I_SEQ, I_ISO | power-down current of one cell, the header, the sequencer with CLK running, the isolation | |
| T_VVDD, T_GRST, T_RDY | PD falling to VVDD at 95%, GRST low and RDY high | critical netlist |

The model's equations are these:

    t_access = T_CLK_WLEN + max(T_WLEN_SAE, T_WL + T_SPLIT) + T_DECIDE + T_OUT
    i_sleep  = 256 I_CELL + I_HEADER + I_SEQ + I_ISO
    t_wake   = t_pd_clk + t_access,   provided T_RDY < t_pd_clk and T_VVDD < T_GRST

SAE is self-timed from WLEN, so a bitline slower than the timer does not delay the circuit's output but breaks
the read; the model drives X on Q when T_WL + T_SPLIT exceeds T_WLEN_SAE. The same bench simulates the
transistors' read access on the critical netlist with the access sequence and compares it with the model's, run
in Icarus on the same sequence. The table gives the parameters and both access times at each corner, from
`make model` on the circuits of commit 2db551b, those of the CI run of section 4. Its stage benches place the
sequencer's kit cells as extracted from the kit's layouts, as every sign-off bench does.

| Parameter | tt | ss_cold | ff_hot | fs_cold | sf_cold |
|---|---|---|---|---|---|
| T_CLK_WLEN (ns) | 1.046 | 1.628 | 0.784 | 0.907 | 1.324 |
| T_WLEN_SAE (ns) | 0.908 | 1.380 | 0.682 | 0.709 | 1.302 |
| T_WL (ns) | 0.296 | 0.409 | 0.239 | 0.245 | 0.385 |
| T_SPLIT (ns) | 0.328 | 0.483 | 0.247 | 0.265 | 0.406 |
| T_DECIDE (ns) | 1.250 | 2.298 | 0.791 | 0.939 | 2.284 |
| T_OUT (ns) | 0.140 | 0.216 | 0.111 | 0.114 | 0.194 |
| I_CELL (pA) | 0.211 | 0.0183 | 4.63 | 0.122 | 0.106 |
| I_HEADER (pA) | 14.7 | 3.55 | 92.9 | 50.9 | 3.37 |
| I_SEQ (pA) | 465 | 381 | 1690 | 621 | 356 |
| I_ISO (pA) | 24.6 | 5.04 | 275 | 72.3 | 6.84 |
| T_VVDD (ns) | 3.26 | 4.63 | 2.53 | 2.77 | 4.05 |
| T_GRST (ns) | 6.18 | 9.93 | 4.41 | 4.89 | 8.86 |
| T_RDY (ns) | 9.23 | 14.97 | 6.56 | 7.32 | 13.30 |
| model i_sleep (nA) | 0.56 | 0.39 | 3.24 | 0.78 | 0.39 |
| model t_wake (ns) | 23.34 | 25.52 | 22.37 | 22.67 | 25.10 |
| model t_access (ns) | 3.345 | 5.523 | 2.368 | 2.669 | 5.104 |
| transistors' t_access (ns) | 3.229 | 5.179 | 2.326 | 2.605 | 4.681 |
| difference (%) | 3.58 | 6.64 | 1.80 | 2.45 | 9.04 |

The model's access time lies within 9.1% of the transistors' at every corner, against the 15% allowed; T_WL +
T_SPLIT stays below T_WLEN_SAE at every corner, so the timer waits for the split that the offset needs. Its wake
time is t_pd_clk plus its access time. The wake bench's figure is 0.5 to 0.7 ns longer at every corner (26.26 ns
against 25.52 ns at ss_cold); the cause was not traced. Its power-down current, a sum of leakage paths with no
clock pulse in the average, is 3.24 nA at ff_hot against the bench's 4.53 nA in the CI run.

The kit's functional cell models give the sequencer's delay line no delay in Icarus, so the model raises RDY
T_RDY after the RTL's own RDY and accepts no edge before it. The line's timing is judged by the SPICE benches
(`wake`, `shortpd`).

The planted circuit fault `timer_slow_sense_chain` draws the three inverters of the sense-enable chain at L 1.5
instead of 0.5. At ss_cold the model's T_WLEN_SAE moves from 1.36 to 5.82 ns, its access time to 9.74 ns against
9.43 ns on transistors, and the access-time row fails. The model figures are from `signoff sim
signoff/iguram.toml model --corner ss_cold` on a copy of commit 1a06fa3 with the patch applied; the failing row
is the sign-off's fault check in the CI run of section 4.

## 6. Curves

The curves below are generated by `make curves` (tools/curves.py), which runs the benches through `signoff sim`
and writes the plots and their tables; `make curves CURVES=sleep` runs and draws the power-down curve alone. The
access and power-down curves were run on the circuits of commit 2db551b, those of the CI run of section 4, and the
hold curve on the bit cell of commit 5ed73d8, which has not changed since.

Read access time against temperature at each corner (bench `access`, extracted column):

![Read access time against temperature](plots/access_time.png)

| Corner | 0 C (ns) | 27 C (ns) | 70 C (ns) |
|---|---|---|---|
| tt | 3.246 | 3.229 | 3.208 |
| ss_cold | 5.179 | 5.047 | 4.876 |
| ff_hot | 2.287 | 2.297 | 2.326 |
| fs_cold | 2.605 | 2.640 | 2.691 |
| sf_cold | 4.681 | 4.482 | 4.222 |

Power-down supply current against temperature at each corner (bench `sleep`, the full macro with CLK at 20 MHz,
the sweep of `make curves` run two at a time on the circuits of commit 2db551b):

![Power-down current against temperature](plots/sleep_current.png)

| Corner | 0 C (nA) | 27 C (nA) | 70 C (nA) |
|---|---|---|---|
| tt | 1.32 | 1.45 | 2.43 |
| ss_cold | 1.22 | 1.30 | 1.79 |
| ff_hot | 1.63 | 1.95 | 4.53 |
| fs_cold | 1.63 | 1.78 | 1.95 |
| sf_cold | 1.34 | 1.66 | 4.22 |

The sweep was run with the power-down bench as signed off, under Gear's method with time points every 20 ps over
the clock edges of the averaging window (failure notes, 12.1). Every reading is positive and each corner rises
with temperature, where the earlier sweep under the trapezoidal rule read from -4.8 to 3.8 nA (failure notes,
11.4). The worst reading, 4.53 nA at ff_hot and 70 C, is about 330 times below the limit of 1.5 uA.

Hold margin of the bit cell over 20 mismatch samples at fs_cold and ss_cold (bench `hold`), and the least
bitline split at SAE over the 300 samples of section 8:

![Hold margin over mismatch samples](plots/hold_margin.png)

![Bitline split over mismatch samples](plots/bitline_split.png)

The layout of the drawn column, with two details enlarged, is generated by `make layout`:

![Drawn column](plots/column_layout.png)

## 7. Power

Active power at 20 MHz with alternating writes and reads, tt, 1.8 V, 27 C, is given by block in the next table.
The power bench writes and reads back a new word in every pair (words 0, 15, 5 and 10, the last two pairs
averaged), each word holds the complement of its data before it is written, so every write flips all 16 bits and
every read moves every Q, and each Q drives 10 fF. The full macro is simulated with all 16 columns extracted and
the sequencer's kit cells extracted from the kit's layouts (`signoff sim signoff/iguram.toml power --corner tt` on
commit 2db551b, the circuits of the CI run of section 4). The energy of a write and of a read is `make energy` on
the same circuits: the power bench's sequence with every net saved, each block's energy from its supply meter
over each 50 ns clock period.

| Block | Supply | Power (uW) | Write (fJ) | Read (fJ) |
|---|---|---|---|---|
| 16 columns with their data buffers | VVDD | 45.26 | 2199 | 2320 |
| timer, write clock and control buffers | VVDD | 25.09 | 1528 | 977 |
| decoder and wordlines | VVDD | 8.40 | 453 | 385 |
| array | VDD | 7.72 | 323 | 447 |
| isolation (Q outputs and the predischarge line) | VDD | 7.53 | 172 | 579 |
| sequencer | VDD | 2.29 | 116 | 111 |
| header | VDD | 0.80 | 51 | 29 |
| total | | 97.08 | 4841 | 4848 |

A write-read pair costs 9.69 pJ. The costliest nets of a pair are each column's bitlines (their full swing in a
write and the cell's charge in a read), the wordlines' access-device gates, the WDEN line with its 16 columns'
NAND and stack gates, the sense amplifier's enable and outputs, and the bench's 10 fF Q loads, which take 268 fJ
a read. The row's limit of 100 uW is met with 2.9 uW to spare (failure notes, section 17).

The power-down current is taken from a transient of the full 16 x 16 macro with every latch in a known state and
CLK running at 20 MHz, averaged over one clock period by Gear's method (failure notes, 12.1). The sequencer's kit
cells carry their drain junctions and wiring, as extracted from the kit's layouts. The pins' own current is the
pin_leak row: 0.153 nA summed over all 25 pins at ff_hot, with half of the address and data pins, CEN and WEN high.

## 8. Mismatch

Mismatch of the drawn column is judged in CI on 20 fixed-seed samples at ss_cold and at ff_hot (the mismatch
row, section 4). A longer run of 300 samples at each of the two corners is the make target `make mismatch300`
(about 600 core-minutes, outside CI). It ran on commit 9621ed2, whose column, timer and decoder are those of the
CI run (the mismatch rig places no sequencer), with `signoff sim signoff/iguram.toml mismatch --corner
ss_cold,ff_hot --samples 300 -j 4 --out build/mc300`. The next table gives the wrong bits over all samples and
the least bitline split at SAE of each sample, over the samples.

| Corner | Samples | Wrong bits | Least split (mV) | Mean (mV) | Sigma (mV) | Greatest (mV) |
|---|---|---|---|---|---|---|
| ss_cold | 300 | 0 | 303.4 | 336.3 | 14.06 | 367.8 |
| ff_hot | 300 | 0 | 296.0 | 331.9 | 16.81 | 371.8 |

The least split at ss_cold is 303.4 mV and at ff_hot 296.0 mV, 3.6 and 2.0 times the 85 and 149 mV that the
sense amplifier's offset needs at those corners (section 10), so the read margin is set by the timer's fixed
delay and not by the offset. On the lean column with the larger pull-down stacks (commit fe78be4) the same run
gave no wrong bit and a least split of 291.1 mV (ss_cold) and 286.4 mV (ff_hot).

## 9. Area

The drawn column is 5.2 um wide (the macro's column pitch) and 81.0 um tall, 454.1 um2 with the n-well overhang;
the bit cell is 5.2 by 2.4 um. `make area` (tools/area.py) estimates the macro from 16 drawn columns, the
periphery's devices at the drawn column's device density (0.20 of the area is gate and diffusion), and the
sequencer's cells as placed by its flow at 70% utilisation. The flop store it is compared with is 256
sky130_fd_sc_hd__dfxtp_1 with a clock gate and word select for each word, a 16-to-1 read multiplexer of mux4_1
cells and a Q register, from the kit's LEF sizes. The figures below are from `make area` on the circuits of
commit 2db551b.

| Block | Area (um2) |
|---|---|
| 16 columns, drawn | 7266 |
| decoder, estimated | 673 |
| timer, estimated | 564 |
| write clock, estimated | 54 |
| 22 input buffers, estimated | 201 |
| header, estimated | 1552 |
| isolation, estimated | 299 |
| 16 wordline clamps, estimated | 232 |
| sequencer, placed cells at 70% | 492 |
| IGURAM | 11332 |
| flop store, cells before routing | 8004 |
| flop store at 70% utilisation | 11434 |

At 256 bits IGURAM is 102 um2 smaller than the flop store placed at the same utilisation, a margin within the
estimate's own error. The column misses the 400 um2 aimed at (failure notes, 16.9), and the header's area is an
estimate at the column's density, high for one regular device.

## 10. Sense budget

The sense amplifier must resolve the least bitline split that a read leaves at SAE, whatever its offset. The
budget compares, at each corner, that split with |mean| + 6 sigma of the offset over 20 fixed-seed samples.

Both bitlines rise in a read. They start at VSS and the cell's high node charges one of them, but the high node
droops as it does, the latch's pFET on the low side conducts, and the low node lifts the other bitline. The
common mode at SAE is therefore 343 to 423 mV at the five corners, not the 50 mV at which the offset was first
measured. It was taken from holdread's saved bitline waveforms: at the rise of SAE (half the supply) in each of
the 32 reads of a corner, the split and the mean of the two bitlines were read, and the common mode of the read
with the least split is the one at which that corner's offset is measured. Over a corner's reads the common mode
moves by at most 20 mV.

The offset bench (`saoff`, benches/blocks/saoff.sp) finds the offset by bisection over +-200 mV in 12 steps
(0.1 mV). It places the sense amplifier among its neighbours in the macro. SAE comes through the timer's last
NAND2 and its W 4 / 2 line driver, loaded by the other 15 columns' enable inverters and the SAE wiring. Each
bitline carries 16 access drains and the predischarge drain, the sense amplifier's nets carry the capacitors of
the extracted column, and OUT drives the isolation gate and the Q pin's 10 fF. The output holder holds a 0 (reset
by GRST) or a 1 (set by a first read) before the judged read, and each sample is run both ways; the table gives
the holder state that needs the larger split. SAE is held high for 5 ns, longer than the timer's 2.5 ns (tt) to
3.8 ns (ss_cold), so that the decision time near the offset is not read as offset (failure notes, 15.4).

The next table gives the budget at each corner (`make sense-budget` on the circuits of commit 2db551b). The least
split is the lesser of holdread's, both halves, from `signoff sim signoff/iguram.toml holdread --samples 0` at the
five corners, and of the 20 mismatch samples at ss_cold and ff_hot; the offset is `saoff` with 20 samples at each
corner at the common mode of holdread's read with the least split.

| Corner | Common mode (mV) | Least split (mV) | Offset mean (mV) | Offset sigma (mV) | Holder before | Mean and 6 sigma (mV) | Margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 366.6 | 290.8 | -5.33 | 16.85 | 0 | 106.4 | 184.4 |
| ss_cold | 346.5 | 276.1 | -2.60 | 13.65 | 0 | 84.5 | 191.6 |
| ff_hot | 383.2 | 300.6 | -8.16 | 23.43 | 0 | 148.7 | 151.8 |
| fs_cold | 416.8 | 219.5 | -5.81 | 17.63 | 0 | 111.6 | 107.9 |
| sf_cold | 380.8 | 367.2 | -5.66 | 14.16 | 1 | 90.7 | 276.5 |

The least margin is 107.9 mV, at fs_cold, where holdread leaves the least split. "Mean and 6 sigma" is |mean| +
6 sigma. The narrower input pair raised the sigma by about a quarter against the W 1.5 pair (18.69 mV at ff_hot
on commit 6d40284) and cut a third of its gate from each bitline. The sigma at tt, ff_hot and fs_cold is above
the 16.7 mV of the block row `sa_offset` (one sixth of the 100 mV split for which the timer was sized), which
misses; the split that reads leave is two to three times the budget's need at every corner. The model's V_SA_NEED
(section 5) is 150 mV, the largest need above rounded up. The least split at ff_hot, 300.6 mV, is that of the
mismatch samples; at the other corners holdread's is the lesser.

## 11. Output holder and Q after wake-up

The sense amplifier's output holder is a cross-coupled pair (ql, qlb). ob sets it through an nFET on qlb, and
oa or GRST resets it through nFETs on ql; each pull-up is two pFETs in series, one of them cut off by the sense
output that pulls the same node low, so setting and resetting never fight the pair. OUT is the inverse of qlb.
While SAE is low both sense outputs sit at VSS and the pair is a static latch.

The holder must keep Q until the next read, reset Q to 0 at wake-up, and load oa and ob equally. The block bench
`holder` (benches/blocks/holder.sp, part of `make blocks`) reads a 1, leaves the sense amplifier idle for 10 us
with SAE low, the bitlines at VSS and GRST low, reads a 0 and idles another 10 us, then reads a 1 and pulses
GRST. It uses the neighbours of section 10. The next table gives its figures at ff_hot (`signoff sim
benches/blocks/blocks.toml holder --corner ff_hot` on commit e8b25a8), each as a share of the supply.

| Figure | Limit | Result |
|---|---|---|
| lowest Q over 10 us idle after reading a 1 | at least 90 % | 100.0 % |
| highest Q over 10 us idle after reading a 0 | at most 10 % | 0.00001 % |
| highest Q after GRST, from a held 1 | at most 10 % | 0.0001 % |

The loads on the two sense outputs are given in the next table, gate widths from netlist/sa.spice and wiring
from the extracted column (`benches/post/sa_loads.py`, part of `make blocks`, on commit e8b25a8). Each output
drives one gate of the latch's cross-coupled pFETs (W 1) and nFETs (W 0.64), one holder nFET (W 0.64, XMra on oa,
XMrb on ob) and one holder pull-up pFET (W 0.84, XMKqpa on oa, XMKbpa on ob).

| Output | nFET gate (um) | pFET gate (um) | Extracted wiring (fF) |
|---|---|---|---|
| oa | 1.28 | 1.84 | 6.018 |
| ob | 1.28 | 1.84 | 6.236 |

The gate loads are equal. The wiring differs by 0.22 fF, and the offset bench carries it (section 10).

Q is 0 in power-down, held there by the isolation gate, and stays 0 from wake-up until the first read, because
GRST resets the holder while VVDD ramps and the isolation opens only after GRST falls. The wake bench (ss_cold, in the CI
run of section 4) pushes both holders of the critical netlist towards
a 1 as VVDD ramps. Its post line measures every Q pin from 5 ns after each entry into power-down until the
release, and from each release until the next read's clock edge, over six power-downs (the first from RST_N):

| Window | Highest Q (mV) | Where |
|---|---|---|
| power-down | 1.71 | Q0, 349.1 ns |
| release to the first read | 0.97 | Q1, 674.0 ns |

The same run gave t_wake 26.26 ns and no wrong bit.

## 12. Coupling between columns

Every bench that places a column simulates copies of one column extracted alone, so the capacitance between
neighbouring columns is in no run. `make tile` (layout/tile.tcl) places three copies of the drawn column abutted
as the macro places them, in the same orientation at the 5.2 um pitch, extracts the tile with capacitance only,
and prints the coupling from the middle column's nets to each net of its neighbours (benches/post/coupling.py).
Nets that join every column (rails, wordlines, SAE, GRST, PDIS) are left out. The next table gives the figures of
`make tile` on the shielded column of commit 2db551b beside those of the unshielded one (commit a3236e3).

| Middle column's net | Largest neighbour net | Shielded (fF) | Unshielded (fF) | All neighbour nets, shielded (fF) |
|---|---|---|---|---|
| BL | left column's BLB | 1.839 | 3.575 | 1.933 |
| BLB | right column's BL | 1.839 | 3.575 | 1.921 |
| oa | left column's ob | 0.489 | 0.489 | 0.643 |
| ob | right column's oa | 0.489 | 0.489 | 0.644 |

Each bitline lies 1.1 um, centre to centre, from the neighbour's opposite bitline. In the array a VSS shield in
metal2 runs along each edge of the column between them, which halves the coupling; the rest lies on metal3 from
the array down to the drivers, where the pitch leaves no room for a shield. Both bitlines of a column rise in
every read (section 10), so a neighbour's bitline moves while the column senses. With every column reading the
same data the 1.84 fF on each side act as about 3.7 fF between a column's own bitlines, which by charge sharing
takes about a fifth of the split: 219 mV at fs_cold would fall to about 175 mV against the 112 mV that the
offset needs there. That estimate is not a simulation: neither `access` nor `holdread` has been run on the tile.
The sense outputs couple 0.49 fF to the neighbour's.
