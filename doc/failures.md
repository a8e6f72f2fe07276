# Design failures

Each entry is a design or bench failure met while building IGURAM, with its cause, its fix and the run that
showed it. Runs named `signoff sim CONFIG BENCH` were made on a development configuration holding the cells
named, and runs of the sign-off configuration are named by their bench and corner.

## 1. Bit cell and its assist

The cell's assist was chosen by the architecture's order of preference. Option 1 (sizing with a weak zero) closes
both bounds, so options 2 (read assist) and 3 (hold assist) were not built.

| Option | Sizing | Read: lowest high node | Hold margin, worst | Result |
|---|---|---|---|---|
| 1, first try | P W 0.42 L 0.35; N W 0.42, L 0.5 to 3 | 9 to 24% at sf_cold, 35 to 60% at ff_hot | not run | fails read |
| 1, chosen | P W 1.26 L 0.35; N W 0.42 L 1.5 | 65.6% at sf_cold, 86.2% at ff_hot | 919 mV (ss_cold, 20 samples) | closes both |

**1.1 A P latch of W 0.42 is too weak in a read.** With 25 fF bitlines and a 1.5 ns WL pulse the high node fell
to 9 to 24% of the supply at sf_cold and 35 to 60% at ff_hot for access lengths from 0.5 to 3 um. Cause: the fast
access device against the slow pfet. Fix: P W 1.26 um with the access device at L 1.5 um, whose drive falls with
L while its low-drain off-current does not. Run: a one-cell read bench at sf_cold and ff_hot (`signoff sim` of a
development deck).

**1.2 The simulator's gmin decided the cold hold balance.** ngspice puts 1 pS across every junction. At 0 C that
is about 1 pA, far above the access device's own 1 to 3 fA, so with the default gmin the low node sat near half
the supply and the hold margin fell to 377 mV (ss_cold, mismatch). The 0.1 pA access off-current at a 0.1 V drain
that the earlier device probe showed is this 1 pS times 0.1 V. Fix: the sign-off configuration sets gmin to 1e-15
for every bench. Run: `hold` at ss_cold with the default gmin and with 1e-15.

**1.3 The forcing resistor of the hold bench rounded the currents.** A 1 mohm resistor between the forcing source
and the node rounded the cell's currents to steps of about 0.2 pA, so tt showed a 200 mV margin instead of 1317
mV. Fix: 10 kohm. Run: `hold` at tt.

**1.4 A `uic` start left the low node at 0.37 V.** That charge then shared onto the bitline in a read bench. Fix:
read benches start from a written state, never from `uic`. Run: a one-cell read bench at ff_hot.

**1.5 A wordline clamp of W 2 um held the wordline only to 9.9% of the supply** against a fully on WL driver
pull-up (pfet W 2 L 0.15) during the VVDD ramp at ff_hot. Fix: W 4 um (5.6% at ff_hot). Run: a clamp bench at
ff_hot.

## 2. Sequencer, header and isolation

**2.1 The kit's delay gate leaks at the slow corner.** sky130_fd_sc_hd__dlygate4sd3_1 holds a pfet_01v8_hvt of W
0.42 L 0.5 that leaks 70 nA at 0 C and 316 nA at 70 C in the ss section only, so the first sequencer drew 705 nA
asleep at ss_cold. No other cell of the library uses that device. Fix: the wake delay line is built of
clkdlybuf4s50_1 (2.1 nA). Run: the sequencer's block bench (make blocks) and a device probe at ss_cold.

**2.2 Committing power-down at the rising CLK edge cut the last GCLK pulse to 0.44 ns** at tt, because the pin
gate closed while CLK was high, which sent a runt clock into the timer. Fix: the request is sampled at the rising
edge and committed at the next falling edge, so RDY falls half a clock after the edge that takes PD. Run: the
sequencer's development bench at tt.

**2.3 The synthesis front end rejects a flip-flop with two asynchronous loads.** Fix: the power-down state is an
instantiated sky130_fd_sc_hd__dfbbn_1.

**2.4 A standard-Vt pMOS of W 2 L 0.15 in the header driver leaked 54 nA at ff_hot.** Fix: a high-Vt pMOS (0.1
nA). Run: the header's block bench (make blocks) at ff_hot.

**2.5 A header driver pull-down of W 8 gave a 25 mA inrush at ff_hot.** Fix: W 1, a soft start of 8.5 mA peak
with a 3.4 ns ramp at ss_cold. Run: the header's block bench (make blocks).

**2.6 Averaging the supply current with a 0.1 ns maximum step while CLK ran gave +2 nA, the wrong sign, at
ff_hot.** Cause: the clock's charge pulses were integrated on too coarse a grid. Fix: a 0.05 ns maximum step in
the averaging window. Run: the sequencer's block bench (make blocks) at ff_hot.

**2.7 VDIS wired straight to SLEEP made two ports of one net,** which the SPICE converter rejects. Fix: an
explicit buffer.

**2.8 The sequencer clocked idle registers and a GCLK buffer at every access.** On the power bench with a new word
every pair and the kit cells extracted, the sequencer read 5.33 uW of 104.62 uW at tt. `make energy` at tt put a
write-read pair's 95.6 fJ on GCLK, 71.7 fJ inside its clkbuf_4, 69.1 fJ on clk_pin and 185.3 fJ on the inner
clock nodes of u_state and the request register, although both registers sit in their clear whenever PD is low.
The clkbuf_4 was sized for the 16 register clocks that GCLK once drove, and GCLK now carries 10.6 fF of gates and
1.0 fF of wire. Fix: both registers are clocked by an and3_1 of CLK, awake and PD (u_state_gate), still one gate
after CLK, and the clock gate drives GCLK alone. PD rising while CLK is high gives an early edge, at which the
request register samples 0 because take_delayed follows PD through the and3b and the delay cell. PD falling while
CLK is high clears both registers through release_n as their clock falls. GCLK's load in the constraints and the
block bench went from 70 to 20 fF. The new gate closes the loop awake, clk_state, u_state, so its B arc is
disabled. u_pin_gate's arc no longer closes a loop and is no longer disabled, which left every slack unchanged.
CLK now has two sinks, and the tree builder stopped on the kept gates (ODB-0370) until it was given clk_pin as its
root. A hand-edited copy of the netlist with both changes read 2.28 uW on the power bench with no read error.

The runs on commit febeed8 are listed below, each bench at one corner at a time.

| Command | Figures |
|---|---|
| `make flow` | 0 violations, setup slack 0.494 and 3.339 ns, hold slack 0.419 and 0.101 ns (slow and fast), against 0.486, 3.328, 0.387 and 0.081 ns before |
| `bash tb/run.sh` | 0 failures, 0 unknown outputs |
| `signoff sim signoff/iguram.toml wake --corner C` | t_wake 26.37 ns at ss_cold (26.32 before), 23.87 at tt, 22.80 at ff_hot, 23.17 at fs_cold, 25.49 at sf_cold, 0 errors at each |
| `signoff sim signoff/iguram.toml shortpd --corner C` | 0 errors at tt and ss_cold |
| `signoff sim signoff/iguram.toml sleep --corner ff_hot` | i_sleep 4.53 nA and pin_leak 0.153 nA, against 4.69 and 0.017 nA on commit cd65b75 |
| `signoff sim benches/blocks/blocks.toml seq --corner tt,ss_cold,ff_hot -j 2` | last GCLK pulse 24.92, 24.87 and 24.94 ns in a 25 ns CLK high phase |

The pins' current rose at CLK (16 to 148 pA) and at PD, which now drive the state gate too, and its cause was
not looked into. A scratch deck outside the project withdrew PD at four points of the CLK high phase after the
taking edge and raised it twice while CLK was high, on the extracted kit cells at the five corners. The
power-down state never rose on a withdrawal (0.3 mV at most), and the request register stayed low until the next
rising edge. The power bench with the generated netlist, `make energy` and `signoff run` were not run.

## 3. Access periphery

**3.1 The CEN register never captured.** The set-type register's internal slave node `s` was the same net as its
port `S`, because SPICE names are case-insensitive, so WLEN never rose. Fix: the internal nets are named `mst`,
`mstb` and `slv`. Run: a timer and decoder development bench at tt.

**3.2 The sense amplifier had a systematic offset above +60 mV.** A NOR output latch loaded the two regenerating
nodes unequally, because the latch gate whose output swings adds Miller charge to one side only. Fix: equal
inverters on both outputs, driving a NAND set-reset latch. Run: the offset search (bisection on the input split)
at tt, which stopped at its limit.

**3.3 The sense amplifier's offset sigma was 19.2 mV at ss_cold and 24.5 mV at ff_hot** with an input pair of W 1
L 0.3 um, against a split of about 100 mV at SAE. Fix: W 1.5 L 0.5 um, giving 12.1 and 13.4 mV (20 fixed-seed
samples each). A weaker tail (W 0.84 L 0.5) gave 11.6 mV but 1.52 ns from SAE to OUT at ss_cold, so the tail
stays at W 1.0 L 0.15. Run: the offset search with 20 samples at ss_cold and ff_hot.

