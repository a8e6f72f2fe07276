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
       │ wlclamp x16│ │ iso: Q AND, │     │ predecode,   │  │ wdrv, sa, pdis,     │
       └─────┬──────┘ │ PDIS NAND   │     │ NAND3, WL drv│  │ 16 cells            │
             │        └──┬───────┬──┘     └──────┬───────┘  └──────────┬──────────┘
             │   Q[15:0]◄┘       │ PDIS          │ WL[15:0]            │ BL, BLB
             ▼                   ▼               ▼                     ▼
       ┌─────────────────────────────────────────────────────────────────────┐
       │ array 16 x 16 loadless 4T cells and pdis x16 (BL, BLB to VSS)  (VDD) │
       └─────────────────────────────────────────────────────────────────────┘
```

The always-on rail (VDD) carries the cells, the predischarge devices, the wordline clamps, the isolation gates
and the sequencer; the timer, decoder, write drivers and sense amplifiers sit on VVDD. The isolation gates take
each column's sense-amplifier output and the timer's ACC and BUSY.

## 2. Results

The table gives every row of the specification and of the project. Only SIGNOFF PASS on the last line of
`signoff run` is signed off; the run ends SIGNOFF OPEN while rows stand in `signoff/pending`. No whole sign-off run was made on this
state: the figures below come from the runs named beside them, made with `signoff sim` or from the partial
sign-off run of commit 242f986 (access, retention, sleep, wake, mismatch), each on the extracted column.

| Row | Limit | Result | Worst at | Source, run | Status |
|---|---|---|---|---|---|
| t_access, read access time | at most 6 ns at ss_cold, 0 and 70 C | 4.93 ns (4.64 at 70 C) | ss_cold 0 C | extracted column, `signoff sim ... access --corner ss_cold` with the write clock | met |
| retention, 50 us power-down, each value | 0 bits | 0 bits | every corner, 0 and 70 C | extracted column, partial sign-off run | met |
| i_sleep, power-down current | at most 1.5 uA at ff_hot | 0.0038 uA | ff_hot | extracted columns, `signoff sim ... sleep --corner ff_hot` | met |
| t_wake, release to the first correct read | at most 40 ns | 26.7 ns | ss_cold | extracted column, partial sign-off run | met |
| mismatch, 20 samples at ss_cold and ff_hot | 0 bits | 0 bits, least split 285.6 mV | ss_cold | extracted column on the rig, partial sign-off run (20 samples at ss_cold, 5 at ff_hot) | met where run |
| p_active, 20 MHz alternating write and read | at most 100 uW at tt | 102.56 uW | tt | extracted column 15, column_lite with extracted wiring, `signoff sim ... power --corner tt` | missed |
| func_tt and func | 0 bits | 0 bits | tt | extracted column, `signoff sim ... march --corner tt` | met at tt |
| model_access, logic_bench, logic_reset, five flow rows | | | | | not built (pending) |
| column (column configuration) | 0 bits | 0 bits, least split 449 mV | ss_cold | extracted, `signoff run signoff/column.toml` | met |
| balance (project, column configuration) | at most 2% | 0.91% | | extracted, same run | met |
| holdread and holdread_mismatch (project) | 0 bits | 0 bits, least split 234 mV | ss_cold | extracted column on the rig, `signoff sim ... holdread --corner ss_cold` | met at ss_cold |
| high_node (stretch), read_high_node (project) | at least 60% and 50% | 90.6% | ss_cold | extracted column, access run | met |

The power breakdown at tt (power bench, same run) is: columns 46.8 uW, timer 28.6, isolation 7.9, decoder
7.7, array 7.1, sequencer 3.4, header 1.0; 83.1 uW of the 102.6 flow through the header into the gated domain.
The other rows of the first circuit (hold, hold_mismatch, array_leakage, decoder, short_powerdown, i_sleep_tt)
were not rerun on this state.

## 3. Area

The drawn column is 5.2 um wide (the macro's column pitch) and 90.8 um tall; sign-off gives 508.9 um2 with the
n-well overhang. The bit cell is 5.2 by 2.4 um. `make area` (tools/area.py) estimates the macro from 16 drawn
columns plus the decoder, timer, header, isolation and wordline clamps at the drawn column's device density
(0.22 of the area is gate and diffusion), and the sequencer's kit cells at 70% utilisation. The flop store is
256 sky130_fd_sc_hd__dfxtp_1 with a clock gate and word select for each word, a 16-to-1 read multiplexer of
mux4_1 cells and a Q register, from the kit's LEF sizes.

| Block | Area (um2) |
|---|---|
| 16 columns, drawn | 8142 |
| decoder, estimated | 781 |
| timer, estimated | 645 |
| header, estimated | 1416 |
| isolation, estimated | 333 |
| 16 wordline clamps, estimated | 212 |
| sequencer, kit cells at 70% | 449 |
| IGURAM | 11978 |
| flop store, cells before routing | 8004 |
| flop store at 70% utilisation | 11434 |

At 256 bits IGURAM is as large as the flop store placed at the same utilisation: the column's periphery (write
driver with its register, sense amplifier) takes more than half of the column, and the header's area is an estimate at the
column's density, high for one regular device.

## 4. Getting started

The tools come with the machine: ngspice, xschem, Magic, Netgen, KLayout, Yosys, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command (`signoff help`), which the project needs and does
not contain. Python 3 needs NumPy and pytest.

```
make          # netlists, sequencer SPICE, stimuli and the column's layout, then march at tt
make test     # what .ci/run calls: rebuild, unit tests, signoff run on each configuration, signoff/pending
```

Further targets run outside CI, each writing its figures under `build/`:

| Target | Runs |
|---|---|
| `make layout` | the column in Magic: build/layout/column.gds and doc/plots/column_layout.png |
| `make blocks` | block benches of the sequencer, header, isolation, sense amplifier and access-device junction |
| `make crossings` | each block's shortest bench where the ranges cross (benches/crossings/crossings.toml) |
| `make area` | the area estimate above, from the column's sign-off report |
| `make schematic-match` | the redrawn leaf schematics against their netlists before the redraw, with netgen |

## 5. Layout of the sources

| Path | Contents |
|---|---|
| `cells/NAME/` | xschem leaf cells: bitcell, pdis, wlclamp, wdrv, dffr, sa, dec, timer, header, iso and its gates |
| `netlist/` | leaf netlists, generated by `make netlists` |
| `layout/column.tcl` | the Magic script that draws the column |
| `spice/` | levels above the leaves: `column`, `iguram` (full array), `iguram_crit` (critical row and column live), `iguram_col` (critical column with the macro's periphery), `iguram_rig` (the periphery that drives one column in the mismatch rows), `wclk` (write-only clock of the data registers); `iguram_seq.spice` is generated from `rtl/` |
| `rtl/` | the sequencer in SystemVerilog and its Yosys script |
| `benches/` | ngspice decks, one a row, their Python measurements in `benches/post/`, block benches in `benches/blocks/`, crossing runs in `benches/crossings/` |
| `tools/` | netlisting, the Yosys-to-SPICE converter, the stimulus and PWL generators, the area estimate |
| `tests/` | unit tests of the Python, stimuli in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the macro's and the column's sign-off configurations, the locked limits and the pending list |
| `doc/` | design failures, the design review table, block figures, the column's layout, CI time |
