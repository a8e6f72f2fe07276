# IGURAM

IGURAM is a 256-bit synchronous SRAM hard macro, 16 words of 16 bits, for a SKY130 image-sensor chip. It keeps
calibration and defect-pixel data through sleep on about a microamp: its cell is the loadless P-latch N-access
4T cell (cross-coupled pfet_01v8 latch, nfet_01v8_lvt access devices, bitlines predischarged to VSS), and its
periphery sits on a gated supply behind a pMOS header that a small sequencer on sky130_fd_sc_hd turns off in
power-down and back on at wake-up. Supply 1.62 to 1.98 V, 0 to 70 C. One bit column is drawn in Magic and
extracted, and every bench that places a column simulates the extracted one.

## 1. Block diagram

```
                 always-on (VDD)                         gated (VVDD)
  PD, RST_N ──►┌───────────┐ SLEEP, VDIS  ┌──────────┐    ┌──────────────────────┐
  CLK ────────►│ seq       │─────────────►│ header   │───►│ timer: input regs,   │◄── A, CEN, WEN
  RDY ◄────────│ pin gate, │ GCLK ────────┼──────────┼───►│ WLEN SAE WDEN ACC    │
               │ dlclkp,   │ GRST ────────┼──────────┼───►└──┬─────────┬────────┘
               │ delay line│              └──────────┘       │ address │ pulses
               └─┬───────┬─┘                                 ▼         ▼
          CLAMP  │       │ ISO_N          ┌──────────────┐  ┌─────────────────────┐
       ┌─────────▼──┐ ┌──▼──────────┐     │ dec: 2:4     │  │ column x16 (drawn): │◄── D[15:0]
       │ wlclamp x16│ │ iso: Q AND, │     │ predecode,   │  │ latch, wdrv, sa,    │
       └─────┬──────┘ │ PDIS NAND   │     │ NAND3, WL drv│  │ pdis, 16 cells      │
             │        └──┬───────┬──┘     └──────┬───────┘  └──────────┬──────────┘
             │   Q[15:0]◄┘       │ PDIS          │ WL[15:0]            │ BL, BLB
             ▼                   ▼               ▼                     ▼
       ┌─────────────────────────────────────────────────────────────────────┐
       │ array 16 x 16 loadless 4T cells and pdis x16 (BL, BLB to VSS)  (VDD) │
       └─────────────────────────────────────────────────────────────────────┘
```

The always-on rail (VDD) carries the cells, the predischarge devices, the wordline clamps, the isolation gates
and the sequencer. The timer, decoder, write drivers and sense amplifiers sit on VVDD, and so do the input
buffers through which A, D, CEN and WEN enter, so that a pin held high in power-down drives gates only. Each
column takes D into a latch that the write clock closes for the whole write, drives one bitline high through a
pull-up and holds the other low through a stack of a WDEN device and a data device, and reads through a
pMOS-input StrongARM whose outputs set or reset a cross-coupled holder that keeps Q until the next read. The
isolation gates take each column's sense-amplifier output and the timer's ACC and BUSY. The sequencer that the
benches simulate is the one that its flow routes: the flow places and routes the synthesised netlist without
resizing or buffering it, and fails unless every cell and connection of the routed netlist equals
spice/iguram_seq.spice. Every bench simulates the sequencer's kit cells as extracted from the kit's layouts,
with their drain junctions and inner wiring. The datasheet is doc/datasheet.md.

## 2. Results

The table gives every row of the specification and of the project, from one run of `.ci/run` on a clean clone
of commit b29a391 with an empty HOME (8 cores, 15 min 54 s, 108.7 core-minutes of simulation). Its sign-off of the
macro and of the column both ended SIGNOFF PASS, with no row of theirs in `signoff/pending`. Only SIGNOFF PASS on the last
line of `signoff run` is signed off. Every bench that places a column simulates the extracted one, and the
sequencer's kit cells as extracted from the kit's layouts; the other blocks are schematics. The datasheet
(doc/datasheet.md) gives the same figures with their margins, the model's parameters at each corner and the
curves.