**3.4 The first delay chains were too long** (14 stages each for the split and the write): 5.8 ns from GCLK to
OUT at ss_cold, against the 6 ns access limit with the clock gate and Q still to come. Fix: 4 and 8 stages. Run:
a column development bench at ss_cold.

**3.5 ACC fell before the sense amplifier's output had settled at ss_cold** with a recovery chain of 2 stages
(3.6 ns against 3.85 ns), so the predischarge would have returned under a latching amplifier. Fix: 4 stages. Run:
a column development bench at ss_cold.

## 4. Benches

**4.1 The first stimulus files held two rows at one time**, where a clock edge's end and the next cycle's input
change met, and XSPICE's d_source refused the whole table and returned its initial state, so the first march
simulated 1.3 us of an idle macro. Fix: the generator keeps the last state set at each time. Run: `march` at tt.

**4.2 A 50 ns cycle put the first input change before time zero** (release plus t_pd_clk minus half a period),
and the power bench's clock never ran. Fix: the first inputs after a release change at the release at the
earliest. Run: `power` at tt.

**4.3 The power-down current came out at -9 nA** (current into the supply) at tt with the clock running at 20
MHz, with the trapezoidal and with the Gear method alike. Cause: steps of about a nanosecond across the clock's
charge pulses at the pin gate. Fix: the average is taken over two clock periods with time points every 20 ps.
Run: `sleep` at tt.

**4.4 An operating point with every cell held by .ic did not converge in minutes** (dynamic gmin stepping on the
full array at ff_hot). Fix: the power-down bench starts its transient from the held values (uic). The sequencer
is reset by RST_N and the gated domain starts discharged, so every latch is still in a known state. Run: `sleep`
at ff_hot.

**4.5 Plain PWL pin sources gave a read access time 0.32 ns later than the digital sources** (4.55 against 4.23
ns, `access` at ss_cold) and dropped a Q edge. Cause: XSPICE digital sources quietly lower ngspice's truncation
tolerance trtol from 7 to 1, so the old benches ran at trtol 1, and the PWL deck at the default 7 took steps too
coarse for the self-timed pulses. Fix: the pin vectors become PWL sources (tools/pwl.py) and every transient deck
sets trtol 1 itself. With device bypass on as well, `access` at ss_cold took 83 s instead of 97 s with 4.236 ns
against 4.228 ns, and the first 300 ns of `retention` at tt 38.5 s instead of 54 s. Runs: copies of the `access`
and `retention` decks made by `signoff sim`, rerun with ngspice and the settings named.

**4.6 Retention spent a quarter of its time in 20 ns steps through the two 50 us power-downs.** Fix: a maximum
step of 1 us. The whole run at tt, 70 C took 165 s instead of 230 s with the same reads. Run: a copy of the
`retention` deck at tt, 70 C.

**4.7 The mismatch rig took 120 s a sample** with the drawn column (96 accesses, about 530 devices of timer,
decoder, column and isolation, 19,200 time points at trtol 1), so 40 samples alone would have taken 80
core-minutes. Fix: trtol 2 in the rig's benches (mismatch and holdread). Rerun of one sample at ss_cold: 86 s
against 113 s, least split 304.85 against 305.11 mV, WL-to-SAE 0.8730 against 0.8713 ns, no wrong bit. reltol
2e-3 was as fast but moved the split by 1%, so it was not taken. Run: a copy of the `mismatch` deck of sample 1
at ss_cold.

**4.8 The functional benches ran at the timing benches' tolerance.** march, retention and shortpd judge read bits
only, so they run at trtol 2. At tt, march gave 0 wrong bits and a lowest VVDD of 95.66% against 95.61%, in 4.0
minutes against 4.9 at trtol 1. access and wake, which time edges, stay at trtol 1. Run: `march` at tt and a copy
of its deck at trtol 2.

**4.9 The bit-judging benches at trtol 2 made up most of CI's simulation.** In the first clean-clone run after
7.4, mismatch took about 3 minutes a sample with eight runs at once, and 40 samples of it, 45 of holdread and 10
of retention outweighed the rest. A mismatch sample at ss_cold (sample 1, copy of its deck) at trtol 7, ngspice's
default, against 2: 77 s against 133 s, the same bits, least split 338.3 against 329.3 mV (the split is sampled
at SAE, between coarser steps) and WL-to-SAE 0.936 against 0.936 ns. Fix: march, retention, shortpd, mismatch and
holdread run at the default trtol with device bypass. The access, wake, power and sleep benches, which time edges
or average a current, stay at trtol 1. march at tt at the default: 0 wrong bits, lowest VVDD 96.04% (`signoff sim
signoff/iguram.toml march --corner tt`, 3 min 24 s beside a CI run).

## 5. Column layout

These failures were met while drawing the column (`layout/column.tcl`). The checks were Magic's full DRC inside
the drawing script while each block was drawn, then `signoff run signoff/column.toml --only drc,lvs,pex` on the
whole column.

**5.1 Wells of the generated pFETs broke the strips' n-well.** Each generated pFET carries its own n-well, 0.31
µm beyond its diffusion, and where a strip's well ended 0.01 to 0.13 µm short of it Magic found n-well notches
(nwell.2a). Fix: every strip's well covers the generated wells, running 0.2 µm past the pitch on each side, where
it merges with the neighbouring column's.

**5.2 Same-net li shapes closer than 0.17 µm.** An mcon landing beside a contact stripe of the same net left a
0.03 µm gap, which DRC counts as a spacing error whatever the nets (li.3). Fix: such landings are drawn as one
solid li shape with the stripes they join.

**5.3 Poly necks between gate pads and gates.** A neck 0.27 µm high between a pad and a 0.5 µm gate, or a gate
ending in the middle of an offset pad, left notches narrower than the rules (poly.2, poly.1a). Fix: the neck is
as high as the gate it joins, and a gate runs to its pad's far edge.

**5.4 via2 drawn at 0.40 µm.** Magic's via2 is the cut with its 0.04 µm border (0.28 µm at least), and metal2
must reach 0.045 µm beyond it in one direction (via2.4a). Fix: via2 of 0.28 µm with metal2 of 0.37 µm along one
side and metal3 of 0.34 µm.

**5.5 Two blocks used one instance name.** The write path's WDEN inverter reused the sense amplifier's names
(ien_n, ien_p), and the script stopped at the second selection. Fix: unique names (iwen_n, iwen_p). Since Magic
exits 0 after a script error, `make layout` now fails when no GDS was written.

**5.6 First whole-column DRC.** KLayout and Magic found via1 spacing and metal2 notches where the first VSS strap
tap sat beside the array's VSS via, and metal3 spacing of 0.09 µm between a VSS strap tap and BLB's metal3
landing in the driver strip. Fix: that strap tap moved 0.4 µm left, and both bitline landings moved up to 1.0 µm
above the driver strip's rail, still mirror images. LVS matched at the first run, and the bitlines' wiring
capacitance differed by 0.91 %.

## 6. The drawn column in the macro's path

**6.1 The wordline falling edge kicks the low node below VSS.** In a write or read the far cell's low node falls
to -0.32 to -0.38 V when its wordline falls (access bench, `vnode_min_v`, and -0.382 V at ss, 1.98 V, 0 C in the
crossing runs), and the high node rises up to 0.07 V above the supply. Cause: the access gate's channel charge
and its overlap capacitance (W 0.42 L 1.5, about 1 fF) are shared onto a node that only leakage holds, so a 1.6
to 2 V wordline step moves it by a few hundred millivolts. For the distance from conduction, the one-device bench
`junction` (make blocks) pulls that drain below VSS with the cell's own devices. At -0.35 V the drain junction's
forward current is 1.7 pA at ss_cold and 0.70 nA at ff_hot, and 12 pA and 3.3 nA at -0.41 V. It reaches 0.23 nA
and 35 nA only at -0.5 V. Long before that the access device conducts in reverse from its bitline at VSS (8.3 nA
at ss_cold and 107 nA at ff_hot at -0.35 V), so the node is pulled back within nanoseconds and the junction
injects well under a femtocoulomb into the substrate. No fix is needed while every read holds, and the figure is
printed by `access` at every corner. Runs: `access` at ss_cold with the drawn column, the crossing runs, and
`junction` at ss_cold and ff_hot.

**6.2 The drawn wiring added 0.9 ns to the read access time.** With the extracted column in its place, t_access
at ss_cold rose from 4.23 to 5.14 ns at 0 C (4.84 ns at 70 C), still under the 6 ns limit. Cause: each column's
extracted wordline segment is 1.73 fF (27.7 fF a row against the 10 fF estimated) and the control lines carry 1.4
to 4.2 fF a column (WDEN 67 fF over the 16 columns). No fix yet: the read path keeps 0.86 ns of margin. Run:
`access` at ss_cold with the column's layout key.

