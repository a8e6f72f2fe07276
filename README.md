# IGURAM

IGURAM is a 256-bit synchronous SRAM hard macro, 16 words of 16 bits, for a SKY130 image-sensor chip. It keeps
calibration and defect-pixel data through sleep on about a microamp: its cell is the loadless P-latch N-access
4T cell (cross-coupled pfet_01v8 latch, nfet_01v8_lvt access devices, bitlines predischarged to VSS), and its
periphery sits on a gated supply behind a pMOS header that a small sequencer on sky130_fd_sc_hd turns off in
power-down and back on at wake-up. Supply 1.62 to 1.98 V, 0 to 70 C.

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
       ┌─────────▼──┐ ┌──▼──────────┐     │ dec: 2:4     │  │ column x16:         │◄── D[15:0]
       │ wlclamp x16│ │ iso: Q AND, │     │ predecode,   │  │ wdrv, sa            │
       └─────┬──────┘ │ PDIS NAND   │     │ NAND3, WL drv│  └──────────┬──────────┘
             │        └──┬───────┬──┘     └──────┬───────┘             │ BL, BLB
             │   Q[15:0]◄┘       │ PDIS          │ WL[15:0]            │
             ▼                   ▼               ▼                     ▼
       ┌─────────────────────────────────────────────────────────────────────┐
       │ array 16 x 16 loadless 4T cells and pdis x16 (BL, BLB to VSS)  (VDD) │
       └─────────────────────────────────────────────────────────────────────┘
```

The isolation gates take each column's sense-amplifier output and the timer's ACC and BUSY. The always-on
rail (VDD) carries the cells, the predischarge devices, the wordline clamps, the isolation gates
and the sequencer; the timer, decoder, write drivers and sense amplifiers sit on VVDD.

## 2. Results

The figures below are from the sign-off run named in each row's source column; "schematic" means leaf netlists
from xschem with estimated wire loads (the column is not drawn yet). Only SIGNOFF PASS on the last line of
`signoff run` is signed off; the run ends OPEN while rows stand in `signoff/pending`.

The rows below come from one run of `.ci/run` on a clean clone of commit dc4b671 with an empty HOME, on this
project's 8-core build machine (`signoff run signoff/iguram.toml`, verdict SIGNOFF OPEN: every built row met,
the rows in `signoff/pending` not built yet). All figures are on the schematic (xschem leaves with estimated
wire loads, the sequencer as the kit's cells); the column is not drawn yet, so the rows that name the extracted
column are held to the schematic meanwhile.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| t_access, read access time | at most 6 ns at ss_cold, 0 and 70 C | 4.23 ns | ss_cold 0 C | met on the schematic |
| retention, 50 us power-down, each value | 0 bits | 0 bits | every corner, 0 and 70 C | met on the schematic |
| i_sleep, power-down current, CLK at 20 MHz | at most 1.5 uA at ff_hot | 0.0039 uA | ff_hot | met on the schematic |
| t_wake, release to the first correct read | at most 40 ns | 25.8 ns | ss_cold | met on the schematic |
| mismatch, 20 samples at ss_cold and ff_hot | 0 bits | 0 bits | | met on the schematic (column alone) |
| p_active, 20 MHz alternating write and read | at most 100 uW at tt | 96.4 uW | tt | met on the schematic |
| model_access, model against transistors | within 15% | | | not built (pending) |
| func_tt and func, pattern written and read back | 0 bits | 0 bits | every corner | met on the schematic |
| logic_bench, logic_reset, five flow rows | | | | not built (pending) |
| i_sleep_tt (stretch) | at most 0.5 uA at tt | 0.0004 uA | tt | met (stretch) |
| high_node (stretch), lowest high node in a read | at least 60% at ff_hot | 90.1% | ff_hot | met (stretch) |
| hold (project), hold noise margin | at least 500 mV | 954 mV | sf_cold | met |
| hold_mismatch (project), 20 samples at fs_cold and ss_cold | at least 500 mV | 922 mV | ss_cold | met |
| holdread (project), read after one second at rest | 0 bits | 0 bits, split at least 372 mV | ss_cold | met |
| holdread_mismatch (project), 20 samples at ss_cold and sf_cold | 0 bits | 0 bits | | met |
| short_powerdown (project), PD released 0 to 20 ns after entry | 0 bits | 0 bits | every corner | met |
| read_high_node (project), far cell's high node in a read | at least 50% | 85.8% | sf_cold | met |
| array_leakage (project), 256 access devices at ff_hot | at most 300 nA | 1.1 nA | ff_hot | met |
| decoder (project), highest unselected wordline | at most 10% of VDD | 0.045% | ff_hot | met |

Other figures of that run: the lowest VVDD during the march's 16-bit writes is 95.2% of the supply (ff_hot);
t_access at ss_cold 70 C is 4.05 ns; t_wake lies between 22.6 and 25.8 ns over the five corners with the first
read clocked t_pd_clk = 20 ns after PD falls; a cell's low node after one second at rest sits at 563 mV at
fs_cold and 213 mV at ss_cold. Its simulations took 147.7 core-minutes (`doc/ci-time.md`).

## 3. Getting started

The tools come with the machine: ngspice, xschem, Yosys, the sky130A kit under `$PDK_ROOT`
and `signoff`, the project's sign-off command (`signoff help`), which the project needs and does not contain.
Python 3 needs NumPy and pytest.

```
make          # netlists from the schematics, the sequencer's SPICE, the bench stimuli, then march at tt
make test     # what .ci/run calls: rebuild, unit tests, signoff run on each configuration, signoff/pending
make blocks   # block benches of the sequencer, header, isolation and sense amplifier (not in CI)
```

## 4. Layout of the sources

| Path | Contents |
|---|---|
| `cells/NAME/` | xschem leaf cells: bitcell, pdis, wlclamp, wdrv, sa, dec, timer, header, iso and their sub-cells |
| `netlist/` | leaf netlists, generated by `make netlists` |
| `spice/` | levels above the leaves: `column`, `iguram` (full array), `iguram_crit` (critical row and column live), `iguram_col` (critical column with the macro's periphery), `wclk` (write-only clock of the data registers); `iguram_seq.spice` is generated from `rtl/` |
| `rtl/` | the sequencer in SystemVerilog and its Yosys script |
| `benches/` | ngspice decks, one a row, and their Python measurements in `benches/post/`; `benches/blocks/` holds the block benches of `make blocks` (figures in `doc/blocks.md`) |
| `tools/` | netlisting, the Yosys-to-SPICE converter and the stimulus generator |
| `tests/` | unit tests of the Python, stimuli in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design failures, the design review table, block figures, CI time |