Active power is measured with a new word in every write-read pair (words 0, 15, 5 and 10), each write flipping
all 16 bits of its word, each read moving every Q, and 10 fF on each Q.

| Row | Limit | Result | Worst at | Source | Status |
|---|---|---|---|---|---|
| t_access, read access time | at most 6 ns at ss_cold, 0 and 70 C | 5.179 ns (4.876 at 70 C) | ss_cold 0 C | extracted column | met |
| retention, 50 us power-down, each value | 0 bits | 0 bits | 5 corners, 0 and 70 C | extracted column | met |
| i_sleep, power-down current | at most 1.5 uA at ff_hot | 0.0045 uA | ff_hot | 16 extracted columns | met |
| t_wake, release to the first correct read | at most 40 ns | 26.3 ns | ss_cold | extracted column | met |
| mismatch, 20 samples at ss_cold and ff_hot | 0 bits | 0 bits; least split 309.5 mV (ss_cold), 300.6 mV (ff_hot) | | extracted column on the rig | met |
| p_active, 20 MHz alternating write and read, address moving | at most 100 uW at tt | 97.08 uW | tt | 16 extracted columns | met |
| model_access, model against transistors | at most 15% | 9.04% | sf_cold | model and extracted column | met |
| func_tt and func, march | 0 bits | 0 bits; VVDD at least 96.7% | 5 corners | extracted column | met |
| logic_bench, logic_reset | 0 checks, 0 outputs | 0, 0 | | RTL and model in Icarus | met |
| flow_violations | 0 | 0 | | routed sequencer | met |
| flow setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | setup 0.494 and 3.339 ns, hold 0.419 and 0.101 ns | | routed sequencer | met |
| i_sleep_tt (stretch) | at most 0.5 uA at tt | 0.0015 uA | tt | 16 extracted columns | met |
| high_node (stretch), read_high_node (project) | at least 60% and 50% | 91.4% at ff_hot; 87.7% | sf_cold | extracted column | met |
| decoder (project) | at most 10% | 0.042% | ff_hot | schematic | met |
| hold, hold_mismatch (project) | at least 500 mV | 954 mV; 922 mV under mismatch | | bit cell schematic | met |
| holdread, holdread_mismatch (project) | 0 bits | 0 bits; least split 219.5 mV (fs_cold), 246.1 mV under mismatch (ss_cold) | | extracted column on the rig | met |
| short_powerdown (project) | 0 bits | 0 bits | 5 corners | extracted column | met |
| array_leakage (project) | at most 300 nA at ff_hot | 1.11 nA | ff_hot | bit cell schematic | met |
| pin_leak (project) | at most 15 nA at ff_hot | 0.153 nA | ff_hot | 16 extracted columns | met |
| column (column configuration) | 0 bits | 0 bits | 5 corners | extracted | met |
| balance (project, column configuration) | at most 2% | 0.78% | | extracted | met |

The power-down figures are bounds at a few nanoamperes: the power-down bench's sweep over temperature (datasheet,
section 6), run under Gear's method on the same circuits, reads 1.2 to 4.5 nA with every reading positive.
Active power at tt by block (power bench, same run): columns 45.3 uW, timer 25.1, decoder 8.4, array 7.7,
isolation 7.5, sequencer 2.3, header 0.8. A write-read pair costs 9.69 pJ by `make energy` (failure notes,
section 17). The aim of 85 uW is not reached. The block row `sa_offset`, run outside CI, misses at ff_hot
(offset sigma 23.43 mV against 16.7, `make sense-budget`) and is listed in `signoff/pending`. The planted faults (a short latch pfet, a
jogged bitline in the layout, a slow sense-enable chain and a sequencer that takes power-down with CEN low) each
fail their row in the same run.

## 3. Area

`make area` estimates the macro from 16 drawn columns (454.1 um2 each), the periphery's devices at the drawn
column's device density and the sequencer's cells as placed by its flow, beside 256 kit flops with their clock
gates and read multiplexer (datasheet, section 9; `make area` on the circuits of commit 2db551b, which the CI
run signed off).