**6.3 Probes into the extracted column.** The extracted netlist is flat, with each inner net named after its
schematic path (`xcell15/q` becomes `xcell15_q`). The sign-off command renames such probes only for an instance
placed in the deck itself, so the benches name the extracted nets directly (`xdut.xcol15.xcell15_q`,
`xdut.xcol15.xsa_ql`, the 512 `.ic` lines of `sleep`), and every net that a bench probes is labelled in the
column's top cell. `access` (ss_cold), `sleep` (ff_hot, 3.82 nA) and `wake` (ss_cold, 26.7 ns) were run once this
way before the whole sign-off. Runs with `--schematic` would need the hierarchical names back.

**6.4 Crossing runs.** Each block's shortest bench ran at the crossings of the ranges (`make crossings`,
benches/crossings/crossings.toml): slow devices at 1.98 V and 0 C, fast devices at 1.62 V and 70 C, and the
column's extracted capacitance 15% up with fast devices (1.98 V, 70 C) and 15% down with slow ones (1.62 V, 0 C).
Nothing stopped working and no row was missed. The figures are in the table below.

| Bench | ss, 1.98 V, 0 C | ff, 1.62 V, 70 C |
|---|---|---|
| hold: hold margin (mV) | 975 | 1329 |
| decoder: highest unselected wordline (% of supply) | 0.039 | 0.041 |
| header: VVDD droop in a 16-bit write (%) | 4.53 | 5.45 |
| header: ramp after release (ns) | 2.35 | 2.66 |
| sequencer: release to RDY (ns) | 6.61 | 7.11 |
| sequencer: leakage asleep, CLK running (nA) | 0.81 | 1.27 |
| isolation: leakage asleep (nA) | 1.24 | 2.81 |
| column: wrong bits, least split (mV) | 0, 659 | 0, 495 |
| access: t_access (ns), wrong bits | 3.17, 0 | 3.33, 0 |
| access: lowest and highest storage node (V) | -0.382, 2.046 | -0.321, 1.660 |

With the column's wiring scaled, the column bench read every bit with a least split of 688 mV (wiring +15%, ff,
1.98 V, 70 C) and 465 mV (wiring -15%, ss, 1.62 V, 0 C). In the macro's read path (access on iguram_crit, only
column 15's extracted capacitors scaled, the other columns' wiring constants not) t_access was 2.37 ns and 5.07
ns, with 0 wrong bits and the storage nodes between -0.372 and 2.027 V. The header's droop passes its 5% design
target at ff and 1.62 V by 0.45%. That target is set at ss_cold and is not a row.

## 7. Active power

**7.1 The `power` bench on the full macro did not finish.** With all 16 columns extracted (and supply meters on
every block), one run at tt was stopped by the sign-off command's 30-minute time-out, so `p_active` has no figure
on the full macro yet. The bench still covers six write-read pairs at trtol 1 and averages over four. The run to
compare against, before a shorter window is taken, needs more than 30 minutes. Run: `signoff sim
signoff/iguram.toml power --corner tt` (30 min 2 s, no value). At its operating point, with VVDD off, the CEN and
WEN pins each sourced 95 µA into the gated domain through the timer's input registers (VVDD meter of the timer at
-189 µA). Whether this holds in a transient of power-down was not checked.

**7.2 The write drivers' data registers were clocked on every cycle**, reads and deselected cycles included,
because each column's GCLK port took the sequencer's GCLK. Fix: the port now takes WCLK from a clock gate
(`wclk`, on VVDD), whose latch holds NOR(CEN, WEN) while GCLK is high, so 16 registers and the column's clock
track switch on writes only. The sense amplifiers already fire on reads only (SAE is gated by the timer's read
flag), so they were left alone. The data register now takes D one NAND and one inverter after GCLK, which moves
D's hold window later by that delay. The power figure before and after was not measured, since the runs of 7.1
did not finish. With the gate, `access` at ss_cold read without error, with t_access 4.93 ns at 0 C (5.14 ns
before) and 4.64 ns at 70 C, and the far cell's high node at 90.6 % of the supply: GCLK now loads only the timer
and the gate, so it rises sooner. Run: `signoff sim signoff/iguram.toml access --corner ss_cold -j 1` (9 min 46
s). `march` at tt wrote and read back every bit without error, with VVDD at least 95.6 % of the supply. Run:
`signoff sim signoff/iguram.toml march --corner tt` (11 min 32 s).

**7.3 p_active is missed with the drawn wiring: 102.56 uW at tt, against at most 100.** The bench runs on
iguram_crit with the write-only clock of 7.2 and with every lite column carrying the extracted column's wiring.
Breakdown: columns 46.8 uW, timer 28.6, isolation 7.9, decoder 7.7, array 7.1, sequencer 3.4, header 1.0, and the
gated domain takes 83.1 uW. Cause: the extracted wordline (27.7 fF a row against 10 fF estimated) and control
wiring (WDEN 67 fF, GCLK and SAE over 20 fF each across 16 columns). Not yet fixed. The next steps are the
timer's delay chains (its SAE chain fires on writes and its write chain on reads, about 2 uW) and the wordline
and WDEN drivers' switched capacitance. This is attempt 1. The run also took 25 minutes against 2.5 before, with
the wclk gate and the supply meters in place, not yet explained. Run: `signoff sim signoff/iguram.toml power
--corner tt`.

**7.4 Supply meters under KLU made the macro's benches several times slower.** The zero-volt sources that split
the supply by block (7.1) were also in the critical netlist, which access, march, wake and power place. KLU keeps
the pivots of its first factorisation, and with the meters' branch rows in the matrix the critical netlist took
17.6 Newton iterations a time point (19,797 for 1,123 points in the first 60 ns at tt, 154 s). Without the meters
under KLU it took 4.4 (2,784 iterations, 54 s), and with them under Sparse 1.3 also 4.4 (2,993, 92 s). That was
the unexplained 25-minute power run of 7.3, and access at ss_cold had grown from about 2 to 10 minutes. Fix: the
critical netlist has no meters. The full macro keeps them for the power bench, which solves with Sparse 1.3
(`.option sparse` in the bench), while the power-down bench keeps KLU, which needs 2.1 iterations a point there
(10.4 min at ff_hot against 19.1 under Sparse). After the fix access at ss_cold (three runs) took 5 min 52 s with
one run at a time. Runs: ngspice on copies of the power run's deck in a scratch folder, `rusage all`.

**7.5 On the full macro p_active is 126.80 uW, not 102.56.** With the meters fixed the power bench runs on the
full macro with all 16 columns extracted (12 min at tt). Breakdown: columns 70.0 uW, timer 28.9, isolation 8.0,
array 7.6, decoder 7.5, sequencer 3.4, header 1.4. The critical netlist had given the columns 46.8 uW: its 15
column_lite copies carry the extracted bitline and control wiring but not the wiring inside the write driver,
data register and sense amplifier. The extracted column costs 4.38 uW against 2.83 for a column_lite. The column
bench at tt with every inner net saved (C of each net from the extraction times the rise of its voltage) puts the
drawn wiring at 146 fJ an access, 46 of it on the bitlines. The rest is the data register's clock (ck 4.8 fF and
ckb 5.8 fF), the sense amplifier's latch (oa, ob 5.4 and 5.6 fF), and the local SAEB, WDENB, put, puc, pdt, pdc,
dq and dqb nets at 2.4 to 4.8 fF each. Runs: `signoff sim signoff/iguram.toml power --corner tt`, and the wiring
figure from a copy of the column bench's deck at tt with every inner net saved.

**7.6 Attempt 2: the timer's delay chains ran on every access.** The SAE chain (six stages of L 0.5 um) fired on
writes and the write chain (eight) on reads. A supply split of the timer (scratch run on the critical netlist)
gave: registers 5.65 uW, WDEN driver 5.28, WLEN driver 3.13, SAE driver 2.90, wclk 2.45, replica 2.23, write
chain 1.99, end and recovery 1.97, SAE chain 1.61, ACC and BUSY 1.44. Fix: each chain's first stage is a NAND
with the access's read or write flag (a short device under the long one). t_access at ss_cold: 4.98 ns at 0 C,
4.71 at 70 C. p_active on the full macro: 125.14 uW (timer 27.16). Kept. Run: `signoff sim signoff/iguram.toml
power --corner tt`.

**7.7 Attempt 3: end the read's wordline when the sense amplifier fires.** After SAE the wordline stayed on 0.77
ns at tt and the high bitline rose from 0.555 to 0.820 V. A third input on the WLEN gate, SAEB, ended WLEN at SAE
while DONE kept its timing. The wordline fell 0.58 ns after SAE (its own fall is slow) and the bitline peaked at
0.774 V, and p_active came out at 125.20 uW (array -0.29 uW, the rest up by as much), with t_access at ss_cold
4.94 ns. With no gain, it was removed. Run: `signoff sim signoff/iguram.toml power --corner tt`.

**7.8 p_active stays open: 125.14 uW at tt.** The columns (70.0 uW) and the array (7.6) alone take 77.6 uW. With
the isolation's Q outputs and predischarge line (8.0), the wordlines (7.5) and the timer's three line drivers
(WDEN 5.3, WLEN 3.1, SAE 2.9), the figure stays above 100 uW even if every other timer, sequencer and header
figure went to zero. Meeting the row needs the column's periphery redrawn with short inner nets (the data
register's clock, the sense amplifier's latch and the write driver's local nets: about 23 uW over 16 columns),
which is layout work still to come. The row is listed in `signoff/pending` with this figure.

## 8. The redrawn schematics

**8.1 `make schematic-match` failed on the timer before any redraw.** Its reference netlist was taken before the
chains' first stages became NANDs with the read and write flags (7.6), so MDsp1_nb, MDsp1_pb, MDwr1_nb and
MDwr1_pb were missing from it. Fix: the reference is now the timer's netlist as it stood before the redraw, with
the dffr it places kept from the older reference, which the wdrv reference shares. Run: `make schematic-match`.

**8.2 The decoder drawn from symbols could not pass `make schematic-match`.** Its netlist places five subcircuits
(dec_predec, dec_nand2, dec_inv, dec_nand3 and dec_wldrv) where the reference holds 176 devices in one
subcircuit. Netgen matched the two uniquely once it had flattened them, but the parameter comparison paired
devices by name within one subcircuit, so it reported every device as missing. Fix: `tools/schematic_match.py`
flattens both sides and pairs the devices by their connections, starting from the port names, because the
flattened instance paths share no names with the flat reference. The decoder is now in MATCHED and matches with
176 devices. Run: `make schematic-match`.

**8.3 Netgen compared no W or L in `make schematic-match`.** The kit's devices are placed as X instances of
subcircuits that the netlists do not define, so netgen read them as black boxes without properties and merged
parallel ones unchecked. Only the comparison by device name looked at W and L. Fix: the devices are handed to
netgen as MOSFETs, so the kit's setup compares W and L within its own tolerance of 1 %. That setup drops nf and
the junction and stress parameters, so the tool still compares every parameter exactly on the flattened cells,
and it also catches a change in the number of parallel devices that netgen merges. Run: `make schematic-match`.

**8.4 The isolation AND's smaller widths failed `make schematic-match`.** The iso_and2 reference was its netlist
from before the redraw, so the new widths of its stack and untimed pull-up (W 0.64 and 0.42 against 0.84) were
reported in iso_and2 and in each of the 17 AND gates of iso. The lean column's wdrv, sa and new latch, and the
timer's dffs and new dff, had been left out of the match for the same reason. Fix: the references of these cells
and of iso_and2 are their netlists of commit 2a81f2d, and every one of them is matched again. Run: `make
schematic-match` (wdrv 24, latch 10, sa 24, timer 230, dffs 26, dff 20, iso 103 and iso_and2 6 devices match).

## 9. The sequencer's flow

**9.1 The stock flow removed the wake delay line.** With no cell kept, the resizer removed the twelve
clkdlybuf4s50 delay cells and the discharge and GCLK buffers as plain buffers (RSZ-0026, 14 buffers) and upsized
five clears to and2_4. GCLK then left through a clkdlybuf4s15_1 port buffer, and VDIS no longer followed SLEEP
through its own buffer. Fix: `flow/keep.tcl` marks the RTL's kit cells dont_touch before floorplanning, and
`flow/run.sh` compares the line's cells and connections in 1_synth.odb and 6_final.odb and looks each cell up in
6_final.v. Run: the ORFS make with PRE_FLOORPLAN_TCL emptied, in a scratch run folder, where 17 of the 24 line
cells were missing from 6_final.v or had another size.

**9.2 Kept nets and a kept register stopped the flow.** Keeping every net on a line pin stopped the floorplan's
timing repair with ODB-0373 when it swapped the pins of a free cell on awake. Keeping the state register stopped
clock tree synthesis with ODB-0370, because the tree builder reconnects clock pins. Fix: only the 21 nets that
touch line cells alone are kept, and u_state and u_clock_gate stay free (the flow upsizes u_state to dfbbn_2).

**9.3 The timer saw CLK-launched edges through the whole line.** With the outputs at 40% of the cycle, RDY missed
setup by 9.0 ns at the slow corner on the synthesised netlist. OpenSTA times awake's fall through all twelve
delay cells, but every clear's B input takes the line low first, and awake never rises on a CLK edge. Fix: a
false path from clk through the delay cells' outputs, with that reason beside it. The worst CLK path is then
CLAMP, 0.80 ns of slack at the slow corner after routing. The release from PD passes the registers' clear arcs,
which OpenSTA leaves untimed by default, so the line's delay is judged by the transistor-level benches.

**9.4 keep.tcl first found no line cells.** OpenDB names the generate instances with escaped brackets
(`g_line\[1\].u_delay`), so the pattern `g_line\[*\].u_delay` matched nothing, and the script's own count stopped
the floorplan. Fix: the patterns are `g_line*.u_delay` and `g_line*.u_clear`.

**9.5 The flow bench printed no figure that signoff could read.** `flow/run.sh` first printed `flow.violations =
0`, while signoff adds the bench's name itself and looked for `violations = number`. Fix: the script prints bare
names (violations, setup_slack_slow_ns and so on), which signoff reports as flow.violations and the like. Run:
`signoff sim signoff/iguram.toml flow --corner tt`.

**9.6 The routed sequencer was not the simulated one.** The flow synthesised the RTL with its own script and then
placed, resized and buffered the result, while every SPICE bench places the netlist of `rtl/synth.tcl`. Its
6_final held 20 cells that spice/iguram_seq.spice lacks (four input and three output buffers, four placement
buffers, seven clock-tree cells, two hold buffers) and u_state as dfbbn_2, and only the delay line was compared.
Fix: `flow/run.sh` runs `rtl/synth.tcl` into its run folder and gives that netlist to the flow
(SYNTH_NETLIST_FILES). `flow/keep.tcl` keeps every cell and signal net, ports are not buffered, and the timing
repairs after the tree and after global routing are skipped. `flow/cells.tcl` lists every cell by name and master
and every signal pin with the pins and ports on its net, in 1_synth and in 6_final, and the two lists must be
equal. Physical-only cells must have no device in the kit's SPICE, and 6_final.v, converted by
`tools/v2spice.py`, must equal spice/iguram_seq.spice line for line below its first line. Run: `make flow` with
PRE_FLOORPLAN_TCL emptied, in a scratch run folder, stopped on the cell comparison: the resizer had removed the
twelve delay cells, the discharge and GCLK buffers and u_take_delay, and added five placement buffers.

**9.7 The clock tree builder stopped on a kept register again.** With every cell kept, clock_tree_synthesis
stopped with ODB-0370 on u_state's CLK_N, although the net clk_pin was kept too. Fix: CTS_ARGS names CLK as the
only clock root. Its one sink is the pin gate, so the builder skips it (CTS-0041) and builds no tree, and the pin
gate drives the three clock pins as synthesised. The clock delay is timed as routed.

**9.8 Kept cells were left off the supply nets.** The grid's global_connect skips a dont_touch cell (ODB-0383), so
in the flow of 9.2 the 27 kept cells had VPWR, VGND, VPB and VNB unconnected in the routed database (108
warnings in 2_4_floorplan_pdn.log). Fix: `flow/keep.tcl` joins the kit's rails to VDD and VSS before it keeps any
cell, and `flow/run.sh` fails unless every supply pin in 6_final is on a net of its own kind.

**9.9 The synthesised netlist missed hold and GRST's slew.** Routed unchanged, the old netlist had three
violations: hold at the request register of -0.067 ns at the fast corner and -0.048 ns at the slow one (CEN and
BUSY through and3b_1 against 0.113 ns of clock delay through the pin gate), and GRST's clkinv_1 at 200 fF with a
slew of 2.86 ns against 1.5 ns and 0.20 pF against its 0.10 pF limit. Fix: a clkdlybuf4s25_1 (u_take_delay) ahead
of the request register and an inv_4 (u_grst_driver) on GRST, both instantiated in the RTL. Result: 0
violations, setup slack 0.486 and 3.328 ns, hold slack 0.387 and 0.081 ns (slow and fast). The two cells moved
i_sleep at ff_hot from 6.594 to 6.646 nA and left t_wake at tt at 24.10 ns. Runs: `signoff sim
signoff/iguram.toml flow --corner tt`, `make layout`, then `signoff sim signoff/iguram.toml sleep --corner ff_hot`
and `wake --corner tt` on the old and the new sequencer.

**9.10 The hold delay lengthens the request's setup.** At the slow Liberty corner the request register now needs
CEN and BUSY 0.76 ns before CLK (0.96 ns with the clock uncertainty), against about 0.3 ns for the netlist
without u_take_delay and about 2.4 ns for the flow's own netlist of 9.6. The constraints give CEN 40% of the
cycle, so no row sees it, and the datasheet's t_su of 0.5 ns for CEN was measured on the timer's registers only. A CEN that falls
between the two setups while PD is high starts an access at the timer and a power-down at the sequencer. Not
fixed: the request's setup at ss_cold has not been simulated. Run: report_checks from CEN and BUSY on 6_final
with the slow Liberty and RC of `flow/slack.tcl`.

## 10. Input pins in power-down