| Block | Area (um2) |
|---|---|
| 16 columns, drawn | 7266 |
| periphery, estimated (decoder, timer, write clock, input buffers, header, isolation, clamps) | 3575 |
| sequencer, placed cells at 70% | 492 |
| IGURAM | 11332 |
| flop store at 70% utilisation | 11434 |

The macro comes out 102 um2 below the flop store, within the estimate's error; the column misses the 400 um2 that
was aimed at (failure notes, 16.9).

## 4. Getting started

The tools come with the machine: ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD
with its flow scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command (`signoff help`), which the project needs and does not contain. Python 3 needs NumPy and
pytest; `make curves` also needs Matplotlib. Only SIGNOFF PASS on the last line of `signoff run` is signed off.

```
make          # netlists, sequencer SPICE, stimuli and the column's layout, then march at tt
make test     # what .ci/run calls: rebuild, unit tests, signoff run on each configuration, signoff/pending
```

Further targets run outside CI, each writing its figures under `build/`:

| Target | Runs |
|---|---|
| `make layout` | the column in Magic: build/layout/column.gds and doc/plots/column_layout.png |
| `make blocks` | block benches of the sequencer, header, isolation, sense amplifier (offset, output holder and the loads on its outputs) and access-device junction |
| `make crossings` | each block's shortest bench where the ranges cross (benches/crossings/crossings.toml) |
| `make area` | the area estimate above, from the column's sign-off report and the sequencer's flow |
| `make schematic-match` | the leaf schematics against reference netlists of the same circuits (tests/cases/schematic_reference), with netgen |
| `make model` | the model bench at the five corners: the model's parameters and its access time against the transistors' |
| `make seqbench` | the sequencer's testbench and reset test in Icarus, around the model |
| `make flow` | the synthesised sequencer, kept as it is, through the stock OpenROAD flow: its cells against the SPICE sequencer's, violations, slack at the slow and fast corners, area |
| `make curves` | the datasheet's curves in doc/plots/ (`CURVES=sleep` runs and draws one of them alone) |
| `make sense-budget` | the sense amplifier's offset at the read's common mode against the least split at SAE, at the five corners |
| `make tile` | three abutted columns extracted together: the coupling from the middle column to its neighbours |
| `make setup-hold` | setup and hold of A, D, CEN and WEN at ss_cold and ff_hot |
| `make mismatch300` | 300 mismatch samples of the drawn column at ss_cold and ff_hot (about 600 core-minutes) |
| `make energy` | the power bench's sequence at tt with every net saved: energy per write and per read by block and by net, in build/energy/table.txt (benches/energy/energy.toml) |

## 5. Layout of the sources

| Path | Contents |
|---|---|
| `cells/NAME/` | xschem leaf cells: bitcell, pdis, wlclamp, wdrv, latch, sa, dec and its gates, timer, dff, dffs, header, iso and its gates, inbuf |
| `netlist/` | leaf netlists, generated by `make netlists` |
| `layout/` | `column.tcl`, the Magic script that draws the column, and `tile.tcl`, which extracts three of them abutted |
| `spice/` | levels above the leaves: `column`, `iguram` (full array), `iguram_crit` (critical row and column live), `iguram_col` (critical column with the macro's periphery), `iguram_rig` (the periphery that drives one column in the mismatch rows), `wclk` (write-only clock of the columns' data latches); `iguram_seq.spice` is generated from `rtl/` and is the netlist that the flow routes |
| `rtl/` | the sequencer in SystemVerilog and its Yosys script |
| `model/` | the real-number model `iguram.sv`, its stage benches (`stages/`) and the model bench `characterise.py` |
| `tb/` | the sequencer's self-checking testbench and reset test around the model |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, the kept netlist, the cell listing that compares it with synthesis, slack and figures |
| `benches/` | ngspice decks, one a row, their Python measurements in `benches/post/`, block benches in `benches/blocks/`, crossing runs in `benches/crossings/`, the energy bench in `benches/energy/` |
| `tools/` | netlisting, the Yosys-to-SPICE converter (of the synthesised and of the routed sequencer), the stimulus and PWL generators, the area estimate |
| `tests/` | unit tests of the Python, stimuli in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the macro's and the column's sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots, design failures, the design review table, block figures, the column's layout, CI time |