**10.1 The input pins powered the gated domain in power-down.** The timer's input registers and the write
drivers' data registers take D on a transmission gate, whose pfet sits in the VVDD n-well. With VVDD off, a pin
held high forward-biased that drain and turned the pfet on, so CEN and WEN each sourced 117 uA from their drivers
at ff_hot and lifted VVDD to 0.92 V. A user's logic on the same supply would have paid it in every sleep. The
sleep row counts the VDD pin only, so it did not show. Fix: every pin of the gated domain (CEN, WEN, A, D) meets
an input buffer (`inbuf`, two inverters on VVDD) first, so it drives gates only. The pins then carry attoamperes
in the same bench, and VVDD stays at VSS. Run: a transient of the timer, write clock and header at ff_hot with
CEN and WEN at 1.98 V through 100 ohm, before and after. The sleep bench now holds half of the address and data
pins high with CEN and WEN, and the project's `pin_leak` row bounds the sum of every pin's current there.

**10.2 With the input buffers, the sleep bench ran into the sign-off time-out.** Under KLU the full macro took
more than 30 minutes at ff_hot, where it had taken 9.4. The first 30 ns alone took over 12 minutes with the
block supply meters and 3.3 minutes without them, so KLU's trouble with the zero-volt meters (7.4) came back
with the new nodes. Fix: the sleep bench solves with Sparse 1.3, as the power bench does (11.1 minutes for the
whole run at ff_hot on a loaded machine). The power-down current came out at 6.87 nA against 3.8 nA before the
buffers under KLU, the same with the address and data pins all low or half high; both lie within the bench's
resolution of a few nanoamperes (11.4), under 0.5% of the limit. Run: the bench's deck cut at 30 ns under KLU
with and without the
meters and under Sparse, then the whole deck under Sparse.

**10.3 The input buffers cost 2.6 uW of active power.** In the power bench at tt the sixteen data buffers
switch with D on every write, and the six control buffers with A, CEN and WEN: the columns' share rose from 70.0
to 72.3 uW and the timer's from 27.2 to 27.5 uW, and p_active from 125.14 to 127.79 uW. The row was already open
after three attempts (section 7); the buffers stay, since without them the pins power the gated domain in every
sleep. Run: `.ci/run` on a clean clone of commit e9c93da.

## 11. Datasheet curves and input timing

**11.1 The first sweep of `make curves` stopped after the hold samples.** `signoff sim` judges every row at the
corners it is given, and at fs_cold and ss_cold it read array_leakage (0.0024 nA against at most 300 nA) as a
figure without its unit prefix and exited 1, although every run had printed its figures. Fix: the sweeps print
signoff's exit status and go on, and tools/curves.py requires the figure of every run instead. Run: `signoff sim
signoff/iguram.toml hold --corner fs_cold,ss_cold --samples 20`.

**11.2 The timing search judged no step.** In ngspice's control language `<` and `>` in a `let` line are taken as
redirections, so the pass flag was never made and every step was an error. Fix: the comparisons use `lt` and
`gt`. Run: the setup and hold deck with one bisection step, at ss_cold and ff_hot, CEN moved.

**11.3 The setup figures of the timing search were lost.** A vector made by `let` after a transient belongs to
that transient's plot, and the hold search's transients left it out of sight, so the setup figures came out
empty while the hold figures were printed. Fix: every result vector is made before the first transient and
only assigned later. Run: as in 11.2.

**11.4 The power-down bench does not resolve currents of a few nanoamperes.** Over 0, 27 and 70 C at the five
corners it read -4.80 nA at tt, 0 C and -3.58 nA at sf_cold, 0 C, which no leakage can give, and 3.19 nA at
ss_cold, 0 C against 0.26 nA at ss_cold, 27 C. The same integration error of the clock's charge pulses at the pin
gate as in 4.3 is left, smaller, in the averaging window. Every reading, 3.82 nA at ff_hot, 70 C included, lies
within that band, so the curve shows the bench's resolution rather than the cells' leakage. It leaves the
i_sleep row (at most 1.5 uA) with a margin of several hundred times. Not fixed: the curve draws the band, and
a resolved figure needs a longer averaging window or a stopped clock in the power-down bench. Run: `make
curves` (sleep sweep).

## 12. CI time

**12.1 The power-down bench spent nine tenths of its time in its tick window.** With time points every 20 ps
over the whole averaging window (800 to 860 ns) the run at ff_hot took 14151 time points, 18 minutes in CI;
without the ticks it took 867 points and 107 s, but read 7.54 nA against 6.74 nA, under the trapezoidal rule at
trtol 7 and at trtol 1 alike, and the CLK pin's mean current 1.2 nA against 0.13 nA: the rule's point-to-point
ringing around the clock's charge pulses (4.3). Ticks over the clock edges alone read 6.87 nA in 2517 points;
ticks every 50 ps over the whole window 7.53 nA; Gear's method without ticks 6.83 nA in 126 s; Gear's method with
ticks over the edges 6.74 nA. Fix: Gear's method, and ticks every 20 ps for 2.56 ns from 0.5 ns before each clock
edge of the window. Result: 6.59 nA at ff_hot and 2.17 nA at tt, the pins' current 0.006 and 0.009 nA, in 2579
points and about 5 minutes a run. An operating point with the cells held by .ic, tried again instead of uic, was
still in dynamic gmin stepping after 9 minutes (4.4). Runs: copies of the bench's ff_hot deck from the CI run of
commit 0cbfc81 with signoff's start-up file, then `signoff sim signoff/iguram.toml sleep --corner ff_hot` and
`--corner tt`.

**12.2 No simulator option made the mismatch rig faster.** Sample 1 at ss_cold took 83 s, with 5.3 Newton
iterations a time point and 70% of the time in device evaluation. Gear's method (116 s), gmin 1e-12 (90 s), xmu
0.4 (91 s), vntol 1e-5 (92 s), abstol 1e-11 (90 s) and no bypass (104 s) each gave nothing. Not fixed: the rig's
time is its 690 devices', and more than half of them are the timer's registers and decoder. Runs: copies of the
sample's deck, with three to five other runs on the machine.

**12.3 ngspice's default trtol moved the timing benches' figures.** `access` at ss_cold, 0 C read t_access 5.30
ns against 4.98 ns at trtol 1, in 55 s against 123 s; `power` at tt read 130.84 uW against 127.79 uW, in 308 s
against 749 s in CI. Not taken: both stay at trtol 1. Runs: copies of the decks from the CI run of commit 0cbfc81.

**12.4 The retention benches wrote every word before their first rest or power-down.** holdread, retention and
shortpd spent a quarter to a third of their accesses writing values that only set the cells up. Fix: the first
values are preset by initial conditions in the critical column's cells (tools/stimulus.py writes
tests/cases/NAME.ic.spice beside the vectors); the second values were still written (holdread's and retention's
come from a second transient since 12.6).
holdread at ss_cold read the same low node (212.54 mV) and least split (273.18 against 273.16 mV), with 0 wrong
bits in all 21 runs; retention at tt, 0 and 70 C, and shortpd at tt, 0 wrong bits. Newton iterations fell from
33516 to 25049 (holdread, sample 1 at ss_cold), 39835 to 30252 (retention, tt, 0 C) and 28269 to 18676
(shortpd, tt, 86 s against 115 s side by side). Runs: `signoff sim signoff/iguram.toml holdread --corner
ss_cold`, `retention --corner tt`, `shortpd --corner tt`, and copies of their decks.

**12.5 The power bench averaged four write-read pairs where one of each word gives the same mean.** Fix: two
pairs, one writing 0xAAAA and one 0x5555, after the same two settling pairs: 127.25 uW against 127.79 uW in 2241
time points against 3225. Run: `signoff sim signoff/iguram.toml power --corner tt`.

**12.6 The CI run of commit c9c8b9c still took 30 min 15 s.** Its sign-off of the macro took 1632 s and 207.1
core-minutes against 2053 s and 230.6 in the run of commit 0cbfc81: the power-down bench fell from 37.0 to 9.2
core-minutes, holdread from 42.4 to 33.5 and power from 12.5 to 9.7, but the benches left alone ran 15 to 30% longer
a run than in that run (march 242 s against 201 s, mismatch 83 s against 71 s), the machine being slower that
day. Fixes: holdread and retention preset every cell and run their transient twice in one run, the second time
with the deck parameter held at 0 (alterparam and reset), which presets the complements, and readback.py judges
each half (--held 0 for the second), so each cell still holds each value in turn without a write. holdread at
tt: 0 wrong bits, least split 286.0 and 289.1 mV, 2926 time points for both halves against 4103 for the 48
accesses; retention at tt, 0 and 70 C: 0 wrong bits, 2995 points at 0 C against 4162. wake, shortpd and march take steps of up to 10 ns where nothing moves, where
they had 1 ns: wake at ss_cold read 26.7256 ns against 26.7292 in 1786 time points against 2431, march at tt the
same bits and lowest VVDD (96.039%) in 2678 points against 2807, shortpd at tt the same bits. The CI run of
commit 5134df4, with holdread as two runs a corner (the deck parameter as a row condition) and the steps above,
took 26 min 45 s and 185.6 core-minutes. Runs: copies of the decks from the CI run of commit c9c8b9c, then
`signoff sim signoff/iguram.toml holdread --corner tt --samples 0`, `retention --corner tt`, `wake --corner
ss_cold`, `shortpd --corner tt` and `march --corner tt`. With holdread and retention as one run each, `.ci/run`
on a clean clone of commit e323e95 took 20 min 18 s and 136.9 core-minutes (CI time document), on a day when
the same mismatch sample ran in 59 s.

**12.7 Other ways to shorten CI that were tried and not taken.** trtol 15 and 30 on the mismatch rig (sample 1
at ss_cold) gave the same bits but a least split of 318.8 and 260.1 mV against 305.4 mV, and only trtol 30 ran
faster (36 s against 64 s); itl4 20 and 40 changed no iteration count (the rejected points are the truncation
error's, not Newton's). Lumping the critical netlist's 225 wordline loads of rows 0 to 14 into 15 devices saved 7
s of parsing a run and no simulation time, and moved t_access at tt from 3.1203 to 3.1170 ns. A 50 ps maximum
step in the decoder bench ran 3.4 times faster but moved its clock-to-wordline delay from 0.758 to 0.789 ns.
Runs: copies of the decks from the CI run of commit c9c8b9c.

## 13. Energy budget

p_active (section 7) is 127.25 uW at tt against at most 100, so the column's periphery and the timer are to be
redesigned for energy, and this budget says where a write and a read spend theirs. `make energy` runs the power
bench's deck unchanged (its stimulus, the full macro with 16 extracted columns, its solver options and averaging
window) with every net saved. Each block's energy comes from its supply meter over each 50 ns clock period of the
window, two writes and two reads averaged, and each net's from its capacitance times the sum of its voltage rises
times its supply. The capacitance is the extracted column's capacitors plus the devices' gate, overlap and junction
capacitance estimated from the kit's BSIM4 cards. Run: `make energy` at commit 8f30836 (7 min 29 s, tt), table in
build/energy/table.txt.

The meters give, in fJ a cycle:

| Block | Write | Read | Write-read pair |
|---|---|---|---|
| columns | 4537.9 | 2638.2 | 7176.0 |
| array | 327.8 | 444.6 | 772.4 |
| timer | 1603.1 | 1139.7 | 2742.8 |
| decoder | 367.6 | 382.4 | 750.0 |
| isolation | 188.5 | 606.1 | 794.6 |
| sequencer | 171.6 | 170.6 | 342.2 |
| header | 98.7 | 37.0 | 135.7 |
| total | 7295.2 | 5418.5 | 12713.8 |

A pair is 127.14 uW over 100 ns (the deck's own measure reads 127.25 uW), so the row needs a pair under 10.0 pJ.
The 20 costliest nets of a pair by the net estimate are listed below, in fJ a cycle. A row marked `*` sums the copies
in the 16 columns or the bits of a bus, and its capacitance is that of one copy.

| Net | Copies | C (fF) | Of it wiring (fF) | Block | Write | Read |
|---|---|---|---|---|---|---|
| `xcol*.blb` | 16 | 26.0 | 14.23 | columns | 807.8 | 516.3 |
| `xcol*.bl` | 16 | 25.9 | 14.10 | columns | 804.8 | 518.1 |
| `wl*` | 16 | 184.2 | 27.40 | decoder | 617.9 | 620.6 |
| `wden` | 1 | 170.7 | 67.10 | timer | 569.6 | 0.0 |
| `xcol*.xwdrv_xdata_ckb` | 16 | 10.6 | 5.78 | columns | 568.6 | 0.0 |
| `xcol*.xwdrv_xdata_ck` | 16 | 8.0 | 4.81 | columns | 480.1 | 0.0 |
| `xcol*.xsa_saeb` | 16 | 8.1 | 2.54 | columns | 0.0 | 447.0 |
| `xcol*.xwdrv_wdenb` | 16 | 8.1 | 2.43 | columns | 440.0 | 0.0 |
| `xcol*.xwdrv_dqb` | 16 | 13.4 | 4.84 | columns | 389.7 | 0.0 |
| `wlen` | 1 | 54.3 | 0.00 | timer | 183.1 | 182.6 |
| `xcol*.xsa_ob` | 16 | 11.3 | 5.62 | columns | 0.0 | 355.5 |
| `pdis` | 1 | 49.3 | 23.83 | isolation | 172.0 | 170.0 |
| `xcol*.xsa_oa` | 16 | 11.0 | 5.35 | columns | 0.0 | 341.9 |
| `q*` (10 fF bench load each) | 16 | 11.2 | 0.00 | isolation | 0.0 | 300.0 |
| `xcol*.xsa_qlb` | 16 | 10.0 | 2.98 | columns | 0.0 | 284.5 |
| `sae` | 1 | 84.8 | 21.99 | timer | 0.0 | 281.2 |
| `xcol*.xwdrv_xdata_qi` | 16 | 8.7 | 3.57 | columns | 266.1 | 0.0 |
| `xcol*.xwdrv_xdata_mstb` | 16 | 6.7 | 3.85 | columns | 254.8 | 8.3 |
| `xcol*.xwdrv_dq` | 16 | 9.2 | 3.38 | columns | 262.9 | 0.0 |
| `xcol*.xcell15_q` | 16 | 5.6 | 0.80 | array | 166.8 | 60.1 |

The columns take 56% of a pair, 449 fJ a column. By the net estimate, which runs high (below), a write spends
about 3.8 pJ on the inner nets of the 16 data registers and write drivers, led by the register's clock pair,
beside the full swing of one bitline a column, and a read about 2.6 pJ on the sense amplifiers' latch, SAEB,
output holder and SA outputs. The timer's WDEN (570 fJ a write, with 100 fF of gates, six in each column), SAE (281
fJ a read) and the wordline (619 fJ an access) follow, and the bench's Q loads take 268 fJ a read.

The net list comes to 122% of the meters in a write and 126% in a read. Its gate term, the oxide capacitance over
the whole channel, is 60% of the meters' total and runs high: one access device (nfet_01v8_lvt, W 0.42 L 1.5) drew
6.66 fC with both sides at 0 V and 5.38 fC with its drain at 1.8 V for a 0 to 1.8 V gate step, against 8.49 fC by
that term, and the decoder's meter (368 fJ a write) is below the wordline's estimate alone (618 fJ). Gate-heavy nets
(the wordline, WDEN, SAE) therefore rank above their cost, while the meters' split by block stands as measured.
Nets held within 180 mV in a cycle are left out as coupled ripple (1.02 pJ a write, 0.88 pJ a read).
The bitlines' read rise, charged through the cells from the array's rail, counts on the columns by the
nearest-rail rule, which is why the array's read share of the estimate is 27% and the columns' 143%. Runs: `make
energy` as above; the gate charges from a scratch ngspice deck of one device at tt with the sign-off's start-up
file.

## 14. Timer energy

**14.1 The line drivers' energy is their loads'.** Before the redesign the power bench at tt read p_active 127.25
uW and p_timer 27.42 uW, which also holds the write clock and the input buffers of A, CEN and WEN (run `signoff sim
signoff/iguram.toml power --corner tt` on commit 5252cb1). A scratch bench of the timer, write clock, input buffers
and decoder, with the 16 columns' gate loads lumped, gave 2467 fJ a write-read pair to the timer at tt, and 246 fJ
to the write clock. WDEN, WLEN and SAE switch about 170, 50 and 90 fF of column and decoder gates and wire, which
is most of their 11.3 uW, so a smaller driver saves only its own gate and drain. On the same commit `access` at
ss_cold read 4.9847 ns at 0 C and 4.7084 ns at 70 C, and the nominal mismatch rig (`mismatch --samples 0`) read a
least WL-to-SAE delay of 0.9295 ns at ss_cold and 0.4457 ns at ff_hot.

**14.2 Attempt 1: registers on a shared clock pair, and the enables' pull-downs halved.** The six registers' twelve
local clock inverters became one pair (W 2.52/1.26 from GCLK, 1.68/0.84 for ck) that drives the 24 clock gates of
each phase, A and WEN took a new register without reset (dff) with minimum internal gates, and the WDEN and SAE
drivers' nfets went from W 2 to 1. The scratch bench read 2305 fJ a pair at tt, and clock to WLEN at ss_cold fell
from 1195 to 1142 ps, because the shared pair's edges are faster there than the old local ones. WL-to-SAE fell by
17 ps at tt and 26 ps at ss_cold: the SAE driver's smaller nfet unloads its NAND, whose fall fires SAE. Run: the
scratch bench at tt and ss_cold.

**14.3 Attempt 2: a smaller SAE NAND shortened the sense chain further.** With the NAND at W 0.42/0.64, WL-to-SAE
read 560.5 ps at tt against 599.4 ps, since saon's L 0.5 stage now drives a lighter gate. Fix: the SAE driver and
its NAND keep their old sizes. In the same run the write chain's seven L 0.5 inverters became three of L 0.8, which
gave a write wordline pulse of 1492 ps at tt against 1648 ps; three of L 0.95 gave 1843 and 2722 ps against 1648
and 2463 ps at tt and ss_cold, so L 0.9 was taken (a pulse no shorter than before). Run: the scratch bench at tt
and ss_cold.

**14.4 The rig's WL-to-SAE at ff_hot shortened with an unchanged sense path.** With the design of 14.3 (L 0.9) the
nominal rig read 0.4355 ns at ff_hot against 0.4457 ns, and 0.9518 ns at ss_cold. The per-read delays spread from
435 to 453 ps against 446 to 453 ps before: the WL edge of the first read after a write moved, while the scratch
bench read 432.7 against 432.0 ps. Fix: the sense chain's first stage (MDsp1) at L 0.6 instead of 0.5. The rig then
read 0.9663 ns at ss_cold and 0.4480 ns at ff_hot (median 1010 and 472 ps against 998 and 453 ps), with the least
split at 335.2 and 348.5 mV against 335.0 and 340.6 mV and no wrong bit. Run: `signoff sim signoff/iguram.toml
mismatch --corner ss_cold,ff_hot --samples 0`.

**14.5 A slower WDEN fall cost the columns more than it saved.** With WDEN's pull-down at W 1 and its first
inverter's pfet at W 0.84, p_columns read 72.20 uW against 71.86 before the redesign: the slow edge drives the six
WDEN gates of every column through their switching point slowly. Fix: the WDEN buffer keeps its old sizes. The
power bench then read p_columns 71.95 uW, with p_timer 0.11 uW higher. Runs: `signoff sim signoff/iguram.toml power
--corner tt` with each buffer.

**14.6 Result: p_timer 25.66 uW, p_active 125.23 uW at tt.** The timer saves 1.76 uW and the sequencer 0.27 uW,
because GCLK now loads one inverter instead of six. Breakdown: columns 71.95 uW, timer 25.66, isolation 7.93, array
7.70, decoder 7.52, sequencer 3.13, header 1.35. t_access at ss_cold is 4.9468 ns at 0 C and 4.6782 ns at 70 C, 38
ps under the figure of 14.1. `march` read no wrong bit at tt (VVDD at least 96.0%) and at ss_cold (96.8%), and the
planted slow sense chain fault, applied to a copy of the worktree, read 9.446 ns at ss_cold, 0 C, which fails the
access row. `wake` at ss_cold read 26.72 ns (26.73 before), `shortpd` lost no bit at tt and at ss_cold, and
`decoder` read at most 0.0437% at ff_hot over the five corners. Runs: `signoff sim signoff/iguram.toml power
--corner tt`, `access --corner ss_cold`, `march --corner tt` and `--corner ss_cold`, `access --corner ss_cold` on
the patched copy, `wake --corner ss_cold`, `shortpd --corner tt` and `--corner ss_cold`, and `decoder --corner
tt,ss_cold,ff_hot,fs_cold,sf_cold`. The access, mismatch, march at ss_cold and fault runs were made with the WDEN
buffer of 14.5, which no read path contains.

**14.7 What is left in the timer.** The replica's three predecode loads on cenr, the recovery chain (four L 0.5
stages) and the registers' clocked keepers were not changed. The scratch bench puts the deselect margin (old
predecode line low to WLEN high) at 265 ps at ff_hot and 500 ps at ss_cold, so the replica could shed a load.
Keepers of minimum strength in place of the clocked feedback would halve the registers' clock gates. The write
clock's driver stays at W 2.52/1.26: the column latch's four clock gates and the WCLK track come to about 80 fF,
more than the 60 fF of the old register clocks.

## 15. Sense amplifier checks on the lean column

**15.1 The offset bench ran at a common mode that no read has.** `saoff` held both bitlines near 50 mV, but in a
read both bitlines rise: the high node droops as it charges its bitline, the latch's pFET on the low side
conducts, and the low node lifts the other bitline. holdread's waveforms at SAE give a common mode of 367 to 435
mV at the five corners for the read with the least split. The bench also drove SAE through an inverter of its own
(W 0.84 / 1.68) into one sense amplifier, where the timer's W 4 / 2 driver carries 16, and loaded OUT with 10 fF
alone. Fix: `saoff` runs at each corner's common mode from holdread (`make sense-budget`), among the neighbours
of benches/blocks/sa_neighbours.spice, with the extracted wiring of the sense amplifier. Runs: `signoff sim
signoff/iguram.toml holdread --samples 0` at the five corners on commit 57beaeb.

**15.2 The bisection of the new offset bench read a node instead of its midpoint.** The node between the SAE
NAND's series nFETs was named mid, as was the control block's midpoint, so `$&mid` gave the node's waveform and
the run printed a list of values instead of an offset. Fix: the node is named stack and the midpoint split. Run:
`signoff sim benches/blocks/blocks.toml saoff --corner tt --samples 0 --at prev=0,1`.

**15.3 Neighbouring bitlines couple 3.6 fF.** The extraction of three abutted columns (`make tile`) gives 3.575
fF from each bitline to the neighbouring column's opposite bitline, 1.1 um away with no shield, and 0.49 fF
between neighbouring sense outputs. Every bench places copies of one column extracted alone, so none contains
it. Not fixed: the column's edge is not shielded, and `access` and `holdread` have not been run on the tile with
the worst data pattern. Run: `make tile` on commit a3236e3.

**15.4 A 2 ns SAE pulse read the decision time at ss_cold as offset.** With SAE high for 2 ns, as the bench
first had it, 14 of 20 samples at ss_cold found no decision within +-200 mV and the others needed 180 to 196 mV,
where the nominal offset is under 2 mV. At ss_cold Q crosses half the supply 2.09 ns after SAE in holdread's
read of a 291 mV split, and the timer holds SAE for 3.79 ns. Fix: SAE held for 5 ns in `saoff`. Runs: `make
sense-budget SENSE_MISMATCH=`, stopped after ss_cold, and `signoff sim benches/blocks/blocks.toml saoff --corner
ss_cold --samples 0 --at prev=0,1` (0.34 and -1.51 mV).

**15.5 The offset's sigma at ff_hot is above the block row's 16.7 mV.** At the read's common mode (413 mV at
ff_hot) `saoff` gives a sigma of 18.69 mV (holder at 0) and 18.39 mV (holder at 1) over 20 samples, against at
most 16.7 mV in the block row `sa_offset`; the other corners give 11.1 to 14.2 mV. The budget against the least
split still holds with 182.6 mV to spare at ff_hot. Not fixed: the row is kept as it is and misses. Run: `make
sense-budget SENSE_MISMATCH=` on commit 6d40284.

## 16. The lean column

**16.1 The data register and output holder were the periphery's largest spenders.** The energy budget (section
13) put the data register's clock pair (ck, ckb) at about 65 fJ a write in each column, and the output holder's
NAND latch with its inverters on oa and ob at about 35 fJ a read. Fix: the register became a latch of 10 devices,
open while the write clock is low and closed for the whole write (a write ends long before CLK falls), without
reset, since WDEN alone decides whether it drives the bitlines. The holder became a cross-coupled pair that ob
sets through an nFET on qlb and oa or GRST reset through nFETs on ql. With the schematics in place of the drawn
column, p_active went from 83.40 to 75.34 uW and the columns from 39.78 to 31.66 uW; on the full macro with the
redrawn and extracted column it read 110.74 uW. Runs: `signoff sim signoff/iguram.toml power --corner tt
--schematic` on commit 5252cb1 and on the new netlists, then `signoff sim signoff/iguram.toml power --corner tt`.

**16.2 A holder with weak keepers slowed the read of a 0.** Its pull-ups were single pFETs of W 0.42 and L 0.35,
weak enough for a 0.64 um nFET to flip them at fs_cold, and after oa had pulled ql low, qlb rose through such a
pFET before OUT could fall: t_access at ss_cold, 0 C read 5.306 ns against 4.985 ns. Fix: each pull-up is two
series pFETs of W 0.84 of which one is cut off by the sense output that pulls the same node low, so that set and
reset never fight and the pull-ups can be strong. t_access came back to 5.035 ns. Run: `signoff sim
signoff/iguram.toml access --corner ss_cold`.

**16.3 The array's VSS lines sat 0.21 um from the bitlines.** Each bitline's metal2 ran beside a VSS line for the
array's whole length, and that side alone was about half of its 14.1 fF of wiring. Fix: the VSS lines moved from
1.0 to 1.25 um (the n-well's edge allows no more), and the bitlines' wiring fell to 12.7 fF. Run: `signoff run
signoff/column.toml --only pex`.

**16.4 A narrower input pair first broke the sense amplifier's layout.** With the input fingers at W 0.5 the
tail's li no longer met the fingers' shared regions, drawn for fingers of 0.75 um, and LVS found two more devices
than the schematic. It was first set aside, then fixed by joining the tail at the fingers' centres. Run: `signoff
run signoff/column.toml --only drc,lvs`.

**16.5 The pull-down NORs and their WDEN inverter cost 45 fJ a write.** Each bitline's pull-down was a W 1 nFET
driven by NOR(wdenb, dq), and wdenb came from an inverter of its own in every column. Fix: each pull-down is a
stack of a WDEN device on the bitline over a data device, as strong as the single device, so wdenb and the NOR
outputs are gone; the WDEN device is on the bitline so that each bitline sees one off drain in a read, whatever
the latch holds. p_active went from 108.96 to 104.50 uW (columns 53.60 to 48.29), though the array rose from 7.47
to 8.27 uW: the stack now pulls the old high node down before the pull-up lifts the other bitline, and the cell
fights it a little longer. Runs: `signoff sim signoff/iguram.toml power --corner tt` before and after.

**16.6 The sense amplifier's output driver, the write NANDs' WDEN pFETs, the enable inverter's pFET and the
isolation's gates were sized for edges that are not timed.** Fix: each at the width its timed edge needs
(failure notes of the schematics and the sizes beside the devices). With the timer of section 14 and the
isolation AND at smaller widths p_active came to 100.59 uW. Run: `signoff sim signoff/iguram.toml power --corner
tt`.

**16.7 Neighbouring bitlines coupled 3.6 fF (15.3).** In a read with the same data in every column each low
bitline sits beside a rising one, which in effect adds twice that capacitance between a column's own bitlines.
Fix: VSS shields in metal2 along both edges of the array, each half of a line completed by the neighbour, tied at
the tap rows. The coupling fell to 1.84 fF, left in the periphery's metal3 where the pitch leaves no room for a
shield, and each bitline's own wiring rose to 15.1 fF. Run: `make tile`, then `signoff run signoff/column.toml`.

**16.8 p_active is met at 99.80 uW, not at the aim of 85 uW.** With the input pair at W 1.0, the stacks' WDEN
devices at W 1.5 and the shields, the power bench read 99.80 uW: columns 47.00, timer 25.59, array 8.08,
decoder 7.65, isolation 7.53, sequencer 3.13, header 0.82. Three steps were tried beyond 16.7: the narrower input
pair (98.99 uW before the shields), the stacks' smaller WDEN devices, and the shields' cost (about 1.3 uW).
What remains is spent where no size moves it: the bitlines' own swing (a third of the columns' share), the
wordlines' 150 fF of access-device gates, the 10 fF Q loads of the bench and the lines of WDEN, WLEN and SAE. A
lower figure needs a shorter bitline or a read that stops the wordline at SAE (7.7), neither of which was
attempted. Run: `signoff sim signoff/iguram.toml power --corner tt` on commit 2a81f2d.

**16.9 The column is 454 um2, not 400.** The strips alternate VSS and VVDD rails, so the write strips need an odd
count of strips above them, and the holder's two strips stay where one would do; the sense amplifier's pFET
block and the write drivers' W 2 pull-ups set the rest. Not fixed: a 400 um2 column needs a narrower pitch (the
cell alone needs 3.9 um) or a periphery under 30 um. Run: `signoff run signoff/column.toml`.

**16.10 `make mismatch300` could refuse its own run folder.** The target wrote its list of samples with tee into
the run folder while `signoff sim` started, and signoff refuses a folder that holds a file it did not write, as
it did when the list was made first (SIGNOFF ERROR, no sample run). Fix: the list goes to build/mc300.txt, beside
the folder. Run: `signoff sim signoff/iguram.toml mismatch --corner ss_cold,ff_hot --samples 300 -j 7 --out
build/mc300`, first with a file already in the folder.

**16.11 `make model` refused its own run folder as well.** The target wrote its figures with tee into the folder
given to `signoff sim` as --out, which then stopped with SIGNOFF ERROR. Fix: the runs go to build/model/runs and
the figures to build/model/figures.txt beside them.

## 17. Active power with the address moving

**17.1 The power bench held the address and simulated the kit cells without junctions.** It wrote and read word
15 in every pair, so the address buffers, the timer's address registers, the predecoders and 15 of the 16 NAND3s
never switched, and the sequencer's kit cells were the kit's plain netlists, with no drain junctions or inner
wiring. The 99.80 uW of 16.8 held for neither. Fix: each pair writes and reads back a new word (0, 15, 5 and 10),
every word is preset in all 16 columns to the complement of the data written to it, so every write flips all 16
bits and every read moves every Q, and the read-back is judged on every bit. Every bench of the macro's
configuration and the model's stage decks simulate the kit cells as extracted from the kit's layouts. On the
circuits of 16.8 the bench read 104.62 uW at tt: columns 46.64, timer 27.06, decoder 8.99, array 8.24, isolation
7.53, sequencer 5.33, header 0.83. Run: `signoff sim signoff/iguram.toml power --corner tt` on commit cd65b75.

**17.2 The extracted kit cells slowed the read at ss_cold by 0.28 ns.** With the same gated circuits, `access`
at ss_cold and 0 C read 5.334 ns on commit cd65b75 against 5.057 ns in the CI run of commit 868c08f, because
the pin gate, the clock gate and the GCLK buffer now carry their junctions and wiring. The GCLK buffer went in
17.3, and the read came back to 5.179 ns (17.6). Run: `signoff sim signoff/iguram.toml access --corner ss_cold`.

**17.3 Attempt 1: the sequencer's registers and GCLK buffer (failure notes, 2.8).** The state registers are
clocked only while PD is requested and the clock gate drives GCLK alone. On a hand-edited copy of the sequencer's
netlist the power bench read 101.41 uW, with the sequencer at 2.28 uW. Run: `signoff sim signoff/iguram.toml power
--corner tt` in a scratch copy of commit cd65b75.

**17.4 Attempt 2: the address path's loads.** The row NAND3s went from W 0.84/1.26 to 0.42/0.84 and the predecode
inverters from 1.68/0.84 to 0.84/0.42, and the timer's replica of the address path follows them, so WLEN and the
predecode lines carry less gate. Alone it read 102.95 uW against 104.62 (timer 25.79, decoder 8.43). `access` at
ss_cold and 0 C read 5.369 ns against 5.334 ns, and `decoder` at most 0.042% at the five corners. Runs: the power
bench at tt in a scratch copy, then `access --corner ss_cold` and `decoder` at the five corners on the new
netlists.

**17.5 Attempt 3, not kept: the timer's registers with unclocked keepers.** Each register's two clocked feedback
inverters became always-on inverters of L 0.5, which would have halved the clock gates on ck and ckb (263 fJ a
pair). The macro made no access at all (36.07 uW, 32 wrong bits). A scratch deck of one register at tt showed
why: when the slave's transmission gate opened, the slave's own keeper held slv at the old value, charge sharing
pulled mstb from 1.8 to 0.8 V, and the master's weak keeper let mst flip from 0 to 1.78 V within 3 ns with D low.
The registers keep their clocked feedback. Runs: the power bench at tt in a scratch copy, and the scratch deck.

**17.6 Attempt 4: the write pull-down stacks, and the result.** The stacks' WDEN devices went from W 1.5 to 0.64
and their data devices from 2 to 0.84: the bitline that a write holds low already rests at VSS, and the stack
only holds it there against one access device. WDEN, dq and dqb carry less gate, the bitlines less drain, and the
cell fights a smaller pull-down. On a hand-edited extraction the power bench read 102.01 uW against 104.62
(columns -1.33, timer -0.74, array -0.48 uW), and the column bench gave no wrong bit at the five corners with
least splits 2 to 5 mV above the drawn column's. The pull-down strip was redrawn for the smaller devices. With
attempts 1, 2 and 4 the power bench reads 97.08 uW at tt: columns 45.26, timer 25.09, decoder 8.40, array 7.72,
isolation 7.53, sequencer 2.29, header 0.80. `access` at ss_cold reads 5.179 ns at 0 C and 4.876 ns at 70 C, and
`march` no wrong bit at the five corners. Runs: `signoff sim signoff/iguram.toml power --corner tt` and `access
--corner ss_cold` on commit 2db551b, `march` at the five corners on commit 9621ed2.

**17.7 The power bench cannot run on the schematics.** With `--schematic` the bench stops at its presets,
because the .ic lines name the extracted column's nodes (xdut.xcol0.xcell0_q), which the schematic netlist
calls xdut.xcol0.xcell0.q. The retention, shortpd and holdread benches preset their cells by the same names
and were not tried with `--schematic`. Not fixed: the benches are signed off on the extracted column. Run: `signoff sim signoff/iguram.toml power --corner tt
--schematic` on commit cd65b75.

**17.8 The wake line is 4 ns slower with the kit cells' junctions.** With the delay cells extracted, RDY rises
14.97 ns after PD falls at ss_cold against 10.84 ns with the kit's plain netlists, so the datasheet's t_pd_clk of
20 ns keeps 5.0 ns of margin instead of 9. The model's T_RDY at ss_cold went from 10.79 to 14.97 ns. Not changed:
the line still releases RDY inside t_pd_clk at every corner. Runs: `signoff sim benches/blocks/blocks.toml seq
--corner tt,ss_cold,ff_hot` on the circuits of commit 2db551b, against the block figures of commit 59ef957, and
`make model`.
